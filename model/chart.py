"""High-frequency Class E design chart, after Cipriani, Colantonio, Giannini and Giofre,
"The Switched Mode Power Amplifiers", section 3.3.

The fundamental load Z1 at the switch (Cds in parallel) is swept in magnitude and phase.
The network keeps its own admittance at every harmonic above f0, so the harmonics are
left to Cds and the network. Power rises without bound as |Z1| falls, so we read the
chart for the best efficiency at the fundamental power the output needs, with the drain
never below zero.
"""

import argparse
import cmath
import math
import sys

import numpy as np

from model import parameters as model_parameters
from model.load import DESIGN_Z1, z1_from_net, z_net
from model.solver import NoConvergence


def sweep(parameters, magnitudes, phases):
    """Drain-plane power, efficiency and drain extremes at each (|Z1|, phase) point.

    A point where the solver does not converge is kept as NaN and counted.
    """
    cds = parameters["capacitance"].at(parameters["vdd"])
    shape = (len(phases), len(magnitudes))
    out = {name: np.full(shape, np.nan) for name in ("p_drain_mw", "eff_pct", "v_peak", "v_min")}
    failed = 0
    for row, phase in enumerate(phases):
        for column, magnitude in enumerate(magnitudes):
            znet = z_net(cmath.rect(magnitude, math.radians(phase)), cds, parameters["freq"])
            network = model_parameters.with_fundamental(parameters["network"], 1 / znet)
            try:
                result = model_parameters.stage(parameters, network=network).solve()
            except NoConvergence:
                failed += 1
                continue
            out["p_drain_mw"][row, column] = 1e3 * result.p_drain
            out["eff_pct"][row, column] = 100 * result.p_drain / result.p_dc
            out["v_peak"][row, column] = result.v_peak
            out["v_min"][row, column] = result.v_min
    return out, failed


def optimum(magnitudes, phases, chart, power_mw, v_floor=0.0):
    """Best drain-plane efficiency among points giving power_mw or more, drain at or above v_floor."""
    allowed = (chart["v_min"] >= v_floor) & (chart["p_drain_mw"] >= power_mw)
    efficiency = np.where(allowed, chart["eff_pct"], np.nan)
    if np.all(np.isnan(efficiency)):
        raise ValueError(f"no point of the chart gives {power_mw} mW with the drain above the floor")
    row, column = np.unravel_index(np.nanargmax(efficiency), efficiency.shape)
    return magnitudes[column], phases[row]


def plot(magnitudes, phases, chart, marks, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(10.5, 3.4), sharey=True)
    panels = (("p_drain_mw", "fundamental power at the drain (mW)"),
              ("eff_pct", "drain-plane efficiency (%)"),
              ("v_peak", "peak drain voltage (V)"))
    negative = chart["v_min"] < 0
    for axis, (key, label) in zip(axes, panels):
        contours = axis.contourf(magnitudes, phases, chart[key], levels=12, cmap="viridis")
        figure.colorbar(contours, ax=axis)
        if np.any(negative):
            axis.contourf(magnitudes, phases, negative.astype(float), levels=[0.5, 1.5],
                          colors="none", hatches=["///"])
        for name, (magnitude, phase), style in marks:
            axis.plot(magnitude, phase, style, markersize=8, markeredgecolor="white", label=name)
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("|Z1| (ohm)")
    axes[0].set_ylabel("phase of Z1 (degrees)")
    axes[0].legend(fontsize=7, loc="lower left")
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Class E design chart from the model's parameters")
    parser.add_argument("parameters", help="parameters.json left by the model bench")
    parser.add_argument("--magnitudes", default=",".join(str(m) for m in range(60, 261, 10)))
    parser.add_argument("--phases", default=",".join(str(p / 2) for p in range(0, 101, 5)))
    parser.add_argument("--power-mw", type=float, default=17.0,
                        help="fundamental power needed at the drain")
    parser.add_argument("--run", required=True, help="the run that made the parameters, for the title")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    parameters = model_parameters.load(args.parameters)
    magnitudes = [float(x) for x in args.magnitudes.split(",")]
    phases = [float(x) for x in args.phases.split(",")]
    chart, failed = sweep(parameters, magnitudes, phases)
    if failed:
        print(f"chart: {failed} of {len(magnitudes) * len(phases)} points did not converge",
              file=sys.stderr)
        return 1
    best = optimum(magnitudes, phases, chart, args.power_mw)
    cds = parameters["capacitance"].at(parameters["vdd"])
    built = z1_from_net(1 / parameters["network"].admittance[0], cds, parameters["freq"])
    marks = [("design point", (abs(DESIGN_Z1), math.degrees(cmath.phase(DESIGN_Z1))), "r*"),
             ("network as built", (abs(built), math.degrees(cmath.phase(built))), "wo"),
             (f"best efficiency at {args.power_mw:g} mW", best, "m^")]
    title = (f"Class E model at {parameters['corner']}, VPD {parameters['vdd']:.3f} V, "
             f"Cds {cds * 1e12:.3f} pF; hatched: drain below 0 V; {args.run}")
    plot(magnitudes, phases, chart, marks, title, args.out)
    for name, (magnitude, phase), _ in marks:
        print(f"{name}: |Z1| {magnitude:.1f} ohm at {phase:.1f} degrees")
    return 0


if __name__ == "__main__":
    sys.exit(main())
