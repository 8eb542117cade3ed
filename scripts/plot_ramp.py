#!/usr/bin/env python3
"""VRAMP, VPD and the RFOUT envelope of one ramp testbench run."""

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

import ramp_envelope

from plot_datasheet import PlotError, commit  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

WIDTH_IN = 7.2
HEIGHT_IN = 4.8
DPI = 96
FIGURES = ("vpd_overshoot_pct", "vpd_settle_pct", "envelope_reversals", "vpd_vpa_step_mv")


def plot(folder, command, version, path):
    timing = ramp_envelope.read_timing(folder / ramp_envelope.TIMING)
    waves = ramp_envelope.read_waves(folder / ramp_envelope.WAVES)
    values = ramp_envelope.figures(timing, waves)
    starts, envelope = ramp_envelope.cycle_envelope(waves["time"], waves["v(rfout)"])
    _, vpd = ramp_envelope.cycle_mean(waves["time"], waves["v(vpd)"])
    _, vpa = ramp_envelope.cycle_mean(waves["time"], waves["v(vpa)"])
    middles = (starts + 0.5 / ramp_envelope.F0) * 1e6

    figure, (supplies, output) = plt.subplots(2, 1, figsize=(WIDTH_IN, HEIGHT_IN), sharex=True,
                                              layout="constrained")
    figure.suptitle("Ramped burst: VRAMP raised cosine to 1.5 V and back, VPA stepped during the hold",
                    fontsize=10)

    micro = 1e6
    supplies.plot(waves["time"] * micro, waves["v(vramp)"], color="C1", lw=1, label="VRAMP pin")
    supplies.plot(middles, vpd, color="C0", lw=1, label="VPD, cycle mean")
    supplies.plot(middles, vpa, color="0.5", lw=1, ls="--", label="VPA pin, cycle mean")
    supplies.set_ylabel("voltage (V)")
    supplies.legend(fontsize=7, loc="upper right")

    output.plot(middles, envelope, color="C2", lw=1)
    output.set_ylabel("RFOUT amplitude (V)")
    output.set_xlabel("time (us)")
    output.set_xlim(0, timing["stop_time"] * micro)

    for axis in (supplies, output):
        axis.grid(True, lw=0.4)
        for name in ("rise_start", "step_start", "fall_start"):
            axis.axvline(timing[name] * micro, color="0.7", lw=0.6)

    summary = (f"VPD held at {values['vpd_held_v']:.3f} V, overshoot {values['vpd_overshoot_pct']:.2f}%, "
               f"settling error {values['vpd_settle_pct']:.2f}%, VPA step {values['vpd_vpa_step_mv']:.1f} mV, "
               f"{values['envelope_reversals']} envelope reversals (figures by scripts/ramp_envelope.py)")
    text = f"{command}\nrun {folder}, commit {version}. {summary}"
    note = "\n".join(textwrap.fill(line, 130) for line in text.split("\n"))
    figure.supxlabel(note, x=0.01, ha="left", fontsize=7, color="0.25", multialignment="left")

    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the ramp run's folder, holding ramp_waves.txt and ramp_timing.txt")
    parser.add_argument("--command", required=True, help="the signoff sim command that made the run")
    parser.add_argument("--out", default="doc/ramp_burst.png", help="PNG file to write")
    args = parser.parse_args(argv)

    try:
        values = plot(Path(args.folder), args.command, commit(), Path(args.out))
    except (PlotError, ramp_envelope.RampDataError) as error:
        print(f"plot_ramp: {error}", file=sys.stderr)
        return 1

    print(f"{args.out}: " + ", ".join(f"{name} {values[name]:.4g}" for name in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
