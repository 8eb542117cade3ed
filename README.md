# Louvra

Louvra is a Class E transmit power amplifier for 915 MHz constant-envelope FSK in SKY130. It delivers 10 dBm into 50 ohms from a PA supply (VPA) that sags from 2.4 V to 1.8 V, and is meant as a hard macro for a battery-fed sensor chip. The switch is a cascode of an nfet_01v8 under an nfet_g5v0d10v5, tuned above its maximum Class E frequency from the high-frequency design chart. A low-dropout power-control loop feeds the stage from VPA through a regulated supply VPD = 1.07 VRAMP, so the host sets the output power and ramps each burst with the analog pin VRAMP, and the power no longer follows the cell. doc/datasheet.md describes the design.

```
             DVDD                                     VPA
              |                                        |
              |                          VRAMP --[pctl: error amp, gate driver, pass PMOS]
              |                                        |
              |                                       VPD (regulated, 1.07 VRAMP)
              |                                        |
RFIN --Cc--+--[inv]--+--[skew]--> predriver --> core  choke
           |   Rf    |            lanes,        last   |
           +--/\/\/--+            ENI, PSET     stage -DRAIN--C0--L0--+--Lm-- RFOUT
                                                + cascode             |        50 ohm
                                                switch units          Ct
                                                   |  VCAS, ENI       |
                                    bias: res_high_po divider, MIM,   Lt  (2f0 trap)
                                          enable latch                |
                                                                     VSS
```

| Cell | File | Function |
|---|---|---|
| louvra_inbuf | schematic/louvra_inbuf.spice | coupling MIM, self-biased inverter with res_high_po feedback, squaring stage that rests low |
| louvra_predrv | schematic/louvra_predrv.spice | three tapered lanes gated by ENI and PSET |
| louvra_core | schematic/louvra_core.spice, layout/louvra_core.tcl | last stage and cascode switch, main of 1 unit, slices of 2 and 4, drawn and extracted |
| louvra_bias | schematic/louvra_bias.spice | VCAS divider at 0.96 DVDD with 22 pF, discharge, enable latch giving ENI |
| louvra_pctl | schematic/louvra_pctl.spice | power-control loop: res_high_po dividers with MIM, error amplifier, gate driver in the VPA domain, pfet_g5v0d10v5 pass device from VPA to VPD, VPD discharge, EN level shifter |
| louvra_network | schematic/louvra_network.spice | choke from VPD, series tank, L-section with a 2f0 trap, Q-20 inductor models |
| louvra | schematic/louvra.spice | top level (RFIN EN PSET0 PSET1 VRAMP RFOUT DVDD VPA VPD VSS), included by the testbenches |

## Pins

| Pin | Function |
|---|---|
| RFIN | 915 MHz carrier from 50 ohm, AC coupled |
| EN | enable, DVDD domain |
| PSET1, PSET0 | static power code, DVDD domain |
| VRAMP | power control, 0 V to DVDD, VPD = 1.07 VRAMP in regulation, DVDD for full power |
| RFOUT | 50 ohm output |
| DVDD | 1.71 V to 1.89 V |
| VPA | cell supply, 1.8 V to 2.4 V |
| VPD | regulated PA supply, 200 pF to 1 nF to VSS within 0.3 nH |
| VSS | ground |

## Results

With VRAMP at DVDD, every locked row of the specification holds at every corner with the power-control loop in place: Louvra delivers 10.81 dBm (ss_hot) or more into 50 ohms at VPA 1.8 V with at least 62.2% drain efficiency counted from VPA, and the Class E model agrees with the transistors within 1.49 points. At VRAMP 1.5 V the output stays within 0.009 dB from VPA 1.8 V to 2.4 V, and VPD tracks 1.07 VRAMP within 0.5% without mismatch. The loop's phase margin is at least 65.7 degrees over every case of its testbench and 67.6 degrees at the crossings of the specification's ranges. Ramped bursts follow VRAMP up and down with no envelope reversal, 1.8% to 2.0% of the envelope left after a 1 us fall, and a VPA step moves VPD 17.6 mV or less. Seven project rows are open and listed in signoff/pending with their attempts: the gate drive's current (41 uA against 60 uA), the ramp's start at VPA 1.8 V and the pass gate's settling there, the tracking under mismatch at VRAMP 0.4 V, the VPA current at the end of a carrier gap, and VPD's recovery from that gap. These figures come from `.ci/run` on a clean clone of commit 9a5474e, which took 23.7 minutes on 8 cores and in which signoff/louvra.toml ended SIGNOFF OPEN with exactly those rows open and the other two configurations ended SIGNOFF PASS. The datasheet (doc/datasheet.md) holds the full results table, which scripts/results_table.py generates from a `signoff run`, and the plots, each naming the run that made it.

## Use

`make layout` draws the switch core with Magic from layout/louvra_core.tcl and extracts it into build/layout, and the simulation targets build it first (`make datasheet-plots` only checks that it is there). `make sim` runs the pa testbench once at tt (code 11, VRAMP at DVDD, VPA 1.8 V) and prints its figures in about a minute, and `make pa-rows` runs every point of the pa rows. `make test` runs what CI runs: the layout, then `signoff run` on every configuration in signoff/ side by side with the pytest tests, and the pending list. `make loop-plots` runs the loop, line, ramp and model testbenches at tt and draws the loop gain, the ramped burst and the burst spectrum.

| Target | What it runs |
|---|---|
| `make burst`, `startup`, `stability`, `powerup`, `pset`, `flat`, `ramp_rise`, `ramp_fall`, `restart`, `loop`, `line`, `track`, `drive`, `network`, `model` | one testbench at `CORNER` (tt by default) |
| `make core` | the core's own testbench |
| `make mismatch` | 30 fixed-seed mismatch samples, too long for CI |
| `make loadpull` | the transistor load sweep for the chart at tt |
| `make model-plots` | the model bench at every corner, then the design chart and the model-against-transistor figure in doc/ |
| `make datasheet-plots` | the pa testbench over VPA, VRAMP and the power codes, then the datasheet's waveform, supply, VRAMP, code and spectrum figures in doc/ |
| `make layout-plot` | the layout picture in doc/, which needs KLayout's Python module in `PYTHON_EXE` |

The Class E model is the Python package model/. `python3 -m model.chart PARAMETERS --run NAME --out PNG` draws the design chart from the parameters.json that a model bench run leaves in its folder, and `python3 -m model.noise` runs the noise estimate on its own.

| Configuration | Kind | What it holds |
|---|---|---|
| signoff/louvra.toml | models | every row of the specification and the project's own, on the schematics with the drawn core extracted, the model bench and the network's S-parameters |
| signoff/louvra_core.toml | analog | the drawn core alone: DRC, LVS, extraction, on-resistance and drain capacitance |
| signoff/louvra_crossings.toml | models | the power-control loop alone at the four crossings of the specification's ranges, as corners of their own |

The required tools are ngspice, Magic, Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib, scikit-rf and pytest, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
