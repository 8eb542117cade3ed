* louvra: top level

.subckt louvra RFIN EN PSET0 PSET1 VRAMP RFOUT DVDD VPA VPD VSS
XBUF RFIN EN S DVDD VSS louvra_inbuf
XDRV S ENI PSET0 PSET1 DRVM DRV0 DRV1 DVDD VSS louvra_predrv
XCORE DRVM DRV0 DRV1 ENI VCAS DRAIN DVDD VSS louvra_core
XBIAS EN VCAS ENI DVDD VSS louvra_bias
XPCTL VRAMP EN VPD VPA DVDD VSS louvra_pctl
XNET DRAIN RFOUT VPD VSS louvra_network
* estimated wire loads: S runs from the buffer to the predriver, VCAS from the bias to the array
CWS S VSS 10f
CWV VCAS VSS 20f
.ends louvra
