import cmath
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import blocks, chart, ideal, load, parameters, solver, switch  # noqa: E402

F0 = 915e6
OMEGA = 2 * math.pi * F0


# ideal Class E, the chapter's Table 1 and section 3.1

def test_ideal_known_answers():
    design = ideal.design(1.8, F0, pout=10e-3)
    assert design.v_max / design.vdd == pytest.approx(3.562, abs=0.001)
    assert design.r * OMEGA * design.c1 == pytest.approx(0.1836, abs=0.0001)
    assert design.pout * design.r / design.vdd ** 2 == pytest.approx(0.5768, abs=0.0001)
    assert abs(design.load) / design.r == pytest.approx(1.52, abs=0.01)
    assert math.degrees(cmath.phase(design.load)) == pytest.approx(49.05, abs=0.01)
    assert design.i_max / design.i_dc == pytest.approx(2.862, abs=0.001)
    assert design.pout == pytest.approx(10e-3)


def test_ideal_switch_load_is_the_chapters_z1():
    design = ideal.design(1.8, F0, pout=10e-3)
    assert abs(design.z1) * OMEGA * design.c1 == pytest.approx(0.35, abs=0.005)
    assert math.degrees(cmath.phase(design.z1)) == pytest.approx(36, abs=0.5)


def test_ideal_any_one_input_gives_the_same_design():
    by_power = ideal.design(2.4, F0, pout=20e-3)
    by_r = ideal.design(2.4, F0, r=by_power.r)
    by_c1 = ideal.design(2.4, F0, c1=by_power.c1)
    for other in (by_r, by_c1):
        assert other.pout == pytest.approx(by_power.pout, rel=1e-6)
        assert other.r == pytest.approx(by_power.r, rel=1e-6)


def test_ideal_scales_with_supply_squared():
    low = ideal.design(1.8, F0, r=100)
    high = ideal.design(3.6, F0, r=100)
    assert high.pout / low.pout == pytest.approx(4)


@pytest.mark.parametrize("arguments", [
    dict(vdd=-1.8, freq=F0, pout=1e-2),
    dict(vdd=1.8, freq=float("nan"), pout=1e-2),
    dict(vdd=1.8, freq=F0, pout=0),
    dict(vdd=1.8, freq=F0, c1=-1e-12),
    dict(vdd=1.8, freq=F0),
    dict(vdd=1.8, freq=F0, pout=1e-2, r=100),
])
def test_ideal_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        ideal.design(**arguments)


def test_fmax_known_answer():
    assert ideal.fmax(2.5, 4.2e-12, 20) / 1e6 == pytest.approx(527, abs=0.5)


@pytest.mark.parametrize("arguments", [(2.5, -4.2e-12, 20), (2.5, 4.2e-12, float("nan")), (0, 4.2e-12, 20)])
def test_fmax_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        ideal.fmax(*arguments)


# Z1 and Z_net

def test_znet_reference_example():
    # the chapter's example: 17.5 ohm at 17 degrees with 4.2 pF at 2.14 GHz
    znet = load.z_net(cmath.rect(17.5, math.radians(17)), 4.2e-12, 2.14e9)
    assert abs(znet) == pytest.approx(10.9, abs=0.1)
    assert math.degrees(cmath.phase(znet)) == pytest.approx(53, abs=1)


def test_znet_design_point():
    znet = load.z_net(cmath.rect(175, math.radians(20)), 0.548e-12)
    assert znet.real == pytest.approx(97.8, abs=0.1)
    assert znet.imag == pytest.approx(93.0, abs=0.1)


def test_znet_round_trip_and_sign():
    z1 = cmath.rect(150, math.radians(30))
    znet = load.z_net(z1, 0.5e-12)
    assert znet.imag > z1.imag
    assert load.z1_from_net(znet, 0.5e-12) == pytest.approx(z1)
    assert load.z_net(z1, 0.0) == pytest.approx(z1)


@pytest.mark.parametrize("z1, cds", [(100 + 50j, -1e-12), (100 + 50j, float("nan")), (0, 1e-12),
                                     (complex("nan"), 1e-12)])
def test_znet_rejects_bad_input(z1, cds):
    with pytest.raises(ValueError):
        load.z_net(z1, cds)


# switch description

def resistor_curves(ron, low=-1.0, high=10.0):
    drain = np.linspace(low, high, 221)
    gate = np.linspace(0, 1.8, 10)
    return switch.OutputCurves(drain, gate, np.outer(gate / 1.8, drain) / ron)


def test_on_resistance_known_answer():
    assert resistor_curves(7.0).on_resistance(10e-3) == pytest.approx(7.0, rel=1e-3)


