"""Spectrum figure tests"""

from pathlib import Path

import numpy as np
import pytest

from uwb_measure import (Figures, figures_from_density, fourier_magnitude, mask_dbm_mhz, measure_pulse, read_wrdata,
                         rectangles_fourier, worst_figures)
from uwb_measure.spectrum import density_dbm_mhz, frequency_grid

CASES = Path(__file__).resolve().parent / "cases"
SEGMENT_S = 125e-12
QUARTER_V = 0.23 / 4
THREE_COPY = [1, -3, 6, -8, 9, -9, 8, -6, 3, -1]

# Tolerance of a known answer from the literature, and of two computations of the same pulse
KNOWN_DB = 0.3
SAME_DB = 0.02


def case(name):
    data = read_wrdata(CASES / name, ["ant"])
    return data["time"], data["ant"]


def measured(name, scale=1.0):
    time, voltage = case(name)
    return measure_pulse(time, scale * voltage)


def rectangles(weights, segment=SEGMENT_S):
    """Figures of ideal rectangular segments, in closed form."""
    frequency = frequency_grid()
    count = len(weights)
    spectrum = rectangles_fourier(segment * np.arange(count), segment * np.arange(1, count + 1),
                                  QUARTER_V * np.array(weights, dtype=float), frequency)
    return figures_from_density(frequency, density_dbm_mhz(np.abs(spectrum)))


# Known answers

def test_sine_two_cycles():
    figures = measured("sine_2cycle.txt")
    print(f"2-cycle sine: {figures.rejection_dbc:.2f} dBc")
    assert figures.rejection_dbc == pytest.approx(-9.4, abs=KNOWN_DB)


def test_square_two_cycles():
    figures = measured("square_2cycle.txt")
    print(f"2-cycle square: {figures.rejection_dbc:.2f} dBc")
    assert figures.rejection_dbc == pytest.approx(-7.9, abs=KNOWN_DB)


def test_three_copy_pulse():
    figures = measured("three_copy.txt")
    print(f"three copies: {figures}")
    assert figures.rejection_dbc == pytest.approx(-46.4, abs=KNOWN_DB)
    assert figures.bandwidth_ghz == pytest.approx(1.71, abs=0.02)
    assert figures.centre_ghz == pytest.approx(3.93, abs=0.01)
    assert figures.peak_density_dbm_mhz == pytest.approx(-46.0, abs=0.1)


def test_three_copy_matches_closed_form():
    figures = measured("three_copy.txt")
    exact = rectangles(THREE_COPY)
    assert figures.rejection_dbc == pytest.approx(exact.rejection_dbc, abs=SAME_DB)
    assert figures.peak_density_dbm_mhz == pytest.approx(exact.peak_density_dbm_mhz, abs=SAME_DB)
    assert figures.centre_ghz == pytest.approx(exact.centre_ghz, abs=0.002)
    assert figures.bandwidth_ghz == pytest.approx(exact.bandwidth_ghz, abs=0.002)
    assert figures.mask_margin_db == pytest.approx(exact.mask_margin_db, abs=SAME_DB)


def test_single_copy_matches_closed_form():
    figures = measured("single_copy.txt")
    assert figures.rejection_dbc == pytest.approx(rectangles([1, -3, 5, -5, 3, -1]).rejection_dbc, abs=SAME_DB)


def test_wrong_sign_injection():
    wrong = measured("wrong_sign.txt")
    sine = measured("sine_2cycle.txt")
    print(f"wrong-sign injection: {wrong.rejection_dbc:.2f} dBc")
    assert wrong.rejection_dbc == pytest.approx(-0.8, abs=KNOWN_DB)
    assert wrong.rejection_dbc > sine.rejection_dbc + 5


def test_pulse_energy():
    figures = measured("three_copy.txt")
    weights = np.array(THREE_COPY, dtype=float)
    energy_pj = np.sum((QUARTER_V * weights) ** 2) * SEGMENT_S / 50 * 1e12
    assert figures.energy_pj == pytest.approx(energy_pj, rel=1e-3)


# Scale, sign and order

def test_double_amplitude_adds_six_db():
    single = measured("three_copy.txt")
    double = measured("three_copy.txt", scale=2.0)
    assert double.peak_density_dbm_mhz - single.peak_density_dbm_mhz == pytest.approx(20 * np.log10(2), abs=0.01)
    assert double.rejection_dbc == pytest.approx(single.rejection_dbc, abs=0.01)
    assert double.mask_margin_db == pytest.approx(single.mask_margin_db - 20 * np.log10(2), abs=0.01)


