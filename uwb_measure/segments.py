"""Current segments at the PA drains"""

from dataclasses import dataclass

import numpy as np

from .spectrum import density_dbm_mhz, figures_from_density, frequency_grid, measure_pulse, rectangles_fourier
from .waveform import WaveformError, crossings

WEIGHTS = (1, 3, 6, 8, 9, 9, 8, 6, 3, 1)
TARGET_S = 1.25e-9
LOAD_OHM = 50.0

# Pulse line k switches group k - 2m + 2 of PA m. Each segment is read on the drain of its largest group, whose
# current stands farthest above the tails of the other groups on that drain.
READ_ON = {1: ("outp1", 1), 2: ("outn1", 3), 3: ("outp1", 5), 4: ("outn1", 5), 5: ("outp2", 5),
           6: ("outn2", 5), 7: ("outp3", 5), 8: ("outn3", 5), 9: ("outp3", 3), 10: ("outn3", 1)}
DRAINS = ("outp1", "outn1", "outp2", "outn2", "outp3", "outn3")


@dataclass
class Segments:
    starts: np.ndarray
    stops: np.ndarray
    taps: np.ndarray
    delay: float

    @property
    def widths(self):
        return self.stops - self.starts

    @property
    def stages(self):
        return np.diff(self.taps)


def find_segments(time, currents, taps):
    """Start and stop of each unit-current segment, at half its settled current.

    currents maps each drain name to the current that it sinks; taps holds the eleven tap crossings of one launch.
    """
    taps = np.asarray(taps, dtype=float)
    if taps.size != 11 or (np.diff(taps) <= 0).any():
        raise WaveformError("the eleven taps must rise in order")
    missing = [name for name in DRAINS if name not in currents]
    if missing:
        raise WaveformError(f"no current for {', '.join(missing)}")
    stage = float(np.mean(np.diff(taps)))

    # Find the path delay from the centre of segment 2, three units on OUTN1
    second = currents["outn1"]
    if second.max() <= 0:
        raise WaveformError("no current on outn1 after the launch")
    level = 0.2 * second.max()
    rising = crossings(time, second, level)
    rising = rising[rising > taps[0]]
    falling = crossings(time, second, level, rising=False)
    falling = falling[falling > rising[0]] if rising.size else falling[:0]
    if rising.size == 0 or falling.size == 0:
        raise WaveformError("segment 2 on outn1 has no edges")
    delay = float((rising[0] + falling[0]) / 2 - (taps[1] + taps[2]) / 2)
    if not 0 <= delay < 4 * stage:
        raise WaveformError(f"the currents lag the taps by {delay * 1e12:.0f} ps, outside 0 to 4 stages")

    # Read each segment at half its own plateau
    starts, stops = np.empty(10), np.empty(10)
    for k in range(1, 11):
        drain, units = READ_ON[k]
        current = currents[drain]
        begin, end = taps[k - 1] + delay, taps[k] + delay
        middle = (time >= begin + stage / 4) & (time <= end - stage / 4)
        if middle.sum() < 3:
            raise WaveformError(f"segment {k} holds fewer than three points")
        plateau = float(np.median(current[middle]))
        if plateau <= 0:
            raise WaveformError(f"segment {k} carries no current on {drain}")
        inside = (time >= begin - stage / 2) & (time <= end + stage / 2)
        rising = crossings(time[inside], current[inside], plateau / 2)
        falling = crossings(time[inside], current[inside], plateau / 2, rising=False)
        if rising.size == 0 or falling.size == 0:
            raise WaveformError(f"segment {k} on {drain} has no edge at half its current")
        starts[k - 1], stops[k - 1] = rising[0], falling[-1]
        if stops[k - 1] <= starts[k - 1]:
            raise WaveformError(f"segment {k} on {drain} ends before it starts")
    return Segments(starts, stops, taps, delay)


def timing_figures(segments):
    """Stage and edge spread, and the odd and even widths, of one launch."""
    stages = segments.stages
    start_offsets = segments.starts - segments.taps[:-1]
    stop_offsets = segments.stops - segments.taps[1:]
    widths = segments.widths
    edges = np.concatenate((start_offsets - start_offsets.mean(), stop_offsets - stop_offsets.mean()))
    odd, even = widths[0::2].mean(), widths[1::2].mean()
    return {
        "stage_mean_ps": stages.mean() * 1e12,
        "stage_sigma_pct": stages.std(ddof=1) / stages.mean() * 100,
        "edge_sigma_ps": np.sqrt(np.sum(edges ** 2) / (edges.size - 2)) * 1e12,
        "width_mean_ps": widths.mean() * 1e12,
        "width_error_ps": (widths.mean() - stages.mean()) * 1e12,
        "width_odd_ps": odd * 1e12,
        "width_even_ps": even * 1e12,
        "width_odd_even_ps": (odd - even) * 1e12,
        "width_sigma_ps": widths.std(ddof=1) * 1e12,
    }


def scaled(times, segments):
    """Times scaled about tap 0 so that the ten stages span TARGET_S, as calibration would make them."""
    origin = segments.taps[0]
    return origin + (np.asarray(times, dtype=float) - origin) * TARGET_S / (segments.taps[-1] - origin)


def rectangle_rejection(segments):
    """Side-band rejection of ideal weighted segments at the measured edges, line scaled to TARGET_S."""
    heights = np.array([weight * (-1) ** k for k, weight in enumerate(WEIGHTS)], dtype=float)
    frequency = frequency_grid()
    magnitude = np.abs(rectangles_fourier(scaled(segments.starts, segments), scaled(segments.stops, segments),
                                          heights * 1e-3, frequency))
    return figures_from_density(frequency, density_dbm_mhz(magnitude)).rejection_dbc


def current_rejection(time, currents, segments):
    """Side-band rejection of the drains' differential current on LOAD_OHM, line scaled to TARGET_S."""
    difference = sum(currents[f"outp{pa}"] - currents[f"outn{pa}"] for pa in (1, 2, 3))
    keep = (time >= segments.taps[0] - 0.5e-9) & (time <= segments.taps[-1] + 2e-9)
    figures = measure_pulse(scaled(time[keep], segments), difference[keep] * LOAD_OHM)
    if not figures.has_pulse:
        raise WaveformError("the drain currents hold no pulse")
    return figures.rejection_dbc
