import math

import pytest

from pawl import logic
from pawl.logic import LogicError

CASES = logic.ROOT / "tests" / "cases"


def records(*reachable, false=(None, None)):
    rows = [(2.5e9 + index * 1e8, True, periods) for index, periods in enumerate(reachable)]
    return rows + [(8e9, False, false[0]), (1.5e9, False, false[1])]


def test_one_target_converts_at_3_2_ns_a_period():
    figures = logic.lock_reduction(records(520))
    assert figures["lock_us"] == pytest.approx(1.664, rel=1e-9)
    assert figures["false_locks"] == 0


@pytest.mark.parametrize("order", [(500, 800), (800, 500)])
def test_worst_target_in_either_order(order):
    assert logic.lock_reduction(records(*order))["lock_us"] == pytest.approx(2.56, rel=1e-9)


def test_a_reachable_target_that_never_locked_is_infinite():
    assert math.isinf(logic.lock_reduction(records(500, None))["lock_us"])


@pytest.mark.parametrize("false, count", [((None, None), 0), ((700, None), 1), ((None, 40), 1), ((700, 40), 2)])
def test_false_locks_count_unreachable_targets_that_locked(false, count):
    assert logic.lock_reduction(records(500, false=false))["false_locks"] == count


def test_reduction_needs_both_kinds_of_target():
    with pytest.raises(LogicError):
        logic.lock_reduction([(2.5e9, True, 500)])
    with pytest.raises(LogicError):
        logic.lock_reduction([(8e9, False, None)])


def test_records_file_is_read():
    rows = logic.read_lock_records(CASES / "logic_lock_records.txt", 5)
    assert rows[1] == (3.75e9, True, 612)
    assert rows[3] == (pytest.approx(7.627598e9), False, None)
    assert logic.lock_reduction(rows)["lock_us"] == pytest.approx(612 * 3.2e-3, rel=1e-9)


def test_records_file_with_a_missing_target_fails():
    with pytest.raises(LogicError, match="not 6"):
        logic.read_lock_records(CASES / "logic_lock_records.txt", 6)


def test_missing_records_file_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.read_lock_records(tmp_path / "lock_records.txt", 5)


@pytest.mark.parametrize("line", ["2.5e9 1", "2.5e9 yes 520", "2.5e9 1 five", "2.5e9 1 -3", "nan 1 520",
                                  "2.5e9 1 520 extra"])
def test_garbled_record_fails(tmp_path, line):
    path = tmp_path / "lock_records.txt"
    path.write_text(line + "\n")
    with pytest.raises(LogicError):
        logic.read_lock_records(path, 1)


def test_lock_targets_span_the_reference_range_and_both_sides():
    targets = logic.lock_targets(2.0e9, 7.0e9)
    reachable = [target for target, can_lock in targets if can_lock]
    beyond = [target for target, can_lock in targets if not can_lock]
    assert min(reachable) == pytest.approx(2.5e9) and max(reachable) == pytest.approx(5.0e9)
    assert len(reachable) == 11
    assert sorted(beyond) == [pytest.approx(2.0e9 / 1.05), pytest.approx(7.0e9 * 1.05)]


def test_lock_figures_without_a_model_file_fail(tmp_path):
    with pytest.raises(LogicError, match="no model file"):
        logic.lock_figures(tmp_path / "model.json", tmp_path / "logic")
