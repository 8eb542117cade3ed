#!/usr/bin/env python3
"""Datasheet plots from the pa testbench runs of signoff sim."""

import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib
import numpy as np

import configuration

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

F0 = 915e6
LOAD_OHM = 50
FIGURES = ("pout_dbm", "drain_eff_pct", "total_eff_pct")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CODES = ("00", "01", "10", "11")
UNITS_ON = {"00": 1, "01": 3, "10": 5, "11": 7}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}

# network elements at the drain, as named in schematic/louvra_network.spice
CHOKE = "l.xdut.xnet.lch#branch"
TANK = "l.xdut.xnet.l0#branch"
CHOKE_LOSS = "rch"
VECTORS = ("v(xdut.drain)", "v(xdut.drvm)", "v(rfout)", "v(vpd)", CHOKE, TANK)

SPECTRUM_CYCLES = 16
SAMPLES_PER_CYCLE = 128
HARMONICS = 5

WIDTH_IN = 7.2
DPI = 96


class PlotError(Exception):
    pass


@dataclasses.dataclass
class Run:
    folder: Path
    corner: str
    vpa: float
    code: str
    figures: dict
    extracted: bool
    vramp: float = None


# run folders

def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")


def spice_number(word):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise PlotError(f"'{word}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def read_figures(log, names=FIGURES):
    """The lines 'name = number' that the deck printed, each name once or always with one value."""
    text = read_text(log)
    figures = {}
    for name in names:
        words = re.findall(rf"(?im)^[ \t]*{re.escape(name)}[ \t]*=(.*)$", text)
        if not words:
            raise PlotError(f"{log} has no line '{name} = ...'")
        values = set()
        for word in words:
            # a meas prints its window after the value, as 'from= ... to= ...' or 'at= ...'
            match = re.fullmatch(rf"\s*({NUMBER})((?:\s+(?:from|to|at)=\s*{NUMBER})*)\s*", word)
            if not match:
                raise PlotError(f"{log}: '{name} ={word}' is not a number")
            values.add(float(match[1]))
        if len(values) > 1:
            raise PlotError(f"{log} prints {name} with {len(values)} different values")
        value = values.pop()
        if not math.isfinite(value):
            raise PlotError(f"{log}: {name} is {value}")
        figures[name] = value
    return figures


def load_corners(config):
    """{name: process} of the corners in a configuration and the files it includes."""
    try:
        corners = configuration.tables(config)["corner"]
    except configuration.ConfigError as error:
        raise PlotError(str(error))
    if not corners:
        raise PlotError(f"{config} names no corner")
    return {corner["name"]: corner.get("process", corner["name"]) for corner in corners}


def read_vramp(folder):
    """VRAMP of a run in volts, or None where the deck leaves it at DVDD (full power)."""
    deck = Path(folder) / "run.sp"
    values = []
    for line in re.findall(r"(?im)^\.param\s+(.*)$", read_text(deck)):
        values += re.findall(r"(?<![\w{(])vramp\s*=\s*(\S+)", line, re.I)
    if not values or values[-1].startswith("{"):
        return None
    return spice_number(values[-1])


def read_conditions(folder, corners):
    """Corner, VPA and power code of one run.

    signoff names the folder after the corner and titles the deck with the process, so we take the
    corner from the one and check it against the other. ngspice uses the last .param of a name.
    """
    folder = Path(folder)
    deck = folder / "run.sp"
    text = read_text(deck)
    named = [name for name in corners if folder.name == name or folder.name.startswith(name + "_")]
    if not named:
        raise PlotError(f"{folder} is named after no corner of {', '.join(corners)}")
    corner = max(named, key=len)
    title = re.match(r"\*\s*\S+\s+at\s+(\w+),", text)
    if not title:
        raise PlotError(f"{deck} does not start with signoff's title line '* run at PROCESS, ...'")
    if title[1] != corners[corner]:
        raise PlotError(f"{deck} runs at process {title[1]}, but {corner} is {corners[corner]}")

    params = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
        for name, value in re.findall(r"(?<![\w{(])(vpa|pset0|pset1)\s*=\s*([^\s{}]+)", line, re.I):
            params[name.lower()] = value
    missing = [name for name in ("vpa", "pset0", "pset1") if name not in params]
    if missing:
        raise PlotError(f"{deck} sets no {', '.join(missing)}")
    pins = []
    for name in ("pset1", "pset0"):
        level = spice_number(params[name])
        if level not in (0, 1):
            raise PlotError(f"{deck}: {name} is {level:g}, not 0 or 1")
        pins.append(str(int(level)))
    return corner, spice_number(params["vpa"]), "".join(pins)


def core_extracted(cells):
    return re.search(r"(?m)^\*\s*louvra_core, extracted by", read_text(cells)) is not None


def read_run(folder, corners, names=FIGURES):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    corner, vpa, code = read_conditions(folder, corners)
    figures = read_figures(folder / "run.log", names)
    return Run(folder, corner, vpa, code, figures, core_extracted(folder / "cells.spice"), read_vramp(folder))


def read_command(out):
    """The signoff command that filled an --out folder, which the Makefile writes there after the run."""
    path = Path(out) / "command"
    command = read_text(path).strip()
    words = command.split()
    if len(words) < 4 or words[:2] != ["signoff", "sim"] or not words[2].endswith(".toml"):
        raise PlotError(f"{path} holds no 'signoff sim CONFIG ...' line")
    return command, words[2]


def read_runs(out, names=FIGURES):
    """Every pa run under the --out folder of a signoff sim."""
    runs_folder = Path(out) / "spec" / "pa"
    if not runs_folder.is_dir():
        raise PlotError(f"no pa runs in {out} (expected {runs_folder})")
    corners = load_corners(read_command(out)[1])
    folders = sorted(path.parent for path in runs_folder.glob("*/run.sp"))
    if not folders:
        raise PlotError(f"no run.sp under {runs_folder}")
    return [read_run(folder, corners, names) for folder in folders]


def same_vramp(run, vramp):
    if vramp is None or run.vramp is None:
        return vramp is run.vramp
    return math.isclose(run.vramp, vramp, abs_tol=1e-6)


def pick(runs, corner, vpa, code, vramp=None):
    """The run at these conditions. Runs that signoff named apart but made alike must agree.

    vramp None is the deck's own VRAMP at DVDD, full power.
    """
    found = [run for run in runs
             if run.corner == corner and math.isclose(run.vpa, vpa, abs_tol=1e-6) and run.code == code
             and same_vramp(run, vramp)]
    if not found:
        level = "DVDD" if vramp is None else f"{vramp:g} V"
        raise PlotError(f"no run at {corner}, VPA {vpa:g} V, code {code}, VRAMP {level}")
    for other in found[1:]:
        for name, value in found[0].figures.items():
            if not math.isclose(other.figures.get(name, math.nan), value, rel_tol=1e-6, abs_tol=1e-9):
                raise PlotError(f"{found[0].folder} and {other.folder} are alike but differ in {name}")
    return found[0]


# captions

def git(*words):
    try:
        done = subprocess.run(["git", *words], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"git {' '.join(words)} failed: {error}")
    return done.stdout.strip()


def commit():
    # the plots being written are not a change to what made them
    changed = git("status", "--porcelain", "--", ".", ":!doc/*.png")
    return git("rev-parse", "--short", "HEAD") + "+changes" * bool(changed)


def caption(out, runs, version, extra=""):
    command, config = read_command(out)
    corners = list(dict.fromkeys(run.corner for run in runs))
    core = "extracted core" if all(run.extracted for run in runs) else "core from its schematic"
    text = (f"{command}\nconfiguration {config}, corner{'s' * (len(corners) > 1)} {', '.join(corners)}, "
            f"{core}, commit {version}. {extra}")
    return "\n".join(textwrap.fill(line, 130) for line in text.strip().split("\n"))


def new_figure(rows, columns, height_in, title, note, sharex=False):
    figure, axes = plt.subplots(rows, columns, figsize=(WIDTH_IN, height_in), sharex=sharex,
                                squeeze=False, layout="constrained")
    figure.suptitle(title, fontsize=10)
    figure.supxlabel(note, x=0.01, ha="left", fontsize=7, color="0.25", multialignment="left")
    return figure, axes


def save(figure, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# waveform rerun

def rerun(run, work):
    """Run a run's deck again with wrdata added, and read the waveforms back."""
    work = Path(work)
    spiceinit = run.folder.parents[2] / "spice" / ".spiceinit"
    for path in (run.folder / "run.sp", run.folder / "cells.spice", spiceinit):
        if not path.is_file():
            raise PlotError(f"cannot rerun {run.folder}: no {path}")
    lines = read_text(run.folder / "run.sp").split("\n")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise PlotError(f"{run.folder / 'run.sp'} has {len(ends)} .endc lines, expected 1")
    lines[ends[0]:ends[0]] = ["set wr_singlescale", "set wr_vecnames",
                              "wrdata waveform.dat " + " ".join(VECTORS)]

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "pa.sp").write_text("\n".join(lines))
    shutil.copy(run.folder / "cells.spice", work / "cells.spice")
    shutil.copy(spiceinit, work / ".spiceinit")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(work.resolve()), OMP_NUM_THREADS="1",
                       PDK="sky130A")
    with open(work / "pa.log", "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", "pa.sp"], cwd=work, stdout=log,
                                  stderr=subprocess.STDOUT, env=environment)
        except OSError as error:
            raise PlotError(f"cannot start ngspice: {error}")
    if done.returncode != 0:
        raise PlotError(f"ngspice exited with {done.returncode} on {work / 'pa.sp'}; see {work / 'pa.log'}")

    again = read_figures(work / "pa.log", ["pout_dbm"])["pout_dbm"]
    if abs(again - run.figures["pout_dbm"]) > 1e-3:
        raise PlotError(f"the rerun in {work} gives {again:.4f} dBm, the run {run.figures['pout_dbm']:.4f} dBm")
    return read_waveform(work / "waveform.dat")


