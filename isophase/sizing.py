"""Sizing of the isophase rings, tune mirrors and transconductor"""

import argparse
import math
import os
import pprint
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import integrate, stats

from isophase.waves import MeasureError, crossings, read


@dataclass(frozen=True)
class Device:
    label: str
    kind: str
    width: float
    length: float
    fingers: int = 1

    @property
    def area(self):
        return self.width * self.length


@dataclass(frozen=True)
class Passive:
    label: str
    model: str
    width: float
    length: float


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    supply: float
    temperature: float
    resistor: str
    capacitor: str


# ring stage
STAGES = 15
RING_NMOS = Device("ring stage nmos", "nmos", 20e-6, 0.5e-6, 4)
RING_PMOS = Device("ring stage pmos, well on the rail", "pmos", 40e-6, 0.5e-6, 8)
LOAD_CAPACITOR = Device("low-power stage load, a gate", "nmos", 17e-6, 5e-6)
LOAD_SWITCH = Device("stage load switch", "nmos", 4e-6, 0.13e-6)
LOAD_HOLD = Device("stage load hold, fast range", "nmos", 0.3e-6, 0.13e-6)

# multi-edge clear
CLEAR_STACK = Device("clear tap stack", "nmos", 0.3e-6, 0.5e-6)
CLEAR_REFERENCE = Device("clear reference, gate on the rail", "nmos", 0.15e-6, 0.5e-6)
CLEAR_MIRROR = Device("clear mirror diode", "pmos", 20e-6, 1e-6, 2)
CLEAR_PULL_UP_THREE = Device("clear pull-up, three edges", "pmos", 0.5e-6, 1e-6)
CLEAR_PULL_UP_FIVE = Device("clear pull-up, five edges", "pmos", 0.15e-6, 1e-6)
CLEAR_HOLD_CHARGE = Device("clear hold charge", "pmos", 1.5e-6, 1e-6)
CLEAR_HOLD_CAPACITOR = Passive("clear hold capacitor", "cap_cmim", 4e-6, 4e-6)
CLEAR_LOGIC_NMOS = Device("clear logic nmos", "nmos", 0.3e-6, 0.13e-6)
CLEAR_LOGIC_PMOS = Device("clear logic pmos", "pmos", 0.3e-6, 0.13e-6)
CLEAR_DRIVER_PMOS = Device("clear gate driver pmos", "pmos", 0.5e-6, 0.13e-6)
CLEAR_SWITCH = Device("clear switch on tap 0", "nmos", 1e-6, 0.13e-6, 2)

# fast slice
FAST_PAIR = Device("fast pair", "nmos", 96e-6, 1e-6, 8)
FAST_DEGENERATION = Passive("fast R_D", "rppd", 2e-6, 7e-6)
FAST_CASCODE = Device("fast tail cascode", "nmos", 80e-6, 1e-6, 8)
FAST_SWITCH = Device("fast tail switch", "nmos", 20e-6, 0.13e-6, 2)
FAST_TAIL = Device("fast tail", "nmos", 67e-6, 4e-6, 8)

# low-power slice
LOW_PAIR = Device("low-power pair", "nmos", 32e-6, 1e-6, 4)
LOW_DEGENERATION = Passive("low-power R_D", "rppd", 1e-6, 36e-6)
LOW_CASCODE = Device("low-power tail cascode", "nmos", 32e-6, 1e-6, 4)
LOW_TAIL = Device("low-power tail", "nmos", 25e-6, 4e-6, 4)
CASCODE_LINE_DECOUPLING = Device("fast cascode line decoupling", "nmos", 20e-6, 10e-6)

# tune mirror, 1:2
MIRROR_DIODE = Device("tune mirror diode", "pmos", 150e-6, 1e-6, 10)
MIRROR_OUTPUT = Device("tune mirror output", "pmos", 300e-6, 1e-6, 20)
GATE_DROP = Device("mirror gate drop, triode", "pmos", 4e-6, 1e-6)
DROP_SINK = Device("gate drop current sink", "nmos", 10.5e-6, 4e-6)
DROP_SWITCH = Device("gate drop switch", "nmos", 1e-6, 0.13e-6)
DROP_BYPASS = Device("gate drop bypass, low power", "pmos", 4e-6, 0.13e-6)

# bias
REFERENCE_CURRENT = 10e-6
REFERENCE_RESISTANCE = 10e6  # beside the testbench's reference source
REFERENCE_DIODE = Device("reference mirror device", "nmos", 14e-6, 4e-6, 2)
REFERENCE_CASCODE = Device("reference cascode", "nmos", 16e-6, 1e-6, 2)
GATE_FOLLOWER = Device("mirror gate follower", "nmos", 1e-6, 1e-6)
FOLLOWER_LOAD = Device("mirror gate follower load", "nmos", 7e-6, 4e-6)
REFERENCE_CAPACITOR = Passive("reference loop capacitor", "cap_cmim", 30e-6, 30e-6)
CASCODE_COPY = Device("cascode line reference copy", "nmos", 14e-6, 4e-6, 2)
CASCODE_MIRROR = Device("cascode line pmos mirror", "pmos", 4e-6, 2e-6)
CASCODE_DIODE = Device("cascode line diode", "nmos", 2.3e-6, 4e-6)
TAIL_LINE_FILTER = Passive("gate line filter, each line", "rppd", 0.5e-6, 19e-6)
TAIL_LINE_CANCEL = Device("fast tail line charge cancel", "nmos", 48e-6, 4e-6, 4)

SIZES = [RING_NMOS, RING_PMOS, LOAD_CAPACITOR, LOAD_SWITCH, LOAD_HOLD, CLEAR_STACK, CLEAR_REFERENCE, CLEAR_MIRROR,
         CLEAR_PULL_UP_THREE, CLEAR_PULL_UP_FIVE, CLEAR_HOLD_CHARGE, CLEAR_HOLD_CAPACITOR, CLEAR_LOGIC_NMOS,
         CLEAR_LOGIC_PMOS, CLEAR_DRIVER_PMOS, CLEAR_SWITCH, FAST_PAIR, FAST_DEGENERATION, FAST_CASCODE,
         FAST_SWITCH, FAST_TAIL, LOW_PAIR, LOW_DEGENERATION, LOW_CASCODE, LOW_TAIL, CASCODE_LINE_DECOUPLING, MIRROR_DIODE,
         MIRROR_OUTPUT, GATE_DROP, DROP_SINK, DROP_SWITCH, DROP_BYPASS, REFERENCE_DIODE, REFERENCE_CASCODE,
         GATE_FOLLOWER, FOLLOWER_LOAD, REFERENCE_CAPACITOR, CASCODE_COPY, CASCODE_MIRROR, CASCODE_DIODE,
         TAIL_LINE_FILTER, TAIL_LINE_CANCEL]

# instances that carry each size
INSTANCES = {
    "ring.sp": [(r"XMn\d+", RING_NMOS), (r"XMp\d+", RING_PMOS), (r"XMc\d+", LOAD_CAPACITOR), (r"XMs\d+", LOAD_SWITCH),
                (r"XMh\d+", LOAD_HOLD), (r"XMd\d", CLEAR_STACK), ("XMb", CLEAR_REFERENCE), ("XMm", CLEAR_MIRROR),
                ("XMu3", CLEAR_PULL_UP_THREE), ("XMu5", CLEAR_PULL_UP_FIVE), ("XMv", CLEAR_HOLD_CHARGE),
                ("XCh", CLEAR_HOLD_CAPACITOR), ("XMin3|XMin5|XMk|XMjn", CLEAR_LOGIC_NMOS),
                ("XMip3|XMip5", CLEAR_LOGIC_PMOS), ("XMjp", CLEAR_DRIVER_PMOS), ("XMf", CLEAR_SWITCH)],
    "transconductor.sp": [
        ("XMfp|XMfn", FAST_PAIR), ("XRf", FAST_DEGENERATION), ("XMcfp|XMcfn", FAST_CASCODE),
        ("XMsfp|XMsfn", FAST_SWITCH), ("XMtfp|XMtfn", FAST_TAIL),
        ("XMlp|XMln", LOW_PAIR), ("XRl", LOW_DEGENERATION), ("XMclp|XMcln", LOW_CASCODE), ("XMtlp|XMtln", LOW_TAIL),
        ("XRcf|XRcl", TAIL_LINE_FILTER), ("XMdcf", CASCODE_LINE_DECOUPLING),
        ("XMda|XMdb", MIRROR_DIODE), ("XMra|XMrb", MIRROR_OUTPUT),
        ("XMga|XMgb", GATE_DROP), ("XMka|XMkb", DROP_SINK), ("XMwa|XMwb", DROP_SWITCH), ("XMya|XMyb", DROP_BYPASS),
    ],
    "bias.sp": [
        ("XMr", REFERENCE_DIODE), ("XMrc", REFERENCE_CASCODE), ("XMfg", GATE_FOLLOWER), ("XMsg", FOLLOWER_LOAD),
        ("XCi", REFERENCE_CAPACITOR), ("XMcc", CASCODE_COPY), ("XMcp|XMco", CASCODE_MIRROR), ("XMcd", CASCODE_DIODE),
        ("XRf|XRl", TAIL_LINE_FILTER), ("XMkc", TAIL_LINE_CANCEL),
    ],
}

# Pelgrom figures of the kit, per device
THRESHOLD_MATCHING = {"nmos": 3.9e-3 * 1e-6, "pmos": 2.2e-3 * 1e-6}  # V m
GAIN_MATCHING = {"nmos": 0.5e-2 * 1e-6, "pmos": 0.33e-2 * 1e-6}  # m
WIDTH_SIGMA = 4e-9
LENGTH_SIGMA = 2e-9

