# Louvra datasheet

Louvra is a Class E transmit power amplifier for 915 MHz constant-envelope FSK in SKY130. It delivers 10 dBm into 50 ohms from a PA supply that sags from 2.4 V to 1.8 V over the life of the cell. The circuit is the shunt-C, series-tuned Class E stage of Sokal, and its switch is a cascode: a thin nfet_01v8 switches, and a thick nfet_g5v0d10v5 above it, with its gate (VCAS) near DVDD, takes the drain swing.

The switch core (the last drive stage and the cascode switch) is drawn and simulated as extracted, with capacitance only. The other blocks are simulated from their schematics, with estimated wire loads and junction areas. Each figure says which it comes from.

## How it works

The carrier enters through a coupling MIM into a self-biased inverter whose res_high_po feedback resistor holds it at its own trip point. A squaring stage trips about 0.2 V above that point, so without a carrier its output S rests low and the switch stays open. Two inverters with opposite skews bring the duty cycle back to about 50% when the carrier is present. A tapered predriver lane for the main unit and one for each power slice gates S with the internal enable ENI and the slice's PSET pin. The last inverter of each switch unit sits beside its switch, together with a small PMOS that pulls the thin gate high whenever ENI is low.

The switch has 7 units, each a 48 um thin device under a 144 um thick one. The main is 1 unit and the slices are 2 and 4 units, so the low power codes are limited by the switch current. At tt the whole switch is 6.6 ohm and its drain capacitance at 1.8 V is 0.61 pF on the extracted core (0.55 pF on the schematic, which the network was tuned to). Below 0.5 V, where the thick device conducts, it is 2.9 pF on the schematic.

The stage runs above its maximum Class E frequency, because the cascode's own drain capacitance is more than the 0.17 pF that the ideal design at this power wants. It is therefore tuned from the high-frequency design chart of Cipriani, Colantonio, Giannini and Giofrè, "The Switched Mode Power Amplifiers" (section 3.3). The fundamental load Z1 at the intrinsic switch was swept in magnitude and phase on the transistors at tt (doc/loadpull.png, made by `make loadpull`). The point chosen is |Z1| = 175 ohm at 20 degrees. It gives 77% switch efficiency at 16.6 mW, which is less power than the chart's maximum of 27.7 mW at 60 ohm, because the maximum would overrun the supply-power limit at VPA 2.4 V. The network presents Z_net = 1/(1/Z1 - jwCds) = 97.8 + j93 ohm at the drain, with the choke included.

![pa waveforms at tt](pa_tt.png)

The figure above is made by `make plots` from the pa testbench at tt.

## Layout

The seven units stand side by side in one row, each a column with the last stage at the bottom, the thin switch above it and the thick cascode on top, so the slices see the same surroundings. The drain bus runs over the cascodes on met3, met4 and met5, and VSS is a met3 and met4 plate over the last stages and the thin switches. The drive lines, EN, DVDD and VCAS enter from the left on met3, DRAIN is on met5 and VSS on met4. The core measures 77.6 um by 44.4 um.

![louvra_core layout](louvra_core_layout.png)

The picture is made by `make layout-plot` from the GDS that `make layout` builds (met1 to met5, diffusion, poly and li shown).

## Network

Inductors are lumped models of Q 20 at 915 MHz and capacitors are cap_mim_m3_1.

| Element | Value | Note |
|---|---|---|
| Choke | 100 nH, 11.5 kohm parallel loss | from VPA to the drain |
| C0 | three 3.23 pF MIMs in series (1.08 pF) | inner plates tied to the drain by 100 kohm |
| L0 | 42.6 nH, 12.3 ohm | tank Q_L of 1.2 plus the excess reactance |
| Ct | 1.20 pF | shunt arm, series resonant with Lt at 2f0 |
| Lt | 6.33 nH, 1.82 ohm | |
| Lm | 10.7 nH, 3.08 ohm | series arm to RFOUT, 50 ohm to 135 ohm |

The network passes 84% of the drain-plane power to the load, by calculation at f0.

## Pins

