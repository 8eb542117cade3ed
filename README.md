# Louvra

Louvra is a Class E transmit power amplifier for 915 MHz constant-envelope FSK in SKY130. It delivers 10 dBm into 50 ohms from a PA supply (VPA) that sags from 2.4 V to 1.8 V, and is meant as a hard macro for a battery-fed sensor chip. The switch is a cascode of an nfet_01v8 under an nfet_g5v0d10v5, tuned above its maximum Class E frequency from the high-frequency design chart. doc/datasheet.md describes the design.

```
             DVDD                                                     VPA
              |                                                        |
RFIN --Cc--+--[inv]--+--[skew]--> predriver --> core                 choke
           |   Rf    |            lanes,        last stage             |
           +--/\/\/--+            ENI, PSET     + cascode ------------DRAIN--C0--L0--+--Lm-- RFOUT
                                                switch units                          |        50 ohm
                                                   |  VCAS, ENI                       Ct
                                    bias: res_high_po divider, MIM, enable latch      |
                                                                                      Lt  (2f0 trap)
                                                                                      |
                                                                                     VSS
```

| Cell | File | Function |
|---|---|---|
| louvra_inbuf | schematic/louvra_inbuf.spice | coupling MIM, self-biased inverter with res_high_po feedback, squaring stage that rests low |
| louvra_predrv | schematic/louvra_predrv.spice | three tapered lanes gated by ENI and PSET |
| louvra_core | schematic/louvra_core.spice, layout/louvra_core.tcl | last stage and cascode switch, main of 1 unit, slices of 2 and 4, drawn and extracted |
| louvra_bias | schematic/louvra_bias.spice | VCAS divider at 0.96 DVDD with 22 pF, discharge, enable latch giving ENI |
| louvra_network | schematic/louvra_network.spice | choke, series tank, L-section with a 2f0 trap, Q-20 inductor models |
| louvra | schematic/louvra.spice | top level, included by the testbenches |

## Results

The figures come from `signoff run signoff/louvra.toml` on commit 75ccdb6, 2026-12-23, on the schematic netlists at the four corners of the specification (tt, ss_hot, ss_cold, ff_cold). Rows are at VPA 1.8 V, 0 dBm in and code 11 unless stated.

| Row | Limit | Result |
|---|---|---|
| Output power into 50 ohm, every corner | at least 9 dBm | 11.10 dBm (ss_hot) to 12.01 dBm |
| Output power at tt | at least 10 dBm | 11.50 dBm |
| Cycle slips at DRVM against RFIN | 0 | 0 |
| Drain efficiency, every corner | at least 40% | 60.6% (ss_hot) to 69.4% |
| Total efficiency, every corner | at least 30% | 53.3% (ss_hot) to 59.8% |
| Total supply power at tt, VPA 1.8 V to 2.4 V | at most 50 mW | 24.8 mW to 40.5 mW |
| Second harmonic, every corner | at most -25 dBc | -40.4 dBc (ff_cold) or lower |
| Third harmonic, every corner | at most -25 dBc | -44.8 dBc (ss_cold) or lower |
| Thick drain peak over a burst, VPA 2.4 V | at most 9.5 V | 8.89 V (ff_cold) |
| Thin drain peak over a burst, VPA 2.4 V | at most 1.98 V | 1.21 V (tt) |
| Thick and thin drain peaks, 8 mismatch samples at tt | at most 9.5 V and 1.98 V | 8.03 V and 1.22 V |
| Buffer loop phase margin | at least 60 degrees | 89.7 degrees (ss_hot) |
| Buffer bias settling from power-up | at most 1000 ns | 14.3 ns (ss_cold) |
| Model against transistors, drain efficiency | at most 4 points | not built yet |
| Stretch: drain efficiency at tt | at least 55% | 65.5% (schematic, not extracted) |
| Stretch: harmonics at tt | at most -30 dBc | -56.5 dBc and -47.9 dBc |

The project adds rows of its own.

| Row | Limit | Result |
|---|---|---|
| Peak on one C0 MIM over a burst, whole DC on it, VPA 2.4 V | at most 5 V | 4.13 V (ff_cold) |
| VPA current, EN high after a 500 ns carrier gap | at most 10 uA | 0.11 uA |
| VPA current, EN low with the carrier present | at most 1 uA | 0.021 uA |
| Drain peaks while DVDD ramps with EN tied to it, VPA 2.4 V | at most 9.5 V and 1.98 V | 8.46 V and 1.13 V (ff_cold) |
| Output power at codes 00, 01, 10 at tt | 1 to 4.5, 8.5 to 10.3, 10.3 to 11.3 dBm | 3.06, 9.72, 11.01 dBm |
| Steady drain peak at every code at tt, VPA 2.4 V | at most 9.5 V | 7.47 V (code 11) |

Open items stand in signoff/pending: the model and its bench, the drawn core, the scikit-rf network check and the faults that come with them. Every figure above is from the schematic, with estimated wire loads, and none is from an extracted layout.

## Use

`make layout` draws the switch core with Magic from layout/louvra_core.tcl and extracts it into build/layout, and every simulation target builds it first. `make sim` runs the pa testbench at tt and prints its figures. `make test` runs what CI runs: the pytest tests, the layout, `signoff run` on every configuration in signoff/ and the pending list. Other targets are `make pa`, `make burst`, `make startup`, `make stability`, `make powerup` and `make pset` (one testbench at `CORNER`, tt by default), `make core` (the core's own testbench), `make mismatch` (30 fixed-seed mismatch samples, too long for CI), `make loadpull` (the chart sweep), `make plots` and `make layout-plot` (the layout picture in doc/, which needs KLayout's Python module in `PYTHON_EXE`).

| Configuration | Kind | What it holds |
|---|---|---|
| signoff/louvra.toml | models | every row of the specification and the project's own, on the schematics with the drawn core extracted |
| signoff/louvra_core.toml | analog | the drawn core alone: DRC, LVS, extraction, on-resistance and drain capacitance |

The required tools are ngspice, Magic, Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib, scikit-rf and pytest, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
