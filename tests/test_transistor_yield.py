"""Transistor yield record tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import transistor_yield  # noqa: E402
from test_mismatch import LAUNCH_S, VDD, launch  # noqa: E402
from uwb_measure.segments import DRAINS  # noqa: E402

FIGURES = "rejection_dbc = -41.2000\npeak_density_dbm_mhz = -45.7000\ncentre_ghz = 3.8400\nbandwidth_ghz = 1.6300\n"


def write_run(folder, log=FIGURES + "chosen_code = 15\n", emission=True):
    """A run folder of the bench with two identical launches 100 ns apart."""
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    if not emission:
        return folder
    parts = []
    for number in range(2):
        start = LAUNCH_S + number * 100e-9
        time, taps, currents = launch(launch_s=start)
        keep = time >= start - 0.8e-9
        clock = VDD * np.clip((time - start) / 50e-12 + 0.5, 0, 1)
        columns = [time, clock, np.full_like(time, VDD)] + taps + [currents[name] for name in DRAINS]
        parts.append(np.column_stack([column[keep] for column in columns]))
    names = ["time", "clk", "done"] + [f"tap{k}" for k in range(11)] + list(DRAINS)
    with (folder / "emission.txt").open("w") as out:
        out.write("# synthetic\n" + " ".join(names) + "\n")
        np.savetxt(out, np.vstack(parts), fmt="%.15e")
    return folder


def test_good_run_is_read(tmp_path):
    sample = transistor_yield.read_sample("1", write_run(tmp_path / "run"), VDD)
    assert sample.failure == ""
    assert sample.figures["chosen_code"] == 15
    assert len(sample.launches) == 2
    assert np.allclose(sample.launches[1].starts, sample.launches[0].starts, atol=0.05e-12)
    assert np.allclose(sample.launch.stages, 125e-12, atol=0.05e-12)


def test_missing_and_failed_runs_are_kept_as_failures(tmp_path):
    missing = transistor_yield.read_sample("3", tmp_path / "absent", VDD)
    assert "no run" in missing.failure
    crashed = write_run(tmp_path / "crashed", log="generator_mismatch: running\n"
                        "generator_mismatch: generator.sp failed (Timestep too small)\n", emission=False)
    sample = transistor_yield.read_sample("4", crashed, VDD)
    assert "Timestep too small" in sample.failure
    unread = transistor_yield.read_sample("5", write_run(tmp_path / "unread", emission=False), VDD)
    assert "block errors not" in unread.failure and unread.figures["rejection_dbc"] == -41.2
    garbled = transistor_yield.read_sample("6", write_run(tmp_path / "garbled", log=FIGURES + "chosen_code = x\n"),
                                           VDD)
    assert "holds no number" in garbled.failure


def test_record_lists_every_sample(tmp_path):
    good = transistor_yield.read_sample("1", write_run(tmp_path / "one"), VDD)
    good.sigmas, good.own, good.held = (0.5, 1.5, 0.3), (15, -40.0), -44.0
    failed = transistor_yield.read_sample("2", tmp_path / "absent", VDD)
    nominal = transistor_yield.read_sample("nominal", write_run(tmp_path / "nominal"), VDD)
    nominal.sigmas, nominal.own, nominal.held = (0.0, 0.0, 0.0), (15, -41.0), -41.0
    record = tmp_path / "record.txt"
    assert transistor_yield.write_record([good, failed], nominal, [], "build/x", record) == 1
    text = record.read_text()
    assert "transistor_failed 1" in text and "transistor_met 1 of 2" in text
    assert "model_own_search_within 1 of 2, worst sample 1 +1.200 dB" in text
    assert "model_held_within 0 of 2, worst sample 1 -2.800 dB" in text
    assert "\n2 failed failed failed failed failed" in text
    assert "\nfailure 2 no run" in text
