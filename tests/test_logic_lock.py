import json
import math

import pytest

from pawl import logic, model
from pawl.logic import LogicError

from test_logic_plant import parameters, speed

CASES = logic.ROOT / "tests" / "cases"


@pytest.fixture
def table_parameters(tmp_path):
    path = tmp_path / "model_tt.json"
    path.write_text(json.dumps(parameters()))
    return model.read_parameters(path)


def records(*reachable, false=(None, None)):
    rows = [(2.5e9 + index * 1e8, 2.0 * index % 8, True, periods) for index, periods in enumerate(reachable)]
    return rows + [(8e9, 0.0, False, false[0]), (1.5e9, 0.0, False, false[1])]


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
        logic.lock_reduction([(2.5e9, 0.0, True, 500)])
    with pytest.raises(LogicError):
        logic.lock_reduction([(8e9, 0.0, False, None)])


def test_records_file_is_read():
    rows = logic.read_lock_records(CASES / "logic_lock_records.txt", 5)
    assert rows[1] == (3.75e9, 2.0, True, 612)
    assert rows[3] == (pytest.approx(7.627598e9), 0.0, False, None)
    assert logic.lock_reduction(rows)["lock_us"] == pytest.approx(612 * 3.2e-3, rel=1e-9)


def test_records_file_with_a_missing_target_fails():
    with pytest.raises(LogicError, match="not 6"):
        logic.read_lock_records(CASES / "logic_lock_records.txt", 6)


def test_missing_records_file_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.read_lock_records(tmp_path / "lock_records.txt", 5)


@pytest.mark.parametrize("line", ["2.5e9 0 1", "2.5e9 0 yes 520", "2.5e9 0 1 five", "2.5e9 0 1 -3", "nan 0 1 520",
                                  "2.5e9 0 1 520 extra", "2.5e9 8 1 520", "2.5e9 1 520"])
def test_garbled_record_fails(tmp_path, line):
    path = tmp_path / "lock_records.txt"
    path.write_text(line + "\n")
    with pytest.raises(LogicError):
        logic.read_lock_records(path, 1)


def test_lock_targets_step_across_every_coarse_boundary_at_four_phases(table_parameters):
    boundaries = model.coarse_boundaries(table_parameters)
    targets = logic.lock_targets(table_parameters)
    reachable = [(target, phase) for target, phase, can_lock in targets if can_lock]
    inside = [boundary for boundary in boundaries if 2.5e9 / 0.99 <= boundary <= 5.0e9 / 1.01]
    assert inside
    for boundary in inside:
        for step in (-0.01, -0.005, 0.0, 0.005, 0.01):
            phases = {phase for target, phase in reachable if target == pytest.approx(boundary * (1 + step))}
            assert phases == {0.0, 2.0, 4.0, 6.0}
    assert all(2.5e9 <= target <= 5.0e9 for target, _ in reachable)
    beyond = sorted(target for target, _, can_lock in targets if not can_lock)
    assert len(beyond) == 2
    assert beyond[0] < min(target for target, _ in reachable) and beyond[1] > max(target for target, _ in reachable)


def test_coarse_boundaries_of_a_known_table(table_parameters):
    """Straight-line bands: each trial at mid-range, and fine 7 at the fast tap times 64/66."""
    boundaries = model.coarse_boundaries(table_parameters)
    trials = [speed(coarse, model.OVERLAP_FINE[coarse]) * (1 - (0.4 - 0.25)) for coarse in (1, 2, 3)]
    ends = [speed(coarse, 7) * (1 - (0.34 - 0.25)) * 64 / 66 for coarse in (0, 1, 2)]
    assert boundaries == pytest.approx(sorted(trials + ends), rel=1e-6)


def test_lock_targets_round_trip_through_their_file(tmp_path, table_parameters):
    targets = logic.lock_targets(table_parameters)
    logic.write_lock_targets(targets, tmp_path / "targets.txt")
    read = logic.read_lock_targets(tmp_path / "targets.txt")
    assert [(phase, can_lock) for _, phase, can_lock in read] == [(phase, can_lock) for _, phase, can_lock in targets]
    assert [target for target, _, _ in read] == pytest.approx([target for target, _, _ in targets], rel=1e-6)


@pytest.mark.parametrize("line", ["2.5e9 0", "2.5e9 9 1", "2.5e9 0 yes", "-1 0 1", "2.5e9 0 1 extra"])
def test_garbled_target_fails(tmp_path, line):
    path = tmp_path / "targets.txt"
    path.write_text(line + "\n")
    with pytest.raises(LogicError):
        logic.read_lock_targets(path)


def test_missing_targets_file_fails(tmp_path):
    with pytest.raises(LogicError, match="no lock targets"):
        logic.read_lock_targets(tmp_path / "targets.txt")


def test_lock_figures_without_a_model_file_fail(tmp_path):
    with pytest.raises(LogicError, match="no model file"):
        logic.lock_figures(tmp_path / "model.json", tmp_path / "logic")


@pytest.mark.parametrize("counted, fine", [(65, 7), (69.4, 7), (76, 5)])
def test_a_retry_that_steps_coarse_down_keeps_fine_7_under_70(table_parameters, counted, fine):
    """Straight-line bands 7% a fine code apart: at 76 counts fine 5 counts 66 and the fine steps keep it."""
    table = model.band_table(table_parameters)
    target = 64 * table[1, 7][1] / counted
    assert model.retry(table, (2, 0), target, False, (0,) * 5) == (1, fine)


def test_a_retry_that_steps_coarse_up_runs_the_fine_steps(table_parameters):
    table = model.band_table(table_parameters)
    target = 64 * table[2, 7][1] / 68
    assert model.retry(table, (1, 7), target, True, (0,) * 5) == (2, model.fine_search(table, 2, target))
