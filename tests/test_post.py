"""Tests of the testbench figures on synthetic runs"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from isophase.measure import STAGES
from isophase.post import main, one_edge_time, rejection_db

SUPPLY = 1.2
ROOT = Path(__file__).resolve().parents[1]


def run_post(capsys, folder, bench, *options):
    capsys.readouterr()
    code = main([bench, "--dir", str(folder), "--vdd", str(SUPPLY), *map(str, options)])
    out, err = capsys.readouterr()
    print(out + err)
    figures = {}
    for line in out.splitlines():
        if "=" in line:
            name, value = line.split(" = ")
            assert name not in figures
            figures[name] = float(value)
    return code, figures, err


def piecewise(starts, values):
    starts, values = np.asarray(starts), np.asarray(values)
    return lambda time: values[np.searchsorted(starts, time, side="right") - 1]


def tap_columns(synthetic, time, events, rail, taps=4, ring="a", bare=False):
    voltages = synthetic.ring_taps(time, events, rail, taps)
    return {(f"t{ring}{tap}" if bare else f"v(t{ring}{tap})"): voltage for tap, voltage in enumerate(voltages)}


# tuning

FAST = {-0.2: (22.0, 69.0), -0.1: (34.0, 57.0), 0.0: (45.0, 45.5), 0.1: (57.0, 35.0), 0.2: (70.0, 24.0)}
LOW_POWER = {-0.2: (3.1, 8.9), -0.1: (4.1, 7.0), 0.0: (5.6, 5.5), 0.1: (7.2, 4.0), 0.2: (8.9, 2.7)}


def mirrored(curve):
    return {-level: (second, first) for level, (first, second) in curve.items()}


def tuning_file(synthetic, folder, table, drift=0.0):
    starts, moment = [], 0.0
    for fast, *_ in table:
        starts.append(moment)
        moment += 400e-9 if fast else 2e-6
    stop = moment

    range_times, range_values = synthetic.staircase([(start, SUPPLY * row[0]) for start, row in zip(starts, table)], 50e-12)
    vdiff_times, vdiff_values = synthetic.staircase([(start, row[1]) for start, row in zip(starts, table)], 1e-9)
    steady = piecewise(starts, [row[2] * 1e6 for row in table])
    second = piecewise(starts, [row[3] * 1e6 for row in table])

    # ring A creeps up by drift of itself over each plateau
    begin = piecewise(starts, starts)
    length = piecewise(starts, np.diff(starts + [stop]))
    first = lambda moment: steady(moment) * (1 + drift * (moment - begin(moment)) / length(moment))
    events = [synthetic.ring_events(first, 3e-9, stop, 1.1), synthetic.ring_events(second, 4e-9, stop, 1.1)]
    time = synthetic.time_grid(0, stop, *events, breaks=np.concatenate([range_times, vdiff_times]))
    rail = piecewise(starts, [0.6 if row[0] else 0.5 for row in table])(time)

    columns = {"time": time, "range": np.interp(time, range_times, range_values), "vdiff": np.interp(time, vdiff_times, vdiff_values)}
    columns |= tap_columns(synthetic, time, events[0], rail, STAGES, "a")
    columns |= tap_columns(synthetic, time, events[1], rail, STAGES, "b", bare=True)
    return synthetic.write_waves(folder / "tuning.txt", columns)


def tuning_table(fast, low_power, low_power_first=False, descending=False):
    rows = []
    for flag, curve in ((1, fast), (0, low_power)):
        levels = sorted(curve, reverse=descending)
        rows.append([(flag, level, *curve[level]) for level in levels])
    if low_power_first:
        rows.reverse()
    return rows[0] + rows[1]


@pytest.mark.parametrize("flip", [False, True])
def test_tuning(synthetic, tmp_path, capsys, flip):
    fast, low_power = (mirrored(FAST), mirrored(LOW_POWER)) if flip else (FAST, LOW_POWER)
    tuning_file(synthetic, tmp_path, tuning_table(fast, low_power, low_power_first=flip, descending=flip))
    code, figures, err = run_post(capsys, tmp_path, "tuning", "--settle", 150e-9)
    assert code == 0, err
    assert figures["fast_min_mhz"] == pytest.approx(22.0, rel=1e-4)
    assert figures["fast_max_mhz"] == pytest.approx(70.0, rel=1e-4)
    assert figures["fast_swing_mhz"] == pytest.approx(21.5, rel=1e-4)
    assert figures["low_power_min_mhz"] == pytest.approx(2.7, rel=1e-4)
    assert figures["low_power_max_mhz"] == pytest.approx(8.9, rel=1e-4)
    assert figures["low_power_swing_mhz"] == pytest.approx(2.5, rel=1e-4)
    assert figures["fast_a_mhz_p200mv"] == pytest.approx(fast[0.2][0], rel=1e-4)
    assert figures["fast_b_mhz_n100mv"] == pytest.approx(fast[-0.1][1], rel=1e-4)
    assert figures["low_power_a_mhz_0mv"] == pytest.approx(low_power[0.0][0], rel=1e-4)


def test_tuning_at_three_levels(synthetic, tmp_path, capsys):
    ends = lambda curve: {level: curve[level] for level in (-0.2, 0.0, 0.2)}
    tuning_file(synthetic, tmp_path, tuning_table(ends(FAST), ends(LOW_POWER)))
    code, figures, err = run_post(capsys, tmp_path, "tuning", "--settle", 150e-9)
    assert code == 0, err
    assert figures["fast_swing_mhz"] == pytest.approx(21.5, rel=1e-4)
    assert figures["low_power_min_mhz"] == pytest.approx(2.7, rel=1e-4)
    assert figures["fast_monotonic"] == 1 and figures["low_power_monotonic"] == 1


def test_tuning_needs_three_levels(synthetic, tmp_path, capsys):
    fast = {level: FAST[level] for level in (-0.2, 0.2)}
    tuning_file(synthetic, tmp_path, tuning_table(fast, LOW_POWER))
    code, figures, err = run_post(capsys, tmp_path, "tuning")
    assert code == 1 and not figures
    assert "fast range has 2 vdiff levels, fewer than 3" in err


def test_tuning_flags_a_curve_that_turns_back(synthetic, tmp_path, capsys):
    low_power = dict(LOW_POWER)
    low_power[0.1] = (9.2, 4.0)
    tuning_file(synthetic, tmp_path, tuning_table(FAST, low_power))
    code, figures, err = run_post(capsys, tmp_path, "tuning", "--settle", 150e-9)
    assert code == 0, err
    assert figures["fast_monotonic"] == 1 and figures["low_power_monotonic"] == 0


def test_tuning_fails_on_a_drifting_plateau(synthetic, tmp_path, capsys):
    tuning_file(synthetic, tmp_path, tuning_table(FAST, LOW_POWER), drift=0.01)
    code, figures, err = run_post(capsys, tmp_path, "tuning", "--settle", 150e-9)
    assert code == 1 and not figures
    assert "drifts" in err and "more than 0.001" in err


def test_tuning_needs_the_full_scale(synthetic, tmp_path, capsys):
    low_power = dict(LOW_POWER)
    low_power[0.15] = low_power.pop(0.2)
    low_power[0.05] = (6.4, 4.7)
    tuning_file(synthetic, tmp_path, tuning_table(FAST, low_power))
    code, figures, err = run_post(capsys, tmp_path, "tuning")
    assert code == 1 and not figures
    assert "low_power range has no plateau at vdiff +0.200 V" in err


# rejection

AHEAD = [
    (1.20, 0.800, 0.00, 45.30, 44.70),
    (1.23, 0.800, 0.00, 45.39, 44.76),
    (1.17, 0.800, 0.00, 45.21, 44.64),
    (1.20, 0.825, 0.00, 45.32, 44.71),
    (1.20, 0.775, 0.00, 45.28, 44.69),
    (1.20, 0.800, 0.02, 47.70, 42.30),
]
BEHIND = [
    (1.20, 0.800, 0.00, 44.60, 45.40),
    (1.20, 0.800, -0.02, 42.20, 47.80),
    (1.20, 0.800, 0.00, 44.60, 45.40),
    (1.20, 0.775, 0.00, 44.58, 45.41),
    (1.20, 0.825, 0.00, 44.62, 45.39),
    (1.17, 0.800, 0.00, 44.50, 45.33),
    (1.23, 0.800, 0.00, 44.70, 45.45),
]


def rejection_file(synthetic, folder, table, creep=None):
    """creep is (plateau, hertz per second) for ring A"""
    starts = [index * 500e-9 for index in range(len(table))]
    stop = len(table) * 500e-9
    steady = piecewise(starts, [row[3] * 1e6 for row in table])
    first = steady
    if creep:
        plateau, slope = creep
        first = lambda moment: steady(moment) + slope * min(max(moment - starts[plateau], 0), 500e-9)
    events = [
        synthetic.ring_events(first, 3e-9, stop, 1.1),
        synthetic.ring_events(piecewise(starts, [row[4] * 1e6 for row in table]), 4e-9, stop, 0.9),
    ]
    sources = {}
    for column, name in enumerate(("vdd", "vcm", "vdiff")):
        sources[name] = synthetic.staircase([(start, row[column]) for start, row in zip(starts, table)], 1e-9)
    time = synthetic.time_grid(0, stop, *events, breaks=np.concatenate([times for times, _ in sources.values()]))

    columns = {"time": time} | {name: np.interp(time, *points) for name, points in sources.items()}
    columns |= tap_columns(synthetic, time, events[0], 0.6, STAGES, "a")
    columns |= tap_columns(synthetic, time, events[1], 0.6, STAGES, "b")
    return synthetic.write_waves(folder / "rejection.txt", columns)


@pytest.mark.parametrize("table, expected", [
    (AHEAD, {"psrr_db": 20 * math.log10(240), "cmrr_db": 20 * math.log10(600), "mismatch_pct": 100 * 0.6 / 45,
             "gain_mhz_per_v": 240, "kvp_a_mhz_per_v": 3.0, "kvp_b_mhz_per_v": 2.0, "nominal_a_mhz": 45.3}),
    (BEHIND, {"psrr_db": 20 * math.log10(180), "cmrr_db": 20 * math.log10(200), "mismatch_pct": -100 * 0.8 / 45,
              "gain_mhz_per_v": 240, "kvp_a_mhz_per_v": 0.2 / 0.06, "kvp_b_mhz_per_v": 2.0, "nominal_a_mhz": 44.6}),
])
def test_rejection(synthetic, tmp_path, capsys, table, expected):
    rejection_file(synthetic, tmp_path, table)
    code, figures, err = run_post(capsys, tmp_path, "rejection", "--settle", 150e-9)
    assert code == 0, err
    for name in ("psrr_db", "cmrr_db"):
        assert figures[name] == pytest.approx(expected[name], abs=0.05)
    for name in ("mismatch_pct", "gain_mhz_per_v", "kvp_a_mhz_per_v", "kvp_b_mhz_per_v", "nominal_a_mhz"):
        assert figures[name] == pytest.approx(expected[name], rel=2e-3)


def test_rejection_below_the_floor_prints_its_bound(synthetic, tmp_path, capsys):
    flat = [(vdd, vcm, vdiff, 45.30, 44.70) if vdiff == 0 else row for row in AHEAD for vdd, vcm, vdiff, *_ in [row]]
    slope = 2e3 / 175e-9
    rejection_file(synthetic, tmp_path, flat, creep=(5, slope))
    code, figures, err = run_post(capsys, tmp_path, "rejection", "--settle", 150e-9)
    assert code == 0, err
    floor = slope * 175e-9
    bound = 20 * math.log10(0.06 * 240e6 / (3 * floor))
    print(f"floor {figures['floor_khz']:.3f} kHz against {floor / 1e3:.3f}, bound {bound:.2f} dB")
    assert figures["floor_khz"] == pytest.approx(floor / 1e3, rel=0.02)
    assert figures["psrr_db"] == pytest.approx(bound, abs=0.2)
    assert figures["psrr_floor_db"] == pytest.approx(bound, abs=0.2)
    assert figures["cmrr_db"] == pytest.approx(20 * math.log10(0.05 * 240e6 / (3 * floor)), abs=0.2)
    assert "the rejection is above it" in err or "the rejection is above it" in capsys.readouterr().out


def test_rejection_fails_on_a_drifting_plateau(synthetic, tmp_path, capsys):
    rejection_file(synthetic, tmp_path, AHEAD, creep=(1, 20e3 / 175e-9))
    code, figures, err = run_post(capsys, tmp_path, "rejection", "--settle", 150e-9)
    assert code == 1 and not figures
    assert "plateau 2 (supply up): the frequency difference drifts" in err
    assert "more than a tenth of the" in err and "kHz supply band" in err


def test_rejection_needs_one_condition_a_step(synthetic, tmp_path, capsys):
    table = AHEAD[:5] + [(1.23, 0.8, 0.02, 47.7, 42.3)]
    rejection_file(synthetic, tmp_path, table)
    code, figures, err = run_post(capsys, tmp_path, "rejection")
    assert code == 1 and not figures
    assert "plateau 6 moves vdd and vdiff at once" in err


def test_rejection_needs_a_gain_step(synthetic, tmp_path, capsys):
    rejection_file(synthetic, tmp_path, AHEAD[:5])
    code, figures, err = run_post(capsys, tmp_path, "rejection")
    assert code == 1 and not figures
    assert "no gain step plateau" in err


def test_rejection_caps_an_unmoved_difference(capsys):
    assert rejection_db(0.06, 240e6, 0.0, "PSRR") == 200
    assert "cap of 200 dB" in capsys.readouterr().out
    assert rejection_db(0.06, 240e6, 0.06e6, "PSRR") == pytest.approx(20 * math.log10(240))
    assert rejection_db(-0.06, 240e6, 0.06e6, "PSRR") == pytest.approx(20 * math.log10(240))


# settling

FAST_RINGS = (57e6, 33e6)
LOW_POWER_RINGS = (10.6e6, 6.0e6)
QUIET = 8


def exponential_segments(initial, toggles, levels, constants):
    segments = []
    for moment, level, constant in zip(toggles, levels, constants):
        start = segments_value(segments, moment, initial)
        segments.append((moment, start, level, constant))
    return lambda time: segments_value(segments, time, initial), segments


def segments_value(segments, time, initial):
    current = [segment for segment in segments if segment[0] <= time]
    if not current:
        return initial
    moment, start, level, constant = current[-1]
    return level + (start - level) * math.exp(-(time - moment) / constant)


def settling_file(synthetic, folder, toggles, constants, stop, sign=1, wrong=(), quiet_wrong=(), early_wrong=(), taps=4,
                  late_switch=None):
    """Start in the fast range and toggle at each of toggles; wrong, quiet_wrong and early_wrong are times of
    wrong-sign codes after the first toggle, in the decoder's hold after a toggle, and before the first toggle

    Each toggle lies 100 ps after a clock edge, where the decoder's range_sync switches the circuit, and the
    request comes between the two edges before. late_switch moves that toggle of the circuit's pin one clock
    later than the decoder's, the rings still following the toggles."""
    fast = [index % 2 == 1 for index in range(len(toggles))]
    curves = []
    for ring in (0, 1):
        levels = [FAST_RINGS[ring] if flag else LOW_POWER_RINGS[ring] for flag in fast]
        curves.append(exponential_segments(FAST_RINGS[ring], toggles, levels, constants))
    events = [synthetic.ring_events(curves[ring][0], 3e-9 + ring * 1e-9, stop, 1.1) for ring in (0, 1)]

    # clock, range request and the circuit's range pin
    in_fast = piecewise([0, *toggles], [True, *fast])
    edges = synthetic.clock_edges(2e-9, stop, lambda moment: 5e-9 if in_fast(moment) else 40e-9)
    clock_times, clock_values = synthetic.clock_points(edges, SUPPLY)
    switched = np.searchsorted(edges, toggles) - 1
    assert np.allclose(edges[switched] + 0.1e-9, toggles, rtol=0, atol=1e-12)
    requests = edges[switched - 2] + 0.4 * (edges[switched - 1] - edges[switched - 2])
    range_times, range_values = synthetic.staircase([(0, SUPPLY)] + [(moment, SUPPLY * flag) for moment, flag in zip(requests, fast)], 50e-12)
    pins = [edges[switched[number] + 1] + 0.1e-9 if number == late_switch else moment for number, moment in enumerate(toggles)]
    switch_times, switch_values = synthetic.staircase([(0, SUPPLY)] + [(moment, SUPPLY * flag) for moment, flag in zip(pins, fast)], 50e-12)

    # Codes, wrong where asked. The decoder itself holds valid low after reset and after each toggle, so that a
    # wrong code asked for in a hold never shows.
    codes = np.full(len(edges), 2 * sign)
    for moments, code in ((wrong, -3), (quiet_wrong, -5), (early_wrong, -1)):
        for moment in moments:
            codes[np.searchsorted(edges, moment)] = code * sign
    held = synthetic.decoder_holds(len(edges), np.searchsorted(edges, requests))
    assert held[np.searchsorted(edges, quiet_wrong)].all() and not held[np.searchsorted(edges, [*wrong, *early_wrong])].any()

    breaks = np.concatenate([range_times, switch_times, clock_times, edges + 0.3e-9])
    time = synthetic.time_grid(0, stop, *events, breaks=breaks, points=6)
    columns = {"time": time, "range": np.interp(time, range_times, range_values),
               "range_switch": np.interp(time, switch_times, switch_values), "clk": np.interp(time, clock_times, clock_values)}
    columns |= synthetic.decoder_columns(time, edges, codes, SUPPLY)
    columns |= tap_columns(synthetic, time, events[0], 0.6, taps, "a")
    columns |= tap_columns(synthetic, time, events[1], 0.6, taps, "b")
    synthetic.write_waves(folder / "settling.txt", columns)

    # analytic settling of the difference, both rings with one time constant
    expected = []
    for (moment, start_a, level_a, constant), (_, start_b, level_b, _) in zip(curves[0][1], curves[1][1]):
        final = level_a - level_b
        expected.append(constant * math.log(abs(start_a - start_b - final) / (0.01 * abs(final))))
    return expected


