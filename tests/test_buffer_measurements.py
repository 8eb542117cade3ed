import cmath
import functools
import math
import os
import re
import subprocess
import tempfile

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
SIGNOFF_PARAMS = ".param vdd=1.8 vpa=1.8 pin_dbm=0"
VDD = 1.8

# supply ramp and tolerance of startup.sp
RAMP_START = 10e-9
RAMP_END = 60e-9
SETTLE_BAND = 0.01

# pulse on the bias after it has settled, 1 ns edges
BUMP_START = 300e-9
BUMP_END = 400e-9
BUMP_TAU = 20e-9

# source resistor on RFIN in stability.sp
SOURCE_R = 50.0

RESULT_LINE = re.compile(r"^([a-z_]\w*) = (\S+)$")


def run_deck(deck, fake, params):
    with open(os.path.join(ROOT, "bench", deck)) as handle:
        title, body = handle.read().split("\n", 1)
    lines = [title,
             f".include {os.path.join(CASES, fake)}",
             f".include {os.path.join(CASES, 'fake_buffer_predrv.spice')}",
             SIGNOFF_PARAMS]
    if params:
        lines.append(".param " + " ".join(f"{name}={value!r}" for name, value in params))
    lines.append(body)

    with tempfile.TemporaryDirectory(prefix="buffer_") as workdir:
        with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        with open(os.path.join(workdir, "deck.sp"), "w") as handle:
            handle.write("\n".join(lines))
        env = dict(os.environ, OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, env=env,
                              capture_output=True, text=True, timeout=60)

    results = {}
    for line in done.stdout.splitlines():
        match = RESULT_LINE.match(line.strip())
        if match:
            results[match.group(1)] = float(match.group(2))
    return done.returncode, results, done.stdout + done.stderr


# startup

@functools.lru_cache(maxsize=None)
def startup(bias_tau, tail_v=0.0, tail_tau=1e-9, bump_v=0.0, bias_ratio=0.5,
            fake="fake_buffer_settling.spice"):
    params = (("bias_ratio", bias_ratio), ("bias_tau", bias_tau),
              ("tail_v", tail_v), ("tail_tau", tail_tau),
              ("bump_v", bump_v), ("bump_start", BUMP_START), ("bump_end", BUMP_END),
              ("bump_tau", BUMP_TAU))
    return run_deck("startup.sp", fake, params)


def settle_ns(ratio, tau):
    # A first-order lag behind a linear ramp trails it by slope * tau, less the part
    # not yet built up when the ramp ends, and the error then decays with tau.
    ramp = RAMP_END - RAMP_START
    lag = ratio * VDD / ramp * tau * (1 - math.exp(-ramp / tau))
    assert lag > SETTLE_BAND
    t_settled = RAMP_END + tau * math.log(lag / SETTLE_BAND)
    t_supply = RAMP_START + 0.9 * ramp
    return 1e9 * (t_settled - t_supply)


@pytest.mark.parametrize("tau", [5e-9, 100e-9], ids=["fast", "slow"])
def test_startup_settle_time_known_answer(tau):
    code, results, log = startup(tau)
    assert code == 0, log
    assert results["bias_final_v"] == pytest.approx(0.5 * VDD, abs=1e-3)
    # about 16 ns and 431 ns
    assert results["settle_ns"] == pytest.approx(settle_ns(0.5, tau), rel=0.01)


def test_startup_settle_time_follows_time_constant():
    taus = [100e-9, 5e-9, 20e-9]
    settle = {tau: startup(tau)[1]["settle_ns"] for tau in taus}
    assert sorted(taus, key=settle.get) == sorted(taus)