def test_reversed_injection_is_caught():
    figures = measured("injection_reversed.txt")
    print(f"injection reversed: {figures.rejection_dbc:.2f} dBc")
    assert figures.rejection_dbc > measured("three_copy.txt").rejection_dbc + 30 * KNOWN_DB


def test_swapped_segments_are_caught():
    figures = measured("segments_swapped.txt")
    print(f"segments 9 and 10 swapped: {figures.rejection_dbc:.2f} dBc")
    assert figures.rejection_dbc > measured("three_copy.txt").rejection_dbc + 30 * KNOWN_DB


def test_uneven_time_steps():
    time, voltage = case("three_copy.txt")
    finer = np.unique(np.concatenate((time, np.random.default_rng(3).uniform(time[0], time[-1], 5000))))
    reference = measure_pulse(time, voltage)
    resampled = measure_pulse(finer, np.interp(finer, time, voltage))
    assert resampled.rejection_dbc == pytest.approx(reference.rejection_dbc, abs=0.01)
    assert resampled.peak_density_dbm_mhz == pytest.approx(reference.peak_density_dbm_mhz, abs=0.01)


def exact_magnitude(time, voltage, frequency_hz):
    """|V(f)| of a piecewise-linear waveform, integrated segment by segment in closed form."""
    omega = 2 * np.pi * frequency_hz
    slope = np.diff(voltage) / np.diff(time)
    start, stop = np.exp(-1j * omega * time[:-1]), np.exp(-1j * omega * time[1:])
    parts = (voltage[:-1] * start - voltage[1:] * stop) / (1j * omega) + slope * (stop - start) / omega ** 2
    return abs(parts.sum())


@pytest.mark.parametrize("name", ["three_copy.txt", "sine_2cycle.txt", "wrong_sign.txt"])
def test_transform_matches_exact_integral(name):
    time, voltage = case(name)
    frequency, magnitude = fourier_magnitude(time, voltage)
    for target in (0.96e9, 1.3e9, 1.61e9, 3.9e9, 10.6e9):
        index = int(np.argmin(np.abs(frequency - target)))
        exact = exact_magnitude(time, voltage, frequency[index])
        assert 20 * np.log10(magnitude[index] / exact) == pytest.approx(0, abs=0.01), f"{target / 1e9} GHz"


def test_frequency_step():
    time, voltage = case("three_copy.txt")
    frequency, _ = fourier_magnitude(time, voltage)
    assert frequency[0] == pytest.approx(0.1e9) and frequency[-1] == pytest.approx(15e9)
    assert np.diff(frequency).max() <= 2e6
    for edge in (0.96e9, 1.61e9, 1.99e9, 3.1e9, 10.6e9):
        assert edge in frequency


# Mask

@pytest.mark.parametrize("frequency_ghz, limit", [
    (0.5, -41.3), (0.96, -75.3), (1.2, -75.3), (1.61, -75.3), (1.8, -53.3), (1.99, -53.3),
    (2.5, -51.3), (3.1, -51.3), (4.0, -41.3), (10.6, -51.3), (12.0, -51.3),
])
def test_mask_limits(frequency_ghz, limit):
    assert mask_dbm_mhz(frequency_ghz * 1e9) == limit


# Worst points

FREQUENCY = np.arange(100, 15001) * 1e6
FLOOR = -90.0


def spectrum(*peaks):
    """A density of narrow peaks, each (GHz, dBm/MHz), on a flat floor."""
    density = np.full(FREQUENCY.shape, FLOOR)
    for centre_ghz, level in peaks:
        density = np.maximum(density, level - 400 * (FREQUENCY / 1e9 - centre_ghz) ** 2)
    return density


@pytest.mark.parametrize("first, second", [(-46.0, -43.0), (-43.0, -46.0)])
def test_peak_in_both_orders(first, second):
    figures = figures_from_density(FREQUENCY, spectrum((4.0, first), (7.0, second)))
    assert figures.peak_density_dbm_mhz == -43.0
    assert figures.centre_ghz == pytest.approx(4.0 if first > second else 7.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(-80.0, -70.0), (-70.0, -80.0)])
def test_side_band_worst_in_both_orders(first, second):
    figures = figures_from_density(FREQUENCY, spectrum((4.0, -46.0), (1.1, first), (1.5, second)))
    assert figures.rejection_dbc == pytest.approx(-70.0 + 46.0)