# operation
INPUT_COMMON_MODE = 0.8
FULL_SCALE = 0.2
SUPPLY_STEP = 0.03
RANGES = ("fast", "low_power")
CLOCK = {"fast": 200e6, "low_power": 25e6}
FIXED_CURRENT = {"fast": 140e-6, "low_power": 36e-6}
SPREAD_LIMIT = 1.35
LARGEST_INCREMENT = 13
MISMATCH_SAMPLES = 10

# A range change steps the frequency difference by the clock ratio, 8:1, so 1% of it takes ln(800) time constants.
SETTLING_SPAN = math.log(100 * CLOCK["fast"] / CLOCK["low_power"])

CONDITIONS = [
    Condition("typical", "tt", 1.20, 27, "typ", "typ"),
    Condition("slow_cold", "ss", 1.08, -40, "wcs", "wcs"),
    Condition("fast_hot", "ff", 1.32, 105, "bcs", "bcs"),
    Condition("cross_slow", "ss", 1.08, -40, "bcs", "typ"),
    Condition("cross_fast", "ff", 1.08, 105, "wcs", "typ"),
]

# simulation plan
ROLES = {
    "fast_pair": ("gm", "XMfp", "nmos"),
    "fast_cascode": ("gm", "XMcfp", "nmos"),
    "fast_switch": ("gm", "XMsfp", "nmos"),
    "fast_tail": ("gm", "XMtfp", "nmos"),
    "low_pair": ("gm", "XMlp", "nmos"),
    "low_cascode": ("gm", "XMclp", "nmos"),
    "low_tail": ("gm", "XMtlp", "nmos"),
    "mirror_diode": ("gm", "XMda", "pmos"),
    "mirror_output": ("gm", "XMra", "pmos"),
    "gate_drop": ("gm", "XMga", "pmos"),
    "drop_sink": ("gm", "XMka", "nmos"),
    "reference_cascode": ("bias", "XMrc", "nmos"),
    "reference_diode": ("bias", "XMr", "nmos"),
}
TRIODE_ROLES = ("fast_switch", "gate_drop")
PARAMETERS = ("ids", "gm", "gmb", "gds", "vth", "vds", "vdss", "cgg", "cgd", "cgsol", "cgdol", "cjd")
READ_AT_ZERO = {
    "fast_pair": ("gmb", "cgdol", "cjd"),
    "low_pair": ("gmb", "cgdol", "cjd"),
    "mirror_diode": ("cgg", "cgsol", "cjd"),
    "mirror_output": ("cgg", "cgd", "cgsol", "cgdol"),
}
COPIES = [
    # name, range, differential input, supply offset, small-signal source
    ("fast_minus", "fast", -FULL_SCALE, 0.0, None),
    ("fast_zero", "fast", 0.0, 0.0, "differential"),
    ("fast_plus", "fast", FULL_SCALE, 0.0, None),
    ("fast_supply", "fast", 0.0, 0.0, "supply"),
    ("fast_bias_supply", "fast", 0.0, 0.0, "bias_supply"),
    ("fast_common", "fast", 0.0, 0.0, "common_mode"),
    ("fast_minus_low_supply", "fast", -FULL_SCALE, -SUPPLY_STEP, None),
    ("fast_plus_low_supply", "fast", FULL_SCALE, -SUPPLY_STEP, None),
    ("low_power_minus", "low_power", -FULL_SCALE, 0.0, None),
    ("low_power_zero", "low_power", 0.0, 0.0, "differential"),
    ("low_power_plus", "low_power", FULL_SCALE, 0.0, None),
]

# ring run planning
RING_GUESS = {"fast": (140e-6, 51e6, 0.58), "low_power": (36e-6, 6.2e6, 0.45)}  # I, f, V at typical
GUESS_EXPONENTS = (0.65, 1.2, 0.2)  # f above and below a quarter of I, V
SLOWEST = 0.6  # of the guessed frequency, for the run's length
FASTEST = 1.3  # of the guessed frequency, for the time step
SETTLE_PERIODS = 2
MEASURE_PERIODS = 3.5
STEPS_PER_DELAY = 8
LONGER = 4
RUN_TIMEOUT = 600


def note(text):
    print(text, flush=True)


# Equations of Borgmans and Rombouts, "The Mismatch Performance of Pseudo Digital Ring Oscillators Used in VCO
# ADCs: PSRR and CMRR", Sections II to IV, numbered as in the paper

def threshold_mismatch(device):
    """Sigma of V_T (eq. 12)"""
    return THRESHOLD_MATCHING[device.kind] / math.sqrt(device.area)


def gain_mismatch(device):
    """Relative sigma of beta (eq. 11), with the kit's width and length spread added"""
    pelgrom = GAIN_MATCHING[device.kind] ** 2 / device.area
    return math.sqrt(pelgrom + (WIDTH_SIGMA / device.width) ** 2 + (LENGTH_SIGMA / device.length) ** 2)


def current_mismatch(device, gm_over_id):
    """Relative sigma of the drain current at a fixed gate voltage (eq. 13)"""
    return math.hypot(gain_mismatch(device), gm_over_id * threshold_mismatch(device))


def offset_voltage(device, gm_over_id):
    """Sigma of the gate voltage at a fixed drain current (eq. 13 referred to the gate)"""
    return math.hypot(threshold_mismatch(device), gain_mismatch(device) / gm_over_id)


def stage_mismatch(nmos, pmos, nmos_gm_over_id, pmos_gm_over_id):
    """Relative delay sigma of one inverter stage (eq. 18), each device with its own gm/I"""
    nmos_part = gain_mismatch(nmos) ** 2 + (nmos_gm_over_id * threshold_mismatch(nmos)) ** 2
    pmos_part = gain_mismatch(pmos) ** 2 + (pmos_gm_over_id * threshold_mismatch(pmos)) ** 2
    return math.sqrt((nmos_part + pmos_part) / 4)


def ring_frequency(current, load, rail, stages=STAGES):
    """Ring frequency from its current (eq. 24, divided by the 2N edges of a period)"""
    return current / (stages * load * rail)


def stage_load(current, frequency, rail, stages=STAGES):
    """Effective C_L of a stage (eq. 24 solved for the load)"""
    return current / (stages * frequency * rail)


def alpha_ring(r_ring, current, rail):
    """Non-linearity of the ring's I-V characteristic (eq. 39)"""
    return 1 - r_ring * current / rail


def alpha_tune(r_thev, current, rail):
    """Tune circuit factor (eq. 32)"""
    return 1 + r_thev * current / rail


def equivalent_ring_resistance(slope, current, rail):
    """r_ring for which eq. 39 returns the measured d ln f / d ln I"""
    return (1 - slope) * rail / current


def tuned_ring_mismatch(sigma_stage, r_ring, r_thev, current, rail, stages=STAGES):
    """Relative frequency sigma from the ring's own stages behind a tune circuit (eq. 33)"""
    divider = r_ring / (r_ring + r_thev)
    return sigma_stage / math.sqrt(stages) * divider * alpha_tune(r_thev, current, rail)


def tuned_ring_current_mismatch(sigma_stage, r_ring, r_thev, stages=STAGES):
    """Relative ring current sigma from the ring's own stages (eq. 30)"""
    return sigma_stage / math.sqrt(stages) * r_ring / (r_ring + r_thev)


def norton_current_share(r_ring, r_thev, norton_current, ring_current):
    """Relative ring current error for a unit relative error of the Norton current (eq. 44)"""
    return r_thev / (r_ring + r_thev) * norton_current / ring_current


def norton_frequency_mismatch(sigma_norton, r_ring, r_thev, norton_current, ring_current, alpha):
    """Relative frequency sigma from the tune circuit's current (eq. 46, second term)"""
    return sigma_norton * norton_current_share(r_ring, r_thev, norton_current, ring_current) * alpha


def supply_sensitivity(frequency, current, alpha, r_ring, r_thev):
    """Per-ring supply sensitivity K_VP in Hz/V (eq. 56)"""
    return frequency / current * alpha / (r_ring + r_thev)


def supply_gain_error(eps_f, eps_i, eps_v, eps_g, eps_z, alpha, tune, r_ring, r_thev):
    """Relative error of K_VP (eq. 58)"""
    divider = r_ring / (r_ring + r_thev)
    return (eps_f - eps_i / alpha + eps_v * (1 - alpha) / alpha + eps_g * divider * tune / alpha
            - eps_z * r_thev / (r_ring + r_thev))


def norton_errors(r_ring, r_thev, norton_current, ring_current, rail, alpha):
    """Errors of eq. 58 for a unit relative error of the Norton current (eq. 38, 39 and 44)

    The output conductance is taken to follow the output current, and the derivative terms of the
    appendix's eps_g are left out.
    """
    eps_i = norton_current_share(r_ring, r_thev, norton_current, ring_current)
    eps_v = eps_i * r_ring * ring_current / rail
    return dict(eps_f=eps_i * alpha, eps_i=eps_i, eps_v=eps_v, eps_g=eps_i - eps_v, eps_z=-1.0)


def tune_errors(r_thev, current, rail):
    """Errors of eq. 58 for a unit relative ring current error from the ring's stages (eq. 31 and 32)"""
    tune = alpha_tune(r_thev, current, rail)
    eps_v = 1 - tune
    return dict(eps_f=tune, eps_i=1.0, eps_v=eps_v, eps_g=1 - eps_v, eps_z=0.0)


