# Design notes

The record of the chart sweep comes first. Each entry after it is a failure met while designing Louvra, with its cause and the fix.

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
The chart's point of highest output power (|Z1| of 60 ohm to 75 ohm) gave 28 mW at the drain plane. A network built for |Z1| = 130 ohm at 20 degrees still gave 12.5 dBm and 49.9 mW of supply power at VPA 2.4 V, at the edge of the 50 mW limit. The switch is larger than the power needs, because it is sized for on-resistance at ss_hot. We therefore moved along the chart to |Z1| = 175 ohm at 20 degrees, which gives 77% switch efficiency at 16.6 mW in the sweep and 40.5 mW of supply power at 2.4 V in the pa bench.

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

## Testbench measurements that known-answer tests caught
The measurements in the testbenches are checked by pytest on fake circuits of ideal sources with known answers (tests/test_bench_measurements.py, tests/test_buffer_measurements.py). Three were wrong and have been mended.
- cycle_slips counted edges in one fixed window, so an edge near either end could give a false slip. The counts now run over 14 cycles whose ends lie half a period from the edges. The first drive edge was then found with a meas from the first RFIN edge, which misses a crossing in its first time step, and a drive edge within about 2 ps of the RFIN edge counted as a slip. Both first edges are now taken from the samples.
- The seven thin-drain peaks were gathered in a vector whose unfilled slots kept their index, so a missing unit node gave a number such as 6.0 V. Each peak now has its own name, and a missing node leaves the figure undefined.
- settle_ns took the last sample as the final bias, so a bias still drifting at 1.3 us was reported as settled, at 606 ns in one test. A bias that moves more than 2 mV over the last 300 ns now reports the whole run after the 90% point, which is over the limit.

## Testbench traps
- A `>` inside a `let` expression is read by ngspice as an output redirection, so the burst bench collects the seven thin drain peaks in an indexed vector.
- A `{vdd}` parameter cannot be used inside `.control`, so thresholds are taken from waveforms normalised to DVDD.
- A sine source never stops, so the burst gates its carrier with a behavioural source and a PWL envelope.

## Run times
One pa run at tt took 18.6 s of CPU time (budget 3 minutes). One burst run at tt took 4 minutes 8 s of CPU time (budget 6 minutes) for 1.8 us of simulated time, more than the 800 ns first planned, because it now holds a 500 ns carrier gap, a 2 ns EN low pulse and an EN rise with no carrier. The power-up bench takes about 1 minute.
