* louvra_inbuf stand-in for the stability testbench
* An inverting transconductance drives X, which has a resistor and a capacitor to the
* rest point. The feedback resistor returns from FB to IN, and IN is coupled to RFIN, so the
* loop is opened at the same nodes as in the real cell.
* Parameters: loop_gm, loop_r, loop_c, feedback_r and coupling_c.

.subckt louvra_inbuf_open RFIN EN FB X OUT DVDD VSS
* rest point at mid-supply
EMID MID VSS DVDD VSS 0.5

* input
CC RFIN IN {coupling_c}
RF IN FB {feedback_r}

* gain stage, current leaves X as IN rises
GM X MID IN MID {loop_gm}
RX X MID {loop_r}
CX X VSS {loop_c}

* output
EOUT OUT VSS X VSS 1
.ends louvra_inbuf_open

.subckt louvra_inbuf RFIN EN OUT DVDD VSS
XL RFIN EN X X OUT DVDD VSS louvra_inbuf_open
.ends louvra_inbuf
