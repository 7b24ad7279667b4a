"""Pulse spectrum and emission figures"""

from dataclasses import dataclass

import numpy as np

PULSE_RATE_HZ = 10e6
LOAD_OHM = 50.0
RANGE_HZ = (0.1e9, 15e9)
SIDE_BAND_HZ = (0.96e9, 1.61e9)
RESOLUTION_HZ = 2e6
SAMPLE_STEP_S = 0.25e-12

# A window whose energy on the load is below 1 fJ holds no pulse, and every figure of it is None.
# The weakest pulse that the peak density row admits (0.16 V main amplitude) carries about 1.5 pJ.
ENERGY_FLOOR_J = 1e-15

# FCC indoor UWB mask (47 CFR 15.517), EIRP in dBm/MHz, with the general limit of 15.209 below 0.96 GHz.
# Every band is closed, so a band edge takes the stricter of its two limits.
MASK_BANDS = [
    (0.0, 0.96e9, -41.3),
    (0.96e9, 1.61e9, -75.3),
    (1.61e9, 1.99e9, -53.3),
    (1.99e9, 3.1e9, -51.3),
    (3.1e9, 10.6e9, -41.3),
    (10.6e9, np.inf, -51.3),
]

EDGES_HZ = sorted({RANGE_HZ[0], RANGE_HZ[1], *SIDE_BAND_HZ, *(edge for band in MASK_BANDS for edge in band[:2]
                                                             if RANGE_HZ[0] < edge < RANGE_HZ[1])})

FIGURE_NAMES = ["rejection_dbc", "peak_density_dbm_mhz", "centre_ghz", "bandwidth_ghz", "mask_margin_db"]


@dataclass
class Figures:
    energy_pj: float
    rejection_dbc: float | None = None
    peak_density_dbm_mhz: float | None = None
    centre_ghz: float | None = None
    bandwidth_ghz: float | None = None
    mask_margin_db: float | None = None

    @property
    def has_pulse(self):
        return all(getattr(self, name) is not None for name in FIGURE_NAMES)


def mask_dbm_mhz(frequency_hz):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    limit = np.full(frequency_hz.shape, np.inf)
    for low, high, value in MASK_BANDS:
        inside = (frequency_hz >= low) & (frequency_hz <= high)
        limit = np.where(inside, np.minimum(limit, value), limit)
    return limit


def density_dbm_mhz(magnitude_vs):
    """Density of a pulse train at the pulse rate, from |V(f)| of one pulse in V s."""
    power_w_hz = PULSE_RATE_HZ * 2 * np.abs(magnitude_vs) ** 2 / LOAD_OHM
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power_w_hz * 1e6 / 1e-3)


def frequency_grid(step_hz=RESOLUTION_HZ):
    """A uniform grid over the measured range, with the band edges added."""
    grid = np.arange(RANGE_HZ[0], RANGE_HZ[1], step_hz)
    return np.unique(np.concatenate((grid, EDGES_HZ)))


def fourier_magnitude(time, voltage):
    """|V(f)| of a piecewise-linear waveform over the measured range, in V s.

    The waveform is resampled at SAMPLE_STEP_S or finer, because ngspice's steps are not
    uniform, and the FFT of the samples is weighted by the spectrum of the linear
    interpolation between them, which makes it the exact transform of the resampled
    waveform. The band edges are added to the FFT grid by direct sums.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")

    # Resample uniformly
    span = time[-1] - time[0]
    count = int(np.ceil(span / SAMPLE_STEP_S))
    step = span / count
    samples = np.interp(time[0] + step * np.arange(count + 1), time, voltage)

    # Transform, padded to the resolution
    length = 1 << int(np.ceil(np.log2(max(count + 1, 1 / (RESOLUTION_HZ * step)))))
    frequency = np.fft.rfftfreq(length, step)
    keep = (frequency >= RANGE_HZ[0]) & (frequency <= RANGE_HZ[1])
    frequency = frequency[keep]
    transform = np.fft.rfft(samples, length)[keep]

    # Add the band edges by direct sums
    positions = step * np.arange(count + 1)
    edges = np.array(EDGES_HZ)
    direct = np.array([np.sum(samples * np.exp(-2j * np.pi * edge * positions)) for edge in edges])

    frequency = np.concatenate((frequency, edges))
    transform = np.concatenate((transform, direct))
    order = np.argsort(frequency, kind="stable")
    frequency, transform = frequency[order], transform[order]
    unique = np.concatenate(([True], np.diff(frequency) > 0))
    frequency, transform = frequency[unique], transform[unique]
    return frequency, step * np.abs(transform) * np.sinc(frequency * step) ** 2


def rectangles_fourier(starts, stops, heights, frequency_hz):
    """Exact V(f) of a sum of rectangles, each of height heights[k] from starts[k] to stops[k]."""
    omega = 2 * np.pi * np.asarray(frequency_hz, dtype=float)
    starts, stops, heights = (np.asarray(values, dtype=float)[:, None] for values in (starts, stops, heights))
    return np.sum(heights * (np.exp(-1j * omega * starts) - np.exp(-1j * omega * stops)), axis=0) / (1j * omega)


def pulse_energy_j(time, voltage):
    """Energy of a piecewise-linear waveform on the load, exact for each segment."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    first, second = voltage[:-1], voltage[1:]
    return float(np.sum(np.diff(time) * (first * first + first * second + second * second) / 3) / LOAD_OHM)


