import math

import numpy as np

from cases.records import row_text, write_rows

LO = [f"lo{k}" for k in range(8)]
SIDES = ("bb_p", "bb_n")
CELLS = {"lo0": ("bb_p", 5), "lo1": ("bb_p", 7), "lo2": ("bb_p", 5),
         "lo4": ("bb_n", 5), "lo5": ("bb_n", 7), "lo6": ("bb_n", 5)}


def unit_conductance(v_gs, threshold=0.45, slope=4e-4):
    """A switch unit's channel conductance: a smooth knee at threshold, then linear in overdrive."""
    overdrive = np.asarray(v_gs, dtype=float) - threshold
    return slope * 0.05 * np.logaddexp(0, overdrive / 0.05)


def switch_table(path, cells=CELLS, probe_v=1e-3, top=1.5, step=0.01):
    """The block's DC sweep: current into rf_in for each lo_k and side, with that side at probe_v."""
    v_gs = np.arange(-0.3, top + step / 2, step)
    columns = [v_gs]
    names = ["v-sweep"]
    for gate in LO:
        for side in SIDES:
            count = cells[gate][1] if gate in cells and cells[gate][0] == side else 0
            columns.append(count * unit_conductance(v_gs) * probe_v + 5e-12)
            names.append(f"i(vx_{gate}_{side})")
    return write_rows(path, names, row_text(columns))


def complex_table(path, frequency, values):
    """A one-frequency .ac table with each vector as a real and an imaginary column."""
    names = ["frequency"]
    row = [frequency]
    for name, value in values.items():
        names += [name, name]
        row += [value.real, value.imag]
    return write_rows(path, names, row_text([np.array([item]) for item in row]))


def rf_table(path, frequency, coupling_c, off_c, on_c, on_g):
    """Pad-driven .ac runs of a coupling capacitor into rf_in, with the switches off and half on."""
    omega = 2 * math.pi * frequency
    coupling = 1j * omega * coupling_c
    values = {}
    for name, shunt in (("off", 1j * omega * off_c), ("on", on_g + 1j * omega * on_c)):
        rf_in = coupling / (coupling + shunt)
        values[f"v(xrf_{name}.rf_in)"] = rf_in
        values[f"i(vpad_{name})"] = -coupling * (1 - rf_in)
    return complex_table(path, frequency, values)


def baseband_table(path, frequency, capacitance, resistance):
    omega = 2 * math.pi * frequency
    admittance = 1 / resistance + 1j * omega * capacitance
    return complex_table(path, frequency, {"i(vbb_p)": -admittance, "i(vbb_n)": -admittance})
