import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

import test_bench_measurements

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPICEINIT = test_bench_measurements.SPICEINIT
SUPPLIES = ".param vdd=1.8 vpa=2.4"

# testbench values
SOURCE_R = 1e3
LOAD = 150.0
FORCE = 0.1

# input resistance of both fakes at VRAMP
VRAMP_R = 100e3


@dataclass
class Run:
    returncode: int
    log: str
    figures: dict
    folder: Path


def parse(text):
    """Last value of every 'name = number' line. The tracking names carry a dot, and an empty or
    non-numeric value is left out."""
    figures = {}
    for name, value in re.findall(r"(?m)^([A-Za-z_][\w.]*) = (\S*)\s*$", text):
        try:
            figures[name.lower()] = float(value)
        except ValueError:
            figures.pop(name.lower(), None)
    return figures


def simulate(folder, bench, params, fake=None):
    title, body = (ROOT / "bench" / f"{bench}.sp").read_text().split("\n", 1)
    cell = f"fake_pctl_{bench}.spice"
    settings = " ".join(f"{name}={value:.12g}" for name, value in params.items())
    deck = "\n".join([title, f".include {cell}", SUPPLIES, f".param {settings}", body])

    (folder / cell).write_text((CASES / cell).read_text() if fake is None else fake)
    (folder / f"{bench}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)
    return Run(done.returncode, done.stdout + done.stderr, parse(done.stdout), folder)


def pin(source):
    return source * VRAMP_R / (VRAMP_R + SOURCE_R)


def fake_text(name, *changes):
    text = (CASES / name).read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


# gate drive

GATE_FIGURES = [f"gate_pull_{direction}_{load}ua" for direction in ("up", "down")
                for load in ("ohm150_", "ohm760_", "")]

DRIVE = {
    "set_error": 0, "polarity": 1, "pass_gm": 10e-3, "min_current": 0, "max_current": 1,
    "heavy_current": 5e-3, "fail_above": 10,
    "up_heavy": 1.2e-3, "down_heavy": 0.9e-3, "up_light": 0.8e-3, "down_light": 1.1e-3,
}

# the weaker pull-up at the light load and the weaker pull-down at the heavy one, and the reverse
UP_WEAKER_LIGHT = DRIVE
UP_WEAKER_HEAVY = DRIVE | {"up_heavy": 0.7e-3, "down_heavy": 1.3e-3, "up_light": 1.5e-3, "down_light": 0.6e-3}



def expected_drive(params):
    """Each figure is the driver's transconductance for its direction and load times 100 mV."""
    regulated = 3 / 2.8 * (1 + params["set_error"]) * pin(1.5)
    figures = {}
    for load in (150, 760):
        heavy = regulated / load > params["heavy_current"]
        for direction in ("up", "down"):
            gm = params[f"{direction}_{'heavy' if heavy else 'light'}"]
            figures[f"gate_pull_{direction}_ohm{load}_ua"] = 1e6 * gm * FORCE
    for direction in ("up", "down"):
        loads = [figures[f"gate_pull_{direction}_ohm{load}_ua"] for load in (150, 760)]
        figures[f"gate_pull_{direction}_ua"] = min(loads)
    return figures


def assert_drive_figures(run, params):
    assert run.returncode == 0, run.log[-2000:]
    for name, value in expected_drive(params).items():
        assert run.figures[name] == pytest.approx(value, rel=1e-4), name


@pytest.mark.parametrize("params", [UP_WEAKER_LIGHT, UP_WEAKER_HEAVY], ids=["up_weaker_light", "up_weaker_heavy"])
def test_drive_figures(tmp_path, params):
    # 150 ohm draws 10.6 mA and 760 ohm 2.1 mA, either side of heavy_current
    regulated = 3 / 2.8 * pin(1.5)
    assert regulated / 150 > params["heavy_current"] > regulated / 760

    run = simulate(tmp_path, "drive", params)
    assert_drive_figures(run, params)

    # each direction's lowest comes from a different load
    expected = expected_drive(params)
    sources = {direction: min((150, 760), key=lambda load: expected[f"gate_pull_{direction}_ohm{load}_ua"])
               for direction in ("up", "down")}
    assert sources["up"] != sources["down"]


def test_drive_regulation_read_at_pin(tmp_path):
    # 4.5% low at the pin is 5.4% low against the source
    params = DRIVE | {"set_error": -0.045}
    assert abs(3 / 2.8 * 0.955 * pin(1.5) / (1.0714 * 1.5) - 1) > 0.05
    run = simulate(tmp_path, "drive", params)
    assert_drive_figures(run, params)


@pytest.mark.parametrize("changes", [
    pytest.param({"set_error": 0.055}, id="set_high"),
    pytest.param({"set_error": 0.1}, id="set_far_high"),
    pytest.param({"set_error": -0.1}, id="set_far_low"),
    pytest.param({"polarity": -1}, id="wrong_sign"),
    pytest.param({"max_current": 5e-3}, id="dropout"),
])
def test_drive_not_regulating(tmp_path, changes):
    run = simulate(tmp_path, "drive", DRIVE | changes)
    assert run.returncode != 0
    assert re.search(r"(?m)^drive: VPD is not in regulation at 150 ohm$", run.log)
    assert not set(GATE_FIGURES) & set(run.figures)


def test_drive_light_load_not_regulating(tmp_path):
    # a 3 mA floor on the pass current holds VPD at 2.28 V in 760 ohm
    run = simulate(tmp_path, "drive", DRIVE | {"min_current": 3e-3})
    assert run.returncode != 0
    assert re.search(r"(?m)^drive: VPD is not in regulation at 760 ohm$", run.log)
    expected = expected_drive(DRIVE)
    printed = {name: value for name, value in run.figures.items() if name in GATE_FIGURES}
    heavy = {name: expected[name] for name in ("gate_pull_up_ohm150_ua", "gate_pull_down_ohm150_ua")}
    assert printed == pytest.approx(heavy, rel=1e-4)


@pytest.mark.parametrize("fail_above", [
    pytest.param(1.0, id="every_op"),
    pytest.param(1.65, id="forced_high"),
])
def test_drive_no_operating_point(tmp_path, fail_above):
    # regulated VPD is 1.59 V, forced 1.69 V and 1.49 V
    run = simulate(tmp_path, "drive", DRIVE | {"fail_above": fail_above})
    assert run.returncode != 0
    assert not set(GATE_FIGURES) & set(run.figures), run.figures


def test_drive_without_gate_node(tmp_path):
    fake = re.sub(r"\bPG\b", "GATE", (CASES / "fake_pctl_drive.spice").read_text())
    assert "GATE" in fake and not re.search(r"\bPG\b", fake)
    run = simulate(tmp_path, "drive", DRIVE, fake=fake)
    assert run.returncode != 0
    assert not set(GATE_FIGURES) & set(run.figures), run.figures


def test_drive_without_cell(tmp_path):
    run = simulate(tmp_path, "drive", DRIVE, fake="")
    assert run.returncode != 0
    assert not set(GATE_FIGURES) & set(run.figures)


# tracking

TRACKING_FIGURES = ["tracking_error_vramp0v4_pct", "tracking_error_vramp1v5_pct", "tracking_error_pct"]

# 0.3 ohm out, so VPD sags 0.2% into the load
TRACK = {"low_error": 0, "high_error": 0, "rout": 0.3, "fail_low": 0, "fail_high": 0}


def tracking(error, rout=TRACK["rout"]):
    return 100 * ((1 + error) * LOAD / (LOAD + rout) - 1)


# errors at VRAMP 0.4 V and 1.5 V, of opposite sign
LEVELS = {
    "worst_low_positive": (0.015, -0.008),
    "worst_low_negative": (-0.015, 0.008),
    "worst_high_negative": (0.003, -0.012),
    "worst_high_positive": (-0.003, 0.012),
}


@pytest.mark.parametrize("low_error, high_error", LEVELS.values(), ids=LEVELS.keys())
def test_track_levels(tmp_path, low_error, high_error):
    run = simulate(tmp_path, "track", TRACK | {"low_error": low_error, "high_error": high_error})
    assert run.returncode == 0, run.log[-2000:]
    assert run.figures["tracking_error_vramp0v4_pct"] == pytest.approx(tracking(low_error), abs=1e-4)
    assert run.figures["tracking_error_vramp1v5_pct"] == pytest.approx(tracking(high_error), abs=1e-4)


@pytest.mark.parametrize("low_error, high_error", [
    pytest.param(*errors, id=name)
    for name, errors in LEVELS.items()
])
def test_track_worst_keeps_sign(tmp_path, low_error, high_error):
    run = simulate(tmp_path, "track", TRACK | {"low_error": low_error, "high_error": high_error})
    assert run.returncode == 0, run.log[-2000:]
    worst = max(tracking(low_error), tracking(high_error), key=abs)
    assert run.figures["tracking_error_pct"] == pytest.approx(worst, abs=1e-4)


def test_track_error_at_pin(tmp_path):
    # an exact 1.0714 VRAMP at the pin reads only the sag into the load
    run = simulate(tmp_path, "track", TRACK)
    for name in TRACKING_FIGURES:
        assert run.figures[name] == pytest.approx(tracking(0), abs=1e-4), name


@pytest.mark.parametrize("failing", [
    pytest.param({"fail_low": 1}, id="vramp0v4"),
    pytest.param({"fail_high": 1}, id="vramp1v5"),
    pytest.param({"fail_low": 1, "fail_high": 1}, id="both"),
])
def test_track_level_without_operating_point(tmp_path, failing):
    run = simulate(tmp_path, "track", TRACK | {"low_error": 0.01, "high_error": -0.005} | failing)
    assert run.returncode != 0
    assert "tracking_error_pct" not in run.figures, run.figures


def test_track_without_vpd_port(tmp_path):
    fake = fake_text("fake_pctl_track.spice",
                     (".subckt louvra_pctl VRAMP EN VPD VPA DVDD VSS", ".subckt louvra_pctl VRAMP EN VPA DVDD VSS"),
                     ("XL VRAMP EN VPD VPA", "XL VRAMP EN OUTPUT VPA"))
    run = simulate(tmp_path, "track", TRACK, fake=fake)
    assert run.returncode != 0
    assert "tracking_error_pct" not in run.figures, run.figures


def test_track_undriven_vpd(tmp_path):
    # only the load holds VPD, at 0 V
    fake = fake_text("fake_pctl_track.spice", ("ROUT OUT VPD", "ROUT OUT SPARE"))
    run = simulate(tmp_path, "track", TRACK | {"low_error": 0.01, "high_error": -0.005}, fake=fake)
    assert run.returncode == 0, run.log[-2000:]
    for name in TRACKING_FIGURES:
        assert run.figures[name] == pytest.approx(-100), name


def test_track_without_cell(tmp_path):
    run = simulate(tmp_path, "track", TRACK, fake="")
    assert run.returncode != 0
    assert not set(TRACKING_FIGURES) & set(run.figures)


# VCAS level

def test_vcas_ratio(tmp_path):
    run = simulate(tmp_path, "vcas", {"ratio": 0.9587, "eni_stuck": 0})
    assert run.returncode == 0, run.log[-2000:]
    assert run.figures["vcas_ratio"] == pytest.approx(0.9587, abs=1e-4)


def test_vcas_latch_not_set(tmp_path):
    # ENI never rises, so the latch did not set and the ratio keeps its failing placeholder
    run = simulate(tmp_path, "vcas", {"ratio": 0.9587, "eni_stuck": 1})
    assert run.figures.get("vcas_ratio", -1) < 0
