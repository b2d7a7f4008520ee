"""The logic bench on copies of the RTL with deliberate test bugs: each must fail the cases named."""

import pytest

from pawl import logic
from pawl.logic import LogicError

CASES = logic.ROOT / "tests" / "cases"
SLIPS = {
    "rtl_window_guard_removed.patch": "stale_in_window",
    "rtl_lock_at_63.patch": "div8_phase/phase=half_cycle_0$",
    "rtl_retries_not_counted.patch": "static_error_beyond_window",
}


@pytest.mark.parametrize("patch, cases", SLIPS.items())
def test_slip_fails_its_cases(tmp_path, patch, cases):
    (count, failed), = logic.slip(CASES / patch, tmp_path, corners=("tt",), test_filter=cases).values()
    assert count > 0 and len(failed) == count


def test_the_design_passes_the_same_cases(tmp_path):
    build_dir = logic.build(tmp_path)
    count, failed = logic.run_corner(build_dir, tmp_path, "tt", "|".join(SLIPS.values()))
    assert count == 4 and failed == []


def test_a_patch_that_does_not_say_it_is_a_test_bug_is_refused(tmp_path):
    patch = tmp_path / "quiet.patch"
    patch.write_text((CASES / "rtl_lock_at_63.patch").read_text().split("\n\n", 1)[1])
    with pytest.raises(LogicError, match="deliberate test bug"):
        logic.patched_rtl(patch, tmp_path / "copy")


def test_a_patch_that_does_not_apply_fails(tmp_path):
    patch = tmp_path / "stale.patch"
    patch.write_text((CASES / "rtl_lock_at_63.patch").read_text().replace("3'b111}", "3'b101}"))
    with pytest.raises(LogicError, match="does not apply"):
        logic.patched_rtl(patch, tmp_path / "copy")
