# Louvra datasheet

Louvra is a Class E transmit power amplifier for 915 MHz constant-envelope FSK in SKY130, delivered as a hard macro with its load network. It gives 10 dBm into 50 ohms from a PA supply (VPA) that sags from 2.4 V to 1.8 V over the life of a battery cell, and draws about 23 mW for it at VPA 1.8 V. Four power codes set by two static pins cover 3 dBm to 11.4 dBm, and EN turns every supply current off. A power-control loop feeds the stage from VPA through a regulated supply VPD that follows the analog pin VRAMP, so the host sets the output power and ramps each burst up and down with VRAMP, and the power no longer depends on the cell.

The switch core (the last drive stage and the cascode switch) is drawn and simulated as extracted, with capacitance only. The other blocks, the power-control loop among them, are simulated from their schematics with estimated wire loads and junction areas. Every figure below says whether it comes from the model, the schematic or the extracted core.

## How it works

The carrier enters through a coupling MIM into a self-biased inverter whose res_high_po feedback resistor holds it at its own trip point. A squaring stage trips about 0.2 V above that point, so without a carrier its output rests low and the switch stays open. Two inverters with opposite skews bring the duty cycle back to about 50%. A tapered predriver lane for the main switch unit and one for each power slice gate the squared carrier with the internal enable ENI and the slice's PSET pin. The last inverter of each switch unit sits beside its switch.

The output stage is Sokal's shunt-C, series-tuned Class E. The switch drives the drain from VPD through a 100 nH choke, and a series tank and an L-section match the drain to the 50 ohm load. The shunt capacitance is the switch's own drain capacitance. A series Ct-Lt arm across the L-section is resonant at 2f0 and traps the second harmonic. The design departs from the ideal stage in two ways, both forced by the process.

### Why the switch is a cascode

An ideal Class E drain swings to 3.562 VPA, which is 8.5 V at VPA 2.4 V. The nfet_01v8 is fast but stands only 1.98 V, and the nfet_g5v0d10v5 stands the swing but needs more gate voltage than DVDD to switch well. The switch is therefore a thin nfet_01v8 that switches at DVDD logic levels, under a thick nfet_g5v0d10v5 whose gate (VCAS) is held at 0.96 DVDD. The thick device holds the node between them (MID) below VCAS minus its threshold, about 1 V, and takes the rest of the drain swing. VCAS comes from a res_high_po divider with 22 pF of MIM decoupling. The thick devices pull it down by about 8% while they conduct, so the switch was sized for VCAS at 0.92 DVDD.

The switch has 7 identical units, each a 48 um thin device under a 144 um thick one. The main switch is 1 unit and the slices are 2 and 4 units. At tt the whole switch is 6.6 ohm at 10 mA, and 9.3 ohm at ss_hot (extracted core, with VCAS from the bias block, from the model testbench in the CI run of 90bbbc2).

### Why it runs above its maximum Class E frequency

The cascode pays for its voltage with capacitance. The drain capacitance is 0.62 pF at 1.8 V on the extracted core at tt, and 2.5 pF to 2.7 pF below 0.6 V, where the thick device conducts and MID is seen through it. The ideal design for the 17.6 mW that the drain must deliver asks for R = 106 ohm and C1 = 0.30 pF, so the switch alone is already twice the ideal shunt capacitance. The maximum Class E frequency, I_max/(56.5 C1 VDD) with the switch's own capacitance, is about 430 MHz, and the stage runs at 2.1 times it. Zero-voltage switching is then out of reach, and the drain still holds some charge when the switch closes.

The stage is tuned instead with the high-frequency design chart of Cipriani, Colantonio, Giannini and Giofrè, "The Switched Mode Power Amplifiers" (section 3.3). The fundamental load Z1 at the switch, with its capacitance in parallel, is chosen in magnitude and phase for the power needed with the drain never below zero, and the harmonics are left to the drain capacitance and the network. The chart below comes from the Class E model at tt with the extracted core's parameters. Power rises as |Z1| falls, so we read it at the power the output needs: the design point |Z1| = 175 ohm at 20 degrees gives 17.5 mW at the drain at 85% drain-plane efficiency. The chart below places the best efficiency at that power near 150 ohm and 42.5 degrees. The chart's first run (7a06d49) put it near 160 ohm and 40 degrees, 2.3 points higher than the design point but with 0.7 V more drain peak at VPA 1.8 V. At VPA 2.4 V that is about 1 V, most of the 1.2 V between the worst burst peak and the thick device's 9.5 V, so the design point stays. The network presents Z_net = 1/(1/Z1 - jwCds) = 97.8 + j93 ohm at the drain, choke included, with the 0.548 pF of the schematic core it was tuned to.

![Class E design chart](design_chart.png)

*Model, tt, extracted core parameters, from the model testbench in the CI run of 90bbbc2. `make model-plots` makes it anew; the title names the run.*

The waveforms below show the stage above fmax. When DRVM falls and the switch closes, the drain is still near 2 V, and the switch discharges it, which the ideal stage avoids. The current plotted is the one that the choke and the tank deliver to the drain, so it does not show that discharge, which stays between the drain capacitance and the switch.

![pa waveforms at tt](pa_waveform.png)

*Transistors, extracted core, tt, VPA 1.8 V, code 11. Made by `make datasheet-plots`; the caption names the run.*