def test_settling(synthetic, replay_bench, tmp_path, capsys):
    toggles = [602.1e-9, 2607.1e-9]
    expected = settling_file(synthetic, tmp_path, toggles, [57e-9, 15e-9], 3.8e-6,
                                wrong=[1.1e-6, 1.5e-6, 3.0e-6], quiet_wrong=[0.7e-6, 2.62e-6], early_wrong=[0.2e-6, 0.4e-6], taps=15)
    print("analytic settling in ns", np.round(np.array(expected) * 1e9, 2))
    code, figures, err = run_post(capsys, tmp_path, "settling", "--final", 1e-6, "--input", 0.1)
    assert code == 0, err
    assert figures["to_low_power_ns"] == pytest.approx(expected[0] * 1e9, abs=4)
    assert figures["to_fast_ns"] == pytest.approx(expected[1] * 1e9, abs=2)
    assert figures["final_to_low_power_mhz"] == pytest.approx(4.6, rel=1e-3)
    assert figures["final_to_fast_mhz"] == pytest.approx(24, rel=1e-3)
    assert figures["wrong_sign_codes"] == 3

    # After the change to low power the difference settles in about 344 ns, and the decoder's hold counts phase
    # again from 205 ns. The four codes that begin 205 ns, 245 ns, 285 ns and 325 ns after the change are counted.
    # The change to the fast range settles in about 66 ns, within its hold.
    assert figures["unsettled_valid_codes"] == 4