def worst_of(samples):
    """Expected largest |x| of samples draws of a unit normal"""
    if samples == 1:
        return math.sqrt(2 / math.pi)

    def above(x):
        return 1 - (2 * stats.norm.cdf(x) - 1) ** samples

    return integrate.quad(above, 0, np.inf)[0]


def expected_epsilon(sigma_gain_error, samples=1):
    """Expected |eps_P| from the rings' own gain errors (eq. 52 and 62), or the largest of several samples"""
    return worst_of(samples) * sigma_gain_error / math.sqrt(2)


def rejection(epsilon, gamma):
    """PSRR = 1/|eps_P gamma_P| (eq. 54), and CMRR likewise"""
    return 1 / abs(epsilon * gamma)


def decibels(ratio):
    return 20 * math.log10(ratio)


def degenerated_transconductance(gm, gmb, degeneration):
    """Differential transconductance of a pair with R_D between the sources, body effect included"""
    return gm / (1 + (gm + gmb) * degeneration / 2)


def settling_chain(tau_gate, tau_rail):
    return SETTLING_SPAN * (tau_gate + tau_rail)


def codes_per_volt(highest, lowest, clock, stages=STAGES):
    """Mean slope of D over the full scale, with D in stage delays per clock"""
    return 2 * stages * (highest - lowest) / clock / FULL_SCALE


# ring curve

class RingCurve:
    """Frequency and rail voltage of one ring against its current, quadratic in log-log"""

    def __init__(self, currents, frequencies, rails):
        logs = np.log(currents)
        self.frequency_fit = np.polyfit(logs, np.log(frequencies), 2)
        self.rail_fit = np.polyfit(logs, np.log(rails), 2)

    def frequency(self, current):
        return float(np.exp(np.polyval(self.frequency_fit, math.log(current))))

    def rail(self, current):
        return float(np.exp(np.polyval(self.rail_fit, math.log(current))))

    def slope(self, current):
        """d ln f / d ln I"""
        return float(np.polyval(np.polyder(self.frequency_fit), math.log(current)))

    def gain_slope(self, current):
        """d ln(df/dI) / d ln I"""
        curvature = 2 * self.frequency_fit[0]
        slope = self.slope(current)
        return curvature / slope + slope - 1

    def rail_resistance(self, current):
        """dV/dI of the ring"""
        return self.rail(current) / current * float(np.polyval(np.polyder(self.rail_fit), math.log(current)))


# figures

def tuning_figures(range_name, op, small, curve):
    zero = op[f"{range_name}_zero"]
    current = zero["ring_a"]
    plus = op[f"{range_name}_plus"]["ring_a"]
    minus = op[f"{range_name}_minus"]["ring_a"]
    frequency = curve.frequency(current)
    rail = curve.rail(current)
    slope = curve.slope(current)
    highest, lowest = curve.frequency(plus), curve.frequency(minus)
    r_thev = 1 / zero["mirror_output"]["gds"]
    r_ring = equivalent_ring_resistance(slope, current, rail)
    differential = small[range_name]["differential"] * r_thev / (r_ring + r_thev)
    tail = zero["low_tail"]["ids"] + (zero["fast_tail"]["ids"] if range_name == "fast" else 0.0)
    load = stage_load(current, frequency, rail)
    return {
        "tail": tail,
        "current": current,
        "rail": rail,
        "frequency": frequency,
        "load": load,
        "modulation_up": (plus - current) / current,
        "modulation_down": (current - minus) / current,
        "highest": highest,
        "lowest": lowest,
        "highest_fixed_load": ring_frequency(plus, load, curve.rail(plus)),
        "lowest_fixed_load": ring_frequency(minus, load, curve.rail(minus)),
        "swing": min(highest - frequency, frequency - lowest),
        "slope": slope,
        "alpha_ring": alpha_ring(curve.rail_resistance(current), current, rail),
        "fixed": curve.frequency(FIXED_CURRENT[range_name]),
        "gain": slope * frequency / current * differential,
        "codes_per_volt": codes_per_volt(highest, lowest, CLOCK[range_name]),
        "increment": 2 * STAGES * highest / CLOCK[range_name],
    }


def matching_figures(data, curve, tuning):
    zero = data["op"]["fast_zero"]
    small = data["ac"]["fast"]
    current = zero["ring_a"]
    frequency, rail, slope = tuning["frequency"], tuning["rail"], tuning["slope"]
    r_thev = 1 / zero["mirror_output"]["gds"]
    r_ring = equivalent_ring_resistance(slope, current, rail)
    norton = current + rail / r_thev
    drain = zero["fast_pair"]["ids"] + zero["low_pair"]["ids"] + zero["drop_sink"]["ids"]
    gm_over_id = {role: zero[role]["gm"] / zero[role]["ids"] for role in ROLES}
    stage_gm_over_id = {kind: data["stage"][kind]["gm"] / data["stage"][kind]["ids"] for kind in ("nmos", "pmos")}
    degeneration = data["degeneration"]

    # relative current errors, per ring except the pair's, which is already a difference
    tail = math.hypot(zero["fast_tail"]["ids"] * current_mismatch(FAST_TAIL, gm_over_id["fast_tail"]),
                      zero["low_tail"]["ids"] * current_mismatch(LOW_TAIL, gm_over_id["low_tail"]),
                      zero["drop_sink"]["ids"] * current_mismatch(DROP_SINK, gm_over_id["drop_sink"])) / drain
    fast_slice = degenerated_transconductance(zero["fast_pair"]["gm"], zero["fast_pair"]["gmb"], degeneration["fast"])
    low_slice = degenerated_transconductance(zero["low_pair"]["gm"], zero["low_pair"]["gmb"], degeneration["low_power"])
    pair = math.hypot(fast_slice * math.sqrt(2) * offset_voltage(FAST_PAIR, gm_over_id["fast_pair"]),
                      low_slice * math.sqrt(2) * offset_voltage(LOW_PAIR, gm_over_id["low_pair"])) / drain
    mirror = math.hypot(current_mismatch(MIRROR_DIODE, gm_over_id["mirror_diode"]),
                        current_mismatch(MIRROR_OUTPUT, gm_over_id["mirror_output"]))
    stage = stage_mismatch(RING_NMOS, RING_PMOS, stage_gm_over_id["nmos"], stage_gm_over_id["pmos"])
    ring = tuned_ring_mismatch(stage, r_ring, r_thev, current, rail)

    # frequency difference between the rings
    parts = {
        "tails": math.sqrt(2) * norton_frequency_mismatch(tail, r_ring, r_thev, norton, current, slope),
        "pair": norton_frequency_mismatch(pair, r_ring, r_thev, norton, current, slope),
        "mirrors": math.sqrt(2) * norton_frequency_mismatch(mirror, r_ring, r_thev, norton, current, slope),
        "stages": math.sqrt(2) * ring,
    }
    parts["total"] = math.sqrt(sum(value ** 2 for value in parts.values()))
    figures = {f"mismatch.{name}": value for name, value in parts.items()}

    # per-ring gain error through R_thev (eq. 58)
    sigmas = {
        "tails": tail,
        "pair": pair / math.sqrt(2),
        "mirrors": mirror,
        "stages": tuned_ring_current_mismatch(stage, r_ring, r_thev),
    }
    tune = alpha_tune(r_thev, current, rail)
    norton_gain = supply_gain_error(**norton_errors(r_ring, r_thev, norton, current, rail, slope),
                                    alpha=slope, tune=tune, r_ring=r_ring, r_thev=r_thev)
    tune_gain = supply_gain_error(**tune_errors(r_thev, current, rail), alpha=slope, tune=tune, r_ring=r_ring,
                                  r_thev=r_thev)
    through_thev = {"tails": norton_gain, "pair": norton_gain, "mirrors": norton_gain, "stages": tune_gain}

    # A disturbance that moves the pair currents of both sides alike (the common mode through the tails'
    # conductance, the supply through the bias and the pairs' drains) differs between the rings by the
    # tails' and mirrors' own mismatch, with conductance and transconductance taken to follow current.
    through = curve.gain_slope(current) * norton_current_share(r_ring, r_thev, norton, current)
    through_tails = {"tails": through + 1, "pair": through, "mirrors": through + 1, "stages": tune}

    # supply rejection
    share = r_thev / (r_ring + r_thev)
    supply_gain = slope * frequency / current * small["supply"] * share
    thev_gain = supply_sensitivity(frequency, current, slope, r_ring, r_thev)
    bias_gain = slope * frequency / current * small["bias_supply"] * share
    tails_gain = supply_gain - thev_gain
    supply_error = math.sqrt(sum(((thev_gain * through_thev[name] + tails_gain * through_tails[name]) / supply_gain
                                  * sigma) ** 2 for name, sigma in sigmas.items()))
    gamma_supply = supply_gain / tuning["gain"]

    # common-mode rejection
    common_gain = slope * frequency / current * small["common_mode"] * share
    gamma_common = common_gain / tuning["gain"]
    common_error = math.sqrt(sum((through_tails[name] * sigma) ** 2 for name, sigma in sigmas.items()))

    figures.update({
        "supply.r_thev": r_thev,
        "supply.r_ring": curve.rail_resistance(current),
        "supply.k_vp_equation": thev_gain,
        "supply.k_vp_bias": bias_gain,
        "supply.k_vp_pairs": tails_gain - bias_gain,
        "supply.k_vp": supply_gain,
        "supply.gamma": gamma_supply,
        "supply.error": supply_error,
        "supply.psrr": decibels(rejection(expected_epsilon(supply_error), gamma_supply)),
        "supply.psrr_worst": decibels(rejection(expected_epsilon(supply_error, MISMATCH_SAMPLES), gamma_supply)),
        "common.gamma": gamma_common,
        "common.error": common_error,
        "common.cmrr": decibels(rejection(expected_epsilon(common_error), gamma_common)),
        "common.cmrr_worst": decibels(rejection(expected_epsilon(common_error, MISMATCH_SAMPLES), gamma_common)),
    })
    return figures


