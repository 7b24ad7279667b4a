"""UWB pulse measurement"""

from .spectrum import (
    ENERGY_FLOOR_J,
    FIGURE_NAMES,
    Figures,
    figures_from_density,
    fourier_magnitude,
    mask_dbm_mhz,
    measure_pulse,
    pulse_energy_j,
    pulse_spectrum,
    rectangles_fourier,
    worst_figures,
)
from .waveform import WaveformError, crossings, highest, integrate, lowest, read_wrdata, window
