"""Report parsing of the logic bench."""
import re
from pathlib import Path

import pytest

from bench_module import load_bench
from datring.tables import controller_parameter

logic = load_bench("logic")
CASES = Path(__file__).parent / "cases" / "logic"
ROOT = Path(__file__).resolve().parents[1]


def report(name):
    return (CASES / name).read_text()


def test_all_pass_gives_counts_and_figures():
    figures, misses = logic.parse_report(report("all_pass.txt"))
    assert figures == {"failures": 0, "cases": 2, "lock_time_n12_us": pytest.approx(1.716)}
    assert misses == []


def test_one_failure_is_counted_and_named():
    figures, misses = logic.parse_report(report("one_failure.txt"))
    assert (figures["failures"], figures["cases"]) == (1, 2)
    assert misses == ["lock_n16"]


@pytest.mark.parametrize("name", ["count_hides_failure.txt", "no_count.txt", "garbled.txt"])
def test_bad_report_fails(name):
    with pytest.raises(ValueError):
        logic.parse_report(report(name))


def test_empty_report_fails():
    with pytest.raises(ValueError):
        logic.parse_report("")


def test_bench_start_wait_is_the_controller_s():
    text = (ROOT / "benches" / "logic" / "cases.cpp").read_text()
    found = re.findall(r"constexpr int kStartCycles = (\d+);", text)
    assert found == [str(controller_parameter("START_CYCLES"))]
