import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
INCLUDE = ".include schematic/louvra.spice"
# The benches include shared netlist lines by a path from the project's root, as under signoff.
SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{ROOT}' )
"""

F0 = 915e6
PERIOD = 1 / F0
VDD = 1.8
RDVDD = 0.5
RVPA = 0.3
RLOAD = 50.0


@dataclass
class Run:
    returncode: int
    log: str
    figures: dict


def parse(text):
    """Last value of every 'name = number' line. A name whose value is not a number is left out."""
    figures, failed = {}, set()
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", text):
        try:
            figures[name.lower()] = float(value)
        except ValueError:
            failed.add(name.lower())
    failed.update(name.lower() for name in re.findall(r"(?mi)^\s*\.?meas\w*\s+\w+\s+(\w+)\s.*failed!", text))
    return {name: value for name, value in figures.items() if name not in failed}


def simulate(bench, fake, params, folder):
    deck = (ROOT / "bench" / f"{bench}.sp").read_text()
    assert deck.count(INCLUDE) == 1
    settings = " ".join(f"{name}={value}" for name, value in params.items())
    deck = deck.replace(INCLUDE, f".include fake_louvra.sp\n.param {settings}")

    (folder / "fake_louvra.sp").write_text(fake)
    (folder / f"{bench}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)
    return Run(done.returncode, done.stdout + done.stderr, parse(done.stdout))


def number(value):
    return f"{value:.9e}"


def fake_text(name, remove=None, replace=None):
    text = (CASES / f"fake_louvra_{name}.sp").read_text()
    if remove:
        kept = [line for line in text.split("\n") if not line.startswith(remove)]
        assert len(kept) == text.count("\n")
        text = "\n".join(kept)
    if replace:
        assert text.count(replace[0]) == 1
        text = text.replace(*replace)
    return text


def assert_no_figure(run, names):
    if run.returncode == 0:
        given = {name: run.figures[name] for name in names if name in run.figures}
        assert not given, f"figures from a broken circuit: {given}"


# pa.sp

PA = {
    "vdd": VDD, "vpa": 1.8, "pin_dbm": 0,
    "out_h1": 1.0, "out_h2": 0.1, "out_h3": 0.01,
    "out_phase1": 0, "out_phase2": 30, "out_phase3": 70,
    "vpa_current": 12e-3, "dvdd_current": 3e-3,
    "drain_mid": 1.9, "drain_swing": 2.3,
    "vcas_dc": 1.7, "vcas_ripple": 5e-3,
    "drive_delay": 0.0, "drive_gap": 1, "drive_extra": 1,
    "vpd_dc": 1.745, "vramp_load": 99e3,
}
PA_FIGURES = ["pout_dbm", "drain_eff_pct", "total_eff_pct", "supply_mw", "h2_dbc", "h3_dbc", "cycle_slips",
              "drain_min_v", "drain_max_v", "vcas_ripple_mv", "vcas_low_ratio", "dropout_mv",
              "tracking_error_pct"]

# first rising zero crossing of RFIN in the Fourier window, in periods
FIRST_CYCLE = math.ceil((120e-9 - 16 * PERIOD) / PERIOD)


def pa_run(tmp_path, **changes):
    params = PA | changes
    return simulate("pa", fake_text("pa"), {name: number(value) for name, value in params.items()}, tmp_path)


@pytest.fixture(scope="module")
def pa_known(tmp_path_factory):
    return pa_run(tmp_path_factory.mktemp("pa"), drive_delay=0.3 * PERIOD)


def test_pa_output_power(pa_known):
    pout = PA["out_h1"] ** 2 / (2 * RLOAD)
    assert pa_known.figures["pout_dbm"] == pytest.approx(10 * math.log10(pout / 1e-3), abs=0.02)


def test_pa_harmonics(pa_known):
    assert pa_known.figures["h2_dbc"] == pytest.approx(20 * math.log10(PA["out_h2"] / PA["out_h1"]), abs=0.05)
    assert pa_known.figures["h3_dbc"] == pytest.approx(20 * math.log10(PA["out_h3"] / PA["out_h1"]), abs=0.1)


def test_pa_supply_and_efficiency(pa_known):
    # power at the pins, after the host's source resistance
    vpa_pin = PA["vpa"] - RVPA * PA["vpa_current"]
    dvdd_pin = VDD - RDVDD * PA["dvdd_current"]
    pvpa = vpa_pin * PA["vpa_current"]
    supply = pvpa + dvdd_pin * PA["dvdd_current"]
    pout = PA["out_h1"] ** 2 / (2 * RLOAD)

    figures = pa_known.figures
    assert figures["supply_mw"] == pytest.approx(1e3 * supply, rel=1e-3)
    assert figures["drain_eff_pct"] == pytest.approx(100 * pout / pvpa, rel=2e-3)
    assert figures["total_eff_pct"] == pytest.approx(100 * pout / supply, rel=2e-3)


def test_pa_dropout_and_tracking(pa_known):
    # VRAMP at DVDD through the host's 1 kohm into the fake's input resistance
    vpa_pin = PA["vpa"] - RVPA * PA["vpa_current"]
    vramp_pin = VDD * PA["vramp_load"] / (PA["vramp_load"] + 1e3)
    figures = pa_known.figures
    assert figures["vpd_v"] == pytest.approx(PA["vpd_dc"], abs=1e-6)
    assert figures["vramp_v"] == pytest.approx(vramp_pin, rel=1e-6)
    assert figures["dropout_mv"] == pytest.approx(1e3 * (vpa_pin - PA["vpd_dc"]), abs=0.01)
    expected = 100 * (PA["vpd_dc"] / (1.0714 * vramp_pin) - 1)
    assert figures["tracking_error_pct"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("vpd", [1.98, 1.89])
def test_pa_tracking_sign(tmp_path, vpd):
    # VPD above 1.07 VRAMP reads positive, below it negative
    run = pa_run(tmp_path, vpd_dc=vpd)
    vramp_pin = VDD * PA["vramp_load"] / (PA["vramp_load"] + 1e3)
    error = run.figures["tracking_error_pct"]
    assert error == pytest.approx(100 * (vpd / (1.0714 * vramp_pin) - 1), abs=1e-4)
    assert (error > 0) == (vpd > 1.0714 * vramp_pin)


def test_pa_drain_and_cascode(pa_known):
    figures = pa_known.figures
    assert figures["drain_min_v"] == pytest.approx(PA["drain_mid"] - PA["drain_swing"], abs=2e-3)
    assert figures["drain_max_v"] == pytest.approx(PA["drain_mid"] + PA["drain_swing"], abs=2e-3)
    assert figures["vcas_ripple_mv"] == pytest.approx(2e3 * PA["vcas_ripple"], rel=1e-2)
    dvdd_pin = VDD - RDVDD * PA["dvdd_current"]
    assert figures["vcas_low_ratio"] == pytest.approx((PA["vcas_dc"] - PA["vcas_ripple"]) / dvdd_pin, rel=1e-4)


# The drive pulse crosses half of DVDD 10 ps after its delay.
DELAYS = [
    pytest.param(0.0, id="zero"),
    pytest.param(0.1 * PERIOD, id="tenth"),
    pytest.param(0.49 * PERIOD, id="before_half"),
    pytest.param(0.5 * PERIOD, id="half"),
    pytest.param(0.51 * PERIOD, id="after_half"),
    pytest.param(0.9 * PERIOD, id="nine_tenths"),
    pytest.param(PERIOD - 15e-12, id="leads_by_5ps"),
    pytest.param(PERIOD - 10e-12, id="coincident"),
    pytest.param(PERIOD - 9e-12, id="lags_by_1ps"),
    pytest.param(PERIOD - 5e-12, id="lags_by_5ps"),
]


@pytest.mark.parametrize("delay", DELAYS)
def test_pa_no_slips(tmp_path, delay):
    run = pa_run(tmp_path, drive_delay=delay)
    assert run.figures["cycle_slips"] == 0


@pytest.mark.parametrize("delay", [0.0, 0.5 * PERIOD, PERIOD - 15e-12], ids=["zero", "half", "leads_by_5ps"])
@pytest.mark.parametrize("cycle", [FIRST_CYCLE, FIRST_CYCLE + 6, FIRST_CYCLE + 13], ids=["first", "middle", "last"])
def test_pa_missing_pulse(tmp_path, delay, cycle):
    run = pa_run(tmp_path, drive_delay=delay, drive_gap=delay + cycle * PERIOD)
    assert run.figures["cycle_slips"] == -1


@pytest.mark.parametrize("delay", [0.0, 0.5 * PERIOD, 0.9 * PERIOD], ids=["zero", "half", "nine_tenths"])
def test_pa_extra_pulse(tmp_path, delay):
    # placed in the low half of a drive cycle in the middle of the window
    run = pa_run(tmp_path, drive_delay=delay, drive_extra=delay + (FIRST_CYCLE + 6.6) * PERIOD)
    assert run.figures["cycle_slips"] == 1


def test_pa_extra_pulse_ahead_of_first_edge(tmp_path):
    # the first drive edge after the RFIN edge is the extra one
    delay = 0.9 * PERIOD
    run = pa_run(tmp_path, drive_delay=delay, drive_extra=(FIRST_CYCLE + 0.45) * PERIOD)
    assert run.figures["cycle_slips"] == 1


def test_pa_without_drive_node(tmp_path):
    fake = fake_text("pa", replace=("VTRAIN drvm", "VTRAIN drive"))
    run = simulate("pa", fake, {name: number(value) for name, value in PA.items()}, tmp_path)
    assert_no_figure(run, ["cycle_slips"])


def test_pa_without_ground_return(tmp_path):
    # VPA current into a node with nothing else on it
    fake = fake_text("pa", replace=("IVPA VPA VSS", "IVPA VPA open"))
    run = simulate("pa", fake, {name: number(value) for name, value in PA.items()}, tmp_path)
    assert_no_figure(run, PA_FIGURES)


# burst.sp and powerup.sp

UNITS = ["peak_m0", "peak_a0", "peak_a1", "peak_b0", "peak_b1", "peak_b2", "peak_b3"]
LOWER_PEAKS = [1.31, 1.45, 1.12, 1.58, 1.27, 1.40]

BURST = {
    "vdd": VDD, "vpa": 2.4, "pin_dbm": 0, "vpd_dc": 1.93,
    "idle_start": 4e-6, "idle_end": 6e-6, "off_level": 0.3e-6, "discharged": 1.5e-6,
    "drain_peak": 7.3, "swing_high": 4.5, "swing_low": -6.0,
}


def burst_run(tmp_path, peaks, fake=None):
    params = BURST | dict(zip(UNITS, peaks))
    return simulate("burst", fake or fake_text("burst"), {name: number(value) for name, value in params.items()}, tmp_path)


@pytest.fixture(scope="module")
def burst_largest_first(tmp_path_factory):
    return burst_run(tmp_path_factory.mktemp("burst"), [1.62] + LOWER_PEAKS)


def test_burst_thin_peak_largest_first(burst_largest_first):
    assert burst_largest_first.figures["thin_drain_peak_v"] == pytest.approx(1.62, abs=1e-6)


def test_burst_thin_peak_largest_last(tmp_path):
    run = burst_run(tmp_path, LOWER_PEAKS + [1.71])
    assert run.figures["thin_drain_peak_v"] == pytest.approx(1.71, abs=1e-6)


def test_burst_thick_peak(burst_largest_first):
    assert burst_largest_first.figures["thick_drain_peak_v"] == pytest.approx(BURST["drain_peak"], abs=1e-6)


def test_burst_mim_peak(burst_largest_first):
    # the whole DC of the tank is VPD
    swing = max(abs(BURST["swing_high"]), abs(BURST["swing_low"]))
    expected = BURST["vpd_dc"] + swing / 3
    assert burst_largest_first.figures["c0_mim_peak_v"] == pytest.approx(expected, abs=2e-3)


def test_burst_supply_currents(burst_largest_first):
    figures = burst_largest_first.figures
    assert figures["idle_vpa_ua"] == pytest.approx(1e6 * (BURST["idle_start"] + BURST["idle_end"]) / 2, rel=1e-4)
    assert figures["off_vpa_ua"] == pytest.approx(1e6 * BURST["off_level"], rel=1e-4)


def burst_discharge(discharged):
    """When VPD crosses 50 mV after EN falls, and the charge the stand-in draws from VPA until then."""
    crossing = 1310e-9 + (discharged - 1310e-9) * (1 - 0.05 / BURST["vpd_dc"])
    time = np.linspace(1300.7e-9, crossing, 20001)
    current = np.interp(time, [1300e-9, 1340e-9], [10e-3, BURST["off_level"]])
    return crossing, float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(time)))


def test_burst_discharge(burst_largest_first):
    crossing, charge = burst_discharge(BURST["discharged"])
    assert burst_largest_first.figures["discharge_ns"] == pytest.approx(1e9 * (crossing - 1300.7e-9), abs=0.05)
    assert burst_largest_first.figures["discharge_vpa_nc"] == pytest.approx(1e9 * charge, rel=1e-3)


def test_burst_vpd_ready(burst_largest_first):
    # the stand-in's VRAMP pin is 700 kohm behind the host's 1 kohm, and VPD holds until 1310 ns
    vramp = VDD * 700e3 / 701e3
    figures = burst_largest_first.figures
    assert figures["vpd_at_en_fall_v"] == pytest.approx(BURST["vpd_dc"], abs=1e-6)
    assert figures["vpd_ready_pct"] == pytest.approx(100 * (BURST["vpd_dc"] / (1.0714 * vramp) - 1), abs=1e-4)


def test_burst_late_discharge(tmp_path):
    # VPD still above 50 mV 20 ns before the carrier stops, so the off window cannot fit
    params = BURST | dict(zip(UNITS, [1.62] + LOWER_PEAKS)) | {"discharged": 1.72e-6}
    run = simulate("burst", fake_text("burst"), {name: number(value) for name, value in params.items()}, tmp_path)
    assert_no_figure(run, ["off_vpa_ua", "discharge_ns", "discharge_vpa_nc"])


def test_burst_never_discharged(tmp_path):
    params = BURST | dict(zip(UNITS, [1.62] + LOWER_PEAKS))
    fake = fake_text("burst", replace=("PWL(0 {vpd_dc} 1310n {vpd_dc} {discharged} 0 1730n 0 1760n {vpd_dc})", "{vpd_dc}"))
    run = simulate("burst", fake, {name: number(value) for name, value in params.items()}, tmp_path)
    assert_no_figure(run, ["off_vpa_ua", "discharge_ns", "discharge_vpa_nc"])


def test_burst_without_series_node(tmp_path):
    fake = fake_text("burst", replace=("BSER ser VSS", "BSER sum VSS"))
    run = burst_run(tmp_path, [1.62] + LOWER_PEAKS, fake)
    assert_no_figure(run, ["c0_mim_peak_v"])


@pytest.mark.parametrize("unit", ["VXUM0", "VXUB3"])
def test_burst_without_unit(tmp_path, unit):
    fake = fake_text("burst", remove=unit)
    run = burst_run(tmp_path, [1.62] + LOWER_PEAKS, fake)
    assert_no_figure(run, ["thin_drain_peak_v"])


POWERUP = {
    "vdd": VDD, "vpa": 2.4, "pin_dbm": 0,
    "idle_start": 3e-6, "idle_end": 5e-6, "drain_peak": 8.1, "vpd_peak": 0.037, "vpd_run": 1.9,
}
POWERUP_PEAKS = [1.31, 1.45, 1.12, 1.77, 1.58, 1.27, 1.40]


def powerup_run(tmp_path, fake=None):
    params = POWERUP | dict(zip(UNITS, POWERUP_PEAKS))
    return simulate("powerup", fake or fake_text("powerup"), {name: number(value) for name, value in params.items()}, tmp_path)


def test_powerup_figures(tmp_path):
    figures = powerup_run(tmp_path).figures
    assert figures["powerup_thick_peak_v"] == pytest.approx(POWERUP["drain_peak"], abs=1e-6)
    assert figures["powerup_thin_peak_v"] == pytest.approx(max(POWERUP_PEAKS), abs=1e-6)
    expected = 1e6 * (POWERUP["idle_start"] + POWERUP["idle_end"]) / 2
    assert figures["powerup_idle_vpa_ua"] == pytest.approx(expected, rel=1e-4)
    assert figures["vpd_absent_peak_v"] == pytest.approx(POWERUP["vpd_peak"], abs=1e-4)


def test_powerup_vpd_ready(tmp_path):
    # VRAMP follows DVDD through the host's 1 kohm into the stand-in's 700 kohm
    figures = powerup_run(tmp_path).figures
    assert figures["vpd_at_carrier_v"] == pytest.approx(POWERUP["vpd_run"], abs=1e-6)
    expected = 100 * (POWERUP["vpd_run"] / (1.0714 * VDD * 700e3 / 701e3) - 1)
    assert figures["vpd_ready_pct"] == pytest.approx(expected, abs=1e-4)


def test_powerup_vpd_after_dvdd_ignored(tmp_path):
    # a VPD pulse once DVDD is rising belongs to the burst, not to the absent-DVDD window
    fake = fake_text("powerup", replace=("PWL(0 0 40n 0 50n {vpd_peak} 60n 0)", "PWL(0 0 40n 0 50n {vpd_peak} 60n 0 120n 0 125n 1.5 130n 0)"))
    figures = powerup_run(tmp_path, fake).figures
    assert figures["vpd_absent_peak_v"] == pytest.approx(POWERUP["vpd_peak"], abs=1e-4)


def test_powerup_vpd_below_ground(tmp_path):
    # VPD pulled below VSS counts by its distance from VSS
    fake = fake_text("powerup", replace=("PWL(0 0 40n 0 50n {vpd_peak} 60n 0)", "PWL(0 0 40n 0 50n {-vpd_peak} 60n 0)"))
    figures = powerup_run(tmp_path, fake).figures
    assert figures["vpd_absent_peak_v"] == pytest.approx(POWERUP["vpd_peak"], abs=1e-4)


def test_powerup_without_unit(tmp_path):
    run = powerup_run(tmp_path, fake_text("powerup", remove="VXUA1"))
    assert_no_figure(run, ["powerup_thin_peak_v"])


def test_powerup_without_drain(tmp_path):
    fake = fake_text("powerup", replace=("VDRAIN drain VSS", "VDRAIN switch VSS"))
    run = powerup_run(tmp_path, fake)
    assert_no_figure(run, ["powerup_thick_peak_v"])
