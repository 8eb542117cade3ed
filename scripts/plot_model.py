#!/usr/bin/env python3
"""Model against transistors at each corner, from the model bench's run folders."""

import argparse
import os
import sys

import numpy as np

import plot_datasheet

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
NEEDED = ("model_drain_eff_pct", "pa_drain_eff_pct", "model_pout_dbm", "pa_pout_dbm",
          "model_drain_peak_v", "pa_drain_max_v")


def read_figures(path):
    try:
        return plot_datasheet.read_figures(path, NEEDED)
    except plot_datasheet.PlotError as error:
        raise SystemExit(f"plot_model: {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the --out folder of signoff sim ... model")
    parser.add_argument("--run", required=True, help="the run's name for the title")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    figures = {corner: read_figures(os.path.join(args.runs, "spec", "model", corner, "command.log"))
               for corner in CORNERS}
    waveform = os.path.join(args.runs, "spec", "model", "tt", "waveform.txt")
    if not os.path.exists(waveform):
        raise SystemExit(f"plot_model: no {waveform}")
    time, drain, switch, cds = np.loadtxt(waveform, unpack=True)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(10.5, 3.2))
    places = np.arange(len(CORNERS))
    for axis, (model, transistors, label) in zip(axes[:2], (
            ("model_drain_eff_pct", "pa_drain_eff_pct", "drain efficiency (%)"),
            ("model_pout_dbm", "pa_pout_dbm", "output power (dBm)"))):
        axis.bar(places - 0.2, [figures[c][model] for c in CORNERS], 0.4, label="model")
        axis.bar(places + 0.2, [figures[c][transistors] for c in CORNERS], 0.4,
                 label="transistors, extracted core")
        low = min(min(figures[c][model], figures[c][transistors]) for c in CORNERS)
        high = max(max(figures[c][model], figures[c][transistors]) for c in CORNERS)
        axis.set_ylim(low - 0.6 * (high - low) - 1, high + 0.15 * (high - low) + 0.5)
        axis.set_xticks(places, CORNERS, fontsize=8)
        axis.set_title(label, fontsize=9)
        axis.grid(True, axis="y")
    axes[0].legend(fontsize=7, loc="lower left")

    axis = axes[2]
    axis.plot(1e12 * time, drain, color="tab:blue")
    axis.set_xlabel("time (ps)")
    axis.set_ylabel("drain voltage (V)", color="tab:blue")
    twin = axis.twinx()
    twin.plot(1e12 * time, 1e3 * switch, color="tab:red")
    twin.set_ylabel("switch channel current (mA)", color="tab:red")
    axis.set_title("model waveforms at tt", fontsize=9)
    axis.grid(True)
    figure.suptitle(f"Class E model against the pa testbench; {args.run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)
    for corner in CORNERS:
        f = figures[corner]
        print(f"{corner}: model {f['model_drain_eff_pct']:.1f}% {f['model_pout_dbm']:.2f} dBm, "
              f"transistors {f['pa_drain_eff_pct']:.1f}% {f['pa_pout_dbm']:.2f} dBm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
