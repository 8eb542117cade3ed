# Design notes

The record of the chart sweep comes first. Each entry after it is a failure met while designing Louvra, with its cause and the fix, or a record that a limit or a choice rests on.

## High-frequency chart sweep at tt
`make loadpull` sweeps the fundamental load Z1 at the intrinsic switch in magnitude and phase at tt, VPA 1.8 V. The network is replaced by a fixture that presents Z_net = 1/(1/Z1 - jwCds) at the drain at f0 only, with Cds = 0.548 pF measured on the core at 1.8 V, and a series resonator leaves the harmonics to Cds. The predriver and core are transistors, driven by a 60 ps edge at 915 MHz. Figures are the fundamental power in the fixture's resistor, its share of the VPA power, and the drain range, over the last 16 cycles of 60 ns. The table below is part of that run (the full grid is in build/loadpull/loadpull.csv and doc/loadpull.png).

| abs(Z1) (ohm) | phase (deg) | Z_net (ohm) | P drain (mW) | efficiency (%) | drain (V) |
|---|---|---|---|---|---|
| 60 | 20 | 48.4 + j27.3 | 27.66 | 62.4 | +0.26 to 5.19 |
| 60 | 40 | 35.9 + j39.0 | 26.06 | 57.5 | +0.23 to 5.87 |
| 90 | 20 | 66.4 + j44.2 | 25.89 | 73.2 | +0.15 to 5.34 |
| 90 | 40 | 47.7 + j57.7 | 25.45 | 72.4 | +0.11 to 6.24 |
| 130 | 20 | 84.4 + j67.5 | 20.85 | 77.3 | +0.07 to 5.29 |
| 130 | 40 | 58.8 + j80.7 | 19.70 | 77.7 | +0.04 to 6.07 |
| 175 | 20 | 97.8 + j93.0 | 16.60 | 77.3 | +0.03 to 5.23 |
| 175 | 40 | 66.6 + j103.8 | 15.07 | 78.5 | +0.00 to 5.84 |
| 200 | 20 | 102.8 + j106.4 | 14.86 | 76.3 | +0.02 to 5.21 |
| 200 | 40 | 69.4 + j115.3 | 13.25 | 77.9 | -0.01 to 5.74 |

The highest power with the drain never negative is 27.7 mW at 60 ohm and 20 degrees. The design point is 175 ohm at 20 degrees for the reasons in the next entry.

## Load sweep never reached steady state
The first fundamental load sweep fed the drain through an ideal 4 uH choke. The choke current was still rising after 60 ns, so power and efficiency were those of a transient. The cause was the choke's L/R time constant of several hundred nanoseconds. The sweep now uses the network's own 100 nH choke with its Q-20 parallel loss, and the choke's reactance is taken out of Z_net when the fixture's series branch is set.

## The maximum-power point overran the supply-power limit
The chart's point of highest output power (|Z1| of 60 ohm to 75 ohm) gave 28 mW at the drain plane. A network built for |Z1| = 130 ohm at 20 degrees still gave 12.5 dBm and 49.9 mW of supply power at VPA 2.4 V, at the edge of the 50 mW limit. The switch is larger than the power needs, because it is sized for on-resistance at ss_hot. The design point was therefore moved along the chart to |Z1| = 175 ohm at 20 degrees, which gives 77% switch efficiency at 16.6 mW in the sweep and 40.5 mW of supply power at 2.4 V in the pa bench.

## Low output power at ss_cold
An early pa run gave 8.9 dBm at ss_cold. The switch gate was high for only about 40% of the cycle, because the buffer's skewed squaring stage shortened the high time, and more so at the slow corner. The buffer now has two alternately skewed inverters after the squaring stage, which restore the duty cycle to between 47.8% and 51.7% at every corner.

## Skew by sizing alone failed at ss_cold
A squaring stage skewed only by its W/L ratio gave 34 mV of offset at ss_cold, because the devices run near subthreshold there. An nfet_01v8_lvt in the self-biased inverter and a pfet_01v8_lvt in the squaring stage give 0.18 V to 0.24 V of margin at every corner.

## A single skewed driver was too slow
Putting all the duty correction in the buffer's output inverter gave a 97 ps fall time at tt. The correction is shared between two smaller stages, which keep the edges under 60 ps.

## Short EN low pulse overstressed the drain
A 2 ns EN low pulse in the burst bench drove the drain to 12.8 V at tt. While EN was low the thin devices clamped the drain and the choke current grew at about 24 mA/ns, because VCAS was still high. When EN returned, the switch opened on that current. The bias block now gives an internal enable ENI, which falls with EN at once but rises only after VCAS has fallen below about 0.55 V. The predriver and the core follow ENI.

## Drain overshoot when the carrier stops
With the chart point at 30 degrees, the last turn-off before a carrier gap rang the drain up to 9.28 V at tt, because no zero-voltage turn-on follows it. A point at 20 degrees and lower drain-plane power brought the whole-burst peak to 8.0 V at tt.

## C0 overstress
The C0 of the plan carries the drain's DC plus the carrier. Split into two MIMs, one of them still reached 5.0 V at ff_cold with the whole DC on it. Three MIMs in series and a tank Q_L of 1.2 keep each one under 5 V.

## DC sharing resistors drew VPA current
Resistors across the C0 MIMs to share the DC drew 6 uA from VPA with EN low, through L0, Lm and the load. They were removed, and the tank_mim_stress row takes the worst split of the DC instead.

## Power codes were nearly equal
With a main of 4 units and slices of 1 and 2, code 00 delivered only 0.2 dB less than code 11, because a Class E stage that is not current limited sets its power by VPA and the load. The main is now 1 unit and the slices are 2 and 4 units.

## Floating C0 plates broke the operating point
With three MIMs in series and no DC path to their inner plates, ngspice found a singular matrix at tank2 and reached the operating point only by its transient fallback, in the pa and burst benches at every corner. The inner plates are now tied to the drain through 100 kohm res_high_po resistors, which carry no DC current and put the whole DC on the last MIM, the case the tank_mim_stress row assumes.

## The enable latch settled metastable at the operating point
At the crossing corner ss, -40 C, DVDD 1.71 V with low resistors and capacitors, the pa bench gave 7.2 dBm and 39.9% drain efficiency. The operating point had put the enable latch at 0.81 V, its unstable middle state, so the latch fell to reset in the first nanoseconds and VCAS had only recovered to 1.34 V by the measurement window. The latch is bistable at DC with EN high, and in use it is always set, because EN rises while VCAS is low. The pa bench therefore starts the latch from its set state with a .nodeset. The burst and power-up benches start with EN low or with DVDD at 0 V, which fixes the state without one. The same corner then gave 11.4 dBm and 66.7%.

## VCAS was under 0.95 DVDD
The first divider gave 0.944 DVDD at tt. The upper resistor was shortened to 2.8 um, for 0.959 DVDD at 18 uA. While the switch conducts, VCAS sags to about 0.92 DVDD, and its ripple is 91 mV to 146 mV peak to peak at the four corners at VPA 1.8 V. At VPA 2.4 V it reached 162 mV at the crossing corner ff, 85 C, DVDD 1.71 V, a little over the 150 mV budget.

## Crossing corners
Each block's benches were run once outside CI at four crossings of the specification's ranges. Every row held. The row at ss, -40 C is from the rerun after the latch fix above, and the others are from runs before it.

| Crossing | settle_ns | phase margin (deg) | pout (dBm) | drain eff. (%) | thick peak (V) | thin peak (V) |
|---|---|---|---|---|---|---|
| ff, 85 C, 1.71 V, res and cap low | 7.5 | 96.0 | 11.45 | 63.7 | 8.16 | 1.31 |
| ss, -40 C, 1.71 V, res and cap low | 10.5 | 89.4 | 11.40 | 66.7 | 7.68 | 0.94 |
| ff, -40 C, 1.89 V, res and cap high | 10.4 | 96.9 | 12.02 | 68.6 | 8.74 | 1.19 |
| ss, 85 C, 1.71 V, res and cap low | 6.5 | 88.4 | 11.09 | 61.5 | 7.25 | 1.21 |

Power and efficiency are at VPA 1.8 V, and the drain peaks are over the whole burst at VPA 2.4 V. The runs were `signoff sim` of the startup, stability, pa and burst benches in a scratch copy whose corner list held only the crossing, so they are not repeated by CI.

## Crossing corners on the extracted core
The pa and burst testbenches were run again at the same four crossings, this time on the drawn core as extracted by `make layout` (build/layout/louvra_core_pex.spice, capacitance only). Each crossing was a scratch copy of signoff/louvra.toml whose corner list held only that crossing and which left out the rows held to tt, run as `signoff sim CONFIG pa burst --samples 0 -j 3`. These runs are not part of CI. Every row held at every crossing.

| Crossing | pout (dBm) | drain eff. (%) | total eff. (%) | thick peak (V) | thin peak (V) | C0 MIM peak (V) |
|---|---|---|---|---|---|---|
| ff, 85 C, 1.71 V, res and cap low | 11.34 | 67.3 | 57.8 | 7.71 | 1.52 | 4.09 |
| ss, -40 C, 1.71 V, res and cap low | 11.26 | 70.4 | 60.6 | 7.25 | 1.24 | 4.09 |
| ff, -40 C, 1.89 V, res and cap high | 11.82 | 70.7 | 59.8 | 8.16 | 1.62 | 3.88 |
| ss, 85 C, 1.71 V, res and cap low | 11.04 | 65.7 | 56.4 | 6.95 | 1.31 | 4.01 |

As before, power and efficiency are at VPA 1.8 V, and the peaks are over the whole burst at VPA 2.4 V. No cycle slipped, both harmonics stayed at -41.6 dBc or lower, and the VPA current was at most 0.10 uA idle and 0.036 uA with EN low. The smallest margin is on the thin drain at ff, -40 C, which reached 1.62 V against 1.98 V.

