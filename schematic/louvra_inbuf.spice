* louvra_inbuf: self-biased input buffer and squaring stage

* FB, the far end of the feedback resistor, is a port so that the stability testbench can open the loop.
.subckt louvra_inbuf_open RFIN EN FB X OUT DVDD VSS

* coupling, 0.8 pF, about 30 times the input capacitance
* Bottom plate on RFIN, so its parasitic is driven by the 50 ohm source.
XCC RFIN IN sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* feedback, about 20 kohm, sets the bias time constant with Cc
XRF IN FB VSS sky130_fd_pr__res_high_po w=0.35 l=20

* self-biased inverter
* P:N of 2 for a rest point near mid-supply, sized to slew X in about 40 ps
XP1 X IN DVDD DVDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58
* low-Vt, so the rest point Vm1 sits about 0.2 V below the squaring stage's trip point
XN1 X IN NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.08 ps=5.08
* enable footer, twice XN1 so that it barely moves Vm1
XNF1 NS1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58

* disabled state
* IN and X are both held at DVDD, so Rf carries no current. On enable X falls at once
* and then rises to Vm1 from below, which the squaring stage reads as low.
XPE1 IN EN DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPE2 X EN DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* squaring stage, trip point about 0.2 V above Vm1
* low-Vt PMOS, the main part of the offset and the same at every corner
XP2 Y X DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* narrow for the rest of the offset
XN2 Y X NS2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
* enable footer, wide so that Y still falls in about 50 ps
XNF2 NS2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* holds Y high, and so OUT low, while disabled
XPE3 Y EN DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* duty-cycle correction
* The offset above shortens the high time of OUT. Z has a high trip point and W a low one,
* which lengthens it again by about 5% of the period.
XP3 Z Y DVDD DVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN3 Z Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
XP4 W Z DVDD DVDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XN4 W Z VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* output driver, fanout about 2 into the predriver's 12 fF and the wire
XP5 OUT W DVDD DVDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XN5 OUT W VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* estimated wire load
CWI IN VSS 2f
CWX X VSS 3f
CWY Y VSS 2f
CWO OUT VSS 5f
.ends louvra_inbuf_open

.subckt louvra_inbuf RFIN EN OUT DVDD VSS
XL RFIN EN X X OUT DVDD VSS louvra_inbuf_open
.ends louvra_inbuf
