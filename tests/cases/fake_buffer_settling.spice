* louvra_inbuf stand-in for the startup testbench
* IN is a fraction of DVDD through a first-order lag, plus a slow tail that also follows
* DVDD and a pulse that lifts IN for a while after it has settled.
* Parameters: bias_ratio, bias_tau, tail_v, tail_tau, bump_v, bump_start, bump_end and bump_tau.

.subckt louvra_inbuf_open RFIN EN FB X OUT DVDD VSS
* main lag
EMAIN TARGET VSS DVDD VSS {bias_ratio}
RMAIN TARGET MAIN 1k
CMAIN MAIN VSS {bias_tau / 1k}

* slow tail
ETAIL TAILSET VSS DVDD VSS {tail_v / vdd}
RTAIL TAILSET TAIL 1k
CTAIL TAIL VSS {tail_tau / 1k}

* late disturbance
VBUMP BUMPSET VSS PWL(0 0 {bump_start} 0 {bump_start + 1n} {bump_v} {bump_end} {bump_v} {bump_end + 1n} 0)
RBUMP BUMPSET BUMP 1k
CBUMP BUMP VSS {bump_tau / 1k}

* sum of the three
ESUM IN SUM1 MAIN VSS 1
ETAILSUM SUM1 BUMP TAIL VSS 1

* remaining ports
RX X VSS 1meg
RFB FB X 1meg
EOUT OUT VSS IN VSS 1
.ends louvra_inbuf_open

.subckt louvra_inbuf RFIN EN OUT DVDD VSS
XL RFIN EN X X OUT DVDD VSS louvra_inbuf_open
.ends louvra_inbuf
