* Ideal stand-in for louvra in bench/restart.sp

.subckt louvra RFIN EN PSET0 PSET1 VRAMP RFOUT DVDD VPA VPD VSS
RIN RFIN VSS 50
RVRAMP VRAMP VSS 700k
IVPA VPA VSS 10m
IDVDD DVDD VSS 1m

* VPD at 1.9 V until EN falls, discharged to its value at the restart
VVPD VPD VSS PWL(0 1.9 150n 1.9 400n {vpd_enable})

* full output before the restart, the restart's own level once VCAS has settled
BOUT RFOUT VSS V = (time < 1600n ? {amp_before} : {amp_after}) * sin(2*pi*915e6*time + 0.3)
VVCAS vcas VSS {vcas_dc}

* a node that runs away in picoseconds from the chosen point on, so the transient stops there
BFAIL fail VSS I = time > {fail_after} ? 1 + v(fail, vss)*v(fail, vss) : 0
RFAIL fail VSS 1k
CFAIL fail VSS 1p

XBIAS VSS fake_latch
.ends

.subckt fake_latch VSS
RQ q VSS 10k
RQB qb VSS 10k
.ends
