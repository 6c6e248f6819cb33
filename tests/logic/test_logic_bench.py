import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import logic
from logic import BenchError

PASSING = """case cold_start_tt_n16: pass (band 1 code 2, counts 142 and 111, lock 15.95 us)
case lead_lag: pass (lead 3.0 ns cleared in 65 ns, lag 3.0 ns cleared in 85 ns)
failures = 0
"""

MISSING = """case cold_start_tt_n16: pass (band 1 code 2, counts 142 and 111, lock 15.95 us)
case divided_skew: miss (lock lost at 17.41 us; trim count off by 2; lock lost)
failures = 2
"""


def test_bench_results_reads_cases_and_failures():
    cases, failures = logic.bench_results(PASSING)
    assert cases == {"cold_start_tt_n16": "pass", "lead_lag": "pass"}
    assert failures == 0


def test_bench_results_counts_checks_not_cases():
    cases, failures = logic.bench_results(MISSING)
    assert cases["divided_skew"] == "miss"
    assert failures == 2


def test_miss_without_failures_fails():
    with pytest.raises(BenchError):
        logic.bench_results(MISSING.replace("failures = 2", "failures = 0"))


def test_failures_without_miss_fails():
    with pytest.raises(BenchError):
        logic.bench_results(PASSING.replace("failures = 0", "failures = 1"))


def test_garbled_or_truncated_output_fails():
    with pytest.raises(BenchError):
        logic.bench_results(PASSING.replace("case lead_lag: pass", "case lead_lag: maybe"))
    with pytest.raises(BenchError):
        logic.bench_results(PASSING.replace("failures = 0\n", ""))
    with pytest.raises(BenchError):
        logic.bench_results("failures = 0\n")


def test_repeated_case_fails():
    with pytest.raises(BenchError):
        logic.bench_results(PASSING.replace("lead_lag", "cold_start_tt_n16"))


def test_missing_table_fails(tmp_path):
    (tmp_path / "loop_parameters_tt.txt").write_text("end\n")
    with pytest.raises(BenchError, match="loop_parameters_slow"):
        logic.logic_bench(tmp_path, tables=tmp_path)
