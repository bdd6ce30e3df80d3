"""Sweeps of the mixer's model over phase, duty, weight and band, on idealised gate waveforms.

The switch table and the passives come from the mixer block's runs in one folder of
an hrr run, so the sweep stands for that corner. Writes a text table and one plot.
"""

import argparse
import dataclasses
import re
from pathlib import Path

import numpy as np

from .gates import ideal_gates
from .mixer import MixerModel
from .network import ModelError
from .parameters import block_passives, switch_groups

FLO = 600e6
OFFSET = 10e6
SOURCE_PEAK = 0.02
PROBE_V = 1e-3
EDGE = 50e-12
CELLS = {"A": (0, 4), "B": (1, 5), "C": (2, 6)}
BAND = np.linspace(470e6, 862e6, 8)


def rejection(model, gates, flo=FLO):
    result = model.rejection({1: gates, 3: gates, 5: gates}, flo, OFFSET, SOURCE_PEAK)
    return result["hrr3_db"], result["hrr5_db"]


def scaled_groups(groups, scale):
    """Groups with each gate's conductance multiplied by scale[gate]."""
    result = []
    for group in groups:
        factor = scale.get(group.gate, 1.0)
        result.append(dataclasses.replace(group, conductance=lambda v, curve=group.conductance, f=factor: f * curve(v)))
    return result


def sweeps(model, vdd):
    """Every sweep as (title, column names, rows)."""
    nominal = ideal_gates(vdd, edge=EDGE, flo=FLO)
    tables = []

    rows = [(flo / 1e6, *rejection(model, ideal_gates(vdd, edge=EDGE, flo=flo), flo)) for flo in BAND]
    tables.append(("LO band, exact phases, 50% duty", ("flo_mhz", "hrr3_db", "hrr5_db"), rows))

    rows = []
    for delay in np.linspace(-3, 3, 13):
        row = [delay]
        for cell, phases in CELLS.items():
            delays = np.zeros(8)
            delays[list(phases)] = delay
            row += rejection(model, ideal_gates(vdd, delay_deg=delays, edge=EDGE, flo=FLO))
        rows.append(tuple(row))
    tables.append(("one cell late by the given degrees (both of its gates)",
                   ("delay_deg", "a_hrr3_db", "a_hrr5_db", "b_hrr3_db", "b_hrr5_db", "c_hrr3_db", "c_hrr5_db"), rows))

    rows = []
    for error in np.linspace(0, 1.0, 6):
        spacings = np.tile([45 + error, 45 + error, 45 + error, 45 - 3 * error], 2)
        delays = np.concatenate(([0.0], np.cumsum(spacings)[:-1])) - 45 * np.arange(8)
        rows.append((error, *rejection(model, ideal_gates(vdd, delay_deg=delays, edge=EDGE, flo=FLO))))
    tables.append(("ring pattern [e, e, e, -3e] twice round", ("e_deg", "hrr3_db", "hrr5_db"), rows))

    rows = []
    for duty in np.linspace(48, 52, 9):
        common = rejection(model, ideal_gates(vdd, duty=np.full(8, duty), edge=EDGE, flo=FLO))
        single = np.full(8, 50.0)
        single[1] = duty
        alone = rejection(model, ideal_gates(vdd, duty=single, edge=EDGE, flo=FLO))
        rows.append((duty, *common, *alone))
    tables.append(("duty cycle of every phase, and of lo1 alone",
                   ("duty_pct", "all_hrr3_db", "all_hrr5_db", "lo1_hrr3_db", "lo1_hrr5_db"), rows))

    rows = []
    for units in np.linspace(5, 9, 17):
        scale = {"lo1": units / 7, "lo5": units / 7}
        trial = dataclasses.replace(model, groups=scaled_groups(model.groups, scale))
        rows.append((units, *rejection(trial, nominal)))
    tables.append(("cell B units against cell A and C's 5", ("b_units", "hrr3_db", "hrr5_db"), rows))

    rows = []
    for scale in (0.1, 0.25, 0.5, 1.0, 2.0):
        baseband = tuple(value * scale for value in model.passives.baseband_c)
        trial = dataclasses.replace(model, passives=dataclasses.replace(model.passives, baseband_c=baseband))
        rows.append((scale, *rejection(trial, nominal)))
    tables.append(("baseband capacitance against its design value", ("cb_scale", "hrr3_db", "hrr5_db"), rows))

    rows = [(edge * 1e12, *rejection(model, ideal_gates(vdd, edge=edge, flo=FLO)))
            for edge in (20e-12, 40e-12, 60e-12, 80e-12, 100e-12, 150e-12)]
    tables.append(("gate edge time, 0 to 100%", ("edge_ps", "hrr3_db", "hrr5_db"), rows))
    return tables


RUN_FIGURES = ("hrr3_db", "hrr5_db", "a1_mv", "a3_mv", "a5_mv",
               "model_hrr3_db", "model_hrr5_db", "model_a1_mv", "model_a3_mv", "model_a5_mv")


def run_figures(block):
    """The figures that the hrr run printed, from its command log in the block's folder."""
    path = Path(block) / "command.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error})") from None
    printed = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    missing = [name for name in RUN_FIGURES if name not in printed]
    if missing:
        raise ModelError(f"{path}: no {' '.join(missing)}")
    return {name: float(printed[name]) for name in RUN_FIGURES}


