"""Ring, plateau and code measurements"""

from dataclasses import dataclass

import numpy as np

from isophase.waves import MeasureError, crossings, logic_at

STAGES = 15
TAP_HYSTERESIS = 0.05


@dataclass
class Plateau:
    start: float
    stop: float
    levels: dict


def run_starts(values, tolerances):
    """First sample of each run over which every column stays within its tolerance of the run's first sample"""
    starts = [0]
    first = 0
    while True:
        # search in growing chunks, so that a long plateau costs few numpy calls
        index, width, away = first + 1, 64, None
        while index < len(values):
            chunk = np.abs(values[index:index + width] - values[first]) > tolerances
            moved = np.flatnonzero(chunk.any(axis=1))
            if len(moved):
                away = index + moved[0]
                break
            index += width
            width *= 2
        if away is None:
            return np.array(starts)
        starts.append(away)
        first = away


def plateaus(time, conditions, shortest):
    """Runs of constant conditions that last longer than shortest

    conditions maps a name to (values, tolerance). Ramps between plateaus fall apart into runs of a few
    samples, which shortest removes.
    """
    names = list(conditions)
    values = np.column_stack([conditions[name][0] for name in names])
    tolerances = np.array([conditions[name][1] for name in names])
    starts = run_starts(values, tolerances)
    lasts = np.append(starts[1:], len(time)) - 1

    found = []
    for first, last in zip(starts, lasts):
        if time[last] - time[first] > shortest:
            levels = {name: float(np.median(values[first:last + 1, column])) for column, name in enumerate(names)}
            found.append(Plateau(time[first], time[last], levels))
    return found


def group_levels(levels, tolerance):
    """Indices of levels grouped by value, lowest group first"""
    order = np.argsort(levels)
    groups = []
    for index in order:
        if groups and abs(levels[index] - levels[groups[-1][0]]) <= tolerance:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def window_rows(time, start, stop):
    """Slice of the rows from start to stop, one row wider each side for the crossings at its edges"""
    first = max(int(np.searchsorted(time, start)) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="right")) + 1, len(time))
    return slice(first, last)


def stage_crossings(time, taps, start, stop, what):
    """Crossings of every stage's output with its input from start to stop

    Returns one series for each stage and direction, and the stage of every crossing in time order.
    """
    if len(taps) != STAGES:
        raise MeasureError(f"{what}: {len(taps)} taps, and the measurement needs all {STAGES} of the ring")
    rows = window_rows(time, start, stop)
    time = time[rows]
    series, stages = [], []
    for stage in range(STAGES):
        across = taps[stage][rows] - taps[(stage + 1) % STAGES][rows]
        for direction in (1, -1):
            found = crossings(time, across, direction, hysteresis=TAP_HYSTERESIS)
            series.append(found[(found >= start) & (found <= stop)])
            stages.append(np.full(len(series[-1]), stage))
    moments = np.concatenate(series)
    order = np.argsort(moments, kind="stable")
    return series, np.concatenate(stages)[order]


def ring_frequency(time, taps, start, stop, what):
    """Ring frequency from the crossings of every stage over its own whole periods

    A ring with one edge switches its stages in order. A ring that carries three edges switches them in
    another order, and would read three times too fast, so it fails here.
    """
    series, order = stage_crossings(time, taps, start, stop, what)
    whole = [found for found in series if len(found) >= 2]
    if not whole:
        raise MeasureError(f"{what}: no stage crosses twice in one direction from {start * 1e9:.1f} ns to "
                           f"{stop * 1e9:.1f} ns, so the window holds no whole period")
    steps = np.diff(order) % STAGES
    wrong = int(np.count_nonzero(steps != 1))
    if wrong:
        raise MeasureError(f"{what}: {wrong} of {len(steps)} stage crossings do not follow the previous stage, "
                           "so the ring does not carry exactly one edge")
    periods = sum(len(found) - 1 for found in whole)
    span = sum(found[-1] - found[0] for found in whole)
    return periods / span


def ring_drift(time, taps, start, stop, what):
    """Frequencies of the two halves of a window, each over whole periods"""
    middle = (start + stop) / 2
    first = ring_frequency(time, taps, start, middle, f"{what}, first half")
    second = ring_frequency(time, taps, middle, stop, f"{what}, second half")
    return first, second


