import math
import os
import shutil
import sys
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import blocks, ideal, solver, supply, switch  # noqa: E402

F0 = 915e6
CASES = os.path.join(os.path.dirname(__file__), "cases")
SWEEP = os.path.join(CASES, "supply_sweep_5ohm.txt")


def corner():
    return blocks.Corner(header="header.spice", netlist="cells.spice", vdd=1.8, vpa=1.8,
                         pin_dbm=0.0, folder=".")


def swept_curve(tmp_path, case=SWEEP, index=0):
    shutil.copy(case, tmp_path / f"supply{index}.txt")
    curves, pins = blocks.parse_supply(tmp_path, [1.8])
    return curves[1.8], pins[1.8]


# the loop's sweep: VPD = 1.8 V - 5 ohm * I, and 2 uA of the loop's own from VPA

def test_sweep_gives_vpd_dropout_and_vpa_current(tmp_path):
    curve, pin = swept_curve(tmp_path)
    assert curve.vpd(12e-3) == pytest.approx(1.74, abs=1e-6)
    assert 1e3 * curve.dropout(1.8, 12e-3) == pytest.approx(60.0, abs=1e-3)
    assert curve.vpa_current(12e-3) == pytest.approx(12.002e-3, rel=1e-6)
    assert pin == pytest.approx(1.799)


def test_sweep_needs_its_file(tmp_path):
    with pytest.raises(blocks.SimulationError):
        blocks.parse_supply(tmp_path, [1.8])


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: [line.rsplit(None, 1)[0] for line in lines],
    lambda lines: lines[:5] + ["0.1 x 0.1 0.1 0.1 0.1"] + lines[6:],
    lambda lines: lines[:5] + [lines[5].replace("1.793750000e+00", "nan")] + lines[6:],
    lambda lines: lines[1:2] + lines[:1] + lines[2:],
])
def test_sweep_rejects_a_garbled_file(tmp_path, edit):
    lines = open(SWEEP).read().splitlines()
    (tmp_path / "supply0.txt").write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(blocks.SimulationError):
        blocks.parse_supply(tmp_path, [1.8])


@pytest.mark.parametrize("current, vpd, vpa_current", [
    ([0, 1e-3, 1e-3], [1.8, 1.79, 1.78], [0, 1e-3, 1e-3]),
    ([0, 1e-3], [1.8, float("nan")], [0, 1e-3]),
    ([0, 1e-3], [1.8, -0.1], [0, 1e-3]),
    ([0, 1e-3], [1.8, 1.79], [0]),
    ([0], [1.8], [0]),
])
def test_supply_curve_rejects_bad_columns(current, vpd, vpa_current):
    with pytest.raises(supply.SupplyError):
        supply.SupplyCurve(current, vpd, vpa_current)


def test_supply_curve_refuses_a_current_beyond_the_sweep():
    curve = supply.SupplyCurve([0, 10e-3], [1.8, 1.75], [0, 10e-3])
    with pytest.raises(supply.SupplyError):
        curve.vpd(12e-3)
    with pytest.raises(supply.SupplyError):
        curve.vpa_current(float("nan"))


# the stage's own current against the loop's VPD

def resistor(ohms):
    return lambda vpd: SimpleNamespace(i_dc=vpd / ohms)


@pytest.mark.parametrize("ohms", [150.0, 75.0])
def test_operating_point_meets_a_resistive_stage(tmp_path, ohms):
    curve, _ = swept_curve(tmp_path)
    vpd, result = supply.operating_point(curve, resistor(ohms))
    assert vpd == pytest.approx(1.8 * ohms / (ohms + 5), abs=2e-4)
    assert result.i_dc == pytest.approx(1.8 / (ohms + 5), rel=1e-3)


def test_operating_point_fails_where_the_curves_do_not_meet():
    curve = supply.SupplyCurve([0, 5e-3], [1.8, 1.75], [0, 5e-3])
    with pytest.raises(supply.SupplyError):
        supply.operating_point(curve, resistor(10.0))


def ideal_stage(vdd, design, harmonics=64, samples=1024):
    period = 1 / design.freq
    drain = np.linspace(-1.0, 20.0, 221)
    gate_grid = np.linspace(0, 1.8, 10)
    curves = switch.OutputCurves(drain, gate_grid, np.outer(gate_grid / 1.8, drain) / 0.2)
    capacitance = switch.DrainCapacitance([-2, 20], [design.c1, design.c1])
    gate = switch.GateDrive(high=1.8, rise=0.002 * period, fall=0.002 * period, duty=0.5,
                            period=period)
    admittance = np.full(harmonics, 1e-12 + 0j)
    admittance[0] = 1 / design.load
    network = solver.Network(admittance=admittance, gain=design.r / design.load, load=design.r)
    return solver.Stage(vdd, design.freq, curves, capacitance, gate, network, samples=samples)


