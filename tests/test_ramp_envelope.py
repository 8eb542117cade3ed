import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import test_bench_measurements

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import ramp_envelope  # noqa: E402

F0 = 915e6
PERIOD = 1 / F0
HELD = 1.6
STEP = 10e-12

TIMING_CASES = {"rise": CASES / "ramp_rise_timing.txt", "fall": CASES / "ramp_fall_timing.txt"}
TIMINGS = {edge: ramp_envelope.read_timing(path) for edge, path in TIMING_CASES.items()}
EDGES = list(TIMINGS)
RISE = TIMINGS["rise"]
FALL = TIMINGS["fall"]
RISE_END = RISE["rise_start"] + RISE["ramp_time"]
FALL_END = FALL["fall_start"] + FALL["ramp_time"]
# the middle of each ramp, for disturbances on it
MIDDLE = {"rise": RISE["rise_start"] + RISE["ramp_time"] / 2, "fall": FALL["fall_start"] + FALL["ramp_time"] / 2}

SHARED_FIGURES = {"vpd_held_v", "envelope_held_v", "envelope_reversals", "vpd_ramp_error_pct",
                  "envelope_slope_ratio", "envelope_lag_ns"}
EDGE_FIGURES = {"rise": SHARED_FIGURES | {"vpd_overshoot_pct", "vpd_settle_pct"},
                "fall": SHARED_FIGURES | {"envelope_after_fall_pct"}}


def profile(time, timing, delay=0.0, late=0.0):
    """The raised-cosine ramp, 0 to 1 for the rise and 1 to 0 for the fall.

    A delay moves the whole ramp; a late ramp starts late and still ends on time.
    """
    start = (timing["rise_start"] if timing["edge"] == "rise" else timing["fall_start"]) + delay + late
    progress = np.clip((time - start) / (timing["ramp_time"] - late), 0, 1)
    rising = 0.5 * (1 - np.cos(np.pi * progress))
    return rising if timing["edge"] == "rise" else 1 - rising


def pulse(time, centre, size, width):
    """Flat at size for width either side of centre, with 2 ns edges, so that whole cycles see it."""
    return size * np.clip((width + 2e-9 - np.abs(time - centre)) / 2e-9, 0, 1)


def burst(timing, vpd_pulses=(), envelope_pulses=(), cycle_noise=0.0, amplitude=1.0, ripple=0.0, lag=0.0,
          late=0.0):
    """Waveforms of one edge: VPD follows the ramp to or from HELD, RFOUT's envelope follows VPD."""
    time = np.arange(0, timing["stop_time"] + STEP / 2, STEP)
    shape = profile(time, timing)
    vpd = HELD * shape
    for centre, size, width in vpd_pulses:
        vpd += pulse(time, centre, size, width)
    envelope = amplitude * (vpd / HELD - shape + profile(time, timing, lag, late))
    vpd += ripple * np.sin(2 * np.pi * F0 * time + 1.0)
    for centre, size, width in envelope_pulses:
        envelope += amplitude * pulse(time, centre, size, width)
    if cycle_noise:
        draws = np.random.default_rng(7).uniform(-1, 1, int(timing["stop_time"] / PERIOD) + 2)
        envelope *= 1 + cycle_noise * draws[(time / PERIOD).astype(int)]
    rfout = envelope * np.sin(2 * np.pi * F0 * time + 0.4) + 0.05 * amplitude * np.sin(4 * np.pi * F0 * time)
    vramp = HELD / 1.0714 * shape
    return {"time": time, "v(rfout)": rfout, "v(vpd)": vpd, "v(vramp)": vramp}


def write_waves(folder, waves, rows=None, columns=ramp_envelope.COLUMNS):
    data = np.column_stack([waves[name] for name in columns])
    if rows is not None:
        data = data[rows]
    header = " ".join(f"{name:<17}" for name in columns)
    np.savetxt(folder / ramp_envelope.WAVES, data, fmt="%.10e", header=header, comments=" ")


def script(folder=None, environment=None):
    command = [sys.executable, str(ROOT / "scripts" / "ramp_envelope.py")]
    if folder is not None:
        command.append(str(folder))
    return subprocess.run(command, capture_output=True, text=True, timeout=120, env=environment)


def run_script(folder=None, environment=None):
    done = script(folder, environment)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stderr


