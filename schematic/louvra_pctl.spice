* louvra_pctl: supply-tracking regulator from VPA to VPD, VPD = 1.07 VRAMP

* The error amplifier runs from DVDD and the gate drive from VPA. The drive's small-signal gain
* follows the pass current through a replica, its large-signal current comes from a rectified
* boost that only acts on errors of more than about 10 mV, and near VRAMP 0 a foot current clamps
* the pass gate just above where the pass device conducts.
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
* 2.2 pF over 4 pF, the inverse of the resistor ratio once the input pair's 0.4 pF is counted
XCT VPD TAP sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=2
XCTA VPD TAP sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 m=1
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
* 5.25 pF over 9 pF, with the input pair counted as on TAP
XCST VRAMP SET sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=5
XCSTA VRAMP SET sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 m=1
XCSB SET VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=9

* bias reference, a beta multiplier
* The reference current is about 70 mV over 17.4 kohm, 5 uA (ss_cold) to 13 uA, so the first
* stage's gain, a current times a resistor of the same kind over the thermal voltage, holds
* over temperature and process. All DVDD-side mirrors are 4 uA per square of it.
XPF PF PF DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS DVDD SB VSS sky130_fd_pr__res_high_po w=0.35 l=16.5
XPR RN PF SB DVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNRB RN RN NS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRA PF RN NS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNEN NS EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPOFF PF EN DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNOFF RN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* K rests low while the reference carries nothing, and XSU then pulls PF down. The weak XSW
* defines K even in the zero-current state, which the operating point otherwise can find.
XSU NS K PF DVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSS K PF DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSD K ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW K EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04

* NMOS reference, a quarter of the reference current
XPN NF PF DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNF NF NF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first stage, gain near 10 into resistor loads
* Low-Vt PMOS with the body on DVDD, so the pair works with its inputs at 0 V. It is large for
* offset: the pair's own share is about 0.9 mV sigma.
XT1 T1 PF DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1 O1 SET T1 DVDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
XM2 O2 FBIN T1 DVDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
* 36 kohm, outputs near 0.35 V. XRO1 is 2.5% short, which cancels the offset that the
* pull-up's deliberate 10% excess (XPM) would otherwise leave at the input.
XRO1 O1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=35.1
XRO2 O2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=36

* second stage, a balanced pair whose tail follows the pass current
XTA T2 BP DVDD DVDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB BP BP DVDD DVDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 D1 O2 T2 DVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 D2 O1 T2 DVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XND1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND2 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-down, through a thick cascode to PG
XNM2 X D2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNCD PG DVDD X VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2

* pull-up, folded into the VPA domain
* XPM is 10% stronger than the pull-down, so the loop from PG through the replica and the tail
* back to PG is negative at every corner. At 5% it turned the loop's sign at ff, 85 C.
XNM1 Y D1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNCU U DVDD Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
XPU U U VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2
XPM PG U VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=22 l=0.5 ad=13.2 as=13.2 pd=45.2 ps=45.2

* tail from the replica
* The replica is 1/1850 of the pass device. XRO takes its first 80 nA to 150 nA away, so that
* with no carrier only the floor sets the gain, and XNL limits the tail to about 3 uA.
XR RD PG VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XNRD RD RD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
XNRM RL RD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
XRO RD NF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL BP NF RL VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* floor of 0.3 nA to 0.7 nA
XFL PFL NF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPFL PFL PFL DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTFL T2 PFL DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boost, a pair on the first stage's outputs split in quarters
* Each half compares one quarter's current against a mirror of the other side's and a
* threshold, and only the excess reaches PG, so the boost adds nothing at zero error and its
* own offset counts a tenth at the input.
XTB TB PF DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBA1 NA O2 TB DVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBA2 ZU O2 TB DVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBB1 ZD O1 TB DVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBB2 NB O1 TB DVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNA NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNAM ZD NA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNBM ZU NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTHD ZD NF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTHU ZU NF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD ZD ZD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRU ZU ZU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 9 times, about 50 uA each way for 100 mV of VPD error. More rings on the fall with 200 pF.
XBD X ZD VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
XBU Y ZU VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58

