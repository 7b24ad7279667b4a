#!/usr/bin/env python3
# Logic benches of cal_sar in Icarus

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "cal_sar.sv"
SEARCH_BENCH = ROOT / "tests" / "cal_sar_tb.sv"
RESET_BENCH = ROOT / "tests" / "cal_sar_reset_tb.sv"
MODEL = [ROOT / "model" / f"{block}.sv" for block in ("delay_line", "phase_detector", "tap_gates", "pa_array",
                                                      "uwb_pulser")]
RESULT = re.compile(r"^RESULT (\S+) target (\d+) checks (\d+) failures (\d+)$", re.M)
FIGURE = re.compile(r"^(\w+) = (\d+)$", re.M)
RUN_SECONDS = 120
REPORTS_PER_CASE = 2

CODES = range(32)
SIDES = ("above", "below")
OVERRIDES = ("override_before", "override_wait", "override_search", "override_short", "override_last",
             "override_after")
OVERRIDE_CODES = (0, 1, 15, 16, 30, 31)
RERUN_CODES = (0, 9, 22, 31)
TIMEOUT_WAITS = (27, 29, 31, 32, 40)
TIMEOUT_CODES = (0, 15, 16, 31)


class BenchError(Exception):
    pass


def compile_program(folder, name, top, sources, parameters=()):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program)]
    command += [f"-P{top}.{key}={value}" for key, value in parameters]
    done = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed for {name}:\n{done.stdout}{done.stderr}")
    return program


def simulate(program, *plusargs):
    try:
        done = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True,
                              timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{program.name} {' '.join(plusargs)} ran past {RUN_SECONDS} s") from None
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"\b(ERROR|FATAL)\b", log):
        raise BenchError(f"{program.name} {' '.join(plusargs)} failed (exit {done.returncode}):\n{log}")
    return log


def compile_search(folder, wait=0, start_in_reset=False, model=False, design=DESIGN):
    """The search testbench, with EARLY from the real-number model or from a plain comparison."""
    name = f"cal_sar_tb_wait{wait}_start{int(start_in_reset)}_model{int(model)}"
    sources = [design] + (MODEL if model else []) + [SEARCH_BENCH]
    parameters = [("WAIT_CYCLES", wait), ("START_IN_RESET", int(start_in_reset)), ("MODEL", int(model))]
    return compile_program(folder, name, "cal_sar_tb", sources, parameters)


def run_search(program, scenario, target, side=None):
    """Failures and the log of one scenario; a run that checks nothing or ends without its result raises."""
    plusargs = [f"+scenario={scenario}", f"+target={target}"] + ([f"+side={side}"] if side else [])
    log = simulate(program, *plusargs)
    results = RESULT.findall(log)
    if len(results) != 1:
        raise BenchError(f"no single RESULT line from {' '.join(plusargs)}:\n{log}")
    name, reported_target, checks, failures = results[0]
    if (name, int(reported_target)) != (scenario, target):
        raise BenchError(f"the result names {name} target {reported_target}, not {scenario} target {target}")
    if int(checks) == 0:
        raise BenchError(f"{' '.join(plusargs)} checked nothing:\n{log}")
    return int(failures), int(checks), log


def search_cases():
    """(wait, start in reset, scenario, code, side) for every case of the logic bench."""
    cases = [(0, False, "search", code, side) for code in CODES for side in SIDES]
    cases += [(0, False, "rerun", code, side) for code in RERUN_CODES for side in SIDES]
    cases += [(0, True, scenario, 15, "above") for scenario in ("search", "override_before")]
    cases += [(wait, False, "search", code, "above") for wait in TIMEOUT_WAITS for code in TIMEOUT_CODES]
    cases += [(0, False, scenario, code, side) for scenario in OVERRIDES for code in OVERRIDE_CODES
              for side in SIDES]
    return cases


def logic_bench(folder):
    programs = {}
    failures = 0
    checks = 0
    cases = search_cases()
    print(f"logic: {len(cases)} cases around the real-number model", flush=True)
    for index, (wait, start_in_reset, scenario, code, side) in enumerate(cases, 1):
        if (wait, start_in_reset) not in programs:
            print(f"logic: compiling with wait {wait or 'default'}{', reset from time zero' if start_in_reset else ''}",
                  flush=True)
            programs[wait, start_in_reset] = compile_search(folder, wait, start_in_reset, model=True)
        failed, checked, log = run_search(programs[wait, start_in_reset], scenario, code, side)
        failures += failed
        checks += checked
        reports = [line for line in log.splitlines() if line.startswith("FAIL")]
        for line in reports[:REPORTS_PER_CASE]:
            print(f"logic: wait {wait} {side}: {line}")
        if len(reports) > REPORTS_PER_CASE:
            print(f"logic: wait {wait} {side}: {len(reports) - REPORTS_PER_CASE} more failures in this case")
        if index % 20 == 0 or index == len(cases):
            print(f"logic: {index} of {len(cases)} cases run, {failures} failures", flush=True)
    print(f"cases = {len(cases)}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")


def reset_test(folder):
    program = compile_program(folder, "cal_sar_reset_tb", "cal_sar_reset_tb", [DESIGN, RESET_BENCH])
    log = simulate(program)
    figures = dict(FIGURE.findall(log))
    for line in log.splitlines():
        if not FIGURE.match(line):
            print(f"logic_reset: {line}")
    cases = re.search(r"^reset test: (\d+) cases", log, re.M)
    if not cases or "unknown_outputs" not in figures or figures.get("cases_checked") != cases[1]:
        raise BenchError(f"the reset test did not check every case:\n{log}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")


def main():
    benches = {"search": logic_bench, "reset": reset_test}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: {sys.argv[0]} {'|'.join(benches)}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic") / sys.argv[1]
    try:
        benches[sys.argv[1]](folder)
    except BenchError as error:
        sys.exit(f"logic: {error}")


if __name__ == "__main__":
    main()
