"""Figures of two bench variants side by side"""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")

# largest relative difference allowed for each kind of figure
FREQUENCY = 1e-3
SLOPE = 0.03
SLOPES = ("gain_mhz_per_v", "kvp_a_mhz_per_v", "kvp_b_mhz_per_v", "kcm_a_mhz_per_v", "kcm_b_mhz_per_v")


class CompareError(Exception):
    pass


def figures(folder):
    """Figures that the post script printed in each run folder of a bench, by run name"""
    runs = {}
    for log in sorted(Path(folder).glob("*/post.log")):
        found = {}
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    found[match[1]] = float(match[2])
                except ValueError:
                    raise CompareError(f"{log}: {line.strip()!r} is not a number") from None
        if not found:
            raise CompareError(f"{log} holds no figure, so its run failed")
        runs[log.parent.name] = found
    if not runs:
        raise CompareError(f"{folder} holds no run with a post.log")
    return runs


def tolerance(name):
    if name in SLOPES:
        return SLOPE
    if name.endswith("_mhz") or "_mhz_" in name:
        return FREQUENCY
    return None


def compare(first, second):
    """Rows of (run, figure, first, second, relative difference, within) for figures both runs printed"""
    rows = []
    for run in sorted(first):
        if run not in second:
            raise CompareError(f"run {run} is in one variant only")
        for name, value in first[run].items():
            bound = tolerance(name)
            if bound is None or name not in second[run]:
                continue
            other = second[run][name]
            relative = abs(other - value) / max(abs(value), 1e-30)
            rows.append((run, name, value, other, relative, relative <= bound))
    if not rows:
        raise CompareError("the two variants share no figure to compare")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isophase.compare",
                                     description="Compare the figures of the same bench in two variants.")
    parser.add_argument("first", help="a bench's folder of run folders, such as OUT/spec/rejection")
    parser.add_argument("second", help="the same bench in the other variant")
    args = parser.parse_args(argv)
    try:
        rows = compare(figures(args.first), figures(args.second))
    except (OSError, CompareError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{'run':<24} {'figure':<28} {'first':>12} {'second':>12} {'difference':>11}")
    for run, name, value, other, relative, within in rows:
        print(f"{run:<24} {name:<28} {value:12.6g} {other:12.6g} {relative * 100:10.4f}%{'' if within else '  outside'}")
    outside = sum(not row[-1] for row in rows)
    print(f"{len(rows)} figures compared, {outside} outside {FREQUENCY * 100:g}% for frequencies and {SLOPE * 100:g}% for "
          "gain, K_VP and K_CM")
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
