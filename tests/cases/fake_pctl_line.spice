* Ideal stand-in for louvra_pctl in bench/line.sp

* VPD follows 1.07 VRAMP through a first-order lag of tau while EN is high, plus a share of VPA's
* change and a kick on the rising ramp that falls back before the hold. PG and PF are set waveforms inside the cell.
.subckt louvra_pctl VRAMP EN VPD VPA DVDD VSS
XL VRAMP EN VPD VPA DVDD VSS fake_pctl_inner
.ends

.subckt fake_pctl_inner VRAMP EN VPD VPA DVDD VSS
RVRAMP VRAMP VSS 1meg
BTARGET TD VSS V = 1.0714*v(VRAMP, VSS)*(v(EN, VSS) > 0.9 ? 1 : 0)
RLAG TD T 1k
CLAG T VSS {tau/1k}
VKICK KICK VSS PWL(0 0 {kick_start} 0 {kick_start + 20n} {kick} {kick_start + 220n} 0 10u 0)
BVPD VPD VSS V = v(T, VSS) + v(KICK, VSS) + {vpa_share}*(v(VPA, VSS) - {vpa})
VPG PG VSS PWL(0 2.4 20n 2.4 30n {pg_early} 320n {pg_early} 400n {pg_rest} 10u {pg_rest})
VPF PF VSS PWL(0 1.8 20n 1.8 25n 0.95 {bump_start} 0.95 {bump_start + 1n} 0.96 {bump_start + 10n} 0.96
+ {bump_start + 11n} 0.95 10u 0.95)

* a node that runs away in picoseconds from the chosen point on, so the transient stops there
BFAIL fail VSS I = time > {fail_after} ? 1 + v(fail, vss)*v(fail, vss) : 0
RFAIL fail VSS 1k
CFAIL fail VSS 1p
.ends
