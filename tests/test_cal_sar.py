"""Trim search logic in Icarus"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "cal_sar.sv"
BENCH = ROOT / "tests" / "cal_sar_tb.sv"
TARGETS = range(32)
OVERRIDES = ["override_before", "override_wait", "override_search", "override_short", "override_last",
             "override_after"]
RESULT = re.compile(r"^RESULT (\S+) target (\d+) checks (\d+) failures (\d+)$", re.M)


def compile_bench(folder, wait=0, start_in_reset=False, design=DESIGN):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"cal_sar_tb_wait{wait}_start{int(start_in_reset)}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "cal_sar_tb", f"-Pcal_sar_tb.WAIT_CYCLES={wait}",
               f"-Pcal_sar_tb.START_IN_RESET={int(start_in_reset)}", "-o", str(program), str(design), str(BENCH)]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, f"iverilog failed:\n{done.stdout}{done.stderr}"
    return program


def run_bench(program, scenario, target):
    done = subprocess.run(["vvp", "-n", str(program), f"+scenario={scenario}", f"+target={target}"],
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    results = RESULT.findall(log)
    assert done.returncode == 0, f"vvp exited with {done.returncode}:\n{log}"
    assert "ERROR" not in log, f"vvp reported an error:\n{log}"
    assert len(results) == 1, f"no single RESULT line from the bench:\n{log}"
    name, reported_target, checks, failures = results[0]
    assert (name, int(reported_target)) == (scenario, target), log
    assert int(checks) > 0, f"the bench checked nothing:\n{log}"
    return int(failures), log


def check_bench(program, scenario, target):
    failures, log = run_bench(program, scenario, target)
    summary = [line for line in log.splitlines() if line.startswith(("DONE", "FAIL"))]
    print(f"{scenario} target {target}: " + "; ".join(summary))
    assert failures == 0, log


@pytest.fixture(scope="module")
def programs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cal_sar")
    cache = {}

    def build(wait=0, start_in_reset=False):
        if (wait, start_in_reset) not in cache:
            print(f"compiling the bench with wait {wait or 'default'}")
            cache[wait, start_in_reset] = compile_bench(folder, wait, start_in_reset)
        return cache[wait, start_in_reset]

    return build


@pytest.mark.parametrize("target", TARGETS)
def test_search(programs, target):
    check_bench(programs(), "search", target)


@pytest.mark.parametrize("target", [0, 12, 31])
def test_search_after_second_reset(programs, target):
    check_bench(programs(), "rerun", target)


@pytest.mark.parametrize("scenario", ["search", "override_before"])
def test_reset_held_from_time_zero(programs, scenario):
    check_bench(programs(start_in_reset=True), scenario, 20)


# Waits that end before the time-out, one that ends on it, and ones that run into it
@pytest.mark.parametrize("wait", [1, 8, 27, 29, 31, 32, 40])
@pytest.mark.parametrize("target", [0, 1, 16, 17, 22, 31])
def test_wait_and_timeout(programs, wait, target):
    check_bench(programs(wait), "search", target)


@pytest.mark.parametrize("scenario", OVERRIDES)
@pytest.mark.parametrize("target", TARGETS)
def test_override(programs, scenario, target):
    check_bench(programs(), scenario, target)


# Sampling EARLY on the rising edge takes the previous decision, which the bench must catch
def test_bench_catches_rising_edge_sampling(tmp_path):
    source = DESIGN.read_text()
    mutant = source.replace("always_ff @(negedge clk or negedge search_clear_n)",
                            "always_ff @(posedge clk or negedge search_clear_n)")
    assert mutant != source, "the mutation no longer applies to the design"
    design = tmp_path / "cal_sar_rising.sv"
    design.write_text(mutant)
    program = compile_bench(tmp_path, design=design)
    missed = [target for target in (5, 20) if run_bench(program, "search", target)[0] == 0]
    assert not missed, f"rising-edge sampling passed for targets {missed}"
