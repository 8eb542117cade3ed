"""Shape of a ramped VPD against its target: largest slopes and half-height crossings."""

import numpy as np

# Slopes are differences over this span, so that one sample's noise does not set them.
SLOPE_SPAN = 10e-9


class ShapeError(Exception):
    pass


def uniform(time):
    """The grid's step, which must be uniform to a part in a thousand."""
    steps = np.diff(time)
    if len(steps) < 2 or np.any(steps <= 0):
        raise ShapeError("time does not rise")
    step = float(np.median(steps))
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise ShapeError("the time grid is not uniform")
    return step


def slopes(time, signal, span=SLOPE_SPAN):
    """Differences over span, and the times at their middles."""
    lag = max(1, int(round(span / uniform(time))))
    if len(time) <= lag:
        raise ShapeError("the record is shorter than one slope span")
    return 0.5 * (time[lag:] + time[:-lag]), (signal[lag:] - signal[:-lag]) / (time[lag:] - time[:-lag])


def slope_ratio(time, signal, target, start, stop, rising):
    """Largest slope of signal over that of target between start and stop, in the ramp's direction."""
    middles, signal_slope = slopes(time, signal)
    _, target_slope = slopes(time, target)
    window = (middles >= start) & (middles <= stop)
    if np.count_nonzero(window) < 2:
        raise ShapeError(f"no slopes between {start:.4g} s and {stop:.4g} s")
    sign = 1 if rising else -1
    target_largest = float(np.max(sign * target_slope[window]))
    if target_largest <= 0:
        raise ShapeError("the target does not ramp in that window")
    return float(np.max(sign * signal_slope[window])) / target_largest


def crossing(time, signal, level, rising, after):
    """First time after 'after' that signal crosses level in the given direction, interpolated."""
    above = signal >= level if rising else signal <= level
    candidates = np.flatnonzero(above[1:] & ~above[:-1] & (time[1:] > after))
    if len(candidates) == 0:
        raise ShapeError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g} s")
    index = candidates[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def half_lag(time, signal, target, held, rising, after):
    """How long signal crosses half its held value after target does."""
    level = 0.5 * held
    return crossing(time, signal, level, rising, after) - crossing(time, target, level, rising, after)
