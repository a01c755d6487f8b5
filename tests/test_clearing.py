"""Tests of the multi-edge clear measurements"""

import numpy as np

from isophase.clearing import SENSED, stage_delays, start_levels
from isophase.measure import STAGES


def test_start_levels_place_the_edges_at_equal_spacing():
    for edges in (1, 3, 5):
        levels = start_levels(edges)
        same = [tap for tap in range(STAGES) if levels[tap] == levels[tap - 1]]
        print(f"{edges} edges at taps {same}")
        assert same == list(range(0, STAGES, STAGES // edges))


def test_sensed_groups_are_never_all_high_with_one_edge():
    # phase of tap k with one edge, in periods: k stage delays late and inverted k times
    phase = np.array([(8 * tap / 15) % 1 for tap in range(STAGES)])
    for group in ((0, 5, 10), (0, 3, 6, 9, 12)):
        assert set(group) <= set(SENSED)
        moments = np.linspace(0, 1, 3001)
        high = np.all([((moments - phase[tap]) % 1) < 0.5 for tap in group], axis=0)
        assert not high.any()


def test_stage_delays_of_an_even_ring():
    delay = 1e-9
    moments = np.arange(4 * 2 * STAGES) * delay
    stages = np.arange(len(moments)) % STAGES
    series = []
    for stage in range(STAGES):
        mine = moments[stages == stage]
        series += [mine[0::2], mine[1::2]]
    delays = stage_delays(series, moments, 0.0)
    assert np.allclose(delays, delay)
