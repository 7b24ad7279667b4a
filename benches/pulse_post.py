#!/usr/bin/env python3
"""Pulse figures of a pulser run"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from uwb_measure import (FIGURE_NAMES, WaveformError, crossings, integrate, lowest, measure_pulse,  # noqa: E402
                         read_wrdata, window, worst_figures)

PERIOD_S = 100e-9
PULSE_RATE_HZ = 1 / PERIOD_S
PULSE_LEAD_S = 1e-9
POWER_LEAD_S = 10e-9
DENSITY_LIMITS = (-49.0, -43.0)
CENTRE_TARGET_GHZ = 4.0

# The second pulse has decayed when the run lasts at least 10 ns after its launch and the last
# nanosecond stays below 1% of the pulse peak.
DECAY_S = 10e-9
TAIL_S = 1e-9
TAIL_FRACTION = 0.01

# vdrain reads 10 V or more where no PA unit conducts
IDLE_DRAIN_V = 9.0

# The stack compliance is the drain voltage at which a unit's current is 1% below its value at 1.2 V on the drain.
COMPLIANCE_DRAIN_V = 1.2
COMPLIANCE_DROP = 0.01

COLUMNS = ["ant", "done", "clk", "psup", "vstress", "vdrain", "junction_p", "junction_n"]
REPLICA_COLUMNS = ["unit_drain", "unit_current"]


class RunError(Exception):
    pass


def stack_compliance(drain, current):
    """The compliance and the current at 1.2 V from a sweep of the replica unit's drain, in any order.

    Where the current dips under its target more than once, the highest crossing below 1.2 V counts.
    """
    order = np.argsort(drain, kind="stable")
    drain, current = np.asarray(drain)[order], np.asarray(current)[order]
    if not drain[0] < COMPLIANCE_DRAIN_V <= drain[-1]:
        raise RunError(f"the replica's drain spans {drain[0]:.3f} to {drain[-1]:.3f} V, which does not reach "
                       f"{COMPLIANCE_DRAIN_V} V with room below it")
    reference = float(np.interp(COMPLIANCE_DRAIN_V, drain, current))
    if reference <= 0:
        raise RunError(f"the replica unit draws {reference * 1e3:.4g} mA at {COMPLIANCE_DRAIN_V} V on its drain, "
                       "so its current is missing or has the wrong sign")
    target = (1 - COMPLIANCE_DROP) * reference

    # Walk down from 1.2 V to the first sample at or under the target
    under = np.flatnonzero((drain < COMPLIANCE_DRAIN_V) & (current <= target))
    if under.size == 0:
        raise RunError(f"the replica unit's current stays within {COMPLIANCE_DROP:.0%} of its "
                       f"{reference * 1e3:.4f} mA down to {drain[0]:.3f} V on its drain")
    low = under[-1]
    high = low + 1
    if current[high] <= target:
        raise RunError(f"the replica unit's current falls under its target at {drain[high]:.3f} V, "
                       f"at or above {COMPLIANCE_DRAIN_V} V")
    fraction = (target - current[low]) / (current[high] - current[low])
    return float(drain[low] + fraction * (drain[high] - drain[low])), reference


def replica_compliance(folder):
    path = folder / "compliance.txt"
    print(f"reading {path}")
    data = read_wrdata(path, REPLICA_COLUMNS)
    compliance, reference = stack_compliance(data["unit_drain"], data["unit_current"])
    print(f"replica unit: {reference * 1e3:.4f} mA at {COMPLIANCE_DRAIN_V} V on the drain, "
          f"{COMPLIANCE_DROP:.0%} less at {compliance:.4f} V")
    return compliance


def describe(figures):
    if not figures.has_pulse:
        return f"no pulse ({figures.energy_pj:.3g} pJ on the load)"
    return (f"{figures.energy_pj:.3f} pJ on the load, rejection {figures.rejection_dbc:.2f} dBc, "
            f"peak {figures.peak_density_dbm_mhz:.2f} dBm/MHz, centre {figures.centre_ghz:.3f} GHz, "
            f"bandwidth {figures.bandwidth_ghz:.3f} GHz, mask margin {figures.mask_margin_db:.2f} dB")


def measure(folder, vdd):
    path = folder / "pulser.txt"
    print(f"reading {path}")
    data = read_wrdata(path, COLUMNS)
    time = data["time"]
    print(f"{time.size} rows from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")
    compliance = replica_compliance(folder)
    results = {"stack_compliance_v": compliance}

    # Take the stress and the drain junctions over the whole run
    device_vmax = float(data["vstress"].max())
    junction = max(float(data["junction_p"].max()), float(data["junction_n"].max()))

    # Find CAL_DONE and the launches
    done = crossings(time, data["done"], vdd / 2)
    if done.size == 0:
        print("CAL_DONE never rises through VDD/2, so the run holds no calibrated pulse")
        results["device_vmax_v"] = device_vmax
        results["drain_junction_v"] = junction
        return results
    print(f"CAL_DONE rises at {done[0] * 1e9:.3f} ns")
    launches = crossings(time, data["clk"], vdd / 2)
    after = launches[launches > done[0]]
    launches = after[:2]
    if launches.size < 2:
        raise RunError(f"{launches.size} of the two launches needed after CAL_DONE are in the run")
    if after.size > 2:
        raise RunError(f"a third launch at {after[2] * 1e9:.3f} ns falls in the second pulse's window, "
                       "so the run must end before it")
    if time[-1] < launches[1] + DECAY_S:
        raise RunError(f"the run ends {(time[-1] - launches[1]) * 1e9:.2f} ns after the second launch, "
                       f"before the pulse has decayed ({DECAY_S * 1e9:.0f} ns are needed)")
    print(f"launches at {launches[0] * 1e9:.3f} and {launches[1] * 1e9:.3f} ns")

    # Measure each pulse window
    windows = [(launches[0] - PULSE_LEAD_S, launches[1]), (launches[1] - PULSE_LEAD_S, time[-1])]
    pulses, parts = [], []
    for number, (start, stop) in enumerate(windows, 1):
        parts.append(window(time, data["ant"], start, stop))
        pulses.append(measure_pulse(*parts[-1]))
        print(f"pulse {number}, {start * 1e9:.3f} to {stop * 1e9:.3f} ns: {describe(pulses[-1])}")

    # Check that the second pulse has decayed
    if pulses[1].has_pulse:
        last_time, last_ant = parts[1]
        tail = np.abs(last_ant[last_time >= last_time[-1] - TAIL_S]).max()
        if tail > TAIL_FRACTION * np.abs(last_ant).max():
            raise RunError(f"the antenna still swings {tail * 1e3:.2f} mV in the last ns of the run, "
                           "so the second pulse has not decayed")

    # Keep the worse of the two pulses
    # The peak density kept is the one nearer to, or farther beyond, an edge of DENSITY_LIMITS.
    worst = worst_figures(pulses, DENSITY_LIMITS, CENTRE_TARGET_GHZ)
    if worst.has_pulse:
        results.update({name: getattr(worst, name) for name in FIGURE_NAMES})
    else:
        print("no spectral figures, because a window after CAL_DONE holds no pulse")

    # Average the supply power over one period, and give it as energy per pulse
    power_start = launches[0] - POWER_LEAD_S
    supply_energy = integrate(time, data["psup"], power_start, power_start + PERIOD_S)
    results["average_power_mw"] = supply_energy / PERIOD_S * 1e3
    results["energy_pj"] = results["average_power_mw"] * 1e-3 / PULSE_RATE_HZ * 1e12

    # Find the drain headroom in the pulse windows
    drain = min(lowest(time, data["vdrain"], start, stop) for start, stop in windows)
    if drain < IDLE_DRAIN_V:
        print(f"lowest conducting drain {drain:.3f} V, compliance {compliance:.3f} V")
        results["drain_headroom_v"] = drain - compliance
    else:
        print("no PA drain conducts in the pulse windows, so no drain headroom")

    results["device_vmax_v"] = device_vmax
    results["drain_junction_v"] = junction
    return results


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        print(f"pulse_post: SIGNOFF_DIR and SIGNOFF_VDD must be set ({problem})", file=sys.stderr)
        return 2
    print(f"pulse_post at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, VDD {vdd:.3f} V")

    try:
        results = measure(folder, vdd)
    except (WaveformError, RunError) as problem:
        print(f"pulse_post: cannot measure the run: {problem}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
