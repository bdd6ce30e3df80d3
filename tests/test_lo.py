import re
import subprocess
import sys

import numpy as np
import pytest

from cases.records import LO, Q, lo_record
from conftest import ROOT
from measure import LockError, MeasureError, lo_figures, read_waveform, ring_spacings, worst
from measure.cli import main

FLO = 862e6
VDD = 1.2
PERIOD = 1 / FLO


def measure_lo(path, flo=FLO):
    figures = lo_figures(read_waveform(path), flo, VDD)
    values = {}
    for name, value in figures:
        values.setdefault(name, []).append(value)
    return values


def spacings(path, names):
    record = read_waveform(path)
    return np.array(ring_spacings(record, names, FLO, record.end - 16 * PERIOD, record.end, VDD / 2))


def steps(*pairs):
    """A lag in degrees that adds each amount to every cycle before its own cycle number."""
    def lag(cycles):
        value = np.zeros(cycles.shape)
        for until, amount in pairs:
            value = np.where(cycles < until, value + amount, value)
        return value
    return lag


def test_one_degree_lag_on_one_phase(tmp_path):
    path = lo_record(tmp_path / "lo.txt", FLO, 40, lag={"lo3": 1.0})
    expected = np.full(8, 45.0)
    expected[2], expected[3] = 46.0, 44.0
    assert spacings(path, LO) == pytest.approx(expected, abs=0.02)
    assert spacings(path, Q) == pytest.approx(np.full(8, 45.0), abs=0.02)
    assert measure_lo(path)["phase_error_deg"][0] == pytest.approx(1.0, abs=0.02)


def test_one_degree_lead_on_a_q_phase(tmp_path):
    path = lo_record(tmp_path / "lo.txt", FLO, 40, q_lag={"q6": -1.0})
    expected = np.full(8, 45.0)
    expected[5], expected[6] = 44.0, 46.0
    assert spacings(path, Q) == pytest.approx(expected, abs=0.02)
    assert spacings(path, LO) == pytest.approx(np.full(8, 45.0), abs=0.02)
    assert measure_lo(path)["phase_error_deg"][0] == pytest.approx(1.0, abs=0.02)


def test_swapped_outputs(tmp_path):
    # every output still runs at flo and lo0 keeps its place against the source, so
    # the lock test passes and the figure is the swap's own 90 degree error
    path = lo_record(tmp_path / "lo.txt", FLO, 40, swap=[("lo2", "lo3")])
    assert spacings(path, LO) == pytest.approx([45, 90, -45, 90, 45, 45, 45, 45], abs=0.02)
    assert measure_lo(path)["phase_error_deg"][0] == pytest.approx(90.0, abs=0.02)


def test_duty_pair_of_the_design_review(tmp_path):
    path = lo_record(tmp_path / "lo.txt", FLO, 40, duty={"lo3": 50.4})
    values = measure_lo(path)
    expected = np.full(8, 45.0)
    expected[2], expected[3] = 45.72, 44.28
    assert spacings(path, LO) == pytest.approx(expected, abs=0.005)
    assert values["phase_error_deg"][0] == pytest.approx(0.72, abs=0.005)
    duty = np.full(16, 50.0)
    duty[3] = 50.4
    assert values["duty_pct"] == pytest.approx(duty, abs=0.005)


@pytest.mark.parametrize("lo_lag, q_lag, index, deviation", [
    ({"lo2": 0.6, "lo3": 0.3}, {"q5": -0.9, "q6": -0.45}, 12, -0.9),
    ({"lo2": 0.9, "lo3": 0.45}, {"q5": -0.6, "q6": -0.3}, 1, 0.9),
])
def test_worst_phase_error_in_either_order(tmp_path, lo_lag, q_lag, index, deviation):
    path = lo_record(tmp_path / "lo.txt", FLO, 40, lag=lo_lag, q_lag=q_lag)
    found = worst(np.concatenate([spacings(path, LO), spacings(path, Q)]) - 45)
    assert found[0] == index
    assert found[1] == pytest.approx(deviation, abs=0.02)
    assert measure_lo(path)["phase_error_deg"][0] == pytest.approx(0.9, abs=0.02)


