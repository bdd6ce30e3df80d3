import math

import numpy as np

from .crossings import LOCK_CYCLES, check_lock, first_rising
from .phase import cycle_phase_errors, duty_pct, ring_spacings, settle_cycle, worst
from .spectrum import tone_amplitude
from .waveform import MeasureError, time_mean

LO = [f"lo{k}" for k in range(8)]
Q = [f"q{k}" for k in range(8)]
SOURCE = "lo_src"
MEASURED_CYCLES = 16
SETTLE_MARGIN_CYCLES = 10


def lo_figures(record, flo, vdd):
    """Phase error, duty cycles, settling and power of a whole-circuit LO run."""
    record.require(LO + Q + [SOURCE, "isup"])
    period = 1 / flo
    level = vdd / 2
    end = record.end
    start = end - MEASURED_CYCLES * period
    check_lock(record, LO + Q, flo, end - LOCK_CYCLES * period, end, level, source=SOURCE)

    spacings = (ring_spacings(record, LO, flo, start, end, level)
                + ring_spacings(record, Q, flo, start, end, level))
    _, phase_error = worst(np.array(spacings) - 45)
    duty = [duty_pct(record, name, flo, start, end, level) for name in LO + Q]

    injection = first_rising(record, SOURCE, 0.0)
    errors = cycle_phase_errors(record, [LO, Q], flo, injection, start, end, level)
    settle = settle_cycle(errors)
    whole = int(math.floor((end - injection) * flo))
    needed = settle + MEASURED_CYCLES + SETTLE_MARGIN_CYCLES
    if needed > whole:
        raise MeasureError(
            f"{record.source}: phase error settles at cycle {settle}, so the record needs "
            f"{needed} whole LO cycles after injection with the measured cycles and margin, "
            f"and holds {whole}")

    power = vdd * time_mean(record, "isup", start, end) * 1e3
    return ([("phase_error_deg", abs(phase_error))]
            + [("duty_pct", value) for value in duty]
            + [("settle_cycles", settle), ("power_mw", power)])


def whole_cycles(flo, length):
    cycles = flo * length
    if abs(cycles - round(cycles)) > 1e-6 * cycles:
        raise MeasureError(f"the DFT window holds {cycles:.4f} LO cycles, not a whole number")


def offset_amplitude(record, flo, offset):
    """Amplitude of bb at the offset over its last offset period, after a lock test before it."""
    record.require(["bb", SOURCE] + LO)
    length = 1 / offset
    stop = record.end
    start = stop - length
    lock_start = start - LOCK_CYCLES / flo
    record.covers(lock_start, stop, f"{LOCK_CYCLES} LO cycles of lock test and one offset period")

    # the command has no supply value, so the outputs' own mid-swing is the level
    swing = np.concatenate([record[name][(record.time >= lock_start) & (record.time <= start)] for name in LO])
    level = (swing.max() + swing.min()) / 2
    check_lock(record, LO, flo, lock_start, start, level, source=SOURCE)
    return tone_amplitude(record.time, record["bb"], offset, start, stop)


def hrr_figures(fundamental, third, fifth, flo, offset):
    """HRR3 and HRR5 from three tone runs with the same offset."""
    whole_cycles(flo, 1 / offset)
    amplitudes = [offset_amplitude(record, flo, offset) for record in (fundamental, third, fifth)]
    if min(amplitudes) <= 0:
        raise MeasureError("a tone run has no response at the offset")
    a1, a3, a5 = amplitudes
    hrr3 = 20 * math.log10(a1 / a3)
    hrr5 = 20 * math.log10(a1 / a5)
    return [("hrr3_db", hrr3), ("hrr5_db", hrr5), ("hrr_min_db", min(hrr3, hrr5)),
            ("a1_mv", a1 * 1e3), ("a3_mv", a3 * 1e3), ("a5_mv", a5 * 1e3)]