def test_settling_fails_when_the_pin_lags_the_decoder(synthetic, replay_bench, tmp_path, capsys):
    settling_file(synthetic, tmp_path, [602.1e-9, 2607.1e-9], [60e-9, 15e-9], 3.8e-6, taps=15, late_switch=1)
    code, figures, err = run_post(capsys, tmp_path, "settling", "--final", 1e-6, "--input", 0.1)
    assert code == 1 and not figures
    assert "range_switch differs from the decoder's range_sync on 1 clocks, first at 2617.0" in err


def test_settling_reports_the_worst_toggle(synthetic, replay_bench, tmp_path, capsys):
    # Without a running mean the difference of the two rings' estimates ripples by about 0.1%, which moves
    # the exit from the 1% band by up to about 6 ns here.
    toggles = [602.1e-9, 2607.1e-9, 3802.1e-9, 5807.1e-9]
    for constants in ([60e-9, 10e-9, 30e-9, 20e-9], [30e-9, 20e-9, 60e-9, 10e-9]):
        expected = settling_file(synthetic, tmp_path, toggles, constants, 7.0e-6, sign=-1, wrong=[4.5e-6], taps=15)
        code, figures, err = run_post(capsys, tmp_path, "settling", "--final", 1e-6, "--input", -0.1)
        assert code == 0, err
        assert figures["to_low_power_ns"] == pytest.approx(max(expected[0], expected[2]) * 1e9, abs=8)
        assert figures["to_fast_ns"] == pytest.approx(max(expected[1], expected[3]) * 1e9, abs=6)
        assert figures["wrong_sign_codes"] == 1


