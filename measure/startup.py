import numpy as np

from .crossings import crossings
from .waveform import MeasureError

RING = [f"r{k}" for k in range(8)]
CORRECTOR = [f"c{k}" for k in range(8)]
GATES = ["gate_p", "gate_n"]
SWING = 0.8
BIAS_TOLERANCE = 0.1
FINAL_WINDOW = 10e-9


def swinging_since(record, name, vdd):
    """Start of the run of full excursions that lasts to the record's end.

    A full excursion goes from below 0.1 vdd to above 0.9 vdd or back. The run
    must reach into the last two of its own mean periods, else the node stopped.
    """
    low = (1 - SWING) / 2 * vdd
    high = vdd - low
    time, values = record.time, record[name]
    events = sorted([(t, "up") for t in crossings(time, values, high, "rising")]
                    + [(t, "down") for t in crossings(time, values, low, "falling")])
    full = [events[0]] if events else []
    for event in events[1:]:
        if event[1] != full[-1][1]:
            full.append(event)
    if len(full) < 3:
        raise MeasureError(f"{record.source}: {name} never swings over {SWING:.0%} of vdd")
    gaps = np.diff([t for t, _ in full])
    if record.end - full[-1][0] > 2 * 2 * gaps.mean():
        raise MeasureError(f"{record.source}: {name} stops swinging before the record ends")
    return full[0][0]


def biased_since(record, name):
    """Last time the node lies outside 10% of its final bias."""
    time, values = record.time, record[name]
    final = values[time >= record.end - FINAL_WINDOW].mean()
    outside = np.nonzero(np.abs(values - final) > BIAS_TOLERANCE * abs(final))[0]
    if len(outside) and outside[-1] == len(values) - 1:
        raise MeasureError(f"{record.source}: {name} has not settled by the record's end")
    return time[outside[-1] + 1] if len(outside) else time[0]


def startup_figures(record, vdd, origin):
    """Time from origin until ring and corrector swing and the input buffers are biased."""
    record.require(RING + CORRECTOR + GATES)
    ready = [swinging_since(record, name, vdd) for name in RING + CORRECTOR]
    ready += [biased_since(record, name) for name in GATES]
    return [("startup_ns", max(0.0, (max(ready) - origin) * 1e9))]
