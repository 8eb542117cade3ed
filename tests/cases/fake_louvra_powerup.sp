* Ideal stand-in for louvra in bench/powerup.sp

.subckt louvra RFIN EN PSET0 PSET1 VRAMP RFOUT DVDD VPA VPD VSS
RIN RFIN VSS 50
RVRAMP VRAMP VSS 700k

* VPD, a pulse to its peak while DVDD is absent, then up to its running level by 700 ns
VVPD VPD VPD_RUN PWL(0 0 40n 0 50n {vpd_peak} 60n 0)
VRUN VPD_RUN VSS PWL(0 0 300n 0 700n {vpd_run})
ROUT RFOUT VSS 50
IDVDD DVDD VSS 1m

* VPA current, 3 mA while DVDD ramps, a ramp across the idle window at 880 ns, 10 mA with the carrier
IVPA VPA VSS PWL(0 3m 190n 3m 240n {idle_start} 880n {idle_start} 900n {idle_end} 920n 10m)

* thick drain, a pulse to its peak at 40 ns
VDRAIN drain VSS PWL(0 {vpa} 35n {vpa} 40n {drain_peak} 45n {vpa})

XCORE VSS fake_core
.ends

* the extracted core is flat, so each unit's thin drain is a net of the core named after it
* thin drains at 0.9 V, each with a pulse to its peak
.subckt fake_core VSS
VXUM0 xum0_mid VSS PWL(0 0.9 20n 0.9 25n {peak_m0} 30n 0.9)
VXUA0 xua0_mid VSS PWL(0 0.9 70n 0.9 75n {peak_a0} 80n 0.9)
VXUA1 xua1_mid VSS PWL(0 0.9 120n 0.9 125n {peak_a1} 130n 0.9)
VXUB0 xub0_mid VSS PWL(0 0.9 170n 0.9 175n {peak_b0} 180n 0.9)
VXUB1 xub1_mid VSS PWL(0 0.9 220n 0.9 225n {peak_b1} 230n 0.9)
VXUB2 xub2_mid VSS PWL(0 0.9 270n 0.9 275n {peak_b2} 280n 0.9)
VXUB3 xub3_mid VSS PWL(0 0.9 320n 0.9 325n {peak_b3} 330n 0.9)
.ends
