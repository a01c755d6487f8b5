"""CPU time of the sign-off runs"""

import argparse
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

# ngspice 45 prints this line for rusage and rusage totalcputime, and nothing at all for rusage totaltime.
FIGURE = re.compile(r"Total elapsed time \(seconds\) = (\d+(?:\.\d*)?)")
ENDED = re.compile(r"^\s*(Note: Simulation executed from \.control section|ngspice-\S+ done|ERROR: fatal error in ngspice|"
                   r"no simulations run!)", re.M)
ANALYSIS = re.compile(r"^\s*(Doing analysis at|No\. of Data Rows)")
CONTROL = re.compile(r"^\s*\.control\b", re.M | re.I)
SAMPLE = re.compile(r"(.+)_sample_(\d+)")
LOGS = ("run.log", "command.log", "post.log", ".signoff")

MARKS = {
    "f": "from the file times, as the log gives no elapsed time",
    "c": "cut off before its log ended, from the file times",
    "r": "still running, time so far",
    "w": "waiting for a core",
    "u": "leaves out a run whose log is unreadable, so the figure is low",
}


class Unreadable(Exception):
    pass


@dataclass
class Run:
    folder: Path
    owner: str
    bench: str
    point: str
    sample: int | None
    fault: str | None
    state: str
    minutes: float | None
    marks: str
    problem: str = ""


def held_files():
    """Log paths that some process holds open, or None where /proc can't be read

    signoff keeps a tool's log open until the tool has ended or been killed, and keeps .signoff open for the whole run.
    """
    if not os.path.isdir("/proc/self/fd"):
        return None
    held = set()
    for process in os.listdir("/proc"):
        if not process.isdigit():
            continue
        try:
            handles = os.listdir(f"/proc/{process}/fd")
        except OSError:
            continue
        for handle in handles:
            try:
                target = os.readlink(f"/proc/{process}/fd/{handle}")
            except OSError:
                continue
            if target.endswith(LOGS):
                held.add(target)
    return held


def elapsed_seconds(text, log):
    """The last elapsed time that ngspice printed, or None where it printed none after its last analysis"""
    figure, figure_line, analysis_line = None, 0, 0
    for number, line in enumerate(text.splitlines(), 1):
        if "elapsed time" in line.lower():
            match = FIGURE.fullmatch(line.strip())
            if not match:
                raise Unreadable(f"{log} line {number}: {line.strip()[:120]!r} is no elapsed time that can be read")
            figure, figure_line = float(match[1]), number
        elif ANALYSIS.match(line):
            analysis_line = number
    return figure if figure is not None and figure_line > analysis_line else None


def measure(folder, held, now):
    """State, minutes and marks of one run folder"""
    deck = (folder / "run.log.cmd").exists()
    log = folder / ("run.log" if deck else "command.log")
    # signoff writes the command file before it waits for a core, so a run that queued counts its wait as well.
    started = log.with_name(log.name + ".cmd").stat().st_mtime
    post, post_command = folder / "post.log", folder / "post.log.cmd"

    def is_held(path):
        return held is not None and str(path.resolve()) in held

    signoff_live = held is None or is_held(folder.parents[2] / ".signoff")

    # check for a run not started
    if not log.exists():
        return ("waiting", 0.0, "w") if signoff_live else ("cut", 0.0, "c")

    # check for a live run or post script
    post_running = post_command.exists() and (is_held(post) or not post.exists() and signoff_live)
    if is_held(log) or post_running:
        return "running", (now - started) / 60, "r"

    # time an ended or cut-off run
    seconds, mark = log.stat().st_mtime - started, "f"
    if deck:
        text = log.read_text(errors="replace")
        deck_text = (folder / "run.sp").read_text(errors="replace") if (folder / "run.sp").exists() else ""
        # A deck without a control section ends with the resource printout, which has the elapsed time.
        ended = ENDED.search(text) or not CONTROL.search(deck_text) and "Total elapsed time" in text
        if not ended and held is None:
            return "running", (now - started) / 60, "r"
        if not ended:
            mark = "c"
        elif (figure := elapsed_seconds(text, log)) is not None:
            seconds, mark = figure, ""
    if seconds < 0:
        raise Unreadable(f"{log} is older than its command file, so its file times give no run time")
    if post.exists() and post_command.exists():
        seconds += max(0.0, post.stat().st_mtime - post_command.stat().st_mtime)
    return ("cut" if mark == "c" else "finished"), seconds / 60, mark


def run_folders(top):
    """Run folders under a sign-off folder, SIGNOFF/spec/BENCH/POINT with a run or command log"""
    found = set()
    for command in top.rglob("*.log.cmd"):
        if command.name in ("run.log.cmd", "command.log.cmd") and command.parents[2].name == "spec":
            found.add(command.parent)
    return sorted(found)


