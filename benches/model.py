#!/usr/bin/env python3
# Model against transistors

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import calibration  # noqa: E402
import pulse_post  # noqa: E402
from uwb_measure import WaveformError, crossings, measure_pulse, read_wrdata, window, worst_figures  # noqa: E402
from uwb_measure.segments import DRAINS, READ_ON, find_segments  # noqa: E402

TARGET_S = calibration.TARGET_S
UNITS = {1: 1, 2: 3, 3: 5, 4: 5, 5: 3, 6: 1}
MODEL_SOURCES = ["model/delay_line.sv", "model/phase_detector.sv", "model/tap_gates.sv", "model/pa_array.sv",
                 "model/uwb_pulser.sv", "model/pulser_bench.sv", "rtl/cal_sar.sv"]

# Detector trials: each lead of TAP10 over REFD is preceded by a trial that sets the opposite decision
DETECTOR_LEADS_PS = list(range(-60, -20, 6)) + list(range(-20, 21, 2)) + list(range(24, 61, 6))
DETECTOR_PRESET_PS = 300
DETECTOR_TRIAL_NS = 4
DETECTOR_WINDOW_PS = 20

DRAIN_FREQUENCY_HZ = 4e9
UNIT_LAUNCHES = 4
SHAPE_LEAD_PS = 40
SHAPE_TAIL_PS = 1500
UNIT_PERIOD_NS = 40

RUNS_AT_ONCE = 3
SWEEP_PARTS = (range(0, 11), range(11, 22), range(22, 32))

# Package run: the model's two pulses are moved to these launches; the model bench writes each window from
# MODEL_LEAD_NS before its launch
PACKAGE_LAUNCHES_NS = (10.0, 110.0)
MODEL_LEAD_NS = 0.5
PACKAGE_STOP_NS = 135.0


def line_netlist(netlist, folder):
    """The cells without the PA array, for the runs that leave the array out or draw their own."""
    text = Path(netlist).read_text()
    stripped, count = re.subn(r"(?ms)^\.subckt pa_array\b.*?^\.ends\b[^\n]*\n", "", text)
    if count != 1:
        sys.exit(f"model: {netlist} holds {count} pa_array subcircuits, not one")
    path = folder / "cells_line.spice"
    path.write_text(stripped)
    return path


def kit_cells():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def sweep_deck(header, netlist, vdd, codes):
    """The calibration bench's sweep over some codes, with the launch buffer and the reference path measured too."""
    text = calibration.sweep_deck(header, netlist, vdd, codes)
    extra = []
    for number, code in enumerate(codes):
        extra.append(f".meas tran buffer{code} trig v(launch) val={{supply/2}} rise={number + 2} "
                     f"targ v(xdut.xline.q0) val={{supply/2}} rise={number + 2}")
        extra.append(f".meas tran refpath{code} trig v(xdut.rq0) val={{supply/2}} rise={number + 2} "
                     f"targ v(xdut.refd) val={{supply/2}} rise={number + 2}")
    return text.replace("\n.end\n", "\n" + "\n".join(extra) + "\n.end\n")


def unit_deck(header, netlist, vdd, code):
    """Delay line, tap gates and the PA array at one code, each drain on the supply through its own probe."""
    lines = [f"* unit currents and segment edges at code {code}, {vdd} V",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{kit_cells()}"',
             f'.include "{ROOT}/spice/delay_line.spice"', f".param supply={vdd}",
             "vsupply supply 0 {supply}\nrline supply vddl 0.2\nrdriver supply vddd 0.2",
             f"iref supply iref {calibration.IREF_UA}u\nriref supply iref 1meg",
             "xbias iref vbn vcas vstp vstn vddl 0 0 bias"]
    for bit in range(5):
        level = vdd if code >> bit & 1 else 0
        lines.append(f"vtrim{bit} trim_src{bit} 0 {level:g}\nrtrim{bit} trim_src{bit} trim_in{bit} 1k\n"
                     f"xtrim{bit} t{bit} trim_in{bit} vddd 0 sg13g2_buf_2")
    # Launch a few times first, with PULSE_EN low: from rest, the plates of the bank's open switches sit at the
    # supply, and the first launch runs about 7% slower than every later one
    last = UNIT_LAUNCHES * UNIT_PERIOD_NS - UNIT_PERIOD_NS + 5
    lines.append(f"vpen pen_src 0 pwl(0 0 {last - 10}n 0 {last - 9.9}n {{supply}})\nrpen pen_src pen_in 1k\n"
                 "xpen pulse_en pen_in vddd 0 sg13g2_buf_2")
    lines.append(f"vlaunch launch_src 0 pulse(0 {{supply}} 5n 50p 50p 4.95n {UNIT_PERIOD_NS}n)\n"
                 "rlaunch launch_src launch 50")
    lines.append("xline launch pulse_en t0 t1 t2 t3 t4 vstp vstn p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 tap10 vddl 0 vddd 0 "
                 "delay_line")
    lines.append("xarray p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 vbn vcas outp1 outn1 outp2 outn2 outp3 outn3 0 pa_array")
    lines.extend(f"cwire{k} p{k} 0 50f" for k in range(1, 11))
    lines.append("xtap_load tap_load tap10 vddl 0 sg13g2_buf_1")
    for drain in DRAINS:
        lines.append(f"rdrain_{drain} supply drain_{drain} 20\nvprobe_{drain} drain_{drain} {drain} 0")
    taps = " ".join(f"v(xline.q{k})" for k in range(11))
    probes = " ".join(f"i(vprobe_{drain})" for drain in DRAINS)
    lines.append(f".save {taps} {probes}")
    lines.append(f".tran 1p {last + 4}n {last - 1}n 100p")
    lines.append(".control\nrun\nset wr_singlescale\nset wr_vecnames\nset numdgt=15")
    lines.extend(f"let tap{k} = v(xline.q{k})" for k in range(11))
    lines.extend(f"let {drain} = i(vprobe_{drain})" for drain in DRAINS)
    names = " ".join([f"tap{k}" for k in range(11)] + list(DRAINS))
    lines.append(f"wrdata unit.txt {names}\n.endc\n.end")
    return "\n".join(lines) + "\n"


