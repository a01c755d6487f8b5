"""Tests of the decoder replay on synthetic latch decisions"""

import re
from pathlib import Path

import numpy as np
import pytest

from isophase import replay
from isophase.measure import clock_samples
from isophase.replay import decode, main, read_changes, run_bench
from isophase.waves import MeasureError, read

SUPPLY = 1.2
PERIOD = 5e-9
CLOCKS = 48
LATCH_DELAY = 0.3e-9
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "replay"


def known_codes(seed=5):
    return np.random.default_rng(seed).integers(-12, 13, CLOCKS)


def replay_file(synthetic, path, codes, range_changes=(), flip=None, cosim=None):
    """A run with the latches deciding for codes, range high from the start and toggled at range_changes

    flip is (clock, points): at that clock, ring A's latch just past its ones follows the points until the next
    decision, each a time and a fraction of the way from its decided level to the other. cosim is (codes, valid)
    to write as co-simulated outputs, with range_sync high from the second clock on.
    """
    edges = PERIOD * (1 + np.arange(CLOCKS + 1))
    stop = edges[-1]
    clock_times, clock_values = synthetic.clock_points(edges, SUPPLY)
    range_times, range_values = synthetic.staircase(
        [(0.0, SUPPLY)] + [(moment, SUPPLY * (number % 2)) for number, moment in enumerate(range_changes)], 50e-12)
    points = np.array(flip[1]) if flip else np.zeros((0, 2))
    breaks = np.concatenate([clock_times, range_times, edges + LATCH_DELAY, edges + 0.2e-9, [1e-9], points[:, 0]])
    time = synthetic.time_grid(0, stop, breaks=breaks, step=0.5e-9)

    columns = {"time": time, "clk": np.interp(time, clock_times, clock_values), "range": np.interp(time, range_times, range_values)}
    columns |= synthetic.decoder_columns(time, edges[:CLOCKS], codes, SUPPLY, delay=LATCH_DELAY)
    if flip:
        clock, _ = flip
        tap = int(synthetic.ring_phases(codes)[0][clock])
        decided = SUPPLY * (synthetic.latch_bits(tap) >> tap & 1)
        inside = (time >= points[0, 0]) & (time < edges[clock + 1] + LATCH_DELAY)
        fraction = np.interp(time[inside], points[:, 0], points[:, 1])
        columns[f"sa{tap}"][inside] = decided + fraction * (SUPPLY - 2 * decided)
    if cosim:
        columns |= synthetic.code_columns(time, edges[:CLOCKS] + 0.2e-9, *cosim, SUPPLY, ranges=np.arange(CLOCKS) >= 1)
    synthetic.write_waves(path, columns)


def replayed(path):
    waves = read(path)
    samples = clock_samples(waves.time, waves["clk"], SUPPLY)
    assert len(samples) == CLOCKS
    return decode(waves).at(samples)


# timing of the co-simulation

def test_timing_matches_the_cosimulation():
    text = (ROOT / "bench" / "decoder_cosim.sp").read_text()
    bridge = re.search(r"(?m)^\.model decoder_in adc_bridge (.*)$", text)[1]
    logic = re.search(r"(?m)^\.model decoder_logic d_cosim .*$", text)[0]
    print(bridge, logic, sep="\n")
    settings = dict(re.findall(r"(\w+)=(\S+)", bridge))
    assert settings == {"in_low": "0.6", "in_high": "0.6", "rise_delay": "10p", "fall_delay": "10p"}
    assert replay.THRESHOLD == 0.6 and replay.BRIDGE_DELAY == 10e-12
    assert re.search(r"\bdelay=10p\b", logic) and replay.DECODER_DELAY == 10e-12

    # Icarus moves in steps of the finest precision, 1 ps in both the co-simulation and the replay
    for source in ("rtl/decoder.sv", "rtl/decoder_cosim.sv", "tb/decoder_replay.sv"):
        assert re.search(r"`timescale \d+\w?s / 1ps", (ROOT / source).read_text()), source
    assert replay.TICK == 1e-12


# known code sequence

def test_known_codes(synthetic, replay_bench, tmp_path):
    codes = known_codes()
    replay_file(synthetic, tmp_path / "convert.txt", codes)
    got, valid = replayed(tmp_path / "convert.txt")
    print("asked   ", codes)
    print("replayed", got)

    # range reads high after reset, which restarts the 16-clock hold of the fast range
    assert list(np.flatnonzero(~valid)) == list(range(18))
    assert list(valid) == list(~synthetic.decoder_holds(CLOCKS))
    assert list(got[valid]) == list(codes[valid])
    assert not got[~valid].any()


def test_range_change_holds_valid(synthetic, replay_bench, tmp_path):
    codes = known_codes(6)
    replay_file(synthetic, tmp_path / "settling.txt", codes, range_changes=[PERIOD * 20.8])
    got, valid = replayed(tmp_path / "settling.txt")
    print("valid", valid.astype(int))

    # range reads low at clock 20, and two synchroniser clocks later the 9-clock hold of the low-power range starts
    assert list(np.flatnonzero(~valid)) == list(range(18)) + list(range(22, 31))
    assert list(valid) == list(~synthetic.decoder_holds(CLOCKS, [20]))
    assert list(got[valid]) == list(codes[valid])


# latch flipped near the falling clock edge

