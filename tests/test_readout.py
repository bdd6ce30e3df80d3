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


def test_unlocked_pair_fails(tmp_path):
    paths = readout_records(tmp_path, FLO, ideal_voltages(TRUTH), lag=LAG, frequency=FLO * 1.003)
    with pytest.raises(LockError, match="ppm off"):
        measure_readout(paths)


def test_short_record_fails(ideal_records):
    # the runs end just before cycle 100 after select
    records = []
    for record in ideal_records:
        keep = record.time < record.end - 2 / FLO
        records.append(Waveform(record.time[keep], {name: values[keep] for name, values in record.columns.items()},
                                record.source))
    with pytest.raises(MeasureError, match="pair 0's readout needs"):
        measure_readout(records)


def test_command_prints_error_and_pairs(ideal):
    result = subprocess.run([sys.executable, "-m", "measure", "readout", "--flo", str(FLO), "--vdd", str(VDD),
                             *map(str, ideal)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["spacing_error_deg"] + [f"{kind}{pair}_deg" for pair in range(8)
                                             for kind in ("readout", "truth")]


def test_command_needs_eight_runs(ideal):
    result = subprocess.run([sys.executable, "-m", "measure", "readout", "--flo", str(FLO), "--vdd", str(VDD),
                             *map(str, ideal[:7])], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
