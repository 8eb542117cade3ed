Louvra power-control loop alone: ramp with 1 nF, VPA step and enable with VRAMP high

* The cell drives the class E stage's DC resistance and the VPD decoupling behind the pin's lead
* inductance. Three transients run one after another, each writing its waveforms for
* scripts/line_shape.py:
* - ramp: EN rises at 20 ns with VRAMP at 0, a 1 us raised cosine to 1.5 V from 500 ns, a hold,
*   and the same fall from 2.5 us, into 760 ohm (code 00) with 1 nF
* - step: from the operating point at VRAMP 1.5 V, VPA falls from its level by 0.2 V in 500 ns,
*   into 150 ohm (code 11) with 200 pF
* - enable: EN rises at 20 ns with VRAMP already at 1.5 V, 150 ohm with 200 pF
.param rise_start=500n ramp_time=1u fall_start=2.5u ramp_stop=3.8u
.param step_start=200n step_time=500n step_stop=1.2u enable_time=20n enable_stop=2u
.csparam rise_start={rise_start}
.csparam ramp_time={ramp_time}
.csparam fall_start={fall_start}
.csparam ramp_stop={ramp_stop}
.csparam step_start={step_start}
.csparam step_time={step_time}
.csparam step_stop={step_stop}
.csparam enable_time={enable_time}
.csparam enable_stop={enable_stop}

* host supplies, source resistance and bond wire to the least decoupling at the pins
VDVDD DVDD_SRC 0 {vdd}
RDVDD DVDD_SRC DVDD_BUS 0.5
LDVDD DVDD_BUS DVDD_DEC 1n
CDVDD DVDD_DEC 0 100p
LDVDDP DVDD_DEC DVDD 0.3n
VVPA VPA_SRC 0 {vpa}
RVPA VPA_SRC VPA_BUS 0.3
LVPA VPA_BUS VPA_DEC 1n
CVPA VPA_DEC 0 200p
LVPAP VPA_DEC VPA 0.3n

* VRAMP from the host's DAC behind 1 kohm: the raised-cosine burst while MODE is 0, 1.5 V at 1
VMODE MODE 0 0
BVRAMP VRAMP_SRC 0 V = 1.5*(v(MODE) > 0.5 ? 1 : time < {rise_start} ? 0 :
+ time < {rise_start + ramp_time} ? 0.5*(1 - cos(pi*(time - {rise_start})/{ramp_time})) :
+ time < {fall_start} ? 1 :
+ time < {fall_start + ramp_time} ? 0.5*(1 + cos(pi*(time - {fall_start})/{ramp_time})) : 0)
RVRAMP VRAMP_SRC VRAMP 1k

* EN from host logic, 100 ps edges through 200 ohm
VENS ENS 0 PWL(0 0 {enable_time} 0 {enable_time + 100p} {vdd})
REN ENS EN 200

XDUT VRAMP EN VPD VPA DVDD 0 louvra_pctl

* stage load and VPD decoupling behind the pin's lead inductance
RLOAD VPD 0 760
LVPDP VPD VPD_DEC 0.3n
CVPD VPD_DEC 0 1n

* With no carrier the cell's operating point rests on nanoamp currents, and at the default gmin
* ngspice can stop short of it and fall back to a transient operating point.
.options gmin=1e-15 itl1=1000

.save v(vpd) v(vramp) v(vpa) v(en) v(xdut.xl.pg) v(xdut.xl.pf)

.control
set wr_singlescale
set wr_vecnames
let vdd_level = @vdvdd[dc]
let vpa_high = @vvpa[dc]
let vpa_low = vpa_high - 0.2
let step_end = step_start + step_time

* ramp
tran 1n $&ramp_stop 0 1n
let last = time[length(time) - 1]
if last lt ramp_stop - 1p
  echo "line: the ramp transient stopped at $&last s"
  quit 1
end
linearize v(vpd) v(vramp) v(xdut.xl.pg) v(xdut.xl.pf)
wrdata line_ramp.txt v(vpd) v(vramp) v(xdut.xl.pg) v(xdut.xl.pf)

* step, from the regulated operating point
alter vmode dc = 1
alter @vens[pwl] = [ 0 $&vdd_level 1u $&vdd_level ]
alter @vvpa[pwl] = [ 0 $&vpa_high $&step_start $&vpa_high $&step_end $&vpa_low ]
alter rload = 150
alter cvpd = 200p
setplot const
tran 1n $&step_stop 0 1n
let last = time[length(time) - 1]
if last lt step_stop - 1p
  echo "line: the step transient stopped at $&last s"
  quit 1
end
linearize v(vpd) v(vpa)
wrdata line_step.txt v(vpd) v(vpa)

* enable with VRAMP high
setplot const
let enable_edge = enable_time + 100p
alter @vens[pwl] = [ 0 0 $&enable_time 0 $&enable_edge $&vdd_level ]
alter @vvpa[pwl] = [ 0 $&vpa_high 1u $&vpa_high ]
tran 1n $&enable_stop 0 1n
let last = time[length(time) - 1]
if last lt enable_stop - 1p
  echo "line: the enable transient stopped at $&last s"
  quit 1
end
linearize v(vpd) v(en)
wrdata line_enable.txt v(vpd) v(en)

* timing for the script
setplot const
echo "rise_start = $&rise_start" > line_timing.txt
echo "ramp_time = $&ramp_time" >> line_timing.txt
echo "fall_start = $&fall_start" >> line_timing.txt
echo "ramp_stop = $&ramp_stop" >> line_timing.txt
echo "step_start = $&step_start" >> line_timing.txt
echo "step_time = $&step_time" >> line_timing.txt
echo "step_stop = $&step_stop" >> line_timing.txt
echo "enable_time = $&enable_time" >> line_timing.txt
echo "enable_stop = $&enable_stop" >> line_timing.txt
.endc
.end