def emission_deck(header, netlist, vdd, code):
    """The generator in its package at one code, PULSE_EN raised before the last launch, for the taps' timing."""
    last = UNIT_LAUNCHES * UNIT_PERIOD_NS - UNIT_PERIOD_NS + 5
    lines = [f"* line timing while emitting, code {code}, {vdd} V", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{kit_cells()}"', f'.include "{ROOT}/spice/delay_line.spice"',
             f'.include "{ROOT}/spice/uwb_pulser.spice"', f'.include "{ROOT}/spice/package.spice"',
             f".param supply={vdd}", f".option reltol={calibration.SWEEP_RELTOL}",
             "vsupply supply_src 0 {supply}\nrsupply supply_src vdd_pcb 0.1\ncboard vdd_pcb board_esr 100n\n"
             "rboard board_esr 0 0.02",
             f"iref vdd_pcb iref_b {calibration.IREF_UA}u\nriref iref_b 0 1meg",
             f"vclock clock_src 0 pulse(0 {{supply}} 5n 50p 50p 4.95n {UNIT_PERIOD_NS}n)\nrclock clock_src launch_b 50",
             f"vreference reference_src 0 pulse(0 {{supply}} {5 + TARGET_S * 1e9:g}n 50p 50p 4.95n {UNIT_PERIOD_NS}n)\n"
             "rreference reference_src ref_b 50",
             "rreset rstn_b 0 1k",
             "xpackage outp outn vddl vssl vddd vssd vssp launch ref iref rstn ant vdd_pcb 0 launch_b ref_b iref_b "
             "rstn_b package\nrantenna ant 0 50",
             "xdut launch ref iref t0 t1 t2 t3 t4 pulse_en cal_en early outp outn vddl vssl vddd vssd vssp uwb_pulser"]
    for bit in range(5):
        level = vdd if code >> bit & 1 else 0
        lines.append(f"vtrim{bit} trim_src{bit} vssd {level:g}\nrtrim{bit} trim_src{bit} trim_in{bit} 1k\n"
                     f"xtrim{bit} t{bit} trim_in{bit} vddd vssd sg13g2_buf_2")
    lines.append(f"vpen pen_src vssd pwl(0 0 {last - 10}n 0 {last - 9.9}n {{supply}})\nrpen pen_src pen_in 1k\n"
                 "xpen pulse_en pen_in vddd vssd sg13g2_buf_2")
    lines.append("vcen cen_src vssd 0\nrcen cen_src cen_in 1k\nxcen cal_en cen_in vddd vssd sg13g2_buf_2")
    lines.append(".save " + " ".join(f"v(xdut.xline.q{k})" for k in range(11)))
    lines.append(f".tran 1p {last + 4}n {last - 1}n 100p")
    lines.append(".control\nset xtrtol=7\nrun\nset wr_singlescale\nset wr_vecnames\nset numdgt=15")
    lines.extend(f"let tap{k} = v(xdut.xline.q{k})" for k in range(11))
    lines.append("wrdata emission.txt " + " ".join(f"tap{k}" for k in range(11)) + "\n.endc\n.end")
    return "\n".join(lines) + "\n"


