import math
import subprocess
import sys

import numpy as np
import pytest

from cases.model_tables import baseband_table, rf_table, switch_table, unit_conductance
from cases.records import ring, time_grid, write_record
from conftest import ROOT
from measure import Waveform, read_waveform
from model import ModelError, MixerModel, Passives, gate_waveforms, ideal_gates, ideal_groups, monitor_sequence
from model.network import N, P, Branch, solve
from model.hrr import hrr_model
from model.parameters import baseband_passives, rf_passives, switch_groups

FLO = 600e6
OFFSET = 10e6
VDD = 1.2
PEAK = 0.02
UNIT = 1 / 3700
CELL_PHASES = {("lo0", "lo4"): 0.0, ("lo1", "lo5"): 45.0, ("lo2", "lo6"): 90.0}
# a source with a negligible coupling reactance, so the tones see the same divider
STIFF = Passives(coupling_c=1e-6)
SAMPLES = 3600


def weights(a=5, b=7, c=5):
    return dict(zip(CELL_PHASES, (a, b, c)))


def closed_form(cell_weights, harmonic, delays=None):
    """|sum of w_c exp(-j h phi_c)| / h, the harmonic of the weighted square waves."""
    delays = delays or {}
    total = sum(count * np.exp(-1j * harmonic * math.radians(CELL_PHASES[cell] + delays.get(cell, 0.0)))
                for cell, count in cell_weights.items())
    return abs(total) / harmonic


def closed_hrr(cell_weights, harmonic, delays=None):
    return 20 * math.log10(closed_form(cell_weights, 1, delays) / closed_form(cell_weights, harmonic, delays))


def ideal_rejection(cell_weights, delays=None, passives=STIFF, shorted=True):
    """Rejections of ideal switches, with a cell's delay given to both of its gates."""
    delay_deg = np.zeros(8)
    for (gate_p, gate_n), delay in (delays or {}).items():
        delay_deg[int(gate_p[2:])] = delay
        delay_deg[int(gate_n[2:])] = delay
    gates = ideal_gates(VDD, delay_deg=delay_deg, edge=0, samples=SAMPLES)
    model = MixerModel(passives, ideal_groups(UNIT, cell_weights, VDD / 2))
    return model.rejection({1: gates, 3: gates, 5: gates}, FLO, OFFSET, PEAK, shorted=shorted)


def test_ideal_switches_into_shorts_give_the_weights_own_rejection():
    result = ideal_rejection(weights())
    assert closed_hrr(weights(), 3) == pytest.approx(55.47, abs=0.01)
    assert result["hrr3_db"] == pytest.approx(closed_hrr(weights(), 3), abs=0.02)
    assert result["hrr5_db"] == pytest.approx(closed_hrr(weights(), 5), abs=0.02)
    # short-circuit current: v_rf times the fundamental's share of 17 units
    divider = 50 / (50 + 1 / (17 * UNIT))
    expected = PEAK * (1 - divider) * UNIT * 2 / math.pi * closed_form(weights(), 1)
    assert result["a1"] == pytest.approx(expected, rel=2e-3)


def test_two_degree_pattern_gives_the_closed_form():
    pattern = {("lo0", "lo4"): 2.0, ("lo2", "lo6"): -2.0}
    early = {cell: -delay for cell, delay in pattern.items()}
    assert closed_hrr(weights(), 3, pattern) == pytest.approx(35.67, abs=0.01)
    assert closed_hrr(weights(), 3, early) == pytest.approx(34.61, abs=0.01)
    assert ideal_rejection(weights(), pattern)["hrr3_db"] == pytest.approx(closed_hrr(weights(), 3, pattern), abs=0.02)
    assert ideal_rejection(weights(), early)["hrr3_db"] == pytest.approx(closed_hrr(weights(), 3, early), abs=0.02)


def test_cell_b_one_unit_short_lowers_hrr3():
    nominal = ideal_rejection(weights())["hrr3_db"]
    short = ideal_rejection(weights(b=6))["hrr3_db"]
    assert short == pytest.approx(closed_hrr(weights(b=6), 3), abs=0.02)
    assert short == pytest.approx(31.27, abs=0.02)
    assert nominal - short > 20
    # the square root of 2 is the null
    assert ideal_rejection(weights(b=5 * math.sqrt(2)))["hrr3_db"] > 90


