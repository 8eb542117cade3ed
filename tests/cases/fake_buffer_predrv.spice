* louvra_predrv stand-in: input load and resistive outputs

.subckt louvra_predrv IN EN PSET0 PSET1 DRVM DRV0 DRV1 DVDD VSS
CIN IN VSS 12f
RDRVM DRVM VSS 1k
RDRV0 DRV0 VSS 1k
RDRV1 DRV1 VSS 1k
.ends louvra_predrv
