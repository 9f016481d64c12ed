import os
import signal
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic
from logic import BenchError

SCRIPT = os.path.join(ROOT, "benches", "logic.py")
CASES = os.path.join(ROOT, "tests", "cases")


def failures(name):
    with open(os.path.join(CASES, name)) as text:
        return logic.count_failures(text.read())


def test_failure_count():
    assert failures("logic_failures.log") == 3


def test_clean_run():
    assert failures("logic_clean.log") == 0


def test_unknown_output_counts():
    assert failures("logic_unknown.log") == 1


def test_unknown_output_with_zero_summary_fails():
    with pytest.raises(BenchError):
        failures("logic_unknown_uncounted.log")


@pytest.mark.parametrize("name", ["logic_no_summary.log", "logic_garbled.log",
                                  "logic_summary_garbled.log"])
def test_unreadable_log_fails(name):
    with pytest.raises(BenchError):
        failures(name)


def test_empty_log_fails():
    with pytest.raises(BenchError):
        logic.count_failures("")


def test_crash_fails(tmp_path):
    crash = f"import os, signal; print('failures = 0', flush=True); os.kill(os.getpid(), {signal.SIGSEGV})"
    with pytest.raises(BenchError):
        logic.run([sys.executable, "-c", crash], str(tmp_path / "crash.log"))


def test_missing_tools_fail(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": str(tmp_path), "HOME": str(tmp_path)})
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "missing tools" in result.stderr
