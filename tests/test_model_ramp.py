import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from model import ramp  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SECOND_ORDER = os.path.join(CASES, "closed_loop_second_order.txt")
GAIN = 3 / 2.8
STEP = 10e-9


def first_order(tau, gain=GAIN):
    frequency = np.logspace(0, 9, 181)
    return ramp.ClosedLoop(frequency, gain / (1 + 2j * math.pi * frequency * tau))


# closed-loop response

def test_response_file_reads_back_its_poles():
    # 1.2 MHz natural frequency, damping 0.7: |H| = K/(2 zeta) and -90 degrees there
    loop = ramp.ClosedLoop.read(SECOND_ORDER)
    assert loop.dc_gain == pytest.approx(GAIN, rel=1e-4)
    value = loop(np.array([1.2e6]))[0]
    assert abs(value) == pytest.approx(GAIN / 1.4, rel=0.005)
    assert math.degrees(np.angle(value)) == pytest.approx(-90, abs=0.5)
    assert loop(np.array([-1.2e6]))[0] == pytest.approx(np.conj(value))
    assert loop(np.array([0.0]))[0] == pytest.approx(GAIN, rel=1e-4)


def test_response_ends_where_its_file_ends():
    loop = ramp.ClosedLoop.read(SECOND_ORDER)
    with pytest.raises(ramp.RampError):
        loop(np.array([2e9]))


@pytest.mark.parametrize("content", [
    None,
    "",
    "1e2 1.07 0\n",
    "1e2 1.07\n1e3 1.07\n",
    "1e2 1.07 0\n1e3 nan 0\n",
    "1e3 1.07 0\n1e2 1.07 0\n",
    "0 1.07 0\n1e2 1.07 0\n",
    "1e2 1.07 0\n1e3 0 0\n",
])
def test_response_rejects_a_missing_or_garbled_file(tmp_path, content):
    path = tmp_path / "closed_loop.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(ramp.RampError):
        ramp.ClosedLoop.read(path)


def test_response_rejects_the_garbled_case():
    with pytest.raises(ramp.RampError):
        ramp.ClosedLoop.read(os.path.join(CASES, "closed_loop_garbled.txt"))


# ramps through the loop

def test_raised_cosine_burst_levels():
    time = np.array([0, 10, 15, 20, 40, 45, 50, 60]) * 1e-6
    vramp = ramp.raised_cosine_burst(time, 1.5, 10e-6, 20e-6, 10e-6)
    assert vramp == pytest.approx([0, 0, 0.75, 1.5, 1.5, 0.75, 0, 0], abs=1e-12)
    fine = np.arange(0, 40e-6, STEP)
    rising = ramp.raised_cosine_burst(fine, 1.5, 10e-6, 20e-6, 10e-6)[:int(20e-6 / STEP)]
    assert np.all(np.diff(rising) >= 0)


@pytest.mark.parametrize("level, ramp_s, hold", [(0, 1e-6, 1e-6), (1.5, -1e-6, 1e-6),
                                                 (1.5, 1e-6, float("nan"))])
def test_raised_cosine_burst_rejects_bad_input(level, ramp_s, hold):
    with pytest.raises(ramp.RampError):
        ramp.raised_cosine_burst(np.zeros(4), level, ramp_s, hold, 0)


def linear_ramp(time, start, stop, slope):
    """A rise from start to stop, held for 40 us and dropped, so the record ends quiet."""
    return slope * (np.clip(time, start, stop) - start) * (time < stop + 40e-6)


def test_ramp_through_a_first_order_loop_lags_by_its_time_constant():
    # a first-order loop follows a linear ramp tau late, at its DC gain
    time = np.arange(int(120e-6 / STEP)) * STEP
    vramp = linear_ramp(time, 20e-6, 60e-6, 0.1e6)
    vpd = ramp.through_loop(vramp, STEP, first_order(1e-6))
    at = int(50e-6 / STEP)
    assert vpd[at] == pytest.approx(GAIN * 0.1e6 * (30e-6 - 1e-6), rel=0.002)
    held = int(90e-6 / STEP)
    assert vpd[held] == pytest.approx(GAIN * 4.0, rel=1e-3)


