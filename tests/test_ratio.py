"""Tests of the ratio measurement"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from post_script import run_post  # noqa: E402
from uwb_measure import WaveformError, read_wrdata  # noqa: E402
from uwb_measure.ratio import (GROUP_UNITS, INJECTING_SHAPE, MAIN_SHAPE, RatioError, drain_column,  # noqa: E402
                               fit_amplitudes, group_currents, ratio_error_pct, signed_worst, unit_current)

UNIT_A = 1.6e-3
SIGNS = np.array([1, -1, 1, -1, 1, -1])
VDD = 1.2


def nominal_currents(unit=UNIT_A):
    return SIGNS * np.array(GROUP_UNITS) * unit


def ratio_run(path, units_by_pa, idle_a=2e-9, kick=0.01, first=2e-6, spacing=2e-6, high=1.5e-6):
    """A ratio run as the deck writes it: ten gate steps and six drain currents.

    units_by_pa[pa][group] is the current of that group in units of UNIT_A. Each step starts
    with a kick that decays with 100 ns, as VBN does.
    """
    time = np.linspace(0, first + 10 * spacing, 44001)
    columns = {"time": time}
    drains = {drain_column(pa, pulse): np.full(time.size, -idle_a)
              for pa in (1, 2, 3) for pulse in (1, 2)}
    for pulse in range(1, 11):
        rise = first + (pulse - 1) * spacing
        fall = rise + high
        gate = np.clip(np.minimum((time - rise) / 50e-12, (fall - time) / 50e-12) + 0.5, 0, 1) * VDD
        columns[f"v(p{pulse})"] = gate
        on = (time > rise) & (time < fall)
        settle = 1 + kick * np.exp(-(time - rise) / 100e-9)
        for pa in (1, 2, 3):
            group = pulse - (2 * pa - 2)
            if 1 <= group <= 6:
                current = units_by_pa[pa - 1][group - 1] * UNIT_A
                drains[drain_column(pa, pulse)] -= np.where(on, current * settle, 0)
    columns.update(drains)
    columns["i(vsupply)"] = np.full(time.size, -1.8e-4)
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:>16}" for name in names)]
    lines += [" ".join(f"{value:16.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ideal_groups_read_zero():
    print("ideal weights 1 3 5 5 3 1")
    assert ratio_error_pct(nominal_currents()) == pytest.approx(0, abs=1e-9)
    main, injecting = fit_amplitudes(nominal_currents())
    assert main == pytest.approx(4 * UNIT_A)
    assert injecting == pytest.approx(4 * UNIT_A)


def test_known_ratio_and_factor_of_two():
    main = 6e-3
    print("injecting 1.1 and 0.5 of the main amplitude")
    assert ratio_error_pct(main * MAIN_SHAPE + 1.1 * main * INJECTING_SHAPE) == pytest.approx(10.0)
    assert ratio_error_pct(main * MAIN_SHAPE + 0.5 * main * INJECTING_SHAPE) == pytest.approx(-50.0)


def test_common_sign_does_not_matter():
    currents = nominal_currents() * np.array([1.01, 1, 0.99, 1, 1.02, 1])
    assert ratio_error_pct(-currents) == pytest.approx(ratio_error_pct(currents))


@pytest.mark.parametrize("group, expected", [
    # group 3 grows by 4% of a unit: main 4 + 0.01, injecting 4 + 0.04 * 2/3
    (3, (4 + 0.04 * 2 / 3) / (4 + 0.04 / 4) - 1),
    # group 2 grows in magnitude: main 4 + 0.01, injecting 4 - 0.04 * 2/3
    (2, (4 - 0.04 * 2 / 3) / (4 + 0.04 / 4) - 1),
    # group 1 carries no main pulse
    (1, (4 + 0.04 * 2 / 3) / 4 - 1),
])
def test_perturbed_group_moves_the_figure(group, expected):
    currents = nominal_currents()
    currents[group - 1] += SIGNS[group - 1] * 0.04 * UNIT_A
    print(f"group {group} larger by 4% of a unit, expected {expected * 100:+.4f} %")
    assert ratio_error_pct(currents) == pytest.approx(expected * 100, rel=1e-9)


def test_signed_worst_in_both_orders():
    assert signed_worst([0.5, -2.0, 1.0]) == -2.0
    assert signed_worst([1.0, -2.0, 0.5]) == -2.0
    assert signed_worst([-1.0, 2.0]) == 2.0
    assert signed_worst([2.0, -1.0]) == 2.0


def test_bad_currents_fail():
    with pytest.raises(RatioError, match="six"):
        fit_amplitudes(nominal_currents()[:5])
    with pytest.raises(RatioError, match="finite"):
        fit_amplitudes([1, np.nan, 1, 1, 1, 1])
    with pytest.raises(RatioError, match="zero"):
        ratio_error_pct(INJECTING_SHAPE)
    with pytest.raises(RatioError):
        signed_worst([])


def test_group_currents_from_a_run(tmp_path):
    units = [list(GROUP_UNITS), list(GROUP_UNITS), list(GROUP_UNITS)]
    units[1][3] *= 1.02
    data = read_wrdata(ratio_run(tmp_path / "ratio.txt", units))
    currents = group_currents(data, VDD)
    for pa in range(3):
        print(f"PA{pa + 1} " + " ".join(f"{value * 1e3:+.4f}" for value in currents[pa]))
        assert currents[pa] == pytest.approx(SIGNS * np.array(units[pa]) * UNIT_A, rel=1e-5)
    assert unit_current(currents) == pytest.approx(UNIT_A, rel=2e-3)
    # group 4 is 0.1 unit larger: main 4 + 0.1/4, injecting 4 + 0.1 * 2/3
    assert ratio_error_pct(currents[1]) == pytest.approx(((4 + 0.1 * 2 / 3) / (4 + 0.1 / 4) - 1) * 100, rel=1e-4)
    assert ratio_error_pct(currents[0]) == pytest.approx(0, abs=1e-3)


def test_overlapping_or_missing_gates_fail(tmp_path):
    data = read_wrdata(ratio_run(tmp_path / "ratio.txt", [GROUP_UNITS] * 3))
    data["v(p4)"] = data["v(p3)"].copy()
    with pytest.raises(WaveformError, match="at once"):
        group_currents(data, VDD)
    del data["v(p4)"]
    with pytest.raises(WaveformError, match="v\\(p4\\)"):
        group_currents(data, VDD)
    data = read_wrdata(tmp_path / "ratio.txt")
    data["v(p7)"] = np.zeros_like(data["v(p7)"])
    with pytest.raises(WaveformError, match="P7"):
        group_currents(data, VDD)


def test_post_script_prints_the_signed_worst(tmp_path):
    units = [list(GROUP_UNITS) for _ in range(3)]
    units[0][2] *= 1.01
    units[2][1] *= 1.02
    ratio_run(tmp_path / "ratio.txt", units)
    done, figures = run_post("ratio_post.py", tmp_path, VDD)
    assert done.returncode == 0
    expected = [ratio_error_pct(SIGNS * np.array(pa) * UNIT_A) for pa in units]
    assert figures["ratio_error_pct"] == pytest.approx(expected[2], abs=1e-3)
    assert figures["ratio_error_pct"] < 0 < figures["ratio_error_pa1_pct"]
    assert figures["unit_current_ma"] == pytest.approx(UNIT_A * 1e3, rel=3e-3)
    assert figures["bias_current_ma"] == pytest.approx(0.18)


def test_post_script_fails_on_a_missing_or_garbled_file(tmp_path):
    done, _ = run_post("ratio_post.py", tmp_path, VDD)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    ratio_run(tmp_path / "ratio.txt", [GROUP_UNITS] * 3)
    lines = (tmp_path / "ratio.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    (tmp_path / "ratio.txt").write_text("\n".join(lines) + "\n")
    done, _ = run_post("ratio_post.py", tmp_path, VDD)
    assert done.returncode != 0
    assert "not a row of numbers" in done.stderr
    assert "ratio_error_pct" not in done.stdout
