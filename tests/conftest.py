"""Synthetic waveforms for the measurement tests"""

import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

STAGES = 15
ODD_TAPS = 0x2AAA
LATENCY = 3
RANGE_LATENCY = 2
HOLD_FAST = 16
HOLD_LOW_POWER = 9
FIRST_VALID = RANGE_LATENCY + HOLD_FAST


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


def code_columns(time, changes, codes, valid, supply, ranges=None):
    bits = np.asarray(codes) & 63
    columns = {f"code{bit}": held(time, changes, supply * (bits >> bit & 1)) for bit in range(6)}
    columns["valid"] = held(time, changes, supply * np.asarray(valid, dtype=float))
    if ranges is not None:
        columns["range_sync"] = held(time, changes, supply * np.asarray(ranges, dtype=float))
    return columns


def latch_bits(phase):
    """Decisions of a ring's 15 latches at a phase of 0 to 29 stage delays, tap 0 in the lowest bit"""
    johnson = (1 << phase) - 1 if phase <= STAGES else ((1 << STAGES) - 1) & ~((1 << (phase - STAGES)) - 1)
    return johnson ^ ODD_TAPS


def ring_phases(codes, base=4):
    """Phases of rings A and B at each clock, for the decoder to give codes[n] at clock n

    The decoder gives a clock's code from the decisions LATENCY clocks before. Each step is base stage delays
    plus the code on one ring, so a code from -(29 - base) to 29 - base can be asked for.
    """
    later = np.append(np.asarray(codes, dtype=int)[LATENCY:], np.zeros(LATENCY, dtype=int))
    first = np.cumsum(base + np.maximum(later, 0)) % (2 * STAGES)
    second = np.cumsum(base + np.maximum(-later, 0)) % (2 * STAGES)
    return first, second


def latch_columns(time, changes, first, second, supply):
    """Latch outputs sa0 to sb14 that take the phases first[k] and second[k] at changes[k]"""
    columns = {}
    for ring, phases in (("a", first), ("b", second)):
        words = np.array([latch_bits(int(phase)) for phase in phases])
        for tap in range(STAGES):
            columns[f"s{ring}{tap}"] = held(time, changes, supply * (words >> tap & 1))
    return columns


def decoder_columns(time, edges, codes, supply, reset=1e-9, delay=0.3e-9):
    """rst_n and the latch outputs for the decoder to give codes[n] after clock edge n, reset released at reset"""
    columns = {"rst_n": supply * (time >= reset)}
    columns |= latch_columns(time, edges + delay, *ring_phases(codes), supply)
    return columns


def decoder_holds(clocks, range_reads=()):
    """Clocks at which the decoder keeps valid low, reset released before clock 0 and range high from the start

    Range reading high after reset restarts the hold, so the first valid code comes at clock 18. Range read at a
    new level at clock m holds clocks m + 2 to m + 10 after a change to low power, and to m + 17 after a change to
    the fast range. The reads alternate, low power first.
    """
    held = np.arange(clocks) < FIRST_VALID
    for number, clock in enumerate(range_reads):
        hold = HOLD_LOW_POWER if number % 2 == 0 else HOLD_FAST
        held[clock + RANGE_LATENCY:clock + RANGE_LATENCY + hold] = True
    return held


def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " ".join(f"{name:<17}" for name in names)
    np.savetxt(path, data, fmt="% .10e", header=header, comments="")
    return path


@pytest.fixture(scope="session")
def replay_bench(tmp_path_factory):
    """The decoder replay bench compiled from the sources, so that a stale build/rtl copy is never what runs"""
    root = Path(__file__).resolve().parents[1]
    target = tmp_path_factory.mktemp("rtl") / "decoder_replay.vvp"
    print(f"compiling {target.name} from rtl/decoder.sv and tb/decoder_replay.sv")
    subprocess.run(["iverilog", "-g2012", "-s", "decoder_replay", "-o", str(target),
                    str(root / "rtl" / "decoder.sv"), str(root / "tb" / "decoder_replay.sv")], check=True)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr("isophase.replay.BENCH", target)
        yield target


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
        latch_bits=latch_bits,
        ring_phases=ring_phases,
        latch_columns=latch_columns,
        decoder_columns=decoder_columns,
        decoder_holds=decoder_holds,
        write_waves=write_waves,
    )
