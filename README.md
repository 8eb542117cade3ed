# Louvra

Louvra is a Class E transmit power amplifier for 915 MHz constant-envelope FSK in SKY130. It delivers 10 dBm into 50 ohms from a PA supply (VPA) that sags from 2.4 V to 1.8 V, and is meant as a hard macro for a battery-fed sensor chip. The switch is a cascode of an nfet_01v8 under an nfet_g5v0d10v5, tuned above its maximum Class E frequency from the high-frequency design chart.

Results are pending the first full sign-off run.

## Use
`make sim` runs the pa testbench at tt and prints its figures. `make test` runs what CI runs.

`signoff` is a required tool. Only a last line of SIGNOFF PASS is signed off.
