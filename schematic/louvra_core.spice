* louvra_core: last drive stage and cascode switch, main of 1 unit, slices of 2 and 4

* one switch unit
.subckt louvra_core_unit DRV EN VCAS DRAIN DVDD VSS
* last stage, edges near 50 ps into the thin gate (about 90 fF)
XMP G DRV DVDD DVDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=14.3 ps=21.5
XMN G DRV VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.6 ps=11.2
* EN low pulls the thin gate high at once, so the drain is clamped while VCAS falls
XMEN G EN DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* thin switch, 48 um for about 16 ohm a unit at tt
XMT MID G VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9
* thick cascode, 144 um for about 32 ohm a unit at VCAS 1.71 V and 14 mA of saturation current
XMC DRAIN VCAS MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=144 l=0.5 nf=8 ad=43.2 as=54 pd=149 ps=186
.ends louvra_core_unit

.subckt louvra_core DRVM DRV0 DRV1 EN VCAS DRAIN DVDD VSS
* main, 1 unit
XUM0 DRVM EN VCAS DRAIN DVDD VSS louvra_core_unit
* slice 0, 2 units
XUA0 DRV0 EN VCAS DRAIN DVDD VSS louvra_core_unit
XUA1 DRV0 EN VCAS DRAIN DVDD VSS louvra_core_unit
* slice 1, 4 units
XUB0 DRV1 EN VCAS DRAIN DVDD VSS louvra_core_unit
XUB1 DRV1 EN VCAS DRAIN DVDD VSS louvra_core_unit
XUB2 DRV1 EN VCAS DRAIN DVDD VSS louvra_core_unit
XUB3 DRV1 EN VCAS DRAIN DVDD VSS louvra_core_unit
.ends louvra_core
