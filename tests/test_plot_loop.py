import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plot_loop  # noqa: E402
from model.ramp import RampError  # noqa: E402


def two_pole(frequency, gain=1000.0, first=1e3, second=3e6):
    """Loop gain of two real poles, as magnitude and phase in degrees."""
    value = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return np.abs(value), np.degrees(np.angle(value))


def write_gain(path, frequency, magnitude, phase):
    path.write_text("\n".join(f"{f:.9e} {m:.9e} {f:.9e} {p:.9e}" for f, m, p in zip(frequency, magnitude, phase)))


def test_two_pole_crossing(tmp_path):
    frequency = np.logspace(0, 9, 181)
    magnitude, phase = two_pole(frequency)
    unity, margin = plot_loop.crossing(frequency, magnitude, phase)
    # |T| = 1 solved in closed form
    exact = np.sqrt(((1e3 ** 2 + 3e6 ** 2) * -1 + np.sqrt((1e3 ** 2 + 3e6 ** 2) ** 2 + 4 * (1e6 * 1e3 ** 2 * 3e6 ** 2 - 1e3 ** 2 * 3e6 ** 2))) / 2)
    assert unity == pytest.approx(exact, rel=0.01)
    expected = 180 - np.degrees(np.arctan(exact / 1e3) + np.arctan(exact / 3e6))
    assert margin == pytest.approx(expected, abs=0.5)


def test_first_crossing_is_taken(tmp_path):
    # a gain that dips below unity and returns, crossing down twice
    frequency = np.logspace(0, 6, 61)
    magnitude = np.where(frequency < 1e3, 10.0, np.where(frequency < 1e4, 0.5, np.where(frequency < 1e5, 2.0, 0.1)))
    phase = np.full(frequency.size, -100.0)
    unity, margin = plot_loop.crossing(frequency, magnitude, phase)
    assert 1e2 < unity < 1.1e3
    assert margin == pytest.approx(80)


def test_no_crossing_fails():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(plot_loop.PlotError, match="never crosses"):
        plot_loop.crossing(frequency, np.full(61, 0.5), np.zeros(61))


def test_gain_file_read_back(tmp_path):
    frequency = np.logspace(0, 9, 181)
    magnitude, phase = two_pole(frequency)
    path = tmp_path / "loop_gain.txt"
    write_gain(path, frequency, magnitude, phase)
    read_frequency, read_magnitude, read_phase = plot_loop.loop_gain(path)
    assert np.allclose(read_magnitude, magnitude, rtol=1e-6)
    assert np.allclose(read_phase, phase, atol=1e-6)


def test_garbled_files_fail(tmp_path):
    path = tmp_path / "loop_gain.txt"
    frequency = np.logspace(0, 9, 181)
    magnitude, phase = two_pole(frequency)
    write_gain(path, frequency, magnitude, phase)
    text = path.read_text().split("\n")
    path.write_text("\n".join(text[:50] + ["1e5 nan 1e5 -90"] + text[51:]))
    with pytest.raises(RampError, match="not finite"):
        plot_loop.loop_gain(path)
    path.write_text("\n".join(text[:50] + ["1e5 0.5 -90"] + text[51:]))
    with pytest.raises(RampError, match="columns"):
        plot_loop.loop_gain(path)
    path.write_text("\n".join(text[:50] + ["1e5 0.5 2e5 -90"] + text[51:]))
    with pytest.raises(plot_loop.PlotError):
        plot_loop.loop_gain(path)
    with pytest.raises(RampError, match="no such"):
        plot_loop.closed_loop(tmp_path / "closed_loop.txt")


def test_closed_loop_complex(tmp_path):
    path = tmp_path / "closed_loop.txt"
    frequency = np.logspace(3, 9, 121)
    response = 1.0714 / (1 + 1j * frequency / 1e6)
    path.write_text("\n".join(f"{f:.9e} {r.real:.9e} {r.imag:.9e}" for f, r in zip(frequency, response)))
    read_frequency, read = plot_loop.closed_loop(path)
    assert abs(read[0]) == pytest.approx(1.0714, rel=1e-5)
    assert np.angle(read[-1]) < 0
