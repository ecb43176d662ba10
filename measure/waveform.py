import numpy as np


class RecordError(ValueError):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise RecordError(f"{path}: no header line starting with 'time'")
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"{path}: missing columns {missing}")
    width = len(header)
    if not rows:
        raise RecordError(f"{path}: no data rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise RecordError(f"{path}: line {number} has {len(row)} fields, expected {width}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path}: unparsed number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    table = {"time": time}
    for name in names:
        table[name] = data[:, header.index(name)]
    return table


def crossings(time, signal, threshold, rising=True):
    """Times where signal crosses threshold in one direction, linearly interpolated."""
    above = signal >= threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    return np.interp(when, time, signal)


def average(time, signal, start, stop):
    """Mean of signal over [start, stop] by trapezoidal integration."""
    if not time[0] <= start < stop <= time[-1]:
        raise RecordError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, signal, start)], signal[inside], [value_at(time, signal, stop)]))
    return np.trapezoid(v, t) / (stop - start)
