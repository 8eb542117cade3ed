louvra_core switch on-resistance and drain capacitance

* DVDD through the source resistance, bond wire and decoupling of the host
VDVDD DVDD_SRC 0 {vdd}
RDVDD DVDD_SRC DVDD_BUS 0.5
LDVDD DVDD_BUS DVDD 1n
CDVDD DVDD 0 200p

* VCAS from the bias divider (4 k over 95 k) with its 22 pF of decoupling
VVCAS VCAS_SRC 0 {0.96*vdd}
RVCAS VCAS_SRC VCAS 3.9k
CVCAS VCAS 0 22p

* ENI from the bias block's output inverter
REN DVDD ENI 1k

* switch on, all seven units
* Each DRV pin is pulled low through the on-resistance of its predriver lane's last
* inverter, which is sized with the units that it drives.
RONM DRVM_ON 0 600
RON0 DRV0_ON 0 300
RON1 DRV1_ON 0 150
IDRAIN 0 DRAIN_ON dc 0
XON DRVM_ON DRV0_ON DRV1_ON ENI VCAS DRAIN_ON DVDD 0 louvra_core

* switch off, drain held at 1.8 V
ROFFM DVDD DRVM_OFF 600
ROFF0 DVDD DRV0_OFF 300
ROFF1 DVDD DRV1_OFF 150
VDRAIN DRAIN_OFF 0 dc 1.8 ac 1
XOFF DRVM_OFF DRV0_OFF DRV1_OFF ENI VCAS DRAIN_OFF DVDD 0 louvra_core

.control
save v(drain_on) i(vdrain)

* on-resistance at 10 mA, about the drain's DC current at the design point
* A failed meas keeps the value it had, so it starts from a value it cannot return.
dc idrain 0 30m 1m
let drain_v = -1
meas dc drain_v find v(drain_on) at=10m
if drain_v <= 0
  echo "error: the on-resistance measurement did not run"
  quit 1
end
let core_ron_ohm = drain_v / 10m
echo "core_ron_ohm = $&core_ron_ohm"

* drain capacitance at the carrier frequency
ac lin 1 915e6 915e6
let cds = -imag(i(vdrain)) / (2 * pi * 915e6)
let core_cds_pf = 1e12 * cds
if core_cds_pf <= 0
  echo "error: the drain capacitance measurement did not run"
  quit 1
end
echo "core_cds_pf = $&core_cds_pf"
.endc
.end