@pytest.mark.parametrize("first, second", [(-39.0, -36.0), (-36.0, -39.0)])
def test_mask_margin_in_both_orders(first, second):
    figures = figures_from_density(FREQUENCY, spectrum((4.0, -46.0), (5.0, first), (8.0, second)))
    assert figures.mask_margin_db == pytest.approx(-41.3 + 36.0)


def test_side_band_edge_is_stricter():
    figures = figures_from_density(FREQUENCY, spectrum((4.0, -46.0), (1.61, -74.0)))
    assert figures.mask_margin_db == pytest.approx(-75.3 + 74.0)


def test_ten_db_band_is_interpolated():
    ghz = FREQUENCY / 1e9
    density = np.where(ghz < 4.0, -46 - 10 * (4.0 - ghz), -46 - 20 * (ghz - 4.0))
    density = np.maximum(np.maximum(density, FLOOR), spectrum((8.0, -50.0)))
    figures = figures_from_density(FREQUENCY[::13], density[::13])
    assert figures.centre_ghz == pytest.approx(3.75, abs=1e-6)
    assert figures.bandwidth_ghz == pytest.approx(1.5, abs=1e-6)


# Worst of several pulses

NOMINAL = Figures(energy_pj=3.2, rejection_dbc=-46.0, peak_density_dbm_mhz=-46.0, centre_ghz=3.95,
                  bandwidth_ghz=1.7, mask_margin_db=4.0)
STRAYED = Figures(energy_pj=4.0, rejection_dbc=-44.0, peak_density_dbm_mhz=-42.5, centre_ghz=4.10,
                  bandwidth_ghz=1.6, mask_margin_db=1.5)
SHIFTED = Figures(energy_pj=1.0, rejection_dbc=-48.0, peak_density_dbm_mhz=-49.2, centre_ghz=3.85,
                  bandwidth_ghz=1.9, mask_margin_db=6.0)


@pytest.mark.parametrize("pulses", [[NOMINAL, STRAYED], [STRAYED, NOMINAL]])
def test_worst_of_two_in_both_orders(pulses):
    worst = worst_figures(pulses, (-49.0, -43.0), 4.0)
    assert worst == Figures(energy_pj=3.2, rejection_dbc=-44.0, peak_density_dbm_mhz=-42.5, centre_ghz=4.10,
                            bandwidth_ghz=1.6, mask_margin_db=1.5)


@pytest.mark.parametrize("pulses", [[NOMINAL, SHIFTED], [SHIFTED, NOMINAL]])
def test_worst_low_side_in_both_orders(pulses):
    worst = worst_figures(pulses, (-49.0, -43.0), 4.0)
    assert worst.peak_density_dbm_mhz == -49.2
    assert worst.centre_ghz == 3.85
    assert worst.rejection_dbc == -46.0
    assert worst.bandwidth_ghz == 1.7
    assert worst.mask_margin_db == 4.0


@pytest.mark.parametrize("pulses", [[NOMINAL, STRAYED, SHIFTED], [SHIFTED, STRAYED, NOMINAL]])
def test_worst_of_three(pulses):
    worst = worst_figures(pulses, (-49.0, -43.0), 4.0)
    assert (worst.rejection_dbc, worst.peak_density_dbm_mhz, worst.centre_ghz) == (-44.0, -42.5, 3.85)
    assert (worst.bandwidth_ghz, worst.mask_margin_db) == (1.6, 1.5)


# No pulse

def test_no_pulse_gives_no_value():
    figures = measured("no_pulse.txt")
    assert not figures.has_pulse
    assert all(getattr(figures, name) is None for name in
               ("rejection_dbc", "peak_density_dbm_mhz", "centre_ghz", "bandwidth_ghz", "mask_margin_db"))


def test_silent_output_gives_no_value():
    time = np.linspace(0, 10e-9, 11)
    assert not measure_pulse(time, np.zeros_like(time)).has_pulse


@pytest.mark.parametrize("order", [0, 1])
def test_one_missing_pulse_gives_no_value(order):
    pulses = [NOMINAL, Figures(energy_pj=1e-6)]
    worst = worst_figures(pulses[order:] + pulses[:order], (-49.0, -43.0), 4.0)
    assert not worst.has_pulse
    assert worst.mask_margin_db is None


def test_no_pulses_fails():
    with pytest.raises(ValueError):
        worst_figures([], (-49.0, -43.0), 4.0)