def test_output_curves_hold_outside_the_sweep():
    curves = resistor_curves(5.0, low=0.0, high=2.0)
    current, slope = curves(np.array([-0.2, 3.0]), np.array([1.8, 1.8]))
    assert current[0] == pytest.approx(-0.04, rel=1e-3)
    assert slope[0] == pytest.approx(0.2, rel=1e-3)
    assert current[1] == pytest.approx(0.4, rel=1e-3)
    assert slope[1] == 0


@pytest.mark.parametrize("drain, gate, current", [
    ([0, 1, 2], [0, 1.8], [[0, 0], [0, 0.1]]),
    ([1, 0], [0, 1.8], [[0, 0], [0, 0.1]]),
    ([0, 1], [0, 1.8], [[0, 0], [0, float("nan")]]),
    ([], [0, 1.8], []),
])
def test_output_curves_reject_bad_tables(drain, gate, current):
    with pytest.raises(ValueError):
        switch.OutputCurves(drain, gate, current)


def test_drain_capacitance_charge_is_its_integral():
    capacitance = switch.DrainCapacitance([0, 1, 2], [3e-12, 1e-12, 1e-12])
    _, charge = capacitance(np.array([0.0, 1.0, 2.0, 3.0, -1.0]))
    assert charge == pytest.approx([0, 2e-12, 3e-12, 4e-12, -3e-12])


@pytest.mark.parametrize("voltage, value", [
    ([0, 1], [1e-12, -1e-12]),
    ([0, 1], [1e-12, float("nan")]),
    ([], []),
    ([0, 1], [1e-12]),
])
def test_drain_capacitance_rejects_bad_curves(voltage, value):
    with pytest.raises(ValueError):
        switch.DrainCapacitance(voltage, value)


def test_gate_drive_edges_and_duty():
    period = 1 / F0
    gate = switch.GateDrive(high=1.8, rise=100e-12, fall=40e-12, duty=0.5, period=period)
    assert gate(np.array([0.0]))[0] == pytest.approx(0.9)
    assert gate(np.array([0.5 * period]))[0] == pytest.approx(0.9)
    assert gate(np.array([-40e-12]))[0] == pytest.approx(0.18, abs=1e-9)
    assert gate(np.array([0.5 * period + 16e-12]))[0] == pytest.approx(0.18, abs=1e-9)


@pytest.mark.parametrize("arguments", [
    dict(high=1.8, rise=-1e-12, fall=50e-12, duty=0.5),
    dict(high=1.8, rise=50e-12, fall=50e-12, duty=1.2),
    dict(high=float("nan"), rise=50e-12, fall=50e-12, duty=0.5),
    dict(high=1.8, rise=900e-12, fall=900e-12, duty=0.5),
])
def test_gate_drive_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        switch.GateDrive(period=1 / F0, **arguments)


def trapezoid(rise, fall, duty, cycles=8, high=1.8, step=1e-12):
    gate = switch.GateDrive(high=high, rise=rise, fall=fall, duty=duty, period=1 / F0)
    time = np.arange(0, cycles / F0, step) + 0.3e-9
    return time, gate(time)


@pytest.mark.parametrize("rise, fall", [(120e-12, 80e-12), (80e-12, 120e-12)])
def test_gate_edges_read_back_in_either_order(rise, fall):
    time, voltage = trapezoid(rise, fall, 0.48)
    drive = blocks.gate_drive(time, voltage, 1.8)
    assert drive.rise == pytest.approx(rise, rel=0.02)
    assert drive.fall == pytest.approx(fall, rel=0.02)
    assert drive.duty == pytest.approx(0.48, abs=0.002)
    assert drive.high == pytest.approx(1.8)


def test_gate_edges_need_whole_cycles():
    time, voltage = trapezoid(100e-12, 100e-12, 0.5, cycles=2)
    with pytest.raises(blocks.SimulationError):
        blocks.gate_drive(time, voltage, 1.8)


# harmonic balance solver

def ideal_stage(design, ron=0.2, edge=0.002, harmonics=128, samples=2048):
    period = 1 / design.freq
    capacitance = switch.DrainCapacitance([-2, 20], [design.c1, design.c1])
    gate = switch.GateDrive(high=1.8, rise=edge * period, fall=edge * period, duty=0.5, period=period)
    admittance = np.full(harmonics, 1e-12 + 0j)
    admittance[0] = 1 / design.load
    network = solver.Network(admittance=admittance, gain=design.r / design.load, load=design.r)
    return solver.Stage(design.vdd, design.freq, resistor_curves(ron, high=20.0), capacitance,
                        gate, network, samples=samples)