def read_waveform(path):
    head, _, body = read_text(path).partition("\n")
    header = head.split()
    if header != ["time", *VECTORS]:
        raise PlotError(f"{path} has the columns '{' '.join(header)}', expected time {' '.join(VECTORS)}")
    try:
        table = np.loadtxt(body.splitlines(), ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} is garbled: {error}")
    if table.shape[0] < 100 or table.shape[1] != len(header):
        raise PlotError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: time does not rise")
    return dict(zip(header, table.T))


def choke_loss_ohm(cells):
    """The choke's parallel loss resistor in louvra_network, from the run's own cells."""
    text = read_text(cells)
    body = re.search(r"(?ims)^\.subckt\s+louvra_network\b(.*?)^\.ends", text)
    line = body and re.search(rf"(?im)^{CHOKE_LOSS}\s+\S+\s+\S+\s+(\S+)", body[1])
    if not line:
        raise PlotError(f"{cells} has no {CHOKE_LOSS.upper()} in louvra_network")
    return spice_number(line[1])


def switch_current(wave, loss_ohm):
    """Current from the network into the core's drain, the drain capacitance's share included."""
    return wave[CHOKE] + (wave["v(vpd)"] - wave["v(xdut.drain)"]) / loss_ohm - wave[TANK]


def spectrum(time, volts, cycles=SPECTRUM_CYCLES, per_cycle=SAMPLES_PER_CYCLE, f0=F0):
    """dBm into the load in each bin of the last whole cycles, resampled evenly, with no window."""
    period = 1 / f0
    start = time[-1] - cycles * period
    if time[0] > start + 1e-15:
        raise PlotError(f"the waveform covers {(time[-1] - time[0]) / period:.2f} cycles, fewer than {cycles}")
    count = cycles * per_cycle
    grid = start + np.arange(count) * (cycles * period / count)
    amplitude = 2 * np.abs(np.fft.rfft(np.interp(grid, time, volts))) / count
    amplitude[0] /= 2
    frequency = np.arange(amplitude.size) * f0 / cycles
    with np.errstate(divide="ignore"):
        dbm = 10 * np.log10(amplitude ** 2 / (2 * LOAD_OHM) / 1e-3)
    return frequency, dbm


