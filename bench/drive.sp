Louvra power-control gate drive: pass-gate current for 100 mV of error at VPD
* louvra_pctl alone at VRAMP 1.5 V. The loop first regulates into the load; then the pass gate
* PG is held at its regulated voltage, VPD is forced 100 mV above and below its regulated value,
* and the current that the gate driver pushes into the held gate is read. The loads are code 11
* (150 ohm) and code 00 (760 ohm), the stage's DC resistance; the lower current of the two is
* printed for each direction.

VDVDD DVDD 0 {vdd}
VVPA VPA 0 {vpa}
VEN EN 0 {vdd}
VVRAMP VRAMP_SRC 0 1.5
RVRAMP VRAMP_SRC VRAMP 1k

XDUT VRAMP EN VPD VPA DVDD 0 louvra_pctl
RLOAD VPD 0 150

* the hold on PG and the force on VPD, each behind a resistance that is open while the loop
* regulates and 1 mohm once the regulated values are written into the sources
VHOLD PG_HOLD 0 0
RHOLD xdut.xl.pg PG_HOLD 1e15
VFORCE VPD_FORCE 0 0
RFORCE VPD VPD_FORCE 1e15

* With no carrier the cell's operating point rests on nanoamp currents, and at the default gmin
* ngspice can stop short of it and fall back to a transient operating point.
.options gmin=1e-15 itl1=1000

.control
* A failed operating point leaves no new vectors, so each figure is first set in the const plot
* to a value that fails its check, and only a completed operating point replaces it.
let vpa_level = @vvpa[dc]
set up_least = 1e9
set down_least = 1e9
foreach load 150 760
  alter rload = $load
  alter rhold = 1e15
  alter rforce = 1e15
  setplot const
  let error = 1e9
  let gate = -1
  op
  let regulated = v(vpd)
  let error = regulated/(1.0714*v(vramp)) - 1
  let gate = v(xdut.xl.pg)
  * within 5% of 1.07 times the VRAMP pin, or the loop is not regulating
  if abs(error) gt 0.05
    echo "drive: VPD is not in regulation at $load ohm"
    quit 1
  end
  * a gate between VSS and VPA, or the held node is not the pass gate
  if gate lt 0.1 or gate gt vpa_level - 0.1
    echo "drive: the pass gate rests outside VSS to VPA at $load ohm"
    quit 1
  end
  let high = regulated + 0.1
  let low = regulated - 0.1
  set high = $&high
  set low = $&low
  set gate = $&gate
  alter vhold dc = $gate
  alter rhold = 1e-3
  alter rforce = 1e-3

  * current into the hold's positive end is the current the driver pushes into PG
  setplot const
  alter vforce dc = $high
  let up = -1e9
  op
  let up = 1e6*i(vhold)
  if up lt -1e8
    echo "drive: no operating point with VPD forced high at $load ohm"
    quit 1
  end
  set up = $&up

  setplot const
  alter vforce dc = $low
  let down = -1e9
  op
  let down = -1e6*i(vhold)
  if down lt -1e8
    echo "drive: no operating point with VPD forced low at $load ohm"
    quit 1
  end
  set down = $&down

  echo "gate_pull_up_ohm{$load}_ua = $up"
  echo "gate_pull_down_ohm{$load}_ua = $down"
  setplot const
  let least = min($up, $up_least)
  set up_least = $&least
  let least = min($down, $down_least)
  set down_least = $&least
end
echo "gate_pull_up_ua = $up_least"
echo "gate_pull_down_ua = $down_least"
.endc
.end
