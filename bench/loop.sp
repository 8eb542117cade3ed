Louvra power-control loop gain and closed-loop response

* Stage loads are the class E stage's DC input resistance VPD^2/P_DC, read from the pa
* testbench at the four corners with VPA at 1.8 V and 2.4 V, on the design of commit 74b0546
* (signoff sim signoff/louvra.toml pa --corner tt,ss_hot,ss_cold,ff_cold --at pset0=0,1
* --at pset1=0,1 --samples 0). Code 11 spans 154 ohm (ff_cold, 1.8 V) to 174 ohm
* (ss_cold, 2.4 V) and code 00 spans 304 ohm (ff_cold, 1.8 V) to 754 ohm (ss_hot, 2.4 V),
* so the cases use 150 ohm and 180 ohm, 300 ohm and 760 ohm, and the divider alone.

VDVDD DVDD 0 {vdd}
VVPA VPA 0 2.4 ac 0
VEN EN 0 {vdd}

* VRAMP from the host, a DVDD-domain source behind 1 kohm
VVRAMP VRAMP_SRC 0 1.5 ac 0
RVRAMP VRAMP_SRC VRAMP 1k

* loop opened between the VPD divider tap and the error amplifier's input
XPCTL VRAMP EN VPD VPA DVDD 0 TAP AMP louvra_pctl_open
VINJ AMP TAP dc 0 ac 0
IINJ 0 TAP dc 0 ac 0

* stage load and VPD decoupling behind the pin's lead inductance
RLOAD VPD 0 1e12
LVPDP VPD VPD_DEC 0.3n
CVPD VPD_DEC 0 200p

* closed-loop copy
* The opened loop must rest where the cell itself rests, which the operating point compares.
RVRAMPREF VRAMP_SRC VRAMPREF 1k
XREF VRAMPREF EN VPDREF VPA DVDD 0 louvra_pctl
RLOADREF VPDREF 0 1e12
LVPDPREF VPDREF VPD_DECREF 0.3n
CVPDREF VPD_DECREF 0 200p

* With no carrier the cell's operating point rests on nanoamp currents, and at the default gmin
* ngspice can stop short of it and fall back to a transient operating point.
* Every operating point here ended in gmin stepping anyway, so noopiter goes there at once
* (design notes, "CI time: the loop testbench's operating points").
.options gmin=1e-15 itl1=1000 noopiter

.control
save v(vpd) v(vramp) v(vpa) v(tap) v(amp) i(vinj) v(vpdref)
setplot const
let margin_worst = 1000
let unity_worst = 1e12
let midramp_worst = 1e12
let failed = 0
set margin_case = none
set unity_case = none
set midramp_case = none

