#!/usr/bin/env python3
"""Ramp shape, VPA step and enable figures of louvra_pctl alone, from the waveforms that bench/line.sp writes."""

import math
import os
import sys

import numpy as np

from ramp_shape import ShapeError, half_lag, read_columns, read_values, slope_ratio

TIMING = "line_timing.txt"
TIMING_NAMES = ["rise_start", "ramp_time", "fall_start", "ramp_stop", "step_start", "step_time", "step_stop",
                "enable_time", "enable_stop"]
FILES = {
    "ramp": ("line_ramp.txt", ["time", "v(vpd)", "v(vramp)", "v(xdut.xl.pg)", "v(xdut.xl.pf)"]),
    "step": ("line_step.txt", ["time", "v(vpd)", "v(vpa)"]),
    "enable": ("line_enable.txt", ["time", "v(vpd)", "v(en)"]),
}

# held values are means over this span before a change
HELD_SPAN = 100e-9
# the slopes after each ramp are judged until this long after it ends
SLOPE_TAIL = 500e-9
# PG is compared 300 ns after EN with where it rests just before the ramp
FOOT_DELAY = 300e-9
FOOT_REST = 20e-9
# the bias node is settled within 2 mV, about 5% of the reference current
BIAS_BAND = 2e-3
# the enable is judged 1 us after EN, within 2% of the final VPD
ENABLE_DELAY = 1e-6
ENABLE_BAND = 0.02


class LineDataError(Exception):
    pass


def read_timing(path):
    try:
        timing = read_values(path)
    except ShapeError as error:
        raise LineDataError(str(error)) from None
    missing = [name for name in TIMING_NAMES if name not in timing]
    if missing:
        raise LineDataError(f"{path}: missing {', '.join(missing)}")
    if not all(math.isfinite(timing[name]) for name in TIMING_NAMES):
        raise LineDataError(f"{path}: a time is not finite")
    ramp_order = [timing["enable_time"], timing["rise_start"], timing["rise_start"] + timing["ramp_time"],
                  timing["fall_start"], timing["fall_start"] + timing["ramp_time"], timing["ramp_stop"]]
    step_order = [HELD_SPAN, timing["step_start"], timing["step_start"] + timing["step_time"], timing["step_stop"]]
    enable_order = [timing["enable_time"], timing["enable_time"] + ENABLE_DELAY, timing["enable_stop"] - HELD_SPAN]
    if any(later <= earlier for order in (ramp_order, step_order, enable_order)
           for earlier, later in zip(order, order[1:])):
        raise LineDataError(f"{path}: the times are out of order")
    return timing


def read_waves(path, columns, stop):
    """Columns of a wrdata file by name, on a rising time axis that reaches stop."""
    try:
        waves = read_columns(path, columns)
    except ShapeError as error:
        raise LineDataError(str(error)) from None
    time = waves["time"]
    if time[0] > 0 or time[-1] < stop - 1e-12:
        raise LineDataError(f"{path}: the waveforms end at {time[-1]:.4g} s, short of {stop:.4g} s")
    return waves


def mean_over(time, signal, start, stop):
    selected = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if np.count_nonzero(selected) < 2:
        raise LineDataError(f"too few samples from {start:.4g} s to {stop:.4g} s")
    return float(np.mean(signal[selected]))


def last_outside(time, signal, centre, band, after):
    """The last time after 'after' that signal is more than band from centre, or 'after' itself."""
    outside = np.flatnonzero((np.abs(signal - centre) > band) & (time >= after))
    return float(time[outside[-1]]) if len(outside) else after


def ramp_figures(timing, waves):
    time = waves["time"]
    vpd = waves["v(vpd)"]
    vramp = waves["v(vramp)"]
    rise_end = timing["rise_start"] + timing["ramp_time"]
    fall_end = timing["fall_start"] + timing["ramp_time"]

    held = mean_over(time, vpd, timing["fall_start"] - HELD_SPAN, timing["fall_start"])
    held_vramp = mean_over(time, vramp, timing["fall_start"] - HELD_SPAN, timing["fall_start"])
    if held <= 0 or held_vramp <= 0:
        raise LineDataError(f"VPD holds at {held:.4g} V and VRAMP at {held_vramp:.4g} V")
    # the target is VPD's held value scaled by VRAMP, so that the loop's tracking error does not count
    target = held * vramp / held_vramp

    try:
        figures = {
            "slope_rise_ratio": slope_ratio(time, vpd, target, timing["rise_start"], rise_end + SLOPE_TAIL, True),
            "slope_fall_ratio": slope_ratio(time, vpd, target, timing["fall_start"], fall_end + SLOPE_TAIL, False),
            "lag_rise_ns": 1e9 * half_lag(time, vpd, target, held, True, timing["rise_start"]),
            "lag_fall_ns": 1e9 * half_lag(time, vpd, target, held, False, timing["fall_start"]),
        }
    except ShapeError as error:
        raise LineDataError(f"ramp: {error}") from None

    rising = (time >= timing["rise_start"]) & (time <= timing["fall_start"])
    figures["vpd_overshoot_pct"] = 100 * (float(np.max(vpd[rising])) - held) / held
    figures["vpd_left_pct"] = 100 * float(np.interp(fall_end, time, vpd)) / held
    figures["vpd_held_v"] = held

    pg = waves["v(xdut.xl.pg)"]
    rest = float(np.interp(timing["rise_start"] - FOOT_REST, time, pg))
    figures["pg_settle_mv"] = 1000 * abs(float(np.interp(timing["enable_time"] + FOOT_DELAY, time, pg)) - rest)

    pf = waves["v(xdut.xl.pf)"]
    settled = float(np.interp(timing["rise_start"] - FOOT_REST, time, pf))
    figures["bias_settle_ns"] = 1e9 * (last_outside(time, pf, settled, BIAS_BAND, timing["enable_time"])
                                       - timing["enable_time"])
    return figures


def step_figures(timing, waves):
    time = waves["time"]
    vpd = waves["v(vpd)"]
    held = mean_over(time, vpd, timing["step_start"] - HELD_SPAN, timing["step_start"])
    window = time >= timing["step_start"]
    return {"vpd_vpa_step_mv": 1000 * float(np.max(np.abs(vpd[window] - held)))}


def enable_figures(timing, waves):
    time = waves["time"]
    vpd = waves["v(vpd)"]
    final = mean_over(time, vpd, timing["enable_stop"] - HELD_SPAN, timing["enable_stop"])
    if final <= 0:
        raise LineDataError(f"VPD ends at {final:.4g} V after the enable")
    at_delay = float(np.interp(timing["enable_time"] + ENABLE_DELAY, time, vpd))
    settle = last_outside(time, vpd, final, ENABLE_BAND * final, timing["enable_time"])
    return {
        "enable_error_pct": 100 * (at_delay / final - 1),
        "enable_settle_ns": 1e9 * (settle - timing["enable_time"]),
    }


def figures(folder):
    timing = read_timing(os.path.join(folder, TIMING))
    stops = {"ramp": timing["ramp_stop"], "step": timing["step_stop"], "enable": timing["enable_stop"]}
    waves = {case: read_waves(os.path.join(folder, name), columns, stops[case])
             for case, (name, columns) in FILES.items()}
    values = {}
    values.update(ramp_figures(timing, waves["ramp"]))
    values.update(step_figures(timing, waves["step"]))
    values.update(enable_figures(timing, waves["enable"]))
    return values


def main(argv):
    if len(argv) > 1:
        folder = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("line_shape: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(folder)
    except (LineDataError, ShapeError) as error:
        print(f"line_shape: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