def test_settling_fails_on_a_drifting_final_window(synthetic, replay_bench, tmp_path, capsys):
    settling_file(synthetic, tmp_path, [602.1e-9, 2607.1e-9], [600e-9, 15e-9], 3.8e-6, taps=15)
    code, figures, err = run_post(capsys, tmp_path, "settling", "--final", 1e-6)
    assert code == 1 and not figures
    assert "drifts" in err and "within the final window after the toggle at 602.1 ns" in err


def test_settling_needs_a_long_final_window(synthetic, replay_bench, tmp_path, capsys):
    settling_file(synthetic, tmp_path, [602.1e-9, 2607.1e-9], [60e-9, 15e-9], 3.8e-6, taps=15)
    code, figures, err = run_post(capsys, tmp_path, "settling", "--final", 0.15e-6)
    assert code == 1 and not figures
    assert "no stage crosses twice" in err and "so the window holds no whole period" in err


# convert

CONVERT_LEVELS = [0.010, -0.150, 0.150, -0.040, 0.040, -0.010]
COUNTED = 50
TOGGLED_LEVEL = 2


def level_codes(mean, generator):
    """COUNTED codes whose mean is exactly mean, in a shuffled order"""
    low = math.floor(mean)
    high = round((mean - low) * COUNTED)
    codes = np.array([low + 1] * high + [low] * (COUNTED - high))
    generator.shuffle(codes)
    return codes


