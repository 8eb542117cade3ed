#!/usr/bin/env python3
"""Loop gain and closed-loop response of the power-control loop from one loop testbench run."""

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib
import numpy as np

from plot_datasheet import PlotError, commit  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import ramp  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

WIDTH_IN = 7.2
HEIGHT_IN = 4.8
DPI = 96
CASE = "code 11 at 150 ohm, 200 pF, VPA 2.4 V, VRAMP 1.5 V"


def loop_gain(path):
    """Frequency, magnitude and phase in degrees; wrdata repeats the scale before each vector."""
    table = ramp.read_table(path, 4, "loop gain")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: frequency does not rise")
    if not np.allclose(table[:, 0], table[:, 2]):
        raise PlotError(f"{path}: the two vectors have different frequencies")
    return table[:, 0], table[:, 1], table[:, 3]


def closed_loop(path):
    response = ramp.ClosedLoop.read(path)
    return response.frequency, response.response


def crossing(frequency, magnitude, phase):
    """Unity-gain frequency and phase margin at the first crossing down through 1."""
    index = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if index.size == 0:
        raise PlotError("the loop gain never crosses unity")
    i = index[0]
    share = np.log(magnitude[i]) / (np.log(magnitude[i]) - np.log(magnitude[i + 1]))
    unity = np.exp(np.log(frequency[i]) + share * (np.log(frequency[i + 1]) - np.log(frequency[i])))
    return unity, 180 + phase[i] + share * (phase[i + 1] - phase[i])


def plot(folder, command, version, path):
    frequency, magnitude, phase = loop_gain(folder / "loop_gain.txt")
    unity, margin = crossing(frequency, magnitude, phase)
    closed_frequency, response = closed_loop(folder / "closed_loop.txt")

    figure, (gain, closed) = plt.subplots(2, 1, figsize=(WIDTH_IN, HEIGHT_IN), layout="constrained")
    figure.suptitle(f"Power-control loop, {CASE}", fontsize=10)
    gain.semilogx(frequency, 20 * np.log10(magnitude), color="C0", label="loop gain (dB)")
    gain.axhline(0, color="0.5", lw=0.8)
    gain.axvline(unity, color="0.5", lw=0.8, ls=":")
    gain.set_ylabel("loop gain (dB)")
    turn = gain.twinx()
    turn.semilogx(frequency, phase, color="C1", label="loop phase (deg)")
    turn.set_ylabel("loop phase (deg)")
    gain.set_title(f"unity gain {unity / 1e6:.2f} MHz, phase margin {margin:.1f} deg", fontsize=8)
    gain.grid(True, lw=0.4)
    gain.set_xlim(1e2, 1e9)

    closed.semilogx(closed_frequency, 20 * np.log10(np.abs(response)), color="C0")
    closed.set_ylabel("VPD / VRAMP (dB)")
    closed.set_xlabel("frequency (Hz)")
    closed.grid(True, lw=0.4)
    closed.set_xlim(1e3, 1e9)

    note = f"{command}\nrun folder {folder}, commit {version}. Transistors, louvra_pctl alone with a resistor load."
    figure.supxlabel("\n".join(textwrap.fill(line, 130) for line in note.split("\n")), x=0.01, ha="left",
                     fontsize=7, color="0.25", multialignment="left")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return unity, margin


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the loop run's folder, holding loop_gain.txt and closed_loop.txt")
    parser.add_argument("--command", required=True, help="the signoff sim command that made the run")
    parser.add_argument("--out", default="doc/loop_gain.png")
    args = parser.parse_args(argv)
    try:
        unity, margin = plot(Path(args.folder), args.command, commit(), args.out)
    except (PlotError, ramp.RampError) as error:
        print(f"plot_loop: {error}", file=sys.stderr)
        return 2
    print(f"unity gain {unity / 1e6:.3f} MHz, phase margin {margin:.2f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
