* louvra_pctl: supply-tracking regulator from VPA to VPD, VPD = 1.07 VRAMP

* The error amplifier runs from DVDD and the gate drive from VPA. The second stage takes its
* tail current from a replica of the pass device, so the loop bandwidth follows the load.
* TAP and FBIN are ports of the open cell so that the loop testbench can break the loop there.
.subckt louvra_pctl_open VRAMP EN VPD VPA DVDD VSS TAP FBIN

* VPD divider, 10 over 5 units of 30 kohm, VPD/3 at TAP
* 450 kohm keeps the divider at 4.3 uA of the idle VPA current with VPD at 1.93 V.
XRT0 VPD DT1 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XRT1 DT1 DT2 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XRT2 DT2 DT3 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XRT3 DT3 DT4 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XRT4 DT4 DT5 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XRT5 DT5 DT6 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XRT6 DT6 DT7 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XRT7 DT7 DT8 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XRT8 DT8 DT9 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XRT9 DT9 TAP VSS sky130_fd_pr__res_high_po w=0.35 l=30
XRB0 TAP DB1 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XRB1 DB1 DB2 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XRB2 DB2 DB3 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XRB3 DB3 DB4 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XRB4 DB4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=30
* 2 pF over 4 pF, the inverse of the resistor ratio, keeps the tap flat in frequency
XCT VPD TAP sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=2
XCB TAP VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=4

* VRAMP divider, 9 over 5 of the same unit, VRAMP/2.8 at SET, 4.5 uA at VRAMP 1.89 V
XST0 VRAMP RT1 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XST1 RT1 RT2 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XST2 RT2 RT3 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XST3 RT3 RT4 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XST4 RT4 RT5 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XST5 RT5 RT6 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XST6 RT6 RT7 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XST7 RT7 RT8 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XST8 RT8 SET VSS sky130_fd_pr__res_high_po w=0.35 l=30
XSB0 SET RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XSB1 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XSB2 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XSB3 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.35 l=30
XSB4 RB4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=30
* 5 pF over 9 pF, the inverse of 9 over 5
XCST VRAMP SET sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=5
XCSB SET VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=9

* bias reference, about 0.7 uA from 1.66 Mohm, off while EN is low
XPF PF PF DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRREF PF NS VSS sky130_fd_pr__res_high_po w=0.35 l=1700
XNEN NS EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a copy for the gate of the replica limiter
XPN NF PF DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNF NF NF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first stage, fixed gain near 10 into resistor loads
* low-Vt PMOS with the body on DVDD, so the pair works with its inputs at 0 V
* and its tail still has headroom with the inputs at 0.68 V
XT1 T1 PF DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
XM1 O1 SET T1 DVDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XM2 O2 FBIN T1 DVDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
* 156 kohm, outputs near 0.5 V so that the second stage pair keeps its headroom
XRO1 O1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRO2 O2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=160

* second stage tail, a floor under 1 nA plus twice the replica current
* The floor sets the loop bandwidth with no carrier, where the pass device runs on the
* divider current alone (1 uA at VRAMP 0.4 V), so it comes from 16 long devices in series.
XTF0 TF0 PF DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF1 TF1 PF TF0 DVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF2 TF2 PF TF1 DVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF3 TF3 PF TF2 DVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF4 TF4 PF TF3 DVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF5 TF5 PF TF4 DVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF6 TF6 PF TF5 DVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF7 TF7 PF TF6 DVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF8 TF8 PF TF7 DVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF9 TF9 PF TF8 DVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF10 TF10 PF TF9 DVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF11 TF11 PF TF10 DVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF12 TF12 PF TF11 DVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF13 TF13 PF TF12 DVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF14 TF14 PF TF13 DVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF15 T PF TF14 DVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTA T BP DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPB BP BP DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load replica, W/L of 1/1850 of the pass device
* Longer than the pass device, so that its current does not rise with its larger drain
* voltage while the pass device runs on the divider current alone.
XR RD PG VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.75 ad=1.8 as=1.8 pd=7.2 ps=7.2
XNRD RD RD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
XNRM RL RD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
* limits the replica branch, because with the loop saturated the replica's current
* rises several times past its share and would pull the tail with it
XNL BP NF RL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=121 ps=121

* second stage, a transconductor into the pass gate
* Both halves mirror at the same ratio with no skew, so a change of tail current barely moves the
* current into PG and the loop through the replica stays below unity.
XM3 D1 O2 T DVDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XM4 D2 O1 T DVDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
* thick mirrors, so the sink can face PG at up to 2.4 V without a cascode
XND1 D1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XND2 D2 D2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XNM1 X1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XNM2 PG D2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XPD X1 X1 VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XPM PG X1 VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* slew boost for the foot of a ramp
* The pass gate must fall about 0.8 V before the pass device conducts, which the floor current
* would take milliseconds to do. A comparator on the first stage outputs turns a sink on PG
* on while VPD is more than about 20 mV short, and off again inside that band.
XKT KT PF DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XK1 VSS O1 KT DVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2 KW O2 KT DVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKD KW KW VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKM K KW VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKS K PF DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKO K ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* W/L of 1, strong enough at ss_cold yet with only a small bump at the foot at ff_cold
XNB YB K VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBC PG DVDD YB VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2

* the same comparator the other way, pulling PG up while VPD is more than about 20 mV high
* Kept weak, so that it pulls VPD back after the boost overshoots with no carrier but does not
* reverse the ramp at the foot.
XUT UT PF DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU1 VSS O2 UT DVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2 UW O1 UT DVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUD UW UW VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUM U UW VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUS U PF DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUO U ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNU YU U VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNUC XU DVDD YU VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
XPUD XU XU VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XPUM PG XU VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* pass device, 3.7 mm for 52 mV of dropout at 11 mA with the gate at VSS at ss_hot, VPA 1.8 V
XP VPD PG VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=3700 l=0.5 nf=74 ad=1.11e+03 as=1.14e+03 pd=3.74e+03 ps=3.85e+03

* Miller capacitor across the pass device, 16 pF
* It makes PG the dominant pole and moves the VPD pole up to about gm/CL.
XCC VPD PG sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=5

* enable, shifted into the VPA domain
XIP ENB EN DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLN1 QB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XLN2 Q ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* weak cross-coupled pull-ups, so the pull-downs win at DVDD 1.71 V against VPA 2.4 V
XLP1 QB Q VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.3 as=0.3 pd=2.2 ps=2.2
XLP2 Q QB VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.3 as=0.3 pd=2.2 ps=2.2
* DVDD absent: long and narrow so that it only leaks with DVDD present, yet sets QB
* and so the off state whenever DVDD is more than a threshold below VPA
XSNS QB DVDD VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.252 as=0.252 pd=2.04 ps=2.04
XQD Q QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2

* off state, pass gate to VPA, then the discharge
XOFF PG Q VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
* DIS is fed from PG itself, so the discharge turns on only as the pass gate reaches VPA
XDP DIS Q PG VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XDN DIS Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* 30 um, so 1 nF falls from 2 V to 50 mV in under 700 ns at every corner
XDIS VPD DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=9 as=12 pd=33.6 ps=44.8
.ends louvra_pctl_open

.subckt louvra_pctl VRAMP EN VPD VPA DVDD VSS
XL VRAMP EN VPD VPA DVDD VSS TAP TAP louvra_pctl_open
.ends louvra_pctl