def headroom_figures(op):
    figures = {}
    for end in ("minus", "plus"):
        devices = op[f"fast_{end}_low_supply"]
        for role in ROLES:
            values = devices[role]
            margin = abs(values["vds"]) - (0.0 if role in TRIODE_ROLES else abs(values["vdss"]))
            figures[f"headroom.{end}.{role}"] = margin
    return figures


def settling_figures(range_name, op, curve, load):
    zero = op[f"{range_name}_zero"]
    r_ring = curve.rail_resistance(zero["ring_a"])
    diode, output = zero["mirror_diode"], zero["mirror_output"]

    # gate node of the tune mirror, overlaps included, the output's drain gain from gm and r_ring
    miller = (output["cgd"] + output["cgdol"]) * output["gm"] * r_ring
    gate = (diode["cgg"] + diode["cgsol"] + diode["cjd"] + output["cgg"] + output["cgsol"] + output["cgdol"] + miller
            + sum(zero[role]["cgdol"] + zero[role]["cjd"] for role in ("fast_pair", "low_pair")))
    tau_gate = gate / diode["gm"]
    tau_rail = r_ring * STAGES / 2 * load
    return {"tau_gate": tau_gate, "tau_rail": tau_rail, "settling": settling_chain(tau_gate, tau_rail)}


def power_figures(range_name, op, supply):
    zero = op[f"{range_name}_zero"]
    rings = zero["ring_a"] + zero["ring_b"]
    return {
        "power_bias": supply * zero["supply_bias"],
        "power_transconductor": supply * (zero["supply_transconductor"] - rings),
        "power_rings": supply * rings,
        "power_total": supply * (zero["supply_bias"] + zero["supply_transconductor"]),
    }


def device_figures(data):
    figures = {}
    zero = data["op"]["fast_zero"]
    for role in ROLES:
        values = zero[role]
        figures.update({
            f"device.{role}.ids": values["ids"],
            f"device.{role}.gm_over_id": values["gm"] / values["ids"],
            f"device.{role}.vth": values["vth"],
            f"device.{role}.vdss": values["vdss"],
            f"device.{role}.ro": 1 / values["gds"],
        })
    for kind in ("nmos", "pmos"):
        values = data["stage"][kind]
        figures.update({
            f"device.stage_{kind}.ids": values["ids"],
            f"device.stage_{kind}.gm_over_id": values["gm"] / values["ids"],
            f"device.stage_{kind}.vth": values["vth"],
        })
    figures["device.fast_degeneration"] = data["degeneration"]["fast"]
    figures["device.low_degeneration"] = data["degeneration"]["low_power"]
    return figures


def evaluate(condition, data):
    figures = {}
    curves = {}
    for range_name in RANGES:
        ring = data["ring"][range_name]
        curves[range_name] = RingCurve(ring["current"], ring["frequency"], ring["rail"])
        tuning = tuning_figures(range_name, data["op"], data["ac"], curves[range_name])
        figures.update({f"{range_name}.{name}": value for name, value in tuning.items()})
        settling = settling_figures(range_name, data["op"], curves[range_name], tuning["load"])
        figures.update({f"{range_name}.{name}": value for name, value in settling.items()})
        power = power_figures(range_name, data["op"], condition.supply)
        figures.update({f"{range_name}.{name}": value for name, value in power.items()})
    fast = {name.split(".", 1)[1]: value for name, value in figures.items() if name.startswith("fast.")}
    figures.update(matching_figures(data, curves["fast"], fast))
    figures.update(headroom_figures(data["op"]))
    figures.update(device_figures(data))
    return figures


# table

MEGA, MICRO, MILLI, KILO, NANO, FEMTO = 1e6, 1e-6, 1e-3, 1e3, 1e-9, 1e-15


def tuning_rows(range_name):
    rows = [
        ("tail", "tail current per side", "uA", MICRO, ".1f"),
        ("current", "ring current at zero input", "uA", MICRO, ".1f"),
        ("rail", "rail voltage", "V", 1, ".3f"),
        ("frequency", "frequency at zero input", "MHz", MEGA, ".2f"),
        ("load", "stage load C_L (eq. 24)", "fF", FEMTO, ".0f"),
        ("modulation_up", "current modulation at +200 mV", "%", 1e-2, "+.1f"),
        ("modulation_down", "current modulation at -200 mV", "%", -1e-2, "+.1f"),
        ("highest", "highest frequency", "MHz", MEGA, ".2f"),
        ("lowest", "lowest frequency", "MHz", MEGA, ".2f"),
        ("highest_fixed_load", "  highest with a fixed C_L (eq. 24)", "MHz", MEGA, ".2f"),
        ("lowest_fixed_load", "  lowest with a fixed C_L (eq. 24)", "MHz", MEGA, ".2f"),
        ("swing", "one-sided swing", "MHz", MEGA, ".2f"),
        ("slope", "measured d ln f / d ln I", "", 1, ".3f"),
        ("alpha_ring", "alpha_ring from r_ring (eq. 39)", "", 1, ".3f"),
        ("fixed", f"frequency at {FIXED_CURRENT[range_name] / MICRO:g} uA", "MHz", MEGA, ".2f"),
        ("fixed_ratio", "  against typical", "", 1, ".3f"),
        ("gain", "K_V per ring at zero input", "MHz/V", MEGA, ".1f"),
        ("codes_per_volt", "codes per volt over full scale", "LSB/V", 1, ".1f"),
        ("increment", "largest phase increment per clock", "LSB", 1, ".2f"),
    ]
    return [(f"{range_name}.{name}", *rest) for name, *rest in rows]


SECTIONS = [
    ("fast range", tuning_rows("fast")),
    ("low-power range", tuning_rows("low_power")),
    ("sigma(df/f) between the rings, fast range, zero input", [
        ("mismatch.tails", "tails and gate drop sinks", "%", 1e-2, ".3f"),
        ("mismatch.pair", "input pairs", "%", 1e-2, ".3f"),
        ("mismatch.mirrors", "tune mirrors", "%", 1e-2, ".3f"),
        ("mismatch.stages", "ring stages (eq. 18, 33)", "%", 1e-2, ".3f"),
        ("mismatch.total", "total", "%", 1e-2, ".3f"),
    ]),
    ("supply and common mode, fast range, zero input", [
        ("supply.r_thev", "R_thev, 1/g_ds of the mirror output", "kOhm", KILO, ".1f"),
        ("supply.r_ring", "r_ring, dV/dI of the ring", "kOhm", KILO, ".2f"),
        ("supply.k_vp_equation", "K_VP through R_thev (eq. 56)", "MHz/V", MEGA, ".3f"),
        ("supply.k_vp_bias", "K_VP through the bias", "MHz/V", MEGA, ".3f"),
        ("supply.k_vp_pairs", "K_VP through the pairs and tails", "MHz/V", MEGA, ".3f"),
        ("supply.k_vp", "K_VP, whole supply small signal", "MHz/V", MEGA, ".3f"),
        ("supply.gamma", "gamma_P = K_VP/K_V (eq. 53)", "", 1, ".4f"),
        ("supply.error", "sigma(eps_KVP) per ring (eq. 58)", "%", 1e-2, ".3f"),
        ("supply.psrr", "PSRR from E[1/PSRR] (eq. 62)", "dB", 1, ".1f"),
        ("supply.psrr_worst", "PSRR, worst of 10 expected", "dB", 1, ".1f"),
        ("common.gamma", "gamma_CM = K_VCM/K_V", "", 1, ".5f"),
        ("common.error", "sigma(eps_KVCM) per ring", "%", 1e-2, ".3f"),
        ("common.cmrr", "CMRR from E[1/CMRR] (eq. 71)", "dB", 1, ".1f"),
        ("common.cmrr_worst", "CMRR, worst of 10 expected", "dB", 1, ".1f"),
    ]),
    ("V_DS - V_DSAT, side A, fast range, supply 30 mV low", [
        (f"headroom.{end}.{role}", f"{label} at {sign}200 mV", "mV", MILLI, ".0f")
        for role, label in [("fast_pair", "fast pair"), ("fast_cascode", "fast cascode"), ("fast_tail", "fast tail"),
                            ("low_pair", "low-power pair"), ("low_cascode", "low-power cascode"),
                            ("low_tail", "low-power tail"), ("mirror_diode", "mirror diode"),
                            ("mirror_output", "mirror output"), ("drop_sink", "gate drop sink"),
                            ("reference_cascode", "reference cascode"), ("reference_diode", "reference mirror device"),
                            ("fast_switch", "fast switch V_DS"), ("gate_drop", "gate drop V_DS")]
        for end, sign in [("minus", "-"), ("plus", "+")]
    ]),
    ("range settling", [
        (f"{range_name}.{name}", f"{label}, {range_label}", "ns", NANO, ".1f")
        for name, label in [("tau_gate", "mirror gate tau"), ("tau_rail", "rail tau"),
                            ("settling", "6.7 (tau_gate + tau_rail)")]
        for range_name, range_label in [("fast", "fast"), ("low_power", "low power")]
    ]),
    ("power at zero input", [
        (f"{range_name}.{name}", f"{label}, {range_label}", "mW", MILLI, ".3f")
        for range_name, range_label in [("fast", "fast"), ("low_power", "low power")]
        for name, label in [("power_bias", "bias"), ("power_transconductor", "transconductor"),
                            ("power_rings", "rings"), ("power_total", "sum without sampler")]
    ]),
    ("devices, fast range, zero input", [
        (f"device.{role}.{name}", f"{label} {quantity}", unit, scale, form)
        for role, label in [("fast_pair", "fast pair"), ("fast_cascode", "fast cascode"), ("fast_tail", "fast tail"),
                            ("fast_switch", "fast switch"), ("low_pair", "low-power pair"),
                            ("low_cascode", "low-power cascode"), ("low_tail", "low-power tail"),
                            ("reference_cascode", "reference cascode"), ("reference_diode", "reference mirror device"),
                            ("mirror_diode", "mirror diode"), ("mirror_output", "mirror output"),
                            ("gate_drop", "gate drop"), ("drop_sink", "gate drop sink")]
        for name, quantity, unit, scale, form in [("ids", "I_D", "uA", MICRO, ".1f"),
                                                  ("gm_over_id", "gm/I_D", "1/V", 1, ".1f"),
                                                  ("vth", "V_T", "mV", MILLI, ".0f"),
                                                  ("vdss", "V_DSAT", "mV", MILLI, ".0f"),
                                                  ("ro", "r_o", "kOhm", KILO, ".3g")]
    ] + [
        (f"device.stage_{kind}.{name}", f"stage {kind} {quantity}", unit, scale, form)
        for kind in ("nmos", "pmos")
        for name, quantity, unit, scale, form in [("ids", "I_D at V_GS = V_ring", "uA", MICRO, ".1f"),
                                                  ("gm_over_id", "gm/I_D", "1/V", 1, ".1f"),
                                                  ("vth", "V_T", "mV", MILLI, ".0f")]
    ] + [
        ("device.fast_degeneration", "fast R_D", "kOhm", KILO, ".3f"),
        ("device.low_degeneration", "low-power R_D", "kOhm", KILO, ".3f"),
    ]),
]
LABEL_WIDTH = 44
COLUMN_WIDTH = 11