def test_solver_reaches_the_ideal_design():
    # a near-ideal switch on the ideal load must give the chapter's figures
    design = ideal.design(1.8, F0, pout=10e-3)
    result = ideal_stage(design).solve()
    assert result.v_peak / design.vdd == pytest.approx(3.562, rel=0.01)
    assert result.pout == pytest.approx(design.pout, rel=0.02)
    assert result.drain_eff == pytest.approx(1.0, abs=0.02)
    assert result.v_min > -0.02
    assert np.mean(result.drain_v) == pytest.approx(design.vdd, rel=1e-6)


def test_solver_loses_power_in_the_switch():
    design = ideal.design(1.8, F0, pout=10e-3)
    lossy = ideal_stage(design, ron=10.0, edge=0.05).solve()
    assert 0.6 < lossy.drain_eff < 0.97
    # what the supply gives is what the load and the switch take
    switch_loss = np.mean(lossy.switch_i * lossy.drain_v)
    assert lossy.p_dc == pytest.approx(lossy.p_drain + switch_loss, rel=0.01)


def test_solver_rejects_a_bad_network():
    with pytest.raises(ValueError):
        solver.Network(admittance=[1e-3, -1e-3, 1e-3], gain=0.5)
    with pytest.raises(ValueError):
        solver.Network(admittance=[1e-3, complex("nan"), 1e-3], gain=0.5)
    with pytest.raises(ValueError):
        solver.Network(admittance=[1e-3, 1e-3, 1e-3], gain=0)


def test_solver_needs_enough_samples():
    design = ideal.design(1.8, F0, pout=10e-3)
    with pytest.raises(ValueError):
        ideal_stage(design, harmonics=64, samples=128)


# design chart

def test_chart_optimum_picks_efficiency_within_power_and_floor():
    magnitudes, phases = [100, 200], [10, 40]
    table = {"p_drain_mw": np.array([[20.0, 15.0], [25.0, 18.0]]),
             "eff_pct": np.array([[70.0, 90.0], [80.0, 85.0]]),
             "v_min": np.array([[0.1, 0.1], [0.2, -0.1]])}
    assert chart.optimum(magnitudes, phases, table, power_mw=17) == (100, 40)
    swapped = {key: value[::-1] for key, value in table.items()}
    assert chart.optimum(magnitudes, phases[::-1], swapped, power_mw=17) == (100, 40)
    with pytest.raises(ValueError):
        chart.optimum(magnitudes, phases, table, power_mw=30)


# parameters file

def test_parameters_round_trip(tmp_path):
    design = ideal.design(1.8, F0, pout=10e-3)
    stage = ideal_stage(design, harmonics=8, samples=64)
    path = tmp_path / "parameters.json"
    parameters.save(path, "tt", 1.8, stage.curves, stage.capacitance,
                    switch.GateDrive(high=1.8, rise=50e-12, fall=50e-12, duty=0.5, period=1 / F0),
                    stage.network, 1.72)
    loaded = parameters.load(path)
    assert loaded["network"].admittance == pytest.approx(stage.network.admittance)
    assert loaded["gate"].rise == 50e-12


def test_parameters_reject_a_garbled_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"vdd": 1.8, "freq": 915e6}')
    with pytest.raises(ValueError):
        parameters.load(path)


# block simulation outputs

def test_cv_parse_needs_every_point():
    text = "\n".join(f"cv {v} 1e-12" for v in blocks.CV_DRAIN[:-1])
    with pytest.raises(blocks.SimulationError):
        blocks.parse_cv(text)


def test_cv_parse_rejects_a_negative_capacitance():
    text = "\n".join(f"cv {v} {-1e-12 if v == 1.0 else 1e-12}" for v in blocks.CV_DRAIN)
    with pytest.raises(ValueError):
        blocks.parse_cv(text)


@pytest.mark.parametrize("content", ["", "0 1\n0 nan\n", "0 1 2\n", "0 x\n"])
def test_columns_reject_bad_files(tmp_path, content):
    path = tmp_path / "data.txt"
    path.write_text(content)
    with pytest.raises(blocks.SimulationError):
        blocks.read_columns(path, 2)


def test_columns_need_the_file(tmp_path):
    with pytest.raises(blocks.SimulationError):
        blocks.read_columns(tmp_path / "absent.txt", 2)


def test_bias_parse_needs_the_block_enabled():
    with pytest.raises(blocks.SimulationError):
        blocks.parse_bias("vcas = 1.7\neni = 0.1\n", 1.8)
    assert blocks.parse_bias("vcas = 1.7\neni = 1.8\n", 1.8) == 1.7
