import numpy as np

from .crossings import EDGES, edge_times
from .waveform import MeasureError

SETTLE_TOLERANCE_DEG = 0.5


def mean_phase(times, flo, reference=0.0):
    """Mean place of crossings in the LO cycle counted from reference, in cycles.

    Every crossing is unwrapped to within half a cycle of the first, so the mean
    may fall slightly outside [0, 1).
    """
    if times.size == 0:
        raise MeasureError("no crossings to take a phase from")
    place = (times - reference) * flo
    place = place - np.floor(place)
    place = place - np.round(place - place[0])
    return float(np.mean(place))


def wrap_spacing(cycles, nominal=45.0):
    """A spacing in cycles as degrees, wrapped to within 180 degrees of nominal."""
    deviation = cycles * 360 - nominal
    deviation = deviation - 360 * np.round(deviation / 360)
    return nominal + deviation


def edge_phases(record, name, flo, start, stop, level, reference=0.0):
    phases = {}
    for edge in EDGES:
        times = edge_times(record, name, level, edge, start, stop)
        if times.size == 0:
            raise MeasureError(f"{record.source}: {name} has no {edge} edges in the window")
        phases[edge] = mean_phase(times, flo, reference)
    return phases


def pair_spacing(record, first, second, flo, start, stop, level, nominal=45.0):
    """Pulse-centre spacing from first to second, in degrees, over [start, stop].

    It is the mean of the rising-crossing and falling-crossing spacings.
    """
    lead = edge_phases(record, first, flo, start, stop, level)
    lag = edge_phases(record, second, flo, start, stop, level)
    return sum(wrap_spacing(lag[edge] - lead[edge], nominal) for edge in EDGES) / 2


def ring_spacings(record, names, flo, start, stop, level):
    """Pulse-centre spacing of each output to the next, the last wrapping to the first."""
    nominal = 360 / len(names)
    return [pair_spacing(record, names[k], names[(k + 1) % len(names)], flo, start, stop, level, nominal)
            for k in range(len(names))]


def duty_pct(record, name, flo, start, stop, level):
    """High time over period, from the mean rising and falling places in the window."""
    phases = edge_phases(record, name, flo, start, stop, level)
    high = phases["falling"] - phases["rising"]
    return 100 * (high - np.floor(high))


def worst(deviations):
    """Index and signed value of the deviation of largest magnitude."""
    index = int(np.argmax(np.abs(deviations)))
    return index, float(deviations[index])


def cycle_places(times, flo, reference, final, cycles):
    """Place of one crossing in each LO cycle after reference, NaN where there is none or several.

    Cycle n holds the crossing nearest n + final cycles after reference, where final
    is the output's settled place, so a settled output never sits on a cycle boundary.
    """
    place = (times - reference) * flo
    slot = np.round(place - final).astype(int)
    inside = (slot >= 0) & (slot < cycles)
    slot, place = slot[inside], place[inside]
    places = np.full(cycles, np.nan)
    places[slot] = place - slot
    places[np.bincount(slot, minlength=cycles) != 1] = np.nan
    return places


def cycle_phase_errors(record, rings, flo, reference, final_start, final_stop, level):
    """Per-cycle phase error from reference to the last whole cycle.

    rings holds lists of outputs in phase order. Each output's falling edge is
    taken in the cycle of the rising edge before it, and each spacing pairs a
    pulse with the next output's pulse that follows it, so a cycle's spacings
    are those of one pass round the ring. The error of a cycle is the worst
    |pulse-centre spacing - nominal|, infinite where an output has no single
    crossing in it.
    """
    cycles = int(np.floor((record.end - reference) * flo)) - 3
    if cycles < 1:
        raise MeasureError(f"{record.source}: no whole LO cycle after the LO source starts")

    places = {}
    for name in {name for ring in rings for name in ring}:
        final = {edge: mean_phase(edge_times(record, name, level, edge, final_start, final_stop), flo, reference)
                 for edge in EDGES}
        final["rising"] -= np.floor(final["rising"])
        high = final["falling"] - final["rising"]
        final["falling"] = final["rising"] + high - np.floor(high)
        places[name] = {edge: (final[edge], cycle_places(edge_times(record, name, level, edge), flo, reference,
                                                         final[edge], cycles + 1))
                        for edge in EDGES}

    errors = np.zeros(cycles)
    for ring in rings:
        nominal = 1 / len(ring)
        for k, lead in enumerate(ring):
            lag = ring[(k + 1) % len(ring)]
            shift = int(np.round(places[lead]["rising"][0] + nominal - places[lag]["rising"][0]))
            index = np.arange(cycles) + shift
            usable = (index >= 0) & (index <= cycles)
            spacing = np.zeros(cycles)
            for edge in EDGES:
                later = np.full(cycles, np.nan)
                later[usable] = places[lag][edge][1][index[usable]]
                spacing += 360 * (later + shift - places[lead][edge][1][:cycles]) / 2
            deviation = np.abs(spacing - 360 * nominal)
            errors = np.maximum(errors, np.where(np.isnan(deviation), np.inf, deviation))
    return errors


def settle_cycle(errors, tolerance=SETTLE_TOLERANCE_DEG):
    """First cycle from which every per-cycle error stays within tolerance of the last one."""
    outside = np.flatnonzero(~(np.abs(errors - errors[-1]) <= tolerance))
    return int(outside[-1]) + 1 if outside.size else 0
