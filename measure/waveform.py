import io
import warnings
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A record that cannot give the figure asked of it."""


class LockError(MeasureError):
    """The LO outputs are not locked to the LO source."""


def column_name(label):
    if label.lower().startswith("v(") and label.endswith(")"):
        return label[2:-1]
    return label


class Waveform:
    """Columns of one transient record on a common, strictly increasing time axis."""

    def __init__(self, time, columns, source="record"):
        self.time = time
        self.columns = columns
        self.source = source

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"{self.source}: no column {name}")
        return self.columns[name]

    @property
    def start(self):
        return self.time[0]

    @property
    def end(self):
        return self.time[-1]

    def require(self, names):
        missing = [name for name in names if name not in self.columns]
        if missing:
            raise MeasureError(f"{self.source}: missing column {' '.join(missing)}")

    def covers(self, start, stop, purpose):
        if start < self.start or stop > self.end:
            raise MeasureError(
                f"{self.source}: record spans {self.start * 1e9:.3f} to {self.end * 1e9:.3f} ns, "
                f"{purpose} needs {start * 1e9:.3f} to {stop * 1e9:.3f} ns")


PROJECT = Path(__file__).resolve().parents[1]


def shown(path):
    """The path as messages print it, relative to the project or the working folder where it lies below one."""
    for base in (PROJECT, Path.cwd().resolve()):
        try:
            return Path(path).resolve().relative_to(base)
        except ValueError:
            continue
    return Path(path)


def read_waveform(path, names=()):
    """Read ngspice wrdata text (a header of names, then rows of numbers, time first)."""
    source = shown(path)
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{source}: cannot read ({error})") from None

    header, _, body = text.partition("\n")
    labels = [column_name(label) for label in header.split()]
    if not labels or labels[0] != "time":
        raise MeasureError(f"{source}: first line must name the columns, starting with time")
    if len(set(labels)) != len(labels):
        raise MeasureError(f"{source}: repeated column name in the header")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(io.StringIO(body), ndmin=2, comments=None)
    except ValueError as error:
        raise MeasureError(f"{source}: {str(error).split(';')[0]}") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{source}: fewer than two rows of data")
    if data.shape[1] != len(labels):
        raise MeasureError(f"{source}: rows have {data.shape[1]} values for {len(labels)} names")

    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{source}: {labels[column]} is not finite in data row {row + 1}")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 2
        raise MeasureError(f"{source}: time goes back at data row {row}")

    # ngspice prints time to ten digits, so its shortest steps after a breakpoint
    # can print as a repeated time; the last row of each repeat is kept
    data = data[np.append(steps > 0, True)]
    if data.shape[0] < 2:
        raise MeasureError(f"{source}: fewer than two distinct times")

    record = Waveform(data[:, 0], dict(zip(labels[1:], data[:, 1:].T)), source=str(source))
    record.require(names)
    return record


def window(time, values, start, stop):
    """Samples in [start, stop], with the ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return t, v


def time_mean(record, name, start, stop):
    """Time-weighted mean of a column over [start, stop], piecewise linear between samples."""
    if stop <= start:
        raise MeasureError(f"{record.source}: empty averaging window")
    record.covers(start, stop, f"the mean of {name}")
    t, v = window(record.time, record[name], start, stop)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))
