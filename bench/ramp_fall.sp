Louvra ramped burst, fall: VPD and the output envelope through a raised-cosine VRAMP down from 1.5 V
.include schematic/louvra.spice

* EN is high and VRAMP at 1.5 V from the operating point on, and the carrier starts at 0; the
* loop takes up the stage's current and VPD is held by 550 ns. VRAMP falls as a 1 us raised
* cosine from 600 ns, and the envelope left is its mean over the last 50 ns. VPD's held value is
* its mean over the 50 ns before the fall. The largest time step is 10 ps, about 110 points a
* carrier cycle (design notes, "Ramp testbenches: halves and time step").
.param fall_start=600n ramp_time=1u stop_time=1.65u max_step=10p
.csparam fall_start={fall_start}
.csparam ramp_time={ramp_time}
.csparam stop_time={stop_time}
.csparam max_step={max_step}

.include bench/ramp_burst.inc

* VRAMP from the host's ramp DAC
BVRAMP VRAMP_SRC 0 V = {vramp}*(time < {fall_start} ? 1 :
+ time < {fall_start + ramp_time} ? 0.5*(1 + cos(pi*(time - {fall_start})/{ramp_time})) : 0)

* EN from host logic, high throughout
VENS EN 0 {vdd}

.control
tran 10p $&stop_time 0 $&max_step
let last = time[length(time) - 1]
if last lt stop_time - 1p
  echo "ramp_fall: transient stopped at $&last s"
  quit 1
end

* peaks over the whole run
let thick_drain_peak_v = vecmax(v(xdut.drain))
* each unit's peak by name, so that a missing node leaves the figure undefined
let peak_xum0 = vecmax(v(xdut.xcore.xum0_mid))
let peak_xua0 = vecmax(v(xdut.xcore.xua0_mid))
let peak_xua1 = vecmax(v(xdut.xcore.xua1_mid))
let peak_xub0 = vecmax(v(xdut.xcore.xub0_mid))
let peak_xub1 = vecmax(v(xdut.xcore.xub1_mid))
let peak_xub2 = vecmax(v(xdut.xcore.xub2_mid))
let peak_xub3 = vecmax(v(xdut.xcore.xub3_mid))
let mids = vector(7)
let mids[0] = peak_xum0
let mids[1] = peak_xua0
let mids[2] = peak_xua1
let mids[3] = peak_xub0
let mids[4] = peak_xub1
let mids[5] = peak_xub2
let mids[6] = peak_xub3
let thin_drain_peak_v = vecmax(mids) + 0*(peak_xum0 + peak_xua0 + peak_xua1 + peak_xub0 + peak_xub1 + peak_xub2 + peak_xub3)
print thick_drain_peak_v thin_drain_peak_v

* waveforms for scripts/ramp_envelope.py on a 10 ps grid, with the timing beside them
echo "fall_start = $&fall_start" > ramp_timing.txt
echo "ramp_time = $&ramp_time" >> ramp_timing.txt
echo "stop_time = $&stop_time" >> ramp_timing.txt
linearize v(rfout) v(vpd) v(vramp)
set wr_singlescale
set wr_vecnames
wrdata ramp_waves.txt v(rfout) v(vpd) v(vramp)
.endc
.end
