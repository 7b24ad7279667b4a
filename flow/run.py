#!/usr/bin/env python3
# OpenROAD flow of cal_sar on ihp-sg13g2

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DRC_SCRIPT = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


def run(step, command, log, env=None):
    print(f"flow: {step}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        sys.exit(f"flow: {step} failed (exit {result.returncode}), log in {log}")
    return log.read_text(errors="replace")


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        sys.exit(f"flow: {name} is missing from the timing report")
    return float(found[0])


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        sys.exit("flow: FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not DRC_SCRIPT.is_file():
        sys.exit(f"flow: the kit's DRC script {DRC_SCRIPT} is missing")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    cores = os.environ.get("FLOW_CORES", "2")

    # Start from an empty work folder
    for folder in ("logs", "objects", "reports", "results", "drc"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results/ihp-sg13g2/cal_sar/base"
    logs = work / "logs/ihp-sg13g2/cal_sar/base"
    reports = work / "reports/ihp-sg13g2/cal_sar/base"

    # Yosys's abc can hang with a long TMPDIR and no terminal, so give it /tmp
    env = dict(os.environ, TMPDIR="/tmp")
    env.pop("SDC_FILE", None)

    # Synthesis to routed GDS
    run("synthesis, floorplan, placement, clock tree, routing and GDS",
        ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW}/config.mk", f"WORK_HOME={work}",
         f"NUM_CORES={cores}"], work / "flow.log", env)

    # Timing at both corners
    env.update(FLOW_RESULTS=str(results), FLOW_SDC=str(FLOW / "cal_sar.sdc"))
    timing = run("timing at the slow and fast corners",
                 ["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")],
                 work / "timing.log", env)
    slacks = {f"{check}_slack_{corner}_ns": figure(timing, f"{check}_slack_{corner}_ns")
              for check in ("setup", "hold") for corner in ("slow", "fast")}
    electrical = {name: int(figure(timing, name))
                  for name in ("slew_violations", "capacitance_violations", "fanout_violations")}

    # Router's markers and antenna nets
    route_report = reports / "5_route_drc.rpt"
    route_metrics = logs / "5_2_route.json"
    if not route_report.is_file() or not route_metrics.is_file():
        sys.exit("flow: the router's report or metrics are missing")
    route_markers = route_report.read_text().count("violation type:")
    antenna_nets = int(json.loads(route_metrics.read_text())["detailedroute__antenna__violating__nets"])

    # Kit DRC, main and extra rules
    # Density is left out, as at block level, because the chip's fill sets it.
    drc_folder = work / "drc"
    run("the kit's DRC on the GDS",
        [os.environ.get("PYTHON_EXE", sys.executable), str(DRC_SCRIPT), f"--path={results / '6_final.gds'}", "--topcell=cal_sar",
         f"--run_dir={drc_folder}", f"--mp={cores}", "--no_density"], work / "drc.log")
    databases = list(drc_folder.glob("*.lyrdb"))
    if not databases:
        sys.exit("flow: the kit's DRC left no marker database")
    drc_markers = sum(database.read_text().count("<item>") for database in databases)

    # Print the figures
    for name, value in slacks.items():
        print(f"{name} = {value:.4f}")
    print(f"route_markers = {route_markers}")
    print(f"antenna_nets = {antenna_nets}")
    for name, value in electrical.items():
        print(f"{name} = {value}")
    print(f"drc_markers = {drc_markers}")
    print(f"worst_slack_ns = {min(slacks.values()):.4f}")
    print(f"violations = {route_markers + antenna_nets + sum(electrical.values()) + drc_markers}")


if __name__ == "__main__":
    main()
