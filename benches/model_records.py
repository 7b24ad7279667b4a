#!/usr/bin/env python3
# Long records of the model

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from uwb_measure import WaveformError  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CORNER_FOLDER = ROOT / "model/corners"
RECORDS = ROOT / "model/records"
WORK = ROOT / "build/model_records"
CONFIG = "signoff/uwb_pulser.toml"
PARAMETER_FILES = ("delay_table.txt", "blocks.txt", "detector_model.txt")
LIMIT_DBC = -35.0
DRAWS = 200
SEED = 7
MISMATCH_SAMPLES = 30
UNITS = model.UNITS


def jobs():
    return int(os.environ.get("JOBS", "2"))


def corner_parameters(corner):
    folder = CORNER_FOLDER / corner
    missing = [name for name in PARAMETER_FILES if not (folder / name).is_file()]
    if missing:
        sys.exit(f"model_records: {folder} lacks {', '.join(missing)}; run make model-tables")
    values = [line for line in (folder / "detector_model.txt").read_text().splitlines() if not line.startswith("#")]
    offset, early, late, tau, window = (float(word) * 1e-12 for word in values[0].split())
    return folder / "delay_table.txt", folder / "blocks.txt", (offset, early, late, tau)


def drain_capacitance(blocks):
    for line in blocks.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "drain":
            return float(words[1]) * 1e-12, float(words[2]) * 1e-12
    sys.exit(f"model_records: {blocks} holds no drain capacitance")


def ten_stage_delays(table):
    delays = {}
    for line in table.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].isdigit():
            delays[int(words[0])] = float(words[1]) * 10e-12
    return [delays[code] for code in range(32)]