def drain_deck(header, netlist, vdd):
    """The PA array's capacitance on each joined drain at the centre frequency, every switch off."""
    lines = [f"* drain capacitance at {vdd} V", f'.include "{header}"', f'.include "{netlist}"', f".param supply={vdd}",
             "vsupply supply 0 {supply}",
             f"iref supply iref {calibration.IREF_UA}u\nriref supply iref 1meg",
             "xbias iref vbn vcas vstp vstn supply 0 0 bias",
             "xarray 0 0 0 0 0 0 0 0 0 0 vbn vcas outp outn outp outn outp outn 0 pa_array",
             "vdrain_p supply outp dc 0 ac 1\nvdrain_n supply outn dc 0 ac 1",
             f".ac lin 1 {DRAIN_FREQUENCY_HZ:g} {DRAIN_FREQUENCY_HZ:g}",
             ".control\nrun\nlet cp = -imag(i(vdrain_p))/(2*pi*frequency)\nlet cn = -imag(i(vdrain_n))/(2*pi*frequency)",
             "print cp cn\n.endc\n.end"]
    return "\n".join(lines) + "\n"


def read_drain(log):
    values = [re.search(rf"(?m)^{name} = ([^,\s]+)", log) for name in ("cp", "cn")]
    if not all(values):
        raise WaveformError("the drain run printed no capacitance")
    return tuple(float(value[1]) for value in values)


def detector_trials():
    """(lead of TAP10 over REFD in ps, measured) for each trial, every measured trial after its preset."""
    trials = []
    for lead in DETECTOR_LEADS_PS:
        trials.append((-DETECTOR_PRESET_PS if lead >= 0 else DETECTOR_PRESET_PS, False))
        trials.append((lead, True))
    return trials


def detector_deck(header, netlist, vdd):
    """The phase detector alone, its inputs from 50 ohm drivers through the buffers that drive TAP10 and REFD."""
    period = DETECTOR_TRIAL_NS
    d_points, clk_points = ["0 0"], ["0 0"]
    for number, (lead, _) in enumerate(detector_trials()):
        clock = (number + 1) * period
        data = clock - lead * 1e-3
        for points, start in ((d_points, data), (clk_points, clock)):
            points.append(f"{start:.4f}n 0 {start + 0.05:.4f}n {vdd:g} {start + 1.5:.4f}n {vdd:g} "
                          f"{start + 1.55:.4f}n 0")
    stop = (len(detector_trials()) + 1) * period
    lines = [f"* phase detector trials at {vdd} V", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{kit_cells()}"', f".param supply={vdd}",
             "vsupply supply 0 {supply}\nrline supply vddl 0.5",
             f"vd d_src 0 pwl({' '.join(d_points)})", f"vc c_src 0 pwl({' '.join(clk_points)})",
             "rd d_src d_in 50\nrc c_src c_in 50",
             "xd1 d1 d_in vddl 0 sg13g2_inv_1\nxd2 d d1 vddl 0 sg13g2_inv_4\ncwd d 0 20f",
             "xc1 c1 c_in vddl 0 sg13g2_inv_1\nxc2 clk c1 vddl 0 sg13g2_inv_4\ncwc clk 0 20f",
             "vcal cal_src 0 {supply}\nrcal cal_src cal_in 1k\nxcal cal_en cal_in vddl 0 sg13g2_buf_2\ncwcal cal_en 0 40f",
             "xpd d clk cal_en early vddl 0 phase_detector",
             "cwearly early 0 40f\nxearly early_rx early vddl 0 sg13g2_buf_1",
             f".tran 1p {stop}n 0 20p",
             ".control\nrun\nset wr_singlescale\nset wr_vecnames\nset numdgt=15",
             "let d = v(d)\nlet clk = v(clk)\nlet early = v(early)\nwrdata detector.txt d clk early\n.endc\n.end"]
    return "\n".join(lines) + "\n"