def test_step_through_a_first_order_loop():
    time = np.arange(int(100e-6 / STEP)) * STEP
    vramp = ramp.step_burst(time, 1.0, 20e-6, 40e-6)
    vpd = ramp.through_loop(vramp, STEP, first_order(2e-6))
    assert vpd[int(22e-6 / STEP)] == pytest.approx(GAIN * (1 - math.exp(-1)), rel=0.01)
    assert vpd[int(19.5e-6 / STEP)] == pytest.approx(0, abs=0.01)


def test_through_loop_rejects_a_bad_signal():
    with pytest.raises(ramp.RampError):
        ramp.through_loop([0.0, 1.0, float("nan"), 0.0], STEP, first_order(1e-6))


# output power against VPD

def test_power_curve_amplitude_goes_with_vpd():
    vpd = np.array([0.2, 0.8, 1.6])
    curve = ramp.PowerCurve(vpd, 3.5e-3 * vpd ** 2)
    amplitude = curve.amplitude(np.array([-0.1, 0.0, 0.1, 0.8, 1.2, 1.6]))
    assert amplitude ** 2 == pytest.approx(3.5e-3 * np.array([0, 0, 0.01, 0.64, 1.44, 2.56]))
    with pytest.raises(ramp.RampError):
        curve.amplitude(np.array([1.7]))


def test_power_curve_reads_the_model_file():
    curve = ramp.PowerCurve.read(os.path.join(CASES, "power_vpd_square.txt"))
    assert curve.amplitude(np.array([1.5]))[0] ** 2 == pytest.approx(3.5e-3 * 2.25, rel=1e-6)


@pytest.mark.parametrize("vpd, pout", [([0.2, 0.1], [1e-3, 2e-3]), ([0.0, 0.1], [1e-3, 2e-3]),
                                       ([0.1, 0.2], [1e-3, -2e-3]), ([0.1], [1e-3])])
def test_power_curve_rejects_bad_points(vpd, pout):
    with pytest.raises(ramp.RampError):
        ramp.PowerCurve(vpd, pout)


# spectrum of the complex envelope

def test_spectrum_of_a_tone_sits_at_its_offset():
    count, power, tone = 4096, 2e-3, 64 / (4096 * STEP)
    time = np.arange(count) * STEP
    envelope = math.sqrt(power) * np.exp(2j * math.pi * tone * time)
    offset, density = ramp.spectrum(envelope, STEP)
    assert offset[np.argmax(density)] == pytest.approx(tone)
    assert np.sum(density) * (offset[1] - offset[0]) == pytest.approx(power)
    assert np.max(density) * (offset[1] - offset[0]) == pytest.approx(power)


def test_spectrum_of_a_pulse_has_its_nulls_at_one_over_its_length():
    count, length = 10000, 1e-6
    envelope = np.zeros(count)
    envelope[2000:2100] = 1.0
    offset, density = ramp.spectrum(envelope, STEP)
    assert np.sum(density) * (offset[1] - offset[0]) == pytest.approx(length / (count * STEP))
    null = np.argmin(np.abs(offset - 1 / length))
    assert density[null] < 1e-6 * np.max(density)
    sidelobe = np.max(density[(offset > 1 / length) & (offset < 2 / length)])
    assert 10 * math.log10(sidelobe / np.max(density)) == pytest.approx(-13.26, abs=0.1)


@pytest.mark.parametrize("envelope, step", [([1, 2, 3], STEP), ([1, 2, float("nan"), 4], STEP),
                                            ([1, 2, 3, 4], 0.0)])
def test_spectrum_rejects_bad_input(envelope, step):
    with pytest.raises(ramp.RampError):
        ramp.spectrum(envelope, step)


def test_averaging_keeps_the_power_and_spreads_a_tone():
    offset = (np.arange(1001) - 500) * 1e3
    density = np.zeros(1001)
    density[600] = 1e-6 / 1e3
    smooth = ramp.averaged(offset, density, 30e3)
    assert np.sum(smooth) == pytest.approx(np.sum(density))
    assert np.max(smooth) == pytest.approx(1e-6 / 31e3)
    assert ramp.power_beyond(offset, density, 50e3) == pytest.approx(1e-6)
    assert ramp.power_beyond(offset, density, 150e3) == 0
    with pytest.raises(ramp.RampError):
        ramp.averaged(offset, density, 100)
