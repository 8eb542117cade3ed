* Ideal stand-in for louvra in bench/flat.sp

.subckt louvra RFIN EN PSET0 PSET1 VRAMP RFOUT DVDD VPA VPD VSS
RIN RFIN VSS 50
RVRAMP VRAMP VSS 700k
VVPD VPD VSS {vpd_dc}
IVPA VPA VSS 10m
IDVDD DVDD VSS 1m

* one output amplitude for each of the three cell voltages
BOUT RFOUT VSS V = (v(vpa, vss) < 1.95 ? {amp_1v8} : v(vpa, vss) < 2.25 ? {amp_2v1} : {amp_2v4})
+ * sin(2*pi*915e6*time + 0.3)

* a node that runs away in picoseconds from the chosen point on, so the transient stops there
BFAIL fail VSS I = v(vpa, vss) > {fail_above} && time > 150n ? 1 + v(fail, vss)*v(fail, vss) : 0
RFAIL fail VSS 1k
CFAIL fail VSS 1p

XBIAS VSS fake_latch
.ends

.subckt fake_latch VSS
RQ q VSS 10k
RQB qb VSS 10k
.ends
