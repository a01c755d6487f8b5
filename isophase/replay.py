"""Decoder replay on saved latch decisions"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from isophase.measure import clock_samples, sampled_codes
from isophase.waves import MeasureError, logic_at, read

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build" / "rtl" / "decoder_replay.vvp"
COSIM = ROOT / "bench" / "decoder_cosim.sp"
NS = 1e9

# bridge and decoder timing of bench/decoder_cosim.sp
THRESHOLD = 0.6
BRIDGE_DELAY = 10e-12
DECODER_DELAY = 10e-12
TICK = 1e-12

LATCHES = [f"s{ring}{tap}" for ring in "ab" for tap in range(15)]
DECODER_INPUTS = ["clk", "rst_n", "range", *LATCHES]
WORD = ["clk", "rst_n", "range", *[f"sa{tap}" for tap in range(14, -1, -1)], *[f"sb{tap}" for tap in range(14, -1, -1)]]
CODE_BITS = [f"code{bit}" for bit in range(6)]
OUTPUTS = ["valid", "range_sync", *CODE_BITS]
SHOWN = 10


def note(text):
    print(text, flush=True)


@dataclass
class Decoded:
    """Code, valid and the synchronised range as step functions: each holds its value from its time until the next one"""
    times: np.ndarray
    codes: np.ndarray
    valid: np.ndarray
    ranges: np.ndarray

    def index(self, samples):
        index = np.searchsorted(self.times, samples, side="right") - 1
        if len(index) and index.min() < 0:
            raise MeasureError(f"the replayed decoder has no output before {self.times[0] * NS:.3f} ns, "
                               f"so the clock at {samples[np.argmin(index)] * NS:.3f} ns has no code")
        return index

    def at(self, samples):
        index = self.index(samples)
        return self.codes[index], self.valid[index]

    def range_at(self, samples):
        return self.ranges[self.index(samples)]


def input_events(waves):
    """Decoder input words at each picosecond tick where one changes, read as the input bridge reads them"""
    missing = [name for name in DECODER_INPUTS if name not in waves.columns]
    if missing:
        raise MeasureError(f"{waves.path.name} has no column {' '.join(missing)}, so the decoder cannot be replayed")
    levels = np.column_stack([waves[name] for name in WORD]) > THRESHOLD

    # The bridge takes the first row as it stands. Any later change shows at the first saved point past 0.6 V,
    # 10 ps later, on the whole picosecond below, where Icarus applies it. The file holds nine digits, so round
    # to a thousandth of a tick first, lest a time on a whole picosecond read a hair below it.
    ticks = np.floor(np.round((waves.time + BRIDGE_DELAY) / TICK, 3)).astype(np.int64)
    ticks[0] = 0

    # keep the last row of each tick, then only the ticks that change a bit
    last = np.append(np.flatnonzero(np.diff(ticks)), len(ticks) - 1)
    ticks, levels = ticks[last], levels[last]
    changed = np.concatenate([[True], (levels[1:] != levels[:-1]).any(axis=1)])
    return ticks[changed], levels[changed]


def write_events(path, ticks, levels):
    words = np.where(levels, "1", "0")
    lines = [f"{tick} {''.join(word)}\n" for tick, word in zip(ticks, words)]
    Path(path).write_text("".join(lines))


def run_bench(events, changes, bench=None):
    bench = BENCH if bench is None else bench
    vvp = shutil.which("vvp")
    if vvp is None:
        raise MeasureError("vvp is not on the path, so the decoder cannot be replayed")
    if not Path(bench).is_file():
        raise MeasureError(f"{bench} is missing: build it with make rtl")
    done = subprocess.run([vvp, "-n", str(bench), f"+events={events}", f"+changes={changes}"],
                          capture_output=True, text=True)
    output = (done.stdout + done.stderr).splitlines()
    complaints = [line.strip() for line in output if re.match(r"\s*(FATAL|ERROR|error|vvp error)\b", line, re.I)]
    if done.returncode != 0 or complaints:
        reason = complaints[0] if complaints else (output[-1].strip() if output else "no message")
        raise MeasureError(f"the decoder replay failed, vvp exited with {done.returncode}: {reason}")


def read_changes(path):
    """Times, codes, valid and range_sync from the replay bench's list of output changes"""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the decoder replay wrote nothing")
    times, codes, valid, ranges = [], [], [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if (len(fields) != 4 or not fields[0].isdigit() or not re.fullmatch("[01]{6}", fields[1])
                or fields[2] not in ("0", "1") or fields[3] not in ("0", "1")):
            raise MeasureError(f"{path.name} line {number} is not a time, six code bits, valid and range_sync: {line!r}")
        times.append(int(fields[0]) * TICK + DECODER_DELAY)
        code = int(fields[1], 2)
        codes.append(code - 64 if code >= 32 else code)
        valid.append(fields[2] == "1")
        ranges.append(fields[3] == "1")
    if not times:
        raise MeasureError(f"{path.name} is empty: the replayed decoder never set code or valid")
    return Decoded(np.array(times), np.array(codes), np.array(valid), np.array(ranges))


def decode(waves, bench=None):
    """Code and valid of rtl/decoder.sv run on the latch decisions of a bench's waveform file"""
    ticks, levels = input_events(waves)
    stem = waves.path.with_suffix("")
    events, changes = Path(f"{stem}_decoder_in.txt"), Path(f"{stem}_decoder_out.txt")
    write_events(events, ticks, levels)
    changes.unlink(missing_ok=True)
    run_bench(events, changes, bench)
    decoded = read_changes(changes)
    note(f"replay: {len(ticks)} input events from {waves.path.name}, {len(decoded.times)} output changes, "
         f"last at {decoded.times[-1] * NS:.3f} ns")
    return decoded


# comparison with the co-simulated decoder

def compare(args):
    if not args.dir:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give --dir")
    if args.vdd is None:
        raise MeasureError("no supply voltage: set SIGNOFF_VDD or give --vdd")
    waves = read(Path(args.dir) / f"{args.bench}.txt", ["clk", *DECODER_INPUTS, *OUTPUTS])
    time = waves.time

    # sample both decoders at every clock
    samples = clock_samples(time, waves["clk"], args.vdd)
    simulated = sampled_codes(time, [waves[bit] for bit in CODE_BITS], args.vdd, samples)
    simulated_valid = logic_at(time, waves["valid"], args.vdd, samples)
    simulated_range = logic_at(time, waves["range_sync"], args.vdd, samples)
    decoded = decode(waves)
    replayed, replayed_valid = decoded.at(samples)
    replayed_range = decoded.range_at(samples)

    # list the clocks that differ
    differ = np.flatnonzero((simulated != replayed) | (simulated_valid != replayed_valid) | (simulated_range != replayed_range))
    for index in differ[:SHOWN]:
        note(f"clock at {samples[index] * NS:.3f} ns: co-simulated code {simulated[index]:+d} valid {int(simulated_valid[index])} "
             f"range_sync {int(simulated_range[index])}, replayed code {replayed[index]:+d} valid {int(replayed_valid[index])} "
             f"range_sync {int(replayed_range[index])}")
    note(f"{args.bench}: {len(differ)} of {len(samples)} clocks differ, {int(simulated_valid.sum())} co-simulated "
         f"and {int(replayed_valid.sum())} replayed codes valid")
    return [("compared_clocks", len(samples)), ("differing_clocks", len(differ))]


# co-simulated deck

def cosim_deck(source, target, cosim=COSIM):
    """The deck with the decoder co-simulated, its outputs written beside the latch decisions"""
    source, target = Path(source), Path(target)
    lines = source.read_text().splitlines()
    control = [number for number, line in enumerate(lines) if line.strip().lower() == ".control"]
    writes = [number for number, line in enumerate(lines) if line.strip().lower().startswith("wrdata ")]
    if len(control) != 1 or len(writes) != 1:
        raise MeasureError(f"{source} needs one .control section and one wrdata line, and has {len(control)} and {len(writes)}")

    # point the includes at the same files from the new folder
    def moved(line):
        match = re.match(r"(?i)(\.include\s+)(\S+)(.*)", line)
        if not match or os.path.isabs(match[2]) or match[2].startswith("$"):
            return line
        return match[1] + os.path.relpath(source.parent / match[2], target.parent) + match[3]

    lines = [moved(line) for line in lines]
    lines[0] = lines[0] + ", decoder co-simulated"
    lines[writes[0]] += " " + " ".join(OUTPUTS)
    instance = [
        "* decoder co-simulation",
        f".include {os.path.relpath(cosim, target.parent)}",
        "Xdecoder clk rst_n range",
        "+ " + " ".join(f"sa{tap}" for tap in range(15)),
        "+ " + " ".join(f"sb{tap}" for tap in range(15)),
        "+ " + " ".join([*CODE_BITS, "valid", "range_sync"]) + " decoder_cosim",
        ".save " + " ".join(f"v({name})" for name in OUTPUTS),
        "",
    ]
    lines[control[0]:control[0]] = instance
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    note(f"{target}: {source} with the decoder co-simulated")


# command line

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m isophase.replay", description="Replay or check the decoder of a bench run.")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("compare", help="compare the replayed codes of a co-simulated run with its own")
    check.add_argument("bench", choices=["convert", "convert_low_power", "settling"])
    check.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    check.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply in V (default: $SIGNOFF_VDD)")
    deck = commands.add_parser("deck", help="write a variant of a deck with the decoder co-simulated")
    deck.add_argument("source", help="committed deck, for example bench/convert.sp")
    deck.add_argument("target", help="deck to write, for example build/decoding/convert_cosim.sp")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    try:
        if args.command == "deck":
            cosim_deck(args.source, args.target)
            return 0
        figures = compare(args)
    except MeasureError as error:
        print(f"error: {args.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    if dict(figures)["differing_clocks"]:
        print(f"error: compare: the replayed decoder differs from the co-simulated one on {dict(figures)['differing_clocks']} clocks",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