def pulse_spectrum(time, voltage):
    """Frequency (Hz) and density (dBm/MHz) of one pulse over the measured range."""
    frequency, magnitude = fourier_magnitude(time, voltage)
    return frequency, density_dbm_mhz(magnitude)


def figures_from_density(frequency_hz, density, energy_pj=None):
    """Rejection, peak, centre, bandwidth and mask margin of a density over the measured range."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency_hz >= RANGE_HZ[0]) & (frequency_hz <= RANGE_HZ[1])
    frequency, density = frequency_hz[inside], density[inside]

    # Find the peak and the side band
    peak_index = int(np.argmax(density))
    peak = float(density[peak_index])
    side = (frequency >= SIDE_BAND_HZ[0]) & (frequency <= SIDE_BAND_HZ[1])
    if not side.any():
        raise ValueError("the frequency grid holds no point in the side band")
    rejection = float(density[side].max()) - peak

    # Find the -10 dB band about the peak
    threshold = peak - 10
    below = np.flatnonzero(density < threshold)
    left = below[below < peak_index]
    right = below[below > peak_index]
    low = frequency[0] if left.size == 0 else _crossing(frequency, density, left[-1] + 1, left[-1], threshold)
    high = frequency[-1] if right.size == 0 else _crossing(frequency, density, right[0] - 1, right[0], threshold)

    # Compare with the mask
    margin = float(np.min(mask_dbm_mhz(frequency) - density))

    return Figures(
        energy_pj=energy_pj,
        rejection_dbc=rejection,
        peak_density_dbm_mhz=peak,
        centre_ghz=float(low + high) / 2e9,
        bandwidth_ghz=float(high - low) / 1e9,
        mask_margin_db=margin,
    )


def _crossing(frequency, density, above, below, threshold):
    fraction = (density[above] - threshold) / (density[above] - density[below])
    return frequency[above] + fraction * (frequency[below] - frequency[above])


def measure_pulse(time, voltage):
    """Figures of one pulse's antenna voltage, all None when the window holds no pulse."""
    energy = pulse_energy_j(time, voltage)
    if energy < ENERGY_FLOOR_J:
        return Figures(energy_pj=energy * 1e12)
    frequency, density = pulse_spectrum(time, voltage)
    return figures_from_density(frequency, density, energy_pj=energy * 1e12)


def worst_figures(pulses, density_limits, centre_target_ghz):
    """The worst of several pulses, figure by figure.

    Rejection is the highest, bandwidth and mask margin the lowest, the peak density the
    one farthest outside (or nearest the edge of) density_limits, and the centre the one
    farthest from centre_target_ghz. One pulse without figures makes every figure None.
    """
    pulses = list(pulses)
    if not pulses:
        raise ValueError("no pulses to compare")
    energy = min(pulse.energy_pj for pulse in pulses)
    if not all(pulse.has_pulse for pulse in pulses):
        return Figures(energy_pj=energy)

    low, high = density_limits
    return Figures(
        energy_pj=energy,
        rejection_dbc=max(pulse.rejection_dbc for pulse in pulses),
        peak_density_dbm_mhz=max((pulse.peak_density_dbm_mhz for pulse in pulses),
                                 key=lambda value: max(low - value, value - high)),
        centre_ghz=max((pulse.centre_ghz for pulse in pulses), key=lambda value: abs(value - centre_target_ghz)),
        bandwidth_ghz=min(pulse.bandwidth_ghz for pulse in pulses),
        mask_margin_db=min(pulse.mask_margin_db for pulse in pulses),
    )
