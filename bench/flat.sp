Louvra output power at VRAMP 1.5 V over the cell's range
.include schematic/louvra.spice

.param f0=915e6
.param vin_peak={sqrt(0.4*pow(10, pin_dbm/10))}
.param vramp=1.5

* host supplies, VPA set from the control block
VDVDD DVDD_SRC 0 {vdd}
VVRAMP VRAMP_SRC 0 {vramp}
.include bench/supplies.inc

* 50 ohm generator and load
VRF EMF 0 SIN(0 {vin_peak} {f0})
RRF EMF RFIN 50
RLOAD RFOUT 0 50

VEN EN 0 {vdd}
VP0 PSET0 0 {vdd}
VP1 PSET1 0 {vdd}

XDUT RFIN EN PSET0 PSET1 VRAMP RFOUT DVDD VPA VPD 0 louvra

.param rpre=160
.include bench/preload.inc

* EN is high from the start, so the enable latch starts set as in the pa testbench
.nodeset v(xdut.xbias.q)={vdd} v(xdut.xbias.qb)=0

.param settle_time=220n
.csparam settle_time={settle_time}

.save v(rfout) v(vpd) v(vpa)

* largest time step, 10 ps, with the cycles read on a 1 ps grid as in the pa testbench
.param max_step=10p
.csparam max_step={max_step}

.control
let period = 1/915e6

* Each transient starts from the loop's no-load operating point, and the 16 cycles are
* taken once the loop has settled on the stage's load.
let settle = settle_time
let t1 = settle
let t2 = t1 + 16*period
let t0 = t1 - period

let pout_each = vector(3)
let vpd_each = vector(3)
let vpa_each = vector(3)
let completed = vector(3)
let index = 0
let last = 0

foreach supply 1.8 2.1 2.4
  alter vvpa dc = $supply
  * A transient that stops before t0 leaves an empty plot, so the end time is kept in const.
  let const.last = 0
  tran 1p $&t2 $&t0 $&max_step
  let const.last = time[length(time) - 1]
  if const.last ge t2 - 1p
    linearize v(rfout) v(vpd) v(vpa)
    let w0 = 2*pi*915e6
    let vc1 = v(rfout)*cos(w0*time)
    let vs1 = v(rfout)*sin(w0*time)
    meas tran c1 integ vc1 from=$&t1 to=$&t2
    meas tran s1 integ vs1 from=$&t1 to=$&t2
    meas tran vpd_mean avg v(vpd) from=$&t1 to=$&t2
    meas tran vpa_mean avg v(vpa) from=$&t1 to=$&t2
    let a1 = (c1^2 + s1^2)*(2/(t2 - t1))^2
    let const.pout_each[index] = 10*log10(a1/(2*50)/1m)
    let const.vpd_each[index] = vpd_mean
    let const.vpa_each[index] = vpa_mean
    let const.completed[index] = 1 + 0*(a1 + vpd_mean + vpa_mean)
  else
    echo "flat: transient at VPA $supply V stopped at $&const.last s"
  end
  let const.index = index + 1
end
setplot const

if vecmin(completed) lt 1
  echo "flat: a transient did not complete"
  quit 1
end

let pout_1v8_dbm = pout_each[0]
let pout_2v1_dbm = pout_each[1]
let pout_2v4_dbm = pout_each[2]
let vpd_1v8_v = vpd_each[0]
let vpd_2v1_v = vpd_each[1]
let vpd_2v4_v = vpd_each[2]
let vpa_1v8_v = vpa_each[0]
let vpa_2v1_v = vpa_each[1]
let vpa_2v4_v = vpa_each[2]
let pout_spread_db = vecmax(pout_each) - vecmin(pout_each)
let pout_min_dbm = vecmin(pout_each)

print pout_1v8_dbm pout_2v1_dbm pout_2v4_dbm pout_spread_db pout_min_dbm
print vpa_1v8_v vpa_2v1_v vpa_2v4_v vpd_1v8_v vpd_2v1_v vpd_2v4_v
.endc
.end
