"""Shape of a ramped VPD against its target: largest slopes and half-height crossings."""

import numpy as np

# Slopes are differences over this span, so that one sample's noise does not set them.
SLOPE_SPAN = 10e-9


class ShapeError(Exception):
    pass


def read_values(path):
    """The 'name = value' lines of a file, as numbers."""
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ShapeError(f"cannot read {path}: {error.strerror}") from None
    for line in lines:
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise ShapeError(f"{path}: not 'name = value': {line!r}")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise ShapeError(f"{path}: {name.strip()} is not a number: {value.strip()!r}") from None
    return values


def read_columns(path, columns):
    """Columns of a wrdata file by name, checked for finite values and a rising time axis."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.read()
    except OSError as error:
        raise ShapeError(f"cannot read {path}: {error.strerror}") from None
    if header != columns:
        raise ShapeError(f"{path}: expected the columns {' '.join(columns)}, found {' '.join(header) or 'none'}")
    try:
        data = np.array(rows.split(), dtype=float)
    except ValueError:
        raise ShapeError(f"{path}: a value is not a number") from None
    if data.size == 0 or data.size % len(columns):
        raise ShapeError(f"{path}: rows are not {len(columns)} values wide")
    data = data.reshape(-1, len(columns))
    if not np.all(np.isfinite(data)):
        raise ShapeError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ShapeError(f"{path}: time does not rise")
    return {name: data[:, index] for index, name in enumerate(columns)}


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