def survey(tops, now=None):
    """Every run under the given sign-off folders"""
    now = time.time() if now is None else now
    held = held_files()
    runs = []
    for top in tops:
        for folder in run_folders(top):
            relative = folder.relative_to(top).parts
            outer = relative[:-3]
            fault = outer[outer.index("faults") + 1] if "faults" in outer[:-1] else None
            match = SAMPLE.fullmatch(folder.name)
            point, sample = (match[1], int(match[2])) if match else (folder.name, None)
            try:
                state, minutes, marks = measure(folder, held, now)
                problem = ""
            except Unreadable as error:
                state, minutes, marks, problem = "finished", None, "u", str(error)
            runs.append(Run(folder, folder.parents[2].name, folder.parent.name, point, sample, fault, state, minutes, marks, problem))
    return runs


def progress_line(runs):
    finished = sum(run.state in ("finished", "cut") for run in runs)
    cut = sum(run.state == "cut" for run in runs)
    running = sum(run.state == "running" for run in runs)
    waiting = sum(run.state == "waiting" for run in runs)
    line = f"{finished} {'run' if finished == 1 else 'runs'} finished" + (f" ({cut} cut off)" if cut else "") + f", {running} running"
    return line + (f", {waiting} waiting for a core" if waiting else "")


def summed(runs, show_count=False):
    """Summed minutes with the marks of the runs summed, and the sample count where asked"""
    known = [run.minutes for run in runs if run.minutes is not None]
    marks = "".join(mark for mark in MARKS if any(mark in run.marks for run in runs))
    text = f"{sum(known):.1f}" if known else "?"
    text += f" {marks}" if marks else ""
    return text + (f" ({len(runs)})" if show_count else "")


def table(runs, tops):
    """Header, rows and closing lines of the CPU table"""
    points = sorted({run.point for run in runs})
    owners = {}
    for run in runs:
        if run.fault is None:
            owners.setdefault(run.bench, set()).add(run.owner)

    # group the runs by bench, then the faults
    groups = {}
    for run in runs:
        if run.fault is not None:
            label = "faults"
        else:
            label = run.bench if len(owners[run.bench]) == 1 else f"{run.owner}/{run.bench}"
        groups.setdefault(label, []).append(run)
    labels = sorted(label for label in groups if label != "faults") + ["faults"]

    rows = []
    for label in labels:
        members = groups.get(label, [])
        if not members:
            rows.append([label, *[""] * len(points), "none"])
            continue
        cells = []
        for point in points:
            here = [run for run in members if run.point == point]
            cells.append(summed(here, any(run.sample is not None for run in here)) if here else "")
        rows.append([label, *cells, summed(members)])
    rows.append(["all", *[""] * len(points), summed(runs)])

    # add the longest run and the marks used
    closing = []
    timed = [run for run in runs if run.minutes is not None]
    if timed:
        longest = max(timed, key=lambda run: run.minutes)
        marks = f" ({longest.marks})" if longest.marks else ""
        closing.append(f"Longest run: {longest.folder}, {longest.minutes:.1f} CPU-minutes{marks}.")
    used = [mark for mark in MARKS if any(mark in run.marks for run in runs)]
    if used:
        closing += ["Marks:", *(f"- {mark} {MARKS[mark]}" for mark in used)]
    where = str(tops[0]) if len(tops) == 1 else f"{len(tops)} sign-off folders"
    header = f"CPU-minutes of {len(runs)} {'run' if len(runs) == 1 else 'runs'} in {where}, {progress_line(runs)}"
    return header, ["bench", *points, "total"], rows, closing


def plain_text(header, columns, rows, closing):
    widths = [max(len(row[index]) for row in [columns, *rows]) for index in range(len(columns))]
    lines = [header]
    for row in [columns, *rows]:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    return "\n".join(lines + closing)


def markdown(header, columns, rows, closing):
    titles = [columns[0].capitalize(), *columns[1:-1], columns[-1].capitalize()]
    lines = [header, "", "| " + " | ".join(titles) + " |", "|" + "---|" * len(columns)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines + [""] + closing)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isophase.cputime", description="CPU-minutes of the sign-off runs")
    parser.add_argument("folders", nargs="+", type=Path, help="sign-off output folders, such as build/signoff/isophase")
    parser.add_argument("--markdown", action="store_true", help="print the table in Markdown")
    parser.add_argument("--progress", action="store_true", help="print only how many runs have finished and how many are running")
    args = parser.parse_args(argv)

    # check the folders
    for folder in args.folders:
        if not folder.is_dir():
            print(f"error: {folder} is not a folder", file=sys.stderr)
            return 1
    runs = survey(args.folders)

    # print the progress line only
    if args.progress:
        if not runs and not any((folder / ".signoff").exists() or any(folder.rglob(".signoff")) for folder in args.folders):
            print(f"error: no sign-off runs and no sign-off folder under {', '.join(map(str, args.folders))}", file=sys.stderr)
            return 1
        print(progress_line(runs))
        return 0

    # print the table and any unreadable log
    if not runs:
        print(f"error: no run folders (spec/BENCH/POINT with a run log) under {', '.join(map(str, args.folders))}", file=sys.stderr)
        return 1
    parts = table(runs, args.folders)
    print(markdown(*parts) if args.markdown else plain_text(*parts))
    unreadable = [run for run in runs if run.problem]
    for run in unreadable:
        print(f"error: {run.problem}", file=sys.stderr)
    return 1 if unreadable else 0


if __name__ == "__main__":
    sys.exit(main())
