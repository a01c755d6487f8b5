"""Waveform files from ngspice"""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def bare_name(header):
    name = header.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


class Waves:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = names
        self.data = data
        self.columns = {name: number for number, name in enumerate(names)}

    @property
    def time(self):
        return self["time"]

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"{self.path.name} has no column {name} (it has {' '.join(self.names)})")
        return self.data[:, self.columns[name]]


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read(path, required=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path} is empty or has no header line")

    # header
    headers = lines[0].split()
    if is_number(headers[0]):
        raise MeasureError(f"{path} begins with numbers, not column names, so the deck needs set wr_vecnames")
    names = [bare_name(header) for header in headers]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path.name} has the column {' '.join(repeated)} more than once")
    missing = [name for name in ("time", *required) if name not in names]
    if missing:
        raise MeasureError(f"{path.name} has no column {' '.join(missing)} (it has {' '.join(names)})")

    # rows
    width = len(names)
    numbers = []
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path.name} line {number} has {len(fields)} values, not {width}")
        rows.append(fields)
        numbers.append(number)
    if len(rows) < 2:
        raise MeasureError(f"{path.name} holds {len(rows)} rows of data, too few to measure")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, fields in zip(numbers, rows):
            for header, field in zip(headers, fields):
                if not is_number(field):
                    raise MeasureError(f"{path.name} line {number} holds {field!r} in column {header}, not a number") from None
        raise

    # finite values, time in order
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        raise MeasureError(f"{path.name} line {numbers[row]} holds {data[row, column]} in column {headers[column]}")
    time = data[:, names.index("time")]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if len(backwards):
        raise MeasureError(f"{path.name} line {numbers[backwards[0] + 1]}: time runs backwards, so the file holds more than one analysis")
    return Waves(path, names, data)


def crossings(time, signal, direction, level=0.0, hysteresis=0.0):
    """Times at which signal crosses level, linearly interpolated"""
    above = signal >= level
    if direction > 0:
        candidates = np.flatnonzero(~above[:-1] & above[1:])
    else:
        candidates = np.flatnonzero(above[:-1] & ~above[1:])

    # Take one crossing for each passage from one side of the hysteresis band to the other, so that a small
    # kick near the threshold (latch kickback on a tap) does not count as an extra edge.
    if hysteresis > 0 and len(candidates):
        state = np.where(signal > level + hysteresis, 1, np.where(signal < level - hysteresis, -1, 0))
        marked = np.flatnonzero(state)
        side = state[marked] * (1 if direction > 0 else -1)
        arrivals = marked[1:][(side[:-1] < 0) & (side[1:] > 0)]
        candidates = candidates[np.searchsorted(candidates, arrivals) - 1]

    fraction = (level - signal[candidates]) / (signal[candidates + 1] - signal[candidates])
    return time[candidates] + fraction * (time[candidates + 1] - time[candidates])


def logic(signal, supply):
    return signal > supply / 2


def logic_at(time, signal, supply, times):
    return logic(np.interp(times, time, signal), supply)
