* louvra_network: choke, series tank with the excess reactance, L-section with a 2f0 trap

* Inductors are lumped models of Q 20 at 915 MHz. The choke carries the DC current, so its
* loss is a parallel resistance. Each capacitor is cap_mim_m3_1.
.subckt louvra_network DRAIN RFOUT VPD VSS
* choke, 100 nH, parallel loss 20 w L
LCH VPD DRAIN 100n
RCH VPD DRAIN 11.5k

* series tank: C0 gives 1.2 times R of reactance, L0 adds the excess reactance of the chart's load
* C0 carries VPD and up to 5.2 V of carrier at VPD 2.4 V, more than one MIM's 5 V. Three MIMs
* in series each take a third of the carrier. The two inner plates are tied to the drain by
* resistors, so the DC sits on XC0C alone and no VPD current flows with EN low.
XC0A DRAIN TANK1 sky130_fd_pr__cap_mim_m3_1 w=40.0 l=40.0
XC0B TANK1 TANK2 sky130_fd_pr__cap_mim_m3_1 w=40.0 l=40.0
XC0C TANK2 SER sky130_fd_pr__cap_mim_m3_1 w=40.0 l=40.0
XRC0A DRAIN TANK1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRC0B TANK1 TANK2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
* L0, 42.6 nH, series loss w L / 20
L0 SER L0R 42.6n
R0 L0R MATCH 12.3

* L-section from 50 ohm to about 135 ohm
* shunt arm: Ct with Lt, series resonant at 2f0, about 1.6 pF at f0
XCT MATCH TRAP sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
LT TRAP LTR 6.33n
RT LTR VSS 1.82
* series arm toward RFOUT
LM MATCH LMR 10.7n
RM LMR RFOUT 3.08
.ends louvra_network
