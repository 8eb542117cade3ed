Louvra burst restarted 1 us after EN fell with VRAMP high
.include schematic/louvra.spice

.param f0=915e6
.param vin_peak={sqrt(0.4*pow(10, pin_dbm/10))}

* EN falls, VRAMP follows it down, EN rises again 1 us after it fell
.param disable_time=150n vramp_fall=250n enable_time=1150n
.csparam disable_time={disable_time}
.csparam enable_time={enable_time}

* host supplies
VDVDD DVDD_SRC 0 {vdd}
VVRAMP VRAMP_SRC 0 PWL(0 {vdd} {vramp_fall} {vdd} {vramp_fall + 100n} 0)
.include bench/supplies.inc

* 50 ohm generator, on throughout, and load
VRF EMF 0 SIN(0 {vin_peak} {f0})
RRF EMF RFIN 50
RLOAD RFOUT 0 50

* EN from host logic, 100 ps edges through 200 ohm
VENS ENS 0 PWL(0 {vdd} {disable_time} {vdd} {disable_time + 100p} 0 {enable_time} 0 {enable_time + 100p} {vdd})
REN ENS EN 200
VP0 PSET0 0 {vdd}
VP1 PSET1 0 {vdd}

XDUT RFIN EN PSET0 PSET1 VRAMP RFOUT DVDD VPA VPD 0 louvra

* EN is high at the operating point, so the enable latch starts set as in the pa testbench
.nodeset v(xdut.xbias.q)={vdd} v(xdut.xbias.qb)=0

.save v(rfout) v(vpd) v(dvdd) v(xdut.vcas)

* largest time step, 20 ps since one run at tt gave the same figures as 5 ps
* (design notes, "Regulated runs shortened")
.param max_step=20p
.csparam max_step={max_step}

.control
let period = 1/915e6

* VCAS is settled 540 ns after EN rises at every corner, then 16 cycles are taken
let t1 = enable_time + 540n
let t2 = t1 + 16*period
let last = 0
tran 10p $&t2 0 $&max_step
let const.last = time[length(time) - 1]
if const.last lt t2 - 1p
  echo "restart: transient stopped at $&const.last s"
  quit 1
end

* A discharged VPD can ring a little below VSS, so its magnitude is taken.
meas tran vpd_disable find v(vpd) at=$&disable_time
meas tran vpd_enable find v(vpd) at=$&enable_time
let vpd_at_disable_v = vpd_disable
let vpd_at_enable_v = abs(vpd_enable)

* fundamental over the 16 cycles
let w0 = 2*pi*915e6
let vc1 = v(rfout)*cos(w0*time)
let vs1 = v(rfout)*sin(w0*time)
meas tran c1 integ vc1 from=$&t1 to=$&t2
meas tran s1 integ vs1 from=$&t1 to=$&t2
meas tran vcas_mean avg v(xdut.vcas) from=$&t1 to=$&t2
meas tran dvdd_mean avg v(dvdd) from=$&t1 to=$&t2
let a1 = (c1^2 + s1^2)*(2/(t2 - t1))^2
let pout_dbm = 10*log10(a1/(2*50)/1m)
let vcas_ratio = vcas_mean/dvdd_mean

print vpd_at_disable_v vpd_at_enable_v pout_dbm vcas_ratio
.endc
.end
