import io
import math
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .mixer import SwitchGroup
from .network import N, P, ModelError, Passives

LO = tuple(f"lo{k}" for k in range(8))
SIDES = {"bb_p": P, "bb_n": N}
# a group below this share of the widest group's on-conductance is leakage, not a switch
GROUP_FLOOR = 0.01


def read_table(path):
    """Columns of an ngspice wrdata file by name, the scale first."""
    path = Path(path)
    try:
        header, _, body = path.read_text().partition("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read ({error})") from None
    names = header.split()
    if not names:
        raise ModelError(f"{path}: no header of column names")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(io.StringIO(body), ndmin=2, comments=None)
    except ValueError as error:
        raise ModelError(f"{path}: {str(error).split(';')[0]}") from None
    if data.shape[0] < 1 or data.shape[1] != len(names):
        raise ModelError(f"{path}: {data.shape[1]} values a row for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    return names, data


def complex_columns(path, expected):
    """A one-row .ac table as complex values, each name given as a real and an imaginary column."""
    names, data = read_table(path)
    if data.shape[0] != 1:
        raise ModelError(f"{path}: {data.shape[0]} frequencies, expected one")
    row = data[0]
    if names[1:] != [name for name in expected for _ in range(2)]:
        raise ModelError(f"{path}: columns {' '.join(names[1:])}, expected {' '.join(expected)} in pairs")
    values = {name: complex(row[1 + 2 * k], row[2 + 2 * k]) for k, name in enumerate(expected)}
    return row[0], values


@dataclass
class TableCurve:
    """Conductance of one switch group against v_gs, linear between the swept points."""

    gate: str
    v_gs: np.ndarray
    conductance: np.ndarray

    def __call__(self, v_gs):
        v_gs = np.asarray(v_gs, dtype=float)
        low, high = self.v_gs[0], self.v_gs[-1]
        if v_gs.min() < low or v_gs.max() > high:
            raise ModelError(f"{self.gate} swings from {v_gs.min():.3f} to {v_gs.max():.3f} V, "
                             f"outside the switch table's {low:.3f} to {high:.3f} V")
        return np.interp(v_gs, self.v_gs, self.conductance)


def switch_groups(path, probe_v):
    """Every lo_k and side pair whose switches conduct, from the block's DC sweep.

    The table holds the current into rf_in, held at 0 V, with one side probe_v
    above it and one lo_k swept, for each lo_k and side.
    """
    names, data = read_table(path)
    v_gs = data[:, 0]
    if v_gs.size < 10 or np.any(np.diff(v_gs) <= 0):
        raise ModelError(f"{path}: the gate sweep is not a rising run of points")

    curves = {}
    for gate in LO:
        for side in SIDES:
            column = f"i(vx_{gate}_{side})"
            if column not in names:
                raise ModelError(f"{path}: no column {column}")
            curves[gate, side] = data[:, names.index(column)] / probe_v
    widest = max(curve.max() for curve in curves.values())
    if not widest > 0:
        raise ModelError(f"{path}: no switch group conducts")

    groups = []
    for (gate, side), curve in curves.items():
        if curve.max() > GROUP_FLOOR * widest:
            if curve.min() < -GROUP_FLOOR * widest:
                raise ModelError(f"{path}: {gate} into {side} gives a negative conductance")
            groups.append(SwitchGroup(gate, SIDES[side], TableCurve(gate, v_gs, np.maximum(curve, 0.0))))
    return groups


def rf_passives(path):
    """Coupling capacitor and rf_in capacitance from the pad-driven .ac runs.

    With the pad at 1 V and rf_in at h, the coupling capacitor carries
    i = Y_c (1 - h), and that current leaves rf_in through Y_x = Y_c (1 - h) / h.
    The run with cells a, b and c on gives the capacitance of rf_in with half the
    switches on, as it is at any time in operation.
    """
    frequency, values = complex_columns(path, ["v(xrf_off.rf_in)", "i(vpad_off)", "v(xrf_on.rf_in)", "i(vpad_on)"])
    omega = 2 * math.pi * frequency
    coupling = -values["i(vpad_off)"] / (1 - values["v(xrf_off.rf_in)"])
    coupling_c = -1 / (omega * (1 / coupling).imag)
    rf_in = coupling * (1 - values["v(xrf_on.rf_in)"]) / values["v(xrf_on.rf_in)"]
    rf_node_c = rf_in.imag / omega
    if not (coupling_c > 0 and rf_node_c >= 0):
        raise ModelError(f"{path}: coupling {coupling_c:g} F and rf_in {rf_node_c:g} F are not capacitances")
    return coupling_c, rf_node_c, rf_in.real


def baseband_passives(path):
    """Capacitance and resistance of each baseband side with every switch off."""
    frequency, values = complex_columns(path, ["i(vbb_p)", "i(vbb_n)"])
    omega = 2 * math.pi * frequency
    result = []
    for name in ("i(vbb_p)", "i(vbb_n)"):
        admittance = -values[name]
        if not (admittance.real > 0 and admittance.imag > 0):
            raise ModelError(f"{path}: {name} gives no resistance and capacitance to ground")
        result.append((admittance.imag / omega, 1 / admittance.real))
    return result


def block_passives(source_r, load_c, load_r, rf_table, baseband_table):
    coupling_c, rf_node_c, _ = rf_passives(rf_table)
    (c_p, r_p), (c_n, r_n) = baseband_passives(baseband_table)
    return Passives(source_r=source_r, coupling_c=coupling_c, rf_node_c=rf_node_c,
                    baseband_c=(c_p, c_n), baseband_r=(r_p, r_n), load_c=load_c, load_r=load_r)