| Pin | Kind | Range |
|---|---|---|
| RFIN | RF input, AC coupled | 915 MHz from 50 ohm, 0 dBm available |
| EN | static input, DVDD domain | high transmits, low turns every supply current off |
| PSET1, PSET0 | static inputs, DVDD domain | switch units: 1 at 00, 3 at 01, 5 at 10, 7 at 11 |
| RFOUT | RF output, DC blocked | 50 ohm load |
| DVDD | supply | 1.71 V to 1.89 V |
| VPA | supply | 1.8 V to 2.4 V |
| VSS | ground | |

Temperature is -40 C to 85 C, and there is no trim.

PSET1 and PSET0 may change at any time, also while the PA transmits, and need no latch or resynchronisation to the carrier. The pset testbench steps the code from 11 to 00 and back at four carrier phases a quarter period apart. Each step back to 11 overshoots the drain for a few nanoseconds while the choke and tank current build up again, by at most 0.5 V over the steady peak, and both drains stay within their limits at every corner.

## Supplies and decoupling

The macro contains no supply decoupling, so the integrator must place a capacitor to VSS at each supply pin, with no more than the listed inductance between the capacitor and the pin. The testbenches model exactly this minimum, behind the listed host source and a 1 nH bond wire, so CI checks every row with it.

| Pin | Capacitance to VSS | Inductance to the pin | Host source in the testbenches |
|---|---|---|---|
| DVDD | at least 100 pF | at most 0.3 nH | 0.5 ohm and 1 nH |
| VPA | at least 200 pF | at most 0.3 nH | 0.3 ohm and 1 nH |

The lead inductance sets the DVDD limit. The last stages draw their current in edges of about 50 ps, and behind 0.3 nH the DVDD pin rings by 164 mV peak to peak at ff_cold and VPA 2.4 V, up to 1.94 V. Behind 0.6 nH the ringing at tt doubles to 199 mV, which at ff_cold would take the thin devices past 1.98 V. The capacitance matters less, as long as the bond wire resonates with it well below the carrier (30 pF behind 1 nH resonates near 915 MHz and more than doubles the ringing). The choke passes little carrier current, so VPA needs only enough capacitance to hold the current steps at the EN edges.

## Enable

EN low turns the thin devices on at once, which clamps the drain, and discharges VCAS through about 2 mA. The thick devices then throttle the choke and tank current to zero over some 10 ns. ENI, the enable that the predriver and the switch follow, rises again only after VCAS has fallen below about 0.55 V since EN last fell, so a short EN low pulse cannot open the switch on a large choke current. After EN rises, VCAS charges through the divider and the output ramps up with it.

EN may also be tied to DVDD while DVDD ramps. The buffer output is then high for about 18 ns at tt, but VCAS is still low, and the power-up bench holds both drains within their limits at every corner.

## Enable and power ramp

ENI follows EN up within half a nanosecond and the switch starts at once, but VCAS starts from VSS and charges through the divider. Its time constant is roughly the two divider resistors in parallel times the capacitance on VCAS (22 pF of MIM plus the thick gates), tau = (R_upper || R_lower) C. VCAS settles at 0.959 DVDD, so reaching 0.95 DVDD takes about 4.7 tau. The table gives the times from ENI rising, without a carrier, at VPA 2.4 V.

| Corner | tau | VCAS at 0.90 DVDD | VCAS at 0.95 DVDD |
|---|---|---|---|
| tt | 89 ns | 247 ns | 414 ns |
| ss_hot | 113 ns | 313 ns | 524 ns |
| ss_cold | 108 ns | 300 ns | 506 ns |
| ff_cold | 69 ns | 190 ns | 319 ns |

The slow corners are slow because their resistors and MIM are both at the high end. The output power follows VCAS, and comes within 1 dB of its final value after about 2 tau. With the carrier present at VPA 2.4 V, RFOUT is within 1 dB after 159 ns and within 0.2 dB after 242 ns at tt, and after 267 ns and 399 ns at ss_hot. A burst should therefore start its data about 400 ns after EN rises, or 300 ns if 1 dB of power ramp is acceptable. While the switch conducts, the thick gates pull VCAS down by the ripple, to 0.920 DVDD to 0.929 DVDD at VPA 2.4 V over the four corners, and the switch was sized for VCAS at that level.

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

The design notes hold the chart sweep, the crossing-corner runs on the schematic and on the extracted core, the mismatch samples beyond CI and each failure met on the way.
