#!/usr/bin/env python3
"""Ramped burst: the whole circuit's rise and fall, and louvra_pctl alone on the same ramp."""

import argparse
import collections
import shlex
import sys
import textwrap
from pathlib import Path

import matplotlib
import numpy as np

import line_shape
import ramp_envelope
from plot_datasheet import PlotError, commit
from ramp_shape import ShapeError

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

WIDTH_IN = 7.2
HEIGHT_IN = 6.6
DPI = 96
MICRO = 1e6
# louvra_pctl's nominal gain from VRAMP to VPD
GAIN = 1.07
WHOLE_CASE = "whole circuit, code 11, 150 ohm, 200 pF"
ALONE_CASE = "louvra_pctl alone, 760 ohm, 1 nF"
Edge = collections.namedtuple("Edge", "timing waves figures")
DATA_ERRORS = (PlotError, ramp_envelope.RampDataError, line_shape.LineDataError, ShapeError)


# run folders and commands

def project_folder(folder):
    """The folder as given, which must be relative to the project root and stay inside it."""
    path = Path(folder)
    if path.is_absolute() or ".." in path.parts:
        raise PlotError(f"{folder}: give the run folder relative to the project root")
    return path


def check_command(command, folder):
    """The signoff sim command that made the run in folder, naming no path outside the project."""
    try:
        words = shlex.split(command)
    except ValueError as error:
        raise PlotError(f"cannot split the command {command!r}: {error}") from None
    if words[:2] != ["signoff", "sim"]:
        raise PlotError(f"not a signoff sim command: {command!r}")
    for word in words:
        for part in word.split("="):
            if part.startswith(("/", "~")) or part == ".." or part.startswith("../"):
                raise PlotError(f"the command {command!r} names {part}, outside the project")

    outs = [words[index + 1] for index, word in enumerate(words[:-1]) if word == "--out"]
    outs += [word.partition("=")[2] for word in words if word.startswith("--out=")]
    for out in outs:
        if Path(out) != folder and Path(out) not in folder.parents:
            raise PlotError(f"{folder} is not in {out}, where the command {command!r} put its runs")
    return command


def runs_text(runs):
    """One line a command: the benches it ran, the command and their folders."""
    grouped = {}
    for bench, command, folder in runs:
        grouped.setdefault(command, []).append((bench, folder))
    lines = []
    for command, named in grouped.items():
        benches = " and ".join(bench for bench, _ in named)
        folders = ", ".join(str(folder) for _, folder in named)
        lines.append(f"{benches}: {command} (run{'s' * (len(named) > 1)} in {folders})")
    return lines


def wrap(text):
    return "\n".join(textwrap.fill(line, 130) for line in text.split("\n"))


# waveforms

def read_edge(folder, edge):
    """A rise or fall run, checked by working out its figures."""
    timing = ramp_envelope.read_timing(folder / ramp_envelope.TIMING)
    if timing["edge"] != edge:
        raise PlotError(f"{folder} holds a {timing['edge']} run where the {edge} was expected")
    waves = ramp_envelope.read_waves(folder / ramp_envelope.WAVES)
    return Edge(timing, waves, ramp_envelope.figures(timing, waves))


def read_line(folder):
    timing = line_shape.read_timing(folder / line_shape.TIMING)
    name, columns = line_shape.FILES["ramp"]
    waves = line_shape.read_waves(folder / name, columns, timing["ramp_stop"])
    return timing, waves


def edge_start(timing):
    return timing["rise_start"] if timing["edge"] == "rise" else timing["fall_start"]


def held_vramp(run):
    """VRAMP's mean over the held window of a rise or fall run."""
    timing, time = run.timing, run.waves["time"]
    start = edge_start(timing)
    window = ((time >= timing["stop_time"] - ramp_envelope.HELD_WINDOW) if timing["edge"] == "rise"
              else (time >= start - ramp_envelope.HELD_WINDOW) & (time <= start))
    if not np.any(window):
        raise PlotError(f"no VRAMP samples in the held window of the {timing['edge']}")
    return float(np.mean(run.waves["v(vramp)"][window]))


# figure

def plot_edge(axes, run, line_timing, line_waves, before):
    whole, envelope_axis, alone = axes
    timing, waves = run.timing, run.waves
    start = edge_start(timing)
    starts, envelope = ramp_envelope.cycle_envelope(waves["time"], waves["v(rfout)"])
    _, vpd = ramp_envelope.cycle_mean(waves["time"], waves["v(vpd)"])
    _, vramp = ramp_envelope.cycle_mean(waves["time"], waves["v(vramp)"])
    middles = (starts + 0.5 / ramp_envelope.F0 - start) * MICRO

    whole.plot(middles, vramp, color="C1", lw=1, label="VRAMP pin")
    whole.plot(middles, vpd, color="C0", lw=1, label="VPD, cycle mean")
    envelope_axis.plot(middles, envelope, color="C2", lw=1, label="RFOUT, each cycle's fundamental")

    line_start = line_timing["rise_start"] if timing["edge"] == "rise" else line_timing["fall_start"]
    line_time = (line_waves["time"] - line_start) * MICRO
    alone.plot(line_time, GAIN * line_waves["v(vramp)"], color="C1", lw=1, label=f"{GAIN:g} VRAMP")
    alone.plot(line_time, line_waves["v(vpd)"], color="C0", lw=1, label="VPD")

    ramp_us = timing["ramp_time"] * MICRO
    for axis in axes:
        axis.grid(True, lw=0.4)
        axis.axvline(0, color="0.6", lw=0.6)
        axis.axvline(ramp_us, color="0.6", lw=0.6)
    alone.set_xlim(-before * MICRO, (timing["stop_time"] - start) * MICRO)
    alone.set_xlabel(f"time from the {timing['edge']}'s start (us)")
    whole.set_title(f"{timing['edge']}: {WHOLE_CASE}", fontsize=8)
    alone.set_title(f"{timing['edge']}: {ALONE_CASE}", fontsize=8)


