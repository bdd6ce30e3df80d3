import numpy as np

LO = [f"lo{k}" for k in range(8)]
Q = [f"q{k}" for k in range(8)]
SMALLEST_STEP = 2e-12
LARGEST_STEP = 5e-12
RISE = 24e-12
FALL = 36e-12
SOURCE_PEAK = 0.632
SELECT_EDGE = 100e-12


def time_grid(stop, seed, marks=()):
    """Sample times from 0 to stop with random steps of 2 to 5 ps, holding the marks."""
    rng = np.random.default_rng(seed)
    count = int(stop / SMALLEST_STEP) + 10
    steps = rng.uniform(SMALLEST_STEP, LARGEST_STEP, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.union1d(np.append(time, stop), [mark for mark in marks if 0 < mark < stop])


def edges(flo, start, stop, place, duty=0.5, lag=None, frequency=None):
    """Rising and falling mid-swing times of one output.

    Cycle n rises at start + (n + place)/frequency plus lag(n) degrees, and stays
    high for duty of a cycle. lag takes an array of cycle numbers.
    """
    frequency = frequency or flo
    cycles = np.arange(-int(start * frequency) - 2, int((stop - start) * frequency) + 3)
    extra = np.zeros(cycles.size) if lag is None else np.broadcast_to(lag(cycles), cycles.shape)
    rises = start + (cycles + place + extra / 360) / frequency
    return rises, rises + duty / frequency


def trapezoid(time, rises, falls, vdd):
    """A wave with straight edges of RISE and FALL whose vdd/2 crossings are exactly the given times."""
    knots = np.concatenate([rises - RISE / 2, rises + RISE / 2, falls - FALL / 2, falls + FALL / 2])
    levels = np.concatenate([np.zeros(rises.size), np.full(rises.size, vdd),
                             np.full(falls.size, vdd), np.zeros(falls.size)])
    order = np.argsort(knots)
    return np.interp(time, knots[order], levels[order])


def source(time, flo, start):
    """Open-circuit differential LO source, at rest until start."""
    return np.where(time >= start, SOURCE_PEAK * np.sin(2 * np.pi * flo * (time - start)), 0.0)


def ring(time, flo, start, vdd, place=0.1, lag=None, duty=None, common=None, frequency=None, names=LO):
    """Eight outputs k/8 of a cycle apart.

    lag maps an output to its extra lag in degrees, a number or a function of the
    cycle number; common is a lag function for every output; duty maps an output
    to its duty cycle in percent.
    """
    lag, duty = lag or {}, duty or {}
    waves = {}
    for k, name in enumerate(names):
        own = lag.get(name, 0.0)
        own_lag = own if callable(own) else (lambda cycles, value=own: np.full(cycles.shape, value))

        def total(cycles, own_lag=own_lag):
            return own_lag(cycles) + (common(cycles) if common else 0.0)

        rises, falls = edges(flo, start, time[-1], place + k / 8, duty.get(name, 50.0) / 100, total, frequency)
        waves[name] = trapezoid(time, rises, falls, vdd)
    return waves


def row_text(columns):
    """Rows of numbers as ngspice's wrdata prints them with numdgt=9."""
    data = np.column_stack(columns)
    row = "  ".join(["%.9e"] * data.shape[1])
    return [row % tuple(values) for values in data.tolist()]


def write_rows(path, names, *parts):
    """Write a header of names, then rows joined from parts that hold the same rows."""
    header = " " + "  ".join(f"{name:<15}" for name in names)
    rows = (" " + "  ".join(pieces) for pieces in zip(*parts))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def write_record(path, time, columns, labels=None):
    """Write time and columns in ngspice wrdata text. labels renames columns in the header."""
    labels = labels or {}
    names = ["time"] + [labels.get(name, name) for name in columns]
    return write_rows(path, names, row_text([time, *columns.values()]))


def lo_record(path, flo, cycles, vdd=1.2, inject=2e-9, seed=1, current=4.5e-3, lag=None, q_lag=None,
              duty=None, common=None, frequency=None, swap=(), drop=(), labels=None):
    """A whole-circuit LO run: lo0..lo7, q0..q7, lo_src and isup, cycles LO cycles after injection.

    isup is current plus a ripple at twice flo that averages to zero over whole cycles.
    swap exchanges two columns, drop leaves columns out.
    """
    stop = inject + cycles / flo
    time = time_grid(stop, seed, [inject])
    columns = ring(time, flo, inject, vdd, lag=lag, duty=duty, common=common, frequency=frequency)
    columns.update(ring(time, flo, inject, vdd, lag=q_lag, duty=duty, common=common, frequency=frequency,
                        names=Q))
    for first, second in swap:
        columns[first], columns[second] = columns[second], columns[first]
    columns["lo_src"] = source(time, flo, inject)
    columns["isup"] = current + 0.4 * current * np.sin(4 * np.pi * flo * (time - inject))
    for name in drop:
        del columns[name]
    return write_record(path, time, columns, labels)


def hrr_record(path, flo, offset, amplitude, length, inject=2e-9, vdd=1.2, seed=2, phase=0.7, frequency=None):
    """A tone run: bb holds amplitude at the offset, LO feedthrough and a small offset voltage."""
    stop = inject + length
    time = time_grid(stop, seed, [inject])
    columns = {"bb": amplitude * np.cos(2 * np.pi * offset * time + phase)
               + 0.02 * np.cos(2 * np.pi * 2 * flo * time) + 0.004 * np.cos(2 * np.pi * 4 * flo * time + 1.0)
               + 1.5e-3}
    columns.update(ring(time, flo, inject, vdd, frequency=frequency))
    columns["lo_src"] = source(time, flo, inject)
    return write_record(path, time, columns)


def readout_records(folder, flo, voltages, lag=None, duty=None, vdd=1.2, select=2e-9, cycles=85, tau=None,
                    ripple=5e-3, frequency=None):
    """Eight pair runs, each cycles LO cycles after sel rises at select.

    Pair k's mon_out settles to voltages[k] with the time constant tau[k] in seconds
    (5 ns if absent). The ripple at twice flo averages to zero over whole cycles.
    The runs share their LO outputs, which are formatted once.
    """
    tau = tau or {}
    stop = select + cycles / flo
    time = time_grid(stop, 3, [select])
    lo = ring(time, flo, 0.0, vdd, lag=lag, duty=duty, frequency=frequency)
    shared = row_text([time, *lo.values()])
    since = np.clip(time - select, 0.0, None)
    select_wave = np.interp(time, [select - SELECT_EDGE / 2, select + SELECT_EDGE / 2], [0.0, vdd])
    paths = []
    for pair, voltage in enumerate(voltages):
        settling = 1 - np.exp(-since / tau.get(pair, 5e-9))
        mon_out = voltage * settling + ripple * settling * np.sin(4 * np.pi * flo * since)
        own = row_text([mon_out, select_wave])
        path = folder / f"pair{pair}.txt"
        paths.append(write_rows(path, ["time", *lo, "mon_out", "sel"], shared, own))
    return paths


def ideal_voltages(spacings, vdd=1.2, gain=0.3):
    """Mean XOR voltage of each pair through a divider of gain."""
    return [gain * vdd * spacing / 180 for spacing in spacings]


def startup_record(path, start, vdd=1.2, period=4e-9, stop=120e-9, gate_tau=3e-9, stall=None, seed=5):
    """Ring and corrector nodes that begin to swing at start, input buffer gates settling with gate_tau.

    stall stops one corrector node (c5) swinging from that time on.
    """
    time = time_grid(stop, seed)
    columns = {}
    for k, name in enumerate([f"r{k}" for k in range(8)] + [f"c{k}" for k in range(8)]):
        phase = 2 * np.pi * (time - start) / period - k * np.pi / 4
        wave = vdd / 2 + vdd / 2 * np.sign(np.sin(phase)) * np.minimum(1, np.abs(np.sin(phase)) * 4)
        wave = np.where(time < start, vdd / 2 + 0.05 * vdd * np.sin(phase), wave)
        if stall is not None and name == "c5":
            wave = np.where(time >= stall, vdd, wave)
        columns[name] = wave
    for name in ("gate_p", "gate_n"):
        columns[name] = 0.55 * (1 - np.exp(-time / gate_tau))
    return write_record(path, time, columns)
