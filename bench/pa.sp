Louvra steady-state power, efficiency and harmonics
.include schematic/louvra.spice

.param f0=915e6
.param vin_peak={sqrt(0.4*pow(10, pin_dbm/10))}
.param pset0=1 pset1=1
.param vramp={vdd}
* time a regulating loop gets to settle from its preloaded start
.param regulate_time=100n
.csparam regulate_time={regulate_time}

* host supplies
VDVDD DVDD_SRC 0 {vdd}
* VRAMP, at DVDD for full power
VVRAMP VRAMP_SRC 0 {vramp}
.include bench/supplies.inc

* 50 ohm generator and load
VRF EMF 0 SIN(0 {vin_peak} {f0})
RRF EMF RFIN 50
RLOAD RFOUT 0 50

VEN EN 0 {vdd}
VP0 PSET0 0 {vdd*pset0}
VP1 PSET1 0 {vdd*pset1}

XDUT RFIN EN PSET0 PSET1 VRAMP RFOUT DVDD VPA VPD 0 louvra

* A regulating run takes the preload, sized to the stage's DC input resistance at its code and
* VPD target. Code 11's was read from the pa testbench at tt after 280 ns of settling (commit
* e96eca7): 87 ohm at VPD 0.43 V, 132 ohm at 0.85 V and 158 ohm to 164 ohm from 1.6 V up, where
* 160 ohm is kept. Codes 00, 01 and 10 draw 0.36, 0.80 and 0.94 times its current at VPA 2.4 V.
* (design notes, "CI time: a preload for every regulated run")
.param vpd_set={1.0714*vramp}
.param r11={vpd_set < 0.85 ? 87 + 107*(vpd_set - 0.43) : (vpd_set < 1.6 ? 132 + 37.3*(vpd_set - 0.85) : 160)}
.param code_share={pset0 > 0.5 ? (pset1 > 0.5 ? 1 : 0.80) : (pset1 > 0.5 ? 0.94 : 0.36)}
.param rpre={(vramp > 0.05) && (vpd_set < vpa - 0.1) ? r11/code_share : 0}
.csparam rpre={rpre}
.include bench/preload.inc

* The enable latch is bistable at DC with EN high. EN rises while VCAS is low in use, which
* sets it, so the operating point starts from the set state.
.nodeset v(xdut.xbias.q)={vdd} v(xdut.xbias.qb)=0

