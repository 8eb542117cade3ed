"""Ideal shunt-C Class E at 50% duty, after Cipriani, Colantonio, Giannini and Giofre,
"The Switched Mode Power Amplifiers", sections 3.1 and 3.3."""

import math
from dataclasses import dataclass

import numpy as np

# tan(phi) = -2/pi, with the output current leading the switch's off interval (eq. 10)
PHI = -math.atan(2 / math.pi)


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


@dataclass(frozen=True)
class ClassE:
    vdd: float
    freq: float
    c1: float
    i_dc: float
    i_m: float
    r: float
    x: float
    v_max: float
    i_max: float
    pout: float

    @property
    def load(self):
        """Fundamental load of the output branch, R + jX."""
        return complex(self.r, self.x)

    @property
    def z1(self):
        """Fundamental impedance at the switch, the load with C1 in parallel."""
        return 1 / (1 / self.load + 2j * math.pi * self.freq * self.c1)


def waveform(theta, i_dc, i_m, omega_c1):
    """Switch voltage over the off half-cycle and zero over the on half (eq. 5)."""
    theta = np.asarray(theta, dtype=float)
    off = i_dc * theta + i_m * np.cos(theta + PHI) - i_m * math.cos(PHI)
    return np.where(theta <= math.pi, off / omega_c1, 0.0)


def fundamental_load(i_dc, i_m, omega_c1, points=20000):
    """R + jX from the fundamental of the switch voltage against the output current.

    The output current is I_M sin(theta + phi) (eq. 1), so its phasor is I_M e^{j(phi - pi/2)}.
    """
    theta = (np.arange(points) + 0.5) * 2 * math.pi / points
    voltage = waveform(theta, i_dc, i_m, omega_c1)
    phasor = 2 * np.mean(voltage * np.exp(-1j * theta))
    current = i_m * np.exp(1j * (PHI - math.pi / 2))
    return phasor / current


def design(vdd, freq, pout=None, r=None, c1=None):
    """The ideal design from the supply, the frequency and one of Pout, R or C1."""
    vdd = _positive("vdd", vdd)
    freq = _positive("freq", freq)
    given = [name for name, value in (("pout", pout), ("r", r), ("c1", c1)) if value is not None]
    if len(given) != 1:
        raise ValueError("give exactly one of pout, r and c1")
    omega = 2 * math.pi * freq
    sin2 = math.sin(PHI) ** 2

    # R = 2 (VDD / I_DC) sin^2(phi) (eq. 21) and C1 = I_DC / (pi w VDD) (eq. 18)
    if pout is not None:
        i_dc = _positive("pout", pout) / vdd
    elif r is not None:
        i_dc = 2 * vdd * sin2 / _positive("r", r)
    else:
        i_dc = math.pi * omega * vdd * _positive("c1", c1)

    i_m = i_dc / -math.sin(PHI)
    c1_value = i_dc / (math.pi * omega * vdd)
    load = fundamental_load(i_dc, i_m, omega * c1_value)
    return ClassE(
        vdd=vdd,
        freq=freq,
        c1=c1_value,
        i_dc=i_dc,
        i_m=i_m,
        r=load.real,
        x=load.imag,
        v_max=-2 * PHI * i_dc / (omega * c1_value),
        i_max=i_dc + i_m,
        pout=vdd * i_dc,
    )


def fmax(i_max, c1, vdd):
    """Highest frequency for ideal Class E at this peak current, I_max / (56.5 C1 VDD) (eq. 27)."""
    return _positive("i_max", i_max) / (56.5 * _positive("c1", c1) * _positive("vdd", vdd))
