import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import test_bench_measurements

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import line_shape  # noqa: E402
import ramp_shape  # noqa: E402

SPICEINIT = test_bench_measurements.SPICEINIT
VRAMP_PIN = 1.5 * 1e6 / (1e6 + 1e3)
HELD = 1.0714 * VRAMP_PIN

# lag 50 ns, a kick of 25 mV in 20 ns three quarters up the ramp that falls back in 200 ns, 3% of VPA's
# step, PG 20 mV short of rest
FAKE = {"vdd": 1.8, "vpa": 2.4, "pin_dbm": 0, "tau": 50e-9, "kick_start": 1.25e-6, "kick": 0.025,
        "vpa_share": 0.03, "pg_early": 1.72, "pg_rest": 1.70, "bump_start": 60e-9, "fail_after": 1}


def simulate(folder, params, fake=None):
    title, body = (ROOT / "bench" / "line.sp").read_text().split("\n", 1)
    settings = " ".join(f"{name}={value:.9e}" for name, value in params.items())
    deck = "\n".join([title, ".include fake_pctl_line.spice", f".param {settings}", body])
    (folder / "fake_pctl_line.spice").write_text(fake if fake is not None else (CASES / "fake_pctl_line.spice").read_text())
    (folder / "line.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "line.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    return done.returncode


def run_script(folder):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "line_shape.py"), str(folder)],
                          capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stderr


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("line")
    assert simulate(folder, FAKE) == 0
    code, figures, error = run_script(folder)
    assert code == 0, error
    return figures


# the deck with the fake, read back

def test_ramp_lags(known):
    # a first-order lag delays a slow raised cosine by about its time constant at half height
    assert known["lag_rise_ns"] == pytest.approx(1e9 * lagged_rise_lag(50e-9), abs=1.5)
    assert known["lag_fall_ns"] == pytest.approx(1e9 * lagged_rise_lag(50e-9), abs=1.5)


def test_ramp_slopes(known):
    # the kick adds 1.25 V/us to the lagged ramp's slope 10 ns into the kick, against the target's
    # steepest 2.52 V/us
    steepest = HELD * math.pi / 2 / 1e-6
    lagged = steepest * math.sin(math.pi * (1.25e-6 + 10e-9 - 50e-9 - 0.5e-6) / 1e-6)
    assert known["slope_rise_ratio"] == pytest.approx((lagged + 0.025 / 20e-9) / steepest, rel=0.02)
    assert known["slope_fall_ratio"] == pytest.approx(1.0, abs=0.02)


def test_ramp_held_overshoot_and_left(known):
    assert known["vpd_held_v"] == pytest.approx(HELD, abs=1e-4)
    assert known["vpd_overshoot_pct"] == pytest.approx(0, abs=0.01)
    # the lag leaves its tail at the end of the fall: the raised cosine's last 50 ns and more
    assert known["vpd_left_pct"] == pytest.approx(lagged_fall_left(50e-9), abs=0.05)


def lagged_rise_lag(tau):
    """How long a first-order lag of tau crosses half its held value after a 1 us raised-cosine rise does.

    The held value is the mean over 1.9 us to 2 us after the rise starts, as the bench holds it."""
    step = 0.1e-9
    time = np.arange(0, 3e-6, step)
    target = 0.5 * (1 - np.cos(np.pi * np.clip(time / 1e-6, 0, 1)))
    lagged = np.empty_like(target)
    lagged[0] = 0.0
    factor = 1 - math.exp(-step / tau)
    for index in range(1, len(time)):
        lagged[index] = lagged[index - 1] + (target[index] - lagged[index - 1]) * factor
    held = float(np.mean(lagged[(time >= 1.9e-6) & (time <= 2e-6)]))
    return float(np.interp(0.5 * held, lagged, time)) - 0.5e-6


def lagged_fall_left(tau):
    """Percent of the held value that a first-order lag of tau leaves at the end of a 1 us raised-cosine fall."""
    step = 0.1e-9
    time = np.arange(0, 1e-6 + step / 2, step)
    target = 0.5 * (1 + np.cos(np.pi * time / 1e-6))
    lagged = 1.0
    for value in target[1:]:
        lagged += (value - lagged) * (1 - math.exp(-step / tau))
    return 100 * lagged


