Louvra power-up with EN tied to DVDD
.include schematic/louvra.spice

.param f0=915e6
.param vin_peak={sqrt(0.4*pow(10, pin_dbm/10))}

* VPA is up from the start, DVDD absent until 100 ns, then it ramps in 50 ns with EN tied to it
VDVDD DVDD_SRC 0 PWL(0 0 100n 0 150n {vdd})
* VRAMP tied to DVDD, full power
VVRAMP VRAMP_SRC DVDD_SRC 0
.include bench/supplies.inc

.csparam vdd_level={vdd}

* No carrier until 900 ns, once the loop has brought VPD up from VSS (about 5 V/us, the
* gate driver's current into the Miller capacitor), so the stage then runs at its regulated VPD.
VENV ENV 0 PWL(0 0 900n 0 901n 1)
BRF EMF 0 V = {vin_peak}*v(env)*sin(2*pi*f0*time)
RRF EMF RFIN 50
RLOAD RFOUT 0 50

REN DVDD EN 200
RP0 DVDD PSET0 200
RP1 DVDD PSET1 200

XDUT RFIN EN PSET0 PSET1 VRAMP RFOUT DVDD VPA VPD 0 louvra

* largest time step, 10 ps since one run at tt gave the same figures as 5 ps
* (design notes, "Regulated runs shortened")
.param max_step=10p
.csparam max_step={max_step}

.control
tran 10p 1000n 0 $&max_step
if length(time) < 100
  echo "powerup: transient did not complete"
  quit 1
end
let powerup_thick_peak_v = vecmax(v(xdut.drain))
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
let powerup_thin_peak_v = vecmax(mids) + 0*(peak_xum0 + peak_xua0 + peak_xua1 + peak_xub0 + peak_xub1 + peak_xub2 + peak_xub3)
let ivpa = i(vivpa)
meas tran idle_a avg ivpa from=880n to=900n
let powerup_idle_vpa_ua = idle_a*1e6
* VPD's distance from VSS, so that a node a few picovolts below it is no negative figure
let vpd_abs = abs(v(vpd))
meas tran vpd_absent_peak_v max vpd_abs from=0 to=100n
* The loop's bias reference, by its PMOS diode's gate voltage from DVDD, from DVDD entering
* its range (1.71 V, or 2% below a lower corner's level) until it stays within 2 mV, about 5%
* of the reference current, of its value just before the carrier.
let pf_vgs = v(dvdd) - v(xdut.xpctl.xl.pf)
meas tran pf_final find pf_vgs at=880n
let pf_off = abs(pf_vgs - pf_final)
let range_low = min(1.71, 0.98*vdd_level)
meas tran dvdd_in_range when v(dvdd)=$&range_low rise=1
meas tran pf_last when pf_off=2m fall=LAST from=0 to=880n
let bias_start_ns = (pf_last - dvdd_in_range)*1e9

* VPD when the carrier arrives, against the loop's target
meas tran vpd_at_carrier_v find v(vpd) at=900n
meas tran vramp_at_carrier find v(vramp) at=900n
let vpd_ready_pct = 100*(vpd_at_carrier_v/(1.0714*vramp_at_carrier) - 1)
print powerup_thick_peak_v powerup_thin_peak_v powerup_idle_vpa_ua vpd_absent_peak_v vpd_at_carrier_v vpd_ready_pct
print bias_start_ns
.endc
.end
