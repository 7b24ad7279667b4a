"""Block error tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from uwb_measure import WaveformError  # noqa: E402
from uwb_measure.mismatch import (NetlistError, agreement, cascodes, error_sigmas, mean_launch,  # noqa: E402
                                  measure_launch, mismatch_text, read_figures, sample_errors)
from uwb_measure.segments import DRAINS  # noqa: E402

VDD = 1.2
LAUNCH_S = 1e-9
BUFFER_S = 200e-12
STAGE_S = 125e-12
DELAY_S = 90e-12
EDGE_S = 20e-12
UNIT_A = 1.8e-3
UNITS = {1: 1, 2: 3, 3: 5, 4: 5, 5: 3, 6: 1}

NETLIST = """* array
.subckt pa_array P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 VBN VCAS OUTP1 OUTN1 OUTP2 OUTN2 OUTP3 OUTN3 VSSP
X0 mid0 VCAS OUTP1 VSSP sg13_lv_nmos w=3e-05 l=0.25u
X1 OUTP1 VCAS mid1 VSSP sg13_lv_nmos w=3e-05 l=0.25u
X2 OUTN1 VCAS mid2 VSSP sg13_lv_nmos w=3e-05 l=0.25u
X3 mid3 VCAS OUTN1 VSSP sg13_lv_nmos w=3e-05 l=0.25u
X4 OUTP2 VCAS mid4 VSSP sg13_lv_nmos w=3e-05 l=0.25u
X5 OUTP2 VCAS mid5 VSSP sg13_lv_nmos w=3e-05 l=0.25u
X6 mid6 VCAS OUTN2 VSSP
+ sg13_lv_nmos w=3e-05 l=0.25u
X7 OUTN2 VCAS mid7 VSSP sg13_lv_nmos w=3e-05 l=0.25u
X8 OUTP3 VCAS mid8 VSSP sg13_lv_nmos w=3e-05 l=0.25u
X9 mid9 VCAS OUTP3 VSSP sg13_lv_nmos w=3e-05 l=0.25u
X10 OUTN3 VCAS mid10 VSSP sg13_lv_nmos w=3e-05 l=0.25u
X11 OUTN3 VCAS mid11 VSSP sg13_lv_nmos w=3e-05 l=0.25u
X12 mid12 VCAS VSSP VSSP sg13_lv_nmos w=3e-05 l=0.25u
X13 OUTP1 P1 tail VSSP sg13_lv_nmos w=2.4e-05 l=0.13u
C1 OUTP1 VSSP 1f
.ends pa_array
.subckt other A
X0 OUTP1 VCAS A 0 sg13_lv_nmos
.ends other
"""


def ramp(time, centre):
    return np.clip((time - centre) / EDGE_S + 0.5, 0, 1)


def pulse(time, start, stop):
    return np.minimum(ramp(time, start), 1 - ramp(time, stop))


def launch(stage_error=None, start_shift=None, stop_shift=None, group_error=None, scale=1.0, launch_s=LAUNCH_S):
    """Time, tap waveforms and drain currents of one launch with the errors given."""
    stage_error = np.zeros(11) if stage_error is None else np.asarray(stage_error)
    start_shift = np.zeros(10) if start_shift is None else np.asarray(start_shift)
    stop_shift = np.zeros(10) if stop_shift is None else np.asarray(stop_shift)
    group_error = group_error or {}
    time = np.arange(0, launch_s + 6e-9, 0.5e-12)
    taps = launch_s + BUFFER_S + np.cumsum(STAGE_S * scale * (1 + stage_error))
    tap_waves = [VDD * ramp(time, tap) for tap in taps]
    currents = {name: np.zeros_like(time) for name in DRAINS}
    for pa in (1, 2, 3):
        for group, units in UNITS.items():
            line = 2 * pa - 2 + group
            drain = f"{'outp' if group % 2 else 'outn'}{pa}"
            level = units * UNIT_A * (1 + group_error.get((pa, group), 0.0))
            currents[drain] += level * pulse(time, taps[line - 1] + DELAY_S + start_shift[line - 1],
                                             taps[line] + DELAY_S + stop_shift[line - 1])
    return time, tap_waves, currents


def measured(**errors):
    launch_s = errors.pop("launch_s", LAUNCH_S)
    time, taps, currents = launch(launch_s=launch_s, **errors)
    return measure_launch(time, taps, currents, launch_s, VDD / 2)


def test_cascodes_found_in_both_orientations():
    found = cascodes(NETLIST)
    assert found["outp1"] == ["x0", "x1"]
    assert found["outn2"] == ["x6", "x7"]
    assert all(len(names) == 2 for names in found.values())
    assert "x12" not in sum(found.values(), [])


def test_cascodes_refuse_a_bad_array():
    with pytest.raises(NetlistError):
        cascodes(NETLIST.replace("pa_array", "pa_arrays"))
    with pytest.raises(NetlistError):
        cascodes(NETLIST.replace("X11 OUTN3 VCAS", "X11 OUTN3 VBN"))
    with pytest.raises(NetlistError):
        cascodes(NETLIST.replace("X11 OUTN3 VCAS mid11", "X11 OUTN3 VCAS OUTP3"))
    with pytest.raises(NetlistError):
        cascodes(NETLIST.replace("X5 OUTP2 VCAS mid5 VSSP sg13_lv_nmos w=3e-05 l=0.25u", "X5 OUTP2 VCAS"))


def test_figures_read_and_garbled_line_fails():
    text = "generator_mismatch: running\nrejection_dbc = -41.2500\nchosen_code = 15\n"
    assert read_figures(text) == {"rejection_dbc": -41.25, "chosen_code": 15}
    with pytest.raises(WaveformError):
        read_figures(text + "centre_ghz = 3.8x\n")


def test_nominal_launch_is_read():
    nominal = measured()
    assert np.allclose(nominal.stages, STAGE_S, atol=0.05e-12)
    assert nominal.taps[0] == pytest.approx(BUFFER_S + STAGE_S, abs=0.05e-12)
    assert np.allclose(nominal.starts - nominal.taps[:-1], DELAY_S, atol=0.05e-12)
    assert nominal.groups[2, 3] == pytest.approx(5 * UNIT_A, rel=1e-6)
    assert nominal.groups[3, 6] == pytest.approx(UNIT_A, rel=1e-6)


def test_errors_recovered_with_their_signs():
    stage = np.zeros(11)
    stage[0], stage[3], stage[7] = 0.04, 0.02, -0.01
    start, stop = np.zeros(10), np.zeros(10)
    start[3], stop[5] = 3e-12, -2e-12
    errors = sample_errors(measured(stage_error=stage, start_shift=start, stop_shift=stop,
                                    group_error={(2, 3): 0.01, (1, 4): -0.02}), measured())
    assert np.allclose(errors.stage, stage, atol=2e-4)
    assert np.allclose(errors.start, start, atol=0.05e-12)
    assert np.allclose(errors.stop, stop, atol=0.05e-12)
    assert errors.unit[2, 3] == pytest.approx(0.01, abs=1e-5)
    assert errors.unit[1, 4] == pytest.approx(-0.02, abs=1e-5)
    assert errors.unit[3, 1] == pytest.approx(0, abs=1e-6)


def test_sample_on_another_code_is_scaled():
    stage = np.zeros(11)
    stage[5] = 0.015
    sample = measured(stage_error=stage, scale=1.03)
    errors = sample_errors(sample, measured(), ratio=1.03)
    assert np.allclose(errors.stage, stage, atol=2e-4)
    unscaled = sample_errors(sample, measured())
    assert unscaled.stage[1:].mean() == pytest.approx(0.03 + 0.0015, abs=2e-4)


def test_launches_are_averaged_by_their_own_edge():
    first = measured()
    second = measured(start_shift=np.full(10, 1e-12), group_error={(2, 4): 0.004}, launch_s=1.1e-9)
    mean = mean_launch([first, second])
    assert np.allclose(mean.starts - first.starts, 0.5e-12, atol=0.05e-12)
    assert np.allclose(mean.taps, first.taps, atol=0.05e-12)
    assert mean.groups[2, 4] / first.groups[2, 4] == pytest.approx(1.002, abs=1e-5)
    with pytest.raises(WaveformError):
        mean_launch([])


def test_sigmas_of_known_errors():
    stage = np.array([0.0] + [0.01, -0.01] * 5)
    start = np.array([2e-12, -2e-12] * 5)
    errors = sample_errors(measured(stage_error=stage, start_shift=start, group_error={(1, 3): 0.02}), measured())
    stage_sigma, edge_sigma, unit_sigma = error_sigmas(errors)
    assert stage_sigma == pytest.approx(np.std([0.01, -0.01] * 5, ddof=1) * 100, rel=0.02)
    assert edge_sigma == pytest.approx(np.sqrt(10 * 4 / 18), rel=0.02)
    values = np.array([0.02 if key == (1, 3) else 0.0 for key in sorted(errors.unit)])
    units = np.array([UNITS[group] for _, group in sorted(errors.unit)])
    assert unit_sigma == pytest.approx(np.sqrt(np.mean((values - values.mean()) ** 2 * units)) * 100, rel=0.01)


def test_mismatch_file_holds_every_unit():
    stage = np.zeros(11)
    stage[2] = -0.005
    errors = sample_errors(measured(stage_error=stage, group_error={(3, 3): 0.01}), measured())
    lines = mismatch_text(errors).splitlines()
    assert len(lines) == 11 + 20 + 54
    assert lines[2].split()[:2] == ["stage", "2"] and float(lines[2].split()[2]) == pytest.approx(-0.005, abs=2e-4)
    units = [line for line in lines if line.startswith("unit 3 3 ")]
    assert len(units) == 5 and all(float(line.split()[4]) == pytest.approx(0.01, abs=1e-5) for line in units)


def test_missing_tap_and_missing_group_fail():
    time, taps, currents = launch()
    taps[6] = np.zeros_like(time)
    with pytest.raises(WaveformError):
        measure_launch(time, taps, currents, LAUNCH_S, VDD / 2)
    sample = measured()
    del sample.groups[2, 2]
    with pytest.raises(WaveformError):
        sample_errors(sample, measured())


@pytest.mark.parametrize("order", [1, -1])
def test_worst_difference_in_both_orders(order):
    names = ["1", "2", "3"][::order]
    differences = dict(zip(names, [0.5, -2.6, 1.9][::order]))
    within, worst = agreement(differences, 2.0)
    assert within == 2
    assert worst == "2"
    with pytest.raises(WaveformError):
        agreement({}, 2.0)


def test_generator_deck_saves_every_cascode():
    import generator_mismatch
    devices = cascodes(NETLIST)
    deck = generator_mismatch.generator_deck("header.spice", "cells.spice", "logic.spice", devices)
    assert "@n.xdut.xpa.x6.nsg13_lv_nmos[ids]" in deck
    assert "let outn2 = outn2 + @n.xdut.xpa.x7.nsg13_lv_nmos[ids]" in deck
    assert "../spice/pa_array.spice" not in deck and "../spice/cal_sar_logic.spice" not in deck
    assert deck.count("\n.end\n") == 1 and deck.rstrip().endswith(".end")
