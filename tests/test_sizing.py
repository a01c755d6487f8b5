"""Tests of the sizing equations"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from isophase.sizing import (Device, RingCurve, alpha_ring, alpha_tune, codes_per_volt, current_mismatch, decibels,
                             degenerated_transconductance, equivalent_ring_resistance, expected_epsilon,
                             gain_mismatch, norton_errors, offset_voltage, rejection, ring_frequency, settling_chain,
                             size_differences, spice_number, stage_load, stage_mismatch, supply_gain_error,
                             supply_sensitivity, threshold_mismatch, tune_errors, tuned_ring_mismatch, worst_of)

ROOT = Path(__file__).resolve().parents[1]
SQUARE_NMOS = Device("square", "nmos", 1e-6, 1e-6)
RING_NMOS = Device("stage", "nmos", 20e-6, 0.5e-6, 4)
RING_PMOS = Device("stage", "pmos", 40e-6, 0.5e-6, 8)


# Pelgrom

def test_threshold_sigma_of_one_square_micron():
    assert threshold_mismatch(SQUARE_NMOS) == pytest.approx(3.9e-3)
    assert threshold_mismatch(Device("square", "pmos", 1e-6, 1e-6)) == pytest.approx(2.2e-3)


def test_four_times_the_area_halves_the_threshold_sigma():
    larger = Device("larger", "nmos", 2e-6, 2e-6)
    assert threshold_mismatch(larger) == pytest.approx(threshold_mismatch(SQUARE_NMOS) / 2)
    assert threshold_mismatch(larger) != pytest.approx(threshold_mismatch(SQUARE_NMOS))


def test_gain_sigma_adds_width_and_length_spread():
    # 0.5 %, 4 nm of 1 um and 2 nm of 1 um
    assert gain_mismatch(SQUARE_NMOS) == pytest.approx(math.sqrt(0.005 ** 2 + 0.004 ** 2 + 0.002 ** 2))


def test_current_sigma_from_gain_and_threshold():
    assert current_mismatch(SQUARE_NMOS, 10.0) == pytest.approx(math.hypot(gain_mismatch(SQUARE_NMOS), 0.039))


def test_offset_is_the_current_error_referred_to_the_gate():
    for gm_over_id in (5.0, 12.0, 25.0):
        offset = offset_voltage(SQUARE_NMOS, gm_over_id)
        assert offset * gm_over_id == pytest.approx(current_mismatch(SQUARE_NMOS, gm_over_id))


def test_stage_sigma_of_the_ring_inverter():
    # by hand: beta 0.4306 % and 0.4069 %, V_T 1.233 mV and 0.4919 mV, gm/I 5 per volt
    assert stage_mismatch(RING_NMOS, RING_PMOS, 5.0, 5.0) == pytest.approx(0.0044489, rel=1e-4)


# ring and tune circuit

def test_ring_frequency_from_current_load_and_rail():
    assert ring_frequency(140e-6, 370e-15, 0.6) == pytest.approx(42.042e6, rel=1e-4)
    assert stage_load(140e-6, 42.042e6, 0.6) == pytest.approx(370e-15, rel=1e-4)


def test_tuned_mismatch_under_voltage_control_is_that_of_the_stages():
    # R_thev = 0 gives sigma_k / sqrt(N)
    assert tuned_ring_mismatch(0.01, 1e3, 0.0, 140e-6, 0.6) == pytest.approx(0.01 / math.sqrt(15))


def test_tuned_mismatch_under_current_control():
    # R_thev far above r_ring gives sigma_k / sqrt(N) r_ring I / V
    expected = 0.01 / math.sqrt(15) * 1e3 * 140e-6 / 0.6
    assert tuned_ring_mismatch(0.01, 1e3, 1e12, 140e-6, 0.6) == pytest.approx(expected, rel=1e-6)


def test_alpha_of_the_ring_and_the_tune_circuit():
    assert alpha_ring(1e3, 140e-6, 0.6) == pytest.approx(1 - 0.14 / 0.6)
    assert alpha_tune(100e3, 140e-6, 0.6) == pytest.approx(1 + 14 / 0.6)
    assert alpha_ring(equivalent_ring_resistance(0.65, 140e-6, 0.6), 140e-6, 0.6) == pytest.approx(0.65)


def test_ring_curve_of_a_power_law():
    currents = np.array([20e-6, 140e-6, 260e-6])
    curve = RingCurve(currents, 5e9 * currents ** 0.65, 2.0 * currents ** 0.2)
    assert curve.slope(100e-6) == pytest.approx(0.65)
    assert curve.gain_slope(100e-6) == pytest.approx(-0.35)
    assert curve.rail_resistance(100e-6) == pytest.approx(0.2 * 2.0 * 100e-6 ** 0.2 / 100e-6)


# supply and common-mode rejection

def test_supply_sensitivity_through_r_thev():
    assert supply_sensitivity(50e6, 140e-6, 0.65, 1e3, 99e3) == pytest.approx(2.3214e6, rel=1e-4)


def test_norton_current_error_moves_the_supply_gain_like_the_frequency():
    # With a fixed C_L and R_thev far above r_ring, eq. 58 returns alpha_ring for a unit Norton error.
    current, rail, alpha, r_thev = 140e-6, 0.6, 0.65, 1e9
    r_ring = equivalent_ring_resistance(alpha, current, rail)
    errors = norton_errors(r_ring, r_thev, current, current, rail, alpha)
    gain = supply_gain_error(**errors, alpha=alpha, tune=alpha_tune(r_thev, current, rail), r_ring=r_ring,
                             r_thev=r_thev)
    assert gain == pytest.approx(alpha, rel=1e-4)


def test_impedance_error_alone():
    gain = supply_gain_error(0.0, 0.0, 0.0, 0.0, 0.01, alpha=0.65, tune=20.0, r_ring=1e3, r_thev=99e3)
    assert gain == pytest.approx(-0.01 * 0.99)


def test_stage_error_under_current_control_moves_the_supply_gain_like_the_frequency():
    current, rail, alpha, r_thev = 140e-6, 0.6, 0.65, 1e9
    r_ring = equivalent_ring_resistance(alpha, current, rail)
    tune = alpha_tune(r_thev, current, rail)
    gain = supply_gain_error(**tune_errors(r_thev, current, rail), alpha=alpha, tune=tune, r_ring=r_ring,
                             r_thev=r_thev)
    assert gain / tune == pytest.approx(1.0, rel=1e-3)


def test_psrr_from_epsilon_and_gamma():
    assert decibels(rejection(0.01, 0.01)) == pytest.approx(80.0)
    assert decibels(rejection(-0.01, 0.01)) == pytest.approx(80.0)


def test_twice_the_mismatch_costs_six_decibels():
    assert decibels(rejection(0.01, 0.01)) - decibels(rejection(0.02, 0.01)) == pytest.approx(6.0206, rel=1e-4)


def test_expected_inverse_psrr():
    # eq. 62: E[1/PSRR] = |gamma_P| sqrt(1/pi) sigma(eps_KVP)
    sigma, gamma = 0.01, 0.05
    assert 1 / rejection(expected_epsilon(sigma), gamma) == pytest.approx(gamma * math.sqrt(1 / math.pi) * sigma)


def test_worst_of_ten_half_normal_draws():
    assert worst_of(1) == pytest.approx(math.sqrt(2 / math.pi))
    assert worst_of(10) == pytest.approx(1.8807, rel=1e-4)


# transconductor, settling and codes

def test_degenerated_pair():
    assert degenerated_transconductance(1e-3, 0.0, 2e3) == pytest.approx(0.5e-3)
    assert degenerated_transconductance(1e-3, 0.2e-3, 2e3) == pytest.approx(1e-3 / 2.2)


def test_settling_chain_spans_one_percent_of_an_eight_to_one_step():
    assert settling_chain(2e-9, 3e-9) == pytest.approx(math.log(800) * 5e-9)


def test_codes_per_volt():
    # 60 MHz apart at 200 MS/s is 9 stage delays per clock at 200 mV
    assert codes_per_volt(75e6, 15e6, 200e6) == pytest.approx(45.0)


# sizes against the circuits

def test_spice_numbers():
    assert spice_number("0.5u") == pytest.approx(0.5e-6)
    assert spice_number("18u") == pytest.approx(18e-6)
    assert spice_number("4") == 4.0


def test_sizes_match_the_circuits():
    assert size_differences(ROOT / "circuit") == []


def test_a_changed_width_is_caught(tmp_path):
    circuit = tmp_path / "circuit"
    shutil.copytree(ROOT / "circuit", circuit)
    path = circuit / "transconductor.sp"
    text, count = re.subn(r"^(XMfp .*?) w=\S+", r"\1 w=1234u", path.read_text(), flags=re.MULTILINE)
    assert count == 1
    path.write_text(text)
    differences = size_differences(circuit)
    print("\n".join(differences))
    assert len(differences) == 1 and "XMfp" in differences[0]


# command

def test_quick_table():
    result = subprocess.run([sys.executable, "-m", "isophase.sizing", "--quick"], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    for text in ("typical", "PSRR from E[1/PSRR] (eq. 62)", "sigma(df/f) between the rings",
                 "6.7 (tau_gate + tau_rail)", "K_VP through the bias", "--quick"):
        assert text in result.stdout
    assert "size differs" not in result.stdout
