louvra_inbuf feedback loop phase margin

VSUP SUPPLY 0 {vdd}
RSUP SUPPLY DVDDL 0.5
LSUP DVDDL DVDD 1n

* no carrier
RSRC RFIN 0 50

* loop opened between X and the feedback resistor, Middlebrook's double injection
XL RFIN DVDD FB X OUT DVDD 0 louvra_inbuf_open
VINJ FB X dc 0 ac 0
IINJ 0 X dc 0 ac 0

* load
XLOAD OUT DVDD DVDD DVDD DRVM DRV0 DRV1 DVDD 0 louvra_predrv

* closed-loop copy
* The opened loop must rest where the block itself rests. Under mismatch the two copies
* draw different devices, so bias_offset_mv then shows the spread of the rest point.
RSRCREF RFINREF 0 50
XREF RFINREF DVDD OUTREF DVDD 0 louvra_inbuf
XLOADREF OUTREF DVDD DVDD DVDD DRVMREF DRV0REF DRV1REF DVDD 0 louvra_predrv

.control
save v(x) v(fb) i(vinj) v(xref.x)

* The injection must not move the operating point.
op
let offset_mv = 1000 * abs(v(x) - v(xref.x))
echo "bias_offset_mv = $&offset_mv"

* voltage injection
alter @vinj[acmag] = 1
ac dec 40 10k 100g
let tv = -v(x) / v(fb)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10k 100g
let return = -i(vinj)
let ti = (1 - return) / return

let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
let dc_gain = loop_mag[0]
let dc_phase = loop_phase[0]

* A failed meas keeps the value it had, so each one starts from a value it cannot return.
let f_unity = -1
let phase_unity = -1000
meas ac f_unity when loop_mag=1 fall=1
meas ac phase_unity find loop_phase when loop_mag=1 fall=1
let valid = 1
if dc_gain <= 1 or f_unity < 0 or phase_unity < -999
  echo "error: the loop gain does not cross unity"
  let valid = 0
end
if abs(dc_phase) > 30
  echo "error: the loop is not negative feedback at low frequency"
  let valid = 0
end
if valid > 0
  let phase_margin_deg = 180 + phase_unity
  let unity_mhz = f_unity / 1e6
  echo "loop_gain_dc = $&dc_gain"
  echo "unity_gain_mhz = $&unity_mhz"
  echo "phase_margin_deg = $&phase_margin_deg"
end
.endc
.end