# VPD on the rise: an overshoot after the ramp and errors in the settling window
OVERSHOOT = (RISE_END + 100e-9, 0.015 * HELD, 30e-9)
SETTLE_LOW = (1.95e-6, -8e-3, 5e-9)
SETTLE_HIGH = (2.0e-6, 5e-3, 5e-9)

# VPD offsets over each edge's held window, and away from it
HELD_INSIDE = {"rise": (RISE["stop_time"] - 25e-9, 0.01, 25e-9), "fall": (FALL["fall_start"] - 25e-9, 0.01, 25e-9)}
HELD_OUTSIDE = {"rise": (1.75e-6, -0.05, 40e-9), "fall": (250e-9, -0.05, 240e-9)}


@pytest.fixture(scope="module")
def known():
    return {"rise": ramp_envelope.figures(RISE, burst(RISE, [OVERSHOOT, SETTLE_LOW, SETTLE_HIGH])),
            "fall": ramp_envelope.figures(FALL, burst(FALL))}


def edge_figures(edge, **changes):
    return ramp_envelope.figures(TIMINGS[edge], burst(TIMINGS[edge], **changes))


# held values

@pytest.mark.parametrize("edge", EDGES)
def test_figure_names(known, edge):
    assert set(known[edge]) == EDGE_FIGURES[edge]


@pytest.mark.parametrize("edge", EDGES)
def test_held_values(known, edge):
    assert known[edge]["vpd_held_v"] == pytest.approx(HELD, abs=1e-6)
    assert known[edge]["envelope_held_v"] == pytest.approx(1.0, rel=2e-3)


@pytest.mark.parametrize("edge", EDGES)
def test_held_window(edge):
    # the last 50 ns of the rise's run, the 50 ns before the fall
    inside = edge_figures(edge, vpd_pulses=[HELD_INSIDE[edge]])
    outside = edge_figures(edge, vpd_pulses=[HELD_OUTSIDE[edge]])
    assert inside["vpd_held_v"] == pytest.approx(HELD + 0.01, abs=1e-6)
    assert inside["envelope_held_v"] == pytest.approx((HELD + 0.01) / HELD, rel=2e-3)
    assert outside["vpd_held_v"] == pytest.approx(HELD, abs=1e-6)
    assert outside["envelope_held_v"] == pytest.approx(1.0, rel=2e-3)


# overshoot and settling on the rise

def test_overshoot(known):
    assert known["rise"]["vpd_overshoot_pct"] == pytest.approx(1.5, abs=1e-3)


