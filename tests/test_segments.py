"""Segment edge tests"""

import numpy as np
import pytest

from uwb_measure import WaveformError
from uwb_measure.segments import (DRAINS, current_rejection, find_segments, rectangle_rejection, timing_figures)

STAGE_S = 125e-12
UNIT_A = 1.6e-3
DELAY_S = 90e-12
EDGE_S = 20e-12
GROUPS = (1, 3, 5, 5, 3, 1)


def ramp_pulse(time, start, stop):
    """A pulse of height 1 whose linear edges of EDGE_S are centred on start and stop."""
    rise = np.clip((time - start) / EDGE_S + 0.5, 0, 1)
    fall = np.clip((stop - time) / EDGE_S + 0.5, 0, 1)
    return np.minimum(rise, fall)


def launch(start_shift=None, stop_shift=None, stages=None):
    """Drain currents and taps of one launch, with the segment edges moved by the shifts given, in seconds."""
    stages = np.full(10, STAGE_S) if stages is None else np.asarray(stages)
    taps = 2e-9 + np.concatenate(([0], np.cumsum(stages)))
    start_shift = np.zeros(10) if start_shift is None else np.asarray(start_shift)
    stop_shift = np.zeros(10) if stop_shift is None else np.asarray(stop_shift)
    time = np.arange(0, 6e-9, 0.5e-12)
    currents = {name: np.zeros_like(time) for name in DRAINS}
    starts = taps[:-1] + DELAY_S + start_shift
    stops = taps[1:] + DELAY_S + stop_shift
    for pa in (1, 2, 3):
        for group, units in enumerate(GROUPS, 1):
            line = 2 * pa - 2 + group
            drain = f"outp{pa}" if line % 2 else f"outn{pa}"
            currents[drain] += units * UNIT_A * ramp_pulse(time, starts[line - 1], stops[line - 1])
    return time, currents, taps, starts, stops


def test_edges_found_at_half_current():
    shifts = np.linspace(-3e-12, 4e-12, 10)
    time, currents, taps, starts, stops = launch(start_shift=shifts, stop_shift=-shifts[::-1])
    segments = find_segments(time, currents, taps)
    assert np.allclose(segments.starts, starts, atol=0.05e-12)
    assert np.allclose(segments.stops, stops, atol=0.05e-12)
    assert segments.delay == pytest.approx(DELAY_S, abs=EDGE_S)


def test_ideal_segments_read_the_ideal_pulse():
    time, currents, taps, _, _ = launch()
    segments = find_segments(time, currents, taps)
    figures = timing_figures(segments)
    assert rectangle_rejection(segments) == pytest.approx(-46.4, abs=0.3)
    assert figures["width_error_ps"] == pytest.approx(0, abs=0.05)
    assert figures["edge_sigma_ps"] == pytest.approx(0, abs=0.05)
    assert figures["stage_sigma_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_odd_against_even_width(sign):
    # odd segments 5 ps wider and even ones 5 ps narrower, then the other way round
    odd = np.array([sign if k % 2 == 0 else -sign for k in range(10)])
    time, currents, taps, _, _ = launch(start_shift=-2.5e-12 * odd, stop_shift=2.5e-12 * odd)
    segments = find_segments(time, currents, taps)
    figures = timing_figures(segments)
    assert figures["width_odd_even_ps"] == pytest.approx(10 * sign, abs=0.05)
    assert figures["width_error_ps"] == pytest.approx(0, abs=0.05)
    assert rectangle_rejection(segments) == pytest.approx(-36.8, abs=0.3)


def test_common_overlap_moves_width_not_asymmetry():
    time, currents, taps, _, _ = launch(start_shift=np.full(10, -35e-12), stop_shift=np.full(10, 35e-12))
    segments = find_segments(time, currents, taps)
    figures = timing_figures(segments)
    assert figures["width_error_ps"] == pytest.approx(70, abs=0.1)
    assert figures["width_odd_even_ps"] == pytest.approx(0, abs=0.05)
    # the same overlap in ideal rectangles reads -39.9 dBc with the centre at 3.74 GHz
    assert rectangle_rejection(segments) == pytest.approx(-39.9, abs=0.3)


def test_stage_and_edge_spread():
    stages = STAGE_S * (1 + 0.01 * np.array([1, -1, 1, -1, 1, -1, 1, -1, 1, -1]))
    edges = 1e-12 * np.array([1, -1, 1, -1, 1, -1, 1, -1, 1, -1])
    time, currents, taps, _, _ = launch(start_shift=edges, stop_shift=-edges, stages=stages)
    figures = timing_figures(find_segments(time, currents, taps))
    assert figures["stage_sigma_pct"] == pytest.approx(np.std([1, -1] * 5, ddof=1), rel=0.01)
    assert figures["edge_sigma_ps"] == pytest.approx(np.sqrt(20 / 18), rel=0.02)


def test_current_rejection_of_clean_segments():
    time, currents, taps, _, _ = launch()
    segments = find_segments(time, currents, taps)
    assert current_rejection(time, currents, segments) == pytest.approx(-46.4, abs=1.5)
    # a swapped drain pair turns the sign of one PA and ruins the pulse
    swapped = dict(currents, outp2=currents["outn2"], outn2=currents["outp2"])
    assert current_rejection(time, swapped, segments) > -30


def test_missing_drain_fails():
    time, currents, taps, _, _ = launch()
    del currents["outn3"]
    with pytest.raises(WaveformError, match="outn3"):
        find_segments(time, currents, taps)


def test_taps_out_of_order_fail():
    time, currents, taps, _, _ = launch()
    with pytest.raises(WaveformError, match="taps"):
        find_segments(time, currents, taps[::-1])
    with pytest.raises(WaveformError, match="taps"):
        find_segments(time, currents, taps[:10])


def test_silent_drains_fail():
    time, currents, taps, _, _ = launch()
    silent = {name: np.zeros_like(time) for name in currents}
    with pytest.raises(WaveformError):
        find_segments(time, silent, taps)
    # one group that never switches
    time, currents, taps, _, _ = launch()
    currents["outp3"] = np.zeros_like(time)
    with pytest.raises(WaveformError, match="segment 7"):
        find_segments(time, currents, taps)