def convert_file(synthetic, folder, means, counted=COUNTED, waves="convert", pin_lag=0):
    """Each level holds 8 clocks of a wrong code first, then the counted ones

    The decoder holds valid low over the first 18 clocks, after reset, and after each of two range toggles in the
    third level, 9 clocks after the first and 16 after the second. Those clocks come between the counted ones.
    A file named other than convert also holds range_switch, the circuit's range pin, which follows the decoder's
    range_sync 100 ps after its clock edge, pin_lag clocks late.
    """
    generator = np.random.default_rng(3)
    period = 5e-9

    # codes of each level, wrong ones where the decoder holds
    codes, starts, toggles = [], [], []
    for index, (level, mean) in enumerate(zip(CONVERT_LEVELS, means)):
        kept = list(level_codes(mean, generator))[:counted]
        junk = -int(np.sign(level)) * 20
        starts.append(len(codes))
        codes += [junk] * QUIET
        if index == TOGGLED_LEVEL:
            toggles = [len(codes) + 10, len(codes) + 22]
        while kept:
            held = synthetic.decoder_holds(len(codes) + 1, toggles)[-1]
            codes.append(junk if held else kept.pop())
    edges = period * (1 + np.arange(len(codes) + 1))

    # vdiff levels, range toggles and clock
    changes = [(0.0, CONVERT_LEVELS[0])] + [(edges[start] - period / 2, level) for start, level in zip(starts[1:], CONVERT_LEVELS[1:])]
    vdiff_times, vdiff_values = synthetic.staircase(changes, 0.5e-9)
    range_times, range_values = synthetic.staircase(
        [(0.0, SUPPLY)] + [(edges[clock] - 0.3 * period, SUPPLY * number) for number, clock in enumerate(toggles)], 50e-12)
    clock_times, clock_values = synthetic.clock_points(edges, SUPPLY)
    breaks = np.concatenate([vdiff_times, range_times, clock_times, edges + 0.3e-9])
    time = synthetic.time_grid(0, edges[-1], breaks=breaks, step=0.5e-9)

    columns = {"time": time, "clk": np.interp(time, clock_times, clock_values), "range": np.interp(time, range_times, range_values),
               "vdiff": np.interp(time, vdiff_times, vdiff_values)}
    columns |= synthetic.decoder_columns(time, edges[:-1], codes, SUPPLY)
    if waves != "convert":
        switch_times, switch_values = synthetic.staircase(
            [(0.0, SUPPLY)] + [(edges[clock + 1 + pin_lag] + 0.1e-9, SUPPLY * number) for number, clock in enumerate(toggles)], 50e-12)
        columns["range_switch"] = np.interp(time, switch_times, switch_values)
    synthetic.write_waves(folder / f"{waves}.txt", columns)