def ring_estimate(time, taps):
    """Frequency of a ring from consecutive taps t0, t1, ..., stamped at the middle of each interval

    Each interval runs from a crossing of tk - tk+1 to the next crossing of tk+2 - tk+3 in the same
    direction. It spans one rising and one falling stage delay, so unequal rise and fall delays do not make
    the estimate alternate between edges. Four taps give two estimates a period, and every further tap two
    more. All 15 taps close the ring, and give 30.
    """
    count = len(taps)
    pairs = count if count == STAGES else count - 3
    stamps, values = [], []
    for tap in range(pairs):
        first = taps[tap] - taps[(tap + 1) % count]
        second = taps[(tap + 2) % count] - taps[(tap + 3) % count]
        for direction in (1, -1):
            starts = crossings(time, first, direction, hysteresis=TAP_HYSTERESIS)
            stops = crossings(time, second, direction, hysteresis=TAP_HYSTERESIS)
            following = np.searchsorted(stops, starts, side="right")
            ends = np.full(len(starts), np.inf)
            found = following < len(stops)
            ends[found] = stops[following[found]]

            # drop an interval whose end lies past the next start, as where the ring begins or stops
            keep = ends < np.append(starts[1:], np.inf)
            begin, end = starts[keep], ends[keep]
            stamps.append((begin + end) / 2)
            values.append(1 / (STAGES * (end - begin)))

    stamps = np.concatenate(stamps)
    values = np.concatenate(values)
    order = np.argsort(stamps)
    return stamps[order], values[order]


def ending_by(estimate, stop):
    """Estimates whose interval ends by stop, away from a change that follows"""
    stamps, values = estimate
    keep = stamps + 1 / (2 * STAGES * values) <= stop
    return stamps[keep], values[keep]


def difference(first, second):
    """first - second on the union of their time stamps where both exist"""
    (first_stamps, first_values), (second_stamps, second_values) = first, second
    if not len(first_stamps) or not len(second_stamps):
        raise MeasureError("a ring gives no frequency estimate, so it does not oscillate")
    low = max(first_stamps[0], second_stamps[0])
    high = min(first_stamps[-1], second_stamps[-1])
    stamps = np.union1d(first_stamps, second_stamps)
    stamps = stamps[(stamps >= low) & (stamps <= high)]
    return stamps, np.interp(stamps, first_stamps, first_values) - np.interp(stamps, second_stamps, second_values)


def running_mean(stamps, values, window):
    """Mean of the values within half a window either side of each stamp; a window of 0 returns them unchanged"""
    if window < 0:
        raise MeasureError(f"the averaging window is {window} s, below zero")
    if window == 0 or not len(values):
        return values
    totals = np.concatenate([[0.0], np.cumsum(values)])
    low = np.searchsorted(stamps, stamps - window / 2)
    high = np.searchsorted(stamps, stamps + window / 2, side="right")
    return (totals[high] - totals[low]) / (high - low)


def band_exit(stamps, values, final, band=0.01):
    """Time at which values enter the band around final for the last time, None if they never leave it"""
    limit = band * abs(final)
    outside = np.flatnonzero(np.abs(values - final) > limit)
    if not len(outside):
        return None
    last = outside[-1]
    if last == len(values) - 1:
        return stamps[last]

    # interpolate to the band's edge on the side the values come from
    edge = final + np.sign(values[last] - final) * limit
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return stamps[last] + fraction * (stamps[last + 1] - stamps[last])


def settling_time(stamps, values, start, stop, final, band=0.01):
    """Time from start until values stay within the band around final up to stop"""
    inside = (stamps > start) & (stamps <= stop)
    times = np.concatenate([[start], stamps[inside]])
    levels = np.concatenate([[np.interp(start, stamps, values)], values[inside]])
    exit = band_exit(times, levels, final, band)
    return 0.0 if exit is None else exit - start


def clock_samples(time, clock, supply):
    """Sample times a quarter period after each rising clock edge"""
    edges = crossings(time, clock, 1, level=supply / 2, hysteresis=0.1 * supply)
    if len(edges) < 2:
        raise MeasureError(f"the clock has {len(edges)} rising edges, too few to sample the code")
    periods = np.diff(edges)
    periods = np.append(periods, periods[-1])
    samples = edges + periods / 4
    return samples[samples <= time[-1]]


def sampled_codes(time, bits, supply, times):
    """Two's complement codes from bit columns, least significant first"""
    value = np.zeros(len(times), dtype=int)
    for weight, bit in enumerate(bits):
        value += logic_at(time, bit, supply, times).astype(int) << weight
    return np.where(value >= 1 << (len(bits) - 1), value - (1 << len(bits)), value)