def summary(rise, fall, line):
    return (f"Whole circuit: VPD held at {rise['vpd_held_v']:.3f} V, overshoot {rise['vpd_overshoot_pct']:.2f}%, "
            f"settling error {rise['vpd_settle_pct']:.2f}%, off its target by up to {rise['vpd_ramp_error_pct']:.2f}% "
            f"(rise) and {fall['vpd_ramp_error_pct']:.2f}% (fall); largest RFOUT envelope slope "
            f"{rise['envelope_slope_ratio']:.2f} (rise) and {fall['envelope_slope_ratio']:.2f} (fall) times VRAMP's, "
            f"half-height lag {rise['envelope_lag_ns']:.1f} ns and {fall['envelope_lag_ns']:.1f} ns, "
            f"{rise['envelope_reversals'] + fall['envelope_reversals']} reversals, "
            f"{fall['envelope_after_fall_pct']:.2f}% left after the fall. louvra_pctl alone: largest VPD slope "
            f"{line['slope_rise_ratio']:.2f} (rise) and {line['slope_fall_ratio']:.2f} (fall) times its target's, "
            f"lag {line['lag_rise_ns']:.1f} ns and {line['lag_fall_ns']:.1f} ns, overshoot "
            f"{line['vpd_overshoot_pct']:.2f}%, {line['vpd_left_pct']:.2f}% left after the fall "
            f"(figures by scripts/ramp_envelope.py and scripts/line_shape.py).")


def plot(folders, commands, version, path):
    """Draw the figure; return the figures of each run and the caption."""
    rise = read_edge(folders["rise"], "rise")
    fall = read_edge(folders["fall"], "fall")
    line_timing, line_waves = read_line(folders["line"])
    values = {"ramp_rise": rise.figures, "ramp_fall": fall.figures,
              "line": line_shape.ramp_figures(line_timing, line_waves)}
    ramp_time = rise.timing["ramp_time"]
    if fall.timing["ramp_time"] != ramp_time:
        raise PlotError(f"the rise ramps over {ramp_time:.4g} s and the fall over {fall.timing['ramp_time']:.4g} s")

    figure, axes = plt.subplots(3, 2, figsize=(WIDTH_IN, HEIGHT_IN), sharex="col", sharey="row",
                                layout="constrained")
    # The fall run starts with its carrier's start-up, so both columns show only the rise's lead-in.
    before = min(rise.timing["rise_start"], fall.timing["fall_start"])
    plot_edge(axes[:, 0], rise, line_timing, line_waves, before)
    plot_edge(axes[:, 1], fall, line_timing, line_waves, before)
    axes[0, 0].set_ylabel("voltage (V)")
    axes[1, 0].set_ylabel("RFOUT amplitude (V)")
    axes[2, 0].set_ylabel("voltage (V)")
    for row in axes:
        row[1].legend(fontsize=7, loc="upper right")

    figure.suptitle(f"Ramped burst: VRAMP a {ramp_time * MICRO:g} us raised cosine to {held_vramp(rise):.2f} V "
                    "and back, transistors", fontsize=10)
    runs = [("ramp_rise", commands["rise"], folders["rise"]), ("ramp_fall", commands["fall"], folders["fall"]),
            ("line", commands["line"], folders["line"])]
    note = save_with_caption(figure, runs, version, summary(rise.figures, fall.figures, values["line"]), path)
    return values, note


def save_with_caption(figure, runs, version, figures_text, path, dpi=DPI):
    """The caption naming each run and the commit under the plot, then the PNG."""
    note = wrap("\n".join(runs_text(runs)) + f"\ncommit {version}. " + figures_text)
    figure.supxlabel(note, x=0.01, ha="left", fontsize=7, color="0.25", multialignment="left")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=dpi)
    plt.close(figure)
    return note


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rise", help="the ramp_rise run's folder, relative to the project root")
    parser.add_argument("fall", help="the ramp_fall run's folder, relative to the project root")
    parser.add_argument("line", help="the line run's folder, relative to the project root")
    parser.add_argument("--rise-command", required=True, help="the signoff sim command that made the rise run")
    parser.add_argument("--fall-command", required=True, help="the signoff sim command that made the fall run")
    parser.add_argument("--line-command", required=True, help="the signoff sim command that made the line run")
    parser.add_argument("--out", default="doc/ramp_burst.png", help="PNG file to write")
    args = parser.parse_args(argv)

    try:
        folders = {name: project_folder(getattr(args, name)) for name in ("rise", "fall", "line")}
        commands = {name: check_command(getattr(args, f"{name}_command"), folders[name]) for name in folders}
        values, _ = plot(folders, commands, commit(), Path(args.out))
    except DATA_ERRORS as error:
        print(f"plot_ramp: {error}", file=sys.stderr)
        return 1

    print(f"wrote {args.out}")
    for run, figures in values.items():
        print(f"{run}: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