def harmonic_levels(frequency, dbm, count=HARMONICS):
    return [dbm[int(round(n * F0 / frequency[1]))] for n in range(1, count + 1)]


# plots

def plot_waveform(wave, loss_ohm, path, title, note):
    time = wave["time"]
    period = 1 / F0
    keep = time >= time[-1] - period - 1e-15
    shown = (time[keep] - time[-1] + period) * 1e9

    figure, axes = new_figure(2, 1, 4.6, title, note, sharex=True)
    top, bottom = axes[:, 0]
    top.plot(shown, wave["v(xdut.drain)"][keep], color="C0", label="drain, v(xdut.drain)")
    top.plot(shown, wave["v(xdut.drvm)"][keep], color="C2", lw=1,
             label="main drive DRVM (switch on when low)")
    top.plot(shown, wave["v(rfout)"][keep], color="C1", lw=1, label="RFOUT into 50 ohm")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="upper center")
    bottom.plot(shown, switch_current(wave, loss_ohm)[keep] * 1e3, color="C3")
    bottom.axhline(0, color="0.5", lw=0.6)
    bottom.set_ylabel("switch current (mA)")
    bottom.set_xlabel("time in the last cycle (ns)")
    for axis in (top, bottom):
        axis.grid(True, lw=0.4)
        axis.set_xlim(0, period * 1e9)
    save(figure, path)