def test_swapped_cells_and_halved_units_are_seen():
    swapped = dict(zip(CELL_PHASES, (5, 5, 7)))
    assert ideal_rejection(swapped)["hrr3_db"] == pytest.approx(closed_hrr(swapped, 3), abs=0.02)
    assert closed_hrr(swapped, 3) < 21
    full = ideal_rejection(weights())
    half = MixerModel(STIFF, ideal_groups(UNIT / 2, weights(), VDD / 2)).rejection(
        {1: ideal_gates(VDD, edge=0, samples=SAMPLES)}, FLO, OFFSET, PEAK, shorted=True)
    ratio = half["a1"] / full["a1"]
    divider = 50 / (50 + 1 / (17 * UNIT))
    half_divider = 50 / (50 + 2 / (17 * UNIT))
    assert ratio == pytest.approx(0.5 * (1 - half_divider) / (1 - divider), rel=1e-3)


def test_time_invariant_network_matches_nodal_analysis():
    passives = Passives(source_r=50, coupling_c=10e-12, rf_node_c=20e-15, baseband_c=(14e-12, 12e-12),
                        baseband_r=(2e3, 3e3), load_c=1e-12, load_r=10e3)
    conductance = {P: 3e-3, N: 1e-3}
    branches = [Branch(side, np.full(64, value)) for side, value in conductance.items()]
    voltages = solve(passives, branches, FLO, OFFSET, 0, PEAK, harmonics=4)

    omega = 2 * math.pi * OFFSET
    baseband = {side: passives.baseband_admittance(omega, side) for side in (P, N)}
    through = {side: 1 / (1 / conductance[side] + 1 / baseband[side]) for side in (P, N)}
    rf_in = 1j * omega * passives.rf_node_c + sum(through.values())
    toward = 1 / (passives.source_r + 1 / (1j * omega * passives.coupling_c))
    v_rf_in = PEAK * toward / (toward + rf_in)
    expected = {side: v_rf_in * conductance[side] / (conductance[side] + baseband[side]) for side in (P, N)}
    assert voltages[P, 4] == pytest.approx(expected[P], rel=1e-9)
    assert voltages[N, 4] == pytest.approx(expected[N], rel=1e-9)
    assert np.abs(np.delete(voltages, 4, axis=1)).max() < 1e-15


def test_baseband_capacitance_holds_the_rejection_against_remixing():
    # the rf node joins bb_p to bb_n in half the slots, so a small c_b lets 2 f_lo ripple remix
    large = ideal_rejection(weights(), passives=Passives(baseband_c=14e-12), shorted=False)
    small = ideal_rejection(weights(), passives=Passives(baseband_c=1e-12), shorted=False)
    assert large["hrr3_db"] > small["hrr3_db"] + 3


def tone_record(path, lag=None, frequency=None, drop=None, cycles=90):
    stop = cycles / FLO
    time = time_grid(stop, seed=4)
    waves = ring(time, FLO, 1e-9, VDD, place=0.0, lag=lag, frequency=frequency)
    if drop:
        waves.pop(drop)
    return write_record(path, time, waves)


def test_folded_gates_keep_the_timing(tmp_path):
    record = read_waveform(tone_record(tmp_path / "tone.txt", lag={"lo3": 1.5}))
    gates = gate_waveforms(record, FLO, record.end - 60 / FLO, record.end)
    assert sorted(gates) == [f"lo{k}" for k in range(8)]
    phase = np.arange(gates["lo0"].size) / gates["lo0"].size * 360

    def rising(wave):
        index = np.flatnonzero((wave[:-1] <= VDD / 2) & (wave[1:] > VDD / 2))[0]
        return np.interp(VDD / 2, wave[index:index + 2], phase[index:index + 2])

    start = rising(gates["lo0"])
    assert rising(gates["lo2"]) - start == pytest.approx(90.0, abs=0.02)
    assert rising(gates["lo3"]) - start == pytest.approx(136.5, abs=0.02)


def test_missing_gate_waveform_fails(tmp_path):
    record = read_waveform(tone_record(tmp_path / "tone.txt", drop="lo5"))
    with pytest.raises(ModelError, match="no gate waveform for lo5"):
        gate_waveforms(record, FLO, record.end - 60 / FLO, record.end)


