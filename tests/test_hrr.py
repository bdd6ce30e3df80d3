import math
import subprocess
import sys

import pytest

from cases.records import hrr_record
from conftest import ROOT
from measure import LockError, MeasureError, hrr_figures, read_waveform, tone_amplitude

FLO = 600e6
OFFSET = 10e6
LENGTH = 160e-9
AMPLITUDES = {"fundamental": 10e-3, "third": 0.2e-3, "fifth": 0.05e-3}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hrr")
    return {name: hrr_record(folder / f"{name}.txt", FLO, OFFSET, amplitude, LENGTH, seed=seed)
            for seed, (name, amplitude) in enumerate(AMPLITUDES.items())}


@pytest.fixture(scope="module")
def records(runs):
    return {name: read_waveform(path) for name, path in runs.items()}


def measure_hrr(*records, offset=OFFSET):
    return dict(hrr_figures(*records, FLO, offset))


def test_known_amplitudes_give_exact_rejection(records):
    values = measure_hrr(records["fundamental"], records["third"], records["fifth"])
    assert values["hrr3_db"] == pytest.approx(20 * math.log10(50), abs=0.005)
    assert values["hrr5_db"] == pytest.approx(20 * math.log10(200), abs=0.005)
    assert values["hrr_min_db"] == pytest.approx(values["hrr3_db"])
    assert values["a1_mv"] == pytest.approx(10.0, abs=1e-3)
    assert values["a3_mv"] == pytest.approx(0.2, abs=1e-4)
    assert values["a5_mv"] == pytest.approx(0.05, abs=1e-4)


def test_lower_rejection_is_found_in_either_order(records):
    values = measure_hrr(records["fundamental"], records["fifth"], records["third"])
    assert values["hrr3_db"] == pytest.approx(20 * math.log10(200), abs=0.005)
    assert values["hrr5_db"] == pytest.approx(20 * math.log10(50), abs=0.005)
    assert values["hrr_min_db"] == pytest.approx(values["hrr5_db"])


def test_rejection_sign_follows_the_ratio(records):
    values = measure_hrr(records["third"], records["fundamental"], records["fifth"])
    assert values["hrr3_db"] == pytest.approx(-20 * math.log10(50), abs=0.005)


def test_amplitude_ignores_lo_feedthrough_and_offset_voltage(records):
    record = records["third"]
    stop = record.end
    assert tone_amplitude(record.time, record["bb"], OFFSET, stop - 1 / OFFSET, stop) == pytest.approx(0.2e-3, rel=1e-4)
    # half a period of the offset is not a clean window, and reads visibly wrong
    half = tone_amplitude(record.time, record["bb"], OFFSET, stop - 0.5 / OFFSET, stop)
    assert abs(half - 0.2e-3) > 0.5e-3


def test_window_longer_than_record_fails(tmp_path, records):
    short = read_waveform(hrr_record(tmp_path / "short.txt", FLO, OFFSET, 10e-3, 120e-9))
    with pytest.raises(MeasureError, match="32 LO cycles of lock test and one offset period"):
        measure_hrr(short, records["third"], records["fifth"])


def test_window_without_whole_lo_cycles_fails(records):
    with pytest.raises(MeasureError, match="not a whole number"):
        measure_hrr(records["fundamental"], records["third"], records["fifth"], offset=7e6)


def test_unlocked_lo_before_window_fails(tmp_path, records):
    path = hrr_record(tmp_path / "unlocked.txt", FLO, OFFSET, 0.2e-3, LENGTH, frequency=FLO * 1.003)
    with pytest.raises(LockError, match="ppm off"):
        hrr_figures(records["fundamental"], read_waveform(path), records["fifth"], FLO, OFFSET)


def test_command_prints_rejection(runs):
    result = subprocess.run([sys.executable, "-m", "measure", "hrr", "--flo", str(FLO), "--offset", str(OFFSET),
                             str(runs["fundamental"]), str(runs["third"]), str(runs["fifth"])],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["hrr3_db", "hrr5_db", "hrr_min_db", "a1_mv", "a3_mv", "a5_mv"]


def test_bench_offset_keeps_whole_lo_cycles(monkeypatch):
    monkeypatch.syspath_prepend(str(ROOT / "benches"))
    import hrr as bench

    assert bench.baseband_offset(600e6) == pytest.approx(10e6)
    offset = bench.baseband_offset(862e6)
    assert 862e6 / offset == pytest.approx(86)
    assert offset == pytest.approx(10e6, rel=0.005)