The schematic table above predates later changes to the testbenches and the schematic core, so the schematic core was also run at the same crossings with the present testbenches (`--schematic`). The burst testbench now probes the thin drains by their extracted names (xdut.xcore.xum0_mid), so that run used a scratch copy of it that probes the schematic nodes (xdut.xcore.xum0.mid). Against it, the extracted core gives 0.14 dB to 0.30 dB less power and 1.8 to 3.9 points more drain efficiency. The thick drain peaks are 0.56 V to 0.93 V lower on the extracted core (the schematic reaches 9.09 V at ff, -40 C), and the thin drain peaks are 0.10 V to 0.43 V higher. One pa run takes about 28 s of CPU time on the extracted core, and one burst run 7 to 8.5 minutes.

## Testbench measurements that known-answer tests caught
The measurements in the testbenches are checked by pytest on fake circuits of ideal sources with known answers (tests/test_bench_measurements.py, tests/test_buffer_measurements.py). Three were wrong and have been mended.
- cycle_slips counted edges in one fixed window, so an edge near either end could give a false slip. The counts now run over 14 cycles whose ends lie half a period from the edges. The first drive edge was then found with a meas from the first RFIN edge, which misses a crossing in its first time step, and a drive edge within about 2 ps of the RFIN edge counted as a slip. Both first edges are now taken from the samples.
- The seven thin-drain peaks were gathered in a vector whose unfilled slots kept their index, so a missing unit node gave a number such as 6.0 V. Each peak now has its own name, and a missing node leaves the figure undefined.
- settle_ns took the last sample as the final bias, so a bias still drifting at 1.3 us was reported as settled, at 606 ns in one test. A bias that moves more than 2 mV over the last 300 ns now reports the whole run after the 90% point, which is over the limit.
- The pset testbench's step windows alternate down and up from its first step, and the last sample of the record, just past the eighth window, fell into a ninth window counted as down, although PSET is back at 11 there. A drain high at the end of the record was reported as a down peak (7.95 V for 7.52 V in the test). The windows are now limited to the eight steps.

## Testbench traps
- A `>` inside a `let` expression is read by ngspice as an output redirection, so the burst bench collects the seven thin drain peaks in an indexed vector.
- A `{vdd}` parameter cannot be used inside `.control`, so thresholds are taken from waveforms normalised to DVDD.
- A sine source never stops, so the burst gates its carrier with a behavioural source and a PWL envelope.
- The burst, power-up and pset testbenches probe the thin drains by the extracted core's flat names (xdut.xcore.xum0_mid), so they no longer run with `signoff sim --schematic`. A schematic run needs a copy of the deck that probes xdut.xcore.xum0.mid.

## PSET stepped while transmitting
No testbench moved PSET while EN was high, although a step from 11 to 00 leaves the one-unit main to sink the tank current, and a step back switches the other six units on at an arbitrary drain voltage. The pset testbench now steps both pins through 200 ohm with 100 ps edges, from 11 to 00 and back, every 10 1/8 carrier cycles from 60 ns, so the four steps each way fall a quarter period apart on the carrier. `signoff sim signoff/louvra.toml pset --corner tt,ss_hot,ss_cold,ff_cold` at VPA 2.4 V gave these peaks, with the supply decoupling of the next entry.

| Corner | steady drain peak (V) | after 11 to 00 (V) | after 00 to 11 (V) | thin drain peak (V) |
|---|---|---|---|---|
| tt | 7.45 | 7.52 | 7.76 | 1.04 |
| ss_hot | 6.88 | 7.15 | 7.37 | 1.00 |
| ss_cold | 7.23 | 7.47 | 7.52 | 0.81 |
| ff_cold | 7.99 | 8.00 | 8.20 | 1.06 |

A scratch copy at tt that wrote the waveforms shows where the peaks come from. The step down raises the drain in the first cycles after it, by 0.07 V at tt and up to 0.27 V at ss_hot. The step back is the worse one, and its peak comes 4 ns to 5 ns after the step, when the choke and tank current overshoot on their way back to the code 11 level, so it depends little on the carrier phase (7.58 V to 7.79 V over the four phases). The thin drains stay where the cascode holds them. PSET may therefore change at any time, and the pins need no latch. One run takes about 35 s of CPU time for 148 ns.

## Supply decoupling at the pins
The testbenches had 200 pF on DVDD and 1 nF on VPA right at the pins, which the macro does not contain. The pa testbench was run at tt and VPA 2.4 V from a scratch copy with smaller capacitors, each behind a lead inductance to the pin, and with the ripple at the pins added to the figures.

| DVDD decoupling | VPA decoupling | DVDD ripple (mV p-p) | VPA ripple (mV p-p) | pout (dBm) | drain eff. (%) | total eff. (%) |
|---|---|---|---|---|---|---|
| 200 pF at the pin | 1 nF at the pin | 4.6 | 2.1 | 13.89 | 65.80 | 60.49 |
| 200 pF behind 0.3 nH | 1 nF behind 0.3 nH | 101 | 20.5 | 13.87 | 65.80 | 60.48 |
| 100 pF behind 0.3 nH | 200 pF behind 0.3 nH | 98 | 14.3 | 13.88 | 65.80 | 60.49 |
| 50 pF behind 0.3 nH | 100 pF behind 0.3 nH | 88 | 13.7 | 13.91 | 65.80 | 60.53 |
| 30 pF behind 0.3 nH | 50 pF behind 0.3 nH | 233 | 81 | 13.88 | 65.76 | 60.44 |
| 100 pF behind 0.6 nH | 200 pF behind 0.6 nH | 199 | 35 | 13.85 | 65.80 | 60.49 |

The figures hardly move, and no cycle slipped. What changes is the DVDD ringing, which the lead inductance sets (the last stages draw their current in 50 ps edges), and which grows again when the bond wire resonates with the capacitor near the carrier (1 nH with 30 pF). Behind 0.6 nH DVDD reached 1.89 V at tt, which at ff_cold would take the thin devices past 1.98 V. The minimum is therefore set at 100 pF on DVDD and 200 pF on VPA, each within 0.3 nH of its pin, and the testbenches now model exactly that through one shared file of supply lines. At ff_cold and VPA 2.4 V the DVDD pin then rings by 164 mV peak to peak, up to 1.94 V.

`signoff sim signoff/louvra.toml pa --corner tt,ss_hot,ss_cold,ff_cold` with the minimum held every locked pa row: 11.09 dBm (ss_hot) to 11.99 dBm, 11.49 dBm at tt, no slips, drain efficiency 60.6% (ss_hot) to 69.4%, total efficiency 53.3% to 59.9%, supply power at most 43.6 mW (ff_cold, VPA 2.4 V) and 40.4 mW at tt, H2 -40.5 dBc (ff_cold) or lower and H3 -44.6 dBc (ss_cold) or lower. The power codes at tt gave 3.06, 9.72 and 11.00 dBm. `signoff sim signoff/louvra.toml burst powerup --corner tt,ss_hot,ss_cold,ff_cold --samples 0` held every stress and current row as well: the thick drain peaked at 8.89 V over a burst and 8.43 V at power-up (ff_cold), the thin drain at 1.21 V (tt) and 1.13 V, one C0 MIM at 4.19 V (ff_cold, up from 4.13 V), and the VPA current was 0.11 uA idle and 0.021 uA with EN low. The mismatch samples were not rerun.

## VCAS dip and enable ramp
The pa testbench prints VCAS at its lowest over the window against DVDD. With the minimum decoupling at VPA 2.4 V it is 0.923 DVDD at tt, 0.927 at ss_hot, 0.929 at ss_cold and 0.920 at ff_cold, so VCAS does dip to about 0.92 DVDD while the switch conducts. Its mean stays at 0.959 DVDD.

For the ramp the EN rise of the burst testbench was run from a scratch deck at VPA 2.4 V for 900 ns, once without a carrier at every corner and once with it at tt and ss_hot, with the times taken from ENI rising. ENI rose 0.4 ns after EN.

| Corner | tau (63%) | VCAS at 0.90 DVDD | VCAS at 0.95 DVDD | RFOUT within 1 dB | RFOUT within 0.2 dB |
|---|---|---|---|---|---|
| tt | 89 ns | 247 ns | 414 ns | 159 ns | 242 ns |
| ss_hot | 113 ns | 313 ns | 524 ns | 267 ns | 399 ns |
| ss_cold | 108 ns | 300 ns | 506 ns | not run | not run |
| ff_cold | 69 ns | 190 ns | 319 ns | not run | not run |

VCAS takes about 410 ns at tt and about 520 ns at the high resistor and capacitor corners to reach 0.95 DVDD, some 10% longer than the earlier estimate of 370 ns and 480 ns. Because VCAS settles only 0.9% above 0.95 DVDD, that time is 4.7 tau and moves a lot with the final value. With the carrier, the cycle average of VCAS reaches 0.95 DVDD at 421 ns at tt and 531 ns at ss_hot, while its ripple peaks touch it at 261 ns and 352 ns. The output power is the better measure of the ramp. It comes within 1 dB of its final value after about 2 tau, and the datasheet gives the table.

## Reverse conduction in disabled slices
In codes 01, 10 and 00 the thin devices of a disabled slice are off, and their MID node floats near VCAS minus a threshold. When the drain dips below it, the thick device conducts in reverse and discharges MID, which it recharges from the drain on the next rise. The cost was measured at tt and VPA 1.8 V with the pa testbench on a scratch copy of the core that has a 0 V source in each unit's drain lead, taking the mean of v(drain) times that current over the 16 cycles. A second scratch copy tied the thick gates of the disabled units to VSS, which removes the reverse conduction and shows what it costs in efficiency.

