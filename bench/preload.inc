* operating-point preload on VPD, where the deck's rpre is above 0
* The stage draws nothing at the operating point, where the carrier has not started, so the loop
* would first have to swing PG onto the stage's load. About the stage's DC input resistance at
* code 11 (154 ohm to 174 ohm over the corners, loop testbench) loads VPD there instead, and
* fades out over the first 3 ns while the stage's current builds up.
.param tpre=3n
BPRE VPD 0 I = ({rpre > 0 ? 1/max(rpre, 1) : 0}) * v(vpd) * max(0, 1 - time/{tpre})
