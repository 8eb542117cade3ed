"""Class E stage in periodic steady state, by harmonic balance at the drain node.

The network is known by its admittance at each harmonic (from its S-parameters), so the
period is closed in the frequency domain: the drain voltage is a sum of K harmonics on
the supply, and Newton's method drives the current at every harmonic to zero,

    j k w Q_k + I_k + Y_k V_k = 0,    k = 1 .. K,

where Q and I are the Cds charge and the switch current, taken sample by sample in time.
At DC the choke ties the drain's mean to VDD, so the supply current is the mean switch
current.
"""

import math
from dataclasses import dataclass

import numpy as np

LOAD_OHM = 50.0


class NoConvergence(RuntimeError):
    pass


@dataclass
class Network:
    """Admittance into the network at the drain for k = 1..K, and V_RFOUT / V_DRAIN at f0."""

    admittance: np.ndarray
    gain: complex
    load: float = LOAD_OHM

    def __post_init__(self):
        self.admittance = np.asarray(self.admittance, dtype=complex)
        if self.admittance.ndim != 1 or len(self.admittance) < 3:
            raise ValueError("the network needs its admittance at three harmonics or more")
        if not np.all(np.isfinite(self.admittance)):
            raise ValueError("network admittance holds a value that is not finite")
        if np.any(self.admittance.real < -1e-12):
            raise ValueError("network admittance has a negative real part, so it is not passive")
        if not (np.isfinite(self.gain) and self.gain != 0):
            raise ValueError(f"network voltage gain must be finite and not zero, got {self.gain}")
        if not (math.isfinite(self.load) and self.load > 0):
            raise ValueError(f"load must be positive, got {self.load}")


@dataclass
class Result:
    time: np.ndarray
    drain_v: np.ndarray
    gate_v: np.ndarray
    switch_i: np.ndarray
    cds_i: np.ndarray
    harmonics: np.ndarray
    i_dc: float
    p_dc: float
    p_drain: float
    pout: float
    iterations: int

    @property
    def drain_eff(self):
        return self.pout / self.p_dc

    @property
    def pout_dbm(self):
        return 10 * math.log10(self.pout / 1e-3)

    @property
    def v_peak(self):
        return float(np.max(self.drain_v))

    @property
    def v_min(self):
        return float(np.min(self.drain_v))


class Stage:
    def __init__(self, vdd, freq, curves, capacitance, gate, network, samples=512):
        if not (math.isfinite(vdd) and vdd > 0):
            raise ValueError(f"vdd must be positive, got {vdd}")
        if not (math.isfinite(freq) and freq > 0):
            raise ValueError(f"freq must be positive, got {freq}")
        self.vdd = float(vdd)
        self.omega = 2 * math.pi * freq
        self.curves = curves
        self.capacitance = capacitance
        self.network = network
        self.harmonics = len(network.admittance)
        if samples < 4 * self.harmonics:
            raise ValueError("take at least four time samples per harmonic")
        self.samples = samples
        self.time = np.arange(samples) / (samples * freq)
        self.gate_v = gate(self.time)
        self.k = np.arange(1, self.harmonics + 1)

        # drain waveforms of a unit cosine and of a unit sine phasor at each harmonic
        angle = np.outer(self.time * self.omega, self.k)
        self.basis = np.concatenate([np.cos(angle), -np.sin(angle)], axis=1)

    # time and frequency
    def phasors(self, samples):
        return 2 * np.fft.rfft(samples, axis=0)[1:self.harmonics + 1] / self.samples

    def waveform(self, harmonics):
        spectrum = np.zeros(self.samples // 2 + 1, dtype=complex)
        spectrum[0] = self.vdd * self.samples
        spectrum[1:self.harmonics + 1] = harmonics * self.samples / 2
        return np.fft.irfft(spectrum, n=self.samples)

    # harmonic currents and their Jacobian
    def residual(self, harmonics):
        drain = self.waveform(harmonics)
        current, slope = self.curves(drain, self.gate_v)
        capacitance, charge = self.capacitance(drain)
        error = (1j * self.k * self.omega * self.phasors(charge) + self.phasors(current)
                 + self.network.admittance * harmonics)
        return error, slope, capacitance

    def jacobian(self, slope, capacitance):
        conductance = self.phasors(slope[:, None] * self.basis)
        charge = self.phasors(capacitance[:, None] * self.basis)
        columns = conductance + 1j * self.k[:, None] * self.omega * charge
        n = self.harmonics
        columns[:, :n] += np.diag(self.network.admittance)
        columns[:, n:] += np.diag(1j * self.network.admittance)
        return np.concatenate([columns.real, columns.imag], axis=0)

    def start(self):
        """Linear solution with the switch as a gated resistor and Cds fixed at VDD."""
        _, slope = self.curves(np.full(self.samples, 0.05), self.gate_v)
        capacitance, _ = self.capacitance(np.array([self.vdd]))
        matrix = self.jacobian(slope, np.full(self.samples, capacitance[0]))
        source = self.phasors(slope * self.vdd)
        solution = np.linalg.solve(matrix, -np.concatenate([source.real, source.imag]))
        return solution[:self.harmonics] + 1j * solution[self.harmonics:]

    def solve(self, tolerance=1e-7, max_iterations=60, max_step_v=0.5):
        harmonics = self.start()
        error, slope, capacitance = self.residual(harmonics)
        norm = np.max(np.abs(error))
        for iteration in range(1, max_iterations + 1):
            matrix = self.jacobian(slope, capacitance)
            step = np.linalg.solve(matrix, -np.concatenate([error.real, error.imag]))
            step = step[:self.harmonics] + 1j * step[self.harmonics:]

            # damped step: limit the drain swing it adds, then halve until the error falls
            swing = np.max(np.abs(self.waveform(step) - self.vdd))
            scale = min(1.0, max_step_v / swing) if swing > 0 else 1.0
            for _ in range(20):
                trial = harmonics + scale * step
                trial_error, trial_slope, trial_capacitance = self.residual(trial)
                trial_norm = np.max(np.abs(trial_error))
                if trial_norm < norm or scale < 1e-3:
                    break
                scale /= 2
            harmonics, error, slope, capacitance = trial, trial_error, trial_slope, trial_capacitance
            norm = trial_norm
            if not np.isfinite(norm):
                raise NoConvergence("the harmonic balance diverged")
            if norm < tolerance and scale == 1.0:
                return self.result(harmonics, iteration)
        raise NoConvergence(f"no convergence in {max_iterations} iterations, "
                            f"largest harmonic current error {norm:.3g} A")

    def result(self, harmonics, iterations):
        drain = self.waveform(harmonics)
        current, _ = self.curves(drain, self.gate_v)
        _, charge = self.capacitance(drain)
        spectrum = np.fft.rfft(charge)
        spectrum[1:] *= 1j * np.arange(1, len(spectrum)) * self.omega
        spectrum[0] = 0
        cds_current = np.fft.irfft(spectrum, n=self.samples)

        i_dc = float(np.mean(current))
        fundamental = harmonics[0]
        p_drain = 0.5 * float(np.real(fundamental * np.conj(self.network.admittance[0] * fundamental)))
        output = self.network.gain * fundamental
        pout = 0.5 * abs(output) ** 2 / self.network.load
        if i_dc <= 0:
            raise NoConvergence(f"mean switch current {i_dc:.3g} A is not positive")
        return Result(time=self.time, drain_v=drain, gate_v=self.gate_v, switch_i=current,
                      cds_i=cds_current, harmonics=harmonics, i_dc=i_dc, p_dc=self.vdd * i_dc,
                      p_drain=p_drain, pout=pout, iterations=iterations)
