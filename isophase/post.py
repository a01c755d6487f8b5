"""Figures of the isophase testbenches"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from isophase.measure import (band_exit, clock_samples, difference, ending_by, frequency, group_levels, plateaus,
                              ring_estimate, running_mean, sampled_codes, settling_time)
from isophase.waves import MeasureError, crossings, logic, logic_at, read

TOLERANCE = 0.5e-3
MHZ = 1e-6
NS = 1e9
REJECTION_CAP = 200.0
FEWEST_SAMPLES = 32
CODE_BITS = [f"code{bit}" for bit in range(6)]
TAPS = [f"t{ring}{tap}" for ring in "ab" for tap in range(4)]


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
    """Taps t0 to t3 of a ring, and any further taps the bench wrote, in order"""
    taps = []
    while f"t{ring}{len(taps)}" in waves.columns:
        taps.append(waves[f"t{ring}{len(taps)}"])
    return taps


def ring_frequencies(waves, start, stop, what):
    time = waves.time
    first = frequency(time, waves["ta0"], waves["ta1"], start, stop, f"ring A, {what}")
    second = frequency(time, waves["tb0"], waves["tb1"], start, stop, f"ring B, {what}")
    return first, second


# tuning

def tuning(args):
    vdd = supply(args)
    waves = load(args, "tuning.txt", ["range", "vdiff", "ta0", "ta1", "tb0", "tb1"])
    conditions = {"range": (logic(waves["range"], vdd).astype(float), 0.5), "vdiff": (waves["vdiff"], TOLERANCE)}
    settle_low_power = args.settle if args.settle_low_power is None else args.settle_low_power
    found = plateaus(waves.time, conditions, min(args.settle, settle_low_power))
    note(f"tuning: {len(found)} plateaus longer than the settling time of {min(args.settle, settle_low_power) * NS:g} ns")

    # measure each plateau
    measured = {"fast": [], "low_power": []}
    for number, plateau in enumerate(found, 1):
        name = "fast" if plateau.levels["range"] > 0.5 else "low_power"
        settle = args.settle if name == "fast" else settle_low_power
        vdiff = plateau.levels["vdiff"]
        first, second = ring_frequencies(waves, plateau.start + settle, plateau.stop, f"plateau {number}")
        measured[name].append((vdiff, first, second))
        note(f"plateau {number}: {name} range, vdiff {vdiff:+.4f} V, ring A {first * MHZ:.4f} MHz, ring B {second * MHZ:.4f} MHz")

    figures = []
    for name, rows in measured.items():
        figures += tuning_range(name, rows, args.full_scale)
    return figures


def tuning_range(name, rows, full_scale):
    groups = group_levels([row[0] for row in rows], TOLERANCE)
    if len(groups) < 5:
        raise MeasureError(f"the {name} range has {len(groups)} vdiff levels, fewer than 5")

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


def rejection(args):
    waves = load(args, "rejection.txt", ["vdd", "vcm", "vdiff", "ta0", "ta1", "tb0", "tb1"])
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
        first, second = ring_frequencies(waves, plateau.start + args.settle, plateau.stop, f"plateau {number}")
        states[kind] = State(number, plateau.levels, first, second)
        levels = ", ".join(f"{name} {value:.4f} V" for name, value in plateau.levels.items())
        note(f"plateau {number}: {STATES[kind]}, {levels}, ring A {first * MHZ:.6f} MHz, ring B {second * MHZ:.6f} MHz")
    missing = [text for kind, text in STATES.items() if kind not in states]
    if missing:
        raise MeasureError(f"no {', no '.join(missing)} plateau")

    # gain, then rejection referred to the input
    nominal, step = states["nominal"], states["gain"]
    gain = (step.difference - nominal.difference) / (step.levels["vdiff"] - nominal.levels["vdiff"])
    if gain == 0:
        raise MeasureError("the gain step does not move the frequency difference, so nothing can be referred to the input")
    up, down = states["vdd_up"], states["vdd_down"]
    supply_change = up.levels["vdd"] - down.levels["vdd"]
    psrr = rejection_db(supply_change, gain, up.difference - down.difference, "PSRR")
    high, low = states["vcm_up"], states["vcm_down"]
    common_change = high.levels["vcm"] - low.levels["vcm"]
    cmrr = rejection_db(common_change, gain, high.difference - low.difference, "CMRR")
    mismatch = 100 * nominal.difference / ((nominal.first + nominal.second) / 2)

    return [
        ("gain_mhz_per_v", gain * MHZ),
        ("kvp_a_mhz_per_v", (up.first - down.first) / supply_change * MHZ),
        ("kvp_b_mhz_per_v", (up.second - down.second) / supply_change * MHZ),
        ("kcm_a_mhz_per_v", (high.first - low.first) / common_change * MHZ),
        ("kcm_b_mhz_per_v", (high.second - low.second) / common_change * MHZ),
        ("nominal_a_mhz", nominal.first * MHZ),
        ("nominal_b_mhz", nominal.second * MHZ),
        ("psrr_db", psrr),
        ("cmrr_db", cmrr),
        ("mismatch_pct", mismatch),
    ]


# settling

def settling(args):
    vdd = supply(args)
    if args.input == 0:
        raise MeasureError("--input is 0, so no code has a wrong sign")
    waves = load(args, "settling.txt", ["range", "clk", "valid", *CODE_BITS, *TAPS])
    time = waves.time

    # range toggles
    rises = crossings(time, waves["range"], 1, level=vdd / 2, hysteresis=0.1 * vdd)
    falls = crossings(time, waves["range"], -1, level=vdd / 2, hysteresis=0.1 * vdd)
    toggles = sorted([(moment, "to_fast") for moment in rises] + [(moment, "to_low_power") for moment in falls])
    if not toggles:
        raise MeasureError("the range never toggles")
    note(f"settling: {len(rises)} toggles to fast and {len(falls)} to low power")

    # frequency estimates of the rings
    first = ring_estimate(time, ring_taps(waves, "a"))
    second = ring_estimate(time, ring_taps(waves, "b"))

    # settling after each toggle
    worst = {}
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
        stamps, values = difference(ending_by(first, stop), ending_by(second, stop))
        smoothing = args.smooth if name == "to_fast" or args.smooth_low_power is None else args.smooth_low_power
        values = running_mean(stamps, values, smoothing)
        settle = settling_time(stamps, values, toggle, stop, final)
        if toggle + settle > window:
            raise MeasureError(f"after {where} the frequency difference is still outside 1% of its final value in the final "
                               "window, so the segment is too short to measure its settling")
        note(f"{where}: {name}, final difference {final * MHZ:.4f} MHz, settled in {settle * NS:.2f} ns")
        if name not in worst or settle > worst[name][0]:
            worst[name] = (settle, final)
    for name in ("to_low_power", "to_fast"):
        if name not in worst:
            raise MeasureError(f"the range never toggles {name.replace('_', ' ')}")

    # codes of the wrong sign after the first toggle
    samples = clock_samples(time, waves["clk"], vdd)
    samples = samples[samples > toggles[0][0]]
    valid = logic_at(time, waves["valid"], vdd, samples)
    if not valid.any():
        raise MeasureError("valid is never high after the first toggle, so no code can be judged")
    codes = sampled_codes(time, [waves[bit] for bit in CODE_BITS], vdd, samples)
    wrong = valid & (np.sign(codes) == -np.sign(args.input))
    note(f"settling: {len(samples)} clocks after the first toggle, {int(valid.sum())} of them valid")

    return [
        ("final_to_low_power_mhz", worst["to_low_power"][1] * MHZ),
        ("final_to_fast_mhz", worst["to_fast"][1] * MHZ),
        ("valid_codes", int(valid.sum())),
        ("to_low_power_ns", worst["to_low_power"][0] * NS),
        ("to_fast_ns", worst["to_fast"][0] * NS),
        ("wrong_sign_codes", int(wrong.sum())),
    ]


# convert

def convert(args):
    vdd = supply(args)
    waves = load(args, "convert.txt", ["clk", "vdiff", "valid", *CODE_BITS])
    time = waves.time

    # sample every clock
    samples = clock_samples(time, waves["clk"], vdd)
    valid = logic_at(time, waves["valid"], vdd, samples)
    codes = sampled_codes(time, [waves[bit] for bit in CODE_BITS], vdd, samples)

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
        if len(level_codes) < FEWEST_SAMPLES:
            raise MeasureError(f"vdiff {level:+.4f} V has {len(level_codes)} valid codes after the first {args.skip} "
                               f"clocks, fewer than {FEWEST_SAMPLES}")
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
            final = frequency(time, taps[0], taps[1], window, time[-1], what)
            stamps, values = ring_estimate(time, taps)
            if not len(stamps):
                raise MeasureError(f"{what}: the ring gives no frequency estimate")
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


# command line

BENCHES = {"tuning": tuning, "rejection": rejection, "settling": settling, "convert": convert, "startup": startup}


def arguments(argv):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    common.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply in V (default: $SIGNOFF_VDD)")

    parser = argparse.ArgumentParser(prog="python3 -m isophase.post", description="Print the figures of a testbench run.")
    benches = parser.add_subparsers(dest="bench", required=True)
    for name in ("tuning", "rejection"):
        bench = benches.add_parser(name, parents=[common])
        bench.add_argument("--settle", type=float, default=150e-9, help="settling time in s after each plateau begins")
        if name == "tuning":
            bench.add_argument("--full-scale", type=float, default=0.2, help="vdiff in V at which the swing is taken")
            bench.add_argument("--settle-low-power", type=float, help="settling time in s in the low-power range (default: --settle)")
    bench = benches.add_parser("settling", parents=[common])
    bench.add_argument("--final", type=float, default=300e-9, help="window in s at the end of a segment for its final value")
    bench.add_argument("--input", type=float, default=0.1, help="vdiff in V held during the run, for its sign")
    bench.add_argument("--final-low-power", type=float, help="the same after a toggle to low power (default: --final)")
    bench.add_argument("--smooth", type=float, default=0.0, help="window in s of the running mean of the estimate, 0 for none")
    bench.add_argument("--smooth-low-power", type=float, help="the same after a toggle to low power (default: --smooth)")
    bench = benches.add_parser("convert", parents=[common])
    bench.add_argument("--skip", type=int, default=8, help="clocks skipped at the start of each level")
    bench = benches.add_parser("startup", parents=[common])
    bench.add_argument("--final", type=float, default=300e-9, help="window in s at the end of each file for the final frequency")
    bench.add_argument("--final-low-power", type=float, help="the same for the low-power file (default: --final)")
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
