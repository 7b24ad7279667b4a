#!/usr/bin/env python3
# Line mismatch figures

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from uwb_measure import WaveformError, crossings, read_wrdata  # noqa: E402
from uwb_measure.segments import (DRAINS, current_rejection, find_segments, rectangle_rejection,  # noqa: E402
                                  timing_figures)

TAPS = [f"tap{k}" for k in range(11)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"line_post: reading {folder / 'line.txt'}")
    try:
        wave = read_wrdata(folder / "line.txt", TAPS + list(DRAINS))
        time = wave["time"]

        # Take the first rising crossing of each tap
        taps = []
        for name in TAPS:
            found = crossings(time, wave[name], vdd / 2)
            if found.size == 0:
                raise WaveformError(f"{name} never rises through {vdd / 2:.3f} V")
            taps.append(found[0])

        # Find the segments at the unit currents
        segments = find_segments(time, {name: wave[name] for name in DRAINS}, taps)
        figures = timing_figures(segments)
        line_rejection = rectangle_rejection(segments)
        drain_rejection = current_rejection(time, {name: wave[name] for name in DRAINS}, segments)
    except WaveformError as error:
        sys.exit(f"line_post: {error}")

    print(f"line_post: ten-stage delay {(taps[-1] - taps[0]) * 1e9:.4f} ns, currents lag the taps by "
          f"{segments.delay * 1e12:.1f} ps")
    print("line_post: widths " + " ".join(f"{width * 1e12:.1f}" for width in segments.widths) + " ps")
    print(f"line_rejection_dbc = {line_rejection:.4f}")
    print(f"drain_rejection_dbc = {drain_rejection:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"ten_stage_delay_ns = {(taps[-1] - taps[0]) * 1e9:.5f}")


if __name__ == "__main__":
    main()
