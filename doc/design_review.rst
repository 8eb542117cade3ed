Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan
and the limits. A second review of the plan followed later. Each finding is listed with the run
or test that covers it here. Severity S is serious, M is minor.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 34 24

   * - #
     - Failing case
     - Sev
     - Fix
     - Covered by
   * - 1
     - A drain plane sized for 10 mW leaves 6 mW to 7.5 mW at RFOUT after the network and switch
       losses, below the 10 dBm typical row.
     - S
     - The drain plane is sized for about 16 mW. The chart point is 175 ohm at 20 degrees, for
       Z_net = 97.8 + j93 ohm.
     - pa: output_power, output_power_typical at every corner
   * - 2
     - A network sized to the chart's Z1 leaves the switch a capacitive load, because Z1 already
       includes Cds.
     - S
     - The network presents Z_net = 1/(1/Z1 - jwCds), with Cds of 0.548 pF measured on the core
       at 1.8 V.
     - tests/test_loadpull.py (10.9 ohm at 53 degrees for the chapter's example); load sweep
   * - 3
     - The thick device at 0.9 DVDD and 500 um is 11 ohm to 16 ohm at ss_hot and saturates near
       the current peak.
     - S
     - VCAS is 0.96 DVDD. The thick devices total 1008 um and the thin ones 336 um, for 6.6 ohm
       in all at tt.
     - pa: drain_efficiency at ss_hot (60%)
   * - 4
     - 5 pF on VCAS gives 0.25 V to 0.46 V of ripple.
     - S
     - 22 pF of cap_mim_m3_1 on VCAS.
     - pa prints vcas_ripple_mv, 91 mV to 146 mV peak to peak over the corners
   * - 5
     - With EN high and no carrier the self-biased chain can rest near its trip point and park the
       switch on.
     - S
     - The squaring stage trips about 0.2 V above the inverter's rest point, so S rests low. The
       burst holds a 500 ns carrier gap.
     - burst: stress rows and their mismatch samples, idle_supply_current
   * - 6
     - EN falling at the peak of the tank current releases the stored energy into the drain.
     - S
     - EN low turns the thin devices on at once and VCAS discharges over about 10 ns, so the thick
       devices throttle the current.
     - burst: thick_drain_stress
   * - 7
     - H2 of the ideal waveform is -5.7 dBc, so the tank and L-section alone leave no margin on
       the -25 dBc row.
     - S
     - The L-section's shunt arm is Ct with Lt, resonant at 2f0.
     - pa: harmonic2 (-40 dBc or lower at every corner)
   * - 8
     - A network efficiency of 0.75 is out of reach at Q_L 4.
     - M
     - Q_L is 1.2 and the trap carries the harmonic rows. The network computes to 0.84.
     - pa: drain_efficiency
   * - 9
     - cycle_slips counted at RFOUT cannot see a dropped drive pulse.
     - M
     - Rising crossings at DRVM are counted against RFIN.
     - pa: carrier
   * - 10
     - Mismatch rows on power and efficiency at tt could not fail.
     - M
     - Mismatch is sampled on the burst stress rows.
     - burst: thick_drain_stress_mismatch, thin_drain_stress_mismatch
   * - 11
     - The CI budget left out the planted faults' reruns.
     - M
     - The fault reruns only the short startup row.
     - CI time, recorded in the design notes

Second review
-------------

Two of its fixes change the architecture: the bias block gains the output ENI, which the
predriver and the core follow in place of EN, and the switch is split into a main of 1 unit and
slices of 2 and 4. These changes have not yet been reviewed again by reviewers outside the
design.

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 34 24

   * - #
     - Failing case
     - Sev
     - Fix
     - Covered by
   * - 1
     - C0, a single MIM, carries the drain DC plus several volts of carrier, beyond the MIM's 5 V.
     - S
     - C0 is three MIMs in series and Q_L is 1.2. With the whole DC on one MIM it peaks at
       4.2 V or less at every corner.
     - burst: tank_mim_stress
   * - 2
     - With a main of 4 units the power codes span under 1 dB, so dead or swapped slices pass.
     - S
     - The main is 1 unit and the slices are 2 and 4, so the low codes are current limited.
     - pa: power_code_00, power_code_01, power_code_10, power_code_stress
   * - 3
     - EN rising with no carrier could park the switch on while VCAS rises.
     - S
     - A disabled buffer holds its input and inverter output at DVDD, so X starts low and rises
       toward its rest point, and S stays low.
     - burst: EN rises at 1420 ns with no carrier; powerup: EN tied to DVDD as it ramps;
       stress rows
   * - 4
     - A 40 ns carrier gap ends before the buffer bias has settled.
     - S
     - The burst keeps a 40 ns gap and adds a 500 ns gap, at whose end the idle current is taken.
     - burst: idle_supply_current, stress rows and mismatch samples
   * - 5
     - A short EN low pulse lets the switch open with a large choke current.
     - S
     - The bias block's enable ENI falls with EN but rises only after VCAS has fallen below about
       0.55 V. A 2 ns EN pulse had given 12.8 V on the drain before the fix.
     - burst: 2 ns EN low pulse at 1150 ns; thick_drain_stress

Third review
------------

The third review looked at the circuit as it stands after the second review, case by case.
Each case was answered with the shortest run that shows it, and the runs are recorded in the
design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 34 24

   * - #
     - Case
     - Sev
     - Fix or outcome
     - Covered by
   * - 1
     - PSET changed while EN is high. A step from 11 to 00 leaves the one-unit main to sink the
       tank current, and a step back switches six units on at an arbitrary drain voltage. No
       testbench moved PSET while transmitting.
     - M
     - Already handled by the circuit, and now covered. Four steps each way at quarter-period
       phases raise the thick drain peak by 0.2 V to 0.5 V over the steady one, to 8.20 V at
       ff_cold, and the thin peak stays at 1.06 V or less. PSET may change at any time.
     - pset: pset_thick_stress, pset_thin_stress at every corner
   * - 2
     - The testbenches assumed 200 pF on DVDD and 1 nF on VPA at the pins, and the macro
       contains neither.
     - M
     - Fixed. The datasheet requires 100 pF on DVDD and 200 pF on VPA, each within 0.3 nH of
       its pin, set by the DVDD ringing against the thin devices' 1.98 V. Every testbench now
       models exactly that minimum.
     - pa, burst, powerup and pset through the shared supply lines; pa rows at every corner
   * - 3
     - VCAS was read to dip to about 0.92 DVDD during conduction at VPA 2.4 V, and to take about
       370 ns (480 ns at the high resistor and capacitor corners) to reach 0.95 DVDD after ENI
       rises.
     - M
     - The dip is confirmed (0.920 to 0.929 DVDD) and already handled, since the switch is
       sized at that VCAS. The ramp is 414 ns at tt and 524 ns at ss_hot, and the datasheet
       states it with what sets it. With the loop in place the output follows VPD instead.
     - pa prints vcas_low_ratio; ramp run recorded in the design notes, not in CI
   * - 4
     - A disabled slice's thick device conducts in reverse when the drain dips below its MID,
       in codes 01, 10 and 00.
     - M
     - Accepted for this revision. It costs 2.9 points of drain efficiency at code 01, 1.7
       points at code 10 and nothing measurable at code 00 (tt, VPA 1.8 V). No row is at risk,
       and the datasheet gives the efficiency at each code with the loss included. A VCAS per
       slice, pulled low while the slice is disabled, would remove it, but it splits the VCAS
       strap of the drawn core and the bias block, so it waits for the next change to the
       slices.
     - pa: power_code_00, power_code_01, power_code_10 include the loss
   * - 5
     - The enable latch and the 1/2/4 split have now been reviewed by reading the netlists and
       testbenches, with no simulation in that review.
     - M
     - No fault found.
     - burst: 2 ns EN low pulse, EN rise with no carrier; pa: power-code rows

Power-control review
--------------------

The plan of the supply-tracking power-control loop (louvra_pctl, with the pins VRAMP and VPD)
was reviewed before design work by a reviewer who had only the specification, the plan, the
limits, the tool notes and the kit's model cards, and who worked by hand arithmetic. The
findings keep the plan's numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 34 24

   * - #
     - Failing case
     - Sev
     - Fix
     - Covered by
   * - 12
     - With a loop gain of one, VRAMP = DVDD asks for VPD = 1.71 V at the slow corners with VPA
       at 1.8 V, so the loop regulates instead of saturating. That costs about 0.45 dB and 3.2
       points on the locked pa rows and puts the loop's stability into every one of them.
     - S
     - VPD = 1.07 VRAMP (VPD/3 against VRAMP/2.8), so VRAMP = DVDD saturates the loop at VPA
       1.8 V at every corner. VPD is then capped at 1.07 DVDD, 2.02 V at ff_cold.
     - pa: every locked row at VRAMP = DVDD, full_power_dropout
   * - 13
     - Three real poles (error amplifier, the gate of a pass device some millimetres wide, VPD
       with the stage's 165 ohm across 1 nF) cannot give 1 MHz of unity gain with 60 degrees of
       margin, and with no carrier the pass device's gm falls some 300 times.
     - S
     - Miller compensation from VPD splits the gate and VPD poles, and the error amplifier's
       bias follows the load current with a floor, so the loop also starts from VRAMP 0 at no
       load.
     - loop: loop_phase_margin (no carrier, code 00, code 11, 200 pF and 1 nF, VPA 1.9 V and
       2.4 V), loop_unity_gain; ramp: ramp from VRAMP 0
   * - 14
     - A 1.9 Mohm divider carries about 0.3 pF of distributed poly, and its tap into the input
       pair puts a pole near 1.3 MHz, 37 degrees of lag at crossover.
     - S
     - Dividers of 300 kohm or more, each with MIM across both legs in the ratio of its
       resistors, so that the tap is flat in frequency. VRAMP input current 10 uA or less.
     - loop: loop_phase_margin; ramp: ramp_settle
   * - 15
     - Nothing discharges VPD when EN falls. A burst restarted 50 us later at VRAMP 0 starts
       with VPD still near 1.56 V, so about 10 dBm comes out as soon as VCAS settles.
     - S
     - A thick NMOS pulls VPD to VSS while EN is low or DVDD is absent, and turns on only after
       the pass device is off.
     - restart: restart_vpd, restart_output; powerup: powerup_vpd

Review of the loop's second cut
-------------------------------

The budgets of the loop's second cut were reviewed by hand arithmetic from the plan and the
first cut's measured figures, before the second cut was designed. The findings keep the
plan's numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 34 24

   * - #
     - Failing case
     - Sev
     - Fix
     - Covered by
   * - 16
     - A keep-alive sink on VPD carries nothing at VRAMP 0, where VPD already meets its
       target of 0 V. PG stays at VPA, so every ramp starts 260 ns to 350 ns late and jumps.
     - S
     - While EN is high a foot current clamps PG from above at the gate voltage of a replica
       of the pass device, and a sink of about 2 uA on VPD takes the pass device's current at
       the clamp. The clamp runs short of headroom at VPA 1.8 V (design notes).
     - line: line_ramp_slope_rise, line_ramp_lag_rise, foot_settle and their rows at VPA
       1.8 V; ramp_rise: ramp_slope_rise, ramp_lag_rise; pa: feedthrough; burst:
       idle_supply_current
   * - 17
     - The pass device cannot sink. At 760 ohm with 1 nF, VPD leaves the falling ramp at 85%
       of its held value, and 32% of the envelope is left when the fall ends.
     - S
     - A pair of its own drives a sink on VPD once VPD is about 15 mV above its target, with
       EN high. It is a separate thick NMOS beside the discharge device, so that the off
       sequence keeps its own timing.
     - line: line_ramp_fall, line_ramp_slope_fall, line_ramp_lag_fall (760 ohm, 1 nF);
       ramp_fall: ramp_fall, ramp_slope_fall, ramp_lag_fall; planted fault
       pctl_sink_tied_off
   * - 18
     - With the Miller capacitor ending on PG, a VPA slope leaves an error of about the slope
       over the loop's bandwidth, 50.6 mV at ss_hot on the first cut against 20 mV.
     - S
     - The Miller capacitor still ends on PG, behind 1.6 kohm. The gate drive's current now
       grows with the error, and the unity gain is 1.2 MHz or more, which holds a 0.2 V step
       in 500 ns to 13.7 mV to 17.6 mV. VPD over VPA at 1 MHz is -5.2 dB (ss_hot) to
       -10.9 dB (ff_cold).
     - line: vpa_step; loop: vpd_vpa_1mhz_db, loop_phase_margin
   * - 19
     - A bias path low-passed well below crossover lags the ramp, and gain that follows the
       load halves at mid-rise, so the unity gain falls to 0.2 MHz to 0.45 MHz there.
     - S
     - The second stage is a balanced pair whose tail follows the replica, with no path from
       PG back to PG through the bias. The reference settles within 100 ns of EN.
     - loop: loop_unity_gain_mid (VRAMP 0.75 V, code 11), also at the crossings; line:
       bias_settle, line_ramp_lag_rise
