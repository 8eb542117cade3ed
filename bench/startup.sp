louvra_inbuf bias settling from power-up

* DVDD ramps from 0 V in 50 ns through the package and bond wire
VSUP SUPPLY 0 PWL(0 0 10n 0 60n {vdd})
RSUP SUPPLY DVDDL 0.5
LSUP DVDDL DVDD 1n

* no carrier, EN tied to DVDD
RSRC RFIN 0 50
XB RFIN DVDD OUT DVDD 0 louvra_inbuf

* load
XLOAD OUT DVDD DVDD DVDD DRVM DRV0 DRV1 DVDD 0 louvra_predrv

.control
save v(dvdd) v(xb.xl.in) v(out)
tran 0.1n 1.3u

* the last sample is the settled bias
let bias = v(xb.xl.in)
let bias_final = bias[length(bias) - 1]
let supply_ratio = v(dvdd) / v(dvdd)[length(bias) - 1]
let error = abs(bias - bias_final)

* A failed meas keeps the value it had, so each one starts from a value it cannot return.
let t_supply = -1
let t_settled = -1
meas tran t_supply when supply_ratio=0.9 rise=1
meas tran t_settled when error=0.01 cross=last

* A bias still drifting at the end has not settled within the run, so the end of the run
* stands in for the settling time as a lower bound.
let tail_span = -1
meas tran tail_span pp bias from=1u to=1.3u
if tail_span > 0.002
  echo "note: the bias is still moving at the end of the run"
  let t_settled = time[length(time) - 1]
end
if t_supply < 0 or t_settled < 0
  echo "error: a settling measurement did not run"
else
  let settle_ns = 1e9 * (t_settled - t_supply)
  if settle_ns < 0
    let settle_ns = 0
  end
  echo "bias_final_v = $&bias_final"
  echo "settle_ns = $&settle_ns"
end
.endc
.end
