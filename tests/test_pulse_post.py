"""Pulse post script tests"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from uwb_measure import figures_from_density, read_wrdata, rectangles_fourier
from uwb_measure.spectrum import density_dbm_mhz, frequency_grid

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "pulse_post.py"
COMPLIANCE_V = 0.53
SEGMENT_S = 125e-12
QUARTER_V = 0.23 / 4
THREE_COPY = [1, -3, 6, -8, 9, -9, 8, -6, 3, -1]
SPECTRAL = ["rejection_dbc", "peak_density_dbm_mhz", "centre_ghz", "bandwidth_ghz", "mask_margin_db"]


def run(folder, vdd=1.2):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd), "SIGNOFF_CORNER": "tt", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=120)
    print(done.stdout + done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            assert match[1] not in figures, f"{match[1]} printed twice"
            figures[match[1]] = float(match[2])
    return done, figures


def place(folder, name):
    shutil.copy(CASES / name, folder / "pulser.txt")
    shutil.copy(CASES / "replica_sweep.txt", folder / "compliance.txt")
    return folder


def write_columns(path, data):
    names = list(data)
    lines = [" " + " ".join(f"{column:<23}" for column in names)]
    lines += [" " + " ".join(f"{value: .15e}" for value in row) for row in np.column_stack([data[n] for n in names])]
    path.write_text("\n".join(lines) + "\n")


def rewrite(folder, name, change):
    """A copy of a case with its columns changed by change(data), which may also cut rows."""
    write_columns(folder / "pulser.txt", change(read_wrdata(CASES / name)))
    shutil.copy(CASES / "replica_sweep.txt", folder / "compliance.txt")
    return folder


def rewrite_sweep(folder, change):
    """The nominal run with the replica's sweep changed by change(data)."""
    place(folder, "pulser_nominal_first.txt")
    write_columns(folder / "compliance.txt", change(read_wrdata(CASES / "replica_sweep.txt")))
    return folder


def closed_form(scale, segment):
    frequency = frequency_grid()
    count = len(THREE_COPY)
    spectrum = rectangles_fourier(segment * np.arange(count), segment * np.arange(1, count + 1),
                                  scale * QUARTER_V * np.array(THREE_COPY, dtype=float), frequency)
    return figures_from_density(frequency, density_dbm_mhz(np.abs(spectrum)))


@pytest.mark.parametrize("name", ["pulser_nominal_first.txt", "pulser_nominal_second.txt"])
def test_worst_of_two_pulses(tmp_path, name):
    done, figures = run(place(tmp_path, name))
    assert done.returncode == 0
    nominal = closed_form(1.0, SEGMENT_S)
    louder = closed_form(1.1, 1.02 * SEGMENT_S)

    # Take rejection from the nominal pulse and the rest from the louder one
    assert figures["rejection_dbc"] == pytest.approx(nominal.rejection_dbc, abs=0.02)
    assert figures["peak_density_dbm_mhz"] == pytest.approx(louder.peak_density_dbm_mhz, abs=0.02)
    assert figures["centre_ghz"] == pytest.approx(louder.centre_ghz, abs=0.002)
    assert figures["bandwidth_ghz"] == pytest.approx(louder.bandwidth_ghz, abs=0.002)
    assert figures["mask_margin_db"] == pytest.approx(louder.mask_margin_db, abs=0.02)

    # Check power, energy, compliance, headroom, stress and junctions
    assert figures["average_power_mw"] == pytest.approx(0.75, abs=1e-3)
    assert figures["energy_pj"] == pytest.approx(75.0, abs=0.1)
    assert figures["stack_compliance_v"] == pytest.approx(COMPLIANCE_V, abs=1e-6)
    assert figures["drain_headroom_v"] == pytest.approx(0.55 - COMPLIANCE_V, abs=1e-6)
    assert figures["device_vmax_v"] == pytest.approx(1.35, abs=1e-6)
    assert figures["drain_junction_v"] == pytest.approx(1.75, abs=1e-6)
    assert len(figures) == 11


def zero(column):
    """A change for rewrite that holds one column at zero."""
    def change(data):
        data[column] = np.zeros_like(data[column])
        return data
    return change


def test_no_pulse_prints_no_spectral_figure(tmp_path):
    done, figures = run(rewrite(tmp_path, "pulser_nominal_first.txt", zero("ant")))
    assert done.returncode == 0
    assert not set(SPECTRAL) & set(figures)
    assert "no spectral figures" in done.stdout
    assert figures["average_power_mw"] == pytest.approx(0.75, abs=1e-3)


def test_no_cal_done_prints_no_spectral_figure(tmp_path):
    done, figures = run(rewrite(tmp_path, "pulser_nominal_first.txt", zero("done")))
    assert done.returncode == 0
    assert "CAL_DONE never rises" in done.stdout
    assert set(figures) == {"device_vmax_v", "drain_junction_v", "stack_compliance_v"}


def test_supply_sets_thresholds(tmp_path):
    done, figures = run(place(tmp_path, "pulser_nominal_first.txt"), vdd=3.0)
    assert done.returncode == 0
    assert "CAL_DONE never rises" in done.stdout
    assert not set(SPECTRAL) & set(figures)


def swap_junctions(data):
    data["junction_p"], data["junction_n"] = data["junction_n"].copy(), data["junction_p"].copy()
    return data


@pytest.mark.parametrize("change", [lambda data: data, swap_junctions])
def test_drain_junction_takes_the_higher_drain(tmp_path, change):
    done, figures = run(rewrite(tmp_path, "pulser_nominal_first.txt", change))
    assert done.returncode == 0
    assert figures["drain_junction_v"] == pytest.approx(1.75, abs=1e-6)