def test_startup_counts_last_exit_from_band():
    bump_v = 0.03
    code, results, log = startup(5e-9, bump_v=bump_v)
    assert code == 0, log

    # The pulse edges are taken at their midpoints.
    peak = bump_v * (1 - math.exp(-(BUMP_END - BUMP_START) / BUMP_TAU))
    t_settled = BUMP_END + 0.5e-9 + BUMP_TAU * math.log(peak / SETTLE_BAND)
    t_supply = RAMP_START + 0.9 * (RAMP_END - RAMP_START)
    assert results["settle_ns"] == pytest.approx(1e9 * (t_settled - t_supply), rel=0.01)


def test_startup_missing_bias_node_fails():
    code, results, log = startup(5e-9, fake="fake_buffer_no_bias_node.spice")
    assert "settle_ns" not in results
    assert code != 0 or "error:" in log


def test_startup_bias_stuck_at_ground_fails():
    code, results, log = startup(5e-9, bias_ratio=0.0)
    assert "settle_ns" not in results
    assert code != 0 or "error:" in log


@pytest.mark.parametrize("bias_tau, tail_v, tail_tau", [
    (20e-9, 0.05, 2e-6),
    (5e-6, 0.0, 1e-9),
], ids=["slow_tail", "slow_lag"])
def test_startup_unsettled_bias_fails(bias_tau, tail_v, tail_tau):
    # The slow tail leaves the bias 27 mV short of its final value at the end of the run,
    # which a deck taking the last sample as final would report as settled at about 606 ns.
    # The deck must instead report the whole run after the 90% point, over the limit.
    code, results, log = startup(bias_tau, tail_v, tail_tau)
    assert results["settle_ns"] > 1000, log
    assert "still moving" in log


# stability

def loop_gain(freq, loop_gm, loop_r, loop_c, feedback_r, coupling_c):
    # return ratio of the transconductance, with the feedback path loading X
    s = 2j * math.pi * freq
    z_input = SOURCE_R + 1 / (s * coupling_c)
    y_feedback = 1 / (feedback_r + z_input)
    return loop_gm * z_input * y_feedback / (1 / loop_r + s * loop_c + y_feedback)


def unity_frequency(values):
    low, high = 1e4, 1e11
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, **values)) > 1:
            low = middle
        else:
            high = middle
    return low


def stability(**values):
    return run_deck("stability.sp", "fake_buffer_loop.spice", tuple(values.items()))


# 1 mS into 20 kohm, with the feedback path of the real cell
# X and the feedback path have similar impedances near the unity crossing, so neither
# injection alone gives the loop gain.
LOOP = dict(loop_gm=1e-3, loop_r=20e3, feedback_r=20e3, coupling_c=0.8e-12)


@pytest.mark.parametrize("loop_c, target", [(145e-15, 60), (43e-15, 80)],
                         ids=["margin_60", "margin_80"])
def test_stability_phase_margin_known_answer(loop_c, target):
    values = dict(LOOP, loop_c=loop_c)
    unity = unity_frequency(values)
    margin = 180 + math.degrees(cmath.phase(loop_gain(unity, **values)))
    assert margin == pytest.approx(target, abs=1)

    code, results, log = stability(**values)
    assert code == 0, log
    assert results["phase_margin_deg"] == pytest.approx(margin, abs=1.5)
    assert results["unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=0.02)
    assert results["loop_gain_dc"] == pytest.approx(abs(loop_gain(1e4, **values)), rel=0.01)
    assert results["bias_offset_mv"] < 0.01


def test_stability_positive_feedback_fails():
    values = dict(LOOP, loop_c=43e-15, loop_gm=-1e-3)
    code, results, log = stability(**values)
    assert "phase_margin_deg" not in results
    assert "not negative feedback" in log


@pytest.mark.parametrize("changes", [
    dict(loop_gm=25e-6, loop_c=43e-15),
    dict(loop_c=1e-19, coupling_c=1e-19),
], ids=["below_unity", "above_unity_across_sweep"])
def test_stability_without_unity_crossing_fails(changes):
    code, results, log = stability(**dict(LOOP, **changes))
    assert "phase_margin_deg" not in results
    assert "does not cross unity" in log
