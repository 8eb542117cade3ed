* Ideal stand-in for louvra in bench/pa.sp

.subckt louvra RFIN EN PSET0 PSET1 VRAMP RFOUT DVDD VPA VPD VSS
RIN RFIN VSS 50

* VRAMP input and the regulated supply
RVRAMP VRAMP VSS {vramp_load}
VVPD VPD VSS {vpd_dc}

* output, fundamental and two harmonics in series
VOUT1 RFOUT out2 SIN(0 {out_h1} 915e6 0 0 {out_phase1})
VOUT2 out2 out3 SIN(0 {out_h2} 1830e6 0 0 {out_phase2})
VOUT3 out3 VSS SIN(0 {out_h3} 2745e6 0 0 {out_phase3})

* supply currents
IVPA VPA VSS {vpa_current}
IDVDD DVDD VSS {dvdd_current}

* drain and cascode gate
VDRAIN drain VSS SIN({drain_mid} {drain_swing} 915e6)
VVCAS vcas VSS SIN({vcas_dc} {vcas_ripple} 915e6)

* drive train, with one pulse taken out and one added
VTRAIN drvm gap PULSE(0 1.8 {drive_delay} 20p 20p 500p {1/915e6})
VGAP gap extra PULSE(0 -1.8 {drive_gap} 20p 20p 500p)
VEXTRA extra VSS PULSE(0 1.8 {drive_extra} 20p 20p 200p)

XBIAS VSS fake_latch
.ends

.subckt fake_latch VSS
RQ q VSS 10k
RQB qb VSS 10k
.ends