* Every case runs at VRAMP 1.5 V, halfway up a ramp (VRAMP 0.75 V) and at the foot of a ramp
* (VRAMP 0.4 V), where the divider alone gives the pass device the least current. The unity-gain
* figures are taken at code 11, at 1.5 V and at 0.75 V, since the foot carries less by design.
foreach level 1 2 3
  if $level = 1
    alter vvramp dc = 1.5
    set level_name = vramp1v5
  end
  if $level = 2
    alter vvramp dc = 0.75
    set level_name = vramp0v75
  end
  if $level = 3
    alter vvramp dc = 0.4
    set level_name = vramp0v4
  end
  foreach load 1 2 3 4 5
    if $load = 1
      alter rload = 1e12
      alter rloadref = 1e12
      set load_name = open
    end
    if $load = 2
      alter rload = 760
      alter rloadref = 760
      set load_name = ohm760
    end
    if $load = 3
      alter rload = 300
      alter rloadref = 300
      set load_name = ohm300
    end
    if $load = 4
      alter rload = 180
      alter rloadref = 180
      set load_name = ohm180
    end
    if $load = 5
      alter rload = 150
      alter rloadref = 150
      set load_name = ohm150
    end
    foreach decoupling 1 2
      if $decoupling = 1
        alter cvpd = 200p
        alter cvpdref = 200p
        set decoupling_name = pf200
      else
        alter cvpd = 1n
        alter cvpdref = 1n
        set decoupling_name = nf1
      end
      foreach supply 1 2
        if $supply = 1
          alter vvpa dc = 1.9
          set supply_name = vpa1v9
        else
          alter vvpa dc = 2.4
          set supply_name = vpa2v4
        end
        set case = {$level_name}_{$load_name}_{$decoupling_name}_{$supply_name}

        * the loop must regulate, with VPD at 1.07 VRAMP
        op
        let tracking = abs(v(vpd) / (v(vramp) * 3 / 2.8) - 1)
        let rest = abs(v(vpd) - v(vpdref))

        * voltage injection
        alter @vinj[acmag] = 1
        alter @iinj[acmag] = 0
        ac dec 20 1m 1g
        let tv = -v(tap) / v(amp)

        * current injection
        alter @vinj[acmag] = 0
        alter @iinj[acmag] = 1
        ac dec 20 1m 1g
        let return = -i(vinj)
        let ti = (1 - return) / return

        let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
        let loop_mag = mag(loop)
        let loop_phase = 180 / pi * cph(loop)
        let dc_gain = loop_mag[0]
        let dc_phase = loop_phase[0]
        if $load = 5 and $level = 1 and $decoupling = 1 and $supply = 2
          wrdata loop_gain.txt loop_mag loop_phase
        end

        * A failed meas keeps the value it had, so each one starts from a value it cannot return.
        let f_first = -1
        let f_last = -1
        let phase_first = -1000
        let phase_last = -1000
        meas ac f_first when loop_mag=1 fall=1
        meas ac phase_first find loop_phase when loop_mag=1 fall=1
        meas ac f_last when loop_mag=1 fall=last
        meas ac phase_last find loop_phase when loop_mag=1 fall=last

        * Each check is stated so that it holds, because ngspice takes an if that it cannot
        * evaluate as false, and a case is valid only when every one of them has held.
        setplot const
        let case_valid = 0
        let regulates = 0
        let rests = 0
        let crosses = 0
        let negative = 0
        if op1.tracking <= 0.03
          let regulates = 1
        else
          echo "error: $case does not regulate"
        end
        if op1.rest <= 1m
          let rests = 1
        else
          echo "error: the opened loop of $case rests away from the closed one"
        end
        if ac2.dc_gain > 1 and ac2.f_first >= 0 and ac2.f_last >= 0 and ac2.phase_first >= -999 and ac2.phase_last >= -999
          let crosses = 1
        else
          echo "error: the loop gain of $case does not cross unity"
        end
        if abs(ac2.dc_phase) <= 30
          let negative = 1
        else
          echo "error: $case is not negative feedback at low frequency"
        end
        if regulates + rests + crosses + negative eq 4
          let case_valid = 1
        end
        if case_valid > 0
          let case_margin = 180 + min(ac2.phase_first, ac2.phase_last)
          let case_unity = ac2.f_first / 1e6
          set margin_name = margin_{$case}_deg
          set unity_name = unity_{$case}_mhz
          echo "$margin_name = $&case_margin"
          echo "$unity_name = $&case_unity"
          if case_margin < margin_worst
            let margin_worst = case_margin
            set margin_case = $case
          end
          if $load > 3 and $level = 1
            if case_unity < unity_worst
              let unity_worst = case_unity
              set unity_case = $case
            end
          end
          if $load > 3 and $level = 2
            if case_unity < midramp_worst
              let midramp_worst = case_unity
              set midramp_case = $case
            end
          end
        else
          let failed = failed + 1
        end
        destroy all
      end
    end
  end
end

* worst cases, left undefined when any case could not be read
if failed > 0
  echo "error: $&failed cases without a readable loop gain"
else
  echo "phase_margin_deg = $&margin_worst"
  echo "unity_gain_mhz = $&unity_worst"
  echo "unity_midramp_mhz = $&midramp_worst"
  echo "worst margin at $margin_case, lowest code 11 unity gain at $unity_case and $midramp_case"
end

* closed-loop response from the VRAMP pin, code 11 at 150 ohm, 200 pF, VPA 2.4 V
alter vvramp dc = 1.5
alter rload = 150
alter rloadref = 150
alter cvpd = 200p
alter cvpdref = 200p
alter vvpa dc = 2.4
alter @vinj[acmag] = 0
alter @iinj[acmag] = 0
alter @vvramp[acmag] = 1
ac dec 20 1k 1g
let closed_loop = v(vpd) / v(vramp)
wrdata closed_loop.txt closed_loop

* VPD against VPA in the same case
alter @vvramp[acmag] = 0
alter @vvpa[acmag] = 1
ac lin 1 1meg 1meg
let vpd_vpa = v(vpd) / v(vpa)
let vpd_vpa_1mhz_db = 20*log10(mag(vpd_vpa))
print vpd_vpa_1mhz_db
.endc
.end
