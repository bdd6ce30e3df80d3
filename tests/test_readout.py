import subprocess
import sys

import numpy as np
import pytest

from cases.records import ideal_voltages, readout_records
from conftest import ROOT
from measure import LockError, MeasureError, Waveform, read_waveform, readout_figures

FLO = 862e6
VDD = 1.2
LAG = {"lo3": 2.0, "lo6": -1.5}
TRUTH = np.array([45.0, 45.0, 47.0, 43.0, 45.0, 43.5, 46.5, 45.0])


def measure_readout(runs):
    records = [read_waveform(run) if not isinstance(run, Waveform) else run for run in runs]
    values = dict(readout_figures(records, FLO, VDD))
    readouts = np.array([values[f"readout{pair}_deg"] for pair in range(8)])
    truths = np.array([values[f"truth{pair}_deg"] for pair in range(8)])
    return values["spacing_error_deg"], readouts, truths


def expected_readouts(gains):
    voltages = TRUTH * np.array(gains)
    return 360 * voltages / voltages.sum()


def command(paths):
    return subprocess.run([sys.executable, "-m", "measure", "readout", "--flo", str(FLO), "--vdd", str(VDD),
                           *map(str, paths)], cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return readout_records(tmp_path_factory.mktemp("ideal"), FLO, ideal_voltages(TRUTH), lag=LAG)


@pytest.fixture(scope="module")
def ideal_records(ideal):
    return [read_waveform(path) for path in ideal]


def scaled(record, gain):
    return Waveform(record.time, {**record.columns, "mon_out": record["mon_out"] * gain}, record.source)


def test_ideal_monitor_reads_known_spacings(ideal_records):
    error, readouts, truths = measure_readout(ideal_records)
    assert truths == pytest.approx(TRUTH, abs=0.01)
    assert readouts == pytest.approx(TRUTH, abs=0.01)
    assert error == pytest.approx(0.0, abs=0.01)


def test_truth_is_the_pulse_centre_spacing(tmp_path):
    # lo6 high for 50.4% with exact 45 degree rising spacing moves its pulse centre by 0.72 degree
    truth = np.full(8, 45.0)
    truth[5], truth[6] = 45.72, 44.28
    paths = readout_records(tmp_path, FLO, ideal_voltages(truth), duty={"lo6": 50.4})
    error, readouts, truths = measure_readout(paths)
    assert truths[5] == pytest.approx(45.72, abs=0.01)
    assert truths[6] == pytest.approx(44.28, abs=0.01)
    assert readouts == pytest.approx(truth, abs=0.01)
    assert error == pytest.approx(0.0, abs=0.01)


def test_pair_runs_out_of_order_read_wrong(ideal_records):
    # pair 3's run in place 2 reads 43 degrees against a truth of 47
    records = list(ideal_records)
    records[2], records[3] = records[3], records[2]
    error, readouts, truths = measure_readout(records)
    assert readouts[2] == pytest.approx(43.0, abs=0.01)
    assert truths[2] == pytest.approx(47.0, abs=0.01)
    assert error == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("gains, pair", [
    ([1, 1, 1.008, 1, 1, 1, 0.99, 1], 6),
    ([1, 1, 0.99, 1, 1, 1, 1.008, 1], 2),
])
def test_worst_readout_error_in_either_order(ideal_records, gains, pair):
    # a monitor whose gain differs by pair, made by scaling mon_out of the ideal runs
    expected = expected_readouts(gains)
    error, readouts, truths = measure_readout([scaled(record, gain) for record, gain in zip(ideal_records, gains)])
    assert readouts == pytest.approx(expected, abs=0.005)
    assert np.argmax(np.abs(readouts - truths)) == pair
    assert readouts[pair] - truths[pair] == pytest.approx(expected[pair] - TRUTH[pair], abs=0.005)
    assert readouts[pair] < truths[pair]
    assert error == pytest.approx(abs(expected[pair] - TRUTH[pair]), abs=0.005)


@pytest.mark.parametrize("pairs, failing", [([5], "pair5"), (range(8), "pair0")])
def test_slow_averager_fails_settled_check(tmp_path, pairs, failing):
    # with the same slow averager on every pair the normalisation would hide it
    tau = {pair: 100 / FLO for pair in pairs}
    paths = readout_records(tmp_path, FLO, ideal_voltages(TRUTH), lag=LAG, tau=tau)
    with pytest.raises(MeasureError, match=f"{failing}.txt: mon_out has not settled"):
        measure_readout(paths)


@pytest.mark.parametrize("cycles, settled", [(11.7, True), (13.5, False)])
def test_settled_check_limit(tmp_path, cycles, settled):
    # time constants that move the mean by 0.15% and 0.3% between the last two windows
    paths = readout_records(tmp_path, FLO, ideal_voltages(TRUTH), lag=LAG, tau={4: cycles / FLO})
    if settled:
        assert measure_readout(paths)[0] < 0.1
    else:
        with pytest.raises(MeasureError, match="pair4.txt: mon_out has not settled"):
            measure_readout(paths)


def test_unlocked_pair_fails(tmp_path):
    paths = readout_records(tmp_path, FLO, ideal_voltages(TRUTH), lag=LAG, frequency=FLO * 1.003)
    with pytest.raises(LockError, match="ppm off"):
        measure_readout(paths)


def test_select_inside_the_windows_fails(tmp_path):
    # sel rises 15 cycles before the end, inside the 20 measured cycles
    paths = readout_records(tmp_path, FLO, ideal_voltages(TRUTH), lag=LAG, select=20e-9, cycles=15)
    with pytest.raises(MeasureError, match="sel is not high"):
        measure_readout(paths)


def test_record_shorter_than_the_windows_fails(ideal_records):
    records = []
    for record in ideal_records:
        keep = record.time > record.end - 19 / FLO
        records.append(Waveform(record.time[keep], {name: values[keep] for name, values in record.columns.items()},
                                record.source))
    with pytest.raises(MeasureError, match="pair 0's readout needs"):
        measure_readout(records)


def test_missing_lo_output_fails(ideal_records):
    records = list(ideal_records)
    columns = {name: values for name, values in records[5].columns.items() if name != "lo2"}
    records[5] = Waveform(records[5].time, columns, records[5].source)
    with pytest.raises(MeasureError, match="pair5.txt: missing column lo2"):
        measure_readout(records)


def test_command_prints_error_and_pairs(ideal):
    result = command(ideal)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["spacing_error_deg"] + [f"{kind}{pair}_deg" for pair in range(8)
                                             for kind in ("readout", "truth")]


def test_command_needs_eight_runs(ideal):
    result = command(ideal[:7])
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_fails_on_a_garbled_run(tmp_path, ideal):
    lines = ideal[3].read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    garbled = tmp_path / "pair3.txt"
    garbled.write_text("\n".join(lines) + "\n")
    result = command(ideal[:3] + [garbled] + ideal[4:])
    assert result.returncode == 1
    assert result.stdout == ""
    assert "pair3.txt" in result.stderr