def format_size(item):
    if isinstance(item, Device):
        fingers = f" ng={item.fingers}" if item.fingers > 1 else ""
        return f"sg13_lv_{item.kind} {item.width / MICRO:g}u/{item.length / MICRO:g}u{fingers}"
    return f"{item.model} {item.width / MICRO:g}u x {item.length / MICRO:g}u"


def print_sizes():
    note("sizes")
    for item in SIZES:
        note(f"  {item.label:<34} {format_size(item)}")
    note(f"  {'reference current':<34} {REFERENCE_CURRENT / MICRO:g} uA")
    note(f"  {'stages per ring':<34} {STAGES}")
    note("")


def add_ratios(results):
    typical = results.get("typical")
    for figures in results.values():
        for range_name in RANGES:
            key = f"{range_name}.fixed"
            figures[f"{key}_ratio"] = figures[key] / typical[key] if typical else math.nan


def print_table(results):
    names = list(results)
    note(f"{'':<{LABEL_WIDTH}}" + "".join(f"{name:>{COLUMN_WIDTH}}" for name in names))
    conditions = {condition.name: condition for condition in CONDITIONS}
    for label, text in [("process", lambda c: c.process), ("supply V", lambda c: f"{c.supply:.2f}"),
                        ("temperature C", lambda c: f"{c.temperature:g}"), ("rppd", lambda c: c.resistor),
                        ("cap", lambda c: c.capacitor)]:
        note(f"{label:<{LABEL_WIDTH}}" + "".join(f"{text(conditions[name]):>{COLUMN_WIDTH}}" for name in names))
    for title, rows in SECTIONS:
        note("")
        note(title)
        for key, label, unit, scale, form in rows:
            text = f"  {label}" + (f" ({unit})" if unit else "")
            cells = []
            for name in names:
                value = results[name].get(key, math.nan)
                cells.append("-" if math.isnan(value) else format(value / scale, form))
            note(f"{text:<{LABEL_WIDTH}}" + "".join(f"{cell:>{COLUMN_WIDTH}}" for cell in cells))


def print_summary(results):
    note("")
    for range_name, label in [("fast", "fast"), ("low_power", "low-power")]:
        values = [figures[f"{range_name}.fixed"] for figures in results.values()]
        if len(values) == len(CONDITIONS):
            note(f"frequency spread at fixed current, {label} range: {max(values) / min(values):.3f} over the "
                 f"corners and crossings (budget {SPREAD_LIMIT})")
        else:
            note(f"frequency spread at fixed current, {label} range: not computed, it needs every corner and crossing")
        increments = {name: figures[f"{range_name}.increment"] for name, figures in results.items()}
        worst = max(increments, key=increments.get)
        note(f"largest phase increment per clock, {label} range: {increments[worst]:.2f} at {worst} (the decoder "
             f"needs less than {LARGEST_INCREMENT})")


NOTES = """\
notes
  ngspice gives the device operating points, R_D, the tune mirror's small-signal currents, and the ring's
  frequency and rail voltage at the three currents that the transconductor delivers at -200 mV, 0 and +200 mV.
  The rest is computed from these with the equations named in the rows.
  The ring's f(I) is not predicted from the devices, because eq. 24 with a fixed C_L misses its slope by about
  20% (compare the two alpha_ring rows and the rows with a fixed C_L). It is measured on circuit/ring.sp
  alone, fed by an ideal current, and interpolated in log-log between the three points. The ring alone lacks
  the latches' input load, so its frequencies read a few percent high.
  The transconductor's rails are voltage sources at the ring's measured rail voltage, so its currents are
  Norton currents, which eq. 44 and 56 divide between R_thev and the ring, and they include the pair's body
  effect. alpha_ring in eq. 39, 46 and 58 is the measured d ln f / d ln I, with an equivalent r_ring that
  makes eq. 39 return it.
  Mismatch uses eq. 11 to 13 and 18 with the kit's Pelgrom figures, sigma W and sigma L. The kit has no
  mismatch of output conductance apart from that of current, so eps_Z follows the mirror's current in eq. 58,
  and the PSRR here is what the rejection bench can show, not what silicon will show.
  The part of K_VP that does not pass R_thev comes through the bias and through the pairs' drains onto the
  tails, which both rings share. The bias row is taken with the transconductor's supply held, and part of
  it is the 10 MOhm beside the reference source. The tails sit behind cascodes, so a step on the pairs'
  sources reaches the tails' drains only through the cascodes' output conductance. That part and the common
  mode differ between the rings only by the tails', pairs' and mirrors' own mismatch, with conductance and
  transconductance taken to follow current.
  Estimated, not simulated: the rail tau (r_ring times half the stages' C_L), the mirror gate tau (the gate
  node's device capacitances with the output's Miller term, over the diode's gm, without the gate drop's
  triode resistance), and the settling chain,
  which leaves out the estimator's latency. Sampler and clock power is not predicted, and the power bench
  measures it. The crossings use cap_typ."""

QUICK_NOTES = """\
  This table was made with --quick from values stored from a full run at typical. Run without --quick after
  a change of size or circuit."""


# circuit sizes

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def instance_sizes(path):
    sizes = {}
    for line in path.read_text().splitlines():
        fields = line.split(";")[0].split()
        if not fields or not fields[0].startswith("X"):
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        models = [field for field in fields if "=" not in field]
        if "w" in values and "l" in values:
            sizes[fields[0]] = (models[-1], spice_number(values["w"]), spice_number(values["l"]),
                                int(values.get("ng", "1")))
    return sizes


def expected_size(item):
    if isinstance(item, Device):
        return (f"sg13_lv_{item.kind}", item.width, item.length, item.fingers)
    return (item.model, item.width, item.length, 1)


def size_differences(circuit):
    differences = []
    for file_name, patterns in INSTANCES.items():
        path = circuit / file_name
        if not path.is_file():
            differences.append(f"{path} is missing")
            continue
        sizes = instance_sizes(path)
        for pattern, item in patterns:
            found = [name for name in sizes if re.fullmatch(pattern, name)]
            if not found:
                differences.append(f"{file_name} has no instance {pattern}")
            wanted = expected_size(item)
            for name in found:
                model, width, length, fingers = sizes[name]
                if model != wanted[0] or fingers != wanted[3] or not (
                        math.isclose(width, wanted[1], rel_tol=1e-9) and math.isclose(length, wanted[2], rel_tol=1e-9)):
                    differences.append(f"{file_name} {name} is {model} w={width / MICRO:g}u l={length / MICRO:g}u "
                                       f"ng={fingers}, the script holds {format_size(item)}")
    return differences


# ngspice

class SimulationError(Exception):
    pass


