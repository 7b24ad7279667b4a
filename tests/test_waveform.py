"""Waveform reading tests"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from uwb_measure import WaveformError, crossings, highest, integrate, lowest, read_wrdata, window

CASES = Path(__file__).resolve().parent / "cases"

HEADER = " time            ant             done           \n"


def write(folder, text, name="run.txt"):
    path = folder / name
    path.write_text(text)
    return path


def rows(*values):
    return "".join(" " + "  ".join(f"{value:.8e}" for value in row) + " \n" for row in values)


def test_reads_case_file():
    data = read_wrdata(CASES / "three_copy.txt", ["ant"])
    assert list(data) == ["time", "ant"]
    assert data["time"].size == data["ant"].size > 50
    assert np.all(np.diff(data["time"]) > 0)
    assert data["ant"].max() == pytest.approx(9 * 0.23 / 4)


def test_reads_ngspice_output(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = """wrdata check
v1 a 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 a ant 1k
c1 ant 0 1p
.tran 10p 3n
.control
run
set wr_singlescale
set wr_vecnames
let ant = v(ant)
wrdata run.txt ant v(a)
.endc
.end
"""
    write(tmp_path, deck, "check.sp")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    data = read_wrdata(tmp_path / "run.txt", ["ant", "v(a)"])
    assert list(data) == ["time", "ant", "v(a)"]
    settled = np.interp(2.01e-9, data["time"], data["ant"])
    assert settled == pytest.approx(1 - np.exp(-1.0), abs=0.01)


def test_names_are_lower_case(tmp_path):
    path = write(tmp_path, " TIME  ANT\n" + rows((0, 1), (1e-12, 2)))
    assert list(read_wrdata(path, ["Ant"])) == ["time", "ant"]


def test_comment_lines_ahead_of_header(tmp_path):
    path = write(tmp_path, "# made by hand\n" + HEADER + rows((0, 1, 0), (1e-12, 2, 0)))
    assert read_wrdata(path)["ant"].tolist() == [1, 2]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("# only a comment\n", "no header"),
    (rows((0, 1, 0), (1e-12, 2, 0)), "header"),
    (" ant time done\n" + rows((0, 1, 0), (1e-12, 2, 0)), "not 'time'"),
    (" time ant ant\n" + rows((0, 1, 0), (1e-12, 2, 0)), "twice"),
    (HEADER, "fewer than two rows"),
    (HEADER + rows((0, 1, 0)), "fewer than two rows"),
    (HEADER + rows((0, 1, 0)) + " 1e-12 2\n", "line 3 has 2 fields"),
    (HEADER + rows((0, 1, 0)) + " 1e-12 2 0 4\n", "line 3 has 4 fields"),
    (HEADER + rows((0, 1, 0)) + " 1e-12 2.0x 0\n", "line 3 is not a row of numbers"),
    (HEADER + rows((0, 1, 0), (1e-12, 2, 0)) + HEADER + rows((0, 1, 0)), "line 4 is not a row of numbers"),
    (HEADER + rows((0, 1, 0), (1e-12, float("nan"), 0)), "NaN"),
    (HEADER + rows((0, 1, 0), (1e-12, float("inf"), 0)), "NaN"),
    (HEADER + rows((0, 1, 0), (1e-12, 2, 0), (1e-12, 3, 0)), "does not increase at line 4"),
    (HEADER + rows((0, 1, 0), (2e-12, 2, 0), (1e-12, 3, 0)), "does not increase at line 4"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(WaveformError, match=message):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    path = write(tmp_path, HEADER + rows((0, 1, 0), (1e-12, 2, 0)))
    with pytest.raises(WaveformError, match="no column clk"):
        read_wrdata(path, ["ant", "clk"])


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 0.5, 1.5])
    assert crossings(time, values, 0.6).tolist() == pytest.approx([0.6, 3.1])
    assert crossings(time, values, 0.6, rising=False).tolist() == pytest.approx([1.4])
    assert crossings(time, values, 2.0).size == 0


def test_window_and_integral():
    time = np.array([0.0, 1.0, 3.0])
    values = np.array([0.0, 2.0, 0.0])
    part_time, part_values = window(time, values, 0.5, 2.0)
    assert part_time.tolist() == [0.5, 1.0, 2.0]
    assert part_values.tolist() == [1.0, 2.0, 1.0]
    assert integrate(time, values, 0.0, 3.0) == pytest.approx(3.0)
    assert integrate(time, values, 0.5, 2.0) == pytest.approx(0.75 + 1.5)


def test_window_outside_run_fails():
    time = np.array([0.0, 1e-9])
    with pytest.raises(WaveformError, match="not inside the run"):
        window(time, time, 0.5e-9, 2e-9)
    with pytest.raises(WaveformError, match="not inside the run"):
        integrate(time, time, -1e-9, 0.5e-9)


@pytest.mark.parametrize("values", [[1.0, 0.2, 0.7, 0.4, 1.0], [1.0, 0.4, 0.7, 0.2, 1.0]])
def test_lowest_in_both_orders(values):
    time = np.arange(5.0)
    assert lowest(time, np.array(values), 0.0, 4.0) == 0.2


@pytest.mark.parametrize("values", [[0.0, 1.3, 0.5, 1.1, 0.0], [0.0, 1.1, 0.5, 1.3, 0.0]])
def test_highest_in_both_orders(values):
    time = np.arange(5.0)
    assert highest(time, np.array(values), 0.0, 4.0) == 1.3
