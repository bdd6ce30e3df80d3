import numpy as np

from .crossings import check_lock
from .phase import pair_spacing, worst
from .waveform import MeasureError, time_mean

LO = [f"lo{k}" for k in range(8)]
WINDOW_CYCLES = 10
AVERAGER_TOLERANCE = 0.002


def pair_reading(record, pair, flo, vdd):
    """Monitor voltage and true pulse-centre spacing of pair k over the record's last 10 LO cycles.

    The mean of mon_out over the 10 cycles before must agree within the averager
    tolerance, sel must be high through both windows and every LO output locked.
    """
    first, second = LO[pair], LO[(pair + 1) % len(LO)]
    record.require(["mon_out", "sel"] + LO)
    period = 1 / flo
    level = vdd / 2
    stop = record.end
    start = stop - WINDOW_CYCLES * period
    early = start - WINDOW_CYCLES * period
    record.covers(early, stop, f"pair {pair}'s readout")

    inside = (record.time >= early) & (record.time <= stop)
    if not np.all(record["sel"][inside] > level):
        raise MeasureError(f"{record.source}: sel is not high through the last {2 * WINDOW_CYCLES} LO cycles")
    check_lock(record, LO, flo, early, stop, level)
    truth = pair_spacing(record, first, second, flo, start, stop, level)

    before = time_mean(record, "mon_out", early, start)
    late = time_mean(record, "mon_out", start, stop)
    if not abs(before - late) <= AVERAGER_TOLERANCE * abs(late):
        raise MeasureError(
            f"{record.source}: mon_out has not settled, its mean moves from {before * 1e3:.4f} mV "
            f"to {late * 1e3:.4f} mV over the last two {WINDOW_CYCLES}-cycle windows")
    return late, truth


def readout_figures(records, flo, vdd):
    """Spacings read from the monitor voltage of each pair against their pulse-centre truth."""
    if len(records) != len(LO):
        raise MeasureError(f"readout needs {len(LO)} pair runs, got {len(records)}")
    readings = [pair_reading(record, pair, flo, vdd) for pair, record in enumerate(records)]
    voltages = np.array([voltage for voltage, _ in readings])
    truths = np.array([truth for _, truth in readings])
    if not voltages.sum() > 0:
        raise MeasureError("the monitor voltages of the eight pairs do not sum to a positive value")

    readouts = 360 * voltages / voltages.sum()
    _, error = worst(readouts - truths)
    figures = [("spacing_error_deg", abs(error))]
    for pair in range(len(LO)):
        figures += [(f"readout{pair}_deg", readouts[pair]), (f"truth{pair}_deg", truths[pair])]
    return figures