def test_convert(synthetic, replay_bench, tmp_path, capsys):
    means = [38 * level for level in CONVERT_LEVELS]
    convert_file(synthetic, tmp_path, means)
    code, figures, err = run_post(capsys, tmp_path, "convert")
    assert code == 0, err
    assert figures["errors"] == 0
    assert figures["codes_per_volt"] == pytest.approx(38, rel=1e-6)
    assert figures["mean_code_n150mv"] == pytest.approx(-5.7)
    assert figures["mean_code_p10mv"] == pytest.approx(0.38)


@pytest.mark.parametrize("means, errors", [
    ({0.010: 0.0, -0.010: 0.0}, 3),
    ({0.040: 0.30}, 1),
    ({-0.040: 0.5}, 2),
])
def test_convert_counts_wrong_sign_and_order(synthetic, replay_bench, tmp_path, capsys, means, errors):
    convert_file(synthetic, tmp_path, [means.get(level, 38 * level) for level in CONVERT_LEVELS])
    code, figures, err = run_post(capsys, tmp_path, "convert")
    assert code == 0, err
    assert figures["errors"] == errors


def test_convert_checks_the_range_pin(synthetic, replay_bench, tmp_path, capsys):
    convert_file(synthetic, tmp_path, [38 * level for level in CONVERT_LEVELS], waves="convert_low_power")
    code, figures, err = run_post(capsys, tmp_path, "convert", "--waves", "convert_low_power", "--fewest", 16)
    assert code == 0, err
    assert figures["errors"] == 0

    convert_file(synthetic, tmp_path, [38 * level for level in CONVERT_LEVELS], waves="convert_low_power", pin_lag=1)
    code, figures, err = run_post(capsys, tmp_path, "convert", "--waves", "convert_low_power", "--fewest", 16)
    assert code == 1 and not figures
    assert "range_switch differs from the decoder's range_sync on 2 clocks" in err


