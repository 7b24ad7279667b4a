#!/usr/bin/env python3
# Transistor yield over mismatch, and the model against it

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import generator_mismatch  # noqa: E402
import model  # noqa: E402
import model_records  # noqa: E402
from uwb_measure import WaveformError, crossings, read_wrdata  # noqa: E402
from uwb_measure.mismatch import (UNITS, NetlistError, agreement, cascodes, error_sigmas, mean_launch,  # noqa: E402
                                  measure_launch, mismatch_text, read_figures, sample_errors)
from uwb_measure.segments import DRAINS  # noqa: E402

CONFIG = "signoff/transistor_yield/transistor_yield.toml"
BENCH = "generator_mismatch"
OUT = "build/signoff/transistor_yield"
RECORD = ROOT / "model/records/transistor_yield.txt"
WORK = ROOT / "build/model_records/transistor_yield"
SAMPLES = 30
LIMIT_DBC = -35.0
AGREEMENT_DB = 2.0
FIGURES = ("rejection_dbc", "peak_density_dbm_mhz", "centre_ghz", "bandwidth_ghz", "chosen_code")
COLUMNS = ["time", "clk", "done"] + [f"tap{k}" for k in range(11)] + list(DRAINS)


@dataclass
class Sample:
    """One run of the bench: its figures, its launches, or why it failed."""
    name: str
    folder: Path
    figures: dict = field(default_factory=dict)
    launch: object = None
    launches: list = field(default_factory=list)
    failure: str = ""
    model_failure: str = ""
    errors: object = None
    sigmas: tuple = ()
    own: tuple = ()
    held: float = float("nan")


def last_words(text):
    """The bench's own last complaint, for a failed run."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    complaints = [line for line in lines if line.startswith(f"{BENCH}:") or "Traceback" in line or "Error" in line]
    return (complaints or lines or ["an empty log"])[-1][:160]


def read_sample(name, folder, vdd):
    """Read a run folder of the bench into a Sample; every fault is kept as its failure."""
    sample = Sample(name, folder)
    log = folder / "command.log"
    if not log.is_file():
        sample.failure = f"no run in {folder}"
        return sample
    text = log.read_text(errors="replace")
    try:
        sample.figures = read_figures(text, str(log))
    except WaveformError as error:
        sample.failure = str(error)
        return sample
    missing = [figure for figure in FIGURES if figure not in sample.figures]
    if missing:
        sample.failure = f"no {', '.join(missing)}: {last_words(text)}"
        return sample

    # Read both emitted launches
    try:
        wave = read_wrdata(folder / "emission.txt", COLUMNS)
        time = wave["time"]
        launches = crossings(time, wave["clk"], vdd / 2)
        if len(launches) != 2:
            raise WaveformError(f"emission.txt holds {len(launches)} launches, not two")
        taps = [wave[f"tap{k}"] for k in range(11)]
        currents = {drain: wave[drain] for drain in DRAINS}
        sample.launches = [measure_launch(time, taps, currents, launch, vdd / 2) for launch in launches]
        sample.launch = mean_launch(sample.launches)
    except WaveformError as error:
        sample.failure = f"transistor figures read, block errors not: {error}"
    return sample


def run_bench(samples, jobs, out):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", "tt", "--samples", str(samples), "-j", str(jobs),
               "--out", out]
    print(f"transistor_yield: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        print("transistor_yield: signoff ended with a failure; every sample is read all the same", flush=True)


def code_ratio(table, code, nominal_code):
    """Stage delay at a code over that at the nominal code, from the model's table."""
    delays = model_records.ten_stage_delays(table)
    return delays[code] / delays[nominal_code]


