import math

import pytest

from cases.records import startup_record
from measure.startup import startup_figures
from measure.waveform import MeasureError, read_waveform


def figure(path, origin):
    return dict(startup_figures(read_waveform(path), 1.2, origin))["startup_ns"]


def test_swing_start_is_measured_from_the_origin(tmp_path):
    path = startup_record(tmp_path / "start.txt", start=40e-9)
    assert figure(path, 10e-9) == pytest.approx(30.0, abs=0.3)


def test_slow_input_bias_sets_the_figure(tmp_path):
    # final bias is the mean over the last 10 ns of 0.55 (1 - exp(-t/tau))
    tau = 30e-9
    final = 0.55 * (1 - tau / 10e-9 * (math.exp(-110e-9 / tau) - math.exp(-120e-9 / tau)))
    expected = -tau * math.log(1 - 0.9 * final / 0.55) * 1e9
    assert expected == pytest.approx(63.72, abs=0.02)
    path = startup_record(tmp_path / "bias.txt", start=20e-9, gate_tau=tau)
    assert figure(path, 0.0) == pytest.approx(expected, abs=0.3)


def test_stalled_corrector_node_fails(tmp_path):
    path = startup_record(tmp_path / "stall.txt", start=20e-9, stall=60e-9)
    with pytest.raises(MeasureError, match="c5 stops swinging"):
        figure(path, 0.0)


def test_ring_that_never_starts_fails(tmp_path):
    path = startup_record(tmp_path / "never.txt", start=200e-9)
    with pytest.raises(MeasureError, match="never swings"):
        figure(path, 0.0)