def test_foot_and_bias(known):
    assert known["pg_settle_mv"] == pytest.approx(20, abs=0.1)
    # PF leaves its 2 mV band last at the end of the bump, 51 ns after EN
    assert known["bias_settle_ns"] == pytest.approx(51, abs=1.5)


def test_vpa_step(known):
    assert known["vpd_vpa_step_mv"] == pytest.approx(1000 * 0.03 * 0.2, abs=0.05)


def test_enable_settling(known):
    # VPD enters its 2% band tau ln 50 after EN and is settled 1 us after it
    assert known["enable_settle_ns"] == pytest.approx(50 * math.log(50), abs=1.5)
    assert known["enable_error_pct"] == pytest.approx(0, abs=0.01)


def test_slow_enable(tmp_path):
    # without the kick, which would land on the slow rise's half-height crossing
    assert simulate(tmp_path, FAKE | {"tau": 300e-9, "kick": 0}) == 0
    code, figures, _ = run_script(tmp_path)
    assert code == 0
    # the final value is the mean over the last 100 ns, still 0.2% short of the lag's end
    final = np.mean(1 - np.exp(-np.linspace(1.88e-6, 1.98e-6, 101) / 300e-9))
    assert figures["enable_error_pct"] == pytest.approx(100 * ((1 - math.exp(-1e-6 / 300e-9)) / final - 1), abs=0.05)
    assert figures["lag_rise_ns"] == pytest.approx(1e9 * lagged_rise_lag(300e-9), abs=1.5)


def test_transient_stops(tmp_path):
    assert simulate(tmp_path, FAKE | {"fail_after": 1.5e-6}) != 0
    code, figures, _ = run_script(tmp_path)
    assert code != 0 and not figures


def test_without_pass_gate_node(tmp_path):
    fake = (CASES / "fake_pctl_line.spice").read_text().replace("VPG PG VSS", "VPG PGX VSS")
    simulate(tmp_path, FAKE, fake=fake)
    code, figures, _ = run_script(tmp_path)
    assert code != 0 and not figures


def test_without_cell(tmp_path):
    assert simulate(tmp_path, FAKE, fake="") != 0


# the script on written waveforms

def write_case(folder, timing, ramp=None, step=None, enable=None):
    (folder / line_shape.TIMING).write_text("".join(f"{name} = {value:.9e}\n" for name, value in timing.items()))
    for case, data in (("ramp", ramp), ("step", step), ("enable", enable)):
        name, columns = line_shape.FILES[case]
        header = " ".join(f"{column:<17}" for column in columns)
        np.savetxt(folder / name, data, fmt="%.10e", header=header, comments=" ")


TIMING = {"rise_start": 500e-9, "ramp_time": 1e-6, "fall_start": 2.5e-6, "ramp_stop": 3.8e-6, "step_start": 200e-9,
          "step_time": 500e-9, "step_stop": 1.2e-6, "enable_time": 20e-9, "enable_stop": 2e-6}


def waves(delay=0.0):
    time = np.arange(0, 3.8e-6 + 0.5e-9, 1e-9)
    rise = np.clip((time - 500e-9) / 1e-6, 0, 1)
    fall = np.clip((time - 2.5e-6) / 1e-6, 0, 1)
    vramp = 1.5 * 0.5 * (1 - np.cos(np.pi * rise)) * 0.5 * (1 + np.cos(np.pi * fall))
    vpd = np.interp(time - delay, time, 1.6 / 1.5 * vramp)
    ramp = np.column_stack([time, vpd, vramp, np.full_like(time, 1.7), np.full_like(time, 0.95)])
    short = time[time <= 2e-6 + 0.5e-9]
    step = np.column_stack([short, np.full_like(short, 1.6), np.full_like(short, 2.4)])
    enable = np.column_stack([short, 1.6 * (1 - np.exp(-np.clip(short - 20e-9, 0, None) / 100e-9)),
                              np.full_like(short, 1.8)])
    return ramp, step, enable


