# Tests of the run-time reader

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from run_times import TimesError, run_time, run_times  # noqa: E402


def make_run(folder, start, end, names=("run.log.cmd", "run.log", "post.log")):
    folder.mkdir(parents=True)
    for name in names:
        path = folder / name
        path.write_text("x\n")
        stamp = start if name.endswith(".cmd") else end
        os.utime(path, (stamp, stamp))
    return folder


def test_run_time_is_last_log_less_command(tmp_path):
    folder = make_run(tmp_path / "run", 1000.0, 1600.0)
    assert run_time(folder) == (1000.0, 600.0)


def test_command_bench_is_read(tmp_path):
    folder = make_run(tmp_path / "run", 50.0, 80.0, ("command.log.cmd", "command.log"))
    assert run_time(folder) == (50.0, 30.0)


def test_runs_are_keyed_by_bench_and_point(tmp_path):
    make_run(tmp_path / "spec/pulser/tt", 0.0, 700.0)
    make_run(tmp_path / "spec/pulser/ff_cold", 10.0, 910.0)
    make_run(tmp_path / "spec/logic/tt", 20.0, 25.0, ("command.log.cmd", "command.log"))
    times = run_times(tmp_path / "spec")
    assert times[("pulser", "ff_cold")] == (10.0, 900.0)
    assert times[("pulser", "tt")] == (0.0, 700.0)
    assert times[("logic", "tt")] == (20.0, 5.0)


def test_unfinished_run_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log.cmd").write_text("x\n")
    with pytest.raises(TimesError):
        run_time(folder)


def test_log_older_than_command_fails(tmp_path):
    folder = make_run(tmp_path / "run", 1600.0, 1000.0)
    with pytest.raises(TimesError):
        run_time(folder)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(TimesError):
        run_times(tmp_path / "none")
    (tmp_path / "spec").mkdir()
    with pytest.raises(TimesError):
        run_times(tmp_path / "spec")
