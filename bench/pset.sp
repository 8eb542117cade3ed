Louvra power code stepped while transmitting
.include schematic/louvra.spice

.param f0=915e6
.param vin_peak={sqrt(0.4*pow(10, pin_dbm/10))}

* host supplies
VDVDD DVDD_SRC 0 {vdd}
* VRAMP at DVDD, full power
VVRAMP VRAMP_SRC 0 {vdd}
.include bench/supplies.inc

* 50 ohm generator and load
VRF EMF 0 SIN(0 {vin_peak} {f0})
RRF EMF RFIN 50
RLOAD RFOUT 0 50

VEN EN 0 {vdd}

* PSET from host logic, 100 ps edges through 200 ohm
* Code 11 to 00 and back every 10 1/8 cycles from 60 ns, so the four steps each way land a
* quarter period apart on the carrier.
.param period={1/f0}
.param gap={10.125*period}
.param t0=60n
VPSET PSETS 0 PWL(0 {vdd} {t0} {vdd} {t0+100p} 0
+ {t0+gap} 0 {t0+gap+100p} {vdd} {t0+2*gap} {vdd} {t0+2*gap+100p} 0
+ {t0+3*gap} 0 {t0+3*gap+100p} {vdd} {t0+4*gap} {vdd} {t0+4*gap+100p} 0
+ {t0+5*gap} 0 {t0+5*gap+100p} {vdd} {t0+6*gap} {vdd} {t0+6*gap+100p} 0
+ {t0+7*gap} 0 {t0+7*gap+100p} {vdd})
RP0 PSETS PSET0 200
RP1 PSETS PSET1 200

XDUT RFIN EN PSET0 PSET1 VRAMP RFOUT DVDD VPA VPD 0 louvra

* latch set, as in the pa testbench
.nodeset v(xdut.xbias.q)={vdd} v(xdut.xbias.qb)=0

* largest time step
.param max_step=5p
.csparam max_step={max_step}

.control
* step times, the same as in VPSET
let period = 1/915e6
let t0 = 60n
let gap = 10.125*period
let tsteady = t0 - 10*period
let tend = t0 + 8*gap
tran 1p $&tend $&tsteady $&max_step
if length(time) < 100
  echo "pset: transient did not complete"
  quit 1
end

* steady code 11 before the first step, then every step
let before = time lt t0
let after = 1 - before
let slot = floor((time - t0)/gap)
* the last sample lands in slot 8, which still belongs to the last step up
let down = after*(1 - slot + 2*floor(slot/2))*(slot lt 8)
let up = after - down
let steady_drain_peak_v = vecmax(v(xdut.drain)*before)
let thick_drain_peak_v = vecmax(v(xdut.drain)*after)
let down_drain_peak_v = vecmax(v(xdut.drain)*down)
let up_drain_peak_v = vecmax(v(xdut.drain)*up)

* each unit's peak by name, so that a missing node leaves the figure undefined
let peak_xum0 = vecmax(v(xdut.xcore.xum0_mid)*after)
let peak_xua0 = vecmax(v(xdut.xcore.xua0_mid)*after)
let peak_xua1 = vecmax(v(xdut.xcore.xua1_mid)*after)
let peak_xub0 = vecmax(v(xdut.xcore.xub0_mid)*after)
let peak_xub1 = vecmax(v(xdut.xcore.xub1_mid)*after)
let peak_xub2 = vecmax(v(xdut.xcore.xub2_mid)*after)
let peak_xub3 = vecmax(v(xdut.xcore.xub3_mid)*after)
let mids = vector(7)
let mids[0] = peak_xum0
let mids[1] = peak_xua0
let mids[2] = peak_xua1
let mids[3] = peak_xub0
let mids[4] = peak_xub1
let mids[5] = peak_xub2
let mids[6] = peak_xub3
let thin_drain_peak_v = vecmax(mids) + 0*(peak_xum0 + peak_xua0 + peak_xua1 + peak_xub0 + peak_xub1 + peak_xub2 + peak_xub3)

print steady_drain_peak_v thick_drain_peak_v down_drain_peak_v up_drain_peak_v thin_drain_peak_v
.endc
.end
