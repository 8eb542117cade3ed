#!/usr/bin/env python3
"""VPD settling and the RFOUT envelope of the ramped burst, from the waveforms that bench/ramp.sp writes."""

import math
import os
import sys

import numpy as np

F0 = 915e6
POINTS_PER_CYCLE = 64
WAVES = "ramp_waves.txt"
TIMING = "ramp_timing.txt"
TIMING_NAMES = ["rise_start", "ramp_time", "step_start", "step_time", "fall_start", "stop_time"]
COLUMNS = ["time", "v(rfout)", "v(vpd)", "v(vramp)", "v(vpa)"]

# the held value is the mean over the last 50 ns before VPA steps
HELD_WINDOW = 50e-9
# settling is judged from 500 ns after the rising ramp ends
SETTLE_DELAY = 500e-9
# A reversal must exceed 1% of the held envelope, so that cycle-to-cycle numerical noise
# on a flat stretch is not counted.
REVERSAL_FRACTION = 0.01


class RampDataError(Exception):
    pass


def read_timing(path):
    timing = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RampDataError(f"cannot read {path}: {error.strerror}") from None

    for line in lines:
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise RampDataError(f"{path}: not 'name = value': {line!r}")
        try:
            timing[name.strip()] = float(value)
        except ValueError:
            raise RampDataError(f"{path}: {name.strip()} is not a number: {value.strip()!r}") from None

    missing = [name for name in TIMING_NAMES if name not in timing]
    if missing:
        raise RampDataError(f"{path}: missing {', '.join(missing)}")
    bad = [name for name in TIMING_NAMES if not math.isfinite(timing[name])]
    if bad:
        raise RampDataError(f"{path}: not finite: {', '.join(bad)}")

    order = [timing["rise_start"], timing["rise_start"] + timing["ramp_time"] + SETTLE_DELAY,
             timing["step_start"], timing["step_start"] + timing["step_time"], timing["fall_start"],
             timing["fall_start"] + timing["ramp_time"], timing["stop_time"]]
    if timing["rise_start"] < HELD_WINDOW or any(later < earlier for earlier, later in zip(order, order[1:])):
        raise RampDataError(f"{path}: the burst's times are out of order")
    return timing


def read_waves(path):
    """Columns of the wrdata file by name, checked for a rising time axis and finite values."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.read()
    except OSError as error:
        raise RampDataError(f"cannot read {path}: {error.strerror}") from None

    if header != COLUMNS:
        raise RampDataError(f"{path}: expected the columns {' '.join(COLUMNS)}, found {' '.join(header) or 'none'}")
    try:
        data = np.array(rows.split(), dtype=float)
    except ValueError:
        raise RampDataError(f"{path}: a value is not a number") from None
    if data.size == 0 or data.size % len(COLUMNS):
        raise RampDataError(f"{path}: rows are not {len(COLUMNS)} values wide")
    data = data.reshape(-1, len(COLUMNS))
    if len(data) < 2 * POINTS_PER_CYCLE:
        raise RampDataError(f"{path}: only {len(data)} rows")
    if not np.all(np.isfinite(data)):
        raise RampDataError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RampDataError(f"{path}: time does not rise")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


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
    if time[0] > timing["rise_start"] or time[-1] < timing["stop_time"] - 1e-12:
        raise RampDataError(f"the waveforms run from {time[0]:.4g} s to {time[-1]:.4g} s, "
                            f"short of the burst's {timing['stop_time']:.4g} s")

    rise_end = timing["rise_start"] + timing["ramp_time"]
    fall_end = timing["fall_start"] + timing["ramp_time"]
    held_start = timing["step_start"] - HELD_WINDOW

    # VPD is taken as its mean over each carrier cycle, so that the carrier's ripple on the
    # pin does not read as overshoot or settling error.
    starts, vpd = cycle_mean(time, waves["v(vpd)"])
    _, vramp = cycle_mean(time, waves["v(vramp)"])
    _, envelope = cycle_envelope(time, waves["v(rfout)"])
    ends = starts + 1 / F0

    def within(start, stop, least=1):
        selected = (starts >= start - 1e-15) & (ends <= stop + 1e-15)
        if np.count_nonzero(selected) < least:
            raise RampDataError(f"too few whole carrier cycles from {start:.4g} s to {stop:.4g} s")
        return selected

    held_cycles = within(held_start, timing["step_start"])
    held = float(np.mean(vpd[held_cycles]))
    if held <= 0:
        raise RampDataError(f"VPD holds at {held:.4g} V")
    held_envelope = float(np.mean(envelope[held_cycles]))
    if held_envelope <= 0:
        raise RampDataError("the held RFOUT envelope is zero")
    threshold = REVERSAL_FRACTION * held_envelope

    rising = within(timing["rise_start"], timing["step_start"])
    settling = within(rise_end + SETTLE_DELAY, timing["step_start"])
    stepping = within(timing["step_start"], timing["fall_start"])
    rise_cycles = within(timing["rise_start"], rise_end, 2)
    fall_cycles = within(timing["fall_start"], fall_end, 2)
    reversals = (count_reversals(envelope[rise_cycles], True, threshold)
                 + count_reversals(envelope[fall_cycles], False, threshold))

    # tracking through both ramps, against VPD scaled from its held value by the VRAMP pin
    held_vramp = float(np.mean(vramp[held_cycles]))
    if held_vramp <= 0:
        raise RampDataError(f"VRAMP holds at {held_vramp:.4g} V")
    ramps = rise_cycles | fall_cycles
    tracking = np.abs(vpd[ramps] - held * vramp[ramps] / held_vramp)
    after_fall = within(fall_end, timing["stop_time"])

    return {
        "vpd_held_v": held,
        "envelope_held_v": held_envelope,
        "vpd_overshoot_pct": 100 * (float(np.max(vpd[rising])) - held) / held,
        "vpd_settle_pct": 100 * float(np.max(np.abs(vpd[settling] - held))) / held,
        "envelope_reversals": reversals,
        "vpd_vpa_step_mv": 1000 * float(np.max(np.abs(vpd[stepping] - held))),
        "vpd_ramp_error_pct": 100 * float(np.max(tracking)) / held,
        "envelope_after_fall_pct": 100 * float(np.mean(envelope[after_fall])) / held_envelope,
    }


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
