"""Trim search logic in Icarus"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from logic import DESIGN, compile_search, run_search  # noqa: E402

TARGETS = range(32)
OVERRIDES = ["override_before", "override_wait", "override_search", "override_short", "override_last",
             "override_after"]


def check_bench(program, scenario, target):
    failures, _, log = run_search(program, scenario, target)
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
            cache[wait, start_in_reset] = compile_search(folder, wait, start_in_reset)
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
    program = compile_search(tmp_path, design=design)
    missed = [target for target in (5, 20) if run_search(program, "search", target)[0] == 0]
    assert not missed, f"rising-edge sampling passed for targets {missed}"
