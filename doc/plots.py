#!/usr/bin/env python3
# Datasheet plots

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from uwb_measure import crossings, integrate, read_wrdata, window  # noqa: E402
from uwb_measure.spectrum import mask_dbm_mhz, pulse_spectrum  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SUPPLY = {"tt": 1.2, "ss_hot": 1.08, "ss_cold": 1.08, "ff_cold": 1.32}
PULSE_LEAD_S = 1e-9
PULSE_SPAN_S = 2.5e-9
PERIOD_S = 100e-9
POWER_LEAD_S = 10e-9
STAMP = "Made by doc/plots.py from the signoff runs in {runs}"


def first_pulse(folder, vdd):
    """Antenna voltage of the first pulse after CAL_DONE."""
    data = read_wrdata(folder / "pulser.txt", ["ant", "done", "clk"])
    time = data["time"]
    done = crossings(time, data["done"], vdd / 2)
    if done.size == 0:
        raise SystemExit(f"plots: {folder} holds no CAL_DONE")
    launches = crossings(time, data["clk"], vdd / 2)
    launches = launches[launches > done[0]]
    if launches.size < 2:
        raise SystemExit(f"plots: {folder} holds fewer than two launches after CAL_DONE")
    return window(time, data["ant"], launches[0] - PULSE_LEAD_S, launches[1])


def power_by_supply(folder, vdd):
    """Average power of each supply over one period from 10 ns before the first launch after CAL_DONE, in mW."""
    data = read_wrdata(folder / "pulser.txt", ["done", "clk", "psup", "pvddl", "pvddd", "pdrain"])
    time = data["time"]
    done = crossings(time, data["done"], vdd / 2)
    launches = crossings(time, data["clk"], vdd / 2)
    launches = launches[launches > done[0]] if done.size else launches[:0]
    if launches.size == 0:
        raise SystemExit(f"plots: {folder} holds no launch after CAL_DONE")
    start = launches[0] - POWER_LEAD_S
    power = {name: integrate(time, data[name], start, start + PERIOD_S) / PERIOD_S * 1e3
             for name in ("pvddl", "pvddd", "pdrain", "psup")}
    power["rest"] = power["psup"] - power["pvddl"] - power["pvddd"] - power["pdrain"]
    return power


def trim_delays(folder):
    """Ten-stage delay of each trim code from the calibration bench's sweep log."""
    text = (folder / "sweep.log").read_text()
    delays = {int(code): float(value) for code, value in re.findall(r"^delay(\d+)\s*=\s*(\S+)", text, re.M)}
    if sorted(delays) != list(range(32)):
        raise SystemExit(f"plots: {folder}/sweep.log holds codes {sorted(delays)}, not 0 to 31")
    return np.array([delays[code] for code in range(32)])


def finish(figure, axes, path, runs):
    axes.grid(True, alpha=0.3)
    figure.text(0.99, 0.01, STAMP.format(runs=runs), ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a signoff run of uwb_pulser")
    parser.add_argument("runs", help="the run's spec folder, such as build/signoff/uwb_pulser/spec")
    parser.add_argument("--label", default=None, help="the run's name in the plots' footnote")
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    arguments = parser.parse_args()
    runs = Path(arguments.runs)
    label = arguments.label or str(runs)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # Read each corner's first calibrated pulse
    pulses = {corner: first_pulse(runs / "pulser" / corner, SUPPLY[corner]) for corner in CORNERS}

    # Print the power of each supply
    print("plots: power by supply in mW (VDDL, VDDD, PA drains, IREF and the rest, total)")
    for corner in CORNERS:
        power = power_by_supply(runs / "pulser" / corner, SUPPLY[corner])
        print(f"plots: {corner} " + " ".join(f"{power[name]:.3f}" for name in ("pvddl", "pvddd", "pdrain", "rest", "psup")))

    # Plot the density against the FCC indoor mask
    figure, axes = plt.subplots(figsize=(7, 4))
    grid = np.linspace(0.5e9, 6.5e9, 2401)
    axes.plot(grid / 1e9, mask_dbm_mhz(grid), color="black", linewidth=1.2, label="FCC indoor mask")
    for corner, (time, voltage) in pulses.items():
        frequency, density = pulse_spectrum(time, voltage)
        axes.plot(frequency / 1e9, density, linewidth=1, label=corner)
    axes.set_xlim(0.5, 6.5)
    axes.set_ylim(-110, -35)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Density (dBm/MHz)")
    axes.legend(fontsize=8, loc="lower center", ncol=5)
    finish(figure, axes, out / "density.png", label)

    # Plot the antenna pulse at each corner
    figure, axes = plt.subplots(figsize=(7, 3.5))
    for corner, (time, voltage) in pulses.items():
        since = time - time[0] - PULSE_LEAD_S
        keep = (since >= 0) & (since < PULSE_SPAN_S)
        axes.plot(since[keep] * 1e9, voltage[keep] * 1e3, linewidth=1, label=corner)
    axes.set_ylim(-750, 900)
    axes.set_xlabel("Time after LAUNCH (ns)")
    axes.set_ylabel("Antenna (mV, 50 ohm)")
    axes.legend(fontsize=8, ncol=4)
    finish(figure, axes, out / "pulse.png", label)

    # Plot the ten-stage delay against the trim code
    figure, axes = plt.subplots(figsize=(7, 3.5))
    for corner in CORNERS:
        axes.plot(range(32), trim_delays(runs / "calibration" / corner) * 1e9, marker=".", linewidth=1, label=corner)
    axes.axhline(1.25, color="black", linewidth=0.8, linestyle="--", label="target, 1.25 ns")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Ten-stage delay (ns)")
    axes.legend(fontsize=8, ncol=5)
    finish(figure, axes, out / "trim.png", label)


if __name__ == "__main__":
    main()
