* Ideal stand-in for louvra_bias in bench/vcas.sp

.subckt louvra_bias EN VCAS ENI DVDD VSS
* ENI follows EN, or stays low where eni_stuck is 1
BENI ENI VSS V = (1 - {eni_stuck})*v(EN)
* VCAS a fixed fraction of DVDD once EN is high, behind 1 kohm
BTAP TAP VSS V = v(EN) > 0.5*v(DVDD) ? {ratio}*v(DVDD) : 0
RTAP TAP VCAS 1k
.ends
