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


def read_case_timing():
    return ramp_envelope.read_timing(CASES / "ramp_timing.txt")


TIMING = read_case_timing()
RISE_END = TIMING["rise_start"] + TIMING["ramp_time"]


def profile(time):
    """The raised-cosine burst shape, 0 to 1 and back."""
    rise = np.clip((time - TIMING["rise_start"]) / TIMING["ramp_time"], 0, 1)
    fall = np.clip((time - TIMING["fall_start"]) / TIMING["ramp_time"], 0, 1)
    return 0.5 * (1 - np.cos(np.pi * rise)) * 0.5 * (1 + np.cos(np.pi * fall))


def pulse(time, centre, size, width):
    """Flat at size for width either side of centre, with 2 ns edges, so that whole cycles see it."""
    return size * np.clip((width + 2e-9 - np.abs(time - centre)) / 2e-9, 0, 1)


def burst(vpd_pulses=(), envelope_pulses=(), cycle_noise=0.0, amplitude=1.0, ripple=0.0):
    """Waveforms of a ramped burst: VPD follows the profile to HELD, RFOUT's envelope follows VPD."""
    time = np.arange(0, TIMING["stop_time"] + STEP / 2, STEP)
    vpd = HELD * profile(time)
    for centre, size, width in vpd_pulses:
        vpd += pulse(time, centre, size, width)
    envelope = amplitude * vpd / HELD
    vpd += ripple * np.sin(2 * np.pi * F0 * time + 1.0) * (time > TIMING["rise_start"])
    for centre, size, width in envelope_pulses:
        envelope += amplitude * pulse(time, centre, size, width)
    if cycle_noise:
        draws = np.random.default_rng(7).uniform(-1, 1, int(TIMING["stop_time"] / PERIOD) + 2)
        envelope *= 1 + cycle_noise * draws[(time / PERIOD).astype(int)]
    rfout = envelope * np.sin(2 * np.pi * F0 * time + 0.4) + 0.05 * amplitude * np.sin(4 * np.pi * F0 * time)
    vramp = HELD / 1.0714 * profile(time)
    vpa = np.where(time < TIMING["step_start"], 2.4, 2.2)
    return {"time": time, "v(rfout)": rfout, "v(vpd)": vpd, "v(vramp)": vramp, "v(vpa)": vpa}


def write_waves(folder, waves, rows=None):
    data = np.column_stack([waves[name] for name in ramp_envelope.COLUMNS])
    if rows is not None:
        data = data[rows]
    header = " ".join(f"{name:<17}" for name in ramp_envelope.COLUMNS)
    np.savetxt(folder / ramp_envelope.WAVES, data, fmt="%.10e", header=header, comments=" ")


def run_script(folder):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "ramp_envelope.py"), str(folder)],
                          capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stderr


# VPD: an overshoot after the ramp, errors in the settling window, and the dip while VPA steps
OVERSHOOT = (RISE_END + 100e-9, 0.015 * HELD, 30e-9)
SETTLE_LOW = (2.03e-6, -8e-3, 5e-9)
SETTLE_HIGH = (2.06e-6, 5e-3, 5e-9)
STEP_LOW = (2.4e-6, -12e-3, 20e-9)
STEP_HIGH = (2.55e-6, 7e-3, 20e-9)


@pytest.fixture(scope="module")
def known():
    waves = burst([OVERSHOOT, SETTLE_LOW, SETTLE_HIGH, STEP_LOW, STEP_HIGH])
    return ramp_envelope.figures(TIMING, waves)


def test_held_values(known):
    assert known["vpd_held_v"] == pytest.approx(HELD, abs=1e-6)
    assert known["envelope_held_v"] == pytest.approx(1.0, rel=2e-3)


def test_overshoot(known):
    assert known["vpd_overshoot_pct"] == pytest.approx(1.5, abs=1e-3)