def test_energy_follows_the_power(tmp_path):
    def double(data):
        data["psup"] = 2 * data["psup"]
        return data

    done, figures = run(rewrite(tmp_path, "pulser_nominal_first.txt", double))
    assert done.returncode == 0
    assert figures["average_power_mw"] == pytest.approx(1.5, abs=2e-3)
    assert figures["energy_pj"] == pytest.approx(150.0, abs=0.2)


def test_compliance_takes_the_highest_crossing(tmp_path):
    def dip(data):
        # The current falls 2% between 0.85 and 0.95 V and recovers above it
        inside = (data["unit_drain"] > 0.85) & (data["unit_drain"] < 0.95)
        data["unit_current"][inside] = 0.98 * 1.8e-3
        return data

    done, figures = run(rewrite_sweep(tmp_path, dip))
    assert done.returncode == 0
    assert figures["stack_compliance_v"] == pytest.approx(0.95, abs=2e-3)
    assert figures["drain_headroom_v"] == pytest.approx(0.55 - 0.95, abs=2e-3)


def test_compliance_in_either_order(tmp_path):
    def rising(data):
        return {name: values[::-1].copy() if name != "time" else values for name, values in data.items()}

    done, figures = run(rewrite_sweep(tmp_path, rising))
    assert done.returncode == 0
    assert figures["stack_compliance_v"] == pytest.approx(COMPLIANCE_V, abs=1e-6)


def flat(data):
    data["unit_current"] = np.full_like(data["unit_current"], 1.8e-3)
    return data


def negative(data):
    data["unit_current"] = -data["unit_current"]
    return data


def short_sweep(data):
    data["unit_drain"] = np.minimum(data["unit_drain"], 1.1)
    return data


@pytest.mark.parametrize("change, message", [
    (flat, "stays within 1%"),
    (negative, "wrong sign"),
    (short_sweep, "does not reach 1.2 V"),
])
def test_bad_sweep_fails(tmp_path, change, message):
    done, figures = run(rewrite_sweep(tmp_path, change))
    assert done.returncode != 0
    assert message in done.stderr
    assert not figures


def test_missing_sweep_fails(tmp_path):
    (place(tmp_path, "pulser_nominal_first.txt") / "compliance.txt").unlink()
    done, figures = run(tmp_path)
    assert done.returncode != 0
    assert "compliance.txt: no such file" in done.stderr
    assert not figures


def test_garbled_sweep_fails(tmp_path):
    place(tmp_path, "pulser_nominal_first.txt")
    lines = (CASES / "replica_sweep.txt").read_text().splitlines()
    lines[500] = lines[500][:30]
    (tmp_path / "compliance.txt").write_text("\n".join(lines) + "\n")
    done, figures = run(tmp_path)
    assert done.returncode != 0
    assert "fields" in done.stderr
    assert not figures


def test_sweep_without_current_fails(tmp_path):
    def drop(data):
        del data["unit_current"]
        return data

    done, figures = run(rewrite_sweep(tmp_path, drop))
    assert done.returncode != 0
    assert "no column unit_current" in done.stderr


def cut(stop):
    def change(data):
        keep = data["time"] <= stop
        return {name: values[keep] for name, values in data.items()}
    return change


@pytest.mark.parametrize("stop, message", [
    (255e-9, "before the pulse has decayed"),
    (240e-9, "1 of the two launches"),
    (140e-9, "0 of the two launches"),
])
def test_short_run_fails(tmp_path, stop, message):
    done, figures = run(rewrite(tmp_path, "pulser_nominal_first.txt", cut(stop)))
    assert done.returncode != 0
    assert message in done.stderr
    assert not figures


def test_third_launch_fails(tmp_path):
    def third(data):
        # LAUNCH falls after the second launch and rises again before the run ends
        time = data["time"]
        low = (time > 255e-9) & (time < time[-1] - 10e-9)
        high = time >= time[-1] - 10e-9
        assert low.any() and high.any()
        data["clk"][low] = 0.0
        data["clk"][high] = 1.2
        return data

    done, figures = run(rewrite(tmp_path, "pulser_nominal_first.txt", third))
    assert done.returncode != 0
    assert "a third launch" in done.stderr
    assert not figures


def test_ringing_at_the_end_fails(tmp_path):
    def ring(data):
        tail = data["time"] > data["time"][-1] - 0.5e-9
        data["ant"][tail] = 0.05
        return data

    done, figures = run(rewrite(tmp_path, "pulser_nominal_first.txt", ring))
    assert done.returncode != 0
    assert "has not decayed" in done.stderr


def test_missing_file_fails(tmp_path):
    done, figures = run(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert not figures


def test_garbled_file_fails(tmp_path):
    lines = (CASES / "pulser_nominal_first.txt").read_text().splitlines()
    lines[100] = lines[100][:40]
    (tmp_path / "pulser.txt").write_text("\n".join(lines) + "\n")
    done, figures = run(tmp_path)
    assert done.returncode != 0
    assert "fields" in done.stderr
    assert not figures


@pytest.mark.parametrize("column", ["vdrain", "junction_n"])
def test_missing_column_fails(tmp_path, column):
    def drop(data):
        del data[column]
        return data

    done, figures = run(rewrite(tmp_path, "pulser_nominal_first.txt", drop))
    assert done.returncode != 0
    assert f"no column {column}" in done.stderr
