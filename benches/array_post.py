#!/usr/bin/env python3
"""Group charge figures of an array run"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from uwb_measure import WaveformError, read_wrdata  # noqa: E402
from uwb_measure.ratio import (PA_COUNT, RatioError, group_charges, shared_pulse_spread_pct, signed_worst,  # noqa: E402
                               weight_errors_pct)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("error: SIGNOFF_DIR and SIGNOFF_VDD must be set, as signoff sets them", file=sys.stderr)
        return 1
    path = Path(folder) / "array.txt"
    print(f"reading {path}")
    try:
        data = read_wrdata(path)
        charges = group_charges(data, float(vdd))
        worst = []
        for pa in range(PA_COUNT):
            errors = weight_errors_pct(charges[pa])
            worst.append(signed_worst(errors))
            groups = " ".join(f"{value * 1e12:.4f}" for value in charges[pa])
            spread = " ".join(f"{value:+.3f}" for value in errors)
            print(f"PA{pa + 1} group charges (pC) {groups}, errors (%) {spread}")
        shared = shared_pulse_spread_pct(charges)
    except (WaveformError, RatioError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for pa, error in enumerate(worst, 1):
        print(f"weight_error_pa{pa}_pct = {error:.4f}")
    print(f"shared_pulse_spread_pct = {shared:.4f}")
    print(f"weight_error_pct = {signed_worst(worst):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
