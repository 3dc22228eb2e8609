import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# KNOWN ANSWERS

def test_clean_run_has_no_failure():
    assert logic.figures(read("logic_pass.log")) == (0, 0)


def test_failures_and_unknown_outputs_are_counted_apart():
    assert logic.figures(read("logic_faults.log")) == (3, 1)


# MISSING OR GARBLED LOGS

def test_log_cut_before_the_summary_fails():
    with pytest.raises(logic.LogError, match="no summary"):
        logic.figures(read("logic_cut.log"))


def test_log_with_two_lines_run_together_fails():
    with pytest.raises(logic.LogError, match="summary gives 14 cases"):
        logic.figures(read("logic_garbled.log"))


def test_summary_that_disagrees_with_the_lines_fails():
    text = read("logic_pass.log").replace("14 cases, 0 failures", "14 cases, 1 failures")
    with pytest.raises(logic.LogError, match="summary gives"):
        logic.figures(text)


def test_failed_case_without_a_failure_line_fails():
    text = read("logic_pass.log").replace("case count_slow: pass", "case count_slow: FAIL")
    with pytest.raises(logic.LogError, match="count_slow reads FAIL"):
        logic.figures(text)


def test_build_that_fails_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "SOURCES", [str(tmp_path / "missing.sv")])
    assert logic.main() == 1
