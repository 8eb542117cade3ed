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

The figures come from `signoff run signoff/louvra.toml` in the CI run of commit c3025d2 on a clean clone, 2026-12-23, at the four corners of the specification (tt, ss_hot, ss_cold, ff_cold). The switch core is the drawn core, extracted with capacitance only; the other blocks are schematics with estimated wire loads. Rows are at VPA 1.8 V, 0 dBm in and code 11 unless stated. That run ended SIGNOFF OPEN, with model_agreement its one open row, and took 19 minutes 22 s on 8 cores.

| Row | Limit | Result |
|---|---|---|
| Output power into 50 ohm, every corner | at least 9 dBm | 11.05 dBm (ss_hot) to 11.79 dBm |
| Output power at tt | at least 10 dBm | 11.37 dBm |
| Cycle slips at DRVM against RFIN | 0 | 0 |
| Drain efficiency, every corner | at least 40% | 64.4% (ss_hot) to 72.0% |
| Total efficiency, every corner | at least 30% | 55.5% (ss_hot) to 60.6% |
| Total supply power at tt, VPA 1.8 V to 2.4 V | at most 50 mW | 23.5 mW to 37.5 mW |
| Second harmonic, every corner | at most -25 dBc | -41.8 dBc (ff_cold) or lower |
| Third harmonic, every corner | at most -25 dBc | -46.0 dBc (ss_cold) or lower |
| Thick drain peak over a burst, VPA 2.4 V | at most 9.5 V | 8.28 V (ff_cold) |
| Thin drain peak over a burst, VPA 2.4 V | at most 1.98 V | 1.69 V (ff_cold) |
| Thick and thin drain peaks, 8 mismatch samples at tt | at most 9.5 V and 1.98 V | 7.58 V and 1.45 V |
| Buffer loop phase margin | at least 60 degrees | 89.7 degrees (ss_hot) |
| Buffer bias settling from power-up | at most 1000 ns | 14.3 ns (ss_cold) |
| Model against transistors, drain efficiency | at most 4 points | not built yet |
| Stretch: drain efficiency at tt, extracted core | at least 55% | 68.7% |
| Stretch: harmonics at tt | at most -30 dBc | -57.5 dBc and -50.2 dBc |

The project adds rows of its own.

| Row | Limit | Result |
|---|---|---|
| Peak on one C0 MIM over a burst, whole DC on it, VPA 2.4 V | at most 5 V | 4.22 V (ff_cold) |
| VPA current, EN high after a 500 ns carrier gap | at most 10 uA | 0.11 uA |
| VPA current, EN low with the carrier present | at most 1 uA | 0.023 uA |
| Drain peaks while DVDD ramps with EN tied to it, VPA 2.4 V | at most 9.5 V and 1.98 V | 7.88 V and 1.60 V (ff_cold) |
| Drain peaks with PSET stepped 11 to 00 and back, VPA 2.4 V | at most 9.5 V and 1.98 V | 7.59 V and 1.58 V (ff_cold) |
| Output power at codes 00, 01, 10 at tt | 1 to 4.5, 8.5 to 10.3, 10.3 to 11.3 dBm | 3.21, 9.76, 10.91 dBm |
| Steady drain peak at every code at tt, VPA 2.4 V | at most 9.5 V | 6.97 V (code 11) |
| Core alone: on-resistance, every corner (signoff/louvra_core.toml) | at most 10 ohm | 9.28 ohm (ss_hot) |
| Core alone: drain capacitance at 1.8 V, every corner | at most 0.7 pF | 0.615 pF (ss_hot) |

signoff/louvra_core.toml ended SIGNOFF PASS in the same run: DRC clean in Magic and KLayout, an LVS match in netgen, and the planted layout fault caught by LVS.

Open items stand in signoff/pending: the model and its bench, the scikit-rf network check, the model fault, and the reverse conduction of disabled slices.

## Use

`make layout` draws the switch core with Magic from layout/louvra_core.tcl and extracts it into build/layout, and every simulation target builds it first. `make sim` runs the pa testbench at tt and prints its figures. `make test` runs what CI runs: the pytest tests, the layout, `signoff run` on every configuration in signoff/ and the pending list. Other targets are `make pa`, `make burst`, `make startup`, `make stability`, `make powerup` and `make pset` (one testbench at `CORNER`, tt by default), `make core` (the core's own testbench), `make mismatch` (30 fixed-seed mismatch samples, too long for CI), `make loadpull` (the chart sweep), `make plots` and `make layout-plot` (the layout picture in doc/, which needs KLayout's Python module in `PYTHON_EXE`).

| Configuration | Kind | What it holds |
|---|---|---|
| signoff/louvra.toml | models | every row of the specification and the project's own, on the schematics with the drawn core extracted |
| signoff/louvra_core.toml | analog | the drawn core alone: DRC, LVS, extraction, on-resistance and drain capacitance |

The required tools are ngspice, Magic, Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib, scikit-rf and pytest, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