* largest time step, 10 ps, with the cycles read on a 1 ps grid (design notes, "CI time: the
* pa and flat testbenches at 10 ps")
.param max_step=10p
.csparam max_step={max_step}

.control
let period = 1/915e6

* A regulating run, the one with a preload, gets time to settle. At VRAMP 0 the loop holds
* VPD near VSS from the start, and with VRAMP at DVDD at VPA 1.8 V it is saturated.
let t2 = 120n + (rpre gt 0)*regulate_time
let t1 = t2 - 16*period
let t0 = t1 - period
tran 1p $&t2 $&t0 $&max_step
if length(time) < 100
  echo "pa: transient did not complete"
  quit 1
end
* Edges and integrals are read on a uniform 1 ps grid. On the simulator's own 10 ps points a
* drive edge near a window end went uncounted.
set raw_plot = $curplot
linearize v(rfout) v(vpa) i(vivpa) v(dvdd) i(vidvdd) v(xdut.drain) v(xdut.vcas) v(vpd) v(vramp) v(xdut.drvm) v(rfin)

* Fourier integrals over the 16 cycles
let w0 = 2*pi*915e6
let vc1 = v(rfout)*cos(w0*time)
let vs1 = v(rfout)*sin(w0*time)
let vc2 = v(rfout)*cos(2*w0*time)
let vs2 = v(rfout)*sin(2*w0*time)
let vc3 = v(rfout)*cos(3*w0*time)
let vs3 = v(rfout)*sin(3*w0*time)
let pvpa = v(vpa)*i(vivpa)
let pdvdd = v(dvdd)*i(vidvdd)
meas tran c1 integ vc1 from=$&t1 to=$&t2
meas tran s1 integ vs1 from=$&t1 to=$&t2
meas tran c2 integ vc2 from=$&t1 to=$&t2
meas tran s2 integ vs2 from=$&t1 to=$&t2
meas tran c3 integ vc3 from=$&t1 to=$&t2
meas tran s3 integ vs3 from=$&t1 to=$&t2
meas tran evpa integ pvpa from=$&t1 to=$&t2
meas tran edvdd integ pdvdd from=$&t1 to=$&t2
meas tran dmin min v(xdut.drain) from=$&t1 to=$&t2
meas tran drain_max_v max v(xdut.drain) from=$&t1 to=$&t2
meas tran vcas_hi max v(xdut.vcas) from=$&t1 to=$&t2
meas tran vcas_lo min v(xdut.vcas) from=$&t1 to=$&t2
meas tran dvdd_avg avg v(dvdd) from=$&t1 to=$&t2
meas tran vpd_v avg v(vpd) from=$&t1 to=$&t2
meas tran vpa_avg avg v(vpa) from=$&t1 to=$&t2
meas tran vramp_v avg v(vramp) from=$&t1 to=$&t2

let window = t2 - t1
let a1 = (c1^2 + s1^2)*(2/window)^2
let a2 = (c2^2 + s2^2)*(2/window)^2
let a3 = (c3^2 + s3^2)*(2/window)^2
let pout = a1/(2*50)
let pvpa_avg = evpa/window
let pdvdd_avg = edvdd/window
let pout_dbm = 10*log10(pout/1m)
let drain_eff_pct = 100*pout/pvpa_avg
let total_eff_pct = 100*pout/(pvpa_avg + pdvdd_avg)
let supply_mw = 1000*(pvpa_avg + pdvdd_avg)
let h2_dbc = 10*log10(a2/a1)
let h3_dbc = 10*log10(a3/a1)
let drain_min_v = dmin
let vcas_ripple_mv = 1000*(vcas_hi - vcas_lo)
let vcas_low_ratio = vcas_lo/dvdd_avg
let dropout_mv = 1000*(vpa_avg - vpd_v)
* VPD against 1.07 VRAMP at the pin, VRAMP floored at 1 mV for the no-ramp case
let tracking_error_pct = 100*(vpd_v/(1.0714*max(vramp_v, 1m)) - 1)

* rising crossings of the main drive against the generator
* Both counts run over 14 cycles whose ends lie half a period from the edges being counted,
* the drive's window shifted by its delay, so a window end never splits a pair.
let thr = 0.5*dvdd_avg
let n = length(time)
let hi_drv = v(xdut.drvm) gt thr
let hi_rf = v(rfin) gt 0
let rise_drv = hi_drv[1,n-1]*(1 - hi_drv[0,n-2])
let rise_rf = hi_rf[1,n-1]*(1 - hi_rf[0,n-2])
let t_edge = time[1,n-1]

* first edges taken from the samples, since a meas from a time misses a crossing in its first step
let trf = vecmin(t_edge + (1 - rise_rf*(t_edge ge t1)))
let tdr = vecmin(t_edge + (1 - rise_drv*(t_edge ge trf)))
let delay = tdr - trf
let rf_lo = trf - period/2
let rf_hi = rf_lo + 14*period
let drv_lo = rf_lo + delay
let drv_hi = rf_hi + delay
let in_rf = (t_edge ge rf_lo)*(t_edge lt rf_hi)
let in_drv = (t_edge ge drv_lo)*(t_edge lt drv_hi)
let edges_drv = floor(mean(rise_drv*in_drv)*(n-1) + 0.5)
let edges_rf = floor(mean(rise_rf*in_rf)*(n-1) + 0.5)
* a first drive edge more than a period late is a missing pulse
let late = delay gt period
let cycle_slips = edges_drv - edges_rf - late

print edges_rf edges_drv pout_dbm drain_eff_pct total_eff_pct supply_mw h2_dbc h3_dbc cycle_slips drain_min_v vcas_ripple_mv vcas_low_ratio
print vpd_v vramp_v dropout_mv tracking_error_pct

* the simulator's own points again, for the model testbench's gate waveform
setplot $raw_plot
.endc
.end