def model_runs(sample, nominal, parameters, header, vdd, program):
    """The model on a sample's errors: with its own search, and held at the transistors' code."""
    table, blocks, detector = parameters
    code = int(sample.figures["chosen_code"])
    sample.errors = sample_errors(sample.launch, nominal.launch,
                                  code_ratio(table, code, int(nominal.figures["chosen_code"])))
    sample.sigmas = error_sigmas(sample.errors)
    folder = WORK / sample.name
    results = {}
    for kind, override in (("own", None), ("held", code)):
        part = folder / kind
        part.mkdir(parents=True, exist_ok=True)
        shutil.copy(program, part / "model.vvp")
        (part / "mismatch.txt").write_text(mismatch_text(sample.errors))
        search = model.run_model(part, table, blocks, detector, override=override, mismatch=part / "mismatch.txt",
                                 currents=part / "currents.txt")
        if search["pulses"] != 2:
            raise WaveformError(f"the model's {kind} run wrote {search['pulses']} pulses")
        (part / "package.sp").write_text(model.package_deck(header, part / "currents.txt", vdd,
                                                            model_records.drain_capacitance(blocks)))
        result = subprocess.run(["ngspice", "-b", "package.sp"], cwd=part, capture_output=True, text=True)
        (part / "package.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or model.calibration.ERRORS.search(result.stdout + result.stderr):
            raise WaveformError(f"the package run of the model's {kind} run failed; see {part}")
        results[kind] = (search["chosen_code"], model.model_figures(part).rejection_dbc)
    sample.own = results["own"]
    sample.held = results["held"][1]


def spread(name, values, unit, scale):
    values = np.asarray(values) * scale
    return f"{name}_{unit} mean {values.mean():+.3f} least {values.min():+.3f} greatest {values.max():+.3f}"


def channel_check(nominal, vdd, init):
    """The model bench's unit run at the nominal code, read from its drain probes and from the channel currents.

    The probes see each drain's capacitance as well, which delays the edges that they read. init is the folder
    of signoff's .spiceinit, which loads the kit's compiled models.
    """
    if not (init / ".spiceinit").is_file():
        raise WaveformError(f"{init} holds no .spiceinit")
    folder = WORK / "channel_check"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = nominal.folder / "cells.spice"
    devices = cascodes(netlist.read_text())
    deck = model.unit_deck(nominal.folder / "header.spice", netlist, vdd, int(nominal.figures["chosen_code"]))
    sums = generator_mismatch.drain_sums(devices, array="xarray", prefix="channel_")
    sums.append("wrdata channel.txt " + " ".join(f"channel_{drain}" for drain in DRAINS) + "\n.endc")
    deck = deck.rstrip()[:-len(".end")] + "\n".join(sums) + "\n.end\n"
    (folder / "unit.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=folder, capture_output=True, text=True,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(init)})
    (folder / "unit.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or model.calibration.ERRORS.search(result.stdout + result.stderr):
        raise WaveformError(f"the unit run failed; see {folder / 'unit.log'}")

    # Read the last launch both ways
    probes = read_wrdata(folder / "unit.txt", [f"tap{k}" for k in range(11)] + list(DRAINS))
    channels = read_wrdata(folder / "channel.txt", [f"channel_{drain}" for drain in DRAINS])
    if probes["time"].size != channels["time"].size or not np.allclose(probes["time"], channels["time"]):
        raise WaveformError("the unit run wrote its probes and channels on different time points")
    launch = (model.UNIT_LAUNCHES - 1) * model.UNIT_PERIOD_NS * 1e-9 + 5e-9
    taps = [probes[f"tap{k}"] for k in range(11)]
    probe = measure_launch(probes["time"], taps, {drain: probes[drain] for drain in DRAINS}, launch, vdd / 2)
    channel = measure_launch(probes["time"], taps, {drain: channels[f"channel_{drain}"] for drain in DRAINS},
                             launch, vdd / 2)
    keys = sorted(probe.groups)
    return [spread("check_channel_current", [channel.groups[key] / probe.groups[key] - 1 for key in keys], "pct", 100),
            spread("check_channel_start", channel.starts - probe.starts, "ps", 1e12),
            spread("check_channel_stop", channel.stops - probe.stops, "ps", 1e12)]


def blocks_check(nominal, blocks, table):
    """The nominal run against the model bench's unit run: group currents, segment offsets and stage."""
    groups, gates = {}, {}
    for line in blocks.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "group":
            groups[int(words[1]), int(words[2])] = float(words[3]) * 1e-6 * UNITS[int(words[2])]
        elif len(words) == 4 and words[0] == "gate":
            gates[int(words[1])] = (float(words[2]) * 1e-12, float(words[3]) * 1e-12)
    if len(groups) != 18 or len(gates) != 10:
        raise WaveformError(f"{blocks} holds {len(groups)} groups and {len(gates)} gates, not 18 and 10")
    launch = nominal.launch
    floor = error_sigmas(sample_errors(nominal.launches[1], nominal.launches[0]))
    current = np.array([launch.groups[key] / groups[key] - 1 for key in sorted(groups)]) * 100
    lead = model.SHAPE_LEAD_PS * 1e-12
    starts = (launch.starts - launch.taps[:-1]) - np.array([gates[k][0] + lead for k in range(1, 11)])
    stops = (launch.stops - launch.taps[1:]) - np.array([gates[k][1] + lead for k in range(1, 11)])
    emission = next(float(line.split()[1]) for line in table.read_text().splitlines() if line.startswith("emission"))
    stage = model_records.ten_stage_delays(table)[int(nominal.figures["chosen_code"])] / 10 * emission
    return [spread("check_group_current", current, "pct", 1),
            spread("check_start_offset", starts, "ps", 1e12),
            spread("check_stop_offset", stops, "ps", 1e12),
            f"check_stage_pct {(launch.stages.mean() / stage - 1) * 100:+.3f}",
            "check_launch_floor stage_sigma_pct {:.3f} edge_sigma_ps {:.3f} unit_sigma_pct {:.3f}".format(*floor)]


def number(value, digits=3):
    return "failed" if value is None or not np.isfinite(value) else f"{value:.{digits}f}"


def row(sample):
    figures = sample.figures
    transistor = [number(figures.get(name), 3) for name in FIGURES[:4]]
    code = str(int(figures["chosen_code"])) if "chosen_code" in figures else "failed"
    sigmas = [number(value, 3) for value in sample.sigmas] if sample.sigmas else ["failed"] * 3
    if sample.own:
        own_code, own = sample.own
        model_part = [str(own_code), number(own), number(own - figures["rejection_dbc"]), number(sample.held),
                      number(sample.held - figures["rejection_dbc"])]
    else:
        model_part = ["failed"] * 5
    return " ".join([sample.name, code, *transistor, *sigmas, *model_part])


def commit():
    """The commit of the worktree, marked when it holds changes."""
    result = subprocess.run(["git", "describe", "--always", "--dirty=+changes"], cwd=ROOT, capture_output=True,
                            text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def write_record(samples, nominal, check, out, path):
    """The record: every sample in order, a failed one as failed."""
    transistors = {sample.name: sample.figures["rejection_dbc"] for sample in samples
                   if "rejection_dbc" in sample.figures and "chosen_code" in sample.figures}
    values = np.array(list(transistors.values()))
    failed = [sample for sample in samples if sample.failure or sample.model_failure]
    lines = ["# Whole generator over mismatch at tt against the model, written by benches/transistor_yield.py "
             "(make transistor-yield)",
             f"run {out}", f"commit {commit()}", f"samples {len(samples)}", f"limit_dbc {LIMIT_DBC}", f"agreement_db {AGREEMENT_DB}",
             f"transistor_failed {len(samples) - len(transistors)}",
             f"transistor_met {int(np.sum(values <= LIMIT_DBC))} of {len(samples)}"]
    if values.size:
        lines += [f"transistor_median_dbc {np.median(values):.3f}", f"transistor_worst_dbc {values.max():.3f}"]
    for kind, pick in (("own_search", lambda sample: sample.own[1]), ("held", lambda sample: sample.held)):
        differences = {sample.name: pick(sample) - sample.figures["rejection_dbc"] for sample in samples
                       if sample.own}
        if differences:
            within, worst = agreement(differences, AGREEMENT_DB)
            lines.append(f"model_{kind}_within {within} of {len(samples)}, worst sample {worst} "
                         f"{differences[worst]:+.3f} dB")
        else:
            lines.append(f"model_{kind}_within 0 of {len(samples)}, no sample compared")
    lines += check
    lines.append("sample code rejection_dbc peak_density_dbm_mhz centre_ghz bandwidth_ghz stage_sigma_pct "
                 "edge_sigma_ps unit_sigma_pct model_code model_dbc model_delta_db held_dbc held_delta_db")
    lines += [row(sample) for sample in [nominal] + samples]
    lines += [f"failure {sample.name} {sample.failure or sample.model_failure}"
              for sample in [nominal] + failed if sample.failure or sample.model_failure]
    path.write_text("\n".join(lines) + "\n")
    return len(failed)


def main():
    parser = argparse.ArgumentParser(description="Transistor yield over mismatch, and the model against it")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--reuse", action="store_true", help="read the runs of an earlier signoff sim in --out")
    parser.add_argument("--record", type=Path, default=RECORD)
    arguments = parser.parse_args()
    jobs = int(os.environ.get("JOBS", "3"))
    if not arguments.reuse:
        run_bench(arguments.samples, jobs, arguments.out)

    # Read the nominal run and every sample
    spec = ROOT / arguments.out / "spec" / BENCH
    header = spec / "tt/header.spice"
    if not header.is_file():
        sys.exit(f"transistor_yield: {header} is missing, so the nominal run never started")
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", header.read_text())[1])
    nominal = read_sample("nominal", spec / "tt", vdd)
    samples = [read_sample(str(number), spec / f"tt_sample_{number}", vdd)
               for number in range(1, arguments.samples + 1)]
    for sample in [nominal] + samples:
        print(f"transistor_yield: {sample.name}: " + (sample.failure or ", ".join(
            f"{name} {sample.figures[name]:g}" for name in FIGURES)), flush=True)

    # Check the nominal run against the model bench's unit run
    table, blocks, detector = model_records.corner_parameters("tt")
    check = []
    if nominal.launch is not None:
        try:
            check = channel_check(nominal, vdd, ROOT / arguments.out / "spice") + blocks_check(nominal, blocks, table)
        except (WaveformError, NetlistError) as error:
            check = [f"check_failed {error}"]
        print("transistor_yield: " + "; ".join(check), flush=True)

    # Drive the model with each sample's errors
    WORK.mkdir(parents=True, exist_ok=True)
    program = WORK / "model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "pulser_bench", "-o", str(program),
                               *(str(ROOT / name) for name in model.MODEL_SOURCES)], capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.exit(f"transistor_yield: iverilog failed:\n{compiled.stderr}")

    def drive(sample):
        if sample.launch is None or nominal.launch is None:
            if not sample.failure:
                sample.model_failure = "the nominal run holds no block errors"
            return
        try:
            model_runs(sample, nominal, (table, blocks, detector), header, vdd, program)
        except (WaveformError, SystemExit) as error:
            sample.model_failure = f"model: {error}"

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(drive, [nominal] + samples))
    for sample in [nominal] + samples:
        print(f"transistor_yield: {sample.name}: {row(sample)}", flush=True)
    failed = write_record(samples, nominal, check, arguments.out, arguments.record)
    print(f"transistor_yield: wrote {arguments.record}, {failed} of {len(samples)} samples failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
