* louvra_predrv: gating and tapered drive for the main switch and the two slices

* DRV = EN and not (IN and P), through a taper whose last inverter is sized by wn3 and wp3
.subckt louvra_predrv_lane IN EN P DRV DVDD VSS wn3=2.2 wp3=5.5
* gating
XNA1 A IN DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 A P DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA3 A IN NA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA4 NA P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB1 B EN DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 B A DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB3 B A NB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB4 NB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* taper, fanout about 3
XI1P C B DVDD DVDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
XI1N C B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P D C DVDD DVDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.09 as=2.18 pd=8.58 ps=17.2
XI2N D C VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XI3P DRV D DVDD DVDD sky130_fd_pr__pfet_01v8 w={wp3} l=0.15 nf=2 ad={wp3*0.145} as={wp3*0.29} pd={wp3+0.58} ps={2*wp3+1.16}
XI3N DRV D VSS VSS sky130_fd_pr__nfet_01v8 w={wn3} l=0.15 nf=2 ad={wn3*0.145} as={wn3*0.29} pd={wn3+0.58} ps={2*wn3+1.16}
* estimated wire loads
CWC C VSS 2f
CWD D VSS 3f
.ends louvra_predrv_lane

.subckt louvra_predrv IN EN PSET0 PSET1 DRVM DRV0 DRV1 DVDD VSS
* last inverter scaled with the units each lane drives: main 1, slice 0 2, slice 1 4
XLM IN EN DVDD DRVM DVDD VSS louvra_predrv_lane wn3=2.2 wp3=5.5
XL0 IN EN PSET0 DRV0 DVDD VSS louvra_predrv_lane wn3=4.4 wp3=11
XL1 IN EN PSET1 DRV1 DVDD VSS louvra_predrv_lane wn3=8.8 wp3=22
* estimated wire load of the input line to three lanes
CWI IN VSS 5f
.ends louvra_predrv
