"""Bench variants for runs outside CI"""

import argparse
import re
import sys
from pathlib import Path

RINGS = " ".join(f"t{ring}{tap}" for ring in "ab" for tap in range(15))
LATCHES = " ".join(f"s{ring}{tap}" for ring in "ab" for tap in range(15))

SAMPLER = f"""Xsampler vdd 0 clk {RINGS} {LATCHES} sampler
Xdecoder_load 0 {LATCHES} decoder_loads"""

# plateau lengths in s; the first of each range also holds the start or the range change
FAST_FIRST = 700e-9
FAST = 350e-9
LOW_POWER_FIRST = 1.4e-6
LOW_POWER_FULL_SCALE = 1.9e-6
LOW_POWER = 1.3e-6
RAMP = 2e-9

# ring B of the three-edge bench started with five edges, at taps 0, 3, 6, 9 and 12
FIVE_EDGES = ".ic " + " ".join(f"v(xdut.tb{tap})={0.55 if tap % 3 == 1 else 0}" for tap in range(15))


class DeckError(Exception):
    pass


def statements(text):
    """Lines of a deck with their continuation lines joined, as (first line index, last line index, text)"""
    lines = text.split("\n")
    found = []
    for index, line in enumerate(lines):
        if line.startswith("+") and found:
            first, _, joined = found[-1]
            found[-1] = (first, index, joined + " " + line[1:].strip())
        else:
            found.append((index, index, line))
    return lines, found


def replace_statement(text, pattern, replacement, what):
    """Replace the one statement that matches pattern"""
    lines, found = statements(text)
    chosen = [entry for entry in found if re.match(pattern, entry[2], re.I)]
    if len(chosen) != 1:
        raise DeckError(f"the deck has {len(chosen)} {what}, not one")
    first, last, _ = chosen[0]
    return "\n".join(lines[:first] + replacement.split("\n") + lines[last + 1:])


def rooted(text):
    """Includes of bench and circuit files named from the project's root, so that the deck can sit in build/"""
    text = re.sub(r"(?im)^\.include\s+\.\./(\S+)", r".include \1", text)
    return re.sub(r"(?im)^\.include\s+(?!/|\$ROOT|circuit/)(\S+)", r".include bench/\1", text)


def with_sampler(text):
    """The held bench with the whole sampler and its decoder load in place of the latch load"""
    text = replace_statement(text, r"x\w+\s.*\blatch_load\s*$", SAMPLER, "latch load instances")
    text = re.sub(r"(?im)^\.include\s+latch_load\.sp\s*$", ".include loads.sp", text)
    if ".include loads.sp" not in text:
        raise DeckError("the deck does not include latch_load.sp")
    return rooted(text)


def schedule(levels):
    """Input and range sources and the stop time of a tuning run through the levels in each range

    Each range begins at the level nearest zero, whose plateau is the shortest to measure, so that the
    slow settling after the start or the range change costs least.
    """
    half = sorted(level / 2 for level in levels)
    first = min(half, key=abs)
    half.remove(first)
    order = [first] + half
    full_scale = max(abs(level) for level in order)
    plateaus = [(order[0], FAST_FIRST)] + [(level, FAST) for level in order[1:]]
    plateaus += [(order[0], LOW_POWER_FIRST)]
    plateaus += [(level, LOW_POWER_FULL_SCALE if abs(abs(level) - full_scale) < 1e-9 else LOW_POWER) for level in order[1:]]

    points, moment = [(0.0, order[0])], 0.0
    for count, (level, length) in enumerate(plateaus):
        if count:
            points += [(moment, points[-1][1]), (moment + RAMP, level)]
        if count == len(order):
            toggle = moment
        moment += length
    pwl = " ".join(f"{time * 1e9:.6g}{'n' * bool(time)} {value:.6g}" for time, value in points)
    source = f"Vhalf half 0 PWL({pwl})"
    range_source = f"Vrange rangeo 0 PWL(0 {{vdd}} {toggle * 1e9:.6g}n {{vdd}} {toggle * 1e9 + 0.05:.6g}n 0)"
    return source, range_source, moment


def with_levels(text, levels):
    """The tuning bench stepped through the input levels given in V, in each range"""
    source, range_source, stop = schedule(levels)
    text = replace_statement(text, r"vhalf\s", source, "Vhalf sources")
    text = replace_statement(text, r"vrange\s", range_source, "Vrange sources")
    text = replace_statement(text, r"tran\s", f"tran 100p {stop * 1e9:.6g}n", "tran lines")
    return rooted(text)


def with_five_edges(text):
    """The three-edge bench with ring B started with five edges instead of three"""
    text = replace_statement(text, r"\.ic\s+v\(xdut\.tb0\)", FIVE_EDGES, "starts of ring B")
    return rooted(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isophase.decks", description="Write a variant of a bench deck.")
    parser.add_argument("variant", choices=["sampler", "levels", "five_edges"])
    parser.add_argument("deck", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--levels", default="-0.2,-0.15,-0.1,-0.05,0,0.05,0.1,0.15,0.2", help="input levels in V, for levels")
    args = parser.parse_args(argv)
    try:
        text = args.deck.read_text()
        if args.variant == "sampler":
            text = with_sampler(text)
        elif args.variant == "five_edges":
            text = with_five_edges(text)
        else:
            text = with_levels(text, [float(level) for level in args.levels.split(",")])
    except (OSError, ValueError, DeckError) as error:
        print(f"error: {args.deck}: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}, the {args.variant} variant of {args.deck}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
