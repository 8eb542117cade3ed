Louvra power-control loop alone: VPD against 1.07 VRAMP in regulation, no carrier
* louvra_pctl into code 11's DC resistance at two VRAMP levels. The rows run it with mismatch
* samples, so the figure is the loop's tracking error under the amplifier's offset.

VDVDD DVDD 0 {vdd}
VVPA VPA 0 {vpa}
VEN EN 0 {vdd}
VVRAMP VRAMP_SRC 0 0.4
RVRAMP VRAMP_SRC VRAMP 1k

XDUT VRAMP EN VPD VPA DVDD 0 louvra_pctl
RLOAD VPD 0 150

* With no carrier the cell's operating point rests on nanoamp currents, and at the default gmin
* ngspice can stop short of it and fall back to a transient operating point.
.options gmin=1e-15 itl1=1000

.control
* A failed operating point leaves no new vectors, so each figure is first set in the const plot
* to a value that fails the check, and only a completed operating point replaces it.
* ngspice reads > and < in a let as redirection, so comparisons are written gt and lt.
setplot const
alter vvramp dc = 0.4
let error = 1e9
op
let error = 100*(v(vpd)/(1.0714*v(vramp)) - 1)
if abs(error) gt 1e6
  echo "track: no operating point at VRAMP 0.4 V"
  quit 1
end
set low = $&error
echo "tracking_error_vramp0v4_pct = $low"

setplot const
alter vvramp dc = 1.5
let error = 1e9
op
let error = 100*(v(vpd)/(1.0714*v(vramp)) - 1)
if abs(error) gt 1e6
  echo "track: no operating point at VRAMP 1.5 V"
  quit 1
end
set high = $&error
echo "tracking_error_vramp1v5_pct = $high"

* the larger of the two, with its sign
setplot const
let low = $low
let high = $high
let worst = abs(low) gt abs(high) ? low : high
echo "tracking_error_pct = $&worst"
.endc
.end
