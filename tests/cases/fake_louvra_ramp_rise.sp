* Ideal stand-in for louvra in bench/ramp_rise.sp

.subckt louvra RFIN EN PSET0 PSET1 VRAMP RFOUT DVDD VPA VPD VSS
RIN RFIN VSS 50
RVRAMP VRAMP VSS 700k
IVPA VPA VSS 10m
IDVDD DVDD VSS 1m

* VPD tracks the VRAMP pin, with an overshoot after the ramp and an error in the settling
* window, each flat for 10 ns so that whole cycles see it
VERR err VSS PWL(0 0 1480n 0 1490n {overshoot} 1500n {overshoot} 1510n 0
+ 1950n 0 1960n {settle_error} 1970n {settle_error} 1980n 0)
BVPD VPD VSS V = 1.07*v(vramp, vss) + v(err, vss)

* output envelope in proportion to VPD after a first-order lag, with a dip on the ramp
RLAG VPD lagged 1k
CLAG lagged VSS {lag/1k}
VDIP dip VSS PWL(0 0 890n 0 900n {dip} 910n 0)
BOUT RFOUT VSS V = ({amplitude}*v(lagged, vss)/1.6 + v(dip, vss)) * sin(2*pi*915e6*time + 0.3)

* thick drain, a pulse to its peak at 700 ns
VDRAIN drain VSS PWL(0 {vpa} 690n {vpa} 700n {drain_peak} 710n {vpa})

* a node that runs away in picoseconds from the chosen point on, so the transient stops there
BFAIL fail VSS I = time > {fail_after} ? 1 + v(fail, vss)*v(fail, vss) : 0
RFAIL fail VSS 1k
CFAIL fail VSS 1p

XCORE VSS fake_core
.ends

* the extracted core is flat, so each unit's thin drain is a net of the core named after it
.subckt fake_core VSS
VXUM0 xum0_mid VSS PWL(0 0.9 100n 0.9 105n {peak_m0} 110n 0.9)
VXUA0 xua0_mid VSS PWL(0 0.9 300n 0.9 305n {peak_a0} 310n 0.9)
VXUA1 xua1_mid VSS PWL(0 0.9 500n 0.9 505n {peak_a1} 510n 0.9)
VXUB0 xub0_mid VSS PWL(0 0.9 700n 0.9 705n {peak_b0} 710n 0.9)
VXUB1 xub1_mid VSS PWL(0 0.9 900n 0.9 905n {peak_b1} 910n 0.9)
VXUB2 xub2_mid VSS PWL(0 0.9 1100n 0.9 1105n {peak_b2} 1110n 0.9)
VXUB3 xub3_mid VSS PWL(0 0.9 1300n 0.9 1305n {peak_b3} 1310n 0.9)
.ends