### Power control

A Class E stage is a resistor to its supply, so its output power goes as the square of the supply. Fed straight from the cell, Louvra gave 13.8 dBm at VPA 2.4 V against 11.4 dBm at 1.8 V (tt), spent that surplus from the battery, and started and stopped every burst with a step of full power. The power-control loop (louvra_pctl) is a low-dropout regulator from VPA to the stage's own supply VPD. The choke's cold end and the VPD decoupling sit on the VPD pin.

The error amplifier runs from DVDD and compares VPD/3 with VRAMP/2.8, so VPD = 1.07 VRAMP while the loop regulates. The gain is a little above one so that VRAMP at DVDD asks for more than VPA can give at 1.8 V at every corner. The loop then saturates, the pass device is fully on, and the stage runs from VPA less the pass device's dropout, as it did without the loop. In steady transmission VPD does not exceed 1.07 DVDD (2.02 V at ff_cold), so a fresh cell no longer raises the drain peaks. A short EN low pulse at full power can leave VPD above that level while the stage restarts. Both dividers are built from one 30 kohm res_high_po unit (10 over 5 units for VPD, 9 over 5 for VRAMP), each with MIM across both legs in the inverse ratio, so that the taps stay flat in frequency.

The pass device is a 3.7 mm pfet_g5v0d10v5 at L 0.5 um with its gate (PG) driven from the VPA domain by thick devices. A beta-multiplier reference with a start-up circuit, switched by EN, biases the amplifier and settles within 100 ns of EN rising or of DVDD reaching its range. The amplifier's first stage has a gain of about 10 into resistor loads and a large low-Vt input pair, so that its offset stays near 1 mV. Its second stage is a balanced pair whose tail follows a replica of the pass device, with a floor of about 1 nA, so the loop's bandwidth follows the stage's current. A 9.6 pF Miller capacitor behind 1.6 kohm from VPD to PG splits the gate and VPD poles. For large errors a rectified boost on the first stage's outputs adds gate current that grows with the error beyond about 10 mV, so that ramps and load steps do not wait on the small-signal current.

Two more paths shape the edges of a burst. PG must fall about 0.8 V from VPA before the pass device conducts at all, so while VRAMP is near 0 a foot current clamps PG at the gate voltage of a scaled replica of the pass device, where the pass device carries about 1 uA into a 2 uA sink on VPD. A ramp then starts at once. The pass device cannot pull VPD down, so a pair of its own drives a thick NMOS sink on VPD once VPD is about 15 mV above its target, and VPD follows a falling VRAMP even at 760 ohm with 1 nF. EN is level-shifted into the VPA domain. While EN is low, or DVDD is absent, PG is pulled to VPA and a thick NMOS discharges VPD. The discharge device takes its gate from PG, so it turns on only once the pass device is off.

## Pins

| Pin | Kind | Range |
|---|---|---|
| RFIN | RF input, AC coupled | 915 MHz from 50 ohm, 0 dBm available |
| EN | static input, DVDD domain | high transmits, low turns every supply current off |
| PSET1, PSET0 | static inputs, DVDD domain | power code, see Modes |
| VRAMP | analog input, DVDD domain | 0 V to DVDD from the host's DAC or a divider of DVDD, VPD = 1.07 VRAMP. It draws 4.5 uA at 1.89 V into a 420 kohm divider (tt) |
| RFOUT | RF output, DC blocked | 50 ohm load |
| DVDD | supply | 1.71 V to 1.89 V |
| VPA | supply | 1.8 V to 2.4 V |
| VPD | regulated PA supply, output | 0 V to 1.07 DVDD, or VPA less the dropout. The choke's cold end and the VPD decoupling connect here |
| VSS | ground | |

Temperature is -40 C to 85 C, and there is no trim.

## Supplies and decoupling

The macro contains no supply decoupling, so the integrator must place a capacitor to VSS at each supply pin, with no more than the listed inductance between the capacitor and the pin. The testbenches model exactly this minimum, behind the listed host source and a 1 nH bond wire, so CI checks every row with it.

| Pin | Capacitance to VSS | Inductance to the pin | Host source in the testbenches |
|---|---|---|---|
| DVDD | at least 100 pF | at most 0.3 nH | 0.5 ohm and 1 nH |
| VPA | at least 200 pF | at most 0.3 nH | 0.3 ohm and 1 nH |
| VPD | 200 pF to 1 nF | at most 0.3 nH | none, the pin is an output |

The lead inductance sets the DVDD limit. The last stages draw their current in edges of about 50 ps, and behind 0.3 nH the DVDD pin rings by 164 mV peak to peak at ff_cold and VPA 2.4 V, up to 1.94 V. Behind 0.6 nH the ringing at tt doubles to 199 mV, which at ff_cold would take the thin devices past 1.98 V. The capacitance matters less, as long as the bond wire resonates with it well below the carrier (30 pF behind 1 nH resonates near 915 MHz and more than doubles the ringing). The choke passes little carrier current, so VPA needs only enough capacitance to hold the current steps at the EN edges. The VPD capacitance is part of the loop, so it must stay within 200 pF and 1 nF, the range over which the loop testbench holds its phase margin.

At full power (VRAMP at DVDD) the output follows VPA as below until VPD reaches 1.07 DVDD, and above that the loop holds VPD there, so the output stops rising and the drain efficiency counted from VPA falls with the pass device's drop. The supply power at VPA 2.4 V is 31.9 mW at tt.

