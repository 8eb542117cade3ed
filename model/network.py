"""S-parameters of the load network: reading its Touchstone file and the loads it presents."""

import os

import numpy as np
import skrf

from model.load import F0

FREQUENCY_TOLERANCE_HZ = 5.0


class NetworkFileError(ValueError):
    pass


def read(path):
    """A 2-port Touchstone file, with finite values and one real reference impedance."""
    if not os.path.isfile(path):
        raise NetworkFileError(f"{path}: no such Touchstone file")
    try:
        network = skrf.Network(path)
    except Exception as error:
        raise NetworkFileError(f"{path}: not a readable Touchstone file ({error})") from error

    if network.nports != 2:
        raise NetworkFileError(f"{path}: a {network.nports}-port file, where a 2-port one is needed")
    if len(network.f) == 0:
        raise NetworkFileError(f"{path}: no frequencies")
    if not (np.all(np.isfinite(network.f)) and np.all(np.isfinite(network.s))):
        raise NetworkFileError(f"{path}: holds NaN or infinite values")
    z0 = network.z0
    if not (np.all(z0.imag == 0) and np.all(z0 == z0.flat[0]) and z0.flat[0].real > 0):
        raise NetworkFileError(f"{path}: the ports need one real reference impedance")
    return network


def reference(network):
    return float(network.z0.flat[0].real)


def at_harmonics(network, harmonics, f0=F0, tolerance=FREQUENCY_TOLERANCE_HZ):
    """S at k*f0: a 2x2 matrix for one k, a stack of them for an array of k."""
    harmonics = np.asarray(harmonics)
    wanted = np.atleast_1d(harmonics) * f0
    offset = np.abs(network.f[np.newaxis, :] - wanted[:, np.newaxis])
    nearest = np.argmin(offset, axis=1)
    missing = offset[np.arange(len(wanted)), nearest] > tolerance
    if np.any(missing):
        absent = ", ".join(f"{f:.6g} Hz" for f in wanted[missing])
        raise NetworkFileError(f"{network.name}: no sample within {tolerance} Hz of {absent}")
    s = network.s[nearest]
    return s[0] if harmonics.ndim == 0 else s


def _facing(s, port):
    """S with the given port as port 1, so that every formula below looks into port 1."""
    if port == 1:
        return np.asarray(s)
    if port == 2:
        return np.asarray(s)[..., ::-1, ::-1]
    raise ValueError(f"port must be 1 or 2, got {port}")


def _gamma(z, z0):
    return (z - z0) / (z + z0)


def reflection(s, z_load=50.0, port=1, z0=50.0):
    """Reflection looking into a port with the other port loaded by z_load."""
    s = _facing(s, port)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    gamma_load = _gamma(np.asarray(z_load, dtype=complex), z0)
    return s11 + s12 * s21 * gamma_load / (1 - s22 * gamma_load)


def impedance(s, z_load=50.0, port=1, z0=50.0):
    """Impedance looking into a port with the other port loaded by z_load."""
    gamma_in = reflection(s, z_load, port, z0)
    return z0 * (1 + gamma_in) / (1 - gamma_in)


def voltage_ratio(s, z_load=50.0, port=1, z0=50.0):
    """V(other port) / V(port) with the other port loaded by z_load."""
    gamma_in = reflection(s, z_load, port, z0)
    s = _facing(s, port)
    s21, s22 = s[..., 1, 0], s[..., 1, 1]
    gamma_load = _gamma(np.asarray(z_load, dtype=complex), z0)
    return s21 * (1 + gamma_load) / ((1 - s22 * gamma_load) * (1 + gamma_in))


def insertion_loss_db(s, port=1):
    """Power lost between a port and the other, in dB of the power that enters, with the reference load."""
    s = _facing(s, port)
    s11, s21 = s[..., 0, 0], s[..., 1, 0]
    return -10 * np.log10(np.abs(s21) ** 2 / (1 - np.abs(s11) ** 2))
