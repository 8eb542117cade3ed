* Ideal stand-in for louvra_pctl in bench/drive.sp, VPD = 3/2.8 VRAMP

* The pass device is a transconductance from VPA into VPD set by the gate PG, and the driver pushes
* a current proportional to VPD's error into PG. Nothing else loads PG, so VPD rests on the set point
* and a held PG takes exactly the driver's current. The driver's transconductance differs by
* direction and by whether the pass current is above heavy_current.
.subckt louvra_pctl_open VRAMP EN VPD VPA DVDD VSS TAP FBIN

* set point, with 100 kohm at the pin so that VRAMP sits 1% below the host's source
RVRAMP VRAMP VSS 100k
ESET SET VSS VRAMP VSS {(1 + set_error) / 2.8}

* pass device, more current as PG falls, between min_current and max_current
BPASS VPA VPD I = min(max({pass_gm} * (v(VPA) - v(PG)), {min_current}), {max_current})

* gate driver
BDRIVE VSS PG I = {3 * polarity} * (v(FBIN) - v(SET))
+ * (v(FBIN) > v(SET)
+    ? ({pass_gm} * (v(VPA) - v(PG)) > {heavy_current} ? {up_heavy} : {up_light})
+    : ({pass_gm} * (v(VPA) - v(PG)) > {heavy_current} ? {down_heavy} : {down_light}))

* divider tap, VPD/3
ETAP TAP VSS VPD VSS {1 / 3}

* With VPD above fail_above, -1 - v^2 mA out of 1 kohm has no root and op fails.
BFAIL FAIL VSS I = (v(VPD, VSS) > {fail_above} ? 1m : 0) * (1 + v(FAIL, VSS) * v(FAIL, VSS))
RFAIL FAIL VSS 1k
.ends louvra_pctl_open

.subckt louvra_pctl VRAMP EN VPD VPA DVDD VSS
XL VRAMP EN VPD VPA DVDD VSS TAP TAP louvra_pctl_open
.ends louvra_pctl
