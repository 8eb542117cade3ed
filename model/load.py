"""Loads at the drain: the chart's Z1 and the network's Z_net."""

import cmath
import math

F0 = 915e6

# the chart point that the network is tuned to, with the schematic core's Cds at 1.8 V
DESIGN_Z1 = cmath.rect(175.0, math.radians(20.0))
DESIGN_CDS = 0.548e-12


def _check_capacitance(cds):
    if not math.isfinite(cds) or cds < 0:
        raise ValueError(f"drain capacitance must be finite and not negative, got {cds}")


def z_net(z1, cds, freq=F0):
    """Load the network must present so that the switch with its Cds sees Z1.

    The chart's Z1 is taken at the intrinsic switch with Cds in parallel, so the network
    alone is Z1 with that capacitance taken off again.
    """
    _check_capacitance(cds)
    z1 = complex(z1)
    if not (cmath.isfinite(z1) and z1 != 0):
        raise ValueError(f"Z1 must be finite and not zero, got {z1}")
    return 1 / (1 / z1 - 2j * math.pi * freq * cds)


def z1_from_net(znet, cds, freq=F0):
    """Z1 that the switch sees when the network presents znet, the inverse of z_net."""
    _check_capacitance(cds)
    znet = complex(znet)
    if not (cmath.isfinite(znet) and znet != 0):
        raise ValueError(f"Z_net must be finite and not zero, got {znet}")
    return 1 / (1 / znet + 2j * math.pi * freq * cds)
