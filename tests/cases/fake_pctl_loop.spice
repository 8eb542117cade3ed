* Ideal two-pole stand-in for louvra_pctl, VPD = 3/2.8 VRAMP

* The gains switch with the operating point (VRAMP below 1 V, VPA below 2.1 V, load current
* below light_current or above heavy_current). They are constant on either side of the switch,
* so they add nothing to the AC response, and each case sees a plain two-pole loop behind the
* output resistance.
.subckt louvra_pctl_open VRAMP EN VPD VPA DVDD VSS TAP FBIN
.param stage_gm = {6.283185307 * 3 * 1p * unity}
.param pole_gm = {6.283185307 * 1p * pole}

* set point, with 100 kohm at the pin so that VRAMP sits 1% below the host's source
RVRAMP VRAMP VSS 100k
ESET SET VSS VRAMP VSS {(1 + set_error) / 2.8}

* error transconductor into the dominant pole
BERR VSS N1 I = {polarity * stage_gm}
+ * (v(VRAMP) < 1 ? {foot_gain} : 1)
+ * (v(VPA) < 2.1 ? {vpa_gain} : 1)
+ * ((v(DRV) - v(VPD)) / {rout} > {heavy_current} ? {heavy_gain} : 1)
+ * ((v(DRV) - v(VPD)) / {rout} < {light_current} ? {light_gain} : 1)
+ * (v(SET) - v(FBIN))
R1 N1 VSS {dc_gain / stage_gm}
C1 N1 VSS 1p

* second pole
BPOLE VSS N2 I = {pole_gm}
+ * (v(VRAMP) < 1 ? {foot_pole} : 1)
+ * (v(VPA) < 2.1 ? {vpa_pole} : 1)
+ * ((v(DRV) - v(VPD)) / {rout} > {heavy_current} ? {heavy_pole} : 1)
+ * ((v(DRV) - v(VPD)) / {rout} < {light_current} ? {light_pole} : 1)
+ * (v(N1) - v(N2))
C2 N2 VSS 1p

* output, and a resistance from VPA that feeds the supply through to VPD
EDRV DRV VSS N2 VSS 1
ROUT DRV VPD {rout}
RVPA VPA VPD {vpa_r}

* divider tap, 2 VPD/3 behind 100 kohm into 100 kohm at FBIN
* The load at FBIN halves the tap, so the voltage return ratio alone reads 2T + 1.
ETAP TH VSS VPD VSS {2 / 3}
RTAP TH TAP 100k
RIN FBIN VSS 100k
.ends louvra_pctl_open

* closed cell, with an offset at the join that only the closed copy sees
.subckt louvra_pctl VRAMP EN VPD VPA DVDD VSS
XL VRAMP EN VPD VPA DVDD VSS TAP FBIN louvra_pctl_open
VOFFSET FBIN TAP {closed_offset}
.ends louvra_pctl
