"""The frame of a bench's post script: find its run, measure it, print its figures"""

import os
import sys
from pathlib import Path

from .ratio import RatioError
from .waveform import WaveformError


def run_post(filename, measure):
    """Print the figures of the run file that signoff's run folder holds; the exit status.

    measure(path, vdd) prints what it reads and returns the figures as (name, text) pairs, which
    are printed as name = text after it has read every one. A run that can't be measured prints
    its error and no figure.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("error: SIGNOFF_DIR and SIGNOFF_VDD must be set, as signoff sets them", file=sys.stderr)
        return 1
    path = Path(folder) / filename
    print(f"reading {path}")
    try:
        figures = measure(path, float(vdd))
    except (WaveformError, RatioError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, text in figures:
        print(f"{name} = {text}")
    return 0
