"""Burst envelopes from a VRAMP ramp through the loop's closed-loop response, and their spectra."""

import math
import os

import numpy as np


class RampError(ValueError):
    pass


def read_table(path, columns, name):
    if not os.path.isfile(path):
        raise RampError(f"{path}: no such {name}")
    rows = []
    with open(path) as handle:
        for line in handle:
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            try:
                values = [float(field) for field in text.split()]
            except ValueError:
                raise RampError(f"{path}: unreadable line {line.strip()!r}") from None
            if len(values) != columns:
                raise RampError(f"{path}: {len(values)} columns where {columns} were expected")
            rows.append(values)
    if len(rows) < 2:
        raise RampError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RampError(f"{path}: holds a value that is not finite")
    return data


class ClosedLoop:
    """v(vpd)/v(vramp) against frequency, interpolated in log magnitude and phase over log f.

    Below the first sample the magnitude is held and the phase falls linearly to zero at
    DC, as a delay's would, which keeps DC real. Above the last sample there is nothing to go on, so asking
    for it raises.
    """

    def __init__(self, frequency, response):
        self.frequency = np.asarray(frequency, dtype=float)
        self.response = np.asarray(response, dtype=complex)
        if self.frequency.ndim != 1 or self.frequency.shape != self.response.shape:
            raise RampError("frequency and response must be columns of equal length")
        if len(self.frequency) < 2:
            raise RampError("the response needs two frequencies or more")
        if not (np.all(np.isfinite(self.frequency)) and np.all(np.isfinite(self.response))):
            raise RampError("the response holds a value that is not finite")
        if self.frequency[0] <= 0 or np.any(np.diff(self.frequency) <= 0):
            raise RampError("frequencies must be positive and rise strictly")
        if np.any(self.response == 0):
            raise RampError("the response is zero at some frequency")
        self._log_f = np.log(self.frequency)
        self._log_magnitude = np.log(np.abs(self.response))
        self._phase = np.unwrap(np.angle(self.response))

    @classmethod
    def read(cls, path):
        """Three columns: frequency, real and imaginary part of the response."""
        data = read_table(path, 3, "closed-loop response")
        return cls(data[:, 0], data[:, 1] + 1j * data[:, 2])

    @property
    def highest(self):
        return float(self.frequency[-1])

    @property
    def dc_gain(self):
        return float(abs(self.response[0]) * math.copysign(1, math.cos(self._phase[0])))

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        magnitude = np.abs(frequency)
        if np.any(magnitude > self.highest * (1 + 1e-9)):
            raise RampError(f"the response ends at {self.highest:.4g} Hz, below "
                            f"{np.max(magnitude):.4g} Hz")
        above = magnitude >= self.frequency[0]
        log_f = np.log(np.where(above, magnitude, self.frequency[0]))
        gain = np.exp(np.interp(log_f, self._log_f, self._log_magnitude))
        phase = np.where(above, np.interp(log_f, self._log_f, self._phase),
                         self._phase[0] * magnitude / self.frequency[0])
        value = gain * np.exp(1j * phase)
        return np.where(frequency < 0, np.conj(value), value)


def raised_cosine_burst(time, level, ramp, hold, start):
    """VRAMP: 0 until start, a raised-cosine rise over ramp, level for hold, and back down."""
    if not all(math.isfinite(value) and value > 0 for value in (level, ramp, hold)):
        raise RampError("level, ramp and hold must be positive")
    time = np.asarray(time, dtype=float)
    rise = np.clip((time - start) / ramp, 0, 1)
    fall = np.clip((time - start - ramp - hold) / ramp, 0, 1)
    return level * 0.5 * ((1 - np.cos(math.pi * rise)) - (1 - np.cos(math.pi * fall)))


def step_burst(time, level, start, length):
    if not (math.isfinite(level) and level > 0 and math.isfinite(length) and length > 0):
        raise RampError("level and length must be positive")
    time = np.asarray(time, dtype=float)
    return np.where((time >= start) & (time < start + length), level, 0.0)


