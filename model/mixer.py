import math
from dataclasses import dataclass

import numpy as np

from .network import N, P, Branch, ModelError, baseband_amplitude, solve

HARMONICS = 40


@dataclass
class SwitchGroup:
    """Switches on one lo_k into one baseband side, as a conductance against v_gs."""

    gate: str
    side: int
    conductance: object


@dataclass
class MixerModel:
    passives: object
    groups: list
    harmonics: int = HARMONICS

    def branches(self, gates):
        missing = sorted({group.gate for group in self.groups} - set(gates))
        if missing:
            raise ModelError(f"no gate waveform for {' '.join(missing)}")
        return [Branch(group.side, group.conductance(gates[group.gate])) for group in self.groups]

    def amplitude(self, gates, flo, offset, tone_harmonic, source_peak, shorted=False):
        """Peak amplitude at the offset of bb_p - bb_n (or of the short-circuit current)."""
        voltages = solve(self.passives, self.branches(gates), flo, offset, tone_harmonic, source_peak,
                         self.harmonics, shorted=shorted)
        return baseband_amplitude(voltages, self.harmonics)

    def rejection(self, runs, flo, offset, source_peak, shorted=False):
        """A1, A3 and A5 and the rejections from gate waveforms for each tone, {1: gates, 3: ..., 5: ...}."""
        amplitudes = {harmonic: self.amplitude(gates, flo, offset, harmonic, source_peak, shorted)
                      for harmonic, gates in runs.items()}
        if not amplitudes.get(1, 0) > 0:
            raise ModelError("the model gives no wanted tone")
        result = {f"a{harmonic}": value for harmonic, value in amplitudes.items()}
        for harmonic, value in amplitudes.items():
            if harmonic != 1:
                if not value > 0:
                    raise ModelError(f"the model gives exactly no response to harmonic {harmonic}")
                result[f"hrr{harmonic}_db"] = 20 * math.log10(amplitudes[1] / value)
        return result


def ideal_groups(unit_conductance, weights, threshold):
    """Switch groups of ideal switches: weight times unit_conductance above threshold, else off.

    weights maps each cell's gate pair, for example ("lo0", "lo4"), to its unit count.
    """
    groups = []
    for (gate_p, gate_n), count in weights.items():
        def conductance(v_gs, count=count):
            return count * unit_conductance * (np.asarray(v_gs) > threshold)
        groups.append(SwitchGroup(gate_p, P, conductance))
        groups.append(SwitchGroup(gate_n, N, conductance))
    return groups
