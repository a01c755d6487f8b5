"""Multi-edge clear on the ring alone"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from isophase.measure import STAGES, stage_crossings
from isophase.post import one_edge_time
from isophase.sizing import CONDITIONS, FIXED_CURRENT, SimulationError, Simulator, project_root, ring_guess
from isophase.waves import MeasureError, crossings, read

CORNERS = {condition.name: condition for condition in CONDITIONS}
SIGNOFF_CORNERS = ("typical", "slow_cold", "fast_hot")
SENSED = (0, 3, 5, 6, 9, 10, 12)
RUN_TIMEOUT = 600

# ring currents at the ends of each range, ring alone at +-200 mV (python3 -m isophase.sizing), and run lengths
EXTREMES = [
    ("fast range top", "fast_hot", "fast", 282.4e-6, 600e-9),
    ("fast range bottom", "slow_cold", "fast", 27.3e-6, 1500e-9),
    ("low-power range top", "fast_hot", "low_power", 63.1e-6, 1500e-9),
    ("low-power range bottom", "slow_cold", "low_power", 9.4e-6, 4000e-9),
]
PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    range_name: str
    current: float
    edges: int
    clear: bool
    stop: float


def note(text):
    print(text, flush=True)


def start_levels(edges):
    """High (1) or low (0) for each tap, with edges equally spaced from tap 0"""
    spacing = STAGES // edges
    return [(tap % spacing) % 2 for tap in range(STAGES)]


def ring_deck(simulator, case):
    condition = CORNERS[case.corner]
    frequency, rail = ring_guess(case.range_name, case.current)
    step = 1 / (2 * STAGES * 1.3 * frequency * 8)
    select = condition.supply if case.range_name == "low_power" else 0.0
    taps = " ".join(f"t{tap}" for tap in range(STAGES))
    levels = " ".join(f"v(t{tap})={rail * level:.3f}" for tap, level in enumerate(start_levels(case.edges)))
    nodes = [f"t{tap}" for tap in range(STAGES)]
    lines = [
        simulator.header(condition, f"ring alone, {case.edges} edges"),
        f".include {simulator.root / 'circuit' / 'ring.sp'}",
        ".options method=gear reltol=1e-3",
        f"Vdd vdd 0 {condition.supply}",
        f"Iring 0 rail {case.current:.6e}",
        f"Vselect select 0 {select}",
        f"Vselect_fast select_fast 0 {condition.supply - select}",
        f"Xring rail 0 select select_fast {taps} ring",
    ]
    if case.clear:
        lines.append("Xclear vdd 0 rail " + " ".join(f"t{tap}" for tap in SENSED) + " ring_clear")
        nodes += ["xclear.sense_three", "xclear.sense_five", "xclear.clear"]
    vectors = " ".join(f"v({node})" for node in nodes)
    lines += [
        f".ic v(rail)={rail:.3f} {levels}",
        f".save {vectors}",
        ".control",
        "set num_threads=1",
        f"tran {step:.4e} {case.stop:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata ring.txt {vectors}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def threshold_deck(simulator, corner):
    """Sense level at which the trigger starts the hold, each sense node swept with the other at the supply"""
    condition = CORNERS[corner]
    supply = condition.supply
    return "\n".join([
        simulator.header(condition, "clear trigger threshold"),
        f".include {simulator.root / 'circuit' / 'ring.sp'}",
        f"Vdd vdd 0 {supply}",
        "Vrail rail 0 0.5",
        "Xclear vdd 0 rail 0 0 0 0 0 0 0 ring_clear",
        f"Vsense3 xclear.sense_three 0 {supply}",
        f"Vsense5 xclear.sense_five 0 {supply}",
        ".control",
        "set num_threads=1",
        f"dc vsense3 0 {supply} 0.002",
        "meas dc threshold3 when v(xclear.fire)=0.3 fall=1",
        f"alter vsense3 dc = {supply}",
        f"dc vsense5 0 {supply} 0.002",
        "meas dc threshold5 when v(xclear.fire)=0.3 fall=1",
        ".endc",
        ".end",
        "",
    ])


def run(simulator, name, deck, output):
    folder = simulator.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(simulator.kit / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder / 'deck.sp'} ran longer than {RUN_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0 or (output and not (folder / output).is_file()):
        raise SimulationError(f"{folder / 'deck.sp'} failed, see {folder / 'deck.log'}")
    return folder, log


# measurements

def stage_delays(series, moments, start):
    """Mean delay of each stage from the previous stage's crossing, rising and falling alike, after start"""
    delays = []
    for stage in range(STAGES):
        both = []
        for found in series[2 * stage:2 * stage + 2]:
            found = found[found > start]
            index = np.searchsorted(moments, found)
            index = index[index > 0]
            both.append(np.mean(moments[index] - moments[index - 1]))
        delays.append(np.mean(both))
    return np.array(delays)


