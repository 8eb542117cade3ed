#!/usr/bin/env python3
"""Class E model at one corner, against the transistors: the model bench's command."""

import math
import os
import sys
import traceback

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import blocks, ideal, network as sparams, noise, parameters, supply  # noqa: E402
from model.solver import Network, NoConvergence  # noqa: E402

HARMONICS = 64

# VRAMP levels in regulation where the model's power is held against the pa testbench,
# and the supply points of the model's power curve
REGULATED = {"vramp075": 0.75, "vramp150": 1.5}
CURVE_VPD = np.round(np.arange(0.1, 1.85, 0.05), 3)


def block_runs(corner):
    """Bias, output curves, C-V, network and noise, one after another on one thread."""
    _, log = blocks.run(corner, "bias", blocks.bias_deck(corner))
    vcas = blocks.parse_bias(log, corner.vdd)

    folder, _ = blocks.run(corner, "curves", blocks.curves_deck(corner, vcas))
    curves = blocks.parse_curves(folder, corner.vdd)

    _, log = blocks.run(corner, "cv", blocks.cv_deck(corner, vcas))
    capacitance = blocks.parse_cv(log)

    folder, _ = blocks.run(corner, "network", blocks.network_deck(corner))
    touchstone = sparams.read(os.path.join(folder, "network.s2p"))
    s = sparams.at_harmonics(touchstone, np.arange(1, HARMONICS + 1))
    load = Network(admittance=1 / sparams.impedance(s), gain=complex(sparams.voltage_ratio(s[0])))

    floor = noise.run(corner.header, corner.netlist, corner.vdd, corner.pin_dbm,
                      os.path.join(corner.folder, "noise"))
    return curves, vcas, capacitance, load, floor


def supply_run(corner, levels):
    folder, _ = blocks.run(corner, "pctl", blocks.pctl_deck(corner, levels))
    return blocks.parse_supply(folder, levels)


def transistor_run(corner, name="pa", vramp=None):
    """The pa testbench, whose gate waveform also gives the model its switch edges.

    With vramp set, the deck runs at that VRAMP level instead of DVDD.
    """
    deck = blocks.pa_deck(corner, None if vramp is None else {"vramp": vramp})
    folder, log = blocks.run(corner, name, deck)
    found = blocks.figures(log)
    missing = [figure for figure in ("pout_dbm", "drain_eff_pct", "drain_max_v", "vpd_v")
               if figure not in found]
    if missing:
        raise blocks.SimulationError(f"the {name} run printed no {', '.join(missing)}")
    return found, blocks.parse_edges(folder)


def main():
    corner = blocks.Corner.from_environment()
    levels = [corner.vdd] + list(REGULATED.values())

    # One run at a time, because signoff already runs the corners side by side.
    regulated = {name: transistor_run(corner, f"pa_{name}", vramp)[0] for name, vramp in REGULATED.items()}
    pa, gate = transistor_run(corner)
    curves, vcas, capacitance, load, floor = block_runs(corner)
    curves_by_level, vramp_pins = supply_run(corner, levels)

    name = os.environ.get("SIGNOFF_CORNER", "")
    path = os.path.join(corner.folder, "parameters.json")
    parameters.save(path, name, corner.vpa, curves, capacitance, gate, load, vcas)
    model = parameters.load(path)

    def stage_at(vpd):
        return parameters.stage(model, vdd=vpd)

    def solve(vpd):
        return stage_at(vpd).solve()

    # full power: the loop saturated, VPD is VPA less the dropout at the stage's own current
    full = curves_by_level[corner.vdd]
    vpd, result = supply.operating_point(full, solve)
    vpa_current = full.vpa_current(result.i_dc)
    # The file is written again with the VPD found, so the chart runs from the stage's own supply.
    parameters.save(path, name, vpd, curves, capacitance, gate, load, vcas)
    np.savetxt(os.path.join(corner.folder, "waveform.txt"),
               np.column_stack([result.time, result.drain_v, result.switch_i, result.cds_i]),
               header="time drain_v switch_i cds_i")

    # in regulation
    model_dbm, pa_dbm, level_figures = {}, {}, {}
    for key, vramp in REGULATED.items():
        level_vpd, level_result = supply.operating_point(curves_by_level[vramp], solve)
        model_dbm[key] = level_result.pout_dbm
        pa_dbm[key] = regulated[key]["pout_dbm"]
        level_figures.update({
            f"model_vpd_{key}_v": level_vpd,
            f"pa_vpd_{key}_v": regulated[key]["vpd_v"],
            f"model_pout_{key}_dbm": level_result.pout_dbm,
            f"pa_pout_{key}_dbm": regulated[key]["pout_dbm"],
        })

    pout, p_dc = supply.power_against_supply(stage_at, CURVE_VPD)
    np.savetxt(os.path.join(corner.folder, "power_vpd.txt"), np.column_stack([CURVE_VPD, pout, p_dc]),
               header="vpd_v pout_w p_dc_w")

    cds = capacitance.at(vpd)
    peak_current = float(np.max(result.switch_i + result.cds_i))
    limit = ideal.fmax(peak_current, cds, vpd)
    # drain efficiency on the pa testbench's definition, over all the power taken from VPA
    model_eff = 100 * result.pout / (corner.vpa * vpa_current)
    figures = {
        "switch_ron_ohm": curves.on_resistance(10e-3),
        "cds_pf": 1e12 * cds,
        "vcas_v": vcas,
        "gate_rise_ps": 1e12 * gate.rise,
        "gate_fall_ps": 1e12 * gate.fall,
        "gate_duty_pct": 100 * gate.duty,
        "fmax_mhz": limit / 1e6,
        "f_over_fmax": blocks.F0 / limit,
        "input_noise_nv_rthz": floor["input_noise_nv_rthz"],
        "noise_floor_dbc_hz": floor["noise_floor_dbc_hz"],
        "poly_noise_pct": floor["poly_noise_pct"],
        "model_vpd_v": vpd,
        "model_dropout_mv": 1e3 * (corner.vpa - vpd),
        "model_stage_ma": 1e3 * result.i_dc,
        "model_loop_vpa_ua": 1e6 * (vpa_current - result.i_dc),
        "model_vramp_pin_v": vramp_pins[corner.vdd],
        "model_pout_dbm": result.pout_dbm,
        "model_stage_eff_pct": 100 * result.drain_eff,
        "model_drain_eff_pct": model_eff,
        "model_drain_peak_v": result.v_peak,
        "model_drain_min_v": result.v_min,
        "pa_vpd_v": pa["vpd_v"],
        "pa_pout_dbm": pa["pout_dbm"],
        "pa_drain_eff_pct": pa["drain_eff_pct"],
        "pa_drain_max_v": pa["drain_max_v"],
        "pout_error_db": result.pout_dbm - pa["pout_dbm"],
        "drain_eff_error_pts": abs(model_eff - pa["drain_eff_pct"]),
        **level_figures,
        "model_power_error_db": supply.power_error_db(model_dbm, pa_dbm),
    }
    for key, value in figures.items():
        if not math.isfinite(value):
            raise blocks.SimulationError(f"{key} is not finite")
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.SimulationError, noise.NoiseError, NoConvergence, ValueError, OSError) as error:
        traceback.print_exc(file=sys.stderr)
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