| Code | disabled units | power in each (uW) | in all (uW) | share of VPA power | drain eff. (%) | with disabled thick gates on VSS (%) |
|---|---|---|---|---|---|---|
| 00 | 6 | 1.0 | 6.2 | 0.08% | 26.7 | not run |
| 01 | 4 | 141 | 564 | 3.3% | 54.8 | 57.7 |
| 10 | 2 | 190 | 380 | 1.9% | 62.4 | 64.1 |

In code 01 the MID of a disabled unit swings from 0.31 V to 0.91 V every cycle. In code 00 the drain only falls to 0.88 V, just below MID at about 1.02 V, so almost nothing flows. The loss costs 2.9 points of drain efficiency at code 01 and 1.7 points at code 10 (the output power moves by 0.13 dB and 0.03 dB). No row is at risk, because the efficiency rows are at code 11 and the power-code rows already include the loss. Removing it would take a VCAS per slice that is pulled low while the slice is disabled, which is left for a later revision.

## The drawn core
The core is drawn by layout/louvra_core.tcl from the kit's device generators, and `make layout` builds it into build/layout. Each of the seven units is a column 10.8 um wide: the last stage (the clamp PMOS, the PMOS and the NMOS of the inverter, side by side) at the bottom, the thin switch above it, and the thick cascode on top. The thin drains and the cascode's sources meet on one m2 strap, which bridges the 5.5 um between the two devices' vias. Every device sits in its own generated guard ring, and the rings of the thin and thick devices are joined in li and tied to the VSS plate. The drive lines, EN and DVDD run under the row on m3, and each unit's drive stub reaches its own line through one via2. VCAS runs on m3 between the thin and the thick devices. The drain bus is m3, m4 and m5 stacked over the cascodes' drains, and the VSS plate is m3 and m4 over the last stages and the thin sources. The sizes of both follow the switch current at VPA 2.4 V (14.2 mA on average, about 22 mA RMS and 41 mA peak), against the current densities that the kit maintainers estimate (0.65 mA/um for met1 and met2, 1.5 mA/um for met3 and met4, 2.3 mA/um for met5), because SkyWater publishes none. The drain bus carries 43 mA and the VSS plate 30 mA by that measure. The row is 77.6 um by 44.4 um, 3444 um² in all.

