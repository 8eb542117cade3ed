Louvra load network S-parameters at the harmonics of 915 MHz
.include schematic/louvra_network.spice

* VPA at AC ground
VVPA VPA 0 {vpa}

* port 1 at the drain, port 2 at RFOUT
* Port 1 sits at the drain's own DC level, so no DC current flows through the choke into it.
VP1 DRAIN 0 dc {vpa} ac 1 portnum 1 z0 50
VP2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

XNET DRAIN RFOUT VPA 0 louvra_network

.control
* every harmonic from f0 to 64 f0, the grid that the Class E model reads back
let points = 0
sp lin 64 915e6 58.56e9
let points = length(S_2_1)
if points ne 64
  echo "network: the .sp analysis did not complete"
  quit 1
end

let harmonic = 915e6 * (vector(64) + 1)
let drift = vecmax(abs(real(frequency) - harmonic))
if drift > 1
  echo "network: the frequencies are not multiples of 915 MHz"
  quit 1
end

* wrs2p stops with "No Rbase vector given" unless Rbase is set
let Rbase = 50
wrs2p network.s2p
.endc

.end