![output power and efficiency against VPA](pa_vpa_sweep.png)

*Transistors, extracted core, code 11, VRAMP at DVDD, four corners. Made by `make datasheet-plots`; the caption names the run.*

## Modes

### Output power and bursts

VRAMP sets the output power while the loop regulates, and VRAMP at DVDD gives full power. The power goes roughly as VPD squared, and the plot below gives it at code 11 and VPA 1.8 V at every corner. At VRAMP 1.5 V (VPD 1.60 V) the loop regulates over the whole cell range at every corner, and the output moves by about 0.01 dB from VPA 1.8 V to 2.4 V. At full power it follows the cell as before, less the pass device's dropout, 36 mV (ff_cold) to 51 mV (ss_hot) at VPA 1.8 V, which costs about 0.2 dB and 2 points of drain efficiency against the stage fed from VPA. VPD tracks 1.07 VRAMP within 0.6% from VRAMP 0.4 V to 1.5 V without mismatch. Mismatch adds a sigma of 1.6% at VRAMP 0.4 V and 0.5% at 1.5 V (30 samples at tt), so the low end of the transfer carries a few percent of part-to-part spread.

![output power against VRAMP](pa_vramp.png)

*Transistors, extracted core, code 11, VPA 1.8 V, four corners. Made by `make datasheet-plots`; the caption names the run.*

![output power against VPA at VRAMP 1.5 V and at full power](pa_vpa_regulated.png)

*Transistors, extracted core, code 11, four corners. Made by `make datasheet-plots`; the caption names the run.*

A burst runs as follows, and the host must keep to it:
1. Raise EN with VRAMP at 0. Only the carrier's feedthrough reaches RFOUT (-20 dBm or less). The loop's bias settles within 100 ns, and PG comes to rest at its clamp within 300 ns.
2. Wait for VCAS to settle, about 550 ns (see Enable ramp).
3. Ramp VRAMP up to the wanted level, in 1 us or more, with any smooth shape. A raised cosine is best for the spectrum.
4. Send the data, then ramp VRAMP back to 0 in 1 us or more.
5. Lower EN. VPD is below 50 mV 122 ns to 186 ns later with 200 pF, and within about 700 ns with 1 nF, so the next burst may start 1 us after EN fell.

EN may also rise with VRAMP already high. VPD then comes up at about 5 V/us, limited by the gate driver's current into the Miller capacitor, and is within 2% of its value 390 ns to 640 ns after EN (louvra_pctl alone, 150 ohm, 200 pF). EN may also fall with VRAMP still high: the switch is protected as before, and the pass device turns off before the discharge device turns on.

The ramp testbenches run a 1 us raised cosine to 1.5 V and back on the whole circuit at code 11 with 200 pF, and the line testbench runs the same ramps on louvra_pctl alone into 760 ohm with 1 nF, the slowest case for the fall. On the whole circuit (tt and ss_hot) the RFOUT envelope follows VRAMP with no reversal, its steepest slope is 1.06 to 1.11 times that of VRAMP, and it crosses half height 20 ns to 32 ns after VRAMP does. 1.8% to 2.0% of the held envelope is left when the fall ends. At 760 ohm with 1 nF VPD's steepest slope is 1.15 to 1.39 times that of 1.07 VRAMP, it lags by 12 ns to 58 ns, and 5.7% to 7.8% of the held VPD is left after the fall. A VPA step of 0.2 V in 500 ns at VRAMP 1.5 V moves VPD by 13.7 mV to 17.6 mV, about 0.1 dB of output power.

![ramped burst](ramp_burst.png)

*Transistors. Top rows: the whole circuit, extracted core, tt, VPA 2.4 V, code 11, 200 pF, from the ramp_rise and ramp_fall testbenches. Bottom row: louvra_pctl alone at 760 ohm with 1 nF, from the line testbench. `make loop-plots` makes it; the caption names the runs and the commit.*

The loop's gain crosses unity at 1.2 MHz to 2.8 MHz at code 11 and VRAMP 1.5 V, and at 0.97 MHz or more at VRAMP 0.75 V, and at a few kilohertz with no carrier. Its phase margin is at least 65.7 degrees over every case of the loop testbench: no carrier, code 00 and code 11, VPD decoupling of 200 pF and 1 nF, VPA 1.9 V and 2.4 V, and VRAMP 1.5 V, 0.75 V and 0.4 V. At the four crossings of the specification's ranges (design notes) the margin is at least 67.5 degrees.

![power-control loop gain and closed-loop response](loop_gain.png)

*Transistors, louvra_pctl alone with a resistor for the stage, from the loop testbench at tt. `make loop-plots` makes it; the caption names the run and the commit.*

The loop as it stands has these known limits, each an open row on the pending list:
- At VPA 1.8 V the pass gate's clamp runs short of headroom, so a ramp starts late and VPD's first rise is up to 2 times steeper than VRAMP's (ff_cold). The output still follows VRAMP without reversal.
- The gate drive gives 41 uA (ss_cold) to 58 uA (ff_cold) for 100 mV of VPD error, against 60 uA in the plan. Ramps of 1 us are not limited by it.
- Mismatch spreads VPD by a sigma of 1.6% at VRAMP 0.4 V, against 2% for the tracking as a whole.
- With no carrier and VRAMP high, the loop holds VPD within about 2.5% of its target but at ff_cold runs a slow relaxation cycle between the boost's thresholds. At the end of the burst testbench's 500 ns carrier gap VPA draws 6.2 uA (tt) to 18.0 uA (ss_hot), against 10 uA.
- 280 ns after the carrier returns from that gap, VPD is still up to 2.6% below its target (ss_cold), against 2%.

