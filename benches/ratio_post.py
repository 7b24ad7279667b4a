#!/usr/bin/env python3
"""Ratio figures of a ratio run"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from uwb_measure import WaveformError, read_wrdata  # noqa: E402
from uwb_measure.post import run_post  # noqa: E402
from uwb_measure.ratio import (PA_COUNT, fit_amplitudes, gate_steps, group_currents, ratio_error_pct,  # noqa: E402
                               signed_worst, unit_current)


def measure(path, vdd):
    data = read_wrdata(path, ["i(vsupply)"])
    steps = gate_steps(data, vdd)
    print(f"{len(steps)} gate steps from {steps[0][0] * 1e6:.3f} to {steps[-1][1] * 1e6:.3f} us")
    currents = group_currents(data, vdd)

    # Error of each PA
    errors = []
    for pa in range(PA_COUNT):
        main_a, injecting_a = fit_amplitudes(currents[pa])
        errors.append(ratio_error_pct(currents[pa]))
        groups = " ".join(f"{value * 1e3:+.4f}" for value in currents[pa])
        print(f"PA{pa + 1} groups (mA) {groups}, main {main_a * 1e3:.4f} mA, "
              f"injecting {injecting_a * 1e3:.4f} mA, error {errors[-1]:+.3f} %")

    # Idle supply current, IREF included, ahead of the first step
    first_rise = steps[0][0]
    idle = (data["time"] > first_rise / 2) & (data["time"] < first_rise)
    if not idle.any():
        raise WaveformError("the run holds no sample ahead of the first gate step")
    bias_ma = -float(data["i(vsupply)"][idle].mean()) * 1e3

    figures = [(f"ratio_error_pa{pa}_pct", f"{error:.4f}") for pa, error in enumerate(errors, 1)]
    figures += [("unit_current_ma", f"{unit_current(currents) * 1e3:.5f}"), ("bias_current_ma", f"{bias_ma:.5f}"),
                ("ratio_error_pct", f"{signed_worst(errors):.4f}")]
    return figures


if __name__ == "__main__":
    sys.exit(run_post("ratio.txt", measure))