def tables(arguments):
    """Run the model bench at every corner and keep its parameter files and figures."""
    RECORDS.mkdir(parents=True, exist_ok=True)
    runs = {}

    # Each bench runs up to RUNS_AT_ONCE ngspice runs of its own
    with ThreadPoolExecutor(max_workers=max(1, jobs() // model.RUNS_AT_ONCE)) as pool:
        for corner in ([] if arguments.collect else arguments.corners):
            out = f"build/signoff/model_{corner}"
            command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0", "--out", out]
            print(f"model_records: {' '.join(command)}", flush=True)
            runs[corner] = pool.submit(subprocess.run, command, cwd=ROOT, capture_output=True, text=True)
    lines = ["# Model bench at each corner, written by benches/model_records.py tables (make model-tables)",
             "corner figure value"]
    failed = []
    for corner in arguments.corners:
        log = WORK / f"tables.{corner}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        if corner in runs:
            result = runs[corner].result()
            log.write_text(result.stdout + result.stderr)
        run_folder = ROOT / f"build/signoff/model_{corner}/spec/model/{corner}"
        figures = re.findall(r"(?m)^(\w+) = (\S+)$", (run_folder / "command.log").read_text()) \
            if (run_folder / "command.log").is_file() else []
        if not figures or not all((run_folder / name).is_file() for name in PARAMETER_FILES):
            failed.append(corner)
            lines.append(f"{corner} failed see {log.relative_to(ROOT)}")
            print(f"model_records: the model bench failed at {corner}; see {log}")
            continue
        target = CORNER_FOLDER / corner
        target.mkdir(parents=True, exist_ok=True)
        for name in PARAMETER_FILES:
            text = (run_folder / name).read_text()
            header = f"# Written by the model bench (benches/model.py) at {corner}, copied by make model-tables\n"
            (target / name).write_text(header + text)
        lines.extend(f"{corner} {name} {value}" for name, value in figures)
        print(f"model_records: {corner}: " + ", ".join(f"{name} {value}" for name, value in figures[:3]))
    (RECORDS / "corners.txt").write_text("\n".join(lines) + "\n")
    return 1 if failed else 0


def calibration(arguments):
    """The model's search at every trim target, with every corner's delay table."""
    RECORDS.mkdir(parents=True, exist_ok=True)
    rows, misses = [], 0
    for corner in CORNERS:
        table, blocks, detector = corner_parameters(corner)
        delays = ten_stage_delays(table)
        folder = WORK / f"calibration_{corner}"
        folder.mkdir(parents=True, exist_ok=True)

        # Aim at each code's own delay and half-way to the next, and just past both ends of the bank
        targets = []
        for code in range(32):
            targets.append(delays[code])
            if code < 31:
                targets.append((delays[code] + delays[code + 1]) / 2)
        targets = [delays[0] - 10e-12] + targets + [delays[31] + 10e-12]
        print(f"model_records: calibration at {corner}, {len(targets)} targets", flush=True)

        model.run_model(folder, table, blocks, detector)

        def search(target):
            return model.run_model(folder, table, blocks, detector, target_ns=target * 1e9)

        with ThreadPoolExecutor(max_workers=jobs()) as pool:
            results = list(pool.map(search, targets))
        for target, result in zip(targets, results):
            best = min(range(32), key=lambda code: abs(delays[code] - target))
            error = abs(result["chosen_code"] - best)
            passed = result["done"] == 1 and error <= 1 and result["cycles"] <= 32
            misses += not passed
            rows.append((corner, f"{target * 1e9:.5f}", best, result["chosen_code"], error, result["cycles"],
                         "pass" if passed else "MISS"))
        worst = max(row[4] for row in rows if row[0] == corner)
        print(f"model_records: {corner}: worst code error {worst}, "
              f"{sum(row[6] == 'MISS' for row in rows if row[0] == corner)} misses")

    path = RECORDS / "calibration.csv"
    with path.open("w", newline="") as out:
        out.write("# Model's trim search at every target and corner, written by benches/model_records.py calibration "
                  "(make model-calibration)\n")
        writer = csv.writer(out)
        writer.writerow(["corner", "target_ns", "best_code", "chosen_code", "code_error", "cycles", "result"])
        writer.writerows(rows)
    print(f"model_records: {len(rows)} searches, {misses} misses (code error over 1 or over 32 cycles); wrote {path}")
    return 1 if misses else 0


def block_sigmas(out):
    """Stage, edge and unit sigmas from the mismatch samples of the line and ratio benches."""
    spec = ROOT / out / "spec"

    def post_logs(bench):
        logs = sorted(spec.glob(f"{bench}/tt_sample_*/post.log"))
        if len(logs) < MISMATCH_SAMPLES:
            sys.exit(f"model_records: {len(logs)} {bench} samples in {spec}, not {MISMATCH_SAMPLES}")
        return logs, spec / bench / "tt/post.log"

    def figure(path, name):
        match = re.search(rf"(?m)^{name} = (\S+)$", path.read_text())
        if not match:
            sys.exit(f"model_records: {path} has no {name}")
        return float(match[1])

    logs, nominal = post_logs("line_mismatch")
    stage = np.array([figure(path, "stage_sigma_pct") for path in logs])
    edge = np.array([figure(path, "edge_sigma_ps") for path in logs])
    stage_sigma = np.sqrt(max(np.mean(stage ** 2) - figure(nominal, "stage_sigma_pct") ** 2, 0.0)) / 100
    edge_sigma = np.sqrt(max(np.mean(edge ** 2) - figure(nominal, "edge_sigma_ps") ** 2, 0.0)) * 1e-12

    # Each group's current over its units, against the sample's mean, spread over the samples
    logs, _ = post_logs("ratio")
    samples = []
    for path in logs:
        groups = re.findall(r"(?m)^PA(\d) groups \(mA\) (.+?), main", path.read_text())
        if len(groups) != 3:
            sys.exit(f"model_records: {path} lacks the group currents of three PAs")
        per_unit = np.array([[abs(float(word)) / UNITS[group] for group, word in enumerate(line.split(), 1)]
                             for _, line in groups])
        samples.append(per_unit / per_unit.mean())
    samples = np.array(samples)
    units = np.array([UNITS[group] for group in range(1, 7)])
    unit_sigma = float(np.sqrt(np.mean(samples.std(axis=0, ddof=1) ** 2 * units)))
    return stage_sigma, edge_sigma, unit_sigma


def draw(folder, generator, stage_sigma, edge_sigma, unit_sigma):
    lines = []
    lines.extend(f"stage {k} {generator.normal(0, stage_sigma):.6e}" for k in range(11))
    for line in range(1, 11):
        lines.append(f"start {line} {generator.normal(0, edge_sigma) * 1e12:.4f}")
        lines.append(f"stop {line} {generator.normal(0, edge_sigma) * 1e12:.4f}")
    for pa in (1, 2, 3):
        for group in range(1, 7):
            lines.extend(f"unit {pa} {group} {unit} {generator.normal(0, unit_sigma):.6e}"
                         for unit in range(1, UNITS[group] + 1))
    path = folder / "mismatch.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def one_draw(number, mismatch_text, table, blocks, detector, header, vdd):
    folder = WORK / f"yield/draw{number:03d}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "mismatch.txt").write_text(mismatch_text)
    shutil.copy(WORK / "yield/model.vvp", folder / "model.vvp")
    search = model.run_model(folder, table, blocks, detector, mismatch=folder / "mismatch.txt",
                             currents=folder / "currents.txt")
    deck = folder / "package.sp"
    deck.write_text(model.package_deck(header, folder / "currents.txt", vdd, drain_capacitance(blocks)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or model.calibration.ERRORS.search(result.stdout + result.stderr):
        raise RuntimeError(f"draw {number}: the package run failed; see {folder}")
    figures = model.model_figures(folder)
    return search["chosen_code"], figures.rejection_dbc


def yield_record(arguments):
    """Rejection of the model over unit, stage and boundary mismatch, against the specification's limit."""
    RECORDS.mkdir(parents=True, exist_ok=True)
    out = "build/signoff/model_sigmas"
    if not arguments.reuse:
        command = ["signoff", "sim", CONFIG, "line_mismatch", "ratio", "--corner", "tt", "--samples",
                   str(MISMATCH_SAMPLES), "-j", str(jobs()), "--out", out]
        print(f"model_records: {' '.join(command)}", flush=True)
        if subprocess.run(command, cwd=ROOT).returncode != 0:
            print("model_records: the mismatch runs ended with a failed row; their samples are read all the same")
    stage_sigma, edge_sigma, unit_sigma = block_sigmas(out)
    print(f"model_records: stage {stage_sigma * 100:.3f}%, edge {edge_sigma * 1e12:.3f} ps, "
          f"unit {unit_sigma * 100:.3f}% sigma", flush=True)

    table, blocks, detector = corner_parameters("tt")
    header = ROOT / "build/signoff/model_tt/spec/model/tt/header.spice"
    if not header.is_file():
        sys.exit(f"model_records: {header} is missing; run make model-tables")
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", header.read_text())[1])
    folder = WORK / "yield"
    folder.mkdir(parents=True, exist_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "pulser_bench", "-o", str(folder / "model.vvp"),
                               *(str(ROOT / name) for name in model.MODEL_SOURCES)], capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.exit(f"model_records: iverilog failed:\n{compiled.stderr}")

    # Draw every sample first, so that the draws do not depend on the order in which they finish
    generator = np.random.default_rng(SEED)
    texts = [draw(folder, generator, stage_sigma, edge_sigma, unit_sigma).read_text() for _ in range(arguments.draws)]
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        futures = [pool.submit(one_draw, number, text, table, blocks, detector, header, vdd)
                   for number, text in enumerate(texts, 1)]
        results = []
        for number, future in enumerate(futures, 1):
            try:
                results.append(future.result())
            except (RuntimeError, WaveformError, SystemExit) as error:
                results.append((None, None))
                print(f"model_records: draw {number} failed: {error}")
            if number % 20 == 0:
                print(f"model_records: {number} of {arguments.draws} draws", flush=True)

    rejections = np.array([value for _, value in results if value is not None])
    failed = sum(value is None for _, value in results)
    met = int(np.sum(rejections <= LIMIT_DBC))
    path = RECORDS / "yield.txt"
    lines = ["# Model's rejection over mismatch at tt, written by benches/model_records.py yield (make model-yield)",
             f"draws {arguments.draws}", f"seed {SEED}", f"failed_draws {failed}",
             f"stage_sigma_pct {stage_sigma * 100:.4f}", f"edge_sigma_ps {edge_sigma * 1e12:.4f}",
             f"unit_sigma_pct {unit_sigma * 100:.4f}", f"limit_dbc {LIMIT_DBC}",
             f"yield_pct {met / arguments.draws * 100:.2f}",
             f"median_dbc {np.median(rejections):.3f}", f"p99_dbc {np.percentile(rejections, 99):.3f}",
             f"worst_dbc {rejections.max():.3f}", "draw code rejection_dbc"]
    lines.extend(f"{number} {code} {value:.3f}" if value is not None else f"{number} failed failed"
                 for number, (code, value) in enumerate(results, 1))
    path.write_text("\n".join(lines) + "\n")
    print(f"model_records: yield {met} of {arguments.draws} at or below {LIMIT_DBC} dBc, median "
          f"{np.median(rejections):.2f} dBc, worst {rejections.max():.2f} dBc; wrote {path}")
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description="Long records of the model")
    commands = parser.add_subparsers(dest="command", required=True)
    table_parser = commands.add_parser("tables")
    table_parser.add_argument("corners", nargs="*", default=list(CORNERS))
    table_parser.add_argument("--collect", action="store_true", help="keep the files of earlier runs of the bench")
    commands.add_parser("calibration")
    yield_parser = commands.add_parser("yield")
    yield_parser.add_argument("--draws", type=int, default=DRAWS)
    yield_parser.add_argument("--reuse", action="store_true", help="read the mismatch samples of an earlier run")
    arguments = parser.parse_args()
    handler = {"tables": tables, "calibration": calibration, "yield": yield_record}[arguments.command]
    return handler(arguments)


if __name__ == "__main__":
    sys.exit(main())
