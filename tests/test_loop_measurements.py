import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

import test_bench_measurements

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAKE = CASES / "fake_pctl_loop.spice"
SPICEINIT = test_bench_measurements.SPICEINIT
SIGNOFF_PARAMS = ".param vdd=1.8 vpa=1.8 pin_dbm=0"

# testbench values
TARGET = 3 / 2.8
SOURCE_R = 1e3
LEAD = 0.3e-9
LEVELS = [("vramp1v5", 1.5), ("vramp0v75", 0.75), ("vramp0v4", 0.4)]
LOADS = [("open", 1e12), ("ohm760", 760.0), ("ohm300", 300.0), ("ohm180", 180.0), ("ohm150", 150.0)]
DECOUPLING = [("pf200", 200e-12), ("nf1", 1e-9)]
SUPPLIES = [("vpa1v9", 1.9), ("vpa2v4", 2.4)]
CLOSED_LOOP_CASE = (1.5, 150.0, 200e-12, 2.4)

# input resistance of the fake at VRAMP
VRAMP_R = 100e3

# The testbench interpolates the crossing between points 20 a decade apart, which reads
# up to 0.4% high in frequency and 0.12 degrees off in phase on these loops.
MARGIN_TOLERANCE = 0.25
UNITY_TOLERANCE = 6e-3

# plain loop, an integrator through 2.83 MHz and a pole at 2 MHz in every case
# It crosses unity at 2 MHz, where the pole takes 45 degrees.
PLAIN = {
    "unity": 2e6 * math.sqrt(2), "pole": 2e6, "dc_gain": 1e5, "rout": 1e-3,
    "set_error": 0, "polarity": 1, "closed_offset": 0,
    "foot_gain": 1, "vpa_gain": 1, "heavy_gain": 1,
    "foot_pole": 1, "vpa_pole": 1, "heavy_pole": 1, "heavy_current": 7e-3,
    "light_gain": 1, "light_pole": 1, "light_current": 1e-6, "vpa_r": 1e12,
}

# Gains that differ from case to case, behind 20 ohm into the decoupling. The foot cases and
# some of the lighter loads at VRAMP 1.5 V have a lower unity gain than any code 11 case and
# must be left out of unity_gain_mhz.
VARIED = PLAIN | {"rout": 20.0, "pole": 6e6, "foot_gain": 0.4}

# worst margin at the fourth case, lowest code 11 unity gain at 180 ohm and VPA 1.9 V
WORST_EARLY = VARIED | {
    "foot_pole": 2.0, "vpa_gain": 0.8, "vpa_pole": 0.8, "light_pole": 0.4,
    "heavy_gain": 1.3, "heavy_current": 10e-3,
}
# worst margin at the last case, lowest code 11 unity gain at 150 ohm and VPA 2.4 V
WORST_LATE = VARIED | {
    "foot_pole": 0.2, "vpa_gain": 1.1, "vpa_pole": 1.25,
    "heavy_gain": 1.3, "heavy_pole": 0.6, "heavy_current": 2.75e-3,
    "light_pole": 0.7, "light_current": 3e-3,
}


@dataclass
class Run:
    returncode: int
    log: str
    figures: dict
    folder: Path


@dataclass
class Case:
    name: str
    vramp: float
    load: float
    decoupling: float
    vpa: float


CASE_ORDER = [
    Case(f"{level}_{load}_{decoupling}_{supply}", vramp, resistance, capacitance, vpa)
    for level, vramp in LEVELS
    for load, resistance in LOADS
    for decoupling, capacitance in DECOUPLING
    for supply, vpa in SUPPLIES
]


def parse(text):
    figures = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", text):
        try:
            figures[name.lower()] = float(value)
        except ValueError:
            pass
    return figures


def simulate(folder, params, fake=FAKE.read_text()):
    title, body = (ROOT / "bench" / "loop.sp").read_text().split("\n", 1)
    settings = " ".join(f"{name}={value:.12g}" for name, value in params.items())
    lines = [title, ".include fake_pctl_loop.spice", SIGNOFF_PARAMS, f".param {settings}", body]

    if fake is not None:
        (folder / "fake_pctl_loop.spice").write_text(fake)
    (folder / "loop.sp").write_text("\n".join(lines))
    (folder / ".spiceinit").write_text(SPICEINIT)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)
    return Run(done.returncode, done.stdout + done.stderr, parse(done.stdout), folder)


def worst_cases(log):
    match = re.search(r"(?m)^worst margin at (\w+), lowest code 11 unity gain at (\w+) and (\w+)\s*$", log)
    assert match, "no worst case line"
    return match.groups()


def assert_no_figure(run):
    if run.returncode == 0:
        given = {name: run.figures[name] for name in ("phase_margin_deg", "unity_gain_mhz") if name in run.figures}
        assert not given, f"figures from a broken loop: {given}"


# reference model of the fake

