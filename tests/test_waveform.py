from pathlib import Path

import numpy as np
import pytest

from cases.records import lo_record, write_record
from measure import MeasureError, lo_figures, read_waveform

FLO = 862e6
VDD = 1.2


def small(path, text):
    path.write_text(text)
    return path


def test_reads_wrdata_columns(tmp_path):
    path = small(tmp_path / "a.txt",
                 " time             v(bb_p)          isup           \n"
                 " 0.000000000e+00  6.000000000e-01 -1.200000000e-03 \n"
                 " 5.000000000e-12  6.100000000e-01 -1.100000000e-03 \n")
    record = read_waveform(path, ["bb_p", "isup"])
    assert list(record.columns) == ["bb_p", "isup"]
    assert record.time[1] == pytest.approx(5e-12)
    assert record["bb_p"][1] == pytest.approx(0.61)
    assert record["isup"][0] == pytest.approx(-1.2e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_waveform(tmp_path / "absent.txt")


def test_message_names_a_project_path_relative_to_the_project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    absent = Path(__file__).resolve().parents[1] / "build" / "absent" / "lo.txt"
    with pytest.raises(MeasureError) as error:
        read_waveform(absent)
    assert str(error.value).startswith("build/absent/lo.txt: cannot read")


def test_missing_vector_fails(tmp_path):
    path = lo_record(tmp_path / "lo.txt", FLO, 30, drop=["q5"])
    with pytest.raises(MeasureError, match="q5"):
        lo_figures(read_waveform(path), FLO, VDD)


def test_truncated_row_fails(tmp_path):
    path = lo_record(tmp_path / "lo.txt", FLO, 30)
    text = path.read_text()
    small(path, text[: len(text) * 2 // 3].rsplit("  ", 3)[0] + "\n")
    with pytest.raises(MeasureError, match="columns"):
        read_waveform(path)


def test_record_shorter_than_lock_window_fails(tmp_path):
    path = lo_record(tmp_path / "lo.txt", FLO, 30, inject=2e-9)
    text = path.read_text().splitlines()
    small(path, "\n".join(text[: len(text) // 2]) + "\n")
    record = read_waveform(path)
    assert (record.end - record.start) * FLO < 32
    with pytest.raises(MeasureError, match="lock test needs"):
        lo_figures(record, FLO, VDD)


@pytest.mark.parametrize("row, reason", [
    (" 1.000000000e-11  6.2e-01 x \n", "could not convert"),
    (" 1.000000000e-11  nan  1.0 \n", "not finite"),
    (" 1.000000000e-11  inf  1.0 \n", "not finite"),
    (" 4.000000000e-12  1.0  1.0 \n", "time goes back"),
    (" 1.000000000e-11  1.0 \n", "columns"),
])
def test_garbled_row_fails(tmp_path, row, reason):
    path = small(tmp_path / "a.txt",
                 " time  a  b\n 0.0  0.0  0.0\n 5.000000000e-12  0.1  0.2\n" + row)
    with pytest.raises(MeasureError, match=reason):
        read_waveform(path)


def test_repeated_time_keeps_last_row(tmp_path):
    # ngspice prints steps shorter than its ten digits resolve as a repeated time
    path = small(tmp_path / "a.txt",
                 " time  a\n"
                 " 0.000000000e+00  0.0\n"
                 " 1.000288560e-07  0.5\n"
                 " 1.000288560e-07  0.6\n"
                 " 1.000288561e-07  0.7\n")
    record = read_waveform(path)
    assert record.time.tolist() == [0.0, 1.000288560e-07, 1.000288561e-07]
    assert record["a"].tolist() == [0.0, 0.6, 0.7]


def test_only_repeated_times_fail(tmp_path):
    with pytest.raises(MeasureError, match="fewer than two distinct times"):
        read_waveform(small(tmp_path / "a.txt", " time  a\n 1.0e-9  0.0\n 1.0e-9  0.1\n"))


@pytest.mark.parametrize("text, reason", [
    ("", "starting with time"),
    (" a  b\n 0.0  1.0\n 1.0  2.0\n", "starting with time"),
    (" time  a  a\n 0.0  1.0  1.0\n 1.0  2.0  2.0\n", "repeated"),
    (" time  a\n 0.0  1.0\n", "fewer than two rows"),
    (" time  a  b\n 0.0  1.0\n 1.0  2.0\n", "2 values for 3 names"),
])
def test_malformed_file_fails(tmp_path, text, reason):
    with pytest.raises(MeasureError, match=reason):
        read_waveform(small(tmp_path / "a.txt", text))


def test_voltage_labels_are_read_as_net_names(tmp_path):
    labels = {f"lo{k}": f"v(lo{k})" for k in range(8)}
    path = lo_record(tmp_path / "lo.txt", FLO, 40, labels=labels)
    assert "v(lo3)" in path.read_text().splitlines()[0]
    figures = dict(lo_figures(read_waveform(path), FLO, VDD)[:1])
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=0.02)


def test_single_writer_row_format(tmp_path):
    path = write_record(tmp_path / "a.txt", np.array([0.0, 1e-12]), {"a": np.array([0.6, -1.2e-3])})
    lines = path.read_text().splitlines()
    assert lines[0].split() == ["time", "a"]
    assert lines[2].split() == ["1.000000000e-12", "-1.200000000e-03"]