The model estimates the spectrum of a burst ramped in 10 us against one switched on and off in a step, from its output power against VPD and the loop's closed-loop response. It is an estimate, and it leaves out the FSK modulation, the supply ripple and the stage's AM-PM. It also takes the loop as linear. The lower panels set the ramp testbenches' own 1 us burst, with the envelope's amplitude and phase from the transistors, beside the model's estimate for the same 1 us ramps.

![burst spectrum, model estimate and ramp testbenches](ramp_spectrum.png)

*Model at tt with the loop's response from the loop testbench, and transistors from the ramp testbenches at tt and VPA 2.4 V. `make loop-plots` makes it; the caption names the runs and the commit.*

### Power codes

PSET1 and PSET0 switch the slices on beside the main unit. The table and plot are at tt, VPA 1.8 V, from the pa testbench on the extracted core in `make datasheet-plots` at c9b7144.

| PSET1, PSET0 | Switch units | Output power | Drain efficiency | Total efficiency |
|---|---|---|---|---|
| 00 | 1 | 3.2 dBm | 28.1% | 25.0% |
| 01 | 3 | 9.8 dBm | 59.1% | 53.0% |
| 10 | 5 | 10.9 dBm | 66.1% | 57.8% |
| 11 | 7 | 11.4 dBm | 68.7% | 58.4% |

The network is tuned for code 11, so the lower codes lose efficiency as well as power. At codes 01 and 10 a further 2.9 and 1.7 points (measured on the schematic core, see the design notes) are lost in the disabled slices, whose thick devices conduct in reverse each time the drain dips below their floating MID. A VCAS for each slice, pulled low while the slice is off, would remove that loss, and is left for a later revision.

PSET1 and PSET0 may change at any time, also while the PA transmits, and need no latch or resynchronisation to the carrier. The pset testbench steps the code from 11 to 00 and back at four carrier phases a quarter period apart. Each step back to 11 overshoots the drain for a few nanoseconds while the choke and tank current build up again, by at most 0.5 V over the steady peak, and both drains stay within their limits at every corner.

![output power and efficiency at each power code](pa_power_codes.png)

*Transistors, extracted core, tt, VPA 1.8 V. Made by `make datasheet-plots`; the caption names the run.*

### Shutdown

EN low turns the pass device off and then discharges VPD through a thick NMOS, so 1 nF falls from 2 V to 50 mV in about 450 ns to 670 ns. The loop's level shifter ignores EN low pulses shorter than about 8 ns, but ENI follows EN down at once and the switch clamps the drain, so even a short EN low pulse at full power pulls VPD down and stops the output until VCAS has recovered. With DVDD absent and VPA present, the loop holds the same state and VPD stays at VSS. The clamp comes from the thin devices, which ENI low turns on, and EN low also discharges VCAS through about 2 mA. The thick devices then throttle the choke and tank current to zero over some 10 ns. With EN low and the carrier still present, VPA draws under the 1 uA that the burst testbench holds it to once the discharge has died away (see Results). ENI, the enable that the predriver and the switch follow, rises again only after VCAS has fallen below about 0.55 V since EN last fell, so a short EN low pulse cannot open the switch on a large choke current. With EN high and no carrier, the switch rests open, and at VPA 2.4 V with VRAMP at DVDD VPA draws 6.2 uA (tt) to 18.0 uA (ss_hot) at the end of a 500 ns gap, mostly the loop holding VPD (see the loop's limits above).

EN may also be tied to DVDD while DVDD ramps. The buffer output is then high for about 18 ns at tt, but VCAS is still low, and the power-up testbench holds both drains within their limits at every corner.

### Enable ramp

ENI follows EN up within half a nanosecond and the switch starts at once, but VCAS starts from VSS and charges through the divider. Its time constant is roughly the two divider resistors in parallel times the capacitance on VCAS (22 pF of MIM plus the thick gates), tau = (R_upper || R_lower) C. VCAS settles at 0.959 DVDD, so reaching 0.95 DVDD takes about 4.7 tau. The table gives the times from ENI rising, without a carrier, at VPA 2.4 V.

| Corner | tau | VCAS at 0.90 DVDD | VCAS at 0.95 DVDD |
|---|---|---|---|
| tt | 89 ns | 247 ns | 414 ns |
| ss_hot | 113 ns | 313 ns | 524 ns |
| ss_cold | 108 ns | 300 ns | 506 ns |
| ff_cold | 69 ns | 190 ns | 319 ns |

The slow corners are slow because their resistors and MIM are both at the high end. With VRAMP already high when EN rises, the output follows VPD rather than VCAS, so data should start only once VPD has settled, 390 ns to 640 ns after EN (see Output power and bursts).

## Network

Inductors are lumped models of Q 20 at 915 MHz and capacitors are cap_mim_m3_1. The network is part of the macro's netlist, but its inductors lie outside the drawn core.

