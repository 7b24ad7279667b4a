#!/usr/bin/env python3
"""Group charge figures of an array run"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from uwb_measure import read_wrdata  # noqa: E402
from uwb_measure.post import run_post  # noqa: E402
from uwb_measure.ratio import PA_COUNT, group_charges, shared_pulse_spread_pct, signed_worst, weight_errors_pct  # noqa: E402


def measure(path, vdd):
    charges = group_charges(read_wrdata(path), vdd)
    worst = []
    for pa in range(PA_COUNT):
        errors = weight_errors_pct(charges[pa])
        worst.append(signed_worst(errors))
        groups = " ".join(f"{value * 1e12:.4f}" for value in charges[pa])
        spread = " ".join(f"{value:+.3f}" for value in errors)
        print(f"PA{pa + 1} group charges (pC) {groups}, errors (%) {spread}")
    figures = [(f"weight_error_pa{pa}_pct", f"{error:.4f}") for pa, error in enumerate(worst, 1)]
    figures.append(("shared_pulse_spread_pct", f"{shared_pulse_spread_pct(charges):.4f}"))
    figures.append(("weight_error_pct", f"{signed_worst(worst):.4f}"))
    return figures


if __name__ == "__main__":
    sys.exit(run_post("array.txt", measure))
