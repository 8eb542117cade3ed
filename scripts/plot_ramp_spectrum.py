#!/usr/bin/env python3
"""Spectrum of a ramped burst: the model's estimate against a step, and a burst from the ramp testbenches."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

import ramp_envelope
from plot_datasheet import PlotError, commit
from plot_ramp import check_command, held_vramp, project_folder, read_edge, save_with_caption

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import ramp  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STEP_S = 10e-9
RECORD_S = 200e-6
START_S = 40e-6
RESOLUTION_HZ = 30e3
REPORT_OFFSETS_HZ = (200e3, 500e3, 1e6)
CAPTION_OFFSETS_HZ = (500e3, 1e6)
LOAD_OHM = 50
# the level VRAMP holds in the ramp runs may differ from --level by this share
LEVEL_TOLERANCE = 0.02
# the testbench edges are drawn from this long before each ramp to this long after it
EDGE_LEAD_S = 0.3e-6
EDGE_TAIL_S = 0.5e-6
FLOOR_W_HZ = 1e-30
WIDTH_IN = 10.5
HEIGHT_IN = 7.2
DPI = 80
DATA_ERRORS = (PlotError, ramp.RampError, ramp_envelope.RampDataError)


def model_corner(folder):
    path = folder / "parameters.json"
    try:
        corner = json.loads(path.read_text()).get("corner")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, AttributeError):
        raise PlotError(f"{path} is not a JSON object") from None
    if not corner:
        raise PlotError(f"{path} names no corner")
    return corner


def bursts(curve, loop, level, ramp_s, hold_s):
    """Time, VPD and the envelopes of the ramped burst and of a step burst of the same power."""
    # Sampling faster than the response reaches would ask the loop for what it never measured.
    step = max(STEP_S, 1 / (2 * loop.highest))
    time = np.arange(int(round(RECORD_S / step))) * step
    if START_S + 2 * ramp_s + hold_s > RECORD_S - START_S:
        raise ramp.RampError("the burst does not fit the record with room to settle")

    vramp = ramp.raised_cosine_burst(time, level, ramp_s, hold_s, START_S)
    vpd = ramp.through_loop(vramp, step, loop)
    ramped = curve.amplitude(vpd)

    middle = np.argmin(np.abs(time - (START_S + ramp_s + hold_s / 2)))
    stepped = ramp.step_burst(time, ramped[middle], START_S + ramp_s / 2, ramp_s + hold_s)
    return time, step, vpd, ramped, stepped


def cycle_phasors(waves):
    """RFOUT's fundamental over each whole carrier cycle, amplitude and phase; its magnitude is cycle_envelope's."""
    starts, samples = ramp_envelope.cycles(waves["time"], waves["v(rfout)"])
    count = ramp_envelope.POINTS_PER_CYCLE
    return starts, 2 * (samples @ np.exp(-2j * np.pi * np.arange(count) / count)) / count


def held_phasor(starts, phasors, first, last):
    selected = (starts >= first - 1e-15) & (starts + 1 / ramp_envelope.F0 <= last + 1e-15)
    if not np.any(selected):
        raise PlotError(f"no whole carrier cycle from {first:.4g} s to {last:.4g} s")
    return complex(np.mean(phasors[selected]))


def bench_burst(rise, fall, hold_s):
    """The ramp runs' RFOUT spliced into one burst on a carrier-cycle grid, in square root of watts.

    The rise run runs from its last 50 ns before the ramp to its end, the level is held, and the fall
    run follows from its last 50 ns before the fall, so that the rise starts at START_S and the fall
    ramp_time + hold_s later.
    """
    rise_timing, rise_waves, _ = rise
    fall_timing, fall_waves, _ = fall
    ramp_s = rise_timing["ramp_time"]
    if fall_timing["ramp_time"] != ramp_s:
        raise PlotError(f"the rise ramps over {ramp_s:.4g} s and the fall over {fall_timing['ramp_time']:.4g} s")
    period = 1 / ramp_envelope.F0
    window = ramp_envelope.HELD_WINDOW

    rise_starts, rise_phasors = cycle_phasors(rise_waves)
    kept = rise_starts >= rise_timing["rise_start"] - window - 1e-15
    rise_starts, rise_phasors = rise_starts[kept], rise_phasors[kept]
    held = held_phasor(rise_starts, rise_phasors, rise_timing["stop_time"] - window, rise_timing["stop_time"])

    fall_starts, fall_phasors = cycle_phasors(fall_waves)
    fall_start = fall_timing["fall_start"]
    kept = fall_starts >= fall_start - window - 1e-15
    fall_starts, fall_phasors = fall_starts[kept], fall_phasors[kept]
    # The fall run holds a few tenths of a percent away from the rise run, having started from its
    # operating point; it is scaled onto the rise's held level so that the splice leaves no step.
    scale = held / held_phasor(fall_starts, fall_phasors, fall_start - window, fall_start)

    rise_span = rise_starts[-1] + period - rise_timing["rise_start"]
    fall_lead = fall_start - fall_starts[0]
    fill = int(round((ramp_s + hold_s - rise_span - fall_lead) / period))
    if fill < 0:
        raise PlotError(f"a hold of {hold_s:.4g} s is shorter than the ramp runs hold by themselves")
    burst = np.concatenate([rise_phasors, np.full(fill, held), scale * fall_phasors])

    count = int(round(RECORD_S / period))
    lead = int(round((START_S - (rise_timing["rise_start"] - rise_starts[0])) / period))
    gap = count - len(burst)
    if lead < 0 or gap < lead:
        raise PlotError("the testbench burst does not fit the record with room to settle")
    # The fall run ends 50 ns after its ramp, still above the feedthrough that the rise run starts
    # from. The quiet gap joins the two with a raised cosine over its whole length, about 150 us,
    # which puts no power beyond a few kilohertz.
    weight = 0.5 * (1 - np.cos(np.pi * np.arange(1, gap + 1) / (gap + 1)))
    record = np.roll(np.concatenate([burst, burst[-1] + (burst[0] - burst[-1]) * weight]), lead)
    time = np.arange(count) * period
    return time, period, record / np.sqrt(2 * LOAD_OHM), {"held_v": abs(held), "fall_scale": abs(scale)}


def decibels(value):
    return 10 * np.log10(np.maximum(value, FLOOR_W_HZ) / 1e-3)


def draw_spectrum(axis, curves, span_hz, title):
    for offset, density, style, label in curves:
        shown = np.abs(offset) <= span_hz
        axis.plot(1e-6 * offset[shown], decibels(density[shown]), linewidth=0.7, label=label, **style)
    axis.set_xlabel("offset from the carrier (MHz)")
    axis.set_ylabel("power spectral density (dBm/Hz)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7, loc="upper left")
    axis.grid(True, lw=0.4)


def draw_edge(axis, curves, start, ramp_s, title):
    """Output power over one edge, against time from its ramp's start."""
    for time, envelope, style, label in curves:
        shown = (time >= start - EDGE_LEAD_S) & (time <= start + ramp_s + EDGE_TAIL_S)
        axis.plot(1e6 * (time[shown] - start), 1e3 * np.abs(envelope[shown]) ** 2, label=label, **style)
    axis.set_xlabel("time from ramp start (us)")
    axis.set_ylabel("output power (mW)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, lw=0.4)


def shown_spectrum(envelope, step):
    offset, density = ramp.spectrum(envelope, step)
    return offset, density, ramp.averaged(offset, density, RESOLUTION_HZ)


def figures(spectra, extra):
    """The printed figures: extra, then each spectrum's power beyond the report offsets in dB of its own."""
    values = dict(extra)
    for name, (offset, density) in spectra.items():
        total = float(np.sum(density) * (offset[1] - offset[0]))
        for edge in REPORT_OFFSETS_HZ:
            beyond = ramp.power_beyond(offset, density, edge)
            values[f"{name}_beyond_{edge / 1e3:g}khz_db"] = 10 * np.log10(max(beyond, FLOOR_W_HZ) / total)
    return values


def summary(values):
    def beyond(name):
        return " / ".join(f"{values[f'{name}_beyond_{edge / 1e3:g}khz_db']:.1f}" for edge in CAPTION_OFFSETS_HZ)

    edges = " / ".join(f"+-{edge / 1e6:g} MHz" for edge in CAPTION_OFFSETS_HZ)
    return (f"Power beyond {edges} in dB of each burst's own: step {beyond('step')}, model "
            f"{values['slow_ramp_us']:g} us ramps {beyond('model_slow')}, model {values['fast_ramp_us']:g} us ramps "
            f"{beyond('model_fast')}, ramp testbenches {beyond('bench')} ({beyond('bench_amplitude')} from the "
            f"amplitude alone). The fall run is scaled by {values['fall_scale']:.4f} onto the rise run's held "
            f"{values['bench_held_v']:.3f} V.")


def plot(folders, commands, version, path, level=1.5, ramp_s=10e-6, hold_s=50e-6, span_hz=2e6, fast_span_hz=6e6):
    """Draw the figure; return the printed figures and the caption."""
    curve = ramp.PowerCurve.read(str(folders["model"] / "power_vpd.txt"))
    corner = model_corner(folders["model"])
    loop = ramp.ClosedLoop.read(str(folders["loop"] / "closed_loop.txt"))
    rise = read_edge(folders["rise"], "rise")
    fall = read_edge(folders["fall"], "fall")
    bench_level = held_vramp(rise)
    if abs(bench_level - level) > LEVEL_TOLERANCE * level:
        raise PlotError(f"the ramp runs hold VRAMP at {bench_level:.4g} V, not at the {level:.4g} V asked for")
    fast_s = rise.timing["ramp_time"]

    time, step, vpd, ramped, stepped = bursts(curve, loop, level, ramp_s, hold_s)
    fast_time, fast_step, _, fast, _ = bursts(curve, loop, level, fast_s, hold_s)
    bench_time, bench_step, bench, splice = bench_burst(rise, fall, hold_s)

    offset, stepped_density, stepped_shown = shown_spectrum(stepped, step)
    _, ramped_density, ramped_shown = shown_spectrum(ramped, step)
    fast_offset, fast_density, fast_shown = shown_spectrum(fast, fast_step)
    bench_offset, bench_density, bench_shown = shown_spectrum(bench, bench_step)
    _, magnitude_density, magnitude_shown = shown_spectrum(np.abs(bench), bench_step)

    middle = np.argmin(np.abs(time - (START_S + ramp_s + hold_s / 2)))
    values = figures(
        {"step": (offset, stepped_density), "model_slow": (offset, ramped_density),
         "model_fast": (fast_offset, fast_density), "bench": (bench_offset, bench_density),
         "bench_amplitude": (bench_offset, magnitude_density)},
        {"slow_ramp_us": 1e6 * ramp_s, "fast_ramp_us": 1e6 * fast_s, "hold_us": 1e6 * hold_s,
         "vpd_held_v": float(vpd[middle]), "loop_dc_gain": loop.dc_gain, "bench_held_v": splice["held_v"],
         "fall_scale": splice["fall_scale"]})

    figure = plt.figure(figsize=(WIDTH_IN, HEIGHT_IN), layout="constrained")
    grid = figure.add_gridspec(2, 4)
    envelope_axis = figure.add_subplot(grid[0, :2])
    slow_axis = figure.add_subplot(grid[0, 2:])
    rise_axis = figure.add_subplot(grid[1, 0])
    fall_axis = figure.add_subplot(grid[1, 1], sharey=rise_axis)
    fast_axis = figure.add_subplot(grid[1, 2:], sharey=slow_axis)

    # model, slow ramps against a step
    step_label = "estimate: step of the same power"
    ramp_label = f"estimate: {1e6 * ramp_s:g} us raised-cosine ramps through the loop"
    envelope_axis.plot(1e6 * time, 1e3 * np.abs(stepped) ** 2, color="tab:red", label=step_label)
    envelope_axis.plot(1e6 * time, 1e3 * np.abs(ramped) ** 2, color="tab:blue", label=ramp_label)
    twin = envelope_axis.twinx()
    twin.plot(1e6 * time, vpd, color="tab:gray", linestyle=":")
    twin.set_ylabel("VPD (V)", color="tab:gray")
    envelope_axis.set_xlabel("time (us)")
    envelope_axis.set_ylabel("output power (mW)")
    envelope_axis.set_title(f"model: burst envelope, VRAMP to {level:g} V (VPD dotted)", fontsize=9)
    envelope_axis.grid(True, lw=0.4)
    draw_spectrum(slow_axis, [(offset, stepped_shown, {"color": "tab:red"}, step_label),
                              (offset, ramped_shown, {"color": "tab:blue"}, ramp_label)],
                  span_hz, f"model: complex envelope, {1e6 * RECORD_S:g} us record, "
                  f"averaged over {RESOLUTION_HZ / 1e3:g} kHz")
    peak = float(np.max(decibels(stepped_shown)))
    slow_axis.set_ylim(peak - 100, peak + 5)

    # testbenches against the model, fast ramps
    fast_label = f"estimate: model, {1e6 * fast_s:g} us ramps through the loop"
    bench_label = f"ramp testbenches, {1e6 * fast_s:g} us ramps, amplitude and phase"
    magnitude_label = "ramp testbenches, amplitude alone as in the model"
    bench_style = {"color": "black"}
    fast_style = {"color": "tab:blue", "linestyle": "--"}
    fall_start = START_S + fast_s + hold_s
    edges = [(fast_time, fast, fast_style, "estimate: model"), (bench_time, bench, bench_style, "ramp testbenches")]
    draw_edge(rise_axis, edges, START_S, fast_s, f"{1e6 * fast_s:g} us rise")
    draw_edge(fall_axis, edges, fall_start, fast_s, f"{1e6 * fast_s:g} us fall")
    fall_axis.tick_params(labelleft=False)
    fall_axis.set_ylabel("")
    rise_axis.legend(fontsize=7, loc="upper left")
    draw_spectrum(fast_axis, [(bench_offset, magnitude_shown, {"color": "0.6"}, magnitude_label),
                              (bench_offset, bench_shown, bench_style, bench_label),
                              (fast_offset, fast_shown, fast_style, fast_label)],
                  fast_span_hz, f"{1e6 * fast_s:g} us ramps, {1e6 * hold_s:g} us hold, same record and averaging")

    figure.suptitle(f"Ramped burst spectrum, VRAMP to {level:g} V. Estimate: Class E model at {corner} with the loop's "
                    "closed-loop response, leaving out FSK, supply ripple and AM-PM.\n"
                    "Ramp testbenches: transistors, RFOUT's fundamental in each carrier cycle of ramp_rise to its end, "
                    "the held level, then ramp_fall from its hold on", fontsize=8)
    runs = [("model", commands["model"], folders["model"]), ("loop", commands["loop"], folders["loop"]),
            ("ramp_rise", commands["rise"], folders["rise"]), ("ramp_fall", commands["fall"], folders["fall"])]
    note = save_with_caption(figure, runs, version, summary(values), path, dpi=DPI)
    return values, note


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, help="the model run's folder at one corner, holding power_vpd.txt")
    parser.add_argument("--model-command", required=True, help="the signoff sim command that made the model run")
    parser.add_argument("--loop", required=True, help="the loop run's folder, holding closed_loop.txt")
    parser.add_argument("--loop-command", required=True, help="the signoff sim command that made the loop run")
    parser.add_argument("--rise", required=True, help="the ramp_rise run's folder")
    parser.add_argument("--rise-command", required=True, help="the signoff sim command that made the rise run")
    parser.add_argument("--fall", required=True, help="the ramp_fall run's folder")
    parser.add_argument("--fall-command", required=True, help="the signoff sim command that made the fall run")
    parser.add_argument("--out", default="doc/ramp_spectrum.png")
    parser.add_argument("--level", type=float, default=1.5, help="VRAMP at the top of the ramp (V)")
    parser.add_argument("--ramp-us", type=float, default=10.0, help="the model's slow ramp")
    parser.add_argument("--hold-us", type=float, default=50.0)
    parser.add_argument("--span-mhz", type=float, default=2.0, help="offsets shown for the slow ramp")
    parser.add_argument("--fast-span-mhz", type=float, default=6.0, help="offsets shown for the testbenches' ramp")
    args = parser.parse_args(argv)

    try:
        folders = {name: project_folder(getattr(args, name)) for name in ("model", "loop", "rise", "fall")}
        commands = {name: check_command(getattr(args, f"{name}_command"), folders[name]) for name in folders}
        values, _ = plot(folders, commands, commit(), Path(args.out), args.level, 1e-6 * args.ramp_us,
                         1e-6 * args.hold_us, 1e6 * args.span_mhz, 1e6 * args.fast_span_mhz)
    except DATA_ERRORS as error:
        print(f"plot_ramp_spectrum: {error}", file=sys.stderr)
        return 1

    print(f"wrote {args.out}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