`signoff run signoff/louvra_core.toml` passes Magic's and KLayout's DRC and the netgen match, and the planted fault (the last unit's drive via left out) fails the match. `make layout` also extracts the flat layout with capacitance only, and merges the fingers of each device into one device with nf, as the schematic writes them. Both configurations simulate that netlist, and signoff checks it against its own extraction. Its core bench gives these figures on the extracted core, against the schematic with its former estimated wire loads.

| Corner | on-resistance, schematic (ohm) | extracted (ohm) | Cds at 1.8 V, schematic (pF) | extracted (pF) |
|---|---|---|---|---|
| tt | 6.57 | 6.57 | 0.545 | 0.611 |
| ss_hot | 9.28 | 9.28 | 0.560 | 0.615 |
| ss_cold | 6.20 | 6.20 | 0.553 | 0.613 |
| ff_cold | 4.16 | 4.16 | 0.527 | 0.611 |

The extraction adds 645 fF of wiring, about 0.22 pF of it on the drain (56 fF to VCAS and about 21 fF to each unit's MID, where the drain and MID straps cross the other net's stripes), while its drain junctions are about half the schematic's estimate. The network stays tuned to 0.548 pF. On-resistance does not change, because the extraction holds no resistance.

`signoff sim signoff/louvra.toml pa burst startup stability powerup pset --corner tt --samples 0` ran every testbench once at tt on the extracted core, and every row held: 11.37 dBm, 68.7% drain and 58.4% total efficiency, 37.5 mW at VPA 2.4 V, H2 -57.5 dBc and H3 -50.2 dBc, no slips. The thick drain peaked at 7.54 V over the burst, 7.45 V at power-up and 7.41 V with PSET stepped, and the thin drain at 1.44 V, 1.41 V and 1.43 V. The codes gave 3.21, 9.76 and 10.91 dBm. The thin drains peak about 0.2 V higher than on the schematic, because the drain couples to MID through the strap crossings.

## Units placed off their lines
In the first build every via2 of the drain stack and of the drive and VCAS lines overhung its m3, and Magic's DRC reported 48 enclosure errors. The row placed each unit by its bounding box, whose lower edge is the bottom of the drive stub, 0.3 um above the unit's origin, so every unit sat 0.3 um low against the lines drawn in the row. The units are now placed by the unit's own bounds. Two local slips (an m1 notch at the drive via pad and an m2 strap narrower than the ring-tie vias of the NMOS) were mended at the same time.

## Slice units had no probe names
The extracted netlist named only the main unit's MID and G, so the burst testbench could not find the other six thin drains. The two slices' units are interchangeable at the ports, so the match cannot say which drawn unit is XUA0 and which is XUA1. Each unit's MID and G are now labelled in the top cell (XUA0_MID and so on), and the testbenches probe the flat names (xdut.xcore.xua0_mid).

## The extracted core simulated slowly
With one device a finger, the extracted core held 161 transistors against the schematic's 35, and one burst run at tt took 14.4 minutes, which would have put CI well over half an hour. `make layout` now merges the parallel fingers of each device, summing widths, junction areas and perimeters. A pa run at tt gave 11.370 dBm and 68.75% drain efficiency merged against 11.383 dBm and 68.77% unmerged (H2 -57.50 against -57.44 dBc), and the burst took 7.8 minutes.

## Mismatch samples beyond CI
`make mismatch` ran 30 fixed-seed mismatch samples of the burst testbench at tt and VPA 2.4 V, on the extracted core, and of the stability and startup testbenches at ss_cold and ff_cold. Each command of `make mismatch` was run one at a time with the same arguments (the two `signoff sim` runs and then scripts/mismatch_summary.py), and the summary script printed the table. Every sample held.

| Testbench | Corner | Figure | Limit | Worst | Mean | Sigma |
|---|---|---|---|---|---|---|
| burst | tt | thick drain peak | 9.5 V | 7.594 V | 7.535 V | 0.034 V |
| burst | tt | thin drain peak | 1.98 V | 1.458 V | 1.444 V | 0.0066 V |
| burst | tt | VPA current, EN high, no carrier | 10 uA | 0.092 uA | 0.092 uA | 0.0001 uA |
| stability | ss_cold | phase margin | 60 deg | 89.7 deg | 89.9 deg | 0.09 deg |
| stability | ff_cold | phase margin | 60 deg | 96.1 deg | 96.3 deg | 0.07 deg |
| startup | ss_cold | settling | 1000 ns | 15.5 ns | 14.5 ns | 0.64 ns |
| startup | ff_cold | settling | 1000 ns | 8.0 ns | 7.4 ns | 0.26 ns |

No sample parked the switch on after the carrier gaps, which would have shown as a large idle current and a thick drain peak well above the nominal 7.54 V.

## Run times
One pa run at tt took 18.6 s of CPU time (budget 3 minutes). One burst run at tt took 4 minutes 8 s of CPU time (budget 6 minutes) for 1.8 us of simulated time, more than the 800 ns first planned, because it now holds a 500 ns carrier gap, a 2 ns EN low pulse and an EN rise with no carrier. The power-up bench takes about 1 minute. One pset run at tt takes about 35 s on the schematic core. On the extracted core, with its fingers merged, one pa run takes about 28 s and one burst run 7 to 8.5 minutes. One model bench run takes about 25 s on two threads, most of it the pa testbench, which also gives the gate edges, beside a few seconds for the bias, curves, C-V, network and noise runs.

## Network limits
The network testbench's project rows were set from two load sweeps at tt with `scripts/loadpull.py` on the schematic core. Moving Z_net 4.4% from the chart point in the worst direction cost 0.2 dB of drain-plane power, and a point of efficiency took 9%, so Z_net must stay within 4%. Shortening the sweep's series resonator until the drain saw about 215 ohm at 2f0 and 310 ohm at 3f0 cost a point of drain efficiency and raised the drain peak by about 0.5 V, which sets the floors of 220 ohm and 320 ohm. In that fixture the harmonic impedances carried 60 ohm to 100 ohm of resistance, where the real network is almost purely reactive, so those floors are on the safe side. The network's loss at f0 is 0.83 dB at tt (82.6% of the drain-plane power reaches the load), against 84% from the element values alone, because the choke's parallel loss and the resistors across C0 were left out of that sum.

## Harmonic balance rather than shooting
The plan closed the model's period by shooting, which needs the network as a circuit in the time domain. The network is known to the model only by its S-parameters at the 64 harmonics, from the same analysis that the network testbench runs, so the model closes the period in the frequency domain instead. Newton's method sets the drain voltage's harmonics so that the switch, Cds and network currents cancel at every harmonic, with the switch and Cds evaluated at 512 points in time. On an ideal switch and the ideal load it gives the chapter's 3.562 VDD peak and 0.5768 VDD²/R within 1%, and tests/test_model.py holds them to 1% and 2%.

## The core's output curves flipped the bias latch
The model bench first swept the core's drain and gate together with VCAS from the bias block itself. At ff_cold the full-drive curve showed -2.6 mA at -0.25 V drain where its neighbours gave -51 mA, and the on-resistance routine stopped on a curve that did not rise. Each new gate value restarted the sweep from the last solution, and on one restart the enable latch in the bias block fell into its other state, which turned VCAS off. The bias block now runs alone to its operating point, and the curves and the C-V run take VCAS from a source at that voltage.

## Reading the chart for power
The chart's first optimum was the highest fundamental power with the drain never negative, which the chapter uses. Here it ran to the smallest |Z1| of every sweep, because the switch can carry more current than the power needs, as the earlier sweep found. The chart is now read for the best drain-plane efficiency at the 17 mW that the drain must deliver. On the extracted core's parameters at tt the model puts that at 160 ohm and 40 degrees, 87.5% against 85.2% at the design point, with the drain peak at 6.23 V against 5.50 V at VPA 1.8 V. Scaled to VPA 2.4 V that is about 1 V more peak, and the burst leaves 1.2 V to the 9.5 V limit, so the network was not retuned.

## Model against the transistors
The model bench's first run agreed within 1.7 points at every corner, with the model high everywhere. Two effects account for most of it. The switch is described at the bias block's DC VCAS, while the pa testbench shows VCAS dipping to about 0.92 DVDD while the switch conducts. The switch model is quasi-static, so the charge that each unit's MID exchanges with the drain through the thick device costs no energy in the model. Both were left in, because they are small against the 4 points allowed and the model is meant to stay simple.

## Noise run bias
The predriver noise estimate needs the chain at its crossing, but the buffer rests 0.2 V below the squaring stage's trip point, and at the plain operating point every later stage sits at a rail. A DC current into the buffer's input node alone could not place the switch gate at mid-supply, because the DC gain from there to the gate is near 1e14, more than a double resolves, and ngspice returned operating points that depended on its history. The noise testbench therefore also holds S and DRVM through 1 H chokes at voltages found by bisection where the holds carry no current, and then sets the input current so that the S hold carries none. At f0 the chokes are open, and making them 1000 H changed the gain by 1e-6. With the testbench's supply network in place the last stages' small-signal current fed back through DVDD into the first stage and made the crossing bistable, so DVDD is ideal in that run only.

## Solver run time
One harmonic-balance solve first took 1.5 s, almost all of it in 128 by 128 linear solves, because the BLAS library started a thread per core beside the running ngspice jobs. The model package sets one BLAS thread, and a solve now takes about 30 ms, so the 441-point chart takes about 10 s.

## Power-control loop: stage loads
The loop testbench loads VPD with the Class E stage's DC input resistance VPD²/P_DC. It was read from the pa testbench at commit 74b0546, with the stage still fed from VPA (`signoff sim signoff/louvra.toml pa --corner tt,ss_hot,ss_cold,ff_cold --at pset0=0,1 --at pset1=0,1 --samples 0`, VPA 1.8 V and 2.4 V). Code 11 spans 154 ohm (ff_cold, 1.8 V) to 174 ohm (ss_cold, 2.4 V), and code 00 spans 304 ohm (ff_cold, 1.8 V) to 754 ohm (ss_hot, 2.4 V). The testbench uses 150 ohm and 180 ohm for code 11, 300 ohm and 760 ohm for code 00, and the divider alone for no carrier. The stage draws about 11 mA at code 11 and VPA 1.8 V, which sets the pass device.

## Power-control loop: adaptive tail flipped the loop's sign
The first error amplifier took its tail current from a replica of the pass device and drove the pass gate PG directly. In loaded cases the open-loop DC curve folded, and the DC loop gain had the wrong sign. PG is a high-impedance node, so the local loop from PG through the replica and the tail back to PG had a large gain of its own. The amplifier now has a first stage of fixed gain (about 10, into resistor loads) ahead of the adaptive stage, the adaptive stage has no skew, and the replica branch has a limiter. Raising the adaptive gain further, with a tail of four times the replica or a mirror ratio of 3, brings the sign error back, and that is what caps the unity-gain frequency near 1.1 MHz to 2.4 MHz.

## Power-control loop: a diode load at PG did nothing
A diode-connected PMOS at PG was meant to set its impedance. In weak inversion its conductance is cancelled by the adaptive path, because both follow the same exponential in PG, so it was removed.

## Power-control loop: replica overstated the no-carrier current
With no carrier the replica read about 5.5 times its share of the divider current, because it sits at a larger drain voltage than the pass device (DIBL), and the no-carrier bandwidth came out too high for its margin. The replica is now longer (w 3 um, l 0.75 um), and the floor is a string of 16 long devices.

## Power-control loop: the pass gate could not start
PG must fall about 0.8 V from VPA before the pass device conducts, and at the floor current of about 1 nA that takes milliseconds, so the pass device never turned on during a 1 us ramp. Two comparators on the first stage's outputs, with a dead band of about 20 mV at VPD, switch on a sink and a weak pull-up at PG. A first sink driven straight from the first stage leaked enough at ss_hot that the no-carrier cases stopped regulating, so the sink sits behind a thick cascode and its comparator has the dead band.

## Power-control loop: unity gain spread over the corners
The unity-gain frequency first varied by 4.3 times over the corners. An NMOS diode in the reference path also set the limiter. The limiter now takes its bias from a separate copy of the reference, which cut the spread to 2.1 times.

## Power-control loop: input pair headroom and offset
A pfet_01v8 pair (|Vgs| about 1 V) left its tail no headroom with VRAMP at DVDD, so the pair is low-Vt with its body on DVDD. A deliberate 5% skew of the pair, tried to hold VPD a little above VSS at VRAMP 0, gave 10 mV at VPD, which is 2% of tracking at VRAMP 0.4 V, and was removed.

## The model's supply
The solver now runs on VPD. The model testbench sweeps a DC load current on louvra_pctl alone at the corner, at VRAMP = DVDD, 0.75 V and 1.5 V, and reads VPD and the VPA current against it. The stage's VPD and its DC current depend on each other, so the model solves for the VPD that the stage's own current gives back, with a secant iteration on VPD - VPD_loop(I_dc(VPD)). It converges in three or four harmonic-balance solves, because the pass device's slope (5 ohm or less) is small against the stage's VPD²/P_DC of about 160 ohm. The model's drain efficiency is Pout over VPA times the VPA current read from the sweep, which counts the pass device's loss and the loop's own VPA current as the pa testbench does. At tt the model's VPD was 1.756 V at full power, against 1.754 V in the pa testbench (`signoff sim signoff/louvra.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 1`). The burst spectrum passes VRAMP through the loop's measured closed-loop response and the model's output power against VPD. The first plot of it showed the step burst's sinc nulls every 17 kHz, so the density is now averaged over 30 kHz, as an analyser's resolution bandwidth would.

## Power-control testbenches: carrier ripple and short transients
On the first ramp testbench, the ±4 mV of carrier ripple on VPD read as 0.32% of overshoot and of settling error. scripts/ramp_envelope.py now takes VPD as its mean over each carrier cycle, and the envelope as each cycle's fundamental amplitude. In a scratch deck a `meas avg` over a window past the end of the data returned 0 with no failure message, so every new testbench checks that its transient reached its end time before any measure runs. A transient that stops before its first saved point leaves an empty plot, so the end time is kept in the const plot.

## Power-control testbenches: the VPA step and the settling window
A 700 ns hold cannot hold both a 500 ns VPA step and a clean settling window after the ramp. The ramp testbench therefore judges settling from 500 ns after the ramp to 650 ns after it, steps VPA from 2.4 V to 2.2 V over the next 500 ns, and starts the fall 50 ns after the step ends, which makes it 3.75 us long instead of about 3.1 us. The held VPD is the mean over the 50 ns before VPA steps.

## Loop testbench passed cases it could not read
The known-answer tests of the loop testbench (tests/test_loop_measurements.py, an ideal two-pole loop in place of the cell) found that a case whose loop gain could not be computed counted as valid. Each check was written as a failure condition, and ngspice takes an `if` that it cannot evaluate as false, so with an ideal amplifier input that draws no current (the current injection's ratio divides by zero) the deck printed a phase margin of -820 degrees and a unity gain of -1e-6 MHz. The checks are now stated so that they hold, and a case is valid only when all four have held. The same fake now leaves both figures undefined.

## The ramp's fall lags VRAMP
On the ramp testbench the output envelope was still 25% (tt) to 73% of its held value when VRAMP had fallen back to 0, because VPD falls far slower than VRAMP. To fall, VPD needs PG to rise by the pass device's whole turn-on range within the 1 us fall, against the Miller capacitor, and only the adaptive stage's current and a deliberately weak pull-up booster (XNU, w 0.42 um, l 8 um) pull PG up. Three stronger pull-up boosters were tried on louvra_pctl alone, with a 150 ohm (code 11) and a 760 ohm (code 00) load and 200 pF, VPA 2.4 V, VRAMP a 1 us raised cosine to 1.5 V, a 1 us hold and a 1 us fall (a scratch deck run as `signoff sim` at the four corners). The table gives VPD when the fall ends, where 0 V is wanted, and the overshoot at the top of the rise.

| XNU | VPD at the end of the fall, 150 ohm (mV) | at 760 ohm (mV) | overshoot, 150 ohm (%) | overshoot, 760 ohm (%) | settling error 500 ns after the rise, 760 ohm (%) |
|---|---|---|---|---|---|
| w 0.42 um, l 8 um (the cell) | 31 to 798 | 149 to 1073 | 0.08 to 2.05 | 2.1 to 3.6 | 0.07 to 0.39 |
| w 0.42 um, l 4 um | 14 to 391 | 91 to 598 | 0.07 to 2.05 | 2.1 to 6.8 | 0.03 to 4.0 |
| w 0.42 um, l 2 um | 3 to 42 | 71 to 128 | 0.08 to 2.05 | 2.1 to 7.5 | 0.2 to 6.9 |
| w 1 um, l 1 um | 1 to 19 | 79 to 106 | 0.08 to 8.0 | 2.1 to 11.0 | 0.13 to 7.1 |

The loop testbench's figures did not move with l 2 um (phase margin 63.8 to 77.5 degrees, unity gain 1.13 MHz to 2.40 MHz). A stronger pull-up fixes the fall at code 11, but at code 00 it rings at the top of the rise at ff_cold, where the sink and pull-up boosters take turns across their 20 mV dead band. The cell keeps the weak pull-up for now, and the ramp_fall row stays open. The fix needs a pull-up whose strength follows the error rather than a switched one.

## The loop starts late when EN rises with VRAMP high
In the first whole-circuit runs with louvra_pctl, the power-up testbench (DVDD ramping with EN and VRAMP tied to it, VPA 2.4 V) showed VPD still near 0 V when the carrier arrived 340 ns after DVDD was up, so the drain never swung (thick drain peak 0.07 V against 7.45 V before the loop). The burst testbench, where EN rises at 20 ns with VRAMP at DVDD, reached only 2.5 V (ss_hot) to 7.1 V (ff_cold) of thick drain peak. A scratch run of louvra_pctl alone with DVDD ramped from 100 ns to 150 ns, 150 ohm and 200 pF on VPD, shows why. The bias reference PF is a PMOS diode fed through 1.66 Mohm, and its gate node carries every mirror's gate, about 3 pF, so PF settles with a time constant of some microseconds. At tt it was still at 1.35 V 350 ns after DVDD was up, against 1.18 V settled, and until then neither the first stage nor the slew booster has current. VPD reached 1.24 V at 1 us and 1.92 V at 2 us at tt, and at ss_cold it had not started at 1 us. Keeping the reference on while EN is low does not help at power-up, where the reference starts with DVDD itself. The fix is a start-up circuit that pulls PF down until the reference carries current, which had not yet been built. The ramp testbench is not affected, because its ramp starts 480 ns after EN, nor are the pa testbench's rows, which start from the operating point.

Because VPD comes up late, the burst and power-up testbenches now stress the drains less than before the loop (the burst's thick drain peak is 5.8 V at tt against 7.5 V), so their stress rows hold with margin that a loop starting at once would not leave. The pset testbench starts from the operating point with VPD regulated at 1.07 DVDD, and its lower peaks (6.05 V at tt against 7.41 V) come from that cap on VPD.

## VPD follows a VPA step
The ramp testbench steps VPA from 2.4 V to 2.2 V in 500 ns during the hold, and VPD moves 20.1 mV (ff_cold) to 50.6 mV (ss_hot) against the 20 mV allowed. The error is roughly the supply's slope over the loop's bandwidth. Three changes were tried on louvra_pctl alone with the stage's 150 ohm: a capacitor of 4 pF and of 16 pF from VPA to PG changed nothing measurable; a second-stage tail of four times the replica current brought the step to 18 mV at tt and 27 mV at ss_hot, and a mirror ratio of 3 did about the same, but both brought back the sign error of the adaptive tail in loaded cases. The row stays open. A wider loop bandwidth needs the adaptive stage's local loop broken some other way.

## Power-control loop at the crossing corners
The loop testbench ran once at the four crossings of the specification's ranges, from a scratch configuration with louvra_pctl alone whose corners were only the crossings (`signoff sim CONFIG loop --samples 0 -j 1`). It is not part of CI.

| Crossing | phase margin (deg) | unity gain, code 11 (MHz) | worst case |
|---|---|---|---|
| ff, 85 C, 1.71 V, res and cap low | 47.7 | 1.48 | VRAMP 0.4 V, no carrier, 1 nF, VPA 2.4 V |
| ss, -40 C, 1.71 V, res and cap low | no figure | no figure | code 00 (760 ohm) at VRAMP 1.5 V and VPA 2.4 V, both decouplings: the loop gain is positive at low frequency |
| ff, -40 C, 1.89 V, res and cap high | 66.8 | 1.93 | VRAMP 0.4 V, no carrier, 1 nF, VPA 2.4 V |
| ss, 85 C, 1.71 V, res and cap low | 68.3 | 1.38 | VRAMP 0.4 V, no carrier, 1 nF, VPA 2.4 V |

Two crossings miss. At ff and 85 C the no-carrier margin falls to 47.7 degrees, and at ss and -40 C with low resistors the adaptive tail's local loop turns the loop's sign at code 00, the failure met while designing the cell. Both cross the resistor corner against the transistors, which moves the first stage's resistor loads and the reference current against the devices' own currents. The cell is not mended yet, and the case stays on the pending list.

## Supply power, drain peaks and CI time with VPD capped
In the CI run of commit 1bad538 (`.ci/run` on a clean clone, 8 cores) the supply power at tt and VPA 2.4 V is 31.8 mW, against 37.5 mW with the stage fed from VPA, because VPD is held at 1.07 DVDD (1.93 V at tt). The steady drain peak at VPA 2.4 V is 5.58 V at tt (pa, code 11), and the PSET steps reach 6.05 V (tt) to 6.78 V (ff_cold). The burst's thick drain peaks are 5.81 V at tt and 7.08 V at ff_cold, lower mostly because the loop starts late (see the entry on the start-up). The ramp testbench's peaks are 4.55 V to 4.80 V at VRAMP 1.5 V. The whole `.ci/run` took 59 min 10 s: 2 min of pytest, 49 min of the models configuration's rows and 8 min of its planted faults. That is twice the 30 minutes aimed at. The ramp testbench alone takes about 20 minutes of one thread a corner, and the regulated pa runs, which run 600 ns so that VPD settles, take about 2.7 minutes each.

## Second cut of the power-control loop
The first cut's ramps came from two comparators with a dead band, so VPD started late, rose as a staircase and slewed on the fall. The second cut follows revision 3 of the architecture. A rectified boost on the first stage's outputs adds gate current that grows with the error beyond about 10 mV, a foot current clamps PG just above where the pass device conducts while VRAMP is near 0, a separate pair drives a sink on VPD once VPD is about 15 mV above its target, and a beta-multiplier reference with a start-up circuit sets every current. Unless a run is named, the figures below come from `signoff sim signoff/louvra.toml line --corner tt,ss_hot,ss_cold,ff_cold --at vpa=2.4` on the second cut, louvra_pctl alone with 760 ohm and 1 nF. VPD's steepest slope is 1.15 to 1.39 times that of 1.07 VRAMP on the rise and 0.88 on the fall, it lags by 12 ns to 26 ns on the rise and 46 ns to 58 ns on the fall, and 5.7% to 7.8% of the held VPD is left when the fall ends. The bias settles 55 ns to 97 ns after EN, and a VPA step of 0.2 V in 500 ns moves VPD 13.7 mV to 17.6 mV at 150 ohm with 200 pF.

## Second cut: the reference found its zero-current state
The beta multiplier has a second operating point at zero current. With the start-up device XSU alone, the operating point found that state, because the node K that keeps XSU on floated with no current anywhere to define it. A long thick NMOS (XSW) now ties K weakly to VSS while EN is high, so the zero-current state is no longer a solution, and XSU pulls PF down until the reference carries its current.

## Second cut: the sink's mirror leaked
The fall sink's DVDD-side mirror was first built from pfet_01v8_lvt devices. Its leakage, multiplied by the 30 times of the thick sink XFSM, showed in the burst testbench's idle current. The mirror is now regular-Vt.

## Second cut: the local loop through the replica
The gain stage's tail follows a replica of the pass device, so PG has a local loop through the replica and the tail. With the VPA-side pull-up (XPM) 5% stronger than the pull-down, that local loop turned the main loop's sign at ff and 85 C. XPM is now 10% stronger, which keeps the local loop negative at every corner, and the first stage's load XRO1 is 2.5% short to cancel the input offset that the excess would leave.

## Second cut: operating point without a carrier
With no carrier the cell's operating point rests on currents of a few nanoamps, and at the default gmin ngspice stopped short of it and fell back to a transient operating point. The cell-alone testbenches (loop, line, drive, track) set gmin to 1e-15 and allow 1000 iterations.

## Second cut: the ramp starts late at VPA 1.8 V
The clamp's reference stack is a replica of the pass device (XMR) over a level shift (XMY), two thick PMOS thresholds below VPA. At VPA 1.8 V it runs out of headroom, the clamp approaches PG slowly, and the pass device carries only about 1 uA when the ramp starts. VPD then starts late and catches up steeply: on the line testbench at VPA 1.8 V its steepest rising slope is 1.68 times that of 1.07 VRAMP at tt, 1.45 at ss_hot, 1.61 at ss_cold and 2.04 at ff_cold, and PG is still 53.7 mV (tt) and 61.8 mV (ss_hot) from its rest 300 ns after EN. Three changes were tried on the cell alone with the line testbench at the four corners:

| Change | Result at VPA 1.8 V | Result at VPA 2.4 V |
|---|---|---|
| XCLE as an nfet_g5v0d10v5 (w 4 um) gated by Q | slope 2.25 at tt, XCLE limited to 5 uA by its body effect | not run |
| XMR w 40 um, XMY w 10 um | no change | no change |
| XCLE as an NMOS w 40 um, XDCL w 4 um, XCLS w 16 um | slope 1.30 (tt), 1.22 (ss_hot), 1.62 (ss_cold, lag 76 ns), 1.66 (ff_cold), PG 82 mV from rest at ss_cold | slope 1.44 at tt, worse than the cell's 1.30 |

None holds both ends of the cell's range. The rows line_ramp_slope_rise_low_vpa and foot_settle_low_vpa stay open. The fix is a clamp with a single threshold, a replica pass device whose gate is compared with PG through a current, and a sink on PG.

## Second cut: gate drive current
The drive testbench holds PG at its regulated voltage, forces VPD 100 mV above and below regulation, and reads the current into PG. The cell gives 41.0 uA up and 40.7 uA down at ss_cold and 58.1 uA and 57.7 uA at ff_cold (`signoff sim signoff/louvra.toml drive --corner tt,ss_hot,ss_cold,ff_cold --at vpa=2.4`), against 60 uA. The boost's output devices XBD and XBU set it. Three changes were tried, each also run as the line testbench's ramp into 150 ohm with 200 pF, where a fall slope well above 1 shows ringing:

| XBD, XBU | Least current up and down | Fall slope at 150 ohm, 200 pF |
|---|---|---|
| w 9 um (the cell) | 41.0 uA, 40.7 uA (ss_cold) | 0.99 to 1.07 |
| w 11 um | 57.8 uA, 59.7 uA at tt | 1.25 at tt |
| w 13 um | 56.7 uA, 56.8 uA (ss_cold) | 1.18 (ss_cold) to 3.70 (ff_cold) |
| w 13 um with the Miller capacitor at 12.8 pF | as above | 1.23 (ss_cold) to 3.91 (ff_cold), and the VPA step grew to 17.7 mV at tt |

More boost makes the fall ring at the stage's heaviest load with the least decoupling, and a larger Miller capacitor does not damp it. The cell keeps 9 um, and the rows gate_pull_up and gate_pull_down stay open.

## Second cut: offset under mismatch
The track testbench runs louvra_pctl alone at VRAMP 0.4 V and 1.5 V into 150 ohm at VPA 2.4 V. Over 30 fixed-seed mismatch samples at tt (`signoff sim signoff/louvra.toml track --corner tt --samples 30`) VPD's error against 1.07 VRAMP has a sigma of 1.59% at VRAMP 0.4 V (-3.21% to +3.08%) and 0.54% at 1.5 V (-0.98% to +1.05%), against 2%. Referred to the amplifier's inputs that is about 2.3 mV of sigma, with the dividers' own mismatch included, against the 1 mV that the plan asks for. The input pair (80 um by 4 um, low-Vt) contributes about 0.9 mV, so most of the rest comes from the second stage's mirrors and the boost behind a first-stage gain of only about 10. Three changes were tried on the cell alone with the same samples: a pair of 80 um by 2 um gave 1.8 mV; a pair of 80 um by 4 um with second-stage devices of 16 um by 2 um and XPU at 40 um by 1 um gave 1.3 mV, but a VPA step then moved VPD 24 mV and the phase margin fell; a pair of 160 um by 4 um with the dividers' capacitors doubled to keep their ratio gave 1.24 mV, but the fall at 760 ohm with 1 nF oscillated. The row loop_tracking_mismatch stays open. A first stage of higher gain, so that the later stages count less, is the next step.

## Testbench checks that failed open
Known-answer tests of the drive and track testbenches (tests/test_pctl_dc_measurements.py, with ideal stand-ins for the cell) found three faults. ngspice reads `>` inside a `let` as output redirection, so the track testbench never compared its two levels and always reported the one at VRAMP 1.5 V. Its first run over the mismatch samples therefore showed -0.98% to +1.05% and hid the VRAMP 0.4 V level, which spreads three times as wide. A failed operating point left the previous plot's vectors in place, so both testbenches could print figures from a run that never converged, and with a stand-in whose every operating point failed the drive testbench printed 1432 uA of pull-down, VPD forced from a source that was never set. Both now set each figure to a failing value in the const plot before each operating point, compare with `gt` and `lt`, and stop on any figure that the operating point did not replace. The drive testbench also stops when the held gate rests outside VSS to VPA, which catches a cell whose pass gate is not the node held.

## Second cut: the fall sink ran with no carrier
With VRAMP at DVDD and no carrier (louvra_pctl alone, the divider as its only load, 200 pF, VPA 2.4 V, 3 us after EN), VPD rested 0.5% to 1.5% above 1.07 VRAMP, past the fall sink's threshold of about 15 mV. The sink and the pass device then ran together, and the cell drew 17 uA (ff_cold) to 46 uA (ss_hot) from VPA, which the burst testbench's idle row counts (121 uA at tt in the whole circuit). XFTZ, which sets the threshold, was widened from 0.5 um to 1 um and to 1.5 um. At 1.5 um the cell draws 0.15 uA to 1.1 uA at tt, ss_hot and ss_cold. The fall pays for it on the line testbench: 5.7% to 7.8% of the held VPD is left when the fall ends, against 3.5% to 5.4%, and the half-height lag grows to 46 ns to 58 ns.

At ff_cold the cell still draws 28 uA. There VPD runs a relaxation cycle of about 2 us between -2% and +2.5% of its target: the pass device is off, the divider discharges VPD, the boost's threshold is crossed, PG slews down, and VPD overshoots. With no carrier only the floor of about 1 nA sets the second stage's small-signal gain, so between the boost's thresholds the loop has almost none. Three more changes left the cycle as it was: a floor of 0.3 nA to 0.7 nA in the clamp's reference stack, so that its level stays defined at high VRAMP, and second-stage floors ten and forty times larger. The cycle does not show in the loop testbench, whose no-carrier cases are small-signal. A loop that holds VPD with no carrier needs linear gain there that does not depend on the replica, which the next cut must find room for in the no-carrier phase margin.

## Second cut: a short EN pulse dropped VPD
The burst testbench's 2 ns EN low pulse reached the level shifter, which pulled PG to VPA. The pass device turned off under the stage's full current, and 150 ns later, when EN fell for good, VPD was still 3.8% below 1.07 VRAMP at ss_cold (burst_vpd_ready). EN now reaches the level shifter through a NOR of EN and a copy of it delayed by 60 kohm and 0.2 pF, so ENB and ENC follow EN up at once but fall only once EN has been low for about 8 ns. The reference still takes EN itself, because the same filter on it delayed the bias's settling by 4 ns to 6 ns and took ss_hot past 100 ns. With the filter VPD is -2.6% (ss_cold) and -2.3% (ss_hot) at the moment EN falls, and -0.7% (tt) and -0.2% (ff_cold), against 2%. The discharge starts later by the filter's delay and from a higher VPD, so it takes 122 ns to 186 ns to reach 50 mV instead of 89 ns to 157 ns. Two more changes were run on the cell alone with a 150 ohm load step at VRAMP = DVDD: the boost at 11 um and at 13 um cut the time to within 2% from 72 ns to 138 ns down to 55 ns to 96 ns, and with the cell's own boost VPD is already within 0.35% 280 ns after the step. The step alone therefore does not explain the burst's error, which follows the 500 ns carrier gap, where the loop runs the slow cycle described above. The row stays open.

## A level row for VCAS
The planted fault that slips the VCAS divider's decimal point was caught by the model testbench's switch on-resistance, which reran the model testbench, about 9 minutes of one thread, at each corner. A testbench of the bias block alone (bench/vcas.sp, seconds) now reads VCAS over DVDD with EN high, 0.958 to 0.959 at the four corners, and the row vcas_level holds it to 0.95, since the switch was sized for VCAS dipping to 0.92 DVDD while it conducts. The fault gives 0.673 there and is caught by that row.

## Ramp testbenches: halves and time step
The whole-circuit ramp testbench of the first cut took about 20 minutes of one thread a corner for 3.75 us. The VPA step left it for the line testbench, and the rest was split into a rise (bench/ramp_rise.sp, 2.1 us) and a fall (bench/ramp_fall.sp, 1.65 us from the operating point at VRAMP 1.5 V), which signoff runs side by side. Each half ran once at tt and VPA 2.4 V with the largest time step at 5 ps and at 10 ps (`signoff sim signoff/louvra.toml ramp_rise --corner tt --at vpa=2.4 --at max_step=5p`, and likewise for 10p and for ramp_fall):

| Figure | Rise, 5 ps | Rise, 10 ps | Fall, 5 ps | Fall, 10 ps |
|---|---|---|---|---|
| thick drain peak (V) | 4.656 | 4.656 | 5.163 | 5.159 |
| thin drain peak (V) | 1.106 | 1.107 | 1.456 | 1.452 |
| envelope slope over VRAMP's | 1.048 | 1.070 | 1.049 | 1.072 |
| envelope lag (ns) | 20.2 | 20.2 | 22.2 | 22.2 |
| overshoot (%) or envelope left (%) | 0.143 | 0.144 | 1.803 | 1.803 |
| run time (min, one thread) | 18.4 | 11.7 | 15.1 | 9.5 |

The drain peaks agree within 5 mV, the slope ratios within 0.024 and the lags and the overshoot to the digits shown, so the halves run at 10 ps, about 110 points a carrier cycle.

## Regulated runs shortened
A regulating pa run starts from the loop's no-load operating point and first lets VPD settle on the stage's load. The first cut gave it 480 ns. The pa testbench was run at tt, VPA 1.8 V, VRAMP 1.5 V and code 11 with 480 ns, 280 ns and 180 ns (`--at regulate_time=...`): the output power was 10.399 dBm, 10.396 dBm and 10.388 dBm, and the tracking error -0.18%, -0.21% and -0.29%. The testbench now gives 280 ns. The flat testbench takes its cycles from 400 ns instead of 600 ns. Run both ways at tt (`signoff sim signoff/louvra.toml flat --corner tt --at settle_time=...`), it gave a lowest output power of 10.396 dBm against 10.399 dBm and a spread of 0.010 dB against 0.009 dB.

The largest time step of 5 ps was also tried at 10 ps. At tt, VPA 1.8 V and code 11 the pa testbench's figures hardly moved (10.393 dBm against 10.396 dBm at VRAMP 1.5 V, drain efficiency within 0.02 points, H3 within 0.16 dB) and each run took about 30% less time, and the flat testbench gave 10.393 dBm and 0.0098 dB. The pa testbench's known-answer tests then failed: a carrier edge missing 5 ps before the end of the measuring window went uncounted, and a -40 dBc third harmonic read 0.11 dB low. The pa and flat testbenches therefore stay at 5 ps. The testbenches that count no edges were run at tt and VPA 2.4 V at 5 ps, 10 ps and 20 ps (`--at max_step=...`):

| Testbench | Figures at the longer step against 5 ps | Step kept |
|---|---|---|
| burst | 10 ps: peaks within 4 mV, currents and discharge time within 0.1%; 20 ps: thick peak 7 mV and thin peak 3.5 mV higher than at 10 ps, idle and off current and discharge time unchanged | 20 ps |
| restart | 10 ps: output -27.09 dBm against -27.07 dBm; 20 ps: -27.15 dBm, VPD and VCAS unchanged | 20 ps |
| powerup | 10 ps: thin peak 10 mV lower, VPD and idle current unchanged; 20 ps: thin peak 13 mV lower | 10 ps |
| ramp_rise, ramp_fall | 20 ps: the envelope's slope ratio 1.34 and 1.39 against 1.05 to 1.07, numerical noise on the cycle amplitudes | 10 ps |

The 20 ps burst run took 403 s against 550 s to 820 s at 10 ps, and the restart 361 s against 1087 s at 5 ps, on a loaded machine.

## Whole-circuit ramps at two corners
The first CI run of the second cut (commit 593d8cc) spent about 2200 s of one thread on each ramp half over the four corners. The line testbench judges the loop's ramps at every corner on the cell alone, at the hardest load, so the whole-circuit halves now run at tt and at ss_hot, where the loop's unity gain is lowest, and their rows say so.

## Two make targets rebuilt the layout under each other
`make datasheet-plots` and `make loop-plots` were started side by side. loop-plots depends on the layout, whose recipe began with `rm -rf build/layout`, so the datasheet's first three sweeps found no extracted core and printed no figures. The layout target now builds build/layout/louvra_core_pex.spice from its sources and does nothing while that file is newer than them.

## Power-up with the loop running
On the second cut, VPD rises from VSS at about 5 V/us after power-up, the gate driver's current into the Miller capacitor, so with the carrier at 490 ns the power-up testbench caught VPD at 1.09 V of its 1.93 V (tt). The carrier now arrives at 900 ns and the run ends at 1000 ns. At tt and VPA 2.4 V VPD is 1.929 V, 0.25% above 1.07 VRAMP, when the carrier arrives, and the thick drain peak is 5.51 V. The burst testbench's off window likewise starts once VPD has discharged below 50 mV, and the charge that the discharge draws from VPA is printed beside it.

## Power-control loop at the crossing corners, second cut
The crossings configuration (signoff/louvra_crossings.toml) runs the loop testbench at the four crossings as corners of its own, in CI. `signoff run signoff/louvra_crossings.toml` gave:

| Crossing | phase margin (deg) | unity gain, code 11 (MHz) | unity gain at VRAMP 0.75 V (MHz) |
|---|---|---|---|
| ff, 85 C, 1.71 V, res and cap low | 68.3 | 1.78 | 1.38 |
| ss, -40 C, 1.71 V, res and cap low | 67.6 | 2.37 | 1.89 |
| ff, -40 C, 1.89 V, res and cap high | 74.0 | 1.81 | 1.47 |
| ss, 85 C, 1.71 V, res and cap low | 68.1 | 1.79 | 1.41 |

Every case has the right loop sign, and the worst margins are at 760 ohm with 1 nF.

## The model testbench's own runs
The model testbench started its pa and block runs two at a time beside the corners that signoff already runs side by side, which put more ngspice runs than cores on the machine. It now runs them one after another.

## CI time of the second cut
`.ci/run` on a clean clone of commit 90bbbc2 with an empty HOME took 47.5 min on 8 cores (2852 s) with nothing else running: 1.7 min of pytest, 38.7 min of the models configuration's rows (signoff/louvra.toml), 4.3 min of its four planted faults and about 2 min of the crossings configuration. That misses the 30 minutes aimed at. The rows' ngspice runs took 17466 s of one thread in all, so the machine was busy for the whole spec stage. The three longest runs were the flat testbench at ff_cold (637 s), at tt (602 s) and at ss_hot (582 s), each three regulated pa transients one after another, followed by the ramp_rise half at tt (567 s). The first CI run of the second cut (593d8cc) took 78 min, but scratch runs shared the machine with it. From there the burst, restart and power-up testbenches took longer time steps, the whole-circuit ramps ran at two corners, and the VCAS fault moved to a testbench of seconds, which cut the faults from 15 min to 4.3 min. The rest of the time is the burst testbench's eight locked mismatch samples (about 400 s each), the regulated pa runs of the pa, flat and model testbenches (32 transients of 400 ns at a 5 ps step), and the four corners of each whole-circuit testbench. Some of that work is done twice: the pa testbench's run at VRAMP 1.5 V and VPA 1.8 V is run again by the flat and the model testbenches, and the model testbench's full-power run repeats the pa testbench's, so sharing those runs is the next lever. The open item ci_time on the pending list keeps the target.

In the same run the supply power at tt and VPA 2.4 V is 31.9 mW. With VPD capped at 1.07 DVDD, the burst's drain peaks at VPA 2.4 V are 5.18 V to 6.37 V (thick) and 0.98 V to 1.39 V (thin), the PSET steps reach 6.59 V (thick, ff_cold), and the steady thick peak at code 11 is 5.57 V at tt.

## CI time: solver, the flat testbench's start and side-by-side runs
The signoff runs used SPARSE 1.3 as ngspice's linear solver. One pa run at tt (VRAMP 1.5 V, VPA 1.8 V, code 11), run with ngspice directly on two threads, took 84.8 s with KLU against 100.6 s with SPARSE, and printed the same figures to every digit (10.391 dBm, 60.25% drain efficiency, -51.83 dBc H3, -0.239% tracking). signoff/louvra.toml now sets `.options klu` for every run.

A regulating run starts from the no-carrier operating point, so the loop first has to swing PG onto the stage's load. A bench-side preload was tried for this: 160 ohm from VPD to VSS, close to the stage's DC input resistance at code 11, fading out over the first 3 ns while the stage's current builds up. In the pa testbench at tt and VPA 1.8 V it held the figures at VRAMP 1.5 V down to 60 ns of settling (10.390 dBm against 10.393 dBm with 280 ns). At VRAMP 0.4 V and 0.8 V, though, it left VPD further from its settled value than no preload did, with tracking errors of -0.68% and -0.32% after 100 ns and -0.20% and -0.17% after 300 ns, against -0.13% and -0.12% with no preload after 280 ns and -0.03% and -0.09% after 700 ns. At those levels the stage's DC resistance is nearer 90 ohm, and the slow part of the settling is not PG's swing. The pa testbench therefore takes the preload and 100 ns of settling only for code 11 regulating at VRAMP above 1 V, which includes VRAMP at DVDD with VPA 2.4 V, and keeps 280 ns without a preload below that and at the other codes. Run both ways at VPA 2.4 V and VRAMP at DVDD, it gave a drain peak of 5.571 V against 5.574 V, 11.930 dBm against 11.935 dBm and 31.84 mW against 31.87 mW at tt, and 5.083 V against 5.084 V and 11.189 dBm against 11.193 dBm at ss_hot. The flat testbench runs only at VRAMP 1.5 V, so it takes the preload and its cycles from 220 ns instead of 400 ns. At tt it gave a lowest output of 10.392 dBm and a spread of 0.0086 dB, against 10.396 dBm and 0.010 dB before. The ramp's fall half was also run at tt with the preload and its fall from 300 ns and 200 ns instead of 600 ns. The envelope left after the fall moved from 1.75% to 1.46% and 1.42%, and the thick peak from 5.16 V to 5.28 V, because the stage now starts at its full VPD, so that half was left as it was.

The first preload line did not fade. Its conductance was written as a ternary without brackets, and ngspice read the rest of the product as the ternary's last operand, so the preload stayed on and the pa testbench showed 37% drain efficiency. Brackets around the ternary fixed it.

The three configurations in signoff/ now run side by side, and the pytest tests run beside them. The signoff runs are niced so that the tests' own short ngspice runs keep within their time-outs.

`.ci/run` on a clean clone with an empty HOME, 8 cores and nothing else running took 33.5 min (2012 s) at commit 50c575e, with KLU, the preloads and the side-by-side runs: 29.8 min of the models configuration's rows and 3.7 min of its planted faults, with the tests and the other two configurations beside them. Two tests failed there, because the flat testbench's stand-in broke its transient at 300 ns, after the shorter run had ended, and the stand-in now breaks at 150 ns. In that run and the next, the operating point of the preloaded runs at ss_cold (flat, and pa at VRAMP 1.5 V) needed ngspice's transient fallback, which signoff notes. Their figures sit among those of the other corners (10.320 dBm to 10.324 dBm over VPA at ss_cold, tracking -0.20% at VRAMP 1.5 V).

signoff starts the runs in the order of the rows, and the whole-circuit ramps and the restart had started last, 22 minutes into the rows. Commit 740dad2 put the rows of the ramps, the restart and the power-up first. Its CI run ended green (signoff/louvra.toml SIGNOFF OPEN with exactly the rows of signoff/pending open, the other two configurations SIGNOFF PASS, 550 tests passed) but took 37.5 min (2248 s): 32.9 min of rows and 4.5 min of faults. The ramps then ran beside the burst's mismatch samples and the model testbench's runs, and the pa testbench's regulated runs were left for the end, so the new order was slower than the old one. The rows are back in their earlier order. The CI time stays open on the pending list.

## CI time: the loop testbench's operating points
The loop testbench took 124 s at tt and 131 s to 147 s at the other corners in CI, and it also runs in the crossings configuration and under the planted Miller fault. Nearly all of it was operating points: the same deck with each ac analysis cut to one point still took 90 s. Each of the 60 cases solves three operating points (the op and one for each ac analysis), and every one of them ended in gmin stepping after the direct Newton run had spent the 1000 iterations that `itl1` gives it. With `.options noopiter` ngspice goes to gmin stepping at once. Run with ngspice directly on the deck that signoff wrote for tt, the 60 cases gave the same margins and unity gains to every digit, in 37 s against 124 s. Run through signoff at ss_cold, ff_cold and ss_hot, every case's figures and the closed-loop VPD over VPA matched the CI run of commit e96eca7 to every digit, in about 45 s a corner on a machine running other simulations. The loop testbench keeps `itl1=1000` and gmin 1e-15 and now sets `noopiter`.

## CI time: a preload for every regulated run
A regulated pa run without a preload settled for 280 ns. At VRAMP 0.4 V and 0.8 V the 160 ohm preload had left VPD further from its settled value, because the stage's DC input resistance there is 87 ohm and 132 ohm at tt, and the loop's unity gain at the foot is about 1 MHz, so an error of a few milliamps takes hundreds of nanoseconds to die away. The preload is now sized to the stage's resistance at the run's code and VPD target: 87 ohm at VPD 0.43 V, 132 ohm at 0.85 V and 160 ohm from 1.6 V up, read from the pa runs of the CI run of commit e96eca7 at tt, and for codes 00, 01 and 10 that resistance over 0.36, 0.80 and 0.94, their currents against code 11's at VPA 2.4 V in the same runs. Every regulated run then settles for 100 ns.

The pa testbench was run with ngspice directly at tt, VPA 1.8 V and code 11, at VRAMP 0.4 V and 0.8 V with 700 ns of settling and no preload, as the settled reference (output power -1.548 dBm and 4.967 dBm, tracking error -0.028% and -0.091%), and with the matched preload and 100 ns (-1.555 dBm and 4.961 dBm, -0.108% and -0.154%). The 280 ns runs of the CI gave -1.558 dBm and 4.964 dBm, -0.127% and -0.123%, so the shorter start is as near the settled figures as the longer one. The same preload fading over 20 ns instead of 3 ns overshot (+0.59% and +0.21%) and was not taken.

Then the pa testbench was run through signoff at tt (`signoff sim signoff/louvra.toml pa --corner tt --samples 0` with every key given) at the seven regulated points that the rows run at tt, against the CI run of commit e96eca7:

| Point | Output power (dBm) | Drain efficiency (%) | Drain peak (V) | Tracking error (%) |
|---|---|---|---|---|
| code 11, VPA 1.8 V, VRAMP 0.4 V | -1.555 against -1.558 | 7.935 against 7.924 | 1.224 against 1.224 | -0.102 against -0.127 |
| code 11, VPA 1.8 V, VRAMP 0.8 V | 4.961 against 4.964 | 26.886 against 26.871 | 2.438 against 2.439 | -0.157 against -0.123 |
| code 11, VPA 1.8 V, VRAMP 1.5 V | 10.391, unchanged | 60.250, unchanged | 4.625, unchanged | -0.239, unchanged |
| code 00, VPA 2.4 V, VRAMP at DVDD | 3.327 against 3.336 | 21.170 against 21.179 | 3.149 against 3.152 | -0.035 against -0.036 |
| code 01, VPA 2.4 V, VRAMP at DVDD | 10.244 against 10.255 | 47.057 against 47.096 | 4.867 against 4.872 | -0.119 against -0.092 |
| code 10, VPA 2.4 V, VRAMP at DVDD | 11.458 against 11.464 | 53.070 against 53.082 | 5.356 against 5.359 | -0.131 against -0.107 |
| code 11, VPA 2.4 V, VRAMP at DVDD | 11.930, unchanged | 55.311, unchanged | 5.571, unchanged | -0.141, unchanged |

Each run took 86 s to 94 s with seven running side by side, where the runs without a preload had taken 177 s to 226 s in CI. The model testbench's own run at VRAMP 0.75 V takes the same preload through the pa testbench.

The power_code_stress row runs code 11 at VPA 2.4 V a second time, under its own run name, beside the supply_power row's run of the same point. Splitting the row in three, so that signoff ran that point once, was tried and undone: at a 10 ps step the second run costs about a minute of one thread, and one row over the four codes reads more plainly than three copies that differ only in their codes.

## CI time: the pa and flat testbenches at 10 ps
The CI run of commit d7d91aa (loop testbench with `noopiter`, preloads for every regulated run) ended green in 37.6 min (2259 s: 35.3 min of rows, 2.3 min of faults, 550 tests passed). The same runs took longer than in the unfinished run of commit e96eca7 a few hours before, on a machine that ran nothing else: the burst testbench's unchanged mismatch samples took 345 s to 385 s against 246 s to 293 s. The rows' runs added up to 16362 s of one thread, of which the burst took 4614 s, the pa testbench 3592 s, the ramp halves 2148 s, the model testbench 1759 s, the flat testbench 1539 s, the restart 989 s and the power-up 941 s. Alone on the machine the flat testbench took 344 s at tt, three regulated transients at 5 ps.

The pa and flat testbenches had stayed at a 5 ps step because two of the pa testbench's known-answer tests failed at 10 ps: a third harmonic of -40 dBc read -40.11 dBc, and a drive pulse missing in the last counted cycle, with the drive 15 ps ahead of the generator, went uncounted. Both testbenches now interpolate the waveforms they read onto a uniform 1 ps grid (`linearize`) before the edges and integrals are taken, and every pa known-answer test passes at 10 ps. The pa testbench was run through signoff at tt at 10 ps (`signoff sim signoff/louvra.toml pa --corner tt --samples 0` with every key given), against the same points at 5 ps in the CI run of commit d7d91aa:

| Point | Output power (dBm) | Drain efficiency (%) | H2, H3 (dBc) | Drain peak (V) | Tracking error (%) |
|---|---|---|---|---|---|
| code 11, VPA 1.8 V, VRAMP at DVDD | 11.157 against 11.162 | 66.66 against 66.70 | -57.48, -50.38 against -57.51, -50.35 | 5.076 against 5.078 | |
| code 11, VPA 1.8 V, VRAMP 1.5 V | 10.386 against 10.391 | 60.21 against 60.25 | -57.49, -51.83 against -57.61, -51.83 | 4.624 against 4.625 | -0.239 against -0.239 |
| code 11, VPA 1.8 V, VRAMP 0.4 V | -1.560 against -1.555 | 7.93 against 7.93 | -57.46, -40.92 against -57.38, -40.91 | 1.224 against 1.224 | -0.100 against -0.102 |
| code 00, VPA 2.4 V, VRAMP at DVDD | 3.325 against 3.327 | 21.18 against 21.17 | -66.72, -43.13 against -66.76, -43.08 | 3.150 against 3.149 | -0.035 against -0.035 |

No cycle was slipped in any run. Each regulated run took 54 s to 64 s with eight running side by side, against 86 s to 94 s at 5 ps with seven. The flat testbench at tt gave a lowest output of 10.386 dBm and a spread of 0.0085 dB in 171 s, against 10.392 dBm, 0.0086 dB and 344 s at 5 ps. The model testbench runs the same pa testbench and reads the switch's gate edges (70 ps to 150 ps) from the simulator's own points, which the pa testbench returns to after its measurements. Run at tt at 10 ps against 5 ps, it gave gate edges of 125.2 ps and 88.6 ps against 124.8 ps and 87.6 ps, a model agreement of 0.69 points against 0.65 (at most 4) and a power error of 0.111 dB against 0.110 dB (at most 0.5), in 193 s against 295 s, so it runs at 10 ps too.

signoff starts runs in the order of the rows, locked rows first. In the run of commit d7d91aa the ramp halves and the restart started 24.6 min into the rows, and for their last 5 minutes fewer runs than cores were left. Their rows now come first among the project rows, so that they start once the locked rows' runs have started.

The CI run of commit 6d7d24c (the pa and flat testbenches at 10 ps, the model's pa runs still at 5 ps, the ramp and restart rows first) ended green in 31.1 min (1866 s: 28.6 min of rows, 2.4 min of faults, 550 tests passed). Layout builds of the input buffer, the predriver and the bias, with their block-alone simulations, ran beside it at nice 19, against nice 10 for signoff's runs. The rows' runs added up to 12799 s of one thread, 26.7 min of the eight cores. The ramp halves and the restart started 10.5 min into the rows and ended by 20.6 min. The flat testbench's four runs then started last, 24.6 min in, and for their last 3.3 min half of the cores were idle, so their rows now follow the restart's. The faults took 144 s, most of it the planted buffer fault's startup runs (49 s at tt, then 94 s at ff_cold), which signoff runs two corners at a time beside the other faults.

The CI run of commit 6254e4f (the model testbench's pa runs at 10 ps as well, the flat testbench's rows after the restart's) ended green in 25.9 min (1552 s: 23.8 min of rows, 2.0 min of faults, 550 tests passed), with the input buffer's layout build and its block-alone mismatch runs beside it at nice 19 for its first 25 minutes. signoff/louvra.toml ended SIGNOFF OPEN with exactly the seven rows of signoff/pending open, and the other two configurations ended SIGNOFF PASS. The rows' runs added up to 11327 s of one thread (burst 3785 s, pa 1757 s, model 1094 s, ramp_rise 1005 s, restart 947 s, ramp_fall 810 s, flat 730 s, power-up 603 s). The three longest runs were the ramp_rise half at tt (510 s) and at ss_hot (495 s) and the ramp_fall half at tt (422 s). The CI time is met, and it left the pending list.

Commit 9a5474e made the pa testbench's settling follow its preload alone, instead of a second test of the same condition on an operating point, and put power_code_stress back in one row. Its pa runs at tt (VRAMP 0, 0.4 V and DVDD, VPA 1.8 V and 2.4 V), at ss_cold (VRAMP 1.5 V) and at ff_cold (VRAMP 0.8 V) printed the same figures to every digit as the CI run of commit f97ba69. Its CI run on a clean clone, with nothing else running, ended green in 23.7 min (1419 s: 21.6 min of rows, 2.0 min of faults, 550 tests passed), with exactly the seven rows of signoff/pending open in signoff/louvra.toml and SIGNOFF PASS in the other two configurations. The rows' runs added up to 10282 s of one thread, and the three longest were the ramp_rise half at tt (497 s) and at ss_hot (493 s) and the ramp_fall half at tt (395 s).
