"""Tests of the waveform reader and crossings"""

import numpy as np
import pytest

from isophase.waves import MeasureError, crossings, read

GOOD = """ time              v(ta0)            ta1               vdiff
 0.0000000000e+00  1.0000000000e-01  2.0000000000e-01 -1.0000000000e-01
 1.0000000000e-10  3.0000000000e-01  2.0000000000e-01  1.0000000000e-01
 2.0000000000e-10  5.0000000000e-01  1.0000000000e-01  4.0000000000e-01
"""


def write(folder, text, name="bench.txt"):
    path = folder / name
    path.write_text(text)
    return path


def broken(folder, line, replacement):
    lines = GOOD.splitlines()
    lines[line] = replacement
    return write(folder, "\n".join(lines) + "\n")


def test_reads_both_kinds_of_column_name(tmp_path):
    waves = read(write(tmp_path, GOOD), ["ta0", "ta1", "vdiff"])
    print("columns", waves.names)
    assert waves.names == ["time", "ta0", "ta1", "vdiff"]
    assert waves.time == pytest.approx([0, 1e-10, 2e-10])
    assert waves["ta0"] == pytest.approx([0.1, 0.3, 0.5])
    assert waves["vdiff"] == pytest.approx([-0.1, 0.1, 0.4])


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="tuning.txt is missing"):
        read(tmp_path / "tuning.txt")


def test_missing_column(tmp_path):
    with pytest.raises(MeasureError, match="no column tb0"):
        read(write(tmp_path, GOOD), ["ta0", "tb0"])


def test_missing_column_on_lookup(tmp_path):
    waves = read(write(tmp_path, GOOD))
    with pytest.raises(MeasureError, match="no column vcm"):
        waves["vcm"]


def test_garbled_line(tmp_path):
    path = broken(tmp_path, 2, " 1.0000000000e-10  3.0e-01  abc  1.0e-01")
    with pytest.raises(MeasureError, match=r"line 3 holds 'abc' in column ta1"):
        read(path)


def test_wrong_column_count(tmp_path):
    path = broken(tmp_path, 3, " 2.0000000000e-10  5.0e-01  1.0e-01")
    with pytest.raises(MeasureError, match="line 4 has 3 values, not 4"):
        read(path)


def test_nan(tmp_path):
    path = broken(tmp_path, 2, " 1.0000000000e-10  nan  2.0e-01  1.0e-01")
    with pytest.raises(MeasureError, match=r"line 3 holds nan in column v\(ta0\)"):
        read(path)


def test_time_backwards(tmp_path):
    path = write(tmp_path, GOOD + " 1.0000000000e-10  0.1  0.2  0.3\n")
    with pytest.raises(MeasureError, match="time runs backwards"):
        read(path)


def test_no_header(tmp_path):
    path = write(tmp_path, "\n".join(GOOD.splitlines()[1:]) + "\n")
    with pytest.raises(MeasureError, match="wr_vecnames"):
        read(path)


def test_same_column_twice(tmp_path):
    path = write(tmp_path, GOOD.replace(" ta1 ", " ta0 ", 1))
    with pytest.raises(MeasureError, match="ta0 more than once"):
        read(path)


def test_too_short(tmp_path):
    path = write(tmp_path, "\n".join(GOOD.splitlines()[:2]) + "\n")
    with pytest.raises(MeasureError, match="too few"):
        read(path)


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([-1.0, 3.0, 1.0, -3.0, -1.0])
    assert crossings(time, signal, 1) == pytest.approx([0.25])
    assert crossings(time, signal, -1) == pytest.approx([2.25])
    assert crossings(time, signal, 1, level=2.0) == pytest.approx([0.75])


def test_hysteresis_ignores_a_kick_near_zero():
    time = np.arange(7.0)
    signal = np.array([-1.0, 0.01, -0.01, 0.5, 1.0, -1.0, 1.0])
    print("without hysteresis", crossings(time, signal, 1))
    assert len(crossings(time, signal, 1)) == 3
    assert crossings(time, signal, 1, hysteresis=0.1) == pytest.approx([2 + 1 / 51, 5.5])
    assert crossings(time, signal, -1, hysteresis=0.1) == pytest.approx([4.5])
