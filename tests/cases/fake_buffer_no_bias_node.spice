* louvra_inbuf stand-in whose bias node is named BIAS, so xb.xl.in does not exist

.subckt louvra_inbuf_open RFIN EN FB X OUT DVDD VSS
ETARGET TARGET VSS DVDD VSS 0.5
RBIAS TARGET BIAS 1k
CBIAS BIAS VSS 5p
RX X VSS 1meg
RFB FB X 1meg
EOUT OUT VSS BIAS VSS 1
.ends louvra_inbuf_open

.subckt louvra_inbuf RFIN EN OUT DVDD VSS
XL RFIN EN X X OUT DVDD VSS louvra_inbuf_open
.ends louvra_inbuf
