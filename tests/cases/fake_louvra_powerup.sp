* Ideal stand-in for louvra in bench/powerup.sp

.subckt louvra RFIN EN PSET0 PSET1 RFOUT DVDD VPA VSS
RIN RFIN VSS 50
ROUT RFOUT VSS 50
IDVDD DVDD VSS 1m

* VPA current, 3 mA while DVDD ramps, a ramp across the idle window at 380 ns, 10 mA with the carrier
IVPA VPA VSS PWL(0 3m 100n 3m 150n {idle_start} 380n {idle_start} 400n {idle_end} 420n 10m)

* thick drain, a pulse to its peak at 40 ns
VDRAIN drain VSS PWL(0 {vpa} 35n {vpa} 40n {drain_peak} 45n {vpa})

XCORE VSS fake_core
.ends

.subckt fake_core VSS
XUM0 VSS fake_unit peak={peak_m0} at=20n
XUA0 VSS fake_unit peak={peak_a0} at=70n
XUA1 VSS fake_unit peak={peak_a1} at=120n
XUB0 VSS fake_unit peak={peak_b0} at=170n
XUB1 VSS fake_unit peak={peak_b1} at=220n
XUB2 VSS fake_unit peak={peak_b2} at=270n
XUB3 VSS fake_unit peak={peak_b3} at=320n
.ends

* thin drain of one unit, 0.9 V with a pulse to its peak
.subckt fake_unit VSS peak=1 at=20n
VMID mid VSS PWL(0 0.9 {at} 0.9 {at+5n} {peak} {at+10n} 0.9)
.ends
