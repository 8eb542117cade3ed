Louvra ramped burst: VPD and the output envelope through a raised-cosine VRAMP
.include schematic/louvra.spice

.param f0=915e6
.param vin_peak={sqrt(0.4*pow(10, pin_dbm/10))}
.param vramp=1.5

* burst timing
* VPD's held value is its mean over the 50 ns before VPA steps. Settling is judged from
* 500 ns after the rise up to the step, and the VPA step from there until the fall starts,
* so neither window sees the other's disturbance.
.param rise_start=500n ramp_time=1u step_start=2.15u step_time=500n fall_start=2.7u stop_time=3.75u
.csparam rise_start={rise_start}
.csparam ramp_time={ramp_time}
.csparam step_start={step_start}
.csparam step_time={step_time}
.csparam fall_start={fall_start}
.csparam stop_time={stop_time}

* host supplies, the VPA step written into the host source from the control block
VDVDD DVDD_SRC 0 {vdd}
.include bench/supplies.inc

* VRAMP from the host's ramp DAC, raised cosine up to {vramp}, held, and down again
BVRAMP VRAMP_SRC 0 V = {vramp}*(time < {rise_start} ? 0 :
+ time < {rise_start + ramp_time} ? 0.5*(1 - cos(pi*(time - {rise_start})/{ramp_time})) :
+ time < {fall_start} ? 1 :
+ time < {fall_start + ramp_time} ? 0.5*(1 + cos(pi*(time - {fall_start})/{ramp_time})) : 0)

* 50 ohm generator, on from the start, and load
VRF EMF 0 SIN(0 {vin_peak} {f0})
RRF EMF RFIN 50
RLOAD RFOUT 0 50

* EN from host logic, 100 ps edges through 200 ohm, up at 20 ns with VRAMP at 0
VENS ENS 0 PWL(0 0 20n 0 20.1n {vdd})
REN ENS EN 200
VP0 PSET0 0 {vdd}
VP1 PSET1 0 {vdd}

XDUT RFIN EN PSET0 PSET1 VRAMP RFOUT DVDD VPA VPD 0 louvra

.save v(rfout) v(vpd) v(vramp) v(vpa) v(xdut.drain)
.save v(xdut.xcore.xum0_mid) v(xdut.xcore.xua0_mid) v(xdut.xcore.xua1_mid) v(xdut.xcore.xub0_mid)
.save v(xdut.xcore.xub1_mid) v(xdut.xcore.xub2_mid) v(xdut.xcore.xub3_mid)

.control
* VPA steps down by 0.2 V during the hold. The host's source comes from supplies.inc at
* {vpa}, so the step is written into it here.
let vpa_high = @vvpa[dc]
let vpa_low = vpa_high - 0.2
let step_end = step_start + step_time
alter @vvpa[pwl] = [ 0 $&vpa_high $&step_start $&vpa_high $&step_end $&vpa_low ]

let last = 0
tran 10p $&stop_time 0 5p
let const.last = time[length(time) - 1]
if const.last lt stop_time - 1p
  echo "ramp: transient stopped at $&const.last s"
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
echo "rise_start = $&rise_start" > ramp_timing.txt
echo "ramp_time = $&ramp_time" >> ramp_timing.txt
echo "step_start = $&step_start" >> ramp_timing.txt
echo "step_time = $&step_time" >> ramp_timing.txt
echo "fall_start = $&fall_start" >> ramp_timing.txt
echo "stop_time = $&stop_time" >> ramp_timing.txt
echo "vpa_high = $&vpa_high" >> ramp_timing.txt
echo "vpa_low = $&vpa_low" >> ramp_timing.txt
linearize v(rfout) v(vpd) v(vramp) v(vpa)
set wr_singlescale
set wr_vecnames
wrdata ramp_waves.txt v(rfout) v(vpd) v(vramp) v(vpa)
.endc
.end