def scales(case, params):
    regulated = TARGET * case.vramp * VRAMP_R / (VRAMP_R + SOURCE_R)
    foot = case.vramp < 1
    low_vpa = case.vpa < 2.1
    current = regulated / case.load
    heavy = current > params["heavy_current"]
    light = current < params["light_current"]
    gain = ((params["foot_gain"] if foot else 1) * (params["vpa_gain"] if low_vpa else 1)
            * (params["heavy_gain"] if heavy else 1) * (params["light_gain"] if light else 1))
    pole = ((params["foot_pole"] if foot else 1) * (params["vpa_pole"] if low_vpa else 1)
            * (params["heavy_pole"] if heavy else 1) * (params["light_pole"] if light else 1))
    return gain, pole


def loop_gain(freq, case, params):
    gain, pole = scales(case, params)
    first_pole = 3 * params["unity"] / params["dc_gain"]
    forward = params["dc_gain"] * gain / ((1 + 1j * freq / first_pole) * (1 + 1j * freq / (pole * params["pole"])))

    load = 1 / load_admittance(freq, case, params)
    return forward * load / (load + params["rout"]) / 3


def load_admittance(freq, case, params):
    """The load, its decoupling behind the lead, and the resistance to VPA, which is grounded in AC."""
    omega = 2 * np.pi * freq
    branch = 1j * omega * LEAD + 1 / (1j * omega * case.decoupling)
    return 1 / case.load + 1 / branch + 1 / params["vpa_r"]


def crossing(case, params):
    """Unity-gain frequency and phase margin of a loop with a single crossing."""
    freq = np.logspace(-3, 9, 12001)
    magnitude = np.abs(loop_gain(freq, case, params))
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    assert len(falls) == 1

    low, high = freq[falls[0]], freq[falls[0] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, case, params)) >= 1:
            low = middle
        else:
            high = middle
    phase = np.degrees(np.unwrap(np.angle(loop_gain(np.append(freq[freq < low], low), case, params))))[-1]
    return low, 180 + phase


def closed_loop(freq, params):
    vramp, load, decoupling, vpa = CLOSED_LOOP_CASE
    case = Case("closed", vramp, load, decoupling, vpa)
    loop = loop_gain(freq, case, params)
    return TARGET * loop / (1 + loop)


# loop gain read back

@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("plain"), PLAIN)


def test_plain_loop_margin_and_unity(plain):
    assert plain.figures["phase_margin_deg"] == pytest.approx(45.0, abs=0.05)
    assert plain.figures["unity_gain_mhz"] == pytest.approx(2.0, rel=2e-3)


def test_plain_loop_every_case(plain):
    for case in CASE_ORDER:
        assert plain.figures[f"margin_{case.name}_deg"] == pytest.approx(45.0, abs=0.05), case.name
        assert plain.figures[f"unity_{case.name}_mhz"] == pytest.approx(2.0, rel=2e-3), case.name
    printed = re.findall(r"(?m)^margin_(\w+)_deg = ", plain.log)
    assert printed == [case.name for case in CASE_ORDER]


@pytest.mark.parametrize("params, margin_case, unity_case, midramp_case", [
    pytest.param(WORST_EARLY, "vramp1v5_open_nf1_vpa2v4", "vramp1v5_ohm180_nf1_vpa1v9",
                 "vramp0v75_ohm150_nf1_vpa1v9", id="worst_early"),
    pytest.param(WORST_LATE, "vramp0v4_ohm150_nf1_vpa2v4", "vramp1v5_ohm150_nf1_vpa2v4",
                 "vramp0v75_ohm150_nf1_vpa2v4", id="worst_late"),
])
def test_worst_cases(tmp_path, params, margin_case, unity_case, midramp_case):
    run = simulate(tmp_path, params)
    expected = {case.name: crossing(case, params) for case in CASE_ORDER}
    for name, (unity, margin) in expected.items():
        assert run.figures[f"margin_{name}_deg"] == pytest.approx(margin, abs=MARGIN_TOLERANCE), name
        assert run.figures[f"unity_{name}_mhz"] == pytest.approx(unity / 1e6, rel=UNITY_TOLERANCE), name

    # the model puts the worst cases where the names say, with lower unity gains left out
    code_11 = [case.name for case in CASE_ORDER if case.vramp > 1 and case.load < 200]
    midramp = [case.name for case in CASE_ORDER if case.vramp == 0.75 and case.load < 200]
    assert min(expected, key=lambda name: expected[name][1]) == margin_case
    assert min(code_11, key=lambda name: expected[name][0]) == unity_case
    assert min(midramp, key=lambda name: expected[name][0]) == midramp_case
    foot = [name for name in expected if name.startswith("vramp0v4")]
    lighter = [name for name in expected if name.startswith("vramp1v5") and name not in code_11]
    assert min(expected[name][0] for name in foot) < expected[unity_case][0]
    assert min(expected[name][0] for name in lighter) < expected[unity_case][0]

    assert run.figures["phase_margin_deg"] == pytest.approx(expected[margin_case][1], abs=MARGIN_TOLERANCE)
    assert run.figures["unity_gain_mhz"] == pytest.approx(expected[unity_case][0] / 1e6, rel=UNITY_TOLERANCE)
    assert run.figures["unity_midramp_mhz"] == pytest.approx(expected[midramp_case][0] / 1e6, rel=UNITY_TOLERANCE)
    assert worst_cases(run.log) == (margin_case, unity_case, midramp_case)