def read_detector(folder, vdd):
    """Offset, resolve delays deciding early and late, and time constant of the detector, from its trials."""
    wave = read_wrdata(folder / "detector.txt", ["d", "clk", "early"])
    time = wave["time"]
    data_edges = crossings(time, wave["d"], vdd / 2)
    clock_edges = crossings(time, wave["clk"], vdd / 2)
    trials = detector_trials()
    if data_edges.size != len(trials) or clock_edges.size != len(trials):
        raise WaveformError(f"the detector run holds {data_edges.size} and {clock_edges.size} edges, "
                            f"not {len(trials)}")
    early_edges = np.sort(np.concatenate((crossings(time, wave["early"], vdd / 2),
                                          crossings(time, wave["early"], vdd / 2, rising=False))))
    leads, decisions, delays = [], [], []
    for number, (_, measured) in enumerate(trials):
        clock = clock_edges[number]
        settled = clock + DETECTOR_TRIAL_NS * 0.9e-9
        decision = float(np.interp(settled, time, wave["early"])) > vdd / 2
        if not measured:
            continue
        leads.append(clock - data_edges[number])
        decisions.append(decision)
        after = early_edges[(early_edges > clock) & (early_edges < settled)]
        delays.append(after[0] - clock if after.size else math.nan)
    leads, decisions, delays = np.array(leads), np.array(decisions), np.array(delays)
    early_leads, late_leads = leads[decisions], leads[~decisions]
    if early_leads.size == 0 or late_leads.size == 0:
        raise WaveformError("the detector read the same decision at every lead")
    if early_leads.min() < late_leads.max():
        print(f"model: the detector reads early at {early_leads.min() * 1e12:.1f} ps and late at "
              f"{late_leads.max() * 1e12:.1f} ps, so its decision is not monotonic in the lead")
    offset = (early_leads.min() + late_leads.max()) / 2
    margin = leads - offset
    window_s = DETECTOR_WINDOW_PS * 1e-12
    far = np.isfinite(delays) & (np.abs(margin) > window_s)
    resolve = {}
    for side, chosen in (("early", decisions), ("late", ~decisions)):
        if (far & chosen).sum() < 3:
            raise WaveformError(f"fewer than three {side} detector trials resolved far from the offset")
        resolve[side] = float(np.median(delays[far & chosen]))

    # Fit the time constant to the slower decisions near the offset
    near = np.isfinite(delays) & (np.abs(margin) < window_s)
    tau = 0.0
    if near.sum() >= 2:
        growth = np.log(window_s / np.abs(margin[near]))
        extra = delays[near] - np.where(decisions[near], resolve["early"], resolve["late"])
        tau = max(0.0, float(np.sum(growth * extra) / np.sum(growth ** 2)))
    return offset, resolve["early"], resolve["late"], tau


def read_unit(folder, vdd):
    """Current of each group's unit, and the start and stop of each segment against its taps."""
    wave = read_wrdata(folder / "unit.txt", [f"tap{k}" for k in range(11)] + list(DRAINS))
    time = wave["time"]
    taps = []
    for k in range(11):
        found = crossings(time, wave[f"tap{k}"], vdd / 2)
        if found.size == 0:
            raise WaveformError(f"tap {k} never rises")
        taps.append(found[0])
    currents = {drain: wave[drain] for drain in DRAINS}
    segments = find_segments(time, currents, taps)
    stage = float(np.mean(np.diff(taps)))

    # Read each group's plateau on its own PA's drain
    unit_ua = {}
    for pa in (1, 2, 3):
        for group in range(1, 7):
            line = 2 * pa - 2 + group
            drain = f"{'outp' if group % 2 else 'outn'}{pa}"
            begin, end = segments.starts[line - 1], segments.stops[line - 1]
            middle = (time >= begin + stage / 4) & (time <= end - stage / 4)
            unit_ua[pa, group] = float(np.median(currents[drain][middle])) / UNITS[group] * 1e6

    # Measure each segment's edges at 20 and 80% of its plateau
    rises, falls = [], []
    for line in range(1, 11):
        drain, _ = READ_ON[line]
        current = currents[drain]
        begin, end = segments.starts[line - 1], segments.stops[line - 1]
        middle = (time >= begin + stage / 4) & (time <= end - stage / 4)
        plateau = float(np.median(current[middle]))
        inside = (time >= begin - stage / 2) & (time <= end + stage / 2)
        part_time, part = time[inside], current[inside]
        rises.append(crossings(part_time, part, 0.8 * plateau)[0] - crossings(part_time, part, 0.2 * plateau)[0])
        falls.append(crossings(part_time, part, 0.2 * plateau, rising=False)[-1]
                     - crossings(part_time, part, 0.8 * plateau, rising=False)[-1])

    # Start each segment's shapes SHAPE_LEAD_PS ahead of its measured half-way points
    on = segments.starts - segments.taps[:-1] - SHAPE_LEAD_PS * 1e-12
    off = segments.stops - segments.taps[1:] - SHAPE_LEAD_PS * 1e-12
    shapes = segment_shapes(time, currents, segments, unit_ua)
    return unit_ua, float(np.mean(rises)), float(np.mean(falls)), on, off, segments, shapes


def segment_shapes(time, currents, segments, unit_ua):
    """Each segment's current over its groups' plateaus, from its pulse line's rise and from its fall.

    The odd segments share the joined OUTP and the even ones OUTN, so each joined drain is cut into turns: a
    segment owns its drain from the rise of its pulse line to the rise of the next line on that drain, and
    the last two keep their tails for SHAPE_TAIL_PS.
    """
    joined = {"outp": sum(currents[f"outp{pa}"] for pa in (1, 2, 3)),
              "outn": sum(currents[f"outn{pa}"] for pa in (1, 2, 3))}
    lead = SHAPE_LEAD_PS * 1e-12
    shapes = {}
    for line in range(1, 11):
        plateau = sum(unit_ua[pa, group] * UNITS[group] * 1e-6 for pa, group in segment_groups(line))
        current = joined["outp" if line % 2 else "outn"]
        on, off = segments.starts[line - 1] - lead, segments.stops[line - 1] - lead
        handover = segments.starts[line + 1] - lead if line <= 8 else off + SHAPE_TAIL_PS * 1e-12
        rise = np.interp(on + np.arange(0, off - on, 1e-12), time, current) / plateau
        fall = np.interp(off + np.arange(0, handover - off, 1e-12), time, current) / plateau
        shapes[line] = rise, fall
    return shapes


