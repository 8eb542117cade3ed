* Ideal stand-in for louvra in bench/burst.sp

.subckt louvra RFIN EN PSET0 PSET1 VRAMP RFOUT DVDD VPA VPD VSS
RIN RFIN VSS 50
RVRAMP VRAMP VSS 700k
* VPD discharges in a straight line after EN falls, and comes back once it rises
VVPD VPD VSS PWL(0 {vpd_dc} 1310n {vpd_dc} {discharged} 0 1730n 0 1760n {vpd_dc})
ROUT RFOUT VSS 50
IDVDD DVDD VSS 1m

* VPA current, ramped slowly so that the host's supply network does not ring
* running 10 mA, a ramp across the idle window at 1000 ns, and steady at off_level from 1340 ns
* until the carrier stops
IVPA VPA VSS PWL(0 10m 600n 10m 650n {idle_start} 1000n {idle_start} 1020n {idle_end} 1060n 10m
+ 1300n 10m 1340n {off_level} 1690n {off_level} 1740n 10m)

* thick drain, a pulse to its peak at 700 ns
VDRAIN drain VSS PWL(0 {vpa} 690n {vpa} 700n {drain_peak} 710n {vpa} 800n {vpa} 805n -0.4 810n {vpa})

XNET drain VPD VSS fake_network
XCORE VSS fake_core
.ends

* series node, placed so that drain - ser - VPD is the swing waveform
.subckt fake_network drain VPD VSS
VSWING swing VSS PWL(0 0 200n 0 210n {swing_high} 220n 0 900n 0 910n {swing_low} 920n 0)
BSER ser VSS V = v(drain) - v(VPD) - v(swing)
.ends

* the extracted core is flat, so each unit's thin drain is a net of the core named after it
* thin drains at 0.9 V, each with a pulse to its peak
.subckt fake_core VSS
VXUM0 xum0_mid VSS PWL(0 0.9 100n 0.9 105n {peak_m0} 110n 0.9)
VXUA0 xua0_mid VSS PWL(0 0.9 300n 0.9 305n {peak_a0} 310n 0.9)
VXUA1 xua1_mid VSS PWL(0 0.9 500n 0.9 505n {peak_a1} 510n 0.9)
VXUB0 xub0_mid VSS PWL(0 0.9 700n 0.9 705n {peak_b0} 710n 0.9)
VXUB1 xub1_mid VSS PWL(0 0.9 900n 0.9 905n {peak_b1} 910n 0.9)
VXUB2 xub2_mid VSS PWL(0 0.9 1100n 0.9 1105n {peak_b2} 1110n 0.9)
VXUB3 xub3_mid VSS PWL(0 0.9 1300n 0.9 1305n {peak_b3} 1310n 0.9)
.ends
