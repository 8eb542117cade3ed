* Ideal stand-in for louvra_pctl in bench/track.sp

* VPD is 1.0714 VRAMP times 1 + low_error below VRAMP 1 V and 1 + high_error above it, behind rout.
.subckt louvra_pctl_open VRAMP EN VPD VPA DVDD VSS TAP FBIN
RVRAMP VRAMP VSS 100k
BOUT OUT VSS V = 1.0714 * v(VRAMP, VSS) * (v(VRAMP, VSS) < 1 ? {1 + low_error} : {1 + high_error})
ROUT OUT VPD {rout}

* With fail_low or fail_high at 1, -1 - v^2 mA out of 1 kohm has no root and op fails at that level.
BFAIL FAIL VSS I = (v(VRAMP, VSS) < 1 ? {fail_low} : {fail_high}) * 1m * (1 + v(FAIL, VSS) * v(FAIL, VSS))
RFAIL FAIL VSS 1k
.ends louvra_pctl_open

.subckt louvra_pctl VRAMP EN VPD VPA DVDD VSS
XL VRAMP EN VPD VPA DVDD VSS TAP TAP louvra_pctl_open
.ends louvra_pctl
