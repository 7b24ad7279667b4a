#!/usr/bin/env python3
# Tap gates on ideal taps

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from uwb_measure import WaveformError, crossings  # noqa: E402
from uwb_measure.segments import DRAINS, find_segments, timing_figures  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
STAGE = 125e-12
FIRST_TAP = 1.0e-9

# name: process, passives, supply, temperature, tap ramp
CORNERS = {
    "tt": ("tt", "typ", 1.2, 27, 30e-12),
    "ss_hot": ("ss", "wcs", 1.08, 85, 45e-12),
    "ss_cold": ("ss", "wcs", 1.08, -20, 45e-12),
    "ff_cold": ("ff", "bcs", 1.32, -20, 25e-12),
}


def leaf(cell):
    """A leaf netlist from xschem with its subckt lines restored."""
    text = (ROOT / "build/xschem" / f"{cell}.spice").read_text()
    text = text.replace("**.subckt", ".subckt").replace("**.ends", ".ends")
    return "\n".join(line for line in text.splitlines() if line.strip() != ".end")


def deck(corner, seed):
    process, passives, vdd, temperature, ramp = CORNERS[corner]
    mismatch = "_mismatch" if seed else ""
    lines = [f"* tap gates on ideal taps, {corner}, seed {seed}",
             f".lib {MODELS}/cornerMOSlv.lib mos_{process}{mismatch}",
             f".lib {MODELS}/cornerRES.lib res_{passives}",
             f".lib {MODELS}/cornerCAP.lib cap_{passives}",
             f".option {f'seed={seed} ' if seed else ''}method=gear reltol=1e-4 chgtol=1e-15 abstol=1e-10 vntol=1e-5",
             f".temp {temperature}",
             leaf("bias"), leaf("pa_unit"), leaf("tap_gate"),
             f".include {ROOT / 'spice/pa_array.spice'}",
             f"vsupply supply 0 {vdd}",
             "rdriver supply vddd 0.2",
             "iref supply iref 100u",
             "xbias iref vbn vcas vstp vstn supply 0 0 bias",
             f"ven en 0 {vdd}"]

    # Ramp the eleven taps one stage apart
    for k in range(11):
        begin = FIRST_TAP + k * STAGE
        lines.append(f"vtap{k} q{k} 0 pwl(0 0 {begin:.6e} 0 {begin + ramp:.6e} {vdd})")

    # Load taps 0 and 10 with the dummy gates, as delay_line does
    for k in range(1, 11):
        lines.append(f"xg{k} q{k} q{k - 1} en p{k} vddd 0 tap_gate")
    lines.append("xg0 q0 0 0 pd0 vddd 0 tap_gate")
    lines.append("xg11 0 q10 0 pd11 vddd 0 tap_gate")

    # Put each drain on the supply through 20 ohm and a probe
    pulses = " ".join(f"p{k}" for k in range(1, 11))
    lines.append(f"xarray {pulses} vbn vcas {' '.join(DRAINS)} 0 pa_array")
    for k in range(1, 11):
        lines.append(f"cwire{k} p{k} 0 50f")
    for name in DRAINS:
        lines.append(f"rdrain_{name} supply d_{name} 20")
        lines.append(f"vprobe_{name} d_{name} {name} 0")

    vectors = " ".join(f"i(vprobe_{name})" for name in DRAINS) + " v(p5)"
    lines += [f".save {vectors}",
              ".tran 0.5p 3.6n 0 1p",
              ".control", "run", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              f"wrdata out.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ten_ninety(time, value, low, high, rising):
    if rising:
        return crossings(time, value, high)[0] - crossings(time, value, low)[0]
    return crossings(time, value, low, rising=False)[-1] - crossings(time, value, high, rising=False)[-1]


def measure(folder, corner):
    vdd, ramp = CORNERS[corner][2], CORNERS[corner][4]
    data = np.loadtxt(folder / "out.txt", skiprows=1)
    time = data[:, 0]
    currents = {name: data[:, 1 + index] for index, name in enumerate(DRAINS)}
    line = data[:, 7]
    taps = [FIRST_TAP + k * STAGE + ramp / 2 for k in range(11)]
    segments = find_segments(time, currents, taps)
    figures = timing_figures(segments)

    # Read the edges of P5 and of segment 5 (five units on outp2)
    figures["p_rise_ps"] = ten_ninety(time, line, 0.1 * vdd, 0.9 * vdd, True) * 1e12
    figures["p_fall_ps"] = ten_ninety(time, line, 0.1 * vdd, 0.9 * vdd, False) * 1e12
    current = currents["outp2"]
    begin, end = taps[4] + segments.delay, taps[5] + segments.delay
    plateau = current[(time > begin + STAGE / 4) & (time < end - STAGE / 4)].mean()
    window = (time > begin - STAGE / 2) & (time < end + STAGE / 2)
    figures["i_rise_ps"] = ten_ninety(time[window], current[window], 0.1 * plateau, 0.9 * plateau, True) * 1e12
    figures["i_fall_ps"] = ten_ninety(time[window], current[window], 0.1 * plateau, 0.9 * plateau, False) * 1e12
    figures["start_offsets"] = segments.starts - segments.taps[:-1]
    figures["stop_offsets"] = segments.stops - segments.taps[1:]
    return figures


def run(corner, seed, where):
    folder = where / f"{corner}_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    init = (PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck(corner, seed))
    environment = {**os.environ, "PDK_ROOT": str(PDK_ROOT), "PDK": "ihp-sg13g2"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    try:
        figures = measure(folder, corner)
    except (OSError, ValueError, IndexError, WaveformError) as error:
        print(f"tap_gates: {corner} seed {seed}: {error}", flush=True)
        return None
    print(f"tap_gates: {corner} seed {seed}: width {figures['width_error_ps']:+.2f} ps, odd-even "
          f"{figures['width_odd_even_ps']:+.2f} ps, edge sigma {figures['edge_sigma_ps']:.2f} ps, "
          f"P {figures['p_rise_ps']:.1f}/{figures['p_fall_ps']:.1f} ps, current "
          f"{figures['i_rise_ps']:.1f}/{figures['i_fall_ps']:.1f} ps", flush=True)
    return figures


def seed_list(text):
    if "-" in text:
        first, last = text.split("-")
        return list(range(int(first), int(last) + 1))
    return [int(seed) for seed in text.split(",")]


def main():
    parser = argparse.ArgumentParser(description="tap gates and PA array on ideal taps")
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--seeds", default="0", help="0 for no mismatch, or a list such as 1-30")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/tap_gates")
    arguments = parser.parse_args()
    where = (ROOT / arguments.out).resolve()
    jobs = [(corner, seed) for corner in arguments.corners.split(",") for seed in seed_list(arguments.seeds)]
    print(f"tap_gates: {len(jobs)} runs in {where}", flush=True)
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, where), jobs))

    # Summarize the mismatch samples of each corner
    for corner in arguments.corners.split(","):
        samples = [figures for (name, _), figures in zip(jobs, results) if name == corner and figures]
        if len(samples) < 2:
            continue
        print(f"tap_gates: {corner}, {len(samples)} samples")
        for key in ("edge_sigma_ps", "width_odd_even_ps", "width_error_ps"):
            values = np.array([figures[key] for figures in samples])
            print(f"  {key}: median {np.median(values):.2f}, from {values.min():.2f} to {values.max():.2f}")
        for key in ("start_offsets", "stop_offsets"):
            offsets = np.array([figures[key] for figures in samples])
            spread = (offsets - offsets.mean(axis=1, keepdims=True)).std(axis=0, ddof=1) * 1e12
            print(f"  {key[:-8]} edge sigma over samples: " + " ".join(f"{value:.2f}" for value in spread) + " ps")
    if not all(results):
        sys.exit("tap_gates: some runs gave no figures")


if __name__ == "__main__":
    main()