@pytest.mark.parametrize("duty, index, deviation", [
    ({"lo2": 51.2, "q5": 48.6}, 13, -1.4),
    ({"lo2": 51.4, "q5": 48.8}, 2, 1.4),
])
def test_duty_lines_and_worst_duty_in_either_order(tmp_path, duty, index, deviation):
    path = lo_record(tmp_path / "lo.txt", FLO, 40, duty=duty)
    printed = measure_lo(path)["duty_pct"]
    expected = [duty.get(name, 50.0) for name in LO + Q]
    assert printed == pytest.approx(expected, abs=0.005)
    found = worst(np.array(printed) - 50)
    assert found[0] == index
    assert found[1] == pytest.approx(deviation, abs=0.005)


def test_worst_picks_magnitude_with_sign():
    assert worst(np.array([0.3, -0.8, 0.5])) == (1, pytest.approx(-0.8))
    assert worst(np.array([0.8, -0.3, -0.5])) == (0, pytest.approx(0.8))
    assert worst(np.array([-0.5, 0.3, 0.8])) == (2, pytest.approx(0.8))


def test_power_is_vdd_times_mean_current(tmp_path):
    path = lo_record(tmp_path / "lo.txt", FLO, 40, current=3.75e-3)
    assert measure_lo(path)["power_mw"][0] == pytest.approx(4.5, abs=0.002)


def test_record_off_flo_fails_lock(tmp_path):
    path = lo_record(tmp_path / "lo.txt", FLO, 40, frequency=FLO * 1.003)
    with pytest.raises(LockError, match="ppm off"):
        lo_figures(read_waveform(path), FLO, VDD)


@pytest.mark.parametrize("error, locked", [(1.5e-4, False), (-1.5e-4, False), (0.6e-4, True)])
def test_period_limit_on_one_output(tmp_path, error, locked):
    # q5 alone runs off flo, so only the period test can see it
    path = lo_record(tmp_path / "lo.txt", FLO, 40, q_lag={"q5": lambda cycles: -360 * error * cycles})
    if locked:
        assert len(measure_lo(path)["duty_pct"]) == 16
    else:
        with pytest.raises(LockError, match=re.escape(f"q5 rising mean period is {-error * 1e6:+.0f} ppm off")):
            lo_figures(read_waveform(path), FLO, VDD)


def test_cycle_slip_fails_lock(tmp_path):
    # every output gains one whole cycle over four LO cycles, 20 cycles before the end
    path = lo_record(tmp_path / "lo.txt", FLO, 60,
                     common=lambda cycles: -360 * np.clip((cycles - 40) / 4, 0, 1))
    with pytest.raises(LockError, match="ppm off"):
        lo_figures(read_waveform(path), FLO, VDD)


def test_slow_drift_against_source_fails_lock(tmp_path):
    # 0.3 degrees over the last 32 cycles is 26 ppm of period, inside the period
    # test, so only the drift against the source catches it
    path = lo_record(tmp_path / "lo.txt", FLO, 60,
                     common=lambda cycles: 0.3 * np.clip((cycles - 28) / 32, 0, 1))
    with pytest.raises(LockError, match=r"drifts 0\.(29|30)"):
        lo_figures(read_waveform(path), FLO, VDD)


def test_small_drift_passes_lock(tmp_path):
    path = lo_record(tmp_path / "lo.txt", FLO, 60,
                     common=lambda cycles: 0.05 * np.clip((cycles - 28) / 32, 0, 1))
    assert measure_lo(path)["phase_error_deg"][0] == pytest.approx(0.0, abs=0.02)