@pytest.mark.parametrize("delay", [30e-9, 120e-9])
def test_script_delay(tmp_path, delay):
    ramp, step, enable = waves(delay)
    write_case(tmp_path, TIMING, ramp, step, enable)
    code, figures, error = run_script(tmp_path)
    assert code == 0, error
    assert figures["lag_rise_ns"] == pytest.approx(1e9 * delay, abs=0.5)
    assert figures["lag_fall_ns"] == pytest.approx(1e9 * delay, abs=0.5)
    assert figures["slope_rise_ratio"] == pytest.approx(1, abs=0.01)
    assert figures["enable_settle_ns"] == pytest.approx(100 * math.log(50), abs=1.5)


def test_script_dip_in_step(tmp_path):
    ramp, step, enable = waves()
    step[:, 1] -= 0.012 * ((step[:, 0] > 400e-9) & (step[:, 0] < 450e-9))
    step[:, 1] += 0.005 * ((step[:, 0] > 800e-9) & (step[:, 0] < 850e-9))
    write_case(tmp_path, TIMING, ramp, step, enable)
    code, figures, _ = run_script(tmp_path)
    assert figures["vpd_vpa_step_mv"] == pytest.approx(12, abs=1e-6)


def test_script_faster_fall_reads_above_one(tmp_path):
    ramp, step, enable = waves()
    time = ramp[:, 0]
    ramp[:, 1] -= 0.1 * np.clip((time - 3.0e-6) / 20e-9, 0, 1) * (time < 3.5e-6)
    write_case(tmp_path, TIMING, ramp, step, enable)
    code, figures, _ = run_script(tmp_path)
    steepest = 1.6 * math.pi / 2 / 1e-6
    assert figures["slope_fall_ratio"] == pytest.approx((steepest + 0.1 / 20e-9) / steepest, rel=0.02)
    assert figures["slope_rise_ratio"] == pytest.approx(1, abs=0.01)


@pytest.mark.parametrize("change", ["missing", "garbled", "short", "columns"])
def test_script_bad_input(tmp_path, change):
    ramp, step, enable = waves()
    write_case(tmp_path, TIMING, ramp, step, enable)
    name = line_shape.FILES["ramp"][0]
    if change == "missing":
        (tmp_path / name).unlink()
    elif change == "garbled":
        (tmp_path / name).write_text((tmp_path / name).read_text().replace("e-", "x-", 5))
    elif change == "short":
        write_case(tmp_path, TIMING, ramp[: len(ramp) // 2], step, enable)
    else:
        (tmp_path / name).write_text((tmp_path / name).read_text().replace("v(vramp)", "v(vpa)  ", 1))
    code, figures, _ = run_script(tmp_path)
    assert code != 0 and not figures


def test_script_bad_timing(tmp_path):
    ramp, step, enable = waves()
    write_case(tmp_path, TIMING | {"fall_start": 1.2e-6}, ramp, step, enable)
    code, figures, _ = run_script(tmp_path)
    assert code != 0 and not figures


def test_script_no_folder():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "line_shape.py")], capture_output=True, text=True,
                          env={k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"})
    assert done.returncode != 0


# the shape routines

def test_slope_ratio_picks_the_direction():
    time = np.arange(0, 1e-6, 1e-9)
    target = np.clip(time / 1e-6, 0, 1)
    signal = target + 0.05 * (time > 0.5e-6)
    assert ramp_shape.slope_ratio(time, signal, target, 0, 1e-6, True) == pytest.approx(6, rel=0.01)
    assert ramp_shape.slope_ratio(time, -signal, -target, 0, 1e-6, False) == pytest.approx(6, rel=0.01)


def test_crossing_order():
    time = np.arange(0, 1e-6, 1e-9)
    early = np.clip((time - 0.2e-6) / 0.4e-6, 0, 1)
    late = np.clip((time - 0.3e-6) / 0.4e-6, 0, 1)
    assert ramp_shape.half_lag(time, late, early, 1.0, True, 0) == pytest.approx(100e-9, abs=1e-12)
    assert ramp_shape.half_lag(time, early, late, 1.0, True, 0) == pytest.approx(-100e-9, abs=1e-12)


def test_no_crossing():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(ramp_shape.ShapeError):
        ramp_shape.crossing(time, np.zeros_like(time), 0.5, True, 0)


def test_uneven_grid():
    time = np.array([0, 1e-9, 3e-9, 4e-9, 5e-9])
    with pytest.raises(ramp_shape.ShapeError):
        ramp_shape.slopes(time, time)
