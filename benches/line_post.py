#!/usr/bin/env python3
# Line mismatch figures

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from uwb_measure import WaveformError, crossings, read_wrdata  # noqa: E402
from uwb_measure.spectrum import density_dbm_mhz, figures_from_density, frequency_grid, rectangles_fourier  # noqa: E402

TARGET_S = 1.25e-9
WEIGHTS = (1, 3, 6, 8, 9, 9, 8, 6, 3, 1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        wave = read_wrdata(folder / "line.txt", ["tap0", "tap10", *(f"p{k}" for k in range(1, 11))])
    except WaveformError as error:
        sys.exit(f"line_post: {error}")
    time = wave["time"]

    # Find the launch edge and the pulse edges
    edges = {}
    for name, rising in [("tap0", False), ("tap10", False)] + [(f"p{k}", r) for k in range(1, 11) for r in (True, False)]:
        found = crossings(time, wave[name], vdd / 2, rising)
        if len(found) == 0:
            sys.exit(f"line_post: {name} never crosses {vdd / 2:.3f} V {'rising' if rising else 'falling'}")
        edges[name, rising] = found[0]
    span = edges["tap10", False] - edges["tap0", False]
    print(f"line_post: ten-stage delay {span * 1e9:.4f} ns")

    # Scale the edges as calibration scales the line
    origin = edges["tap0", False]
    scale = TARGET_S / span
    starts = np.array([origin + (edges[f"p{k}", True] - origin) * scale for k in range(1, 11)])
    stops = np.array([origin + (edges[f"p{k}", False] - origin) * scale for k in range(1, 11)])
    widths = stops - starts
    spacing = np.diff(starts)
    heights = np.array([weight * (1 if k % 2 == 0 else -1) for k, weight in enumerate(WEIGHTS)], dtype=float)

    # Spectrum of ideal segment currents at these edges
    frequency = frequency_grid()
    density = density_dbm_mhz(np.abs(rectangles_fourier(starts, stops, heights * 1e-3, frequency)))
    figures = figures_from_density(frequency, density)

    print(f"line_rejection_dbc = {figures.rejection_dbc:.4f}")
    print(f"pulse_width_mean_ps = {widths.mean() * 1e12:.4f}")
    print(f"pulse_width_sigma_ps = {widths.std(ddof=1) * 1e12:.4f}")
    print(f"pulse_spacing_sigma_ps = {spacing.std(ddof=1) * 1e12:.4f}")
    print(f"ten_stage_delay_ns = {span * 1e9:.5f}")


if __name__ == "__main__":
    main()