def plot_spectrum(frequency, dbm, path, title, note):
    levels = harmonic_levels(frequency, dbm)
    keep = (frequency > 0) & (frequency <= HARMONICS * F0 * 1.04)
    floor = -120

    figure, axes = new_figure(1, 1, 3.7, title, note)
    axis = axes[0, 0]
    axis.vlines(frequency[keep] / 1e9, floor, np.maximum(dbm[keep], floor), color="C0", lw=0.8)
    for n, level in enumerate(levels, start=1):
        axis.plot(n * F0 / 1e9, level, "o", color="C3", ms=4)
        words = f"{n if n > 1 else ''}f0\n{level:.1f} dBm"
        if n > 1:
            words += f"\n{level - levels[0]:.1f} dBc"
        last = n == len(levels)
        axis.annotate(words, (n * F0 / 1e9, level), textcoords="offset points",
                      xytext=(-5 if last else 5, 3), ha="right" if last else "left", fontsize=7)
    axis.set_xlim(0, HARMONICS * F0 * 1.08 / 1e9)
    axis.set_ylim(floor, 35)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dBm into 50 ohm")
    axis.grid(True, lw=0.4)
    save(figure, path)


def plot_vpa_sweep(runs, corners, supplies, path, title, note):
    figure, axes = new_figure(1, 2, 3.6, title, note)
    power, efficiency = axes[0]
    for index, corner in enumerate(corners):
        chosen = [pick(runs, corner, vpa, "11") for vpa in supplies]
        color = f"C{index}"
        power.plot(supplies, [run.figures["pout_dbm"] for run in chosen], "o-", color=color, ms=3,
                   label=corner)
        efficiency.plot(supplies, [run.figures["drain_eff_pct"] for run in chosen], "o-", color=color, ms=3)
        efficiency.plot(supplies, [run.figures["total_eff_pct"] for run in chosen], "s--", color=color, ms=3)
    efficiency.plot([], [], "k-", label="drain")
    efficiency.plot([], [], "k--", label="total")
    power.set_ylabel("output power (dBm)")
    efficiency.set_ylabel("efficiency (%)")
    for axis in (power, efficiency):
        axis.legend(fontsize=7, loc="lower right")
        axis.set_xlabel("VPA (V)")
        axis.set_xticks(supplies)
        axis.grid(True, lw=0.4)
    save(figure, path)