def test_no_overshoot_reads_zero():
    # a VPD that only approaches its held value from below
    figures = ramp_envelope.figures(TIMING, burst())
    assert figures["vpd_overshoot_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["vpd_overshoot_pct"] >= 0


def test_carrier_ripple_ignored():
    # 5 mV of ripple at the carrier on VPD is neither overshoot nor settling error
    figures = ramp_envelope.figures(TIMING, burst(ripple=5e-3))
    assert figures["vpd_overshoot_pct"] == pytest.approx(0, abs=2e-3)
    assert figures["vpd_settle_pct"] == pytest.approx(0, abs=2e-3)
    assert figures["vpd_vpa_step_mv"] == pytest.approx(0, abs=0.03)


def test_settling_error(known):
    assert known["vpd_settle_pct"] == pytest.approx(100 * 8e-3 / HELD, abs=1e-4)


def test_settling_error_other_order():
    waves = burst([OVERSHOOT, (SETTLE_LOW[0], 5e-3, 5e-9), (SETTLE_HIGH[0], 8e-3, 5e-9)])
    figures = ramp_envelope.figures(TIMING, waves)
    assert figures["vpd_settle_pct"] == pytest.approx(100 * 8e-3 / HELD, abs=1e-4)


def test_vpa_step(known):
    assert known["vpd_vpa_step_mv"] == pytest.approx(12, abs=1e-3)


def test_vpa_step_other_order():
    waves = burst([(STEP_LOW[0], 7e-3, 20e-9), (STEP_HIGH[0], -12e-3, 20e-9)])
    figures = ramp_envelope.figures(TIMING, waves)
    assert figures["vpd_vpa_step_mv"] == pytest.approx(12, abs=1e-3)


def test_overshoot_outside_step_window(known):
    # the overshoot after the ramp is not the VPA step's, nor the settling window's
    figures = ramp_envelope.figures(TIMING, burst([OVERSHOOT]))
    assert figures["vpd_vpa_step_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["vpd_settle_pct"] == pytest.approx(0, abs=1e-4)


def test_ramp_tracking(known):
    # VPD follows VRAMP through both ramps, so only the overshoot after the rise is off the ramp
    assert known["vpd_ramp_error_pct"] == pytest.approx(0, abs=1e-3)
    assert known["envelope_after_fall_pct"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("centre, size", [(1.0e-6, -0.05), (3.2e-6, 0.08)], ids=["rising", "falling"])
def test_ramp_tracking_error(centre, size):
    figures = ramp_envelope.figures(TIMING, burst([(centre, size, 20e-9)]))
    assert figures["vpd_ramp_error_pct"] == pytest.approx(100 * abs(size) / HELD, rel=1e-3)


def test_vpd_left_high_after_fall():
    # VPD stuck at 0.3 of its held value once VRAMP is back at 0
    waves = burst()
    stuck = np.maximum(waves["v(vpd)"], 0.3 * HELD * (waves["time"] > TIMING["fall_start"] + 0.5e-6))
    waves["v(vpd)"] = stuck
    waves["v(rfout)"] = stuck / HELD * np.sin(2 * np.pi * F0 * waves["time"])
    figures = ramp_envelope.figures(TIMING, waves)
    assert figures["envelope_after_fall_pct"] == pytest.approx(30, rel=2e-3)
    assert figures["vpd_ramp_error_pct"] == pytest.approx(30, rel=2e-3)


def test_monotonic_envelope(known):
    assert known["envelope_reversals"] == 0


@pytest.mark.parametrize("centre", [1.0e-6, 3.2e-6], ids=["rising", "falling"])
def test_envelope_dip(centre):
    # a dip, down then up again, on either ramp
    figures = ramp_envelope.figures(TIMING, burst(envelope_pulses=[(centre, -0.05, 5e-9)]))
    assert figures["envelope_reversals"] == 2


def test_envelope_small_dip_ignored():
    figures = ramp_envelope.figures(TIMING, burst(envelope_pulses=[(1.0e-6, -0.005, 5e-9)]))
    assert figures["envelope_reversals"] == 0


def test_envelope_noise_against_threshold():
    # cycle-to-cycle steps of up to 0.8% stay under the 1% threshold, up to 3% do not
    assert ramp_envelope.figures(TIMING, burst(cycle_noise=0.002))["envelope_reversals"] == 0
    assert ramp_envelope.figures(TIMING, burst(cycle_noise=0.015))["envelope_reversals"] > 0


def test_envelope_threshold_scales_with_level():
    # the same dip in proportion at a tenth of the amplitude
    figures = ramp_envelope.figures(TIMING, burst(envelope_pulses=[(1.0e-6, -0.05, 5e-9)], amplitude=0.1))
    assert figures["envelope_reversals"] == 2
    assert figures["envelope_held_v"] == pytest.approx(0.1, rel=2e-3)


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


def test_cycle_envelope_amplitude():
    # uneven steps, as the simulator takes them
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(2e-12, 8e-12, 20000))
    signal = 0.8 * np.sin(2 * np.pi * F0 * time + 1.1) + 0.2 * np.sin(6 * np.pi * F0 * time)
    starts, amplitude = ramp_envelope.cycle_envelope(time, signal)
    assert len(starts) == math.floor(time[-1] / PERIOD) - math.ceil(time[0] / PERIOD)
    assert amplitude == pytest.approx(np.full(len(amplitude), 0.8), rel=1e-3)


# the script on files

def test_script_known(tmp_path, known):
    shutil.copy(CASES / "ramp_timing.txt", tmp_path / ramp_envelope.TIMING)
    write_waves(tmp_path, burst([OVERSHOOT, SETTLE_LOW, SETTLE_HIGH, STEP_LOW, STEP_HIGH]))
    code, figures, _ = run_script(tmp_path)
    assert code == 0
    for name in ("vpd_overshoot_pct", "vpd_settle_pct", "envelope_reversals", "vpd_vpa_step_mv"):
        assert figures[name] == pytest.approx(known[name], rel=1e-4, abs=1e-6)


def broken_folder(folder, waves=True, timing=True):
    if timing:
        shutil.copy(CASES / "ramp_timing.txt", folder / ramp_envelope.TIMING)
    if waves:
        write_waves(folder, burst([OVERSHOOT]))
    return folder


def assert_fails(folder):
    code, figures, message = run_script(folder)
    assert code != 0
    assert not figures
    assert message.startswith("ramp_envelope: ")


def test_missing_waves(tmp_path):
    assert_fails(broken_folder(tmp_path, waves=False))


def test_missing_timing(tmp_path):
    assert_fails(broken_folder(tmp_path, timing=False))


def test_garbled_waves(tmp_path):
    broken_folder(tmp_path, waves=False)
    shutil.copy(CASES / "ramp_waves_garbled.txt", tmp_path / ramp_envelope.WAVES)
    assert_fails(tmp_path)


def test_short_row(tmp_path):
    broken_folder(tmp_path)
    path = tmp_path / ramp_envelope.WAVES
    path.write_text(path.read_text() + " 4.0e-06  1.0e-03\n")
    assert_fails(tmp_path)


def test_waves_end_early(tmp_path):
    # a transient that stopped after the hold
    broken_folder(tmp_path, waves=False)
    write_waves(tmp_path, burst(), rows=slice(0, int(2.5e-6 / STEP)))
    assert_fails(tmp_path)


def test_wrong_columns(tmp_path):
    broken_folder(tmp_path)
    path = tmp_path / ramp_envelope.WAVES
    path.write_text(path.read_text().replace("v(vpd)", "v(vpa2)", 1))
    assert_fails(tmp_path)


def test_not_finite(tmp_path):
    broken_folder(tmp_path)
    path = tmp_path / ramp_envelope.WAVES
    lines = path.read_text().split("\n")
    lines[5000] = re.sub(r"^(\s*\S+\s+)\S+", r"\1nan", lines[5000])
    path.write_text("\n".join(lines))
    assert_fails(tmp_path)


@pytest.mark.parametrize("change", [("step_start = 2.15E-06\n", ""),
                                    ("ramp_time = 1E-06", "ramp_time = 1E-O6"),
                                    ("stop_time = 3.75E-06", "stop_time 3.75E-06"),
                                    ("fall_start = 2.7E-06", "fall_start = 2.0E-06")],
                         ids=["missing", "garbled", "no_equals", "out_of_order"])
def test_bad_timing(tmp_path, change):
    broken_folder(tmp_path, timing=False)
    text = (CASES / "ramp_timing.txt").read_text()
    assert change[0] in text
    (tmp_path / ramp_envelope.TIMING).write_text(text.replace(*change))
    assert_fails(tmp_path)


def test_dead_vpd(tmp_path):
    broken_folder(tmp_path, waves=False)
    waves = burst()
    waves["v(vpd)"] = np.zeros_like(waves["time"])
    write_waves(tmp_path, waves)
    assert_fails(tmp_path)


def test_no_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "ramp_envelope.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "=" not in done.stdout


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


# ramp.sp, with the post script on what it wrote

RAMP = {"vdd": VDD, "vpa": 2.4, "pin_dbm": 0, "overshoot": 0.02, "settle_error": -0.01,
        "step_error": 0.015, "dip": 0, "amplitude": 1.0, "drain_peak": 7.1, "fail_after": 1}
UNITS = ["peak_m0", "peak_a0", "peak_a1", "peak_b0", "peak_b1", "peak_b2", "peak_b3"]
LOWER_PEAKS = [1.31, 1.45, 1.12, 1.58, 1.27, 1.40]
RAMP_FIGURES = ["vpd_overshoot_pct", "vpd_settle_pct", "envelope_reversals", "vpd_vpa_step_mv"]


def ramp_run(folder, peaks, **changes):
    code, figures = simulate("ramp", RAMP | dict(zip(UNITS, peaks)) | changes, folder)
    script, post, _ = run_script(folder)
    return code, figures, script, post


@pytest.fixture(scope="module")
def ramp_known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ramp")
    return folder, ramp_run(folder, [1.62] + LOWER_PEAKS)


def test_ramp_peaks(ramp_known):
    _, (code, figures, _, _) = ramp_known
    assert code == 0
    assert figures["thick_drain_peak_v"] == pytest.approx(RAMP["drain_peak"], abs=1e-6)
    assert figures["thin_drain_peak_v"] == pytest.approx(1.62, abs=1e-6)


def test_ramp_thin_peak_largest_last(tmp_path):
    code, figures, _, _ = ramp_run(tmp_path, LOWER_PEAKS + [1.71])
    assert figures["thin_drain_peak_v"] == pytest.approx(1.71, abs=1e-6)


def test_ramp_post_figures(ramp_known):
    _, (_, _, script, post) = ramp_known
    assert script == 0
    held = 1.07 * 1.5 * VRAMP_DIVIDER
    assert post["vpd_held_v"] == pytest.approx(held, abs=1e-5)
    assert post["vpd_overshoot_pct"] == pytest.approx(100 * RAMP["overshoot"] / held, abs=2e-3)
    assert post["vpd_settle_pct"] == pytest.approx(100 * abs(RAMP["settle_error"]) / held, abs=2e-3)
    assert post["vpd_vpa_step_mv"] == pytest.approx(1e3 * RAMP["step_error"], abs=0.02)
    assert post["envelope_reversals"] == 0
    assert post["envelope_held_v"] == pytest.approx(RAMP["amplitude"] * held / 1.6, rel=2e-3)


def test_ramp_vpa_step(ramp_known):
    # the host's VPA steps by 0.2 V between the settling window and the fall
    folder, _ = ramp_known
    waves = ramp_envelope.read_waves(folder / ramp_envelope.WAVES)
    timing = ramp_envelope.read_timing(folder / ramp_envelope.TIMING)
    before = np.interp(timing["step_start"] - 10e-9, waves["time"], waves["v(vpa)"])
    after = np.interp(timing["fall_start"], waves["time"], waves["v(vpa)"])
    assert before == pytest.approx(RAMP["vpa"] - RVPA * FAKE_VPA_CURRENT, abs=1e-3)
    assert after == pytest.approx(RAMP["vpa"] - 0.2 - RVPA * FAKE_VPA_CURRENT, abs=1e-3)


def test_ramp_envelope_dip(tmp_path):
    _, _, script, post = ramp_run(tmp_path, [1.62] + LOWER_PEAKS, dip=-0.05)
    assert script == 0
    assert post["envelope_reversals"] == 2


def test_ramp_without_unit(tmp_path):
    fake = (CASES / "fake_louvra_ramp.sp").read_text()
    text = fake.replace("VXUB3 xub3_mid", "VXUB3 xub3_gone")
    assert text != fake
    code, figures = simulate("ramp", RAMP | dict(zip(UNITS, [1.62] + LOWER_PEAKS)), tmp_path, text)
    assert_no_figures(code, figures, ["thin_drain_peak_v"])


def test_ramp_incomplete_transient(tmp_path):
    code, figures, script, post = ramp_run(tmp_path, [1.62] + LOWER_PEAKS, fail_after=2.5e-6)
    assert_no_figures(code, figures, ["thick_drain_peak_v", "thin_drain_peak_v"])
    assert script != 0
    assert not post
