"""The switch as the model sees it: output curves, drain capacitance and gate drive."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RegularGridInterpolator


def _grid(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError(f"{name} needs at least two points, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must rise strictly")
    return values


class OutputCurves:
    """Drain current against drain and gate voltage, from a DC sweep of the core.

    Outside the swept drain range the current is held at the edge value: below it the
    switch is taken as a resistor of the first step's slope, above it as saturated.
    """

    def __init__(self, drain_v, gate_v, current):
        self.drain_v = _grid("drain voltage grid", drain_v)
        self.gate_v = _grid("gate voltage grid", gate_v)
        current = np.asarray(current, dtype=float)
        if current.shape != (len(self.gate_v), len(self.drain_v)):
            raise ValueError(f"current table is {current.shape}, expected "
                             f"{(len(self.gate_v), len(self.drain_v))} (gate by drain)")
        if not np.all(np.isfinite(current)):
            raise ValueError("current table holds a value that is not finite")
        self.current = current
        self._table = RegularGridInterpolator((self.gate_v, self.drain_v), current)
        step = self.drain_v[1] - self.drain_v[0]
        self._low_slope = (current[:, 1] - current[:, 0]) / step

    def __call__(self, drain, gate):
        """Current and its slope against drain voltage, for arrays of equal shape."""
        drain = np.asarray(drain, dtype=float)
        gate = np.clip(np.asarray(gate, dtype=float), self.gate_v[0], self.gate_v[-1])
        inside = np.clip(drain, self.drain_v[0], self.drain_v[-1])
        step = 1e-4
        low = self._table(np.stack([gate, np.maximum(inside - step, self.drain_v[0])], axis=-1))
        high = self._table(np.stack([gate, np.minimum(inside + step, self.drain_v[-1])], axis=-1))
        current = self._table(np.stack([gate, inside], axis=-1))
        span = np.minimum(inside + step, self.drain_v[-1]) - np.maximum(inside - step, self.drain_v[0])
        slope = (high - low) / span

        below = drain < self.drain_v[0]
        if np.any(below):
            low_slope = np.interp(gate[below], self.gate_v, self._low_slope)
            current = current.copy()
            slope = slope.copy()
            current[below] += low_slope * (drain[below] - self.drain_v[0])
            slope[below] = low_slope
        above = drain > self.drain_v[-1]
        if np.any(above):
            slope = slope.copy()
            slope[above] = 0.0
        return current, slope

    def on_resistance(self, current=10e-3):
        """Drain voltage over current at full gate drive, at the given current."""
        full = self.current[-1]
        if not np.all(np.diff(full) > 0):
            raise ValueError("the full-drive curve does not rise with drain voltage")
        if not full[0] < current < full[-1]:
            raise ValueError(f"{current} A lies outside the full-drive curve")
        return float(np.interp(current, full, self.drain_v)) / current


class DrainCapacitance:
    """Small-signal drain capacitance of the switch held off, against drain voltage."""

    def __init__(self, drain_v, capacitance):
        self.drain_v = _grid("capacitance voltage grid", drain_v)
        capacitance = np.asarray(capacitance, dtype=float)
        if capacitance.shape != self.drain_v.shape:
            raise ValueError("capacitance and voltage grids differ in length")
        if not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
            raise ValueError("drain capacitance must be positive and finite at every point")
        self.capacitance = capacitance
        steps = np.diff(self.drain_v) * 0.5 * (capacitance[1:] + capacitance[:-1])
        self._charge = np.concatenate([[0.0], np.cumsum(steps)])

    def __call__(self, drain):
        """Capacitance and charge (from the first grid point) at each drain voltage."""
        drain = np.asarray(drain, dtype=float)
        capacitance = np.interp(drain, self.drain_v, self.capacitance)
        charge = np.interp(drain, self.drain_v, self._charge)
        charge = charge + np.where(drain < self.drain_v[0],
                                   (drain - self.drain_v[0]) * self.capacitance[0], 0.0)
        charge = charge + np.where(drain > self.drain_v[-1],
                                   (drain - self.drain_v[-1]) * self.capacitance[-1], 0.0)
        return capacitance, charge

    def at(self, drain):
        return float(np.interp(drain, self.drain_v, self.capacitance))


@dataclass(frozen=True)
class GateDrive:
    """Trapezoidal gate voltage with linear edges.

    The gate is high for a share `duty` of the period, counted between the 50% points
    of its edges. Rise and fall are the full 0 to 100% times of the linear edges.
    """

    high: float
    rise: float
    fall: float
    duty: float
    period: float

    def __post_init__(self):
        for name in ("high", "rise", "fall", "duty", "period"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"gate drive {name} must be positive and finite, got {value!r}")
        if self.duty >= 1:
            raise ValueError(f"gate duty must lie below 1, got {self.duty}")
        on = self.duty * self.period
        if self.rise / 2 + self.fall / 2 > min(on, self.period - on):
            raise ValueError("gate edges are longer than the time they must fit into")

    def __call__(self, time):
        """Gate voltage at times within one period; the rising edge is centred on t = 0."""
        phase = np.mod(np.asarray(time, dtype=float) + self.rise / 2, self.period)
        on = self.duty * self.period
        up = np.clip(phase / self.rise, 0, 1)
        down = np.clip((phase - on - self.rise / 2 + self.fall / 2) / self.fall, 0, 1)
        return self.high * (up - down)
