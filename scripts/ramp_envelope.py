#!/usr/bin/env python3
"""VPD and the RFOUT envelope of a ramped burst's rise or fall, from the waveforms that bench/ramp_rise.sp
and bench/ramp_fall.sp write."""

import math
import os
import sys

import numpy as np

from ramp_shape import ShapeError, half_lag, read_columns, read_values, slope_ratio

F0 = 915e6
POINTS_PER_CYCLE = 64
WAVES = "ramp_waves.txt"
TIMING = "ramp_timing.txt"
# the rise's timing names its start, the fall's its own
EDGES = {"rise": ["rise_start", "ramp_time", "stop_time"], "fall": ["fall_start", "ramp_time", "stop_time"]}
COLUMNS = ["time", "v(rfout)", "v(vpd)", "v(vramp)"]

# VPD's held value is its mean over the last 50 ns of the rise's run, or the 50 ns before the fall
HELD_WINDOW = 50e-9
# settling is judged from 500 ns after the rising ramp ends
SETTLE_DELAY = 500e-9
# the envelope left after the fall is its mean from the fall's end, over 50 ns or more
AFTER_FALL = 50e-9
# A reversal must exceed 1% of the held envelope, so that cycle-to-cycle numerical noise
# on a flat stretch is not counted.
REVERSAL_FRACTION = 0.01


class RampDataError(Exception):
    pass


def read_timing(path):
    try:
        timing = read_values(path)
    except ShapeError as error:
        raise RampDataError(str(error)) from None

    edges = [edge for edge, names in EDGES.items() if names[0] in timing]
    if len(edges) != 1:
        raise RampDataError(f"{path}: names neither rise_start nor fall_start, or both")
    edge = edges[0]
    missing = [name for name in EDGES[edge] if name not in timing]
    if missing:
        raise RampDataError(f"{path}: missing {', '.join(missing)}")
    bad = [name for name in EDGES[edge] if not math.isfinite(timing[name])]
    if bad:
        raise RampDataError(f"{path}: not finite: {', '.join(bad)}")

    start = timing[EDGES[edge][0]]
    end = start + timing["ramp_time"]
    tail = SETTLE_DELAY + HELD_WINDOW if edge == "rise" else AFTER_FALL
    # a picosecond of slack, so that a stop time written as the exact sum is not refused
    if timing["ramp_time"] <= 0 or start < HELD_WINDOW or timing["stop_time"] < end + tail - 1e-12:
        raise RampDataError(f"{path}: the burst's times are out of order")
    timing["edge"] = edge
    return timing


def read_waves(path):
    """Columns of the wrdata file by name, checked for a rising time axis and finite values."""
    try:
        waves = read_columns(path, COLUMNS)
    except ShapeError as error:
        raise RampDataError(str(error)) from None
    if len(waves["time"]) < 2 * POINTS_PER_CYCLE:
        raise RampDataError(f"{path}: only {len(waves['time'])} rows")
    return waves


def cycles(time, signal, frequency=F0):
    """The signal on a uniform grid, one row for each whole carrier cycle, with the rows' start times.

    The simulator's time step is not uniform, so the signal is interpolated first.
    """
    period = 1 / frequency
    first = math.ceil(time[0] / period - 1e-9)
    last = math.floor(time[-1] / period + 1e-9)
    count = last - first
    if count < 1:
        raise RampDataError("the waveform is shorter than one carrier cycle")

    grid = (first + np.arange(count * POINTS_PER_CYCLE) / POINTS_PER_CYCLE) * period
    samples = np.interp(grid, time, signal).reshape(count, POINTS_PER_CYCLE)
    return (first + np.arange(count)) * period, samples


def cycle_envelope(time, signal, frequency=F0):
    """Fundamental amplitude of each whole carrier cycle, by a one-cycle Fourier sum."""
    starts, samples = cycles(time, signal, frequency)
    phase = np.exp(-2j * np.pi * np.arange(POINTS_PER_CYCLE) / POINTS_PER_CYCLE)
    return starts, 2 * np.abs(samples @ phase) / POINTS_PER_CYCLE


def cycle_mean(time, signal, frequency=F0):
    """Mean of each whole carrier cycle, on the same cycles as cycle_envelope."""
    starts, samples = cycles(time, signal, frequency)
    return starts, samples.mean(axis=1)