# The clock's falling ramp runs between two saved points 50 ps apart, the second its first at or below 0.6 V.
# Each flip is given as points (time from that second point, fraction of the way to the flipped level), and
# whether the bridge passes it to the decoder before the clock. A flip whose ramp crosses 0.6 V after the
# clock's, but whose first point past 0.6 V is the clock's, reaches the decoder with the clock and is sampled.
FLIPS = {
    "before": ([(-20e-12, 1.0)], True),
    "with the clock": ([(0.0, 1.0)], True),
    "after": ([(20e-12, 1.0)], False),
    "ramp past 0.6 V on the clock's point": ([(-50e-12, 0.0), (0.0, 0.55), (20e-12, 1.0)], True),
    "ramp past 0.6 V after the clock's point": ([(-50e-12, 0.0), (0.0, 0.45), (20e-12, 1.0)], False),
    "10 mV short of 0.6 V": ([(-150e-12, 0.0), (-50e-12, 0.59 / 1.2)], False),
}


@pytest.mark.parametrize("case", FLIPS)
@pytest.mark.parametrize("direction, seed", [("rising", 6), ("falling", 7)])
def test_flip_near_the_falling_edge(synthetic, replay_bench, tmp_path, case, direction, seed):
    offsets, sampled = FLIPS[case]
    codes = known_codes(seed)

    # Flip a clock where ring A's ones end inside the word. Setting the Johnson bit just past them then moves
    # the phase up by one.
    phases = synthetic.ring_phases(codes)[0]
    clock = next(clock for clock in range(20, CLOCKS - 5) if phases[clock] <= 14)
    fall = PERIOD * (1 + clock) + PERIOD / 2 + 50e-12
    tap = int(phases[clock])
    assert synthetic.latch_bits(tap) >> tap & 1 == (direction == "falling")
    replay_file(synthetic, tmp_path / "convert.txt", codes, flip=(clock, [(fall + offset, volts) for offset, volts in offsets]))
    got, valid = replayed(tmp_path / "convert.txt")

    # a sampled flip moves the code three clocks later up by one and the next one down
    expected = codes.copy()
    if sampled:
        expected[clock + 3] += 1
        expected[clock + 4] -= 1
    print(case, "at clock", clock, "asked   ", codes[clock:clock + 6])
    print(case, "at clock", clock, "replayed", got[clock:clock + 6])
    assert list(valid) == list(~synthetic.decoder_holds(CLOCKS))
    assert list(got[valid]) == list(expected[valid])


# comparison with a co-simulated run

def test_compare(synthetic, replay_bench, tmp_path, capsys):
    codes = known_codes(8)
    valid = ~synthetic.decoder_holds(CLOCKS)
    replay_file(synthetic, tmp_path / "convert.txt", codes, cosim=(np.where(valid, codes, 0), valid))
    assert main(["compare", "convert", "--dir", str(tmp_path), "--vdd", str(SUPPLY)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "differing_clocks = 0" in out

    # one wrong co-simulated code
    wrong = np.where(valid, codes, 0)
    wrong[30] += 1
    replay_file(synthetic, tmp_path / "convert.txt", codes, cosim=(wrong, valid))
    assert main(["compare", "convert", "--dir", str(tmp_path), "--vdd", str(SUPPLY)]) == 1
    out, err = capsys.readouterr()
    print(out, err)
    assert "differing_clocks = 1" in out
    assert "differs from the co-simulated one on 1 clocks" in err


# unusable input

def test_missing_latch_column(synthetic, replay_bench, tmp_path):
    replay_file(synthetic, tmp_path / "convert.txt", known_codes())
    text = (tmp_path / "convert.txt").read_text().splitlines()
    column = text[0].split().index("sa7")
    rows = [" ".join(field for number, field in enumerate(line.split()) if number != column) for line in text]
    (tmp_path / "convert.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="convert.txt has no column sa7, so the decoder cannot be replayed"):
        decode(read(tmp_path / "convert.txt"))


@pytest.mark.parametrize("name, message", [
    ("short_word.txt", "line 2 is not a time and 33 bits"),
    ("letters.txt", "line 1 is not a time and 33 bits"),
    ("backwards.txt", "line 3 goes back in time"),
    ("empty.txt", "holds no events"),
])
def test_garbled_events(replay_bench, tmp_path, name, message):
    with pytest.raises(MeasureError, match=message):
        run_bench(CASES / name, tmp_path / "changes.txt")


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("0 000000 0 1\n1000 0x0101 1 1\n", "line 2 is not a time, six code bits, valid and range_sync"),
    ("0 000000 0 1\n1000 000101 1\n", "line 2 is not a time, six code bits, valid and range_sync"),
])
def test_garbled_changes(tmp_path, text, message):
    (tmp_path / "changes.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_changes(tmp_path / "changes.txt")


def test_missing_bench(tmp_path):
    with pytest.raises(MeasureError, match="decoder_replay.vvp is missing: build it with make rtl"):
        run_bench(CASES / "letters.txt", tmp_path / "changes.txt", tmp_path / "decoder_replay.vvp")


def test_missing_vvp(replay_bench, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="vvp is not on the path"):
        run_bench(CASES / "letters.txt", tmp_path / "changes.txt")


def test_decoder_never_reports(synthetic, tmp_path, monkeypatch):
    replay_file(synthetic, tmp_path / "convert.txt", known_codes())
    monkeypatch.setattr(replay, "run_bench", lambda events, changes, bench=None: Path(changes).write_text(""))
    with pytest.raises(MeasureError, match="convert_decoder_out.txt is empty"):
        decode(read(tmp_path / "convert.txt"))
