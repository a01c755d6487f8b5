"""Synthetic waveforms for the measurement tests"""

from types import SimpleNamespace

import numpy as np
import pytest

STAGES = 15


def ring_events(frequency, start, stop, rise_ratio=1.0):
    """Times at which the stages switch, stage n mod 15 at event n, t0 rising at start

    Each delay is that of a ring running at frequency(t) at the previous event, with a rising output
    rise_ratio times slower than a falling one.
    """
    events = [start]
    while events[-1] < stop:
        fall = 1 / (STAGES * frequency(events[-1]) * (1 + rise_ratio))
        rising = len(events) % 2 == 0
        events.append(events[-1] + (rise_ratio * fall if rising else fall))
    return np.array(events)


def ring_taps(time, events, rail=0.6, taps=4):
    """Tap voltages from the switching events, each edge as wide as its own stage delay"""
    if len(events) < 2:
        return [rail * np.full(len(time), float(tap % 2)) for tap in range(taps)]
    delays = np.diff(events)
    widths = 0.6 * np.concatenate([[delays[0]], delays])
    voltages = []
    for tap in range(taps):
        mine = events[tap::STAGES]
        width = widths[tap::STAGES]
        rising = np.arange(tap, len(events), STAGES) % 2 == 0

        # only the nearest edge matters, the others are 15 stage delays away
        following = np.clip(np.searchsorted(mine, time), 1, len(mine) - 1)
        nearest = np.where(time - mine[following - 1] < mine[following] - time, following - 1, following)
        step = 0.5 * (1 + np.tanh((time - mine[nearest]) / width[nearest]))
        level = np.where(rising[nearest], step, 1 - step)
        voltages.append(rail * level)
    return voltages


def time_grid(start, stop, *event_lists, breaks=(), step=1e-9, points=10, seed=1):
    """Non-uniform time points, dense around the ring events, with every break point of the sources"""
    generator = np.random.default_rng(seed)
    parts = [np.arange(start, stop, step), np.asarray(breaks, dtype=float), [start, stop]]
    for events in event_lists:
        gaps = np.diff(events)
        offsets = (np.arange(points) + generator.uniform(0, 1, (len(gaps), points))) / points
        parts.append((events[:-1, None] + gaps[:, None] * offsets).ravel())
    time = np.unique(np.concatenate(parts))
    return time[(time >= start) & (time <= stop)]


def staircase(changes, ramp, start=0.0):
    """Break points of a piecewise-constant source; changes is [(time, value)], the first value from start"""
    times, values = [start], [changes[0][1]]
    for moment, value in changes[1:]:
        times += [moment, moment + ramp]
        values += [values[-1], value]
    return np.array(times), np.array(values)


def clock_edges(start, stop, period):
    """Rising edges of a clock whose period may follow the time"""
    edges = [start]
    while edges[-1] + period(edges[-1]) < stop:
        edges.append(edges[-1] + period(edges[-1]))
    return np.array(edges)


def clock_points(edges, supply, edge=50e-12):
    times, values = [0.0], [0.0]
    for first, second in zip(edges[:-1], edges[1:]):
        middle = (first + second) / 2
        times += [first, first + edge, middle, middle + edge]
        values += [0.0, supply, supply, 0.0]
    return np.array(times), np.array(values)


def held(time, changes, values):
    """A logic column that takes values[k] at changes[k] and holds it"""
    index = np.searchsorted(changes, time, side="right") - 1
    return np.where(index >= 0, np.asarray(values)[np.clip(index, 0, None)], np.asarray(values)[0])


def code_columns(time, changes, codes, valid, supply):
    bits = np.asarray(codes) & 63
    columns = {f"code{bit}": held(time, changes, supply * (bits >> bit & 1)) for bit in range(6)}
    columns["valid"] = held(time, changes, supply * np.asarray(valid, dtype=float))
    return columns


def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " ".join(f"{name:<17}" for name in names)
    np.savetxt(path, data, fmt="% .10e", header=header, comments="")
    return path


@pytest.fixture
def synthetic():
    return SimpleNamespace(
        ring_events=ring_events,
        ring_taps=ring_taps,
        time_grid=time_grid,
        staircase=staircase,
        clock_edges=clock_edges,
        clock_points=clock_points,
        held=held,
        code_columns=code_columns,
        write_waves=write_waves,
    )