def measure(folder, case):
    waves = read(folder / "ring.txt")
    time = waves.time
    taps = [waves[f"t{tap}"] for tap in range(STAGES)]
    series, _ = stage_crossings(time, taps, time[0], time[-1], case.name)
    moments = np.sort(np.concatenate(series))
    if len(moments) < 4 * STAGES:
        raise MeasureError(f"{case.name}: {len(moments)} stage crossings, too few to measure")
    cleared = one_edge_time(time, taps, case.name)
    result = {"one_edge": cleared}

    # one-edge figures over the second half of the run
    start = max(cleared, time[-1] / 2)
    inside = time > start
    delays = stage_delays(series, moments, start)
    result["frequency"] = 1 / (2 * delays.sum())
    result["spread"] = (delays.max() - delays.min()) / delays.mean()
    if case.clear:
        result["sense"] = min(float(waves["xclear.sense_three"][inside].min()), float(waves["xclear.sense_five"][inside].min()))
        fired = crossings(time, waves["xclear.clear"], 1, CORNERS[case.corner].supply / 2)
        result["fired"] = float(fired[0]) if len(fired) else None
    return result


# cases

def clearing_cases():
    cases = []
    for corner in SIGNOFF_CORNERS:
        for range_name, stop in (("fast", 500e-9), ("low_power", 1500e-9)):
            for edges in (3, 5):
                cases.append(Case(f"{corner}_{range_name}_{edges}", corner, range_name, FIXED_CURRENT[range_name],
                                  edges, True, stop))
    return cases


def extreme_cases():
    cases = []
    for label, corner, range_name, current, stop in EXTREMES:
        for edges in (1, 3, 5):
            cases.append(Case(f"{label.replace(' ', '_').replace('-', '_')}_{edges}", corner, range_name, current, edges,
                              True, stop))
    return cases


def spread_cases():
    cases = []
    for range_name, stop in (("fast", 300e-9), ("low_power", 2000e-9)):
        for clear in (False, True):
            name = f"spread_{range_name}_{'with' if clear else 'without'}"
            cases.append(Case(name, "typical", range_name, FIXED_CURRENT[range_name], 1, clear, stop))
    return cases


def simulate(simulator, cases, workers):
    def one(case):
        folder, _ = run(simulator, case.name, ring_deck(simulator, case), "ring.txt")
        result = measure(folder, case)
        note(f"  {case.name}: done")
        return result

    with ThreadPoolExecutor(workers) as pool:
        return dict(zip([case.name for case in cases], pool.map(one, cases)))


def thresholds(simulator):
    found = {}
    for corner in SIGNOFF_CORNERS:
        _, log = run(simulator, f"threshold_{corner}", threshold_deck(simulator, corner), None)
        values = {match[1].lower(): float(match[2]) for match in map(PRINTED.match, log.splitlines()) if match}
        if "threshold3" not in values or "threshold5" not in values:
            raise SimulationError(f"{corner}: the trigger threshold was not measured, see its deck.log")
        found[corner] = max(values["threshold3"], values["threshold5"])
    return found


# report

def print_clearing(cases, results):
    note("clearing time, ns, from a start with three or five edges")
    note(f"  {'corner':<12}{'range':<12}{'uA':>8}{'edges':>7}{'fired':>9}{'one edge':>10}")
    for case in cases:
        result = results[case.name]
        fired = "-" if result["fired"] is None else f"{result['fired'] * 1e9:.1f}"
        note(f"  {case.corner:<12}{case.range_name:<12}{case.current * 1e6:>8.1f}{case.edges:>7}{fired:>9}"
             f"{result['one_edge'] * 1e9:>10.1f}")


def print_margins(cases, results, threshold):
    note("one-edge margin at the ends of the ranges")
    note(f"  {'end':<24}{'corner':<12}{'uA':>8}{'lowest sense':>14}{'threshold':>11}{'margin':>8}{'fired':>7}")
    for case in cases:
        if case.edges != 1:
            continue
        result = results[case.name]
        label = next(label for label, corner, range_name, current, _ in EXTREMES
                     if corner == case.corner and range_name == case.range_name and current == case.current)
        level = threshold[case.corner]
        note(f"  {label:<24}{case.corner:<12}{case.current * 1e6:>8.1f}{result['sense']:>14.3f}{level:>11.3f}"
             f"{result['sense'] - level:>8.3f}{'yes' if result['fired'] is not None else 'no':>7}")
    note("clearing time, ns, at the ends of the ranges")
    for case in cases:
        if case.edges == 1:
            continue
        note(f"  {case.name:<32}{results[case.name]['one_edge'] * 1e9:>10.1f}")


def print_spread(cases, results):
    note("one-edge ring at typical, with and without the clear")
    note(f"  {'case':<28}{'MHz':>10}{'stage delay spread %':>22}")
    for case in cases:
        result = results[case.name]
        note(f"  {case.name:<28}{result['frequency'] * 1e-6:>10.4f}{result['spread'] * 100:>22.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isophase.clearing", description=__doc__)
    parser.add_argument("-j", type=int, default=2, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    root = project_root()
    started = time.monotonic()
    folder = root / "build" / "clearing"
    shutil.rmtree(folder, ignore_errors=True)

    try:
        simulator = Simulator(root, folder)
        note("trigger thresholds")
        threshold = thresholds(simulator)
        groups = [("clearing at the fixed currents", clearing_cases()), ("ends of the ranges", extreme_cases()),
                  ("stage delays", spread_cases())]
        results = {}
        for title, cases in groups:
            note(f"{title}: {len(cases)} runs")
            results |= simulate(simulator, cases, args.j)
    except (SimulationError, MeasureError) as error:
        note(f"clearing failed: {error}")
        return 1

    note("")
    print_clearing(clearing_cases(), results)
    note("")
    print_margins(extreme_cases(), results, threshold)
    note("")
    print_spread(spread_cases(), results)
    note(f"\nclearing took {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