def test_power_against_supply_goes_as_its_square():
    design = ideal.design(1.8, F0, pout=10e-3)
    pout, p_dc = supply.power_against_supply(lambda vpd: ideal_stage(vpd, design), [0.45, 0.9, 1.8])
    assert pout[2] == pytest.approx(10e-3, rel=0.03)
    assert pout[1] / pout[2] == pytest.approx(0.25, rel=0.01)
    assert pout[0] / pout[2] == pytest.approx(0.0625, rel=0.01)
    assert p_dc[1] / p_dc[2] == pytest.approx(0.25, rel=0.01)


def test_operating_point_of_the_ideal_stage_gives_its_own_current(tmp_path):
    design = ideal.design(1.8, F0, pout=10e-3)
    curve, _ = swept_curve(tmp_path)
    vpd, result = supply.operating_point(curve, lambda v: ideal_stage(v, design).solve())
    assert curve.vpd(result.i_dc) == pytest.approx(vpd, abs=2e-4)
    # the ideal stage is a resistor of VDD^2/P_DC, about 187 ohm here
    ohms = 1.8 ** 2 / ideal_stage(1.8, design).solve().p_dc
    assert vpd == pytest.approx(1.8 * ohms / (ohms + 5), abs=1e-3)


@pytest.mark.parametrize("points", [[0.9], [0.9, 0.9], [0, 0.9], [0.9, float("nan")], [1.8, 0.9]])
def test_power_against_supply_rejects_bad_points(points):
    with pytest.raises(supply.SupplyError):
        supply.power_against_supply(lambda vpd: None, points)


# model against transistors over the regulated levels

@pytest.mark.parametrize("model, transistors, worst", [
    ({"low": 4.0, "high": 10.3}, {"low": 4.1, "high": 10.0}, 0.3),
    ({"low": 4.4, "high": 10.0}, {"low": 4.0, "high": 10.1}, 0.4),
    ({"high": 10.0, "low": 4.4}, {"low": 4.0, "high": 10.1}, 0.4),
    ({"low": 3.0, "high": 10.0}, {"low": 4.0, "high": 10.0}, 1.0),
])
def test_power_error_takes_the_worst_level(model, transistors, worst):
    assert supply.power_error_db(model, transistors) == pytest.approx(worst)
    assert supply.power_error_db(transistors, model) == pytest.approx(worst)


@pytest.mark.parametrize("model, transistors", [
    ({}, {}),
    ({"low": 4.0, "high": 10.0}, {"low": 4.0}),
    ({"low": 4.0, "high": float("nan")}, {"low": 4.0, "high": 10.0}),
])
def test_power_error_rejects_missing_levels(model, transistors):
    with pytest.raises(supply.SupplyError):
        supply.power_error_db(model, transistors)


# decks

def test_pa_deck_takes_a_vramp_level():
    text = blocks.bench_deck(corner(), "pa", parameters={"vramp": 0.75})
    assert ".param vramp=0.75" in text
    assert "{vramp}" in text
    assert ".param vramp={vdd}" not in text


def test_parameter_is_replaced_on_its_own():
    text = blocks.set_parameter(".param pset0=1 pset1=1\n.param f0=915e6", "pset1", 0)
    assert text == ".param pset0=1 pset1=0\n.param f0=915e6"


@pytest.mark.parametrize("text", [".param f0=915e6", ".param vramp=1\n.param vramp=2"])
def test_parameter_must_appear_once(text):
    with pytest.raises(blocks.SimulationError):
        blocks.set_parameter(text, "vramp", 0.75)


def test_supply_deck_sweeps_every_level():
    text = blocks.pctl_deck(corner(), [1.8, 0.75, 1.5])
    assert "XP VRAMP EN VPD VPA DVDD 0 louvra_pctl" in text
    for index, level in enumerate(["1.8", "0.75", "1.5"]):
        assert f"alter vvramp dc = {level}\ndc iload 0.0 0.025 0.00025" in text
        assert f"wrdata supply{index}.txt" in text
    assert math.isclose(float(text.split("VVPA VPA 0 ")[1].split()[0]), 1.8)
