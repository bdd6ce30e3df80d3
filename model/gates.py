import numpy as np

from .network import ModelError

LO = tuple(f"lo{k}" for k in range(8))
SAMPLES = 2048
PERIODIC_TOLERANCE = 0.05


def fold(time, values, flo, start, stop, samples=SAMPLES):
    """Mean of one signal over whole LO periods from start, on samples points a period.

    Returns the folded period and the largest RMS difference of a single cycle
    from it, as a fraction of the folded swing.
    """
    period = 1 / flo
    cycles = int(np.floor((stop - start) * flo + 1e-6))
    if cycles < 1:
        raise ModelError("the window holds no whole LO cycle")
    if start < time[0] or start + cycles * period > time[-1] * (1 + 1e-12):
        raise ModelError(f"the record spans {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                         f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    grid = start + period * (np.arange(cycles)[:, None] + np.arange(samples)[None, :] / samples)
    each = np.interp(grid.ravel(), time, values).reshape(cycles, samples)
    mean = each.mean(axis=0)
    swing = mean.max() - mean.min()
    if not swing > 0:
        return mean, np.inf
    spread = np.sqrt(np.mean((each - mean) ** 2, axis=1)).max() / swing
    return mean, spread


def gate_waveforms(record, flo, start, stop, samples=SAMPLES):
    """lo0 to lo7 folded onto one LO period, each checked for a clean periodic swing."""
    missing = [name for name in LO if name not in record.columns]
    if missing:
        raise ModelError(f"{record.source}: no gate waveform for {' '.join(missing)}")

    time = np.asarray(record.time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(time)):
        raise ModelError("the record's time axis is not strictly increasing")
    waves, spreads = {}, {}
    for name in LO:
        values = np.asarray(record.columns[name], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise ModelError(f"{name} is not a finite waveform on the record's time axis")
        waves[name], spreads[name] = fold(time, values, flo, start, stop, samples)

    swings = {name: wave.max() - wave.min() for name, wave in waves.items()}
    largest = max(swings.values())
    for name, wave in waves.items():
        if not swings[name] >= 0.5 * largest:
            raise ModelError(f"{name} swings {swings[name]:.3f} V against {largest:.3f} V on another phase")
        if spreads[name] > PERIODIC_TOLERANCE:
            raise ModelError(f"{name} does not repeat at the LO period: a cycle differs from the "
                             f"mean cycle by {100 * spreads[name]:.1f}% of its swing")
        level = (wave.max() + wave.min()) / 2
        above = wave > level
        edges = np.count_nonzero(above != np.roll(above, 1))
        if edges != 2:
            raise ModelError(f"{name} crosses its mid-swing {edges} times a period, not twice")
    return waves


def ideal_gates(vdd, duty=None, delay_deg=None, edge=40e-12, flo=600e6, samples=SAMPLES):
    """Trapezoidal lo0 to lo7 with given duty cycles (percent) and extra delays (degrees).

    Phase k rises at k * 45 degrees plus its delay; edge is the 0 to 100 percent
    rise and fall time.
    """
    duty = np.full(8, 50.0) if duty is None else np.asarray(duty, dtype=float)
    delay_deg = np.zeros(8) if delay_deg is None else np.asarray(delay_deg, dtype=float)
    phase = np.arange(samples) / samples
    ramp = edge * flo
    waves = {}
    for k, name in enumerate(LO):
        rise = (k * 45 + delay_deg[k]) / 360
        fall = rise + duty[k] / 100
        if ramp > 0:
            waves[name] = vdd * _trapezoid(phase, rise, fall, ramp)
        else:
            waves[name] = vdd * (((phase - rise) % 1) < duty[k] / 100).astype(float)
    return waves


def _trapezoid(phase, rise, fall, ramp):
    """Periodic wave whose mid-level crossings are at rise and fall, with straight edges of ramp."""
    knots, levels = [], []
    for shift in (-1, 0, 1):
        knots += [rise + shift - ramp / 2, rise + shift + ramp / 2, fall + shift - ramp / 2, fall + shift + ramp / 2]
        levels += [0, 1, 1, 0]
    order = np.argsort(knots)
    return np.interp(phase, np.array(knots)[order], np.array(levels)[order])
