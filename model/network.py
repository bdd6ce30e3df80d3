import math
from dataclasses import dataclass

import numpy as np
import scipy.linalg

# nodes: the pad, rf_in behind the coupling capacitor, and the baseband sides
RF, X, P, N = range(4)


class ModelError(Exception):
    """Inputs from which the model cannot give a figure."""


def per_side(value):
    """A value for bb_p and bb_n from one number or a pair."""
    pair = tuple(value) if isinstance(value, (tuple, list)) else (value, value)
    if len(pair) != 2:
        raise ModelError(f"{value!r} is neither one value nor a pair for bb_p and bb_n")
    return pair


@dataclass
class Passives:
    """Linear parts of the mixer and its bench, in ohms and farads.

    The baseband values are one number for both sides or a pair (bb_p, bb_n).
    """

    source_r: float = 50.0
    coupling_c: float = 10e-12
    rf_node_c: float = 0.0
    baseband_c: object = 14e-12
    baseband_r: object = 2e3
    load_c: object = 1e-12
    load_r: object = 10e3

    def check(self):
        positive = [("source_r", self.source_r), ("coupling_c", self.coupling_c)]
        positive += [(f"{name}[{side}]", value) for name in ("baseband_r", "load_r")
                     for side, value in enumerate(per_side(getattr(self, name)))]
        for name, value in positive:
            if not (value > 0 and math.isfinite(value)):
                raise ModelError(f"{name} must be positive, not {value!r}")
        others = [("rf_node_c", self.rf_node_c)]
        others += [(f"{name}[{side}]", value) for name in ("baseband_c", "load_c")
                   for side, value in enumerate(per_side(getattr(self, name)))]
        for name, value in others:
            if not (value >= 0 and math.isfinite(value)):
                raise ModelError(f"{name} must be zero or positive, not {value!r}")

    def baseband_admittance(self, omega, side):
        index = 0 if side == P else 1
        conductance = 1 / per_side(self.baseband_r)[index] + 1 / per_side(self.load_r)[index]
        capacitance = per_side(self.baseband_c)[index] + per_side(self.load_c)[index]
        return conductance + 1j * omega * capacitance

    def coupling_admittance(self, omega):
        return 1j * omega * self.coupling_c


@dataclass
class Branch:
    """A periodic conductance from rf_in to one baseband side, sampled evenly over one LO period."""

    side: int
    conductance: np.ndarray


def fourier(samples, order):
    """Coefficients c_m of samples = sum c_m exp(j m w t), for m = -order..order."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4 * order + 2:
        raise ModelError(f"{samples.size} samples a period cannot carry harmonic {2 * order}")
    spectrum = np.fft.fft(samples) / samples.size
    return spectrum[np.arange(-order, order + 1) % samples.size]


def conversion_matrix(samples, harmonics):
    """Toeplitz matrix M[k, n] = c_(k-n) over LO harmonics -harmonics..harmonics."""
    coefficients = fourier(samples, 2 * harmonics)
    index = np.arange(-harmonics, harmonics + 1)
    return coefficients[(index[:, None] - index[None, :]) + 2 * harmonics]


def solve(passives, branches, flo, offset, tone_harmonic, source_peak, harmonics=40, shorted=False):
    """Steady-state sidebands of the mixer for one RF tone at tone_harmonic * flo + offset.

    The unknowns are the node voltages at offset + k * flo, k = -harmonics..harmonics,
    for a source of complex amplitude source_peak. A switch group whose conductance
    is g(t) = sum G_m exp(j m w_lo t) carries sideband n of its voltage into sideband
    k of its current through G_(k-n), so Kirchhoff's current law at every node and
    sideband gives one linear system. Returns the node voltages as an array [node, k]. With shorted, every baseband side is held at 0 V at every
    sideband and the currents into the shorts are returned in the bb_p and bb_n rows.
    """
    passives.check()
    if abs(tone_harmonic) > harmonics:
        raise ModelError(f"harmonic {tone_harmonic} lies outside the {harmonics} sidebands solved")
    if not branches:
        raise ModelError("the mixer has no switch branches")

    size = 2 * harmonics + 1
    order = np.arange(-harmonics, harmonics + 1)
    omega = 2 * math.pi * (offset + order * flo)
    matrix = np.zeros((4, size, 4, size), dtype=complex)
    current = np.zeros((4, size), dtype=complex)

    def stamp(a, b, block):
        """An admittance block between nodes a and b (b None for ground)."""
        matrix[a, :, a, :] += block
        if b is not None:
            matrix[b, :, b, :] += block
            matrix[a, :, b, :] -= block
            matrix[b, :, a, :] -= block

    # source, coupling and rf node
    stamp(RF, None, np.eye(size) / passives.source_r)
    current[RF, tone_harmonic + harmonics] = source_peak / passives.source_r
    stamp(RF, X, np.diag(passives.coupling_admittance(omega)))
    stamp(X, None, np.diag(1j * omega * passives.rf_node_c))

    # switches, each a conversion matrix of its periodic conductance
    for branch in branches:
        if branch.side not in (P, N):
            raise ModelError(f"a branch must end on bb_p or bb_n, not node {branch.side}")
        stamp(X, branch.side, conversion_matrix(branch.conductance, harmonics))

    # baseband load
    if shorted:
        for side in (P, N):
            matrix[side, :, :, :] = 0
            matrix[side, :, side, :] = np.eye(size)
    else:
        stamp(P, None, np.diag(passives.baseband_admittance(omega, P)))
        stamp(N, None, np.diag(passives.baseband_admittance(omega, N)))

    flat = matrix.reshape(4 * size, 4 * size)
    voltages = scipy.linalg.solve(flat, current.reshape(-1)).reshape(4, size)
    if not shorted:
        return voltages

    # current from rf_in through every branch into each short
    result = voltages.copy()
    result[P] = 0
    result[N] = 0
    for branch in branches:
        result[branch.side] += conversion_matrix(branch.conductance, harmonics) @ voltages[X]
    return result


def baseband_amplitude(voltages, harmonics):
    """Peak amplitude of bb_p - bb_n at the offset frequency."""
    return abs(voltages[P, harmonics] - voltages[N, harmonics])
