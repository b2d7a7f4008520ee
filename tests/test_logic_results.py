import pytest

from pawl import logic
from pawl.logic import LogicError

CASES = logic.ROOT / "tests" / "cases"


def test_failed_errored_and_skipped_cases_count():
    cases, failed = logic.read_results(CASES / "logic_results.xml")
    assert cases == 4
    assert failed == ["unreachable/side=above", "stale_in_window", "write_pump"]


def test_missing_results_fail(tmp_path):
    with pytest.raises(LogicError, match="no results file"):
        logic.read_results(tmp_path / "results.xml")


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text((CASES / "logic_results.xml").read_text()[:300])
    with pytest.raises(LogicError, match="cannot parse"):
        logic.read_results(path)


def test_results_without_cases_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites name="results"><testsuite name="all"/></testsuites>\n')
    with pytest.raises(LogicError, match="no test case"):
        logic.read_results(path)


def test_missing_rtl_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RTL", tmp_path)
    with pytest.raises(LogicError, match="pawl_ctrl.sv"):
        logic.sources()


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(LogicError, match="no model file"):
        logic.simulate(tmp_path, tmp_path / "run", "bench_pawl_ctrl", tmp_path / "model_tt.json")
