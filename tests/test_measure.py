"""Tests of the ring, plateau and code measurements"""

import numpy as np
import pytest

from isophase.measure import (STAGES, band_exit, clock_samples, difference, group_levels, plateaus, ring_drift,
                              ring_estimate, ring_frequency, running_mean, sampled_codes, settling_time)
from isophase.waves import MeasureError


def steady_ring(synthetic, hertz, stop, rise_ratio=1.0, taps=4, rail=0.6):
    events = synthetic.ring_events(lambda moment: hertz, 3e-9, stop, rise_ratio)
    time = synthetic.time_grid(0, stop, events, points=20)
    if callable(rail):
        rail = rail(time)
    return time, synthetic.ring_taps(time, events, rail, taps)


def exponential(before, after, moment, constant):
    def hertz(time):
        if time < moment:
            return before
        return after + (before - after) * np.exp(-(time - moment) / constant)
    return hertz


# ring frequency

def edges_ring(time, hertz, edges, rail=0.6):
    """Taps of a ring at hertz that carries a number of edges spread evenly around it"""
    delay = 1 / (2 * STAGES * hertz)
    width = 0.3 * delay
    taps = []
    for tap in range(STAGES):
        switches = np.concatenate([np.arange(3e-9 + ((tap - edge * STAGES // edges) % STAGES) * delay, time[-1] + 60 * delay,
                                             2 * STAGES * delay) for edge in range(edges)])
        switches = np.sort(np.concatenate([switches, switches + STAGES * delay]))
        count = np.searchsorted(switches, time)
        nearest = np.clip(count, 1, len(switches) - 1)
        nearest = np.where(time - switches[nearest - 1] < switches[nearest] - time, nearest - 1, nearest)
        step = 0.5 * (1 + np.tanh((time - switches[nearest]) / width))
        rising = (nearest + tap) % 2 == 0
        taps.append(rail * np.where(rising, step, 1 - step))
    return taps


@pytest.mark.parametrize("hertz", [45e6, 22.5e6, 5.6e6])
def test_frequency_follows_the_ring_not_its_rail(synthetic, hertz):
    rail = lambda time: 0.5 + 0.3 * time / 3e-6
    time, taps = steady_ring(synthetic, hertz, 3e-6, rise_ratio=1.1, taps=STAGES, rail=rail)
    measured = ring_frequency(time, taps, 100e-9, 3e-6, "ring A")
    print(f"ring at {hertz * 1e-6:.2f} MHz measured {measured * 1e-6:.6f} MHz")
    assert measured == pytest.approx(hertz, rel=1e-5)


def test_frequency_in_a_window_of_little_more_than_a_period(synthetic):
    time, taps = steady_ring(synthetic, 5.6e6, 1e-6, rise_ratio=1.1, taps=STAGES)
    measured = ring_frequency(time, taps, 300e-9, 300e-9 + 1.2 / 5.6e6, "ring A")
    print(f"1.2 periods measured {measured * 1e-6:.6f} MHz against 5.6 MHz")
    assert measured == pytest.approx(5.6e6, rel=1e-4)


def test_frequency_fails_on_a_window_shorter_than_a_period(synthetic):
    time, taps = steady_ring(synthetic, 45e6, 400e-9, taps=STAGES)
    with pytest.raises(MeasureError, match="ring A: no stage crosses twice .* no whole period"):
        ring_frequency(time, taps, 100e-9, 100e-9 + 0.9 / 45e6, "ring A")


def test_frequency_fails_on_a_ring_with_three_edges():
    time = np.linspace(0, 1e-6, 200001)
    one = ring_frequency(time, edges_ring(time, 24e6, 1), 100e-9, 1e-6, "one edge")
    print(f"one edge at 24 MHz measured {one * 1e-6:.4f} MHz")
    assert one == pytest.approx(24e6, rel=1e-4)
    with pytest.raises(MeasureError, match="three edges: .* do not follow the previous stage"):
        ring_frequency(time, edges_ring(time, 24e6, 3), 100e-9, 1e-6, "three edges")


def test_frequency_needs_every_tap(synthetic):
    time, taps = steady_ring(synthetic, 45e6, 400e-9, taps=4)
    with pytest.raises(MeasureError, match="ring A: 4 taps, and the measurement needs all 15"):
        ring_frequency(time, taps, 100e-9, 400e-9, "ring A")


def test_drift_between_the_halves_of_a_window(synthetic):
    hertz = lambda moment: 45e6 * (1 + 0.01 * moment / 1e-6)
    events = synthetic.ring_events(hertz, 3e-9, 1.1e-6, 1.1)
    time = synthetic.time_grid(0, 1.1e-6, events, points=20)
    taps = synthetic.ring_taps(time, events, 0.6, STAGES)
    early, late = ring_drift(time, taps, 200e-9, 1e-6, "ring A")
    print(f"halves {early * 1e-6:.5f} and {late * 1e-6:.5f} MHz, expected {hertz(400e-9) * 1e-6:.5f} and "
          f"{hertz(800e-9) * 1e-6:.5f}")
    assert early == pytest.approx(hertz(400e-9), rel=2e-4)
    assert late == pytest.approx(hertz(800e-9), rel=2e-4)


# plateaus

def test_plateaus_of_a_staircase(synthetic):
    supply = 1.2
    times, values = synthetic.staircase([(0, 0.0), (300e-9, 0.1), (700e-9, -0.05), (1000e-9, -0.05)], 2e-9)
    range_times, range_values = synthetic.staircase([(0, supply), (1000e-9, 0.0)], 50e-12)
    time = synthetic.time_grid(0, 1.4e-6, breaks=np.concatenate([times, range_times]), step=10e-12)
    vdiff = np.interp(time, times, values)
    logic = (np.interp(time, range_times, range_values) > supply / 2).astype(float)

    found = plateaus(time, {"range": (logic, 0.5), "vdiff": (vdiff, 0.5e-3)}, 100e-9)
    for plateau in found:
        print(f"plateau {plateau.start * 1e9:.3f} ns to {plateau.stop * 1e9:.3f} ns, {plateau.levels}")
    assert [plateau.start * 1e9 for plateau in found] == pytest.approx([0, 302, 702, 1000.025], abs=0.02)
    assert [plateau.stop * 1e9 for plateau in found] == pytest.approx([300, 700, 1000.025, 1400], abs=0.02)
    assert [plateau.levels["vdiff"] for plateau in found] == pytest.approx([0.0, 0.1, -0.05, -0.05])
    assert [plateau.levels["range"] for plateau in found] == [1, 1, 1, 0]


def test_plateaus_drop_slow_ramps(synthetic):
    times, values = synthetic.staircase([(0, 0.0), (300e-9, 0.03)], 10e-9)
    time = synthetic.time_grid(0, 600e-9, breaks=times, step=10e-12)
    found = plateaus(time, {"vdiff": (np.interp(time, times, values), 0.5e-3)}, 50e-9)
    assert len(found) == 2
    assert found[1].start == pytest.approx(310e-9, abs=0.2e-9)


def test_group_levels():
    groups = group_levels([0.1, -0.2, 0.1002, 0.0, -0.2], 0.5e-3)
    assert groups == [[1, 4], [3], [0, 2]]


# frequency estimator

@pytest.mark.parametrize("rise_ratio", [1.1, 1 / 1.1])
@pytest.mark.parametrize("hertz", [45e6, 5.6e6])
def test_estimator_does_not_alternate_with_unequal_edges(synthetic, rise_ratio, hertz):
    time, taps = steady_ring(synthetic, hertz, 60 / hertz, rise_ratio)
    stamps, values = ring_estimate(time, taps)
    values = values[stamps > 2 / hertz]
    deviation = np.max(np.abs(values / hertz - 1))
    print(f"{hertz * 1e-6:.1f} MHz, rise {rise_ratio:.3f} times fall: {len(values)} estimates, "
          f"largest deviation {deviation * 100:.4f}% against a band of 1%")
    assert deviation < 0.02 * 0.01
    assert len(values) == pytest.approx(2 * 58, abs=2)


def test_estimator_uses_every_tap_of_a_whole_ring(synthetic):
    time, taps = steady_ring(synthetic, 45e6, 1e-6, 1.1, taps=15)
    stamps, values = ring_estimate(time, taps)
    values = values[stamps > 100e-9]
    print(f"{len(values)} estimates from 15 taps, largest deviation {np.max(np.abs(values / 45e6 - 1)) * 100:.4f}%")
    assert len(values) == pytest.approx(30 * 0.9e-6 * 45e6, abs=30)
    assert np.max(np.abs(values / 45e6 - 1)) < 0.02 * 0.01


def difference_after_step(synthetic, first, second, stop, taps):
    events = [synthetic.ring_events(hertz, start, stop, 1.1) for hertz, start in ((first, 3e-9), (second, 4e-9))]
    time = synthetic.time_grid(0, stop, *events)
    rings = [synthetic.ring_taps(time, ring, 0.6, taps) for ring in events]
    stamps, values = difference(ring_estimate(time, rings[0]), ring_estimate(time, rings[1]))
    final = [ring_frequency(time, ring, stop - 600e-9, stop, "final") for ring in rings]
    return stamps, values, final[0] - final[1]


def test_settling_of_a_step_in_the_fast_range(synthetic):
    step, constant = 300e-9, 20e-9
    first = exponential(45e6, 60e6, step, constant)
    stamps, values, final = difference_after_step(synthetic, first, lambda time: 40e6, 1.2e-6, STAGES)
    expected = constant * np.log(15e6 / (0.01 * 20e6))
    measured = settling_time(stamps, values, step, 1.2e-6, final)
    print(f"final {final * 1e-6:.4f} MHz, settled in {measured * 1e9:.2f} ns, analytic {expected * 1e9:.2f} ns")
    assert final == pytest.approx(20e6, rel=1e-4)
    assert measured == pytest.approx(expected, abs=2e-9)


def test_settling_to_low_power_from_a_whole_ring(synthetic):
    step, constant = 300e-9, 20e-9
    first = exponential(57e6, 7.1e6, step, constant)
    second = exponential(33e6, 4.1e6, step, constant)
    stamps, values, final = difference_after_step(synthetic, first, second, 2.5e-6, 15)
    expected = constant * np.log(21e6 / (0.01 * 3e6))
    measured = settling_time(stamps, values, step, 2.5e-6, final)
    print(f"final {final * 1e-6:.4f} MHz, settled in {measured * 1e9:.2f} ns, analytic {expected * 1e9:.2f} ns")
    assert measured == pytest.approx(expected, abs=3e-9)


def test_band_exit_interpolates_to_the_edge():
    stamps = np.array([0.0, 1.0, 2.0, 3.0])
    assert band_exit(stamps, np.array([130.0, 110.0, 100.0, 100.0]), 100.0) == pytest.approx(1.9)
    assert band_exit(stamps, np.array([70.0, 90.0, 100.0, 100.0]), 100.0) == pytest.approx(1.9)
    assert band_exit(stamps, np.array([100.0, 100.5, 99.5, 100.0]), 100.0) is None


def test_settling_time_is_zero_inside_the_band():
    stamps = np.linspace(0, 10, 11)
    values = np.full(11, 100.0)
    values[:3] = 150.0
    assert settling_time(stamps, values, 4.0, 10.0, 100.0) == 0.0
    assert settling_time(stamps, values, 1.0, 10.0, 100.0) == pytest.approx(1.98)


# clock and code

def test_codes_sampled_a_quarter_period_after_each_edge(synthetic):
    supply = 1.2
    edges = np.array([10e-9, 15e-9, 20e-9, 60e-9, 100e-9, 140e-9])
    times, values = synthetic.clock_points(edges, supply)
    codes = [-32, -1, 0, 1, 31]
    changes = edges[:-1] + 0.1e-9
    time = synthetic.time_grid(0, 140e-9, breaks=np.concatenate([times, changes]), step=0.1e-9)
    clock = np.interp(time, times, values)
    bits = synthetic.code_columns(time, changes, codes, [1] * 5, supply)

    samples = clock_samples(time, clock, supply)
    print("samples in ns", np.round(samples * 1e9, 3))
    assert samples == pytest.approx(edges[:-1] + 25e-12 + np.diff(edges) / 4, abs=1e-12)
    assert list(sampled_codes(time, [bits[f"code{bit}"] for bit in range(6)], supply, samples)) == codes


def test_running_mean_removes_a_clock_ripple():
    stamps = np.arange(0, 400e-9, 0.5e-9)
    ripple = 1e6 * np.sin(2 * np.pi * 200e6 * stamps)
    values = 30e6 + ripple
    smooth = running_mean(stamps, values, 20e-9)
    inside = (stamps > 20e-9) & (stamps < 380e-9)
    print(f"ripple {np.ptp(values[inside]) / 1e6:.3f} MHz before, {np.ptp(smooth[inside]) / 1e6:.4f} MHz after")
    assert np.ptp(smooth[inside]) < 0.1e6
    assert np.mean(smooth[inside]) == pytest.approx(30e6, rel=1e-4)


def test_running_mean_keeps_a_step_centred():
    stamps = np.arange(0, 200e-9, 1e-9)
    values = np.where(stamps < 100e-9, 10e6, 20e6)
    smooth = running_mean(stamps, values, 20e-9)
    assert smooth[np.searchsorted(stamps, 80e-9)] == pytest.approx(10e6)
    assert smooth[np.searchsorted(stamps, 120e-9)] == pytest.approx(20e6)
    assert 14e6 < smooth[np.searchsorted(stamps, 100e-9)] < 16e6


def test_running_mean_without_a_window_and_below_zero():
    stamps = np.arange(5) * 1e-9
    values = np.array([1.0, 5.0, 2.0, 8.0, 3.0])
    assert np.array_equal(running_mean(stamps, values, 0.0), values)
    with pytest.raises(MeasureError):
        running_mean(stamps, values, -1e-9)