def plot_codes(runs, corner, vpa, path, title, note):
    chosen = [pick(runs, corner, vpa, code) for code in CODES]
    labels = [f"{code}\n{UNITS_ON[code]} unit{'s' * (UNITS_ON[code] > 1)}" for code in CODES]
    places = np.arange(len(CODES))

    figure, axes = new_figure(1, 2, 3.6, title, note)
    power, efficiency = axes[0]
    values = [run.figures["pout_dbm"] for run in chosen]
    power.bar_label(power.bar(places, values, width=0.55, color="C0"), fmt="%.2f", fontsize=7)
    power.set_ylabel("output power (dBm)")
    power.set_ylim(0, max(values) * 1.15)
    for offset, name, label, color in ((-0.2, "drain_eff_pct", "drain", "C2"),
                                       (0.2, "total_eff_pct", "total", "C1")):
        bars = efficiency.bar(places + offset, [run.figures[name] for run in chosen], width=0.38,
                              color=color, label=label)
        efficiency.bar_label(bars, fmt="%.1f", fontsize=7)
    efficiency.set_ylabel("efficiency (%)")
    efficiency.set_ylim(0, 100)
    efficiency.legend(fontsize=7, loc="upper left")
    for axis in (power, efficiency):
        axis.set_xticks(places, labels, fontsize=8)
        axis.set_xlabel("code PSET1 PSET0")
        axis.grid(True, axis="y", lw=0.4)
        axis.set_axisbelow(True)
    save(figure, path)


def plot_vramp(runs, corners, levels, vpa, path, title, note):
    figure, axes = new_figure(1, 2, 3.6, title, note)
    power, supply = axes[0]
    for index, corner in enumerate(corners):
        chosen = [pick(runs, corner, vpa, "11", level) for level in levels]
        color = f"C{index}"
        power.plot(levels, [run.figures["pout_dbm"] for run in chosen], "o-", color=color, ms=3,
                   label=corner)
        supply.plot(levels, [run.figures["vpd_v"] for run in chosen], "o-", color=color, ms=3,
                    label=corner)
    line = np.linspace(0, max(levels), 50)
    supply.plot(line, 1.0714 * line, "k:", lw=1, label="1.07 VRAMP")
    supply.axhline(vpa, color="0.5", lw=0.8, ls="--", label="VPA")
    power.set_ylabel("output power (dBm)")
    supply.set_ylabel("VPD (V)")
    for axis in (power, supply):
        axis.legend(fontsize=7, loc="lower right")
        axis.set_xlabel("VRAMP (V)")
        axis.grid(True, lw=0.4)
    save(figure, path)


def plot_regulated_vpa(full, regulated, corners, supplies, vramp, path, title, note):
    figure, axes = new_figure(1, 1, 3.4, title, note)
    axis = axes[0][0]
    for index, corner in enumerate(corners):
        color = f"C{index}"
        axis.plot(supplies, [pick(full, corner, vpa, "11").figures["pout_dbm"] for vpa in supplies],
                  "s--", color=color, ms=3)
        axis.plot(supplies, [pick(regulated, corner, vpa, "11", vramp).figures["pout_dbm"] for vpa in supplies],
                  "o-", color=color, ms=3, label=corner)
    axis.plot([], [], "k--", label="VRAMP = DVDD")
    axis.plot([], [], "k-", label=f"VRAMP {vramp:g} V")
    axis.set_ylabel("output power (dBm)")
    axis.set_xlabel("VPA (V)")
    axis.set_xticks(supplies)
    axis.legend(fontsize=7, loc="upper left", ncol=2)
    axis.grid(True, lw=0.4)
    save(figure, path)


