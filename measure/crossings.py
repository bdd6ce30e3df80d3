import numpy as np

from .waveform import LockError, MeasureError

EDGES = ("rising", "falling")
LOCK_CYCLES = 32
PERIOD_TOLERANCE = 1e-4
DRIFT_LIMIT_DEG = 0.1


def crossings(time, values, level, edge="rising"):
    """Times at which values cross level, interpolated linearly between samples.

    A sample exactly at the level counts as below it, so a source that sits at 0 V
    before it starts gives its first rising crossing at the start.
    """
    above = values > level
    if edge == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "falling":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"unknown edge {edge}")
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def between(times, start, stop):
    return times[(times >= start) & (times < stop)]


def edge_times(record, name, level, edge, start=None, stop=None):
    times = crossings(record.time, record[name], level, edge)
    if start is not None:
        times = between(times, start, stop)
    return times


def first_rising(record, name, level):
    times = edge_times(record, name, level, "rising")
    if times.size == 0:
        raise MeasureError(f"{record.source}: {name} never rises through {level:g} V")
    return times[0]


def mean_period(times):
    return (times[-1] - times[0]) / (times.size - 1)


def drift_deg(follower, reference, flo):
    """Drift of follower crossings against reference crossings, from a straight-line fit."""
    latest = np.searchsorted(reference, follower, side="right") - 1
    usable = latest >= 0
    follower, latest = follower[usable], latest[usable]
    if follower.size < 2:
        return np.inf
    lag = np.unwrap((follower - reference[latest]) * flo, period=1.0)
    cycles = follower * flo
    slope = np.polyfit(cycles - cycles[0], lag, 1)[0]
    return abs(slope) * (cycles[-1] - cycles[0]) * 360


def check_lock(record, names, flo, start, stop, level, source=None, source_level=0.0):
    """Raise LockError unless every output runs at flo over [start, stop].

    With source given, the first output's rising crossings must also hold their
    place against the source's rising crossings.
    """
    record.covers(start, stop, "the lock test")
    span = f"{start * 1e9:.2f} to {stop * 1e9:.2f} ns"
    for name in names:
        for edge in EDGES:
            times = edge_times(record, name, level, edge, start, stop)
            if times.size < 2:
                raise LockError(f"{record.source}: {name} has no {edge} edges at {level:g} V from {span}")
            error = mean_period(times) * flo - 1
            if abs(error) >= PERIOD_TOLERANCE:
                raise LockError(
                    f"{record.source}: {name} {edge} mean period is {error * 1e6:+.0f} ppm off 1/flo "
                    f"from {span}, the limit is {PERIOD_TOLERANCE * 1e6:.0f} ppm")

    if source is None:
        return
    reference = edge_times(record, source, source_level, "rising")
    if reference.size == 0 or reference[0] > start + 1 / flo:
        raise LockError(f"{record.source}: {source} does not run through the lock window from {span}")
    follower = edge_times(record, names[0], level, "rising", start, stop)
    drift = drift_deg(follower, reference, flo)
    if drift >= DRIFT_LIMIT_DEG:
        raise LockError(
            f"{record.source}: {names[0]} drifts {drift:.3f} deg against {source} from {span}, "
            f"the limit is {DRIFT_LIMIT_DEG} deg")
