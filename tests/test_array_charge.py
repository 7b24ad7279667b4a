"""Tests of the group charge measurement of the array bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from post_script import run_post  # noqa: E402
from uwb_measure import WaveformError, read_wrdata  # noqa: E402
from uwb_measure.ratio import (GROUP_UNITS, RatioError, drain_column, group_charges,  # noqa: E402
                               shared_pulse_spread_pct, weight_errors_pct)

UNIT_A = 1.6e-3
VDD = 1.2
HIGH = 0.5e-9


def array_run(path, units_by_pa, idle_a=5e-9, spike_c=20e-15, first=100e-9, spacing=50e-9):
    """An array run as the deck writes it: ten 0.5 ns gate pulses and six drain currents.

    Each pulse couples spike_c into its drain on the rise and takes it back on the fall.
    """
    time = np.linspace(0, first + 10 * spacing, 120001)
    step = time[1] - time[0]
    columns = {"time": time}
    drains = {drain_column(pa, pulse): np.full(time.size, -idle_a) for pa in (1, 2, 3) for pulse in (1, 2)}
    for pulse in range(1, 11):
        rise = first + (pulse - 1) * spacing
        fall = rise + HIGH
        on = np.clip(np.minimum((time - rise) / 50e-12, (fall - time) / 50e-12) + 0.5, 0, 1)
        columns[f"v(p{pulse})"] = on * VDD
        spike = np.zeros(time.size)
        spike[np.searchsorted(time, rise)] = spike_c / step
        spike[np.searchsorted(time, fall)] = -spike_c / step
        for pa in (1, 2, 3):
            group = pulse - (2 * pa - 2)
            if 1 <= group <= 6:
                current = units_by_pa[pa - 1][group - 1] * UNIT_A
                drains[drain_column(pa, pulse)] -= on * current - spike
    columns.update(drains)
    names = list(columns)
    lines = [" ".join(f"{name:>16}" for name in names)]
    lines += [" ".join(f"{value:16.9e}" for value in row) for row in np.column_stack([columns[n] for n in names])]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ideal_weights_read_zero():
    charges = np.array(GROUP_UNITS) * 0.8e-12
    print("charges in the ratio 1 3 5 5 3 1")
    assert weight_errors_pct(charges) == pytest.approx(np.zeros(6), abs=1e-9)


def test_one_group_off_by_a_known_amount():
    charges = np.array(GROUP_UNITS, dtype=float)
    charges[0] *= 1.1
    unit = charges @ np.array(GROUP_UNITS) / np.sum(np.square(GROUP_UNITS))
    errors = weight_errors_pct(charges)
    print("group 1 of one unit 10% high: " + " ".join(f"{value:+.3f}" for value in errors))
    assert errors[0] == pytest.approx((1.1 / unit - 1) * 100)
    assert errors[2] == pytest.approx((1 / unit - 1) * 100)
    assert errors[0] > 9 and errors[2] < 0


def test_swapped_groups_and_a_factor_of_two_show():
    swapped = np.array([3, 1, 5, 5, 3, 1], dtype=float)
    assert np.max(np.abs(weight_errors_pct(swapped))) > 50
    doubled = np.array([2, 3, 5, 5, 3, 1], dtype=float)
    assert weight_errors_pct(doubled)[0] > 90


def test_bad_charges_fail():
    with pytest.raises(RatioError, match="six"):
        weight_errors_pct([1, 3, 5])
    with pytest.raises(RatioError, match="finite"):
        weight_errors_pct([1, 3, np.nan, 5, 3, 1])
    with pytest.raises(RatioError, match="positive"):
        weight_errors_pct(-np.array(GROUP_UNITS, dtype=float))


def test_shared_pulse_spread():
    charges = [np.array(GROUP_UNITS, dtype=float) for _ in range(3)]
    print("equal charge per unit reads zero")
    assert shared_pulse_spread_pct(charges) == pytest.approx(0, abs=1e-12)
    # P5 drives PA1 group 5, PA2 group 3 and PA3 group 1; PA2's group 3 is 2% high
    charges[1][2] *= 1.02
    assert shared_pulse_spread_pct(charges) == pytest.approx(2 / (3.02 / 3), rel=1e-9)
    # P1 drives PA1 alone, so a change there does not count
    charges = [np.array(GROUP_UNITS, dtype=float) for _ in range(3)]
    charges[0][0] *= 1.5
    assert shared_pulse_spread_pct(charges) == pytest.approx(0, abs=1e-12)
    with pytest.raises(RatioError, match="six"):
        shared_pulse_spread_pct([np.ones(5)] * 3)


def test_charges_from_a_run(tmp_path):
    units = [list(GROUP_UNITS) for _ in range(3)]
    units[2][4] *= 1.02
    charges = group_charges(read_wrdata(array_run(tmp_path / "array.txt", units)), VDD)
    for pa in range(3):
        print(f"PA{pa + 1} " + " ".join(f"{value * 1e12:.5f}" for value in charges[pa]))
        assert charges[pa] == pytest.approx(np.array(units[pa]) * UNIT_A * HIGH, rel=2e-3)
    # group 5 is 0.06 unit high: the fitted unit is (70 + 0.18) / 70 of the drawn one
    expected = (1.02 * 70 / 70.18 - 1) * 100
    assert weight_errors_pct(charges[2])[4] == pytest.approx(expected, abs=0.05)


def test_missing_pulse_or_column_fails(tmp_path):
    data = read_wrdata(array_run(tmp_path / "array.txt", [GROUP_UNITS] * 3))
    data["v(p3)"] = np.zeros_like(data["v(p3)"])
    with pytest.raises(WaveformError, match="P3"):
        group_charges(data, VDD)
    data = read_wrdata(tmp_path / "array.txt")
    del data["i(vdrain_n2)"]
    with pytest.raises(WaveformError, match="vdrain_n2"):
        group_charges(data, VDD)


def test_post_script_prints_the_signed_worst(tmp_path):
    units = [list(GROUP_UNITS) for _ in range(3)]
    units[1][0] *= 0.97
    array_run(tmp_path / "array.txt", units)
    done, figures = run_post("array_post.py", tmp_path, VDD)
    assert done.returncode == 0
    assert figures["weight_error_pct"] == pytest.approx(figures["weight_error_pa2_pct"])
    assert figures["weight_error_pct"] < -2.5
    assert abs(figures["weight_error_pa1_pct"]) < 0.2


def test_post_script_fails_on_a_missing_file(tmp_path):
    done, _ = run_post("array_post.py", tmp_path, VDD)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert "weight_error_pct" not in done.stdout