def count_reversals(values, rising, threshold):
    """Changes of direction larger than threshold, starting in the expected direction.

    A dip in a rising envelope is two reversals (down, then up again), and an overshoot
    at its top is one.
    """
    if threshold <= 0:
        raise RampDataError("the reversal threshold must be positive")
    reversals = 0
    going_up = rising
    extreme = values[0]
    for value in values[1:]:
        if going_up:
            if value > extreme:
                extreme = value
            elif value < extreme - threshold:
                reversals += 1
                going_up = False
                extreme = value
        else:
            if value < extreme:
                extreme = value
            elif value > extreme + threshold:
                reversals += 1
                going_up = True
                extreme = value
    return reversals


def figures(timing, waves):
    time = waves["time"]
    if time[0] > 0 or time[-1] < timing["stop_time"] - 1e-12:
        raise RampDataError(f"the waveforms run from {time[0]:.4g} s to {time[-1]:.4g} s, "
                            f"not over the burst's 0 s to {timing['stop_time']:.4g} s")
    rising = timing["edge"] == "rise"
    start = timing["rise_start"] if rising else timing["fall_start"]
    end = start + timing["ramp_time"]
    stop = timing["stop_time"]

    # VPD is taken as its mean over each carrier cycle, so that the carrier's ripple on the
    # pin does not read as overshoot, settling error or slope.
    starts, vpd = cycle_mean(time, waves["v(vpd)"])
    _, vramp = cycle_mean(time, waves["v(vramp)"])
    _, envelope = cycle_envelope(time, waves["v(rfout)"])
    ends = starts + 1 / F0

    def within(first, last, least=1):
        selected = (starts >= first - 1e-15) & (ends <= last + 1e-15)
        if np.count_nonzero(selected) < least:
            raise RampDataError(f"too few whole carrier cycles from {first:.4g} s to {last:.4g} s")
        return selected

    held_cycles = within(stop - HELD_WINDOW, stop) if rising else within(start - HELD_WINDOW, start)
    held = float(np.mean(vpd[held_cycles]))
    if held <= 0:
        raise RampDataError(f"VPD holds at {held:.4g} V")
    held_envelope = float(np.mean(envelope[held_cycles]))
    if held_envelope <= 0:
        raise RampDataError("the held RFOUT envelope is zero")
    held_vramp = float(np.mean(vramp[held_cycles]))
    if held_vramp <= 0:
        raise RampDataError(f"VRAMP holds at {held_vramp:.4g} V")

    ramp_cycles = within(start, end, 2)
    reversals = count_reversals(envelope[ramp_cycles], rising, REVERSAL_FRACTION * held_envelope)
    # the target is VPD's held value scaled by the VRAMP pin, 1.07 VRAMP less the loop's tracking error
    target = held * vramp / held_vramp
    tracking = np.abs(vpd[ramp_cycles] - target[ramp_cycles])
    # the envelope's shape is judged against the VRAMP pin scaled to the held envelope
    envelope_target = held_envelope * vramp / held_vramp
    try:
        shape = {
            "envelope_slope_ratio": slope_ratio(starts, envelope, envelope_target, start, stop, rising),
            "envelope_lag_ns": 1e9 * half_lag(starts, envelope, envelope_target, held_envelope, rising,
                                              start - HELD_WINDOW),
        }
    except ShapeError as error:
        raise RampDataError(str(error)) from None

    values = {
        "vpd_held_v": held,
        "envelope_held_v": held_envelope,
        "envelope_reversals": reversals,
        "vpd_ramp_error_pct": 100 * float(np.max(tracking)) / held,
    }
    values.update(shape)
    if rising:
        values["vpd_overshoot_pct"] = 100 * (float(np.max(vpd[within(start, stop)])) - held) / held
        values["vpd_settle_pct"] = 100 * float(np.max(np.abs(vpd[within(end + SETTLE_DELAY, stop)] - held))) / held
    else:
        values["envelope_after_fall_pct"] = 100 * float(np.mean(envelope[within(end, stop)])) / held_envelope
    return values


def main(argv):
    if len(argv) > 1:
        folder = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("ramp_envelope: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        timing = read_timing(os.path.join(folder, TIMING))
        waves = read_waves(os.path.join(folder, WAVES))
        values = figures(timing, waves)
    except RampDataError as error:
        print(f"ramp_envelope: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        if name == "envelope_reversals":
            print(f"{name} = {value:d}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