def test_no_overshoot_reads_zero():
    # a VPD that only approaches its held value from below
    figures = edge_figures("rise")
    assert figures["vpd_overshoot_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["vpd_overshoot_pct"] >= 0


def test_settling_error(known):
    assert known["rise"]["vpd_settle_pct"] == pytest.approx(100 * 8e-3 / HELD, abs=1e-4)


def test_settling_error_other_order():
    figures = edge_figures("rise", vpd_pulses=[OVERSHOOT, (SETTLE_LOW[0], 5e-3, 5e-9), (SETTLE_HIGH[0], 8e-3, 5e-9)])
    assert figures["vpd_settle_pct"] == pytest.approx(100 * 8e-3 / HELD, abs=1e-4)


def test_overshoot_outside_settling_window():
    assert edge_figures("rise", vpd_pulses=[OVERSHOOT])["vpd_settle_pct"] == pytest.approx(0, abs=1e-4)


def test_settling_against_held_window():
    # VPD 10 mV off over the last 50 ns moves the held value, so the rest of the window reads 10 mV off
    figures = edge_figures("rise", vpd_pulses=[HELD_INSIDE["rise"]])
    assert figures["vpd_settle_pct"] == pytest.approx(100 * 0.01 / (HELD + 0.01), rel=1e-3)
    assert figures["vpd_overshoot_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("edge", EDGES)
def test_carrier_ripple_ignored(edge):
    # 5 mV of ripple at the carrier on VPD is neither overshoot, settling error nor tracking error
    figures = edge_figures(edge, ripple=5e-3)
    assert figures["vpd_ramp_error_pct"] == pytest.approx(0, abs=2e-3)
    assert figures["vpd_held_v"] == pytest.approx(HELD, abs=1e-5)
    if edge == "rise":
        assert figures["vpd_overshoot_pct"] == pytest.approx(0, abs=2e-3)
        assert figures["vpd_settle_pct"] == pytest.approx(0, abs=2e-3)


# tracking and the envelope left after the fall

@pytest.mark.parametrize("edge", EDGES)
def test_ramp_tracking(known, edge):
    # the rise's overshoot comes after its ramp and is no tracking error
    assert known[edge]["vpd_ramp_error_pct"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("edge, size", [("rise", -0.05), ("fall", 0.08)])
def test_ramp_tracking_error(edge, size):
    figures = edge_figures(edge, vpd_pulses=[(MIDDLE[edge], size, 20e-9)])
    assert figures["vpd_ramp_error_pct"] == pytest.approx(100 * abs(size) / HELD, rel=1e-3)


def test_envelope_after_clean_fall(known):
    assert known["fall"]["envelope_after_fall_pct"] == pytest.approx(0, abs=0.1)


def test_vpd_left_high_after_fall():
    # VPD stuck at 0.3 of its held value once VRAMP is back at 0
    waves = burst(FALL)
    stuck = np.maximum(waves["v(vpd)"], 0.3 * HELD * (waves["time"] > FALL["fall_start"] + 0.5 * FALL["ramp_time"]))
    waves["v(vpd)"] = stuck
    waves["v(rfout)"] = stuck / HELD * np.sin(2 * np.pi * F0 * waves["time"])
    figures = ramp_envelope.figures(FALL, waves)
    assert figures["envelope_after_fall_pct"] == pytest.approx(30, rel=2e-3)
    assert figures["vpd_ramp_error_pct"] == pytest.approx(30, rel=2e-3)


def test_envelope_after_fall_from_fall_end():
    # an envelope step that dies out before the fall ends is not left after it, one that lasts is
    figures = edge_figures("fall", envelope_pulses=[(FALL_END - 20e-9, 0.2, 10e-9)])
    assert figures["envelope_after_fall_pct"] == pytest.approx(0, abs=0.1)
    figures = edge_figures("fall", envelope_pulses=[(FALL["stop_time"], 0.2, 60e-9)])
    assert figures["envelope_after_fall_pct"] == pytest.approx(20, rel=2e-3)


# reversals of the envelope

@pytest.mark.parametrize("edge", EDGES)
def test_monotonic_envelope(known, edge):
    assert known[edge]["envelope_reversals"] == 0


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("size", [-0.05, 0.05], ids=["dip", "bump"])
def test_envelope_dip(edge, size):
    # down then up again on the ramp, or up then down
    assert edge_figures(edge, envelope_pulses=[(MIDDLE[edge], size, 5e-9)])["envelope_reversals"] == 2


@pytest.mark.parametrize("edge", EDGES)
def test_envelope_small_dip_ignored(edge):
    assert edge_figures(edge, envelope_pulses=[(MIDDLE[edge], -0.005, 5e-9)])["envelope_reversals"] == 0


@pytest.mark.parametrize("edge, centre", [("rise", 1.75e-6), ("fall", 300e-9)])
def test_envelope_dip_off_the_ramp(edge, centre):
    # reversals are counted on the ramp alone, not in the hold
    assert edge_figures(edge, envelope_pulses=[(centre, -0.05, 5e-9)])["envelope_reversals"] == 0


@pytest.mark.parametrize("edge", EDGES)
def test_envelope_noise_against_threshold(edge):
    # cycle-to-cycle steps of up to 0.4% stay under the 1% threshold, up to 3% do not
    assert edge_figures(edge, cycle_noise=0.002)["envelope_reversals"] == 0
    assert edge_figures(edge, cycle_noise=0.015)["envelope_reversals"] > 0


@pytest.mark.parametrize("edge", EDGES)
def test_envelope_threshold_scales_with_level(edge):
    # the same dip in proportion at a tenth of the amplitude counts, and a tenth of the
    # small dip still does not
    dipped = edge_figures(edge, envelope_pulses=[(MIDDLE[edge], -0.05, 5e-9)], amplitude=0.1)
    assert dipped["envelope_reversals"] == 2
    assert dipped["envelope_held_v"] == pytest.approx(0.1, rel=2e-3)
    small = edge_figures(edge, envelope_pulses=[(MIDDLE[edge], -0.005, 5e-9)], amplitude=0.1)
    assert small["envelope_reversals"] == 0


@pytest.mark.parametrize("values, rising, expected", [
    ([0, 1, 2, 3, 4], True, 0),
    ([4, 3, 2, 1, 0], False, 0),
    ([4, 3, 2, 1, 0], True, 1),
    ([0, 1, 2, 1.5, 2.5], True, 2),
    ([3, 2, 1, 1.5, 0.5], False, 2),
    ([0, 1, 2, 1.95, 2.5], True, 0),
    ([0, 1, 2, 3, 2.5], True, 1),
])
def test_count_reversals(values, rising, expected):
    assert ramp_envelope.count_reversals(np.array(values, dtype=float), rising, 0.1) == expected


def test_count_reversals_needs_threshold():
    with pytest.raises(ramp_envelope.RampDataError):
        ramp_envelope.count_reversals(np.array([0.0, 1.0]), True, 0.0)


# slope and lag of the envelope against VRAMP

@pytest.mark.parametrize("edge", EDGES)
def test_slope_ratio_clean(known, edge):
    assert known[edge]["envelope_slope_ratio"] == pytest.approx(1, abs=0.02)


@pytest.mark.parametrize("edge", EDGES)
def test_slope_ratio_late_ramp(edge):
    # a ramp 300 ns late that still ends on time is steeper by 1/0.7, and crosses half height 150 ns late
    late = 0.3 * TIMINGS[edge]["ramp_time"]
    figures = edge_figures(edge, late=late)
    assert figures["envelope_slope_ratio"] == pytest.approx(1 / 0.7, rel=0.02)
    assert figures["envelope_lag_ns"] == pytest.approx(1e9 * late / 2, abs=2)


@pytest.mark.parametrize("edge", EDGES)
def test_slope_ratio_unchanged_by_delay(edge):
    assert edge_figures(edge, lag=50e-9)["envelope_slope_ratio"] == pytest.approx(1, abs=0.02)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("lag", [0.0, 20e-9, 50e-9, -20e-9], ids=["none", "20ns", "50ns", "ahead"])
def test_envelope_lag(known, edge, lag):
    figures = known[edge] if lag == 0 else edge_figures(edge, lag=lag)
    assert figures["envelope_lag_ns"] == pytest.approx(1e9 * lag, abs=2)


def test_cycle_envelope_amplitude():
    # uneven steps, as the simulator takes them
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(2e-12, 8e-12, 20000))
    signal = 0.8 * np.sin(2 * np.pi * F0 * time + 1.1) + 0.2 * np.sin(6 * np.pi * F0 * time)
    starts, amplitude = ramp_envelope.cycle_envelope(time, signal)
    assert len(starts) == math.floor(time[-1] / PERIOD) - math.ceil(time[0] / PERIOD)
    assert amplitude == pytest.approx(np.full(len(amplitude), 0.8), rel=1e-3)


# the script on files

def run_folder(folder, edge, waves=None, timing=True):
    if timing:
        shutil.copy(TIMING_CASES[edge], folder / ramp_envelope.TIMING)
    if waves is not False:
        write_waves(folder, burst(TIMINGS[edge]) if waves is None else waves)
    return folder


def assert_fails(folder=None, environment=None, reason=""):
    code, figures, message = run_script(folder, environment)
    assert code != 0
    assert not figures
    assert re.match(r"ramp_envelope: \S", message), message
    assert reason in message


@pytest.mark.parametrize("edge", EDGES)
def test_script_layout(tmp_path, known, edge):
    waves = burst(RISE, [OVERSHOOT, SETTLE_LOW, SETTLE_HIGH]) if edge == "rise" else burst(FALL)
    code, figures, message = run_script(run_folder(tmp_path, edge, waves))
    assert code == 0, message
    assert set(figures) == EDGE_FIGURES[edge]
    for name, value in known[edge].items():
        assert figures[name] == pytest.approx(value, rel=1e-4, abs=1e-6)


def test_script_reads_signoff_dir(tmp_path):
    run_folder(tmp_path, "fall")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    code, figures, _ = run_script(environment=environment)
    assert code == 0
    assert set(figures) == EDGE_FIGURES["fall"]


def test_script_reversals_are_whole(tmp_path):
    run_folder(tmp_path, "rise", burst(RISE, envelope_pulses=[(MIDDLE["rise"], -0.05, 5e-9)]))
    done = script(tmp_path)
    assert done.returncode == 0
    assert re.search(r"(?m)^envelope_reversals = 2$", done.stdout)


@pytest.mark.parametrize("edge", EDGES)
def test_missing_waves(tmp_path, edge):
    assert_fails(run_folder(tmp_path, edge, waves=False), reason="cannot read")


@pytest.mark.parametrize("edge", EDGES)
def test_missing_timing(tmp_path, edge):
    assert_fails(run_folder(tmp_path, edge, timing=False), reason="cannot read")


def test_garbled_waves(tmp_path):
    run_folder(tmp_path, "rise", waves=False)
    shutil.copy(CASES / "ramp_waves_garbled.txt", tmp_path / ramp_envelope.WAVES)
    assert_fails(tmp_path, reason="not a number")


def test_short_row(tmp_path):
    path = run_folder(tmp_path, "rise") / ramp_envelope.WAVES
    path.write_text(path.read_text() + " 2.2e-06  1.0e-03\n")
    assert_fails(tmp_path, reason="rows are not 4 values wide")


def test_empty_waves(tmp_path):
    run_folder(tmp_path, "fall", waves=False)
    (tmp_path / ramp_envelope.WAVES).write_text("")
    assert_fails(tmp_path, reason="found none")


@pytest.mark.parametrize("edge, end", [("rise", 1.9e-6), ("fall", 1.3e-6)])
def test_waves_end_early(tmp_path, edge, end):
    # a transient that stopped before the end of the edge's run
    run_folder(tmp_path, edge, waves=False)
    write_waves(tmp_path, burst(TIMINGS[edge]), rows=slice(0, int(end / STEP)))
    assert_fails(tmp_path, reason="not over the burst's")


def test_waves_start_late(tmp_path):
    run_folder(tmp_path, "fall", waves=False)
    write_waves(tmp_path, burst(FALL), rows=slice(1000, None))
    assert_fails(tmp_path, reason="the waveforms run from 1e-08 s")


def test_old_columns(tmp_path):
    # the single bench's waves, with VPA after VRAMP
    waves = burst(RISE)
    waves["v(vpa)"] = np.full_like(waves["time"], 2.4)
    run_folder(tmp_path, "rise", waves=False)
    write_waves(tmp_path, waves, columns=ramp_envelope.COLUMNS + ["v(vpa)"])
    assert_fails(tmp_path, reason="expected the columns")


def test_renamed_column(tmp_path):
    path = run_folder(tmp_path, "rise") / ramp_envelope.WAVES
    path.write_text(path.read_text().replace("v(vpd)", "v(vpa)", 1))
    assert_fails(tmp_path, reason="expected the columns")


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_not_finite(tmp_path, value):
    path = run_folder(tmp_path, "fall") / ramp_envelope.WAVES
    lines = path.read_text().split("\n")
    lines[5000] = re.sub(r"^(\s*\S+\s+)\S+", rf"\g<1>{value}", lines[5000])
    path.write_text("\n".join(lines))
    assert_fails(tmp_path, reason="not finite")


@pytest.mark.parametrize("edge", EDGES)
def test_dead_vpd(tmp_path, edge):
    waves = burst(TIMINGS[edge])
    waves["v(vpd)"] = np.zeros_like(waves["time"])
    assert_fails(run_folder(tmp_path, edge, waves), reason="VPD holds at 0 V")


@pytest.mark.parametrize("edge", EDGES)
def test_dead_rfout(tmp_path, edge):
    waves = burst(TIMINGS[edge])
    waves["v(rfout)"] = np.zeros_like(waves["time"])
    assert_fails(run_folder(tmp_path, edge, waves), reason="envelope is zero")


def test_envelope_never_falls(tmp_path):
    # RFOUT held at full amplitude through the fall has no half-height crossing to time
    waves = burst(FALL)
    waves["v(rfout)"] = np.sin(2 * np.pi * F0 * waves["time"])
    assert_fails(run_folder(tmp_path, "fall", waves), reason="no falling crossing")


def test_timing_names_both_edges(tmp_path):
    # the single bench's timing, with the rise and the fall in one run
    run_folder(tmp_path, "rise", timing=False)
    shutil.copy(CASES / "ramp_burst_timing.txt", tmp_path / ramp_envelope.TIMING)
    assert_fails(tmp_path, reason="or both")


@pytest.mark.parametrize("edge, change, reason", [
    ("rise", ("rise_start = 4E-07\n", ""), "neither rise_start nor fall_start"),
    ("fall", ("fall_start = 6E-07\n", ""), "neither rise_start nor fall_start"),
    ("rise", ("rise_start = 4E-07\n", "rise_start = 4E-07\nfall_start = 6E-07\n"), "or both"),
    ("rise", ("ramp_time = 1E-06\n", ""), "missing ramp_time"),
    ("fall", ("stop_time = 1.65E-06\n", ""), "missing stop_time"),
    ("rise", ("ramp_time = 1E-06", "ramp_time = 1E-O6"), "ramp_time is not a number"),
    ("fall", ("stop_time = 1.65E-06", "stop_time 1.65E-06"), "not 'name = value'"),
    ("fall", ("ramp_time = 1E-06", "ramp_time = nan"), "not finite: ramp_time"),
    ("rise", ("stop_time = 2.1E-06", "stop_time = inf"), "not finite: stop_time"),
    ("rise", ("stop_time = 2.1E-06", "stop_time = 1.9E-06"), "out of order"),
    ("fall", ("stop_time = 1.65E-06", "stop_time = 1.62E-06"), "out of order"),
    ("fall", ("fall_start = 6E-07", "fall_start = 3E-08"), "out of order"),
    ("rise", ("ramp_time = 1E-06", "ramp_time = -1E-06"), "out of order"),
], ids=["rise_neither", "fall_neither", "both", "no_ramp_time", "no_stop_time", "garbled", "no_equals", "nan",
        "inf", "rise_short", "fall_short", "no_held_window", "negative_ramp"])
def test_bad_timing(tmp_path, edge, change, reason):
    run_folder(tmp_path, edge, timing=False)
    text = TIMING_CASES[edge].read_text()
    assert change[0] in text
    (tmp_path / ramp_envelope.TIMING).write_text(text.replace(*change, 1))
    assert_fails(tmp_path, reason=reason)


def test_no_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    assert_fails(environment=environment, reason="give the run folder")


def test_folder_not_there(tmp_path):
    assert_fails(tmp_path / "absent", reason="cannot read")


# the decks around an ideal stand-in for louvra

INCLUDE = ".include schematic/louvra.spice"
# The decks include bench/supplies.inc by a path from the project's root, as under signoff.
SPICEINIT = test_bench_measurements.SPICEINIT
VDD = 1.8
RVPA = 0.3
RLOAD = 50.0
FAKE_VPA_CURRENT = 10e-3
FAKE_DVDD_CURRENT = 1e-3
VRAMP_DIVIDER = 700e3 / (700e3 + 1e3)


def simulate(bench, params, folder, fake=None, timeout=300):
    deck = (ROOT / "bench" / f"{bench}.sp").read_text()
    assert deck.count(INCLUDE) == 1
    settings = " ".join(f"{name}={value:.9e}" for name, value in params.items())
    deck = deck.replace(INCLUDE, f".include fake_louvra.sp\n.param {settings}")
    fake = fake or (CASES / f"fake_louvra_{bench}.sp").read_text()
    (folder / "fake_louvra.sp").write_text(fake)
    (folder / f"{bench}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=timeout)
    figures = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", done.stdout):
        try:
            figures[name.lower()] = float(value)
        except ValueError:
            pass
    return done.returncode, figures


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * RLOAD) / 1e-3)


def assert_no_figures(code, figures, names):
    if code == 0:
        given = {name: figures[name] for name in names if name in figures}
        assert not given, f"figures from a broken run: {given}"


# flat.sp

FLAT = {"vdd": VDD, "vpa": 1.8, "pin_dbm": 0, "vpd_dc": 1.6, "fail_above": 10}
FLAT_FIGURES = ["pout_1v8_dbm", "pout_2v1_dbm", "pout_2v4_dbm", "pout_spread_db", "pout_min_dbm"]


@pytest.mark.parametrize("amplitudes", [(1.0, 1.1, 1.2), (1.2, 1.1, 1.0), (1.1, 0.9, 1.0)],
                         ids=["rising", "falling", "middle_low"])
def test_flat_power(tmp_path, amplitudes):
    params = FLAT | dict(zip(("amp_1v8", "amp_2v1", "amp_2v4"), amplitudes))
    code, figures = simulate("flat", params, tmp_path)
    assert code == 0
    expected = [dbm(amplitude) for amplitude in amplitudes]
    for name, value in zip(FLAT_FIGURES, expected):
        assert figures[name] == pytest.approx(value, abs=0.01)
    assert figures["pout_spread_db"] == pytest.approx(max(expected) - min(expected), abs=0.01)
    assert figures["pout_min_dbm"] == pytest.approx(min(expected), abs=0.01)
    for name, supply in (("vpa_1v8_v", 1.8), ("vpa_2v1_v", 2.1), ("vpa_2v4_v", 2.4)):
        assert figures[name] == pytest.approx(supply - RVPA * FAKE_VPA_CURRENT, abs=1e-4)
    assert figures["vpd_2v1_v"] == pytest.approx(FLAT["vpd_dc"], abs=1e-6)


@pytest.mark.parametrize("fail_above", [2.0, 2.3], ids=["second", "third"])
def test_flat_incomplete_transient(tmp_path, fail_above):
    params = FLAT | {"amp_1v8": 1.0, "amp_2v1": 1.1, "amp_2v4": 1.2, "fail_above": fail_above}
    code, figures = simulate("flat", params, tmp_path)
    assert_no_figures(code, figures, FLAT_FIGURES)


# restart.sp

RESTART = {"vdd": VDD, "vpa": 2.4, "pin_dbm": 0, "vpd_enable": 0.03, "amp_before": 1.2,
           "amp_after": 0.02, "vcas_dc": 1.7, "fail_after": 1}


@pytest.mark.parametrize("vpd_enable", [0.03, -0.02], ids=["above", "below"])
def test_restart(tmp_path, vpd_enable):
    code, figures = simulate("restart", RESTART | {"vpd_enable": vpd_enable}, tmp_path)
    assert code == 0
    assert figures["vpd_at_enable_v"] == pytest.approx(abs(vpd_enable), abs=1e-6)
    assert figures["vpd_at_disable_v"] == pytest.approx(1.9, abs=1e-6)
    # the window after the restart, not the full power before it
    assert figures["pout_dbm"] == pytest.approx(dbm(RESTART["amp_after"]), abs=0.01)
    dvdd_pin = VDD - 0.5 * FAKE_DVDD_CURRENT
    assert figures["vcas_ratio"] == pytest.approx(RESTART["vcas_dc"] / dvdd_pin, rel=1e-5)


@pytest.mark.parametrize("fail_after", [0.6e-6, 1.69e-6], ids=["before_enable", "in_window"])
def test_restart_incomplete_transient(tmp_path, fail_after):
    code, figures = simulate("restart", RESTART | {"fail_after": fail_after}, tmp_path)
    assert_no_figures(code, figures, ["vpd_at_enable_v", "pout_dbm"])


# ramp_rise.sp and ramp_fall.sp, with the post script on what each wrote

RAMP = {"vdd": VDD, "vpa": 2.4, "pin_dbm": 0, "amplitude": 1.0, "drain_peak": 7.1, "lag": 0, "dip": 0,
        "fail_after": 1}
RAMP_EDGES = {"rise": RAMP | {"overshoot": 0.02, "settle_error": -0.01}, "fall": RAMP | {"vpd_floor": 0}}
UNITS = ["peak_m0", "peak_a0", "peak_a1", "peak_b0", "peak_b1", "peak_b2", "peak_b3"]
LOWER_PEAKS = [1.31, 1.45, 1.12, 1.58, 1.27, 1.40]
PEAK_FIGURES = ["thick_drain_peak_v", "thin_drain_peak_v"]
# VPD's held value is 1.07 times the VRAMP pin behind the host's 1 kohm and the stand-in's 700 kohm
DECK_HELD = 1.07 * 1.5 * VRAMP_DIVIDER


def ramp_run(edge, folder, peaks, fake=None, **changes):
    code, figures = simulate(f"ramp_{edge}", RAMP_EDGES[edge] | dict(zip(UNITS, peaks)) | changes, folder, fake)
    post_code, post, _ = run_script(folder)
    return code, figures, post_code, post


@pytest.fixture(scope="module")
def ramp_known(tmp_path_factory):
    runs = {}

    def run(edge):
        if edge not in runs:
            folder = tmp_path_factory.mktemp(f"ramp_{edge}")
            runs[edge] = folder, ramp_run(edge, folder, [1.62] + LOWER_PEAKS)
        return runs[edge]

    return run


@pytest.mark.parametrize("edge", EDGES)
def test_ramp_peaks(ramp_known, edge):
    _, (code, figures, _, _) = ramp_known(edge)
    assert code == 0
    assert figures["thick_drain_peak_v"] == pytest.approx(RAMP["drain_peak"], abs=1e-6)
    assert figures["thin_drain_peak_v"] == pytest.approx(1.62, abs=1e-6)


def test_ramp_thin_peak_largest_last(tmp_path):
    code, figures, _, _ = ramp_run("fall", tmp_path, LOWER_PEAKS + [1.71])
    assert code == 0
    assert figures["thin_drain_peak_v"] == pytest.approx(1.71, abs=1e-6)


@pytest.mark.parametrize("edge", EDGES)
def test_ramp_timing_written(ramp_known, edge):
    # the unit tests' timing cases are the benches' own
    folder, _ = ramp_known(edge)
    written = ramp_envelope.read_timing(folder / ramp_envelope.TIMING)
    assert written == TIMINGS[edge]


@pytest.mark.parametrize("edge", EDGES)
def test_ramp_post_figures(ramp_known, edge):
    _, (_, _, post_code, post) = ramp_known(edge)
    assert post_code == 0
    assert set(post) == EDGE_FIGURES[edge]
    assert post["vpd_held_v"] == pytest.approx(DECK_HELD, abs=1e-5)
    assert post["envelope_held_v"] == pytest.approx(RAMP["amplitude"] * DECK_HELD / 1.6, rel=2e-3)
    assert post["envelope_reversals"] == 0
    assert post["vpd_ramp_error_pct"] == pytest.approx(0, abs=1e-3)
    assert post["envelope_slope_ratio"] == pytest.approx(1, abs=0.02)
    assert post["envelope_lag_ns"] == pytest.approx(0, abs=2)
    if edge == "rise":
        assert post["vpd_overshoot_pct"] == pytest.approx(100 * RAMP_EDGES["rise"]["overshoot"] / DECK_HELD,
                                                          abs=2e-3)
        assert post["vpd_settle_pct"] == pytest.approx(100 * abs(RAMP_EDGES["rise"]["settle_error"]) / DECK_HELD,
                                                       abs=2e-3)
    else:
        assert post["envelope_after_fall_pct"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("edge", EDGES)
def test_ramp_envelope_lag(tmp_path, edge):
    # a 20 ns first-order lag delays the envelope's half-height crossing by about 20 ns
    _, _, post_code, post = ramp_run(edge, tmp_path, [1.62] + LOWER_PEAKS, lag=20e-9)
    assert post_code == 0
    assert post["envelope_lag_ns"] == pytest.approx(20, abs=2)


@pytest.mark.parametrize("edge", EDGES)
def test_ramp_envelope_dip(tmp_path, edge):
    _, _, post_code, post = ramp_run(edge, tmp_path, [1.62] + LOWER_PEAKS, dip=-0.05)
    assert post_code == 0
    assert post["envelope_reversals"] == 2


def test_ramp_vpd_left_high_after_fall(tmp_path):
    _, _, post_code, post = ramp_run("fall", tmp_path, [1.62] + LOWER_PEAKS, vpd_floor=0.3 * DECK_HELD)
    assert post_code == 0
    assert post["envelope_after_fall_pct"] == pytest.approx(30, rel=2e-3)
    assert post["vpd_ramp_error_pct"] == pytest.approx(30, rel=2e-3)


@pytest.mark.parametrize("edge", EDGES)
def test_ramp_without_unit(tmp_path, edge):
    fake = (CASES / f"fake_louvra_ramp_{edge}.sp").read_text()
    text = fake.replace("VXUB3 xub3_mid", "VXUB3 xub3_gone")
    assert text != fake
    code, figures, _, _ = ramp_run(edge, tmp_path, [1.62] + LOWER_PEAKS, text)
    assert_no_figures(code, figures, ["thin_drain_peak_v"])


@pytest.mark.parametrize("edge, fail_after", [("rise", 1.5e-6), ("fall", 1.2e-6)])
def test_ramp_incomplete_transient(tmp_path, edge, fail_after):
    code, figures, post_code, post = ramp_run(edge, tmp_path, [1.62] + LOWER_PEAKS, fail_after=fail_after)
    assert code != 0
    assert_no_figures(code, figures, PEAK_FIGURES)
    assert post_code != 0
    assert not post