| Element | Value | Note |
|---|---|---|
| Choke | 100 nH, 11.5 kohm parallel loss | from VPD to the drain |
| C0 | three 3.23 pF MIMs in series (1.08 pF) | inner plates tied to the drain by 100 kohm |
| L0 | 42.6 nH, 12.3 ohm | tank Q_L of 1.2 plus the excess reactance |
| Ct | 1.20 pF | shunt arm, series resonant with Lt at 2f0 |
| Lt | 6.33 nH, 1.82 ohm | |
| Lm | 10.7 nH, 3.08 ohm | series arm to RFOUT, 50 ohm to 135 ohm |

The network testbench runs ngspice's S-parameter analysis between the drain and RFOUT, with VPA at AC ground, and reads the Touchstone file with scikit-rf. Its figures at the four corners (schematic, the capacitors following the cap corner) are below, from `signoff sim signoff/louvra.toml network --corner tt,ss_hot,ss_cold,ff_cold` at 3a39db4. The harmonic impedances are what the drain sees from the network alone, and are several times the 140 ohm and 94 ohm of the drain capacitance at 2f0 and 3f0, so the harmonic current flows in the switch's capacitance as the chart assumes.

| Figure | tt | ss_hot | ss_cold | ff_cold | Project limit |
|---|---|---|---|---|---|
| Drain impedance at f0 (ohm) | 98.7 + j93.1 | 97.4 + j88.5 | 97.4 + j88.5 | 96.5 + j91.5 | within 4% of 97.8 + j93.0 |
| Drain impedance at 2f0 (ohm) | 310 | 321 | 321 | 297 | at least 220 |
| Drain impedance at 3f0 (ohm) | 546 | 560 | 560 | 532 | at least 320 |
| Loss from drain to load at f0 (dB) | 0.83 | 0.87 | 0.87 | 0.82 | at most 0.95 |
| Reflection into RFOUT, drain at the conjugate of Z_net (dB) | -21.2 | -25.1 | -25.1 | -18.8 | at most -15 |

The output spectrum at tt holds the second harmonic 57.6 dB and the third 50.1 dB below the carrier.

![output spectrum to 5f0](pa_spectrum.png)

*Transistors, extracted core, tt, VPA 1.8 V, code 11. Made by `make datasheet-plots`; the caption names the run.*

## Model

The Class E model is a Python package (model/) that follows the reference chapter's equations. Its ideal solver returns the shunt-C design at 50% duty (V_max = 3.562 VDD, R = 0.1836/(wC1), Pout = 0.5768 VDD²/R and a load of 1.52R at 49.05 degrees) and the maximum Class E frequency. Its waveform solver finds the periodic steady state of the real stage by harmonic balance at the drain over 64 harmonics: the switch follows its output curves with linear gate edges, the drain capacitance follows its C-V curve, and the network is its own admittance at every harmonic from its S-parameters. The model bench takes the output curves, the C-V curve and the network from simulations of the blocks at the same corner. It runs the pa testbench once, which gives both the transistor figures and the main unit's gate waveform for the edges, and prints the difference in drain efficiency. The specification allows 4 points. The table below comes from the model testbench in the CI run of commit 90bbbc2, with the extracted core and the stage fed from VPD with VRAMP at DVDD, so drain efficiency counts the pass device's loss.

| Corner | Model Pout | Transistor Pout | Model drain eff. | Transistor drain eff. | Difference | Switch edges, rise and fall (ps) |
|---|---|---|---|---|---|---|
| tt | 11.30 dBm | 11.16 dBm | 67.3% | 66.7% | 0.6 points | 125, 88 |
| ss_hot | 10.98 dBm | 10.82 dBm | 63.7% | 62.3% | 1.4 points | 145, 112 |
| ss_cold | 11.28 dBm | 11.08 dBm | 68.1% | 67.3% | 0.8 points | 149, 92 |
| ff_cold | 11.74 dBm | 11.62 dBm | 70.3% | 70.1% | 0.2 points | 110, 70 |

The model runs high everywhere, by 0.1 dB to 0.2 dB and up to 1.5 points. It takes the switch at the bias block's DC VCAS, where the transistors see VCAS dip by about 8% while they conduct, and its switch is quasi-static, so the charge that MID exchanges through the thick device costs it nothing.

![model against transistors](model_vs_transistors.png)

*Model and transistors (extracted core) at each corner, from the model testbench in the CI run of 90bbbc2. `make model-plots` makes it anew; the title names the run.*

### Supply and power control in the model

The model takes its supply from a DC run of louvra_pctl alone at the same corner, with the stage's DC current as the load. At full power the loop is saturated, and the model runs at VPA less the pass device's dropout at the stage's own current, which it finds by iterating, because the stage's current depends on VPD in turn. In regulation it runs at the VPD that the loop gives at that current. Drain efficiency is counted from VPA, as in the pa testbench, so the pass device's loss and the loop's own VPA current are included. In the same CI run the model agrees with the transistors within 0.10 dB (tt), 0.13 dB (ss_hot), 0.16 dB (ss_cold) and 0.08 dB (ff_cold) of output power at VRAMP 0.75 V and 1.5 V, where the project allows 0.5 dB.

### Noise floor estimate