class Simulator:
    def __init__(self, root, folder):
        self.root = root
        self.folder = folder
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SimulationError("PDK_ROOT is not set")
        self.kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        if not (self.kit / ".spiceinit").is_file():
            raise SimulationError(f"{self.kit / '.spiceinit'} is missing")
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice is not on the path")

    def header(self, condition, title):
        models = self.kit / "models"
        return "\n".join([
            f"* {title}",
            f".lib {models / 'cornerMOSlv.lib'} mos_{condition.process}",
            f".lib {models / 'cornerRES.lib'} res_{condition.resistor}",
            f".lib {models / 'cornerCAP.lib'} cap_{condition.capacitor}",
            f".temp {condition.temperature}",
        ])

    def run(self, condition, name, deck):
        folder = self.folder / condition.name
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(self.kit / ".spiceinit", folder / ".spiceinit")
        (folder / f"{name}.sp").write_text(deck)
        environment = dict(os.environ, PDK="ihp-sg13g2")
        started = time.monotonic()
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                                    text=True, timeout=RUN_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{folder / name}.sp ran longer than {RUN_TIMEOUT} s") from None
        log = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(log)
        failed = re.search(r"no convergence|timestep too small|transient op|error", log, re.IGNORECASE)

        # The cascoded reference can make gmin stepping fail before source stepping solves the operating
        # point, so a failed stepping fails the run only when no stepping completed after it.
        stepping = re.findall(r"stepping (failed|completed)", log, re.IGNORECASE)
        if stepping and stepping[-1].lower() == "failed":
            failed = True

        # The operating point can start from a singular matrix that gmin stepping then solves, so a singular
        # matrix fails the run only when more of them were reported than stepping runs completed.
        singular = len(re.findall(r"singular matrix", log, re.IGNORECASE))
        solved = len(re.findall(r"gmin stepping completed", log, re.IGNORECASE))
        if result.returncode != 0 or failed or singular > solved:
            raise SimulationError(f"{folder / name}.sp failed, see {folder / name}.log")
        return log, time.monotonic() - started, folder

    @staticmethod
    def printed(log):
        values = {}
        for line in log.splitlines():
            match = re.match(r"^(\S+) = ([-+0-9.eE]+)(,[-+0-9.eE]+)?\s*$", line)
            if match:
                values[match.group(1).lower()] = float(match.group(2))
        return values


def device_path(copy, role):
    block, instance, kind = ROLES[role]
    return f"@n.x{block}_{copy}.{instance.lower()}.nsg13_lv_{kind}"


def operating_point_deck(simulator, condition, rails):
    lines = [simulator.header(condition, "transconductor and bias, rails held"),
             f".include {simulator.root / 'circuit' / 'bias.sp'}",
             f".include {simulator.root / 'circuit' / 'transconductor.sp'}",
             ".options method=gear reltol=1e-6 abstol=1e-14", ""]
    for copy, range_name, differential, offset, small_signal in COPIES:
        supply = condition.supply + offset
        bias_ac = " ac 1" if small_signal in ("supply", "bias_supply") else ""
        supply_ac = " ac 1" if small_signal == "supply" else ""
        positive_ac = {"differential": " ac 0.5", "common_mode": " ac 1"}.get(small_signal, "")
        negative_ac = {"differential": " ac 0.5 180", "common_mode": " ac 1"}.get(small_signal, "")
        range_level = supply if range_name == "fast" else 0.0
        rail_a, rail_b = rails[copy]
        lines += [
            f"* {copy}",
            f"Vbias_{copy} vddb_{copy} 0 {supply}{bias_ac}",
            f"Vgm_{copy} vddg_{copy} 0 {supply}{supply_ac}",
            f"Iref_{copy} vddb_{copy} iref_{copy} {REFERENCE_CURRENT}",
            f"Rref_{copy} vddb_{copy} iref_{copy} {REFERENCE_RESISTANCE:g}",
            f"Vrange_{copy} range_{copy} 0 {range_level}",
            f"Vp_{copy} inp_{copy} 0 {INPUT_COMMON_MODE + differential / 2}{positive_ac}",
            f"Vn_{copy} inn_{copy} 0 {INPUT_COMMON_MODE - differential / 2}{negative_ac}",
            f"Va_{copy} ra_{copy} 0 {rail_a:.6f}",
            f"Vb_{copy} rb_{copy} 0 {rail_b:.6f}",
            f"Xbias_{copy} vddb_{copy} 0 iref_{copy} range_{copy} vtf_{copy} vtl_{copy} vc_{copy} sf_{copy} sl_{copy} "
            "bias",
            f"Xgm_{copy} vddg_{copy} 0 inp_{copy} inn_{copy} vtf_{copy} vtl_{copy} vc_{copy} sf_{copy} ra_{copy} "
            f"rb_{copy} transconductor",
            "",
        ]
    control = [".control", "set num_threads=1", "op"]
    for copy, *_ in COPIES:
        control += [f"print i(va_{copy})", f"print i(vb_{copy})", f"print i(vbias_{copy})", f"print i(vgm_{copy})"]
        for role in ROLES:
            control += [f"print {device_path(copy, role)}[{parameter}]" for parameter in PARAMETERS]
    control += ["ac lin 1 1 1"]
    for copy, _, _, _, small_signal in COPIES:
        if small_signal:
            control += [f"let small_{copy} = real(i(va_{copy}))", f"print small_{copy}"]
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def operating_points(simulator, condition, rails):
    log, seconds, _ = simulator.run(condition, "operating_point", operating_point_deck(simulator, condition, rails))
    values = simulator.printed(log)
    op, small = {}, {}
    try:
        for copy, range_name, _, _, small_signal in COPIES:
            entry = {
                "ring_a": values[f"i(va_{copy})"],
                "ring_b": values[f"i(vb_{copy})"],
                "supply_bias": -values[f"i(vbias_{copy})"],
                "supply_transconductor": -values[f"i(vgm_{copy})"],
            }
            for role in ROLES:
                path = device_path(copy, role)
                entry[role] = {parameter: values[f"{path}[{parameter}]"] for parameter in PARAMETERS}
            op[copy] = entry
            if small_signal:
                small.setdefault(range_name, {})[small_signal] = abs(values[f"small_{copy}"])
    except KeyError as missing:
        raise SimulationError(f"{condition.name}: the operating point printed no {missing}") from None
    return op, small, seconds


def device_deck(simulator, condition):
    # ring devices at V_GS = V and V_DS = V/2, swept over V
    return "\n".join([
        simulator.header(condition, "ring devices and rppd"),
        "Vgate gate 0 0.6",
        "Ehalf half 0 gate 0 0.5",
        f"XMn half gate 0 0 sg13_lv_nmos w={RING_NMOS.width} l={RING_NMOS.length} ng={RING_NMOS.fingers}",
        f"XMp half 0 gate gate sg13_lv_pmos w={RING_PMOS.width} l={RING_PMOS.length} ng={RING_PMOS.fingers}",
        "Ifast 0 fast 10u",
        f"XRfast fast 0 0 rppd w={FAST_DEGENERATION.width} l={FAST_DEGENERATION.length}",
        "Ilow 0 low 10u",
        f"XRlow low 0 0 rppd w={LOW_DEGENERATION.width} l={LOW_DEGENERATION.length}",
        ".save v(fast) v(low) " + " ".join(f"@n.xm{prefix}.nsg13_lv_{kind}[{name}]" for prefix, kind in
                                           [("n", "nmos"), ("p", "pmos")] for name in ("ids", "gm", "vth")),
        ".control",
        "set num_threads=1",
        "dc Vgate 0.2 1.0 0.005",
        "let n_ids = @n.xmn.nsg13_lv_nmos[ids]",
        "let n_gm = @n.xmn.nsg13_lv_nmos[gm]",
        "let n_vth = @n.xmn.nsg13_lv_nmos[vth]",
        "let p_ids = @n.xmp.nsg13_lv_pmos[ids]",
        "let p_gm = @n.xmp.nsg13_lv_pmos[gm]",
        "let p_vth = @n.xmp.nsg13_lv_pmos[vth]",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata devices.txt n_ids n_gm n_vth p_ids p_gm p_vth",
        "let fast_resistance = v(fast)[0] / 10u",
        "let low_resistance = v(low)[0] / 10u",
        "print fast_resistance",
        "print low_resistance",
        ".endc",
        ".end",
        "",
    ])


def device_sweep(simulator, condition):
    log, seconds, folder = simulator.run(condition, "devices", device_deck(simulator, condition))
    values = simulator.printed(log)
    lines = (folder / "devices.txt").read_text().split("\n")
    names = lines[0].split()
    table = np.loadtxt(lines[1:], ndmin=2)
    if table.shape[0] < 10 or table.shape[1] != len(names):
        raise SimulationError(f"{folder / 'devices.txt'} holds {table.shape[0]} rows, not the sweep")
    sweep = {name: table[:, number] for number, name in enumerate(names)}
    try:
        degeneration = {"fast": values["fast_resistance"], "low_power": values["low_resistance"]}
    except KeyError as missing:
        raise SimulationError(f"{condition.name}: the device sweep printed no {missing}") from None
    return sweep, degeneration, seconds


def stage_devices(sweep, rail):
    gate = sweep["v-sweep"]
    result = {}
    for kind, prefix in [("nmos", "n"), ("pmos", "p")]:
        result[kind] = {name: float(np.interp(rail, gate, np.abs(sweep[f"{prefix}_{name}"])))
                        for name in ("ids", "gm", "vth")}
    return result


def ring_guess(range_name, current):
    """Rough frequency and rail voltage, only to plan a ring run"""
    reference, frequency, rail = RING_GUESS[range_name]
    above, below, rail_exponent = GUESS_EXPONENTS
    knee = reference / 4
    if current >= knee:
        frequency *= (current / reference) ** above
    else:
        frequency *= (knee / reference) ** above * (current / knee) ** below
    return frequency, rail * (current / reference) ** rail_exponent


