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
* settles, off again from 1400 ns while EN is low, back at 1700 ns
VENV ENV 0 PWL(0 1 400n 1 401n 0 440n 0 441n 1 520n 1 521n 0 1020n 0 1021n 1
+ 1400n 1 1401n 0 1700n 0 1701n 1)
BRF EMF 0 V = {vin_peak}*v(env)*sin(2*pi*f0*time)
RRF EMF RFIN 50
RLOAD RFOUT 0 50

* EN from host logic, 100 ps edges through 200 ohm
* rises at 20 ns with the carrier on, a 2 ns low pulse at 1150.3 ns, falls at 1300.7 ns,
* rises at 1420 ns with no carrier
VENS ENS 0 PWL(0 0 20n 0 20.1n {vdd} 1150.3n {vdd} 1150.4n 0 1152.3n 0 1152.4n {vdd}
+ 1300.7n {vdd} 1300.8n 0 1420n 0 1420.1n {vdd})
REN ENS EN 200
VP0 PSET0 0 {vdd}
VP1 PSET1 0 {vdd}

XDUT RFIN EN PSET0 PSET1 VRAMP RFOUT DVDD VPA VPD 0 louvra

.control
tran 10p 1800n 0 5p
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

* VPA current at the end of the long gap and with EN low
let ivpa = i(vivpa)
meas tran idle_a avg ivpa from=1000n to=1020n
meas tran off_a avg ivpa from=1380n to=1400n
let idle_vpa_ua = idle_a*1e6
let off_vpa_ua = off_a*1e6

print thick_drain_peak_v thin_drain_peak_v c0_mim_peak_v idle_vpa_ua off_vpa_ua
.endc
.end
