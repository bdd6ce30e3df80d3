import math

import numpy as np

from .waveform import MeasureError, window


def segment_weights(theta):
    """Integrals over [0, 1] of exp(-j theta u) and u exp(-j theta u)."""
    a = -1j * np.asarray(theta, dtype=float)
    small = np.abs(a) < 0.1
    flat = np.empty(a.shape, dtype=complex)
    ramp = np.empty(a.shape, dtype=complex)

    # series where the closed form would cancel
    flat[small], ramp[small] = 0, 0
    for n in range(10):
        power = a[small] ** n
        flat[small] += power / math.factorial(n + 1)
        ramp[small] += power / (math.factorial(n) * (n + 2))

    big = a[~small]
    grow = np.exp(big)
    flat[~small] = (grow - 1) / big
    ramp[~small] = grow / big - (grow - 1) / big ** 2
    return flat, ramp


def tone(time, values, frequency, start, stop):
    """Complex amplitude of the tone at frequency over [start, stop].

    The record is integrated exactly as straight lines between samples, so the
    window must hold a whole number of the tone's periods for a clean result.
    """
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("the DFT window is not inside the record")
    t, v = window(time, values, start, stop)
    t = t - start
    step = np.diff(t)
    omega = 2 * math.pi * frequency
    flat, ramp = segment_weights(omega * step)
    pieces = step * np.exp(-1j * omega * t[:-1]) * (v[:-1] * (flat - ramp) + v[1:] * ramp)
    return complex(2 * np.sum(pieces) / (stop - start))


def tone_amplitude(time, values, frequency, start, stop):
    return abs(tone(time, values, frequency, start, stop))