def ring_deck(simulator, condition, range_name, current, periods):
    frequency, rail = ring_guess(range_name, current)
    stop = periods / (SLOWEST * frequency)
    step = 1 / (2 * STAGES * FASTEST * frequency * STEPS_PER_DELAY)
    select = condition.supply if range_name == "low_power" else 0.0
    select_fast = condition.supply - select
    taps = " ".join(f"t{tap}" for tap in range(STAGES))

    # The ring starts with its rail near the expected voltage, because a small current takes microseconds
    # to charge the rail from zero.
    deck = "\n".join([
        simulator.header(condition, f"ring alone, {range_name.replace('_', '-')} range"),
        f".include {simulator.root / 'circuit' / 'ring.sp'}",
        ".options method=gear",
        f"Iring 0 rail {current:.6e}",
        f"Vselect select 0 {select}",
        f"Vselect_fast select_fast 0 {select_fast}",
        f"Xring rail 0 select select_fast {taps} ring",
        f".ic v(rail)={rail:.3f} v(t0)={rail / 2:.3f}",
        ".save v(t0) v(rail)",
        ".control",
        "set num_threads=1",
        f"tran {step:.4e} {stop:.4e} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata ring.txt v(t0) v(rail)",
        ".endc",
        ".end",
        "",
    ])
    return deck, SETTLE_PERIODS / (SLOWEST * frequency)


def ring_level(simulator, condition, range_name, current, name):
    periods = SETTLE_PERIODS + MEASURE_PERIODS
    seconds = 0.0

    # lengthen once if the ring turned out slower than planned
    for _ in range(2):
        deck, settle = ring_deck(simulator, condition, range_name, current, periods)
        _, spent, folder = simulator.run(condition, name, deck)
        seconds += spent
        (folder / "ring.txt").replace(folder / f"{name}.txt")
        try:
            waves = read(folder / f"{name}.txt", ["t0", "rail"])
        except MeasureError as error:
            raise SimulationError(str(error)) from None
        time_axis, tap, rail = waves.time, waves["t0"], waves["rail"]
        inside = time_axis >= settle
        level = float(np.mean(rail[inside]))
        edges = crossings(time_axis[inside], tap[inside], 1, level / 2, hysteresis=0.1 * level)
        if len(edges) >= 3:
            whole = (time_axis >= edges[0]) & (time_axis <= edges[-1])
            frequency = (len(edges) - 1) / (edges[-1] - edges[0])
            rail_voltage = float(np.trapezoid(rail[whole], time_axis[whole]) / (edges[-1] - edges[0]))
            return frequency, rail_voltage, seconds
        periods *= LONGER
    raise SimulationError(f"{condition.name}: the ring at {current / MICRO:.2f} uA gave {len(edges)} rising edges "
                          f"after {settle / NANO:.0f} ns in {folder / name}.sp")


def ring_points(simulator, condition, range_name, currents):
    frequencies, rails, seconds = [], [], 0.0
    for number, current in enumerate(currents):
        frequency, rail, spent = ring_level(simulator, condition, range_name, current, f"ring_{range_name}_{number}")
        frequencies.append(frequency)
        rails.append(rail)
        seconds += spent
    return {"current": list(currents), "frequency": frequencies, "rail": rails}, seconds


def rails_for(op, curves):
    rails = {}
    for copy, range_name, *_ in COPIES:
        if curves is None:
            rail = RING_GUESS[range_name][2]
            rails[copy] = (rail, rail)
        else:
            curve = curves[range_name]
            rails[copy] = (curve.rail(op[copy]["ring_a"]), curve.rail(op[copy]["ring_b"]))
    return rails


def measure(simulator, condition):
    # sweep the ring's devices and measure R_D
    sweep, degeneration, seconds = device_sweep(simulator, condition)
    note(f"{condition.name}: device sweep of the ring's nmos and pmos, rppd ({seconds:.1f} s)")

    # find the ring currents with the rails at a first guess
    op, _, seconds = operating_points(simulator, condition, rails_for(None, None))
    note(f"{condition.name}: operating points, rails at a first guess ({seconds:.1f} s)")

    # run the ring alone at those currents
    ring, curves = {}, {}
    for range_name in RANGES:
        currents = [op[f"{range_name}_{end}"]["ring_a"] for end in ("zero", "plus", "minus")]
        ring[range_name], seconds = ring_points(simulator, condition, range_name, currents)
        curves[range_name] = RingCurve(ring[range_name]["current"], ring[range_name]["frequency"],
                                       ring[range_name]["rail"])
        levels = ", ".join(f"{current / MICRO:.1f} uA {frequency / MEGA:.2f} MHz"
                           for current, frequency in zip(ring[range_name]["current"], ring[range_name]["frequency"]))
        note(f"{condition.name}: ring alone, {range_name.replace('_', '-')} range: {levels} ({seconds:.1f} s)")

    # repeat the operating points with the rails at the ring's own voltage
    op, small, seconds = operating_points(simulator, condition, rails_for(op, curves))
    note(f"{condition.name}: operating points, rails at the ring's voltage ({seconds:.1f} s)")

    rail = curves["fast"].rail(op["fast_zero"]["ring_a"])
    return {"ring": ring, "op": op, "ac": small, "degeneration": degeneration, "stage": stage_devices(sweep, rail)}


# stored typical