def test_source_starting_inside_lock_window_fails(tmp_path):
    path = lo_record(tmp_path / "lo.txt", FLO, 20, inject=30e-9)
    with pytest.raises(LockError, match="does not run through"):
        lo_figures(read_waveform(path), FLO, VDD)


def test_settling_at_cycle_62_of_70_fails(tmp_path):
    # 0.8 degrees moves each period by under 1e-4, so the lock test passes and the
    # settling rule must reject the record
    path = lo_record(tmp_path / "lo.txt", FLO, 70, lag={"lo3": steps((62, 0.8))})
    with pytest.raises(MeasureError, match="settles at cycle 62.* needs 88 .* holds 70"):
        lo_figures(read_waveform(path), FLO, VDD)


@pytest.mark.parametrize("settle, fits", [(44, True), (45, False)])
def test_settling_margin_boundary(tmp_path, settle, fits):
    path = lo_record(tmp_path / "lo.txt", FLO, 70, lag={"lo3": steps((settle, 0.8))})
    if fits:
        assert measure_lo(path)["settle_cycles"] == [settle]
    else:
        with pytest.raises(MeasureError, match=f"settles at cycle {settle}"):
            lo_figures(read_waveform(path), FLO, VDD)


def test_early_settling_in_long_record(tmp_path):
    # 3 degrees until cycle 20, then 0.3 until cycle 30, which is inside the band
    path = lo_record(tmp_path / "lo.txt", FLO, 100, lag={"lo3": steps((30, 0.3), (20, 2.7))})
    values = measure_lo(path)
    assert values["settle_cycles"] == [20]
    assert values["phase_error_deg"][0] == pytest.approx(0.0, abs=0.02)


def test_exponential_settling_on_a_q_phase(tmp_path):
    # 2 exp(-n/8) first stays within 0.5 degrees of its final 0 at n = 12
    path = lo_record(tmp_path / "lo.txt", FLO, 100, q_lag={"q6": lambda cycles: 2.0 * np.exp(-cycles / 8)})
    assert measure_lo(path)["settle_cycles"] == [12]


def test_settling_uses_the_worst_phase_each_cycle(tmp_path):
    # lo5 settles at 25 and q2 at 33, so the record settles at 33 whichever is listed first
    path = lo_record(tmp_path / "lo.txt", FLO, 70, lag={"lo5": steps((25, -1.5))}, q_lag={"q2": steps((33, 1.0))})
    assert measure_lo(path)["settle_cycles"] == [33]
    path = lo_record(tmp_path / "lo.txt", FLO, 70, lag={"lo5": steps((33, -1.5))}, q_lag={"q2": steps((25, 1.0))})
    assert measure_lo(path)["settle_cycles"] == [33]


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "measure", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_every_figure(tmp_path):
    path = lo_record(tmp_path / "lo.txt", FLO, 40, lag={"lo3": 1.0})
    result = run_command("lo", path, "--flo", FLO, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["phase_error_deg"] + ["duty_pct"] * 16 + ["settle_cycles", "power_mw"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(1.0, abs=0.02)
    assert lines[17] == "settle_cycles = 0"


@pytest.mark.parametrize("kind", ["missing", "truncated", "unlocked"])
def test_command_fails_without_figures(tmp_path, capsys, kind):
    if kind == "missing":
        path = lo_record(tmp_path / "lo.txt", FLO, 40, drop=["lo_src"])
    elif kind == "truncated":
        path = lo_record(tmp_path / "lo.txt", FLO, 40)
        path.write_text(path.read_text()[:-30])
    else:
        path = lo_record(tmp_path / "lo.txt", FLO, 40, frequency=FLO * 0.997)
    assert main(["lo", str(path), "--flo", str(FLO), "--vdd", str(VDD)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("measure lo: ")


def test_command_fails_on_missing_file(tmp_path):
    result = run_command("lo", tmp_path / "absent.txt", "--flo", FLO, "--vdd", VDD)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr
