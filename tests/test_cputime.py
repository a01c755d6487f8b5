"""Tests of the CPU table of the sign-off runs"""

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from isophase.cputime import main, survey

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cputime"
START = 1_700_000_000.0


def signoff_folder(tmp_path):
    top = tmp_path / "isophase"
    top.mkdir()
    (top / ".signoff").touch()
    return top


def run_folder(top, bench, point, log, minutes, deck="elapsed.sp", post_minutes=None, start=START):
    """A run folder laid out as signoff lays it out, with its command file at start and its log minutes later"""
    folder = top / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text((CASES / deck).read_text())
    command = folder / "run.log.cmd"
    command.write_text(f"cd {folder} && stdbuf -oL ngspice -b {folder / 'run.sp'}\n")
    os.utime(command, (start, start))
    if log is None:
        return folder
    (folder / "run.log").write_text((CASES / log).read_text())
    ended = start + 60 * minutes
    os.utime(folder / "run.log", (ended, ended))

    # add a post script after the deck
    if post_minutes is not None:
        (folder / "post.log.cmd").write_text("cd . && bash -e -o pipefail -c 'python3 -m isophase.post rejection'\n")
        (folder / "post.log").write_text((CASES / "post.log").read_text())
        os.utime(folder / "post.log.cmd", (ended, ended))
        os.utime(folder / "post.log", (ended + 60 * post_minutes, ended + 60 * post_minutes))
    return folder


def table(capsys, *arguments):
    capsys.readouterr()
    code = main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    with capsys.disabled():
        print(out + err)
    return code, out, err


def row(out, label):
    return next(line.split() for line in out.splitlines() if line.split()[:1] == [label])


# read the elapsed time from the log

def test_the_last_elapsed_time_is_read_back_exactly(tmp_path, capsys):
    top = signoff_folder(tmp_path)
    run_folder(top, "tuning", "typical", "elapsed.log", minutes=20)
    runs = survey([top])
    assert [(run.state, run.marks) for run in runs] == [("finished", "")]
    assert runs[0].minutes == 754.32 / 60

    code, out, _ = table(capsys, top)
    assert code == 0
    assert row(out, "tuning") == ["tuning", "12.6", "12.6"]
    assert row(out, "all") == ["all", "12.6"]
    assert "Longest run:" in out and "12.6 CPU-minutes." in out


def test_the_post_script_time_is_added(tmp_path):
    top = signoff_folder(tmp_path)
    run_folder(top, "rejection", "typical_sample_1", "elapsed.log", minutes=20, post_minutes=0.5)
    runs = survey([top])
    assert runs[0].minutes == pytest.approx(754.32 / 60 + 0.5, rel=1e-12)


def test_two_samples_are_summed_with_their_count(tmp_path, capsys):
    top = signoff_folder(tmp_path)
    run_folder(top, "rejection", "slow_cold_sample_1", "elapsed.log", minutes=20)
    second = run_folder(top, "rejection", "slow_cold_sample_2", "elapsed.log", minutes=20)
    log = second / "run.log"
    stamp = log.stat().st_mtime
    log.write_text(log.read_text().replace("754.320", "245.680"))
    os.utime(log, (stamp, stamp))

    runs = survey([top])
    assert sorted(run.sample for run in runs) == [1, 2]
    assert sum(run.minutes for run in runs) == pytest.approx(1000 / 60, rel=1e-12)
    code, out, _ = table(capsys, top)
    assert code == 0
    assert row(out, "rejection") == ["rejection", "16.7", "(2)", "16.7"]


def test_a_fault_counts_under_faults_and_not_its_bench(tmp_path, capsys):
    top = signoff_folder(tmp_path)
    run_folder(top, "power", "typical", "elapsed.log", minutes=20)
    fault = top / "faults" / "swapped_range_selects"
    run_folder(fault / "run", "power", "typical", "totaltime.log", minutes=4, deck="totaltime.sp")

    # the nested sign-off's own log is no run
    (fault / "run.log.cmd").write_text("cd . && signoff run signoff/isophase.toml --only =spec\n")
    (fault / "run.log").write_text("SIGNOFF FAIL\n")

    runs = survey([top])
    assert sorted((run.bench, run.fault or "") for run in runs) == [("power", ""), ("power", "swapped_range_selects")]
    _, out, _ = table(capsys, top)
    assert row(out, "power") == ["power", "12.6", "12.6"]
    assert row(out, "faults") == ["faults", "4.0", "f", "4.0", "f"]
    assert row(out, "all") == ["all", "16.6", "f"]


# time runs from their files

def test_a_deck_with_rusage_totaltime_is_timed_from_its_files(tmp_path, capsys):
    top = signoff_folder(tmp_path)
    run_folder(top, "settling", "fast_hot", "totaltime.log", minutes=31.5, deck="totaltime.sp")
    runs = survey([top])
    assert [(run.state, run.minutes, run.marks) for run in runs] == [("finished", 31.5, "f")]
    _, out, _ = table(capsys, top)
    assert row(out, "settling") == ["settling", "31.5", "f", "31.5", "f"]
    assert "- f from the file times, as the log gives no elapsed time" in out


def test_a_cut_off_run_is_timed_from_its_files_and_marked(tmp_path, capsys):
    top = signoff_folder(tmp_path)
    run_folder(top, "convert", "slow_cold", "cut.log", minutes=25)
    runs = survey([top])
    assert [(run.state, run.minutes, run.marks) for run in runs] == [("cut", 25.0, "c")]
    code, out, _ = table(capsys, top)
    assert code == 0
    assert row(out, "convert") == ["convert", "25.0", "c", "25.0", "c"]
    assert "(1 cut off)" in out
    assert "- c cut off before its log ended, from the file times" in out


# reject unreadable logs and empty folders

def test_a_garbled_elapsed_time_fails_and_is_never_zero(tmp_path, capsys):
    top = signoff_folder(tmp_path)
    run_folder(top, "startup", "typical", "garbled.log", minutes=20)
    run_folder(top, "tuning", "typical", "elapsed.log", minutes=20)
    code, out, err = table(capsys, top)
    assert code == 1
    assert "startup/typical/run.log line 39" in err
    assert "is no elapsed time that can be read" in err
    assert row(out, "startup") == ["startup", "?", "u", "?", "u"]
    assert row(out, "all") == ["all", "12.6", "u"]
    assert "0.0" not in out


def test_an_empty_folder_fails(tmp_path, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    code, out, err = table(capsys, empty)
    assert code == 1 and out == ""
    assert "no run folders" in err
    code, out, err = table(capsys, "--progress", empty)
    assert code == 1 and out == ""

    # check the command line too
    done = subprocess.run([sys.executable, "-m", "isophase.cputime", str(empty)], cwd=ROOT, capture_output=True, text=True)
    with capsys.disabled():
        print(done.stdout + done.stderr)
    assert done.returncode != 0 and "no run folders" in done.stderr


# count the runs

def test_progress_counts_finished_running_and_waiting_runs(tmp_path, capsys):
    top = signoff_folder(tmp_path)
    start = time.time() - 600
    run_folder(top, "tuning", "typical", "elapsed.log", minutes=5, start=start)
    running = run_folder(top, "convert", "typical", "cut.log", minutes=5, start=start)
    run_folder(top, "startup", "typical", None, minutes=0, start=start)

    # hold the live run's log and .signoff open, as signoff does
    with open(running / "run.log", "a"), open(top / ".signoff"):
        code, out, _ = table(capsys, "--progress", top)
        runs = {run.bench: run for run in survey([top])}
    assert code == 0
    assert out.strip() == "1 run finished, 1 running, 1 waiting for a core"
    assert runs["convert"].minutes == pytest.approx(10, abs=0.5)
    assert runs["startup"].marks == "w"

    # close them as an ended sign-off would, which leaves the unstarted run and the live one cut off
    code, out, _ = table(capsys, "--progress", top)
    assert out.strip() == "3 runs finished (2 cut off), 0 running"