The model bench also estimates the phase-noise floor that the input buffer and predriver add to the carrier. ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate from a .noise run at one DC point, where every stage of the buffer and the main lane is held at its crossing by DC holds in the testbench, with DVDD ideal. The input-referred noise density S_in at f0 gives the floor L = S_in / A², with A the generator's amplitude. It leaves out the noise that changes over the cycle, noise folded in from DC and the harmonics (so flicker noise and the close-in skirt), supply noise, and the switch and network. It is a floor far from the carrier and not a phase-noise specification.

| Corner | Input-referred density | Floor at 0 dBm in | Share of the res_high_po resistors |
|---|---|---|---|
| tt | 5.2 nV/rtHz | -161.7 dBc/Hz | 3.1% |
| ss_hot | 6.9 nV/rtHz | -159.2 dBc/Hz | 3.4% |
| ss_cold | 8.8 nV/rtHz | -157.1 dBc/Hz | 9.6% |
| ff_cold | 3.9 nV/rtHz | -164.2 dBc/Hz | 2.8% |

The buffer's first inverter gives most of the noise, then its feedback resistor, then the 50 ohm source.

## Layout

The seven units stand side by side in one row, each a column with the last stage at the bottom, the thin switch above it and the thick cascode on top, so the slices see the same surroundings. The drain bus runs over the cascodes on met3, met4 and met5, and VSS is a met3 and met4 plate over the last stages and the thin switches. The drive lines, EN, DVDD and VCAS enter from the left on met3, DRAIN is on met5 and VSS on met4. The core measures 77.6 um by 44.4 um.

![louvra_core layout](louvra_core_layout.png)

*The picture is made by `make layout-plot` from the GDS that `make layout` builds (met1 to met5, diffusion, poly and li shown).*

## Results

Rows are at VPA 1.8 V, 0 dBm in, code 11 and VRAMP at DVDD unless the row says otherwise. The switch core is the drawn core, extracted with capacitance only, and the other blocks, the power-control loop among them, are schematics with estimated wire loads. The table comes from the CI run of commit 9a5474e on a clean clone (`.ci/run`, 23.7 min on 8 cores), in which signoff/louvra.toml ended SIGNOFF OPEN with exactly the seven rows of signoff/pending open, and signoff/louvra_core.toml and signoff/louvra_crossings.toml ended SIGNOFF PASS.

<!-- results table: begin -->

Generated by scripts/results_table.py from `signoff run signoff/louvra.toml` at commit 9a5474e.