def through_loop(signal, step, loop):
    """The signal, sampled every step, filtered by the closed-loop response.

    The filtering is circular, so the record must start and end quiet and leave the
    response time to settle on both sides.
    """
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or len(signal) < 4 or not np.all(np.isfinite(signal)):
        raise RampError("the signal must be a finite column of four samples or more")
    frequency = np.fft.rfftfreq(len(signal), step)
    return np.fft.irfft(np.fft.rfft(signal) * loop(frequency), n=len(signal))


class PowerCurve:
    """Output power against VPD from the model.

    The amplitude (square root of the power) is interpolated, and falls linearly to zero
    below the first point, which is how an ideal switch scales.
    """

    def __init__(self, vpd, pout):
        self.vpd = np.asarray(vpd, dtype=float)
        self.pout = np.asarray(pout, dtype=float)
        if self.vpd.ndim != 1 or self.vpd.shape != self.pout.shape or len(self.vpd) < 2:
            raise RampError("VPD and power must be columns of equal length, two points or more")
        if not (np.all(np.isfinite(self.vpd)) and np.all(np.isfinite(self.pout))):
            raise RampError("the power curve holds a value that is not finite")
        if self.vpd[0] <= 0 or np.any(np.diff(self.vpd) <= 0):
            raise RampError("VPD must be positive and rise strictly")
        if np.any(self.pout <= 0):
            raise RampError("output power must be positive")

    @classmethod
    def read(cls, path):
        """The model bench's power_vpd.txt: VPD, output power and DC power."""
        data = read_table(path, 3, "power curve")
        return cls(data[:, 0], data[:, 1])

    def amplitude(self, vpd):
        """Square root of the output power in W at each VPD; VPD below zero counts as zero."""
        vpd = np.asarray(vpd, dtype=float)
        if np.any(vpd > self.vpd[-1] * (1 + 1e-9)):
            raise RampError(f"VPD reaches {np.max(vpd):.4g} V, beyond the curve's {self.vpd[-1]:.4g} V")
        root = np.sqrt(self.pout)
        vpd = np.maximum(vpd, 0.0)
        return np.where(vpd < self.vpd[0], root[0] * vpd / self.vpd[0],
                        np.interp(vpd, self.vpd, root))


def spectrum(envelope, step):
    """Two-sided power spectral density of a complex envelope, in W/Hz, against offset.

    The envelope is in square root of watts, so its mean squared magnitude over the
    record is the mean power, and the density integrates back to it.
    """
    envelope = np.asarray(envelope, dtype=complex)
    if envelope.ndim != 1 or len(envelope) < 4 or not np.all(np.isfinite(envelope)):
        raise RampError("the envelope must be a finite column of four samples or more")
    if not (math.isfinite(step) and step > 0):
        raise RampError(f"the time step must be positive, got {step}")
    count = len(envelope)
    offset = np.fft.fftshift(np.fft.fftfreq(count, step))
    density = np.fft.fftshift(np.abs(np.fft.fft(envelope)) ** 2) * step / count
    return offset, density


def power_beyond(offset, density, edge):
    """Power of the density at offsets farther than edge from the carrier, both sides."""
    offset = np.asarray(offset, dtype=float)
    density = np.asarray(density, dtype=float)
    if offset.shape != density.shape or len(offset) < 2 or not (math.isfinite(edge) and edge >= 0):
        raise RampError("offset and density must match, and the edge must not be negative")
    return float(np.sum(density[np.abs(offset) > edge]) * (offset[1] - offset[0]))


def averaged(offset, density, bandwidth):
    """The density averaged over a rectangular window of about bandwidth, as an analyser's RBW."""
    offset = np.asarray(offset, dtype=float)
    density = np.asarray(density, dtype=float)
    if offset.shape != density.shape or len(offset) < 2:
        raise RampError("offset and density must be columns of equal length")
    spacing = offset[1] - offset[0]
    if not (math.isfinite(bandwidth) and bandwidth >= spacing):
        raise RampError(f"the bandwidth must be at least the bin spacing of {spacing:.4g} Hz")
    bins = 2 * int(round(bandwidth / spacing / 2)) + 1
    return np.convolve(density, np.full(bins, 1 / bins), mode="same")
