#!/usr/bin/env python3
"""Class E model at one corner, against the transistors: the model bench's command."""

import math
import os
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import blocks, ideal, network as sparams, noise, parameters  # noqa: E402
from model.solver import Network, NoConvergence  # noqa: E402

HARMONICS = 64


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


def transistor_run(corner):
    """The pa testbench, whose gate waveform also gives the model its switch edges."""
    folder, log = blocks.run(corner, "pa", blocks.pa_deck(corner))
    found = blocks.figures(log)
    missing = [name for name in ("pout_dbm", "drain_eff_pct", "drain_max_v") if name not in found]
    if missing:
        raise blocks.SimulationError(f"the pa run printed no {', '.join(missing)}")
    return found, blocks.parse_edges(folder)


def main():
    corner = blocks.Corner.from_environment()
    with ThreadPoolExecutor(2) as pool:
        transistors = pool.submit(transistor_run, corner)
        others = pool.submit(block_runs, corner)
        curves, vcas, capacitance, load, floor = others.result()
        pa, gate = transistors.result()

    name = os.environ.get("SIGNOFF_CORNER", "")
    parameters.save(os.path.join(corner.folder, "parameters.json"), name, corner.vpa, curves,
                    capacitance, gate, load, vcas)
    stage = parameters.stage(parameters.load(os.path.join(corner.folder, "parameters.json")))
    result = stage.solve()
    np.savetxt(os.path.join(corner.folder, "waveform.txt"),
               np.column_stack([result.time, result.drain_v, result.switch_i, result.cds_i]),
               header="time drain_v switch_i cds_i")

    cds = capacitance.at(corner.vpa)
    peak_current = float(np.max(result.switch_i + result.cds_i))
    limit = ideal.fmax(peak_current, cds, corner.vpa)
    model_eff = 100 * result.drain_eff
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
        "model_pout_dbm": result.pout_dbm,
        "model_drain_eff_pct": model_eff,
        "model_drain_peak_v": result.v_peak,
        "model_drain_min_v": result.v_min,
        "pa_pout_dbm": pa["pout_dbm"],
        "pa_drain_eff_pct": pa["drain_eff_pct"],
        "pa_drain_max_v": pa["drain_max_v"],
        "pout_error_db": result.pout_dbm - pa["pout_dbm"],
        "drain_eff_error_pts": abs(model_eff - pa["drain_eff_pct"]),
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
