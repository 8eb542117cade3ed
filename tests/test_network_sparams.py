import cmath
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from model import network  # noqa: E402
from model.load import z_net  # noqa: E402

F0 = 915e6
Z0 = 50.0
SCRIPT = os.path.join(ROOT, "scripts", "network_sparams.py")

# L-section with 50 ohm of series L and 50 ohm of shunt C at f0: loaded by 50 ohm,
# the C side is 50 || -j50 = 25 - j25, so the L side is 25 + j25.
XL0 = 50.0
XC0 = 50.0


def series_then_shunt(freq):
    """S of series L then shunt C to ground, from the ABCD matrix."""
    k = freq / F0
    zs = 1j * XL0 * k
    yp = 1j * k / XC0
    a, b, c, d = 1 + zs * yp, zs, yp, 1.0
    den = a + b / Z0 + c * Z0 + d
    return np.array([[(a + b / Z0 - c * Z0 - d) / den, 2 * (a * d - b * c) / den],
                     [2 / den, (-a + b / Z0 - c * Z0 + d) / den]])


def touchstone(path, freqs, matrices, nports=2):
    lines = [f"# Hz S RI R {Z0:g}"]
    for freq, s in zip(freqs, matrices):
        # Touchstone 1 orders a 2-port as S11 S21 S12 S22
        values = [s[0, 0], s[1, 0], s[0, 1], s[1, 1]] if nports == 2 else [s[0, 0]]
        lines.append(f"{freq:.9e} " + " ".join(f"{v.real:.12e} {v.imag:.12e}" for v in values))
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def l_section(tmp_path, swapped=False, harmonics=(1, 2, 3), name="lsection.s2p"):
    freqs = [k * F0 for k in harmonics]
    matrices = [series_then_shunt(f) for f in freqs]
    if swapped:
        matrices = [s[::-1, ::-1] for s in matrices]
    return touchstone(tmp_path / name, freqs, matrices)


