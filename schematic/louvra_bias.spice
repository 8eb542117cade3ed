* louvra_bias: cascode gate bias at 0.96 DVDD, with the enable that the switch and predriver follow

* ENI follows EN down at once, but rises only once VCAS has fallen below about 0.55 V since EN
* last fell. A short EN low pulse therefore cannot release the switch while the thick devices
* still conduct and the choke holds a large current.
.subckt louvra_bias EN VCAS ENI DVDD VSS
* EN inverter
XIP ENB EN DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* VCAS low detector, weak long PMOS against a wide NMOS for a trip point near 0.55 V
XLP LOW VCAS DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLN LOW VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NOR latch, cleared by EN low, set by VCAS low
XQP1 Q1 ENB DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQP2 Q QB Q1 DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN1 Q ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XQN2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBP1 B1 LOW DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2 QB Q B1 DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1 QB LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ENI = EN and Q, buffered for the predriver lanes and the seven switch units
XAP1 ENIB EN DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAP2 ENIB Q DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN1 ENIB EN A1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN2 A1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOP ENI ENIB DVDD DVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XON ENI ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* upper leg switch, 10 um so that its on-resistance is under a tenth of the upper resistor
XSW TOP ENIB DVDD DVDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.3

* divider, about 4 k over 95 k for 0.96 DVDD at 18 uA
XRU TOP VCAS VSS sky130_fd_pr__res_high_po w=0.35 l=2.8
XRL VCAS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=94

* decoupling, 22 pF holds the ripple from the thick gates under 150 mV
XC VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12

* discharge while ENI is low, about 2 mA so that VCAS falls over some 10 ns and the thick
* devices throttle the choke current rather than cut it
XDIS VCAS ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* estimated wire load of ENI across the predriver and the array
CWE ENI VSS 15f
.ends louvra_bias
