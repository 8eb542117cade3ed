Louvra bias block alone: VCAS over DVDD with EN high
* DVDD is up from the start and EN rises at 20 ns with VCAS low, which sets the enable latch.
* VCAS is read over the last 100 ns, about 10 time constants of the divider after EN.

VDVDD DVDD 0 {vdd}
VENS ENS 0 PWL(0 0 20n 0 20.1n {vdd})
REN ENS EN 200

XBIAS EN VCAS ENI DVDD 0 louvra_bias

* the seven thick gates of the core
CVCAS VCAS 0 2p

.control
tran 1n 1.2u
let last = time[length(time) - 1]
if last lt 1.2u - 1p
  echo "vcas: the transient stopped at $&last s"
  quit 1
end

* ENI must be high, or the latch did not set
let vcas_ratio = -1
meas tran eni_end find v(eni) at=1.19u
meas tran vcas_end avg v(vcas) from=1.1u to=1.2u
if eni_end gt 0.9*@vdvdd[dc]
  let vcas_ratio = vcas_end/@vdvdd[dc]
end
print eni_end vcas_end vcas_ratio
.endc
.end