def test_convert_needs_32_valid_codes(synthetic, replay_bench, tmp_path, capsys):
    convert_file(synthetic, tmp_path, [38 * level for level in CONVERT_LEVELS], counted=31)
    code, figures, err = run_post(capsys, tmp_path, "convert")
    assert code == 1 and not figures
    assert "31 valid codes after the first 8 clocks, fewer than 32" in err


# startup

RAMP = (20e-9, 120e-9)
SUPPLY_AT_90 = RAMP[0] + 0.9 * (RAMP[1] - RAMP[0])


def startup_file(synthetic, path, rings, stop):
    """rings: (start, time constant, final frequency) of each ring, which begins at half its final frequency"""
    events = []
    for start, constant, final in rings:
        hertz = lambda time, start=start, constant=constant, final=final: final * (1 - 0.5 * math.exp(-(time - start) / constant))
        events.append(synthetic.ring_events(hertz, start, stop))
    supply_times, supply_values = np.array([0, RAMP[0], RAMP[1], stop]), np.array([0, 0, SUPPLY, SUPPLY])
    time = synthetic.time_grid(0, stop, *events, breaks=supply_times)
    rail = 0.6 * np.interp(time, supply_times, supply_values) / SUPPLY

    columns = {"time": time, "vdd": np.interp(time, supply_times, supply_values)}
    columns |= tap_columns(synthetic, time, events[0], rail, STAGES, "a")
    columns |= tap_columns(synthetic, time, events[1], rail, STAGES, "b")
    synthetic.write_waves(path, columns)
    return [(start + constant * math.log(50) - SUPPLY_AT_90) * 1e9 for start, constant, _ in rings]


@pytest.mark.parametrize("fast_constants, low_power_constants", [((50e-9, 30e-9), (120e-9, 200e-9)), ((30e-9, 120e-9), (100e-9, 90e-9))])
def test_startup(synthetic, tmp_path, capsys, fast_constants, low_power_constants):
    fast = startup_file(synthetic, tmp_path / "startup_fast.txt",
                        [(60e-9, fast_constants[0], 45e6), (80e-9, fast_constants[1], 45.5e6)], 2.4e-6)
    low_power = startup_file(synthetic, tmp_path / "startup_low_power.txt",
                             [(70e-9, low_power_constants[0], 8e6), (90e-9, low_power_constants[1], 7.6e6)], 3.0e-6)
    print("analytic start in ns", np.round(fast, 2), np.round(low_power, 2))
    code, figures, err = run_post(capsys, tmp_path, "startup", "--final", 1e-6)
    assert code == 0, err
    assert figures["start_fast_a_ns"] == pytest.approx(fast[0], abs=2)
    assert figures["start_fast_b_ns"] == pytest.approx(fast[1], abs=2)
    assert figures["start_low_power_a_ns"] == pytest.approx(low_power[0], abs=10)
    assert figures["start_low_power_b_ns"] == pytest.approx(low_power[1], abs=10)
    assert figures["start_fast_ns"] == pytest.approx(max(fast), abs=2)
    assert figures["start_low_power_ns"] == pytest.approx(max(low_power), abs=10)
    assert figures["start_ns"] == pytest.approx(max(fast + low_power), abs=10)


def test_startup_ring_that_never_oscillates(synthetic, tmp_path, capsys):
    startup_file(synthetic, tmp_path / "startup_fast.txt", [(60e-9, 50e-9, 45e6), (2.0e-6, 30e-9, 45e6)], 1.6e-6)
    startup_file(synthetic, tmp_path / "startup_low_power.txt", [(70e-9, 60e-9, 8e6), (90e-9, 40e-9, 7.6e6)], 2.4e-6)
    code, figures, err = run_post(capsys, tmp_path, "startup", "--final", 1e-6)
    assert code == 1 and not figures
    assert "ring B, final window of startup_fast.txt: no stage crosses twice" in err


