* host supplies: source resistance and bond wire, then the least decoupling that the
* integrator must place at each pin, behind the most lead inductance allowed
RDVDD DVDD_SRC DVDD_BUS 0.5
LDVDD DVDD_BUS DVDD_DEC 1n
CDVDD DVDD_DEC 0 100p
LDVDDP DVDD_DEC DVDD_PIN 0.3n
VIDVDD DVDD_PIN DVDD 0
VVPA VPA_SRC 0 {vpa}
RVPA VPA_SRC VPA_BUS 0.3
LVPA VPA_BUS VPA_DEC 1n
CVPA VPA_DEC 0 200p
LVPAP VPA_DEC VPA_PIN 0.3n
VIVPA VPA_PIN VPA 0
* VRAMP from the host's DAC, a DVDD-domain source behind 1 kohm
RVRAMP VRAMP_SRC VRAMP 1k
* the least VPD decoupling, behind the most lead inductance allowed
LVPDP VPD VPD_DEC 0.3n
CVPD VPD_DEC 0 200p
