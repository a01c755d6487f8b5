"""Figures of the isophase testbenches"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from isophase.measure import (STAGES, band_exit, clock_samples, difference, ending_by, group_levels, plateaus, ring_drift,
                              ring_estimate, ring_frequency, running_mean, settling_time, stage_crossings)
from isophase.replay import DECODER_INPUTS, decode
from isophase.waves import MeasureError, crossings, logic, logic_at, read

TOLERANCE = 0.5e-3
MHZ = 1e-6
NS = 1e9
REJECTION_CAP = 200.0
FEWEST_SAMPLES = 32
PAUSE = 4
TAPS = [f"t{ring}{tap}" for ring in "ab" for tap in range(STAGES)]

# The code that the decoder registers on a rising clock edge counts the ring phase between the latch decisions
# of the fourth and the third edge before it.
PIPELINE = (4, 3)


def note(text):
    print(text, flush=True)


def load(args, name, columns):
    if not args.dir:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give --dir")
    return read(Path(args.dir) / name, columns)


def supply(args):
    if args.vdd is None:
        raise MeasureError("no supply voltage: set SIGNOFF_VDD or give --vdd")
    return args.vdd


def level_name(volts):
    millivolts = round(volts * 1e3, 1)
    if millivolts == 0:
        return "0mv"
    sign = "n" if millivolts < 0 else "p"
    return sign + f"{abs(millivolts):g}".replace(".", "_") + "mv"


def ring_taps(waves, ring):
    """Taps of a ring from t0 up to the first one the bench did not write, in order"""
    taps = []
    while f"t{ring}{len(taps)}" in waves.columns:
        taps.append(waves[f"t{ring}{len(taps)}"])
    return taps


def ring_frequencies(waves, start, stop, what):
    time = waves.time
    first = ring_frequency(time, ring_taps(waves, "a"), start, stop, f"ring A, {what}")
    second = ring_frequency(time, ring_taps(waves, "b"), start, stop, f"ring B, {what}")
    return first, second


def ring_halves(waves, start, stop, what):
    """Frequencies of both rings over each half of a window, as ((A, B), (A, B))"""
    time = waves.time
    first = ring_drift(time, ring_taps(waves, "a"), start, stop, f"ring A, {what}")
    second = ring_drift(time, ring_taps(waves, "b"), start, stop, f"ring B, {what}")
    return (first[0], second[0]), (first[1], second[1])


# tuning

def tuning(args):
    vdd = supply(args)
    waves = load(args, "tuning.txt", ["range", "vdiff", *TAPS])
    conditions = {"range": (logic(waves["range"], vdd).astype(float), 0.5), "vdiff": (waves["vdiff"], TOLERANCE)}
    settle_low_power = args.settle if args.settle_low_power is None else args.settle_low_power
    found = plateaus(waves.time, conditions, min(args.settle, settle_low_power))
    note(f"tuning: {len(found)} plateaus longer than the settling time of {min(args.settle, settle_low_power) * NS:g} ns")

    # measure each plateau
    measured = {"fast": [], "low_power": []}
    for number, plateau in enumerate(found, 1):
        name = "fast" if plateau.levels["range"] > 0.5 else "low_power"
        settle = args.settle if name == "fast" else settle_low_power

        # the rings settle slowest at the start of the run and after a range change
        if number == 1 and args.settle_start is not None:
            settle = args.settle_start
        elif number > 1 and plateau.levels["range"] != found[number - 2].levels["range"] and args.settle_change is not None:
            settle = args.settle_change
        if plateau.stop - plateau.start <= settle:
            raise MeasureError(f"plateau {number} lasts {(plateau.stop - plateau.start) * NS:.1f} ns, not longer than its "
                               f"settling time of {settle * NS:g} ns")
        vdiff = plateau.levels["vdiff"]
        start = plateau.start + settle
        first, second = ring_frequencies(waves, start, plateau.stop, f"plateau {number}")
        early, late = ring_halves(waves, start, plateau.stop, f"plateau {number}")
        drifts = [(late[ring] - early[ring]) / frequency for ring, frequency in enumerate((first, second))]
        measured[name].append((vdiff, first, second))
        note(f"plateau {number}: {name} range, vdiff {vdiff:+.4f} V, ring A {first * MHZ:.4f} MHz, ring B {second * MHZ:.4f} MHz, "
             f"drift {drifts[0]:+.2e} and {drifts[1]:+.2e} from the first half to the second")

        # hold each ring's drift to a tenth of a 1% band
        worst = max(drifts, key=abs)
        if abs(worst) > args.drift:
            raise MeasureError(f"plateau {number}: a ring's frequency drifts {worst:+.2e} of itself within its window, "
                               f"more than {args.drift:g}, so the plateau is too short to measure")

    figures = []
    for name, rows in measured.items():
        figures += tuning_range(name, rows, args.full_scale)
    return figures


def tuning_range(name, rows, full_scale):
    groups = group_levels([row[0] for row in rows], TOLERANCE)
    if len(groups) < 3:
        raise MeasureError(f"the {name} range has {len(groups)} vdiff levels, fewer than 3")

    # average plateaus at one level
    curve = []
    for group in groups:
        level, first, second = np.mean([rows[index] for index in group], axis=0)
        curve.append((level, first, second))

    def at(target):
        for level, first, second in curve:
            if abs(level - target) <= TOLERANCE:
                return first, second
        raise MeasureError(f"the {name} range has no plateau at vdiff {target:+.3f} V")

    low, zero, high = at(-full_scale), at(0.0), at(full_scale)
    swings = [abs(high[ring] - zero[ring]) for ring in (0, 1)] + [abs(zero[ring] - low[ring]) for ring in (0, 1)]
    every = [value for row in rows for value in row[1:]]

    figures = []
    for level, first, second in curve:
        figures.append((f"{name}_a_mhz_{level_name(level)}", first * MHZ))
        figures.append((f"{name}_b_mhz_{level_name(level)}", second * MHZ))
    figures.append((f"{name}_min_mhz", min(every) * MHZ))
    figures.append((f"{name}_max_mhz", max(every) * MHZ))
    figures.append((f"{name}_swing_mhz", min(swings) * MHZ))

    # ring A rises and ring B falls with the input
    rising = all(np.diff([first for _, first, _ in curve]) > 0)
    falling = all(np.diff([second for _, _, second in curve]) < 0)
    figures.append((f"{name}_monotonic", int(rising and falling)))
    return figures


# rejection

STATES = {
    "nominal": "nominal",
    "vdd_up": "supply up",
    "vdd_down": "supply down",
    "vcm_up": "common mode up",
    "vcm_down": "common mode down",
    "gain": "gain step",
}


@dataclass
class State:
    number: int
    levels: dict
    first: float
    second: float
    drift: float

    @property
    def difference(self):
        return self.first - self.second


def moved(plateau, nominal):
    return [name for name in ("vdd", "vcm", "vdiff") if abs(plateau.levels[name] - nominal.levels[name]) > TOLERANCE]


def step_kind(plateau, nominal, name):
    if name == "vdiff":
        return "gain"
    return f"{name}_up" if plateau.levels[name] > nominal.levels[name] else f"{name}_down"


def rejection_db(change, gain, shift, what):
    if shift == 0:
        note(f"{what}: the frequency difference did not move at all, so the rejection is printed at its cap of {REJECTION_CAP:g} dB")
        return REJECTION_CAP
    value = 20 * math.log10(abs(change * gain / shift))
    if value > REJECTION_CAP:
        note(f"{what}: {value:.1f} dB is printed at its cap of {REJECTION_CAP:g} dB")
        return REJECTION_CAP
    return value


def resolved_rejection(change, gain, shift, floor, what):
    """Rejection of a shift, or the bound that three times the floor gives where the shift is not resolved"""
    if abs(shift) >= 3 * floor:
        return rejection_db(change, gain, shift, what)
    bound = rejection_db(change, gain, 3 * floor, what)
    note(f"{what}: the shift of {abs(shift) / 1e3:.3f} kHz is below three times the floor of {floor / 1e3:.3f} kHz, "
         f"so the figure is the bound {bound:.1f} dB, and the rejection is above it")
    return bound


def rejection(args):
    waves = load(args, "rejection.txt", ["vdd", "vcm", "vdiff", *TAPS])
    conditions = {name: (waves[name], TOLERANCE) for name in ("vdd", "vcm", "vdiff")}
    found = plateaus(waves.time, conditions, args.settle)
    if not found:
        raise MeasureError(f"no plateau lasts longer than the settling time of {args.settle * NS:g} ns")
    note(f"rejection: {len(found)} plateaus longer than the settling time of {args.settle * NS:g} ns")

    # classify and measure each plateau
    states = {}
    for number, plateau in enumerate(found, 1):
        changed = moved(plateau, found[0])
        if number > 1 and not changed:
            note(f"plateau {number}: back at nominal, not used")
            continue
        if len(changed) > 1:
            raise MeasureError(f"plateau {number} moves {' and '.join(changed)} at once, and a step must move one condition")
        kind = step_kind(plateau, found[0], changed[0]) if changed else "nominal"
        if kind in states:
            raise MeasureError(f"plateaus {states[kind].number} and {number} are both the {STATES[kind]} plateau")
        start = plateau.start + args.settle
        first, second = ring_frequencies(waves, start, plateau.stop, f"plateau {number}")
        early, late = ring_halves(waves, start, plateau.stop, f"plateau {number}")
        drift = (late[0] - late[1]) - (early[0] - early[1])
        states[kind] = State(number, plateau.levels, first, second, drift)
        levels = ", ".join(f"{name} {value:.4f} V" for name, value in plateau.levels.items())
        note(f"plateau {number}: {STATES[kind]}, {levels}, ring A {first * MHZ:.6f} MHz, ring B {second * MHZ:.6f} MHz, "
             f"difference drifts {drift / 1e3:+.3f} kHz from the first half to the second")
    missing = [text for kind, text in STATES.items() if kind not in states]
    if missing:
        raise MeasureError(f"no {', no '.join(missing)} plateau")

    # gain
    nominal, step = states["nominal"], states["gain"]
    gain = (step.difference - nominal.difference) / (step.levels["vdiff"] - nominal.levels["vdiff"])
    if gain == 0:
        raise MeasureError("the gain step does not move the frequency difference, so nothing can be referred to the input")
    up, down = states["vdd_up"], states["vdd_down"]
    supply_change = up.levels["vdd"] - down.levels["vdd"]
    high, low = states["vcm_up"], states["vcm_down"]
    common_change = high.levels["vcm"] - low.levels["vcm"]

    # drift of each plateau against a tenth of the band it is judged by
    bands = {"supply": abs(supply_change * gain) / 10 ** (args.psrr_db / 20),
             "common mode": abs(common_change * gain) / 10 ** (args.cmrr_db / 20)}
    for kind, state in states.items():
        judged = "common mode" if kind.startswith("vcm") else "supply"
        if abs(state.drift) > bands[judged] / 10:
            raise MeasureError(f"plateau {state.number} ({STATES[kind]}): the frequency difference drifts "
                               f"{state.drift / 1e3:+.3f} kHz within its window, more than a tenth of the "
                               f"{bands[judged] / 1e3:.3f} kHz {judged} band, so the plateau is too short to measure")
    floor = max(abs(state.drift) for state in states.values())
    note(f"rejection: floor {floor / 1e3:.3f} kHz, the largest drift of a plateau")

    # rejection referred to the input
    psrr = resolved_rejection(supply_change, gain, up.difference - down.difference, floor, "PSRR")
    cmrr = resolved_rejection(common_change, gain, high.difference - low.difference, floor, "CMRR")
    mismatch = 100 * nominal.difference / ((nominal.first + nominal.second) / 2)

    return [
        ("gain_mhz_per_v", gain * MHZ),
        ("kvp_a_mhz_per_v", (up.first - down.first) / supply_change * MHZ),
        ("kvp_b_mhz_per_v", (up.second - down.second) / supply_change * MHZ),
        ("kcm_a_mhz_per_v", (high.first - low.first) / common_change * MHZ),
        ("kcm_b_mhz_per_v", (high.second - low.second) / common_change * MHZ),
        ("nominal_a_mhz", nominal.first * MHZ),
        ("nominal_b_mhz", nominal.second * MHZ),
        ("floor_khz", floor / 1e3),
        ("psrr_floor_db", rejection_db(supply_change, gain, 3 * floor, "PSRR floor")),
        ("cmrr_floor_db", rejection_db(common_change, gain, 3 * floor, "CMRR floor")),
        ("psrr_db", psrr),
        ("cmrr_db", cmrr),
        ("mismatch_pct", mismatch),
    ]


# settling

def range_follows_decoder(waves, decoded, samples, vdd):
    """Fail unless the circuit's range pin equals the decoder's range_sync on every clock from the third after reset"""
    released = crossings(waves.time, waves["rst_n"], 1, level=vdd / 2, hysteresis=0.1 * vdd)
    if not len(released):
        raise MeasureError("rst_n never rises, so the decoder never runs")
    checked = samples[samples > released[0]][2:]
    differ = np.flatnonzero(decoded.range_at(checked) != logic_at(waves.time, waves["range_switch"], vdd, checked))
    if len(differ):
        raise MeasureError(f"range_switch differs from the decoder's range_sync on {len(differ)} clocks, first at "
                           f"{checked[differ[0]] * NS:.3f} ns, so the bench does not switch the circuit as the decoder does")
    note(f"range_switch equals the decoder's range_sync on {len(checked)} clocks")


def settling(args):
    vdd = supply(args)
    if args.input == 0:
        raise MeasureError("--input is 0, so no code has a wrong sign")
    waves = load(args, "settling.txt", ["range_switch", "clk", *DECODER_INPUTS, *TAPS])
    time = waves.time

    # range toggles at the circuit's pin
    rises = crossings(time, waves["range_switch"], 1, level=vdd / 2, hysteresis=0.1 * vdd)
    falls = crossings(time, waves["range_switch"], -1, level=vdd / 2, hysteresis=0.1 * vdd)
    toggles = sorted([(moment, "to_fast") for moment in rises] + [(moment, "to_low_power") for moment in falls])
    if not toggles:
        raise MeasureError("the range never toggles")
    note(f"settling: {len(rises)} toggles to fast and {len(falls)} to low power")

    # range pin against the decoder
    edges = crossings(time, waves["clk"], 1, level=vdd / 2, hysteresis=0.1 * vdd)
    samples = clock_samples(time, waves["clk"], vdd)
    decoded = decode(waves)
    range_follows_decoder(waves, decoded, samples, vdd)

    # frequency estimates of the rings
    first = ring_estimate(time, ring_taps(waves, "a"))
    second = ring_estimate(time, ring_taps(waves, "b"))

    # settling after each toggle
    worst, changing = {}, []
    for number, (toggle, name) in enumerate(toggles):
        stop = toggles[number + 1][0] if number + 1 < len(toggles) else time[-1]
        final_window = args.final if name == "to_fast" or args.final_low_power is None else args.final_low_power
        window = stop - final_window
        where = f"the toggle at {toggle * NS:.1f} ns"
        if window <= toggle:
            raise MeasureError(f"the segment after {where} is {(stop - toggle) * NS:.1f} ns long, not longer than --final")
        frequencies = ring_frequencies(waves, window, stop, f"final window after {where}")
        final = frequencies[0] - frequencies[1]
        if final == 0:
            raise MeasureError(f"the rings run at one frequency after {where}, so a 1% band of their difference is empty")

        # hold the final window's drift to a tenth of the 1% band
        early, late = ring_halves(waves, window, stop, f"final window after {where}")
        drift = (late[0] - late[1]) - (early[0] - early[1])
        if abs(drift) > 0.1 * 0.01 * abs(final):
            raise MeasureError(f"the frequency difference drifts {drift / 1e3:+.3f} kHz within the final window after {where}, "
                               f"more than a tenth of its 1% band, so the segment is too short to measure its settling")
        stamps, values = difference(ending_by(first, stop), ending_by(second, stop))
        smoothing = args.smooth if name == "to_fast" or args.smooth_low_power is None else args.smooth_low_power
        values = running_mean(stamps, values, smoothing)
        settle = settling_time(stamps, values, toggle, stop, final)
        if toggle + settle > window:
            raise MeasureError(f"after {where} the frequency difference is still outside 1% of its final value in the final "
                               "window, so the segment is too short to measure its settling")
        note(f"{where}: {name}, final difference {final * MHZ:.4f} MHz, drifting {drift / 1e3:+.3f} kHz over the final "
             f"window, settled in {settle * NS:.2f} ns")
        if name not in worst or settle > worst[name][0]:
            worst[name] = (settle, final)
        changing.append((toggle, toggle + settle))
    for name in ("to_low_power", "to_fast"):
        if name not in worst:
            raise MeasureError(f"the range never toggles {name.replace('_', ' ')}")

    # valid codes counted over a span where the rings still changed
    codes, valid = decoded.at(samples)
    registered = np.searchsorted(edges, samples, side="right") - 1
    opening = registered - PIPELINE[0]
    unsettled = np.zeros(len(samples), dtype=bool)
    for start, stop in changing:
        begins = np.where(opening >= 0, edges[np.clip(opening, 0, None)], -np.inf)
        ends = np.where(opening >= 0, edges[np.clip(registered - PIPELINE[1], 0, None)], -np.inf)
        unsettled |= (begins < stop) & (ends > start)
    for index in np.flatnonzero(valid & unsettled)[:10]:
        note(f"clock at {samples[index] * NS:.3f} ns: valid code {codes[index]:+d} counts phase from "
             f"{edges[opening[index]] * NS:.3f} ns, before the rings settled")

    # codes of the wrong sign after the first toggle
    after = samples > toggles[0][0]
    if not valid[after].any():
        raise MeasureError("valid is never high after the first toggle, so no code can be judged")
    wrong = valid & after & (np.sign(codes) == -np.sign(args.input))
    note(f"settling: {int(after.sum())} clocks after the first toggle, {int(valid[after].sum())} of them valid, "
         f"{int((valid & unsettled).sum())} valid while the rings settled")

    return [
        ("final_to_low_power_mhz", worst["to_low_power"][1] * MHZ),
        ("final_to_fast_mhz", worst["to_fast"][1] * MHZ),
        ("valid_codes", int((valid & after).sum())),
        ("to_low_power_ns", worst["to_low_power"][0] * NS),
        ("to_fast_ns", worst["to_fast"][0] * NS),
        ("wrong_sign_codes", int(wrong.sum())),
        ("unsettled_valid_codes", int((valid & unsettled).sum())),
    ]


# convert

def convert(args):
    vdd = supply(args)
    switched = args.waves != "convert"
    waves = load(args, f"{args.waves}.txt", ["clk", "vdiff", *DECODER_INPUTS, *(["range_switch"] if switched else [])])
    time = waves.time

    # sample every clock
    samples = clock_samples(time, waves["clk"], vdd)
    decoded = decode(waves)
    codes, valid = decoded.at(samples)
    if switched:
        range_follows_decoder(waves, decoded, samples, vdd)

    # A ramp between levels lasts far less than one clock period, so that is the shortest plateau kept.
    period = float(np.median(np.diff(samples)))
    found = plateaus(time, {"vdiff": (waves["vdiff"], TOLERANCE)}, period)
    inputs, kept = [], []
    for plateau in found:
        inside = np.flatnonzero((samples >= plateau.start) & (samples <= plateau.stop))[args.skip:]
        inputs.append(plateau.levels["vdiff"])
        kept.append(codes[inside[valid[inside]]])

    # mean code of each level
    levels, means = [], []
    for group in group_levels(inputs, TOLERANCE):
        level = float(np.mean([inputs[index] for index in group]))
        level_codes = np.concatenate([kept[index] for index in group])
        if len(level_codes) < args.fewest:
            raise MeasureError(f"vdiff {level:+.4f} V has {len(level_codes)} valid codes after the first {args.skip} "
                               f"clocks, fewer than {args.fewest}")
        levels.append(level)
        means.append(float(np.mean(level_codes)))
        note(f"vdiff {level:+.4f} V: mean code {means[-1]:+.4f} from {len(level_codes)} valid clocks")
    if len(levels) < 2:
        raise MeasureError(f"the input holds {len(levels)} levels, too few for a slope")

    # wrong sign or order
    errors = 0
    for index, (level, mean) in enumerate(zip(levels, means)):
        if abs(level) > TOLERANCE and mean * np.sign(level) <= 0:
            note(f"vdiff {level:+.4f} V: the mean code has the wrong sign")
            errors += 1
        if index and mean <= means[index - 1]:
            note(f"vdiff {level:+.4f} V: the mean code is not above that of the level below")
            errors += 1

    figures = [(f"mean_code_{level_name(level)}", mean) for level, mean in zip(levels, means)]
    figures.append(("codes_per_volt", float(np.polyfit(levels, means, 1)[0])))
    figures.append(("errors", errors))
    return figures


# startup

def startup(args):
    figures, worst = [], []
    for name in ("fast", "low_power"):
        waves = load(args, f"startup_{name}.txt", ["vdd", *TAPS])
        time = waves.time

        # supply at 90%
        vdd = waves["vdd"]
        target = 0.9 * vdd[-1]
        if vdd[-1] <= 0 or vdd[0] >= target:
            raise MeasureError(f"startup_{name}.txt: the supply goes from {vdd[0]:.3f} V to {vdd[-1]:.3f} V, not up from 0")
        t90 = crossings(time, vdd, 1, level=target)[0]
        final_window = args.final if name == "fast" or args.final_low_power is None else args.final_low_power
        window = time[-1] - final_window
        if window <= t90:
            raise MeasureError(f"startup_{name}.txt ends {(time[-1] - t90) * NS:.1f} ns after the supply reaches 90%, "
                               "not later than --final")

        # each ring within 1% of its final frequency
        starts = []
        for ring in "ab":
            taps = ring_taps(waves, ring)
            what = f"ring {ring.upper()}, final window of startup_{name}.txt"
            final = ring_frequency(time, taps, window, time[-1], what)
            early, late = ring_drift(time, taps, window, time[-1], what)
            if abs(late - early) > args.drift * final:
                raise MeasureError(f"{what}: the frequency drifts {(late - early) / final:+.2e} of itself within the window, "
                                   f"more than {args.drift:g}, so the run ends before the ring has settled")
            stamps, values = ring_estimate(time, taps)
            if not len(stamps):
                raise MeasureError(f"{what}: the ring gives no frequency estimate")
            smoothing = args.smooth if name == "fast" or args.smooth_low_power is None else args.smooth_low_power
            values = running_mean(stamps, values, smoothing)
            settled = band_exit(stamps, values, final)
            if settled is None:
                settled = stamps[0]
            if settled > window:
                raise MeasureError(f"{what}: the ring is still outside 1% of its final frequency, so the run is too short")
            start = settled - t90
            if start < 0:
                note(f"ring {ring.upper()} in startup_{name}.txt is within 1% before the supply reaches 90%, so its start time is 0")
                start = 0.0
            note(f"startup_{name}.txt: supply at 90% at {t90 * NS:.1f} ns, ring {ring.upper()} "
                 f"within 1% of {final * MHZ:.4f} MHz at {settled * NS:.1f} ns")
            figures.append((f"final_{name}_{ring}_mhz", final * MHZ))
            figures.append((f"start_{name}_{ring}_ns", start * NS))
            starts.append(start)
        figures.append((f"start_{name}_ns", max(starts) * NS))
        worst.append(max(starts))
    figures.append(("start_ns", max(worst) * NS))
    return figures


# three edges

def one_edge_time(time, taps, what):
    """Time from which the ring switches its stages in order and without a pause, 0 if it does throughout"""
    series, _ = stage_crossings(time, taps, time[0], time[-1], what)
    moments = np.concatenate(series)
    stages = np.concatenate([np.full(len(found), number // 2) for number, found in enumerate(series)])
    order = np.argsort(moments, kind="stable")
    moments, stages = moments[order], stages[order]
    if len(moments) < 2:
        raise MeasureError(f"{what}: {len(moments)} stage crossings in the whole run")

    # A ring held by its clear stops with its stages in order, so a gap much longer than the usual stage
    # delay also counts as a crossing out of order.
    steps = np.diff(moments)
    usual = float(np.median(steps[len(steps) // 2:]))
    wrong = np.flatnonzero((np.diff(stages) % STAGES != 1) | (steps > PAUSE * usual))
    return float(moments[wrong[-1] + 1]) if len(wrong) else 0.0


def three_edge(args):
    vdd = supply(args)
    waves = load(args, "three_edge.txt", [*DECODER_INPUTS, *TAPS])
    time = waves.time

    # last crossing out of order in each ring
    cleared = {}
    for ring in "ab":
        cleared[ring] = one_edge_time(time, ring_taps(waves, ring), f"ring {ring.upper()}")
        note(f"three_edge: ring {ring.upper()} runs with one edge from {cleared[ring] * NS:.1f} ns")
    start = max(cleared.values()) + args.settle
    if start + args.window > time[-1]:
        raise MeasureError(f"the rings run with one edge from {max(cleared.values()) * NS:.1f} ns, too late for "
                           f"{args.settle * NS:.0f} ns of settling and a {args.window * NS:.0f} ns window before the end")

    # mean code against the rings' own frequency difference
    # Both rings start alike and carry no mismatch, so the input sets the difference that the code must follow.
    stop = time[-1]
    first, second = ring_frequencies(waves, start, stop, "window after the clear")
    samples = clock_samples(time, waves["clk"], vdd)
    samples = samples[(samples >= start) & (samples <= stop)]
    codes, valid = decode(waves).at(samples)
    if valid.sum() < FEWEST_SAMPLES:
        raise MeasureError(f"{int(valid.sum())} valid codes from {start * NS:.1f} ns, fewer than {FEWEST_SAMPLES}")
    period = float(np.median(np.diff(samples)))
    expected = 2 * STAGES * (first - second) * period
    mean = float(np.mean(codes[valid]))
    error = mean - expected
    note(f"three_edge: {int(valid.sum())} valid codes from {start * NS:.1f} ns, mean {mean:+.4f} against {expected:+.4f} "
         f"from ring A at {first * MHZ:.4f} MHz and ring B at {second * MHZ:.4f} MHz")

    return [
        ("one_edge_a_ns", cleared["a"] * NS),
        ("one_edge_b_ns", cleared["b"] * NS),
        ("one_edge_ns", max(cleared.values()) * NS),
        ("valid_codes", int(valid.sum())),
        ("code_error_lsb", error),
        ("code_correct", int(abs(error) <= args.tolerance)),
    ]


# command line

BENCHES = {"tuning": tuning, "rejection": rejection, "settling": settling, "convert": convert, "startup": startup,
           "three_edge": three_edge}


def arguments(argv):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    common.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply in V (default: $SIGNOFF_VDD)")

    parser = argparse.ArgumentParser(prog="python3 -m isophase.post", description="Print the figures of a testbench run.")
    benches = parser.add_subparsers(dest="bench", required=True)
    for name in ("tuning", "rejection"):
        bench = benches.add_parser(name, parents=[common])
        bench.add_argument("--settle", type=float, default=150e-9, help="settling time in s after each plateau begins")
        if name == "rejection":
            bench.add_argument("--psrr-db", type=float, default=40.0, help="PSRR whose band a supply plateau's drift is held to")
            bench.add_argument("--cmrr-db", type=float, default=28.0, help="CMRR whose band a common-mode plateau's drift is held to")
        if name == "tuning":
            bench.add_argument("--full-scale", type=float, default=0.2, help="vdiff in V at which the swing is taken")
            bench.add_argument("--settle-low-power", type=float, help="settling time in s in the low-power range (default: --settle)")
            bench.add_argument("--settle-start", type=float, help="settling time in s of the first plateau (default: that of its range)")
            bench.add_argument("--settle-change", type=float, help="settling time in s of a plateau that begins with a range "
                               "change (default: that of its range)")
            bench.add_argument("--drift", type=float, default=1e-3, help="largest change of a ring's frequency, relative, from "
                               "the first half of a plateau's window to the second")
    bench = benches.add_parser("settling", parents=[common])
    bench.add_argument("--final", type=float, default=300e-9, help="window in s at the end of a segment for its final value")
    bench.add_argument("--input", type=float, default=0.1, help="vdiff in V held during the run, for its sign")
    bench.add_argument("--final-low-power", type=float, help="the same after a toggle to low power (default: --final)")
    bench.add_argument("--smooth", type=float, default=0.0, help="window in s of the running mean of the estimate, 0 for none")
    bench.add_argument("--smooth-low-power", type=float, help="the same after a toggle to low power (default: --smooth)")
    bench = benches.add_parser("convert", parents=[common])
    bench.add_argument("--skip", type=int, default=8, help="clocks skipped at the start of each level")
    bench.add_argument("--fewest", type=int, default=FEWEST_SAMPLES, help="fewest valid codes a level")
    bench.add_argument("--waves", default="convert", help="waveform file without .txt; any other than convert must hold "
                       "range_switch, the circuit's range pin, which is checked against the decoder")
    bench = benches.add_parser("startup", parents=[common])
    bench.add_argument("--final", type=float, default=300e-9, help="window in s at the end of each file for the final frequency")
    bench.add_argument("--final-low-power", type=float, help="the same for the low-power file (default: --final)")
    bench.add_argument("--smooth", type=float, default=0.0, help="window in s of the running mean of the estimate, 0 for none")
    bench.add_argument("--smooth-low-power", type=float, help="the same for the low-power file (default: --smooth)")
    bench.add_argument("--drift", type=float, default=1e-3, help="largest change of a ring's frequency, relative, from the "
                       "first half of the final window to the second")
    bench = benches.add_parser("three_edge", parents=[common])
    bench.add_argument("--settle", type=float, default=50e-9, help="time in s after both rings run with one edge before the "
                       "code window")
    bench.add_argument("--window", type=float, default=200e-9, help="shortest window in s for the mean code")
    bench.add_argument("--tolerance", type=float, default=0.1, help="largest error in LSB of the mean code")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    try:
        figures = BENCHES[args.bench](args)
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