| Row | Limit | Worst | Unit | Where | Netlist |
|---|---|---|---|---|---|
| Output power into 50 ohms | at least 9 | 10.81 | dBm | ss_hot | extracted core |
| Rated output power | at least 10 | 11.16 | dBm | tt | extracted core |
| Output cycles missing or extra against the input | at least 0, at most 0 | 0 | cycles | tt | extracted core |
| Drain efficiency, Pout over PA supply power | at least 40 | 62.23 | % | ss_hot | extracted core |
| Total efficiency, Pout over all supply power | at least 30 | 53.25 | % | ss_hot | extracted core |
| Total supply power | at most 50 | 31.83 | mW | tt vpa=2.4 | extracted core |
| Second harmonic at the 50 ohm output | at most -25 | -41.97 | dBc | ff_cold | extracted core |
| Third harmonic at the 50 ohm output | at most -25 | -46.07 | dBc | ss_cold | extracted core |
| Peak drain voltage of the g5v0d10v5 devices over a whole burst, PA VDD 2.4 V | at most 9.5 | 6.377 | V | ff_cold vpa=2.4 | extracted core |
| Peak drain voltage of the nfet_01v8 devices over a whole burst, PA VDD 2.4 V | at most 1.98 | 1.395 | V | ff_cold vpa=2.4 | extracted core |
| Phase margin of the self-biased buffer's feedback loop | at least 60 | 89.71 | deg | ss_hot | schematic |
| Buffer bias settled within 10 mV after DVDD reaches 90% | at most 1000 | 14.31 | ns | ss_cold | schematic |
| Model against transistors, drain efficiency | at most 4 | 1.494 | points | ss_hot | model bench, extracted core |
| Peak g5v0d10v5 drain voltage over a burst, mismatch samples | at most 9.5 | 5.984 | V | tt vpa=2.4 sample 1 | extracted core |
| Peak nfet_01v8 drain voltage over a burst, mismatch samples | at most 1.98 | 1.244 | V | tt vpa=2.4 sample 8 | extracted core |
| Stretch: drain efficiency at typical, extracted core | at least 55 | 66.66 | % | tt | extracted core |
| Stretch: second harmonic at typical | at most -30 | -57.48 | dBc | tt | extracted core |
| Stretch: third harmonic at typical | at most -30 | -50.38 | dBc | tt | extracted core |
| VPD overshoot over its held value after a 1 us raised-cosine ramp to VRAMP 1.5 V | at most 2 | 0.1439 | % | tt vpa=2.4 | extracted core |
| VPD error against its held value from 500 ns after the ramp to the end of the run | at most 1 | 0.06091 | % | tt vpa=2.4 | extracted core |
| Reversals of the RFOUT envelope during the rising ramp | at most 0 | 0 | reversals | tt vpa=2.4 | extracted core |
| Reversals of the RFOUT envelope during the falling ramp | at most 0 | 0 | reversals | tt vpa=2.4 | extracted core |
| Largest slope of the RFOUT envelope's cycle amplitudes over that of VRAMP scaled to them, rising ramp | at most 1.5 | 1.071 |  | tt vpa=2.4 | extracted core |
| Largest slope of the RFOUT envelope's cycle amplitudes over that of VRAMP scaled to them, falling ramp | at most 1.5 | 1.108 |  | tt vpa=2.4 | extracted core |
| Delay of the RFOUT envelope's half-height crossing after that of VRAMP, rising ramp | at most 250 | 23.77 | ns | ss_hot vpa=2.4 | extracted core |
| Delay of the RFOUT envelope's half-height crossing after that of VRAMP, falling ramp | at most 250 | 31.71 | ns | ss_hot vpa=2.4 | extracted core |
| RFOUT envelope left once VRAMP has fallen back to 0, in percent of the held envelope | at most 10 | 1.987 | % | ss_hot vpa=2.4 | extracted core |
| Peak g5v0d10v5 drain voltage over the rising ramp and its hold | at most 9.5 | 4.656 | V | tt vpa=2.4 | extracted core |
| Peak nfet_01v8 drain voltage over the rising ramp and its hold | at most 1.98 | 1.107 | V | tt vpa=2.4 | extracted core |
| Peak g5v0d10v5 drain voltage over the hold and the falling ramp | at most 9.5 | 5.159 | V | tt vpa=2.4 | extracted core |
| Peak nfet_01v8 drain voltage over the hold and the falling ramp | at most 1.98 | 1.452 | V | tt vpa=2.4 | extracted core |
| VPD when EN rises 1 us after it fell with VRAMP high | at most 0.05 | 0.0001985 | V | ss_hot vpa=2.4 | extracted core |
| Output power after the restart, VCAS settled, VRAMP still at 0 | at most -20 | -27.12 | dBm | tt vpa=2.4 | extracted core |
| Output power spread at VRAMP 1.5 V over VPA 1.8 V, 2.1 V and 2.4 V | at most 0.3 | 0.008546 | dB | tt | extracted core |
| Lowest output power at VRAMP 1.5 V over VPA 1.8 V, 2.1 V and 2.4 V | at least 9.5 | 10.11 | dBm | ss_hot | extracted core |
| Peak voltage on one C0 MIM over a burst, with the whole DC on that MIM | at most 5 | 3.831 | V | ff_cold vpa=2.4 | extracted core |
| VCAS over DVDD with EN high, bias block alone | at least 0.95 | 0.9581 |  | ss_cold | schematic |
| VPA current with EN high after a long carrier gap | at most 10 | 17.96 | uA | ss_hot vpa=2.4 | extracted core |
| VPA current with EN low and the carrier present, once VPD has discharged below 50 mV | at most 1 | 0.8184 | uA | ss_hot vpa=2.4 | extracted core |
| VPD against 1.07 VRAMP at the moment EN falls | at least -2, at most 2 | -2.597 | % | ss_cold vpa=2.4 | extracted core |
| Peak g5v0d10v5 drain voltage while DVDD ramps with EN tied to it, PA VDD 2.4 V | at most 9.5 | 6.146 | V | ff_cold vpa=2.4 | extracted core |
| Peak nfet_01v8 drain voltage while DVDD ramps with EN tied to it, PA VDD 2.4 V | at most 1.98 | 1.373 | V | ff_cold vpa=2.4 | extracted core |
| Output power with the main unit alone | at least 1, at most 4.5 | 3.191 | dBm | tt pset0=0 pset1=0 | extracted core |
| Output power with the main unit and slice 0 | at least 8.5, at most 10.3 | 9.613 | dBm | tt pset0=1 pset1=0 | extracted core |
| Output power with the main unit and slice 1 | at least 10.3, at most 11.3 | 10.71 | dBm | tt pset0=0 pset1=1 | extracted core |
| Steady-state thick drain peak at each power code, PA VDD 2.4 V | at most 9.5 | 5.572 | V | tt pset0=1 pset1=1 vpa=2.4 | extracted core |
| Peak g5v0d10v5 drain voltage with PSET stepped from 11 to 00 and back at four carrier phases, PA VDD 2.4 V | at most 9.5 | 6.589 | V | ff_cold vpa=2.4 | extracted core |
| Peak nfet_01v8 drain voltage with PSET stepped from 11 to 00 and back at four carrier phases, PA VDD 2.4 V | at most 1.98 | 1.431 | V | ff_cold vpa=2.4 | extracted core |
| Drain impedance of the network at f0 against Z_net = 97.8 + j93.0 ohm, in percent of \|Z_net\| | at most 4 | 3.373 | % | ss_hot | schematic |
| Impedance magnitude of the network at the drain at 2f0, RFOUT at 50 ohm | at least 220 | 296.6 | ohm | ff_cold | schematic |
| Impedance magnitude of the network at the drain at 3f0, RFOUT at 50 ohm | at least 320 | 532.4 | ohm | ff_cold | schematic |
| Dissipative loss of the network at f0 from the drain to a 50 ohm load | at most 0.95 | 0.8723 | dB | ss_cold | schematic |
| Reflection looking into RFOUT at f0 with the drain at the conjugate of Z_net | at most -15 | -18.8 | dB | ff_cold | schematic |
| On-resistance of the switch at 10 mA with VCAS from the bias block, as the model takes it | at most 10 | 9.322 | ohm | ss_hot | model bench, extracted core |
| Phase margin of the power-control loop, worst over load, VPD decoupling and VPA | at least 60 | 65.68 | deg | ff_cold | schematic |
| Unity-gain frequency of the power-control loop at code 11, lowest case | at least 1 | 1.2 | MHz | ss_hot | schematic |
| VPD against 1.07 VRAMP in regulation, VPA 1.8 V | at least -2, at most 2 | 0.4553 | % | ss_cold vramp=0.4 | extracted core |
| VPD against 1.07 VRAMP at VRAMP 0.4 V and 1.5 V, 150 ohm, VPA 2.4 V, mismatch samples | at least -2, at most 2 | -3.21 | % | tt vpa=2.4 sample 25 | schematic |
| Output power with EN high and VRAMP at 0 | at most -20 | -25.85 | dBm | tt vramp=0 | extracted core |
| VPA - VPD with VRAMP at DVDD, the loop saturated, VPA 1.8 V | at most 60 | 50.66 | mV | ss_hot | extracted core |
| Unity-gain frequency of the power-control loop at code 11 and VRAMP 0.75 V, lowest case | at least 0.7 | 0.9749 | MHz | ss_hot | schematic |
| Current pulling the pass gate towards VPA with VPD 100 mV above regulation, lower of 150 ohm and 760 ohm | at least 60 | 41.02 | uA | ss_cold vpa=2.4 | schematic |
| Current pulling the pass gate towards VSS with VPD 100 mV below regulation, lower of 150 ohm and 760 ohm | at least 60 | 40.74 | uA | ss_cold vpa=2.4 | schematic |
| VPD movement while VPA steps from 2.4 V to 2.2 V in 500 ns, VRAMP 1.5 V, 150 ohm, 200 pF | at most 20 | 17.6 | mV | ss_hot vpa=2.4 | schematic |
| Time from EN to VPD within 2% of its final value, VRAMP 1.5 V, 150 ohm, 200 pF | at most 1000 | 636 | ns | ss_cold vpa=2.4 | schematic |
| Largest VPD slope over that of 1.07 VRAMP on a 1 us rising ramp to 1.5 V, 760 ohm, 1 nF, VPA 2.4 V | at most 1.5 | 1.387 |  | ss_hot vpa=2.4 | schematic |
| Largest VPD slope over that of 1.07 VRAMP on a 1 us rising ramp to 1.5 V, 760 ohm, 1 nF, VPA 1.8 V | at most 1.5 | 2.039 |  | ff_cold vpa=1.8 | schematic |
| Largest VPD slope over that of 1.07 VRAMP on a 1 us falling ramp from 1.5 V, 760 ohm, 1 nF | at most 1.5 | 0.8853 |  | tt vpa=1.8 | schematic |
| Delay of VPD's half-height crossing after that of 1.07 VRAMP, rising ramp, 760 ohm, 1 nF | at most 250 | 32.63 | ns | ss_cold vpa=1.8 | schematic |
| Delay of VPD's half-height crossing after that of 1.07 VRAMP, falling ramp, 760 ohm, 1 nF | at most 250 | 57.92 | ns | ss_hot vpa=1.8 | schematic |
| VPD left when a 1 us falling ramp ends, in percent of the held VPD, 760 ohm, 1 nF | at most 10 | 7.896 | % | ss_cold vpa=1.8 | schematic |
| VPD overshoot over its held value after a 1 us rising ramp, 760 ohm, 1 nF | at most 2 | 0.642 | % | ff_cold vpa=1.8 | schematic |
| Pass gate 300 ns after EN against its rest just before the ramp, VRAMP 0 | at most 50 | 37.17 | mV | ss_hot vpa=2.4 | schematic |
| Pass gate 300 ns after EN against its rest just before the ramp, VRAMP 0, VPA 1.8 V | at most 50 | 61.89 | mV | ss_hot vpa=1.8 | schematic |
| Time from EN to the loop's bias within 5% of its final current | at most 100 | 96 | ns | ss_hot vpa=2.4 | schematic |
| Peak VPD while DVDD is absent, PA VDD 2.4 V | at most 0.05 | 1.974e-08 | V | ss_hot vpa=2.4 | extracted core |
| VPD against 1.07 VRAMP when the carrier arrives after power-up | at least -2, at most 2 | -1.805 | % | ss_cold vpa=2.4 | extracted core |
| Largest output power difference between the model and the pa testbench at VRAMP 0.75 V and 1.5 V | at most 0.5 | 0.1615 | dB | ss_cold | model bench, extracted core |

<!-- results table: end -->

signoff/louvra_core.toml holds the drawn core alone: DRC in Magic and KLayout, LVS in netgen, and the core's on-resistance (at most 10 ohm, worst 9.28 ohm at ss_hot) and drain capacitance at 1.8 V (at most 0.7 pF, worst 0.615 pF at ss_hot) at every corner, with VCAS from an ideal source. The four faults planted in signoff/louvra.toml (the buffer's feedback node, the bias divider's tap, the loop's Miller capacitor returned to VSS and the loop's sink tied off) and the layout fault of signoff/louvra_core.toml were caught in the same run.

The design notes hold the chart sweep, the crossing-corner runs on the schematic and on the extracted core, the mismatch samples beyond CI and each failure met on the way.
