* Ideal stand-in for louvra in bench/burst.sp

.subckt louvra RFIN EN PSET0 PSET1 RFOUT DVDD VPA VSS
RIN RFIN VSS 50
ROUT RFOUT VSS 50
IDVDD DVDD VSS 1m

* VPA current, ramped slowly so that the host's supply network does not ring
* running 10 mA, a ramp across the idle window at 1000 ns and across the off window at 1380 ns
IVPA VPA VSS PWL(0 10m 600n 10m 650n {idle_start} 1000n {idle_start} 1020n {idle_end} 1060n 10m
+ 1300n 10m 1340n {off_start} 1380n {off_start} 1400n {off_end} 1440n 10m)

* thick drain, a pulse to its peak at 700 ns
VDRAIN drain VSS PWL(0 {vpa} 690n {vpa} 700n {drain_peak} 710n {vpa} 800n {vpa} 805n -0.4 810n {vpa})

XNET drain VPA VSS fake_network
XCORE VSS fake_core
.ends

* series node, placed so that drain - ser - VPA is the swing waveform
.subckt fake_network drain VPA VSS
VSWING swing VSS PWL(0 0 200n 0 210n {swing_high} 220n 0 900n 0 910n {swing_low} 920n 0)
BSER ser VSS V = v(drain) - v(VPA) - v(swing)
.ends

.subckt fake_core VSS
XUM0 VSS fake_unit peak={peak_m0} at=100n
XUA0 VSS fake_unit peak={peak_a0} at=300n
XUA1 VSS fake_unit peak={peak_a1} at=500n
XUB0 VSS fake_unit peak={peak_b0} at=700n
XUB1 VSS fake_unit peak={peak_b1} at=900n
XUB2 VSS fake_unit peak={peak_b2} at=1100n
XUB3 VSS fake_unit peak={peak_b3} at=1300n
.ends

* thin drain of one unit, 0.9 V with a pulse to its peak
.subckt fake_unit VSS peak=1 at=100n
VMID mid VSS PWL(0 0.9 {at} 0.9 {at+5n} {peak} {at+10n} 0.9)
.ends