def test_garbled_gate_waveforms_fail(tmp_path):
    record = read_waveform(tone_record(tmp_path / "tone.txt"))
    window = (record.end - 60 / FLO, record.end)

    flat = dict(record.columns, lo2=np.full(record.time.size, 0.3))
    with pytest.raises(ModelError, match="lo2 swings"):
        gate_waveforms(Waveform(record.time, flat), FLO, *window)

    broken = dict(record.columns, lo6=np.where(record.time > record.end - 20 / FLO, 0.0, record["lo6"]))
    with pytest.raises(ModelError, match="lo6 does not repeat"):
        gate_waveforms(Waveform(record.time, broken), FLO, *window)

    nan = record["lo1"].copy()
    nan[len(nan) // 2] = np.nan
    with pytest.raises(ModelError, match="lo1 is not a finite"):
        gate_waveforms(Waveform(record.time, dict(record.columns, lo1=nan)), FLO, *window)


def test_unlocked_gates_fail(tmp_path):
    record = read_waveform(tone_record(tmp_path / "tone.txt", frequency=FLO * 1.003))
    with pytest.raises(ModelError, match="does not repeat"):
        gate_waveforms(record, FLO, record.end - 60 / FLO, record.end)


def test_window_outside_record_fails(tmp_path):
    record = read_waveform(tone_record(tmp_path / "tone.txt", cycles=40))
    with pytest.raises(ModelError, match="the record spans"):
        gate_waveforms(record, FLO, record.end - 60 / FLO, record.end)


def test_switch_table_gives_each_group_and_its_side(tmp_path):
    cells = {"lo0": ("bb_p", 5), "lo1": ("bb_n", 7), "lo2": ("bb_p", 5),
             "lo4": ("bb_n", 5), "lo5": ("bb_p", 7), "lo6": ("bb_n", 4)}
    groups = switch_groups(switch_table(tmp_path / "switch.txt", cells), 1e-3)
    found = {group.gate: group for group in groups}
    assert sorted(found) == ["lo0", "lo1", "lo2", "lo4", "lo5", "lo6"]
    assert found["lo1"].side == N and found["lo5"].side == P
    assert found["lo6"].conductance(1.2) == pytest.approx(4 * unit_conductance(1.2), rel=1e-3)
    assert found["lo1"].conductance(1.2) == pytest.approx(7 * unit_conductance(1.2), rel=1e-3)
    with pytest.raises(ModelError, match="outside the switch table"):
        found["lo0"].conductance(np.array([0.0, 1.6]))


def test_switch_table_without_a_group_fails(tmp_path):
    path = switch_table(tmp_path / "switch.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("i(vx_lo3_bb_n)", "i(vx_lo3_bb_x)")] + lines[1:]) + "\n")
    with pytest.raises(ModelError, match="no column i\\(vx_lo3_bb_n\\)"):
        switch_groups(path, 1e-3)
    truncated = tmp_path / "truncated.txt"
    truncated.write_text("\n".join(lines[:40]) + "\n" + lines[40][:30] + "\n")
    with pytest.raises(ModelError):
        switch_groups(truncated, 1e-3)


def test_passives_come_back_from_the_ac_tables(tmp_path):
    coupling_c, rf_node_c, conductance = rf_passives(rf_table(tmp_path / "rf.txt", FLO, 10.1e-12, 11e-15, 16e-15, 4.7e-3))
    assert coupling_c == pytest.approx(10.1e-12, rel=1e-6)
    assert rf_node_c == pytest.approx(16e-15, rel=1e-4)
    assert conductance == pytest.approx(4.7e-3, rel=1e-6)
    (c_p, r_p), (c_n, r_n) = baseband_passives(baseband_table(tmp_path / "bb.txt", OFFSET, 13.9e-12, 1997))
    assert (c_p, r_p) == pytest.approx((13.9e-12, 1997), rel=1e-6)


def model_command(folder, files, switch):
    rf = rf_table(folder / "rf.txt", FLO, 10.1e-12, 11e-15, 16e-15, 4.7e-3)
    bb = baseband_table(folder / "bb.txt", OFFSET, 13.9e-12, 1997)
    return [sys.executable, "-m", "model", "hrr", *map(str, files), "--flo", str(FLO), "--offset", str(OFFSET),
            "--source-peak", str(PEAK), "--source-r", "50", "--load-c", "1e-12", "1e-12",
            "--load-r", "1e4", "1e4", "--switch-table", str(switch), "--probe-v", "1e-3",
            "--rf-table", str(rf), "--baseband-table", str(bb)]


def test_command_prints_the_model_figures(tmp_path):
    tone = tone_record(tmp_path / "tone.txt")
    switch = switch_table(tmp_path / "switch.txt")
    result = subprocess.run(model_command(tmp_path, [tone] * 3, switch), cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())

    _, direct = hrr_model({1: tone, 3: tone, 5: tone}, FLO, OFFSET, PEAK,
                          {"source_r": 50, "load_c": 1e-12, "load_r": 1e4}, 1e-3,
                          {"switch": switch, "rf": tmp_path / "rf.txt", "baseband": tmp_path / "bb.txt"})
    assert float(values["model_hrr3_db"]) == pytest.approx(direct["hrr3_db"], abs=1e-4)
    assert float(values["model_hrr5_db"]) == pytest.approx(direct["hrr5_db"], abs=1e-4)
    for harmonic in (1, 3, 5):
        assert float(values[f"model_a{harmonic}_mv"]) == pytest.approx(direct[f"a{harmonic}"] * 1e3, rel=1e-5)
    assert int(values["model_groups"]) == 6
    assert float(values["model_coupling_pf"]) == pytest.approx(10.1, rel=1e-5)


def test_command_fails_without_a_tone_run(tmp_path):
    tone = tone_record(tmp_path / "tone.txt")
    switch = switch_table(tmp_path / "switch.txt")
    result = subprocess.run(model_command(tmp_path, [tone, tone, tmp_path / "none.txt"], switch), cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "none.txt" in result.stderr
    assert "model_hrr3_db" not in result.stdout


SPACINGS = np.array([45.0, 45.0, 47.0, 43.0, 45.0, 43.5, 46.5, 45.0])


def test_monitor_reads_known_spacings_in_both_orders():
    read = monitor_sequence(SPACINGS, vdd=VDD, time_constant=5e-9, hold=40e-9)
    assert read["xor_duty"] == pytest.approx(2 * SPACINGS / 360, abs=1e-12)
    assert read["ascending"]["spacings"] == pytest.approx(SPACINGS, abs=0.02)
    assert read["descending"]["spacings"] == pytest.approx(SPACINGS, abs=0.02)
    assert read["ascending"]["spacings"] == pytest.approx(read["descending"]["spacings"], abs=0.02)


def test_monitor_reads_pulse_centres_with_unequal_duty():
    duties = np.full(8, 50.0)
    duties[2] = 50.4
    read = monitor_sequence(np.full(8, 45.0), duties, vdd=VDD, hold=80e-9)
    assert read["truth"][1] == pytest.approx(45.72, abs=1e-9)
    assert read["truth"][2] == pytest.approx(44.28, abs=1e-9)
    for order in ("ascending", "descending"):
        assert read[order]["spacings"][1] == pytest.approx(45.72, abs=0.005)
        assert read[order]["spacings"][2] == pytest.approx(44.28, abs=0.005)


def test_short_hold_leaves_the_previous_pair_in_each_reading():
    spacings = np.full(8, 44.0)
    spacings[3] = 52.0
    read = monitor_sequence(spacings, vdd=VDD, time_constant=5e-9, hold=15e-9)
    settle = math.exp(-3)
    # pair 4 follows the wide pair 3 going up, and pair 2 follows it coming down
    ascending, descending, means = read["ascending"]["volts"], read["descending"]["volts"], read["means"]
    assert ascending[4] == pytest.approx(means[4] + (ascending[3] - means[4]) * settle, rel=1e-12)
    assert descending[2] == pytest.approx(means[2] + (descending[3] - means[2]) * settle, rel=1e-12)
    assert ascending[4] > descending[4] > means[4] - 1e-4
    assert descending[2] > ascending[2]
    assert abs(read["ascending"]["spacings"] - read["descending"]["spacings"]).max() > 0.2


def test_monitor_rejects_spacings_that_do_not_close():
    with pytest.raises(ModelError, match="sum to 360"):
        monitor_sequence(SPACINGS + 0.1)
    with pytest.raises(ModelError, match="8 finite spacings"):
        monitor_sequence(SPACINGS[:7])


def test_monitor_command_prints_both_orders():
    result = subprocess.run([sys.executable, "-m", "model", "monitor", "--spacings", *map(str, SPACINGS)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    values = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert values["ascending2_deg"] == pytest.approx(47.0, abs=0.02)
    assert values["descending3_deg"] == pytest.approx(43.0, abs=0.02)
    assert values["order_difference_deg"] < 0.02

    short = subprocess.run([sys.executable, "-m", "model", "monitor", "--spacings", *map(str, SPACINGS[:7])],
                           cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert short.returncode != 0