# closed-loop response

def read_closed_loop(run):
    rows = [line.split() for line in (run.folder / "closed_loop.txt").read_text().splitlines() if line.strip()]
    assert all(len(row) == 3 for row in rows)
    return np.array(rows, dtype=float)


@pytest.mark.parametrize("params", [PLAIN, WORST_LATE], ids=["plain", "output_pole"])
def test_closed_loop_file(tmp_path, params):
    run = simulate(tmp_path, params)
    data = read_closed_loop(run)
    freq = data[:, 0]
    assert len(freq) == 121
    assert freq[0] == pytest.approx(1e3) and freq[-1] == pytest.approx(1e9)
    assert np.diff(np.log10(freq)) == pytest.approx(0.05)

    assert data[0, 1] == pytest.approx(1.0714, abs=1e-4)
    response = data[:, 1] + 1j * data[:, 2]
    assert np.abs(response - closed_loop(freq, params)).max() < 1e-4


@pytest.mark.parametrize("params", [PLAIN, WORST_LATE], ids=["plain", "output_pole"])
def test_supply_feedthrough(tmp_path, params):
    # 10 kohm from VPA, against the closed loop's output admittance at 1 MHz
    params = params | {"vpa_r": 10e3}
    run = simulate(tmp_path, params)
    vramp, load, decoupling, vpa = CLOSED_LOOP_CASE
    case = Case("closed", vramp, load, decoupling, vpa)
    first_pole = 3 * params["unity"] / params["dc_gain"]
    gain, pole = scales(case, params)
    forward = params["dc_gain"] * gain / ((1 + 1j * 1e6 / first_pole) * (1 + 1j * 1e6 / (pole * params["pole"])))
    node = load_admittance(1e6, case, params) + 1 / params["rout"]
    expected = (1 / params["vpa_r"]) / (node + forward / (3 * params["rout"]))
    assert run.figures["vpd_vpa_1mhz_db"] == pytest.approx(20 * math.log10(abs(expected)), abs=0.01)


def test_closed_loop_sign(plain):
    # a lagging response, so the imaginary part is negative below the loop bandwidth
    data = read_closed_loop(plain)
    assert (data[data[:, 0] < 1e6, 2] < 0).all()


# loops the testbench must refuse

@pytest.mark.parametrize("changes", [
    pytest.param({"foot_gain": 1e4, "foot_pole": 1e4}, id="foot"),
    pytest.param({"heavy_gain": 1e4, "heavy_pole": 1e4}, id="code_11"),
])
def test_no_unity_crossing(tmp_path, changes):
    # above unity up to 1 GHz in some cases, the rest as in the plain loop
    run = simulate(tmp_path, PLAIN | changes)
    assert_no_figure(run)


def test_loop_gain_below_one(tmp_path):
    run = simulate(tmp_path, PLAIN | {"dc_gain": 1.5})
    assert_no_figure(run)


def test_positive_feedback(tmp_path):
    # rests at the same point with the sign of the loop turned over
    run = simulate(tmp_path, PLAIN | {"polarity": -1})
    assert_no_figure(run)


def test_set_point_error(tmp_path):
    run = simulate(tmp_path, PLAIN | {"set_error": 0.05})
    assert_no_figure(run)


def test_opened_loop_rests_elsewhere(tmp_path):
    run = simulate(tmp_path, PLAIN | {"closed_offset": 5e-3})
    assert_no_figure(run)


def test_without_fake(tmp_path):
    run = simulate(tmp_path, PLAIN, fake=None)
    assert_no_figure(run)


def test_without_feedback_port(tmp_path):
    fake = FAKE.read_text().replace("VSS TAP FBIN\n", "VSS TAP\n", 1)
    assert fake != FAKE.read_text()
    run = simulate(tmp_path, PLAIN, fake=fake)
    assert_no_figure(run)


def test_tap_not_driven(tmp_path):
    fake = FAKE.read_text().replace("RTAP TH TAP 100k", "RTAP TH SPARE 100k")
    assert fake != FAKE.read_text()
    run = simulate(tmp_path, PLAIN, fake=fake)
    assert_no_figure(run)


def test_amplifier_reads_tap(tmp_path):
    # the loop closes inside the cell, so nothing passes the break at the testbench
    fake = FAKE.read_text().replace("* (v(SET) - v(FBIN))", "* (v(SET) - v(TAP))")
    assert fake != FAKE.read_text()
    run = simulate(tmp_path, PLAIN, fake=fake)
    assert_no_figure(run)


def test_ideal_feedback_input(tmp_path):
    # FBIN draws no current, so the current injection returns exactly zero and its ratio is undefined
    fake = (FAKE.read_text().replace("RIN FBIN VSS 100k\n", "")
            .replace("ETAP TH VSS VPD VSS {2 / 3}", "ETAP TH VSS VPD VSS {1 / 3}"))
    assert fake.count("RIN") == 0 and "{1 / 3}" in fake
    run = simulate(tmp_path, PLAIN, fake=fake)
    assert_no_figure(run)
