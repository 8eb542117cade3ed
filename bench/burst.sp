Louvra burst: drain stress and supply current through every state change
.include schematic/louvra.spice

.param f0=915e6
.param vin_peak={sqrt(0.4*pow(10, pin_dbm/10))}

* host supplies
VDVDD DVDD_SRC 0 {vdd}
* VRAMP at DVDD, full power
VVRAMP VRAMP_SRC 0 {vdd}
.include bench/supplies.inc

* carrier envelope, edges of 1 ns
* on until 400 ns, a 40 ns gap, a long gap from 520 ns to 1020 ns so that the buffer bias
* settles, off again from 1700 ns while EN is low, back at 2000 ns
VENV ENV 0 PWL(0 1 400n 1 401n 0 440n 0 441n 1 520n 1 521n 0 1020n 0 1021n 1
+ 1700n 1 1701n 0 2000n 0 2001n 1)
BRF EMF 0 V = {vin_peak}*v(env)*sin(2*pi*f0*time)
RRF EMF RFIN 50
RLOAD RFOUT 0 50

* EN from host logic, 100 ps edges through 200 ohm
* rises at 20 ns with the carrier on, a 2 ns low pulse at 1150.3 ns, falls at 1300.7 ns,
* rises at 1720 ns with no carrier
VENS ENS 0 PWL(0 0 20n 0 20.1n {vdd} 1150.3n {vdd} 1150.4n 0 1152.3n 0 1152.4n {vdd}
+ 1300.7n {vdd} 1300.8n 0 1720n 0 1720.1n {vdd})
REN ENS EN 200
VP0 PSET0 0 {vdd}
VP1 PSET1 0 {vdd}

XDUT RFIN EN PSET0 PSET1 VRAMP RFOUT DVDD VPA VPD 0 louvra

* largest time step, 20 ps since one run at tt gave the same figures as 5 ps
* (design notes, "Regulated runs shortened")
.param max_step=20p
.csparam max_step={max_step}

.control
tran 10p 2100n 0 $&max_step
if length(time) < 100
  echo "burst: transient did not complete"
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

* C0 with the whole VPD on one of its three MIMs, the worst split of the DC
let c0_swing = abs(v(xdut.drain) - v(xdut.xnet.ser) - v(vpd))
let c0_mim_peak_v = vecmax(v(vpd)) + vecmax(c0_swing)/3

* VPA current at the end of the long gap, and with EN low over the 20 ns before the carrier
* stops at 1700 ns. The discharge's currents (the Miller capacitor and the pass gate charging
* to VPA) take some 300 ns to die away after VPD is below 50 mV, so the window sits at the end
* of the EN-low stretch, and VPD must have discharged below 50 mV before it starts.
let ivpa = i(vivpa)
meas tran idle_a avg ivpa from=1000n to=1020n
* a failed measure keeps the placeholder, which fails the check
let discharged = 1
meas tran discharged when v(vpd)=0.05 fall=1 td=1300.7n
if discharged gt 1660n
  echo "burst: VPD is still above 50 mV at 1660 ns"
  quit 1
end
meas tran off_a avg ivpa from=1660n to=1680n
meas tran discharge_c integ ivpa from=1300.7n to=$&discharged
let idle_vpa_ua = idle_a*1e6
let off_vpa_ua = off_a*1e6
let discharge_ns = (discharged - 1300.7n)*1e9
let discharge_vpa_nc = discharge_c*1e9

* VPD when EN falls, against the loop's target
meas tran vpd_at_en_fall_v find v(vpd) at=1300.7n
meas tran vramp_at_en_fall find v(vramp) at=1300.7n
let vpd_ready_pct = 100*(vpd_at_en_fall_v/(1.0714*vramp_at_en_fall) - 1)

print thick_drain_peak_v thin_drain_peak_v c0_mim_peak_v idle_vpa_ua off_vpa_ua discharge_ns discharge_vpa_nc
print vpd_at_en_fall_v vpd_ready_pct
.endc
.end