def netlist_views(block):
    """Each cell's view in the run, from the comment lines that head the cells in its netlist."""
    path = Path(block) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error})") from None
    views = re.findall(r"^\* (\w+)(?:, (.+))?$", text, re.M)
    extracted = [f"{cell} {how}" for cell, how in views if how]
    schematic = [cell for cell, how in views if not how]
    if not schematic and not extracted:
        raise ModelError(f"{path}: no cell headings")
    words = f"schematic of {', '.join(schematic)}"
    return words + (f", and the {', '.join(extracted)}" if extracted else "")


def write_text(path, tables, header):
    lines = list(header)
    for title, names, rows in tables:
        lines += ["", title, "  ".join(f"{name:>12}" for name in names)]
        lines += ["  ".join(f"{value:12.3f}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def plot(path, tables):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    found = {title: (names, np.array(rows)) for title, names, rows in tables}
    figure, axes = plt.subplots(2, 2, figsize=(8, 6), dpi=80)
    panels = [
        ("LO band, exact phases, 50% duty", [(1, "HRR3"), (2, "HRR5")], "LO frequency, MHz"),
        ("one cell late by the given degrees (both of its gates)",
         [(1, "HRR3, A"), (3, "HRR3, B"), (5, "HRR3, C")], "cell delay, degrees"),
        ("cell B units against cell A and C's 5", [(1, "HRR3"), (2, "HRR5")], "cell B units"),
        ("baseband capacitance against its design value", [(1, "HRR3"), (2, "HRR5")], "C_b scale"),
    ]
    for axis, (title, columns, label) in zip(axes.ravel(), panels):
        names, data = found[title]
        for column, name in columns:
            axis.plot(data[:, 0], data[:, column], marker="o", markersize=3, label=name)
        axis.axhline(30, color="grey", linewidth=0.8, linestyle="--")
        axis.set_xlabel(label)
        axis.set_ylabel("dB")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    axes[1, 1].set_xscale("log")
    figure.suptitle("Mixer model, idealised gate waveforms (30 dB limit dashed)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweep", description=__doc__.splitlines()[0])
    parser.add_argument("--block", required=True, help="folder of an hrr run with the mixer block's tables")
    parser.add_argument("--vdd", type=float, required=True, help="the corner's supply, V")
    parser.add_argument("--text", required=True, help="text table to write")
    parser.add_argument("--plot", required=True, help="PNG to write")
    parser.add_argument("--source-r", type=float, default=50.0)
    parser.add_argument("--load-c", type=float, default=1e-12)
    parser.add_argument("--load-r", type=float, default=10e3)
    arguments = parser.parse_args(argv)

    block = Path(arguments.block)
    try:
        groups = switch_groups(block / "switch_dc.txt", PROBE_V)
        passives = block_passives(arguments.source_r, arguments.load_c, arguments.load_r,
                                  block / "rf_ac.txt", block / "baseband_ac.txt")
        tables = sweeps(MixerModel(passives, groups), arguments.vdd)
        run = run_figures(block)
        views = netlist_views(block)
    except ModelError as error:
        raise SystemExit(f"model sweep: {error}")

    header = [
        "Mixer model sweeps, made by make model-sweep (python3 -m model.sweep).",
        "Every table below comes from the model, not from transistors. The switch table and passives",
        f"come from the mixer block's own runs inside one hrr run at tt, in {block}.",
        f"Idealised gate waveforms: trapezoids of {EDGE * 1e12:.0f} ps edges (0 to 100%) from 0 to {arguments.vdd:g} V,",
        f"RF from {arguments.source_r:g} ohm, tones at 1, 3 and 5 times flo plus {OFFSET / 1e6:g} MHz, flo {FLO / 1e6:g} MHz unless swept.",
        f"Coupling {passives.coupling_c * 1e12:.3f} pF, rf_in {passives.rf_node_c * 1e15:.2f} fF, "
        f"C_b {passives.baseband_c[0] * 1e12:.3f} pF, R_b {passives.baseband_r[0]:.0f} ohm, "
        f"and the bench's {arguments.load_c * 1e12:g} pF and {arguments.load_r / 1e3:g} kohm on each side.",
        f"The same hrr run ({views}) gave, with the model on that run's own gate waveforms:",
        f"  transistors: HRR3 {run['hrr3_db']:.2f} dB, HRR5 {run['hrr5_db']:.2f} dB, "
        f"A1 {run['a1_mv']:.4f} mV, A3 {run['a3_mv'] * 1e3:.3f} uV, A5 {run['a5_mv'] * 1e3:.3f} uV",
        f"  model:       HRR3 {run['model_hrr3_db']:.2f} dB, HRR5 {run['model_hrr5_db']:.2f} dB, "
        f"A1 {run['model_a1_mv']:.4f} mV, A3 {run['model_a3_mv'] * 1e3:.3f} uV, A5 {run['model_a5_mv'] * 1e3:.3f} uV",
    ]
    write_text(arguments.text, tables, header)
    plot(arguments.plot, tables)


if __name__ == "__main__":
    main()
