import math

import numpy as np

from .network import ModelError

PHASES = 8


def high_overlap(start_a, length_a, start_b, length_b):
    """Length in degrees common to two high arcs on the 360-degree cycle."""
    overlap = 0.0
    for shift in (-360.0, 0.0, 360.0):
        overlap += max(0.0, min(start_a + length_a, start_b + shift + length_b) - max(start_a, start_b + shift))
    return overlap


def rising_edges(spacings):
    """Rising-edge phases of lo0..lo7 in degrees from the spacings lo_k to lo_(k+1)."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.shape != (PHASES,) or not np.all(np.isfinite(spacings)):
        raise ModelError(f"the monitor needs {PHASES} finite spacings")
    if np.any(spacings <= 0) or abs(spacings.sum() - 360) > 1e-6:
        raise ModelError(f"spacings must be positive and sum to 360 degrees, not {spacings.sum():.6f}")
    return np.concatenate(([0.0], np.cumsum(spacings)[:-1]))


def xor_duty(spacings, duties=None):
    """Share of a cycle for which the XOR of lo_k and lo_(k+1) is high, for every pair k.

    spacings are the rising-edge spacings in degrees and duties the duty cycles of
    lo0..lo7 in percent.
    """
    rises = rising_edges(spacings)
    duties = np.full(PHASES, 50.0) if duties is None else np.asarray(duties, dtype=float)
    if duties.shape != (PHASES,) or np.any(duties <= 0) or np.any(duties >= 100):
        raise ModelError(f"the monitor needs {PHASES} duty cycles between 0 and 100 percent")
    highs = 3.6 * duties
    result = np.empty(PHASES)
    for k in range(PHASES):
        following = (k + 1) % PHASES
        common = high_overlap(rises[k], highs[k], rises[following], highs[following])
        result[k] = (highs[k] + highs[following] - 2 * common) / 360
    return result


def pulse_centre_spacings(spacings, duties=None):
    """Spacings of the pulse centres, the truth that the readout is held to."""
    rises = rising_edges(spacings)
    duties = np.full(PHASES, 50.0) if duties is None else np.asarray(duties, dtype=float)
    centres = rises + 1.8 * duties
    return (np.roll(centres, -1) - centres) % 360


def pair_readings(spacings, duties=None, vdd=1.2, gain=1.0):
    """Settled mean of mon_out for each pair: the XOR's mean voltage times the averager's gain."""
    return gain * vdd * xor_duty(spacings, duties)


def monitor_sequence(spacings, duties=None, vdd=1.2, gain=1.0, time_constant=5e-9, hold=40e-9, start=0.0):
    """The tester's sequence through pairs 0 to 7 and back from 7 to 0.

    mon_out follows each pair's mean through the averager's single time constant,
    starting from start volts, and each step is read at the end of its hold. The
    spacings read are 360 V_k / sum(V) for each half of the sequence.
    """
    if not (time_constant > 0 and hold > 0):
        raise ModelError("the averager's time constant and the hold must be positive")
    means = pair_readings(spacings, duties, vdd, gain)
    settle = math.exp(-hold / time_constant)

    voltage = start
    read = {}
    for name, order in (("ascending", range(PHASES)), ("descending", reversed(range(PHASES)))):
        volts = np.empty(PHASES)
        for pair in order:
            voltage = means[pair] + (voltage - means[pair]) * settle
            volts[pair] = voltage
        if not volts.sum() > 0:
            raise ModelError("the monitor reads no voltage")
        read[name] = {"volts": volts, "spacings": 360 * volts / volts.sum()}
    read["means"] = means
    read["xor_duty"] = xor_duty(spacings, duties)
    read["truth"] = pulse_centre_spacings(spacings, duties)
    return read
