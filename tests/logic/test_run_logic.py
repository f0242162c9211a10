# Logic bench log readers

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "bench" / "logic"))

import run_logic  # noqa: E402
from spicebench import BenchError  # noqa: E402


def read(name):
    return (CASES / name).read_text()


def test_cases_and_verdicts():
    cases = run_logic.parse_bench(read("bench_two_sets.log"))
    assert [name for name, _, _ in cases] == ["tt_cold_200mhz", "tt_held_400mhz", "tt_out_of_range_low"]
    assert [passed for _, passed, _ in cases] == [True, False, True]
    assert cases[1][2].startswith("lock 30 cycles")


@pytest.mark.parametrize("name", ["bench_cut_short.log", "bench_garbled_case.log", "bench_wrong_count.log",
                                  "bench_unknown_line.log"])
def test_bad_bench_log_fails(name):
    with pytest.raises(BenchError):
        run_logic.parse_bench(read(name))


def test_empty_bench_log_fails():
    with pytest.raises(BenchError):
        run_logic.parse_bench("")


def test_reset_counts():
    assert run_logic.parse_reset(read("reset_clean.log")) == 0
    assert run_logic.parse_reset(read("reset_two_unknown.log")) == 2


@pytest.mark.parametrize("name", ["reset_verdict_mismatch.log", "reset_no_count.log"])
def test_bad_reset_log_fails(name):
    with pytest.raises(BenchError):
        run_logic.parse_reset(read(name))
