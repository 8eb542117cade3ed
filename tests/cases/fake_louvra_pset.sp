* Ideal stand-in for louvra in bench/pset.sp

.subckt louvra RFIN EN PSET0 PSET1 VRAMP RFOUT DVDD VPA VPD VSS
.param first_step=60n step_gap={10.125/915e6}
RIN RFIN VSS 50
RVRAMP VRAMP VSS 700k
RVPD VPD VSS 1k
ROUT RFOUT VSS 50
IDVDD DVDD VSS 1m
IVPA VPA VSS 10m

* thick drain at VPA, one pulse in every window
* The start-up pulse at 20 ns comes ahead of the saved record. The down and up peaks
* sit 0.4 ns either side of the last step, so that a window edge off by half a
* nanosecond moves one of them across. The last 0.3 ns of the record, at final_drain,
* still follow the last step to code 11.
VDRAIN drain VSS PWL(0 {vpa} 19.95n {vpa} 20n {startup_peak} 20.05n {vpa}
+ {first_step-0.45e-9} {vpa} {first_step-0.4e-9} {steady_peak} {first_step-0.35e-9} {vpa}
+ {first_step+0.5*step_gap-50e-12} {vpa} {first_step+0.5*step_gap} {down_peak-0.3} {first_step+0.5*step_gap+50e-12} {vpa}
+ {first_step+1.5*step_gap-50e-12} {vpa} {first_step+1.5*step_gap} {up_peak-0.3} {first_step+1.5*step_gap+50e-12} {vpa}
+ {first_step+2.5*step_gap-50e-12} {vpa} {first_step+2.5*step_gap} {down_peak-0.2} {first_step+2.5*step_gap+50e-12} {vpa}
+ {first_step+3.5*step_gap-50e-12} {vpa} {first_step+3.5*step_gap} {up_peak-0.2} {first_step+3.5*step_gap+50e-12} {vpa}
+ {first_step+4.5*step_gap-50e-12} {vpa} {first_step+4.5*step_gap} {down_peak-0.1} {first_step+4.5*step_gap+50e-12} {vpa}
+ {first_step+5.5*step_gap-50e-12} {vpa} {first_step+5.5*step_gap} {up_peak-0.1} {first_step+5.5*step_gap+50e-12} {vpa}
+ {first_step+7*step_gap-0.45e-9} {vpa} {first_step+7*step_gap-0.4e-9} {down_peak} {first_step+7*step_gap-0.35e-9} {vpa}
+ {first_step+7*step_gap+0.35e-9} {vpa} {first_step+7*step_gap+0.4e-9} {up_peak} {first_step+7*step_gap+0.45e-9} {vpa}
+ {first_step+8*step_gap-0.35e-9} {vpa} {first_step+8*step_gap-0.3e-9} {final_drain})

XCORE VSS fake_core
XBIAS VSS fake_latch
.ends

* the extracted core is flat, so each unit's thin drain is a net of the core named after it
* thin drains at 0.9 V, a pulse to thin_steady at 58 ns, then each unit's peak
* halfway through windows 0 to 6 in turn
.subckt fake_core VSS
VXUM0 xum0_mid VSS PWL(0 0.9 57.95n 0.9 58n {thin_steady} 58.05n 0.9 65.48n 0.9 65.53n {peak_m0} 65.58n 0.9)
VXUA0 xua0_mid VSS PWL(0 0.9 57.95n 0.9 58n {thin_steady} 58.05n 0.9 76.55n 0.9 76.60n {peak_a0} 76.65n 0.9)
VXUA1 xua1_mid VSS PWL(0 0.9 57.95n 0.9 58n {thin_steady} 58.05n 0.9 87.61n 0.9 87.66n {peak_a1} 87.71n 0.9)
VXUB0 xub0_mid VSS PWL(0 0.9 57.95n 0.9 58n {thin_steady} 58.05n 0.9 98.68n 0.9 98.73n {peak_b0} 98.78n 0.9)
VXUB1 xub1_mid VSS PWL(0 0.9 57.95n 0.9 58n {thin_steady} 58.05n 0.9 109.75n 0.9 109.80n {peak_b1} 109.85n 0.9)
VXUB2 xub2_mid VSS PWL(0 0.9 57.95n 0.9 58n {thin_steady} 58.05n 0.9 120.81n 0.9 120.86n {peak_b2} 120.91n 0.9)
VXUB3 xub3_mid VSS PWL(0 0.9 57.95n 0.9 58n {thin_steady} 58.05n 0.9 131.88n 0.9 131.93n {peak_b3} 131.98n 0.9)
.ends

* ngspice stops at a .nodeset on a missing node, so the latch nodes named by the
* deck's nodeset must exist
.subckt fake_latch VSS
RQ q VSS 10k
RQB qb VSS 10k
.ends