def segment_groups(line):
    """The (PA, group) pairs that pulse line k switches: group k - 2m + 2 of PA m."""
    return [(pa, line - 2 * pa + 2) for pa in (1, 2, 3) if 1 <= line - 2 * pa + 2 <= 6]


def runs_at_once():
    """Side-by-side runs for this bench: one when the machine's cores are already busy.

    Under signoff run the other benches keep every core busy, and extra runs only slow the longest benches
    (the pulser at tt and ff_cold ran past 30 minutes in a CI run with three side by side here).
    """
    idle = (os.cpu_count() or 1) - os.getloadavg()[0]
    return RUNS_AT_ONCE if idle >= RUNS_AT_ONCE else 1


class Runs:
    """The bench's ngspice runs, each in its own folder, side by side as runs_at_once allows."""

    def __init__(self, folder):
        self.folder = folder
        self.pool = ThreadPoolExecutor(max_workers=runs_at_once())
        self.runs = {}
        self.processes = []

    def start(self, name, text, deck=None):
        folder, deck = self.folder / name, deck or name
        folder.mkdir(exist_ok=True)
        (folder / f"{deck}.sp").write_text(text)
        self.runs[name] = self.pool.submit(self.run, folder, deck)
        return folder

    def run(self, folder, deck):
        process = subprocess.Popen(["ngspice", "-b", f"{deck}.sp"], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        self.processes.append(process)
        print(f"model: running {folder.name}/{deck}.sp", flush=True)
        return calibration.finish(folder, deck, process)

    def finish(self, name):
        return self.runs[name].result()

    def stop(self):
        """Cancel the waiting runs and end the running ones, after a failure."""
        self.pool.shutdown(wait=False, cancel_futures=True)
        for process in self.processes:
            if process.poll() is None:
                process.kill()


def measured(log, name):
    return calibration.measured(log, name)


def run_model(folder, table, blocks, detector, override=None, mismatch=None, currents=None, target_ns=None):
    """One run of the model in Icarus; returns its printed figures."""
    program = folder / "model.vvp"
    if not program.exists():
        compiled = subprocess.run(["iverilog", "-g2012", "-s", "pulser_bench", "-o", str(program),
                                   *(str(ROOT / name) for name in MODEL_SOURCES)], capture_output=True, text=True)
        if compiled.returncode != 0:
            sys.exit(f"model: iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    offset, early, late, tau = detector
    arguments = ["vvp", "-n", str(program), f"+delay_table={table}", f"+blocks={blocks}",
                 f"+detector_offset_ns={offset * 1e9:.6f}", f"+detector_early_ns={early * 1e9:.6f}",
                 f"+detector_late_ns={late * 1e9:.6f}", f"+detector_tau_ns={tau * 1e9:.6f}",
                 f"+detector_window_ns={DETECTOR_WINDOW_PS * 1e-3:.6f}"]
    if override is not None:
        arguments.append(f"+override_code={override}")
    if mismatch is not None:
        arguments.append(f"+mismatch={mismatch}")
    if currents is not None:
        arguments.append(f"+currents={currents}")
    if target_ns is not None:
        arguments.append(f"+target_ns={target_ns:.6f}")
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or "FATAL" in result.stdout or "error" in result.stderr.lower():
        sys.exit(f"model: the Icarus run failed:\n{result.stdout}{result.stderr}")
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    for name in ("chosen_code", "cycles", "done", "pulses"):
        if name not in figures:
            sys.exit(f"model: the Icarus run printed no {name}:\n{result.stdout}")
    return {name: int(value) for name, value in figures.items()}


def package_deck(header, currents, vdd, drains):
    """The model's drain currents through the package model onto the antenna."""
    # Read the file as written: two segments can step at the same instant, which read_wrdata refuses
    try:
        columns = np.loadtxt(currents, skiprows=1, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{currents}: {error}") from None
    if columns.shape[1] != 3 or columns.shape[0] < 2 or (np.diff(columns[:, 0]) < 0).any():
        raise WaveformError(f"{currents} does not hold rows of time, OUTP and OUTN in order")
    time_ns = columns[:, 0]
    wave = {"outp": columns[:, 1], "outn": columns[:, 2]}
    starts = time_ns[np.flatnonzero(np.diff(time_ns) > 10.0) + 1]
    launches = np.concatenate(([time_ns[0]], starts))
    if launches.size != 2:
        raise WaveformError(f"the model wrote {launches.size} pulse windows, not two")
    shifted = time_ns.copy()
    for number, launch in enumerate(launches):
        later = time_ns >= launch
        shifted[later] = time_ns[later] - launch + PACKAGE_LAUNCHES_NS[number] - MODEL_LEAD_NS

    # Keep the last of the points written at one instant, as a PWL source takes no step
    last = np.append(np.diff(shifted) > 0, True)
    shifted = shifted[last]
    wave = {drain: wave[drain][last] for drain in ("outp", "outn")}
    lines = [f"* model drain currents through the package at {vdd} V", f'.include "{header}"',
             f'.include "{ROOT}/spice/package.spice"', ".param supply={vdd}",
             "vboard vdd_pcb 0 {supply}",
             "xpackage outp outn vddl vssl vddd vssd vssp launch ref iref rstn ant vdd_pcb 0 launch_b ref_b iref_b "
             "rstn_b package",
             "rantenna ant 0 50\nrlaunch launch_b 0 50\nrref ref_b 0 50\nriref iref_b 0 1meg\nrrstn rstn_b 0 1k",
             f"cdrain_p outp vssp {drains[0] * 1e12:.4f}p\ncdrain_n outn vssp {drains[1] * 1e12:.4f}p"]
    for drain in ("outp", "outn"):
        points = "\n".join(f"+ {t:.6f}n {i:.6e}" for t, i in zip(shifted, wave[drain]))
        lines.append(f"i{drain} {drain} vssp pwl(\n{points}\n+ )")
    lines.append(f".tran 1p {PACKAGE_STOP_NS:g}n 0 2p")
    lines.append(".control\nrun\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\nlet ant = v(ant)\n"
                 "wrdata package.txt ant\n.endc\n.end")
    return "\n".join(lines) + "\n"


def model_figures(folder):
    wave = read_wrdata(folder / "package.txt", ["ant"])
    time = wave["time"]
    launches = [launch * 1e-9 for launch in PACKAGE_LAUNCHES_NS]
    windows = [(launches[0] - pulse_post.PULSE_LEAD_S, launches[1]),
               (launches[1] - pulse_post.PULSE_LEAD_S, time[-1])]
    pulses = []
    for number, (begin, end) in enumerate(windows, 1):
        pulses.append(measure_pulse(*window(time, wave["ant"], begin, end)))
        print(f"model: model pulse {number}: {pulse_post.describe(pulses[-1])}")
    worst = worst_figures(pulses, pulse_post.DENSITY_LIMITS, pulse_post.CENTRE_TARGET_GHZ)
    if not worst.has_pulse:
        raise WaveformError("the model's antenna holds no pulse")
    return worst


def transistor_deck(header, netlist, code, logic):
    """The untrimmed bench, held at the model's code, with this bench's includes."""
    generator = (ROOT / "benches/generator.spi").read_text()
    generator = re.sub(r"(?m)^\.include \.\./spice/(pa_array|cal_sar_logic)\.spice\n", "", generator)
    generator = generator.replace(".include ../spice/", f".include {ROOT}/spice/")
    untrimmed = (ROOT / "benches/untrimmed.sp").read_text()
    if ".include generator.spi" not in untrimmed or not re.search(r"\.param override_code=\d+", untrimmed):
        sys.exit("model: the untrimmed deck no longer includes generator.spi or sets override_code")
    untrimmed = re.sub(r"\.param override_code=\d+", f".param override_code={code}", untrimmed)
    body = untrimmed.replace(".include generator.spi", generator, 1)
    title, rest = body.split("\n", 1)
    includes = f'.include "{header}"\n.include "{netlist}"\n.include "{kit_cells()}"\n.include "{logic}"\n'
    return f"* generator held at code {code} by the override pin\n{includes}{rest}"


def main():
    folder, header, netlist, vdd = calibration.environment()
    runs = Runs(folder)
    try:
        if sys.argv[1:] == ["table"]:
            table_report(folder, header, netlist, vdd, runs)
        elif sys.argv[1:]:
            sys.exit(f"model: unknown arguments {sys.argv[1:]}; give none, or table")
        else:
            report(folder, header, netlist, vdd, runs)
    finally:
        runs.stop()


def start_sweep(runs, header, line_cells, vdd):
    for number, codes in enumerate(SWEEP_PARTS, 1):
        runs.start(f"sweep{number}", sweep_deck(header, line_cells, vdd, codes))


def finish_sweep(runs):
    """Ten-stage delay, tap 10 buffer delay and reference path of every code."""
    log = "".join(runs.finish(f"sweep{number}") for number in range(1, len(SWEEP_PARTS) + 1))
    delays = [measured(log, f"delay{code}") for code in range(32)]
    buffers = [measured(log, f"buffer{code}") - delays[code] / 10 for code in range(32)]
    paths = [measured(log, f"refpath{code}") for code in range(32)]
    return delays, buffers, paths


def step_figures(delays):
    """Each code's step of the ten-stage delay, in %, and the largest step against its neighbours' mean."""
    steps = [(after - before) / before * 100 for before, after in zip(delays, delays[1:])]
    uniformity = [abs(step / ((before + after) / 2) - 1) * 100 for before, step, after in zip(steps, steps[1:], steps[2:])]
    return steps, max(uniformity)


def table_report(folder, header, netlist, vdd, runs):
    """The model's delay table alone, from the sweep of the line's blocks."""
    start_sweep(runs, header, netlist, vdd)
    delays, _, _ = finish_sweep(runs)
    steps, uniformity = step_figures(delays)
    best = min(range(32), key=lambda code: abs(delays[code] - TARGET_S))
    print(f"model_table_best_code = {best}")
    print(f"model_table_delay_code0_ns = {delays[0] * 1e9:.5f}")
    print(f"model_table_delay_code31_ns = {delays[-1] * 1e9:.5f}")
    print(f"model_trim_step_min_pct = {min(steps):.4f}")
    print(f"model_step_uniformity_pct = {uniformity:.4f}")


def report(folder, header, netlist, vdd, runs):
    line_cells = line_netlist(netlist, folder)

    # Sweep the codes in parts, and try the detector and the drains, side by side
    detector_folder = runs.start("detector", detector_deck(header, line_cells, vdd))
    runs.start("drain", drain_deck(header, netlist, vdd))
    start_sweep(runs, header, line_cells, vdd)
    drain_p, drain_n = read_drain(runs.finish("drain"))
    print(f"model: drain capacitance {drain_p * 1e12:.3f} pF on OUTP, {drain_n * 1e12:.3f} pF on OUTN")
    runs.finish("detector")
    try:
        offset, early, late, tau = read_detector(detector_folder, vdd)
    except WaveformError as error:
        sys.exit(f"model: {error}")

    delays, buffers, paths = finish_sweep(runs)
    best = min(range(32), key=lambda code: abs(delays[code] - TARGET_S))
    print(f"model: ten-stage delay {delays[0] * 1e9:.4f} ns at code 0, {delays[-1] * 1e9:.4f} ns at code 31, "
          f"best code {best}")

    # The model clocks its detector from the reference path's tap 0, one stage and the buffers ahead of REFD
    detector = (offset, early + paths[best], late + paths[best], tau)
    with (folder / "detector_model.txt").open("w") as out:
        out.write("# Detector offset, resolve delays deciding early and late from the reference tap, time constant and "
                  "window, in ps\n")
        out.write(" ".join(f"{value * 1e12:.3f}" for value in detector) + f" {DETECTOR_WINDOW_PS:g}\n")
    print(f"model: detector offset {offset * 1e12:.2f} ps, resolve {early * 1e12:.1f} ps deciding early and "
          f"{late * 1e12:.1f} ps deciding late from REFD, {paths[best] * 1e12:.1f} ps more from the reference tap, "
          f"tau {tau * 1e12:.2f} ps")

    # Search in Icarus on the swept table
    table = folder / "delay_table.txt"
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")

    def write_table(scale):
        with table.open("w") as out:
            out.write(f"# Stage delay in ps for each code, ten-stage delay over ten, sweep at {corner}\n")
            out.write(f"buffer {np.mean(buffers) * 1e12:.3f}\nemission {scale:.5f}\n")
            for number, delay in enumerate(delays):
                out.write(f"{number} {delay / 10 * 1e12:.4f}\n")

    write_table(1.0)
    blocks = folder / "blocks.txt"
    blocks.write_text("# No blocks read yet\n")
    search = run_model(folder, table, blocks, detector)
    if not search["done"]:
        sys.exit(f"model: the model's search never ended ({search})")
    code = search["chosen_code"]
    print(f"model: the model's search ended on code {code} after {search['cycles']} cycles")

    # Hold the transistors at the model's code, and read the unit currents and the line while emitting meanwhile
    transistors = folder / "transistors"
    transistors.mkdir(exist_ok=True)
    logic = calibration.logic_netlist(transistors)
    runs.start("transistors", transistor_deck(header, netlist, code, logic), deck="pulser")
    unit_folder = runs.start("unit", unit_deck(header, netlist, vdd, code))
    emission_folder = runs.start("emission", emission_deck(header, netlist, vdd, code))
    runs.finish("unit")
    runs.finish("emission")
    try:
        wave = read_wrdata(emission_folder / "emission.txt", [f"tap{k}" for k in range(11)])
        ends = [crossings(wave["time"], wave[f"tap{k}"], vdd / 2) for k in (0, 10)]
        if ends[0].size == 0 or ends[1].size == 0:
            raise WaveformError("a tap of the emission run never rises")
        scale = float(ends[1][0] - ends[0][0]) / delays[code]
        unit_ua, rise, fall, on, off, segments, shapes = read_unit(unit_folder, vdd)
    except WaveformError as error:
        sys.exit(f"model: {error}")
    write_table(scale)
    with blocks.open("w") as out:
        out.write(f"# Unit currents in uA, edges in ps and segment shapes from the unit run at code {code}\n")
        out.write(f"edge {rise / 0.6 * 1e12:.3f} {fall / 0.6 * 1e12:.3f}\n")
        for line, (rise_shape, fall_shape) in shapes.items():
            out.writelines(f"rise_shape {line} {step} {value:.5f}\n" for step, value in enumerate(rise_shape))
            out.writelines(f"fall_shape {line} {step} {value:.5f}\n" for step, value in enumerate(fall_shape))
        out.write(f"drain {drain_p * 1e12:.4f} {drain_n * 1e12:.4f}\n")
        for line in range(1, 11):
            out.write(f"gate {line} {on[line - 1] * 1e12:.3f} {off[line - 1] * 1e12:.3f}\n")
        for (pa, group), current in sorted(unit_ua.items()):
            out.write(f"group {pa} {group} {current:.3f}\n")
    print(f"model: unit current {np.mean(list(unit_ua.values())):.1f} uA mean, edges {rise * 1e12:.1f} ps rising "
          f"and {fall * 1e12:.1f} ps falling (20 to 80%), stages {(scale - 1) * 100:.2f}% slower while emitting")

    # Search again and write two pulses' drain currents, then put them through the package
    emission = run_model(folder, table, blocks, detector, currents=folder / "currents.txt")
    if emission["chosen_code"] != code or emission["pulses"] != 2:
        sys.exit(f"model: the model's second run ended on code {emission['chosen_code']} with "
                 f"{emission['pulses']} pulses")
    try:
        package_text = package_deck(header, folder / "currents.txt", vdd, (drain_p, drain_n))
    except WaveformError as error:
        sys.exit(f"model: {error}")
    package_folder = runs.start("package", package_text)
    runs.finish("package")
    try:
        model = model_figures(package_folder)
    except WaveformError as error:
        sys.exit(f"model: {error}")

    runs.finish("transistors")
    try:
        circuit = pulse_post.measure(transistors, vdd)
    except (WaveformError, pulse_post.RunError) as error:
        sys.exit(f"model: cannot measure the transistor run: {error}")
    if "rejection_dbc" not in circuit:
        sys.exit("model: the transistor run holds no calibrated pulse")

    # Report
    print(f"rejection_delta_db = {abs(model.rejection_dbc - circuit['rejection_dbc']):.4f}")
    print(f"model_rejection_dbc = {model.rejection_dbc:.4f}")
    print(f"transistor_rejection_dbc = {circuit['rejection_dbc']:.4f}")
    print(f"model_peak_density_dbm_mhz = {model.peak_density_dbm_mhz:.4f}")
    print(f"transistor_peak_density_dbm_mhz = {circuit['peak_density_dbm_mhz']:.4f}")
    print(f"model_centre_ghz = {model.centre_ghz:.4f}")
    print(f"transistor_centre_ghz = {circuit['centre_ghz']:.4f}")
    print(f"model_bandwidth_ghz = {model.bandwidth_ghz:.4f}")
    print(f"model_mask_margin_db = {model.mask_margin_db:.4f}")
    print(f"model_code = {code}")
    print(f"model_best_code = {best}")
    print(f"model_code_error = {abs(code - best)}")
    print(f"model_cycles = {search['cycles']}")
    print(f"model_ten_stage_delay_ns = {delays[code] * 1e9:.5f}")
    steps, uniformity = step_figures(delays)
    print(f"model_trim_step_pct = {steps[min(code, 30)]:.4f}")
    print(f"model_trim_step_min_pct = {min(steps):.4f}")
    print(f"model_step_uniformity_pct = {uniformity:.4f}")
    print(f"model_emission_scale = {scale:.5f}")
    print(f"model_unit_current_ua = {np.mean(list(unit_ua.values())):.3f}")
    print(f"model_edge_rise_ps = {rise * 1e12:.3f}")
    print(f"model_edge_fall_ps = {fall * 1e12:.3f}")
    print(f"model_drain_capacitance_pf = {(drain_p + drain_n) / 2 * 1e12:.4f}")
    print(f"detector_offset_ps = {offset * 1e12:.3f}")
    print(f"detector_early_ps = {early * 1e12:.3f}")
    print(f"detector_late_ps = {late * 1e12:.3f}")
    print(f"detector_tau_ps = {tau * 1e12:.3f}")


if __name__ == "__main__":
    main()
