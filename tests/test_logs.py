"""Tests of the ngspice log reader (benches/post/logs.py)."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import logs  # noqa: E402


def test_clean_log_has_no_failure():
    assert logs.first_failure("Circuit: stage\nvn_input_uv = 212.5\n") is None


def test_failure_returns_its_whole_line():
    log = "Circuit: stage\n  doAnalyses: TRAN:  Timestep too small\nrun simulation(s) aborted\n"
    assert logs.first_failure(log) == "run simulation(s) aborted"
    assert logs.first_failure(log, (r"timestep too small",)) == "run simulation(s) aborted"


def test_extra_pattern_is_searched_too():
    log = "Using KLU as Direct Linear Solver\n"
    assert logs.first_failure(log) is None
    assert logs.first_failure(log, (r"using klu",)) == "Using KLU as Direct Linear Solver"


def test_error_only_at_the_start_of_a_line():
    assert logs.first_failure("vn_error_estimate = 3\n") is None
    assert logs.first_failure("Error: no such vector v(outp)\n") == "Error: no such vector v(outp)"
