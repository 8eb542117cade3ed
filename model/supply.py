"""The stage's supply VPD as the power-control loop gives it, and the stage against VPD."""

import math

import numpy as np

from model.solver import NoConvergence

# VPD = 1.07 VRAMP in regulation, from the ratio of the loop's two dividers
LOOP_GAIN = 3 / 2.8


class SupplyError(ValueError):
    pass


class SupplyCurve:
    """VPD and the VPA current against the DC current that the stage draws from VPD.

    The VPA current holds everything the cell takes from VPA at that load: the pass
    device's current, the loop's own bias and the VPD divider.
    """

    def __init__(self, load_current, vpd, vpa_current):
        arrays = [np.asarray(values, dtype=float) for values in (load_current, vpd, vpa_current)]
        self.load_current, self.vpd_v, self.vpa_current_a = arrays
        if any(values.ndim != 1 for values in arrays) or len({len(values) for values in arrays}) != 1:
            raise SupplyError("load current, VPD and VPA current must be columns of equal length")
        if len(self.load_current) < 2:
            raise SupplyError("the supply curve needs two points or more")
        if not all(np.all(np.isfinite(values)) for values in arrays):
            raise SupplyError("the supply curve holds a value that is not finite")
        if np.any(np.diff(self.load_current) <= 0):
            raise SupplyError("the load current must rise strictly along the sweep")
        if np.any(self.vpd_v <= 0):
            raise SupplyError("VPD is not positive at every point of the sweep")

    def _inside(self, current):
        low, high = self.load_current[0], self.load_current[-1]
        if not (math.isfinite(current) and low <= current <= high):
            raise SupplyError(f"load current {current:.4g} A lies outside the sweep "
                              f"({low:.4g} A to {high:.4g} A)")
        return current

    def vpd(self, current):
        return float(np.interp(self._inside(current), self.load_current, self.vpd_v))

    def vpa_current(self, current):
        return float(np.interp(self._inside(current), self.load_current, self.vpa_current_a))

    def dropout(self, vpa, current):
        return vpa - self.vpd(current)


def operating_point(curve, solve, tolerance_v=1e-4, max_iterations=30):
    """VPD at which the stage's own DC current gives that VPD back, and the stage's result there.

    solve(vpd) returns a result with i_dc. The fixed point is found by the secant method on
    VPD - curve.vpd(i_dc(VPD)), starting from the unloaded VPD.
    """
    def mismatch(vpd):
        result = solve(vpd)
        return vpd - curve.vpd(result.i_dc), result

    previous = curve.vpd(curve.load_current[0])
    previous_error, result = mismatch(previous)
    if abs(previous_error) < tolerance_v:
        return previous, result
    present = previous - previous_error
    for _ in range(max_iterations):
        error, result = mismatch(present)
        if abs(error) < tolerance_v:
            return present, result
        slope = (error - previous_error) / (present - previous)
        if not (math.isfinite(slope) and slope > 0):
            raise NoConvergence(f"VPD and the stage's current do not meet (slope {slope:.3g})")
        previous, previous_error = present, error
        present = present - error / slope
    raise NoConvergence(f"VPD did not settle within {max_iterations} iterations")


def power_against_supply(stage_at, vpd_values):
    """Output power and DC power of the stage at each VPD; stage_at(vpd) gives a solver stage."""
    vpd_values = np.asarray(vpd_values, dtype=float)
    if vpd_values.ndim != 1 or len(vpd_values) < 2:
        raise SupplyError("give two supply points or more")
    if not np.all(np.isfinite(vpd_values)) or np.any(vpd_values <= 0) or np.any(np.diff(vpd_values) <= 0):
        raise SupplyError("supply points must be positive and rise strictly")
    results = [stage_at(vpd).solve() for vpd in vpd_values]
    return (np.array([result.pout for result in results]),
            np.array([result.p_dc for result in results]))


def power_error_db(model_dbm, transistor_dbm):
    """Largest absolute model-minus-transistor power difference over the same set of levels."""
    if not model_dbm:
        raise SupplyError("no power levels to compare")
    if set(model_dbm) != set(transistor_dbm):
        raise SupplyError(f"levels differ: model {sorted(model_dbm)}, "
                          f"transistors {sorted(transistor_dbm)}")
    errors = []
    for level in model_dbm:
        model, transistors = float(model_dbm[level]), float(transistor_dbm[level])
        if not (math.isfinite(model) and math.isfinite(transistors)):
            raise SupplyError(f"power at level {level} is not finite")
        errors.append(abs(model - transistors))
    return max(errors)