# Written by --dump-typical from a full run at typical (schematic, ngspice 45), for --quick.
TYPICAL = {"ring": {"fast": {"current": [0.00015836, 0.0002799, 3.5851e-05],
                             "frequency": [55055000.0, 78960000.0, 19996000.0],
                             "rail": [0.5951, 0.68147, 0.44975]},
                    "low_power": {"current": [3.5604e-05, 5.975e-05, 1.1429e-05],
                                  "frequency": [6296400.0, 9198000.0, 2653800.0],
                                  "rail": [0.44536, 0.48511, 0.37922]}},
           "op": {"fast_minus": {"ring_a": 3.6117e-05, "ring_b": 0.00027763},
                  "fast_zero": {"ring_a": 0.00015818,
                                "ring_b": 0.00015818,
                                "supply_bias": 3.6793e-05,
                                "supply_transconductor": 0.00047104,
                                "fast_pair": {"ids": 5.0665e-05,
                                              "gm": 0.0011036,
                                              "gds": 4.9704e-05,
                                              "vth": 0.26545,
                                              "vdss": 0.12058,
                                              "gmb": 0.00010633,
                                              "cgdol": 4.1136e-14,
                                              "cjd": 1.6554e-14},
                                "fast_cascode": {"ids": 5.0665e-05,
                                                 "gm": 0.0010474,
                                                 "gds": 4.7913e-05,
                                                 "vth": 0.24779,
                                                 "vdss": 0.12375},
                                "fast_switch": {"ids": 5.0665e-05,
                                                "gm": 0.00011673,
                                                "gds": 0.02073,
                                                "vth": 0.44368,
                                                "vdss": 0.37915},
                                "fast_tail": {"ids": 5.0665e-05,
                                              "gm": 0.00064521,
                                              "gds": 1.9369e-05,
                                              "vth": 0.18616,
                                              "vdss": 0.16174},
                                "low_pair": {"ids": 1.7316e-05,
                                             "gm": 0.00037306,
                                             "gds": 1.6971e-05,
                                             "vth": 0.27687,
                                             "vdss": 0.12069,
                                             "gmb": 3.706e-05,
                                             "cgdol": 1.4516e-14,
                                             "cjd": 5.5286e-15},
                                "low_cascode": {"ids": 1.7316e-05,
                                                "gm": 0.00037174,
                                                "gds": 1.7383e-05,
                                                "vth": 0.25426,
                                                "vdss": 0.12185},
                                "low_tail": {"ids": 1.7316e-05,
                                             "gm": 0.00022718,
                                             "gds": 6.7797e-06,
                                             "vth": 0.19337,
                                             "vdss": 0.15825},
                                "mirror_diode": {"ids": 7.7339e-05,
                                                 "gm": 0.0011105,
                                                 "gds": 1.0015e-05,
                                                 "vth": 0.355,
                                                 "vdss": 0.14512,
                                                 "cgg": 9.8788e-13,
                                                 "cgsol": 6.3387e-14,
                                                 "cjd": 2.5317e-14},
                                "mirror_output": {"ids": 0.00015818,
                                                  "gm": 0.0022723,
                                                  "gds": 1.2058e-05,
                                                  "vth": 0.35498,
                                                  "vdss": 0.14513,
                                                  "cgg": 1.9719e-12,
                                                  "cgd": 9.0025e-16,
                                                  "cgsol": 1.2527e-13,
                                                  "cgdol": 1.1316e-13},
                                "gate_drop": {"ids": 9.3569e-06,
                                              "gm": 2.4961e-05,
                                              "gds": 0.00011376,
                                              "vth": 0.41318,
                                              "vdss": 0.34485},
                                "drop_sink": {"ids": 9.3572e-06,
                                              "gm": 0.00011284,
                                              "gds": 2.3227e-06,
                                              "vth": 0.18015,
                                              "vdss": 0.16471},
                                "reference_cascode": {"ids": 1.0043e-05,
                                                      "gm": 0.00020861,
                                                      "gds": 7.2847e-06,
                                                      "vth": 0.2546,
                                                      "vdss": 0.12089},
                                "reference_diode": {"ids": 1.0043e-05,
                                                    "gm": 0.00013022,
                                                    "gds": 3.8674e-06,
                                                    "vth": 0.19067,
                                                    "vdss": 0.15955}},
                  "fast_plus": {"ring_a": 0.00027763, "ring_b": 3.6117e-05},
                  "fast_minus_low_supply": {"fast_pair": {"vds": 0.34649, "vdss": 0.10915},
                                            "fast_cascode": {"vds": 0.25801, "vdss": 0.1236},
                                            "fast_switch": {"vds": 0.002611, "vdss": 0.3633},
                                            "fast_tail": {"vds": 0.25771, "vdss": 0.16175},
                                            "low_pair": {"vds": 0.41368, "vdss": 0.11227},
                                            "low_cascode": {"vds": 0.19217, "vdss": 0.12237},
                                            "low_tail": {"vds": 0.25898, "vdss": 0.15826},
                                            "mirror_diode": {"vds": 0.30517, "vdss": 0.11535},
                                            "mirror_output": {"vds": 0.72056, "vdss": 0.11536},
                                            "gate_drop": {"vds": 0.061789, "vdss": 0.38059},
                                            "drop_sink": {"vds": 0.54387, "vdss": 0.16472},
                                            "reference_cascode": {"vds": 0.50249, "vdss": 0.12087},
                                            "reference_diode": {"vds": 0.26424, "vdss": 0.15956}},
                  "fast_plus_low_supply": {"fast_pair": {"vds": 0.20295, "vdss": 0.13271},
                                           "fast_cascode": {"vds": 0.30163, "vdss": 0.12307},
                                           "fast_switch": {"vds": 0.0026255, "vdss": 0.36229},
                                           "fast_tail": {"vds": 0.25941, "vdss": 0.16175},
                                           "low_pair": {"vds": 0.20713, "vdss": 0.13008},
                                           "low_cascode": {"vds": 0.29623, "vdss": 0.12114},
                                           "low_tail": {"vds": 0.26325, "vdss": 0.15826},
                                           "mirror_diode": {"vds": 0.40339, "vdss": 0.16718},
                                           "mirror_output": {"vds": 0.48893, "vdss": 0.16718},
                                           "gate_drop": {"vds": 0.089663, "vdss": 0.30262},
                                           "drop_sink": {"vds": 0.53105, "vdss": 0.16472},
                                           "reference_cascode": {"vds": 0.50249, "vdss": 0.12087},
                                           "reference_diode": {"vds": 0.26424, "vdss": 0.15956}},
                  "low_power_minus": {"ring_a": 1.1456e-05, "ring_b": 5.9627e-05},
                  "low_power_zero": {"ring_a": 3.5613e-05,
                                     "ring_b": 3.5613e-05,
                                     "supply_bias": 3.6792e-05,
                                     "supply_transconductor": 0.00010586,
                                     "fast_pair": {"ids": 7.4392e-10,
                                                   "gm": 2.4351e-08,
                                                   "gds": 1.8706e-08,
                                                   "vth": 0.29098,
                                                   "vdss": 0.10859,
                                                   "gmb": 2.4212e-09,
                                                   "cgdol": 4.108e-14,
                                                   "cjd": 1.652e-14},
                                     "fast_cascode": {"ids": 7.4292e-10,
                                                      "gm": 2.4125e-08,
                                                      "gds": 1.0894e-09,
                                                      "vth": 0.27831,
                                                      "vdss": 0.10858},
                                     "fast_switch": {"ids": 7.4115e-10,
                                                     "gm": 2.0436e-08,
                                                     "gds": 8.611e-10,
                                                     "vth": 0.41762,
                                                     "vdss": 0.1245},
                                     "fast_tail": {"ids": 8.2354e-10,
                                                   "gm": 5.806e-09,
                                                   "gds": 0.00073137,
                                                   "vth": 0.18616,
                                                   "vdss": 0.16174},
                                     "low_pair": {"ids": 1.7317e-05,
                                                  "gm": 0.00037309,
                                                  "gds": 1.6796e-05,
                                                  "vth": 0.2769,
                                                  "vdss": 0.12059,
                                                  "gmb": 3.7012e-05,
                                                  "cgdol": 1.4497e-14,
                                                  "cjd": 5.5173e-15},
                                     "low_cascode": {"ids": 1.7317e-05,
                                                     "gm": 0.00037174,
                                                     "gds": 1.7377e-05,
                                                     "vth": 0.25426,
                                                     "vdss": 0.12184},
                                     "low_tail": {"ids": 1.7317e-05,
                                                  "gm": 0.00022718,
                                                  "gds": 6.7796e-06,
                                                  "vth": 0.19337,
                                                  "vdss": 0.15825},
                                     "mirror_diode": {"ids": 1.7317e-05,
                                                      "gm": 0.00039159,
                                                      "gds": 1.8291e-06,
                                                      "vth": 0.35455,
                                                      "vdss": 0.11522,
                                                      "cgg": 7.1253e-13,
                                                      "cgsol": 6.2784e-14,
                                                      "cjd": 2.5402e-14},
                                     "mirror_output": {"ids": 3.5613e-05,
                                                       "gm": 0.00081134,
                                                       "gds": 1.8271e-06,
                                                       "vth": 0.35452,
                                                       "vdss": 0.11523,
                                                       "cgg": 1.4226e-12,
                                                       "cgd": 1.2603e-16,
                                                       "cgsol": 1.2407e-13,
                                                       "cgdol": 1.0709e-13},
                                     "gate_drop": {"ids": 5.3826e-12,
                                                   "gm": -1.7232e-10,
                                                   "gds": 0.0001483,
                                                   "vth": 0.41183,
                                                   "vdss": 0.3527},
                                     "drop_sink": {"ids": 3.2558e-11,
                                                   "gm": 8.8948e-11,
                                                   "gds": 0.00012024,
                                                   "vth": 0.18015,
                                                   "vdss": 0.16471},
                                     "reference_cascode": {"ids": 1.0043e-05,
                                                           "gm": 0.00020861,
                                                           "gds": 7.2847e-06,
                                                           "vth": 0.2546,
                                                           "vdss": 0.12089},
                                     "reference_diode": {"ids": 1.0043e-05,
                                                         "gm": 0.00013022,
                                                         "gds": 3.8674e-06,
                                                         "vth": 0.19067,
                                                         "vdss": 0.15955}},
                  "low_power_plus": {"ring_a": 5.9627e-05, "ring_b": 1.1456e-05}},
           "ac": {"fast": {"differential": 0.00080988,
                           "supply": 1.4687e-05,
                           "bias_supply": 5.56e-06,
                           "common_mode": 1.8109e-06},
                  "low_power": {"differential": 0.00012701}},
           "degeneration": {"fast": 939.57, "low_power": 9319.0},
           "stage": {"nmos": {"ids": 0.00061592, "gm": 0.0036011, "vth": 0.27164},
                     "pmos": {"ids": 0.00017035, "gm": 0.0013307, "vth": 0.36482}}}


# main

def stored(measured):
    """What the table reads of one corner's measurements, rounded, for TYPICAL"""
    def rounded(value):
        if isinstance(value, dict):
            return {key: rounded(item) for key, item in value.items()}
        if isinstance(value, list):
            return [rounded(item) for item in value]
        return float(f"{value:.5g}")

    op = {}
    for copy, range_name, differential, offset, small_signal in COPIES:
        values = measured["op"][copy]
        if copy.endswith("_zero"):
            op[copy] = {key: value for key, value in values.items() if key not in ROLES}
            for role in ROLES:
                names = ("ids", "gm", "gds", "vth", "vdss") + READ_AT_ZERO.get(role, ())
                op[copy][role] = {name: values[role][name] for name in names}
        elif offset:
            op[copy] = {role: {"vds": values[role]["vds"], "vdss": values[role]["vdss"]} for role in ROLES}
        elif not small_signal:
            op[copy] = {"ring_a": values["ring_a"], "ring_b": values["ring_b"]}
    return rounded(measured | {"op": op})


def project_root():
    source = Path(__file__).resolve().parents[1]
    for candidate in (Path.cwd(), source):
        if (candidate / "circuit" / "ring.sp").is_file():
            return candidate
    raise SystemExit("run from the project's root, which holds circuit/ring.sp")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isophase.sizing", description=__doc__)
    parser.add_argument("--quick", action="store_true", help="skip ngspice, use the stored typical values")
    parser.add_argument("--condition", action="append", choices=[condition.name for condition in CONDITIONS],
                        help="simulate only this corner or crossing (repeat for more)")
    parser.add_argument("--dump-typical", action="store_true",
                        help="print the typical measurements as a Python literal for TYPICAL")
    args = parser.parse_args(argv)
    root = project_root()
    started = time.monotonic()

    differences = size_differences(root / "circuit")
    for difference in differences:
        note(f"size differs: {difference}")

    if args.quick:
        measured = {"typical": TYPICAL}
    else:
        folder = root / "build" / "sizing"
        shutil.rmtree(folder, ignore_errors=True)
        try:
            simulator = Simulator(root, folder)
            measured = {condition.name: measure(simulator, condition) for condition in CONDITIONS
                        if not args.condition or condition.name in args.condition}
        except SimulationError as error:
            note(f"sizing failed: {error}")
            return 1
        note("")

    if args.dump_typical:
        if "typical" not in measured:
            note("--dump-typical needs the typical corner")
            return 1
        text = pprint.pformat(stored(measured["typical"]), width=108, sort_dicts=False).replace("'", '"')
        note("TYPICAL = " + text.replace("\n", "\n" + " " * len("TYPICAL = ")))
        return 0

    conditions = {condition.name: condition for condition in CONDITIONS}
    results = {name: evaluate(conditions[name], data) for name, data in measured.items()}
    add_ratios(results)
    print_sizes()
    print_table(results)
    print_summary(results)
    note("")
    note(NOTES)
    if args.quick:
        note(QUICK_NOTES)
    note(f"\nsizing took {time.monotonic() - started:.1f} s")
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main())