def test_startup_fails_before_the_ring_settles(synthetic, tmp_path, capsys):
    startup_file(synthetic, tmp_path / "startup_fast.txt", [(60e-9, 50e-9, 45e6), (80e-9, 600e-9, 45e6)], 2.4e-6)
    startup_file(synthetic, tmp_path / "startup_low_power.txt", [(70e-9, 60e-9, 8e6), (90e-9, 40e-9, 7.6e6)], 3.0e-6)
    code, figures, err = run_post(capsys, tmp_path, "startup", "--final", 1e-6)
    assert code == 1 and not figures
    assert "ring B, final window of startup_fast.txt: the frequency drifts" in err


# three edges

def mode_taps(time, switch, delay=0.65e-9, rail=0.6):
    """Taps of a ring with three edges five stages apart up to switch, and with one edge after it"""
    edges = np.where(time < switch, 3, 1)
    period = 2 * STAGES * delay / edges
    taps = []
    for tap in range(STAGES):
        phase = 2 * np.pi * (time - tap * delay) / period + np.pi * tap
        taps.append(rail / 2 * (1 + np.tanh(4 * np.sin(phase))))
    return taps


def test_one_edge_time(synthetic):
    time = synthetic.time_grid(0, 400e-9, step=20e-12)
    switch = 150e-9
    cleared = one_edge_time(time, mode_taps(time, switch), "ring A")
    print(f"one edge from {cleared * 1e9:.2f} ns")
    assert switch - 10e-9 < cleared < switch + 20e-9
    assert one_edge_time(time, mode_taps(time, -1.0), "ring A") == 0.0


def test_one_edge_time_waits_for_a_held_ring(synthetic):
    # hold every tap from 100 ns to 180 ns, as the clear does, with one edge before and after
    time = synthetic.time_grid(0, 400e-9, step=20e-12)
    held = np.clip(time, None, 100e-9) + np.clip(time - 180e-9, 0, None)
    cleared = one_edge_time(time, mode_taps(held, -1.0), "ring A")
    print(f"one edge from {cleared * 1e9:.2f} ns")
    assert 180e-9 <= cleared < 185e-9


def test_three_edge_fails_on_a_ring_that_keeps_three_edges(synthetic, tmp_path):
    time = synthetic.time_grid(0, 400e-9, step=20e-12)
    columns = {"time": time, "clk": np.zeros(len(time)), "rst_n": np.full(len(time), SUPPLY),
               "range": np.full(len(time), SUPPLY)}
    columns |= {f"s{ring}{tap}": np.zeros(len(time)) for ring in "ab" for tap in range(STAGES)}
    for ring, switch in (("a", 100e-9), ("b", 1.0)):
        columns |= {f"t{ring}{tap}": voltage for tap, voltage in enumerate(mode_taps(time, switch))}
    synthetic.write_waves(tmp_path / "three_edge.txt", columns)
    code = main(["three_edge", "--dir", str(tmp_path), "--vdd", str(SUPPLY)])
    assert code == 1


# unusable input

HEADER = "time range vdiff " + " ".join(f"v(t{ring}{tap})" for ring in "ab" for tap in range(STAGES)) + "\n"
ROW = " 1.0e-09 1.2 0.0" + " 0.1 0.5" * STAGES + "\n"


def test_missing_file(tmp_path, capsys):
    code, figures, err = run_post(capsys, tmp_path, "convert")
    assert code == 1 and not figures
    assert "convert.txt is missing" in err


def test_missing_column(tmp_path, capsys):
    (tmp_path / "tuning.txt").write_text(HEADER.replace(" v(tb14)", "") + ROW.rsplit(" ", 1)[0] + "\n" * 2)
    code, figures, err = run_post(capsys, tmp_path, "tuning")
    assert code == 1 and not figures
    assert "tuning.txt has no column tb14" in err


def test_garbled_line(tmp_path, capsys):
    (tmp_path / "tuning.txt").write_text(HEADER + ROW + ROW.replace("0.5", "0.5x", 1) + ROW)
    code, figures, err = run_post(capsys, tmp_path, "tuning")
    assert code == 1 and not figures
    assert "line 3 holds '0.5x' in column v(ta1)" in err


def test_command_line_without_a_file(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    done = subprocess.run([sys.executable, "-m", "isophase.post", "startup"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("error: startup: ") and "startup_fast.txt is missing" in done.stderr


def test_command_line_without_a_run_folder(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "isophase.post", "rejection"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "set SIGNOFF_DIR or give --dir" in done.stderr