* fall sink on VPD
* The pass device cannot sink, so with 760 ohm and 1 nF VPD would fall with a 760 ns time
* constant. A pair of its own drives a sink once VPD is some tens of millivolts above its
* target. Its gain is kept low, because it acts on VPD directly and not through the Miller
* capacitor. The threshold (XFTZ) sits above the loop's error with no carrier, where a third
* of it let the sink and the pass device run together, drawing 17 uA to 46 uA from VPA.
XTFS TFS PF DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFSA ZF O2 TFS DVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFSB NFB O1 TFS DVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNFB NFB NFB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNFM ZF NFB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFTZ ZF NF VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRF ZF ZF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFA FP ZF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* regular Vt, because the leakage of a low-Vt mirror here, times 30, showed in the idle current
XFP FP FP DVDD DVDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFPM FSD FP DVDD DVDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFSD FSD FSD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XFSM VPD FSD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=36 as=36 pd=121.2 ps=121.2

* foot current, 0.4 uA to 1 uA at VRAMP 0, gone by VRAMP 0.2 V
XG TG PF DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGA GA VRAMP TG DVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGB VSS VSS TG DVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGN GA GA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The pair's tail leaks past VRAMP 0.4 V, so its first 0.1 uA is taken off.
XGTH GA NF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* loop gain at the foot
XGT BP GA VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* VPD sink at the foot, for the pass device's current at the clamp
XGS GS GA VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XGSC VPD DVDD GS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2

* clamp reference, a replica of the pass device over a level shift, on 1/20 of the foot current
* The stack rests low while EN is low, so that it settles from below in tens of nanoseconds.
* The pass device carries 5 uA to 30 uA at the clamp point, which XGS absorbs.
XCSW VS QB VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMR VR VR VS VPA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMY VY VY VR VPA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XYS YS GA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XYSC VY DVDD YS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XYP VY ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* clamp on PG, 80 times the level shift, and its sink on VPD
XMCL CLD VY PG VPA sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=48 as=48 pd=161.2 ps=161.2
XCLE CLE QB CLD VPA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XDCL CLE CLE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLS CLS CLE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCLSC VPD DVDD CLS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2

* pass device, 3.7 mm for 52 mV of dropout at 11 mA with the gate at VSS at ss_hot, VPA 1.8 V
XP VPD PG VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=3700 l=0.5 nf=74 ad=1.11e+03 as=1.14e+03 pd=3.74e+03 ps=3.85e+03

* Miller capacitor, 9.6 pF, behind 1.6 kohm
* The resistor's zero gives back about 10 degrees at 1 nF on the fast corners. Its pole with the
* pass gate sits near 20 MHz, where the boost would ring with more.
XCC VPD CZ sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=3
XRZ CZ PG VSS sky130_fd_pr__res_high_po w=0.35 l=0.6

* VPD sink, about 2 uA, the least load while EN is high
XSK SK NF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSKC VPD DVDD SK VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* enable, held through short low pulses and shifted into the VPA domain
* ENB and ENC follow EN up at once but fall only once EN has been low for about 8 ns (60 kohm
* and 0.2 pF on ENF), so that a glitch on EN does not pull PG to VPA, which would drop VPD
* under the stage's load. The reference takes EN itself, so that it starts without the delay.
XREF1 EN ENR VSS sky130_fd_pr__res_high_po w=0.35 l=30
XREF2 ENR ENF VSS sky130_fd_pr__res_high_po w=0.35 l=30
XCEF ENF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
XIP1 NB1 EN DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP ENB ENF NB1 DVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIN2 ENB ENF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPC ENC ENB DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINC ENC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLN1 QB ENC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XLN2 Q ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* weak cross-coupled pull-ups, so the pull-downs win at DVDD 1.71 V against VPA 2.4 V
XLP1 QB Q VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.3 as=0.3 pd=2.2 ps=2.2
XLP2 Q QB VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.3 as=0.3 pd=2.2 ps=2.2
* DVDD absent: long and narrow so that it only leaks with DVDD present, yet sets QB
* and so the off state whenever DVDD is more than a threshold below VPA
XSNS QB DVDD VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.252 as=0.252 pd=2.04 ps=2.04
XQD Q QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2

* off state, pass gate and pull-up to VPA, then the discharge
XOFF PG Q VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
XOFU U Q VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* DIS is fed from PG itself, so the discharge turns on only as the pass gate reaches VPA
XDP DIS Q PG VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XDN DIS Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* 30 um, so 1 nF falls from 2 V to 50 mV in under 700 ns at every corner
XDIS VPD DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=9 as=12 pd=33.6 ps=44.8
.ends louvra_pctl_open

.subckt louvra_pctl VRAMP EN VPD VPA DVDD VSS
XL VRAMP EN VPD VPA DVDD VSS TAP TAP louvra_pctl_open
.ends louvra_pctl