def put_nan(path):
    """Replace the real part of S21 at the first frequency with nan."""
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[3] = "nan"
    lines[1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def post(*args, env=None):
    return subprocess.run([sys.executable, SCRIPT, *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


# lossless L-section, by hand

@pytest.mark.parametrize("swapped", [False, True])
def test_input_impedance_of_l_section(tmp_path, swapped):
    net = network.read(l_section(tmp_path, swapped))
    port = 2 if swapped else 1
    s = network.at_harmonics(net, 1)
    assert network.impedance(s, Z0, port=port) == pytest.approx(25 + 25j)
    assert network.impedance(s, Z0, port=3 - port) == pytest.approx(1 / (1 / (-50j) + 1 / (50 + 50j)))


@pytest.mark.parametrize("swapped", [False, True])
def test_voltage_ratio_and_loss_of_l_section(tmp_path, swapped):
    net = network.read(l_section(tmp_path, swapped))
    port = 2 if swapped else 1
    s = network.at_harmonics(net, 1)
    # V2 / V1 is the divider (25 - j25) / (25 + j25)
    assert network.voltage_ratio(s, Z0, port=port) == pytest.approx(-1j)
    assert network.insertion_loss_db(s, port=port) == pytest.approx(0, abs=1e-9)


def test_other_load(tmp_path):
    # 100 ohm on the C side: 100 || -j50 = 20 - j40, plus j50
    s = network.at_harmonics(network.read(l_section(tmp_path)), 1)
    assert network.impedance(s, 100.0) == pytest.approx(20 + 10j)
    assert network.voltage_ratio(s, 100.0) == pytest.approx((20 - 40j) / (20 + 10j))


def test_arrays_over_harmonics(tmp_path):
    s = network.at_harmonics(network.read(l_section(tmp_path)), np.array([1, 2]))
    assert s.shape == (2, 2, 2)
    # at 2f0 the arms are j100 and -j25: 50 || -j25 = 10 - j20
    assert network.impedance(s) == pytest.approx([25 + 25j, 10 + 80j])
    loads = np.array([50.0, 100.0])
    assert network.impedance(s[0], loads) == pytest.approx([25 + 25j, 20 + 10j])


def test_series_resistor_loss(tmp_path):
    # 50 ohm in series into 50 ohm: S11 = 1/3, S21 = 2/3, half the power reaches the load
    s = np.array([[1 / 3, 2 / 3], [2 / 3, 1 / 3]], dtype=complex)
    net = network.read(touchstone(tmp_path / "pad.s2p", [F0], [s]))
    assert network.insertion_loss_db(network.at_harmonics(net, 1)) == pytest.approx(10 * math.log10(2))


# picking harmonics

def test_harmonic_within_tolerance(tmp_path):
    s = series_then_shunt(F0)
    net = network.read(touchstone(tmp_path / "near.s2p", [F0 + 3], [s]))
    assert network.at_harmonics(net, 1) == pytest.approx(s)


def test_harmonic_absent_fails(tmp_path):
    net = network.read(l_section(tmp_path, harmonics=(1, 2)))
    with pytest.raises(network.NetworkFileError, match="no sample"):
        network.at_harmonics(net, 3)
    off = network.read(touchstone(tmp_path / "off.s2p", [F0 + 100], [series_then_shunt(F0)]))
    with pytest.raises(network.NetworkFileError, match="no sample"):
        network.at_harmonics(off, 1)


def test_bad_port_fails(tmp_path):
    s = network.at_harmonics(network.read(l_section(tmp_path)), 1)
    with pytest.raises(ValueError, match="port"):
        network.impedance(s, port=3)


# bad files

def test_missing_file_fails(tmp_path):
    with pytest.raises(network.NetworkFileError, match="no such"):
        network.read(str(tmp_path / "absent.s2p"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.s2p"
    path.write_text("# Hz S RI R 50\n9.15e8 0.1 0.2 0.3\nnot a number at all\n")
    with pytest.raises(network.NetworkFileError, match="not a readable"):
        network.read(str(path))


def test_one_port_file_fails(tmp_path):
    path = touchstone(tmp_path / "one.s1p", [F0], [series_then_shunt(F0)], nports=1)
    with pytest.raises(network.NetworkFileError, match="1-port file"):
        network.read(path)


def test_nan_fails(tmp_path):
    path = tmp_path / "nan.s2p"
    l_section(tmp_path, name="nan.s2p")
    put_nan(path)
    with pytest.raises(network.NetworkFileError, match="NaN"):
        network.read(str(path))


# post script

def test_post_script_figures(tmp_path):
    l_section(tmp_path, name="network.s2p")
    done = post(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    values = {name: float(value) for name, value in figures.items()}

    design = z_net(cmath.rect(175, math.radians(20)), 0.548e-12)
    assert values["znet_r_ohm"] == pytest.approx(25, rel=1e-5)
    assert values["znet_x_ohm"] == pytest.approx(25, rel=1e-5)
    assert values["znet_error_pct"] == pytest.approx(100 * abs(25 + 25j - design) / abs(design), rel=1e-5)
    assert values["z2f0_ohm"] == pytest.approx(abs(10 + 80j), rel=1e-5)
    # at 3f0: j150 and 50 || -j50/3
    shunt = 1 / (1 / 50 + 1 / (-50j / 3))
    assert values["z3f0_ohm"] == pytest.approx(abs(150j + shunt), rel=1e-5)
    assert values["insertion_loss_db"] == pytest.approx(0, abs=1e-5)
    # RFOUT side: -j50 across j50 plus the conjugate of Z_net
    zout = 1 / (1 / (-50j) + 1 / (50j + design.conjugate()))
    assert values["rfout_s11_db"] == pytest.approx(20 * math.log10(abs((zout - 50) / (zout + 50))), rel=1e-5)


@pytest.mark.parametrize("case", ["missing", "garbled", "nan", "no_third"])
def test_post_script_fails(tmp_path, case):
    path = tmp_path / "network.s2p"
    if case == "garbled":
        path.write_text("# Hz S RI R 50\nnetwork\n")
    elif case == "nan":
        l_section(tmp_path, name="network.s2p")
        put_nan(path)
    elif case == "no_third":
        l_section(tmp_path, harmonics=(1, 2), name="network.s2p")
    done = post(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode != 0
    assert "network_sparams:" in done.stderr
    assert " = " not in done.stdout


def test_post_script_without_folder_fails():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    assert post(env=env).returncode != 0
