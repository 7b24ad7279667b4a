"""Error budget tests"""

import numpy as np
import pytest

from uwb_measure import budget
from uwb_measure.spectrum import frequency_grid

THREE_COPY = [1, -3, 6, -8, 9, -9, 8, -6, 3, -1]


def draw():
    return budget.Draw.take(np.random.default_rng(budget.SEED))


def test_ideal_pulse():
    starts, stops, heights = budget.pulse(draw(), ())
    assert heights.tolist() == THREE_COPY
    assert starts == pytest.approx(125e-12 * np.arange(10), abs=1e-18)
    assert stops == pytest.approx(125e-12 * np.arange(1, 11), abs=1e-18)
    assert budget.rejection_dbc(starts, stops, heights, frequency_grid()) == pytest.approx(-46.23, abs=0.01)


@pytest.mark.parametrize("term, moved", [
    ("unit current", {"heights"}),
    ("odd against even", {"heights"}),
    ("segment edge", {"starts", "stops"}),
    ("common width", {"starts", "stops"}),
    ("odd against even width", {"starts", "stops"}),
    ("stage delay", {"starts", "stops"}),
    ("tap scale", {"starts", "stops"}),
])
def test_each_term_moves_its_own_part(term, moved):
    ideal = budget.pulse(draw(), ())
    changed = budget.pulse(draw(), (term,))
    for name, before, after in zip(("starts", "stops", "heights"), ideal, changed):
        assert np.array_equal(before, after) == (name not in moved), name


def test_odd_pulses_are_stronger():
    heights = budget.pulse(draw(), ("odd against even",))[2]
    assert heights[0::2] == pytest.approx(1.01 * np.array(THREE_COPY[0::2]))
    assert heights[1::2].tolist() == THREE_COPY[1::2]


def test_tap_scale_shortens_the_line():
    stops = budget.pulse(draw(), ("tap scale",))[1]
    assert stops[-1] == pytest.approx(0.96 * 1.25e-9)


def test_monte_carlo_repeats():
    frequency = frequency_grid()
    first = budget.monte_carlo(budget.ALL_TERMS, frequency, draws=3)
    second = budget.monte_carlo(budget.ALL_TERMS, frequency, draws=3)
    assert first.tolist() == second.tolist()
    assert np.isfinite(first).all() and np.unique(first).size == 3


def test_package_transfer_tilts_the_density():
    frequency = np.array([1.3e9, 4e9])
    assert budget.transfer_db(frequency).tolist() == pytest.approx([0.0, -budget.TRANSFER_DB])
