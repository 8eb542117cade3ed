* shared lines of the ramped-burst benches: host supplies, carrier, load, the top level and
* the nodes that the benches save

.param f0=915e6
.param vin_peak={sqrt(0.4*pow(10, pin_dbm/10))}
.param vramp=1.5

* host supplies
VDVDD DVDD_SRC 0 {vdd}
.include bench/supplies.inc

* 50 ohm generator, on from the start, and load
VRF EMF 0 SIN(0 {vin_peak} {f0})
RRF EMF RFIN 50
RLOAD RFOUT 0 50

* code 11
VP0 PSET0 0 {vdd}
VP1 PSET1 0 {vdd}

XDUT RFIN EN PSET0 PSET1 VRAMP RFOUT DVDD VPA VPD 0 louvra

.save v(rfout) v(vpd) v(vramp) v(xdut.drain)
.save v(xdut.xcore.xum0_mid) v(xdut.xcore.xua0_mid) v(xdut.xcore.xua1_mid) v(xdut.xcore.xub0_mid)
.save v(xdut.xcore.xub1_mid) v(xdut.xcore.xub2_mid) v(xdut.xcore.xub3_mid)