def summary(run):
    return ", ".join(f"{name} {run.figures[name]:.2f}" for name in FIGURES)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vpa-runs", required=True, help="--out folder of the VPA sweep at code 11")
    parser.add_argument("--code-runs", required=True, help="--out folder of the four power codes")
    parser.add_argument("--rerun", default="build/datasheet/waveform", help="folder for the deck run again")
    parser.add_argument("--doc", default="doc", help="folder for the PNG files")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--vpa", default="1.8,2.0,2.2,2.4", help="supplies of the sweep (V)")
    parser.add_argument("--corner", default="tt", help="corner of the codes, waveform and spectrum")
    parser.add_argument("--code-vpa", type=float, default=1.8, help="supply of the codes, waveform and spectrum (V)")
    parser.add_argument("--vramp-runs", help="--out folder of the VRAMP sweep at code 11")
    parser.add_argument("--vramp", default="0,0.2,0.4,0.6,0.8,1.0,1.2,1.4,1.5",
                        help="VRAMP levels of that sweep (V)")
    parser.add_argument("--regulated-runs", help="--out folder of the VPA sweep at one VRAMP, code 11")
    parser.add_argument("--regulated-vramp", type=float, default=1.5, help="VRAMP of that sweep (V)")
    args = parser.parse_args(argv)

    try:
        corners = args.corners.split(",")
        supplies = [float(word) for word in args.vpa.split(",")]
        version = commit()
        doc = Path(args.doc)

        sweep = read_runs(args.vpa_runs)
        swept = [pick(sweep, corner, vpa, "11") for corner in corners for vpa in supplies]
        plot_vpa_sweep(sweep, corners, supplies, doc / "pa_vpa_sweep.png",
                       "Output power and efficiency against VPA, code 11",
                       caption(args.vpa_runs, swept, version))

        ramped = []
        if args.vramp_runs:
            levels = [float(word) for word in args.vramp.split(",")]
            transfer = read_runs(args.vramp_runs, FIGURES + ("vpd_v",))
            ramped = [pick(transfer, corner, args.code_vpa, "11", level) for corner in corners for level in levels]
            plot_vramp(transfer, corners, levels, args.code_vpa, doc / "pa_vramp.png",
                       f"Output power and VPD against VRAMP, code 11, VPA {args.code_vpa:g} V",
                       caption(args.vramp_runs, ramped, version))
        regulated = []
        if args.regulated_runs:
            held = read_runs(args.regulated_runs)
            regulated = [pick(held, corner, vpa, "11", args.regulated_vramp) for corner in corners for vpa in supplies]
            plot_regulated_vpa(sweep, held, corners, supplies, args.regulated_vramp, doc / "pa_vpa_regulated.png",
                               f"Output power against VPA at VRAMP {args.regulated_vramp:g} V and at full power, code 11",
                               caption(args.regulated_runs, regulated, version)
                               + "\n" + caption(args.vpa_runs, swept, version, "(VRAMP = DVDD)"))

        codes = read_runs(args.code_runs, FIGURES + ("h2_dbc", "h3_dbc"))
        coded = [pick(codes, args.corner, args.code_vpa, code) for code in CODES]
        plot_codes(codes, args.corner, args.code_vpa, doc / "pa_power_codes.png",
                   f"Output power and efficiency at each power code, {args.corner}, VPA {args.code_vpa:g} V",
                   caption(args.code_runs, coded, version))

        run = coded[-1]
        conditions = f"{run.corner}, VPA {run.vpa:g} V, code 11"
        wave = rerun(run, args.rerun)
        rerun_note = f"Deck {run.folder / 'run.sp'} run again with wrdata by scripts/plot_datasheet.py."
        current_note = ("The switch current is the choke, choke loss and tank current at the drain, "
                        "so it includes the Cds current.")
        plot_waveform(wave, choke_loss_ohm(run.folder / "cells.spice"), doc / "pa_waveform.png",
                      f"Drain voltage and switch current over one cycle, {conditions}",
                      caption(args.code_runs, [run], version, f"{rerun_note} {current_note}"))

        frequency, dbm = spectrum(wave["time"], wave["v(rfout)"])
        levels = harmonic_levels(frequency, dbm)
        if abs(levels[0] - run.figures["pout_dbm"]) > 0.1:
            raise PlotError(f"the spectrum gives {levels[0]:.2f} dBm at f0, the run {run.figures['pout_dbm']:.2f}")
        for n in (2, 3):
            found, printed = levels[n - 1] - levels[0], run.figures[f"h{n}_dbc"]
            if abs(found - printed) > 1:
                raise PlotError(f"the spectrum gives {found:.1f} dBc at {n}f0, the run {printed:.1f}")
        plot_spectrum(frequency, dbm, doc / "pa_spectrum.png",
                      f"RFOUT spectrum, {conditions}, last {SPECTRUM_CYCLES} cycles, no window",
                      caption(args.code_runs, [run], version, rerun_note))
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 2

    for one in swept:
        print(f"{one.corner} VPA {one.vpa:g} V: {summary(one)}")
    for one in ramped + regulated:
        print(f"{one.corner} VPA {one.vpa:g} V VRAMP {one.vramp:g} V: {summary(one)}")
    for code, one in zip(CODES, coded):
        print(f"{one.corner} code {code}: {summary(one)}")
    print("spectrum: " + ", ".join(f"{n}f0 {level:.1f} dBm" for n, level in enumerate(levels, start=1)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
