import shutil
import subprocess
from pathlib import Path

import pytest

from pawl import logic_reset
from pawl.logic_reset import LogicResetError

CASES = Path(__file__).parent.parent / "cases"


def patched_copy(root, patch):
    """rtl/ and the reset testbench copied under root with a test-bug patch applied."""
    shutil.copytree(logic_reset.RTL, root / "rtl")
    (root / "tests" / "rtl").mkdir(parents=True)
    shutil.copy(logic_reset.TESTBENCH, root / "tests" / "rtl")
    if patch is not None:
        done = subprocess.run(["patch", "-p1", "-d", str(root), "-i", str(CASES / patch)],
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return root / "rtl", root / "tests" / "rtl" / "reset_tb.sv"


SUMMARY = "resets = 14\nunreached_states = 0\nsamples = 1000\nunknown_outputs = 3\n"


# The design

def test_design_has_no_unknown_outputs(tmp_path):
    result = logic_reset.run(tmp_path)
    assert result.unknown_outputs == 0
    assert result.resets >= 14
    assert result.samples > 50000


def test_entry_point_returns_the_count():
    assert logic_reset.unknown_outputs() == 0


# Planted faults on copies

def test_floating_output_is_unknown_at_every_sample(tmp_path):
    rtl, testbench = patched_copy(tmp_path / "copy", "rtl_lock_floating.patch")
    result = logic_reset.run(tmp_path / "run", rtl, testbench)
    assert result.unknown_outputs == result.samples


def test_flop_without_reset_is_caught(tmp_path):
    rtl, testbench = patched_copy(tmp_path / "copy", "rtl_oe_without_reset.patch")
    result = logic_reset.run(tmp_path / "run", rtl, testbench)
    assert 0 < result.unknown_outputs < result.samples


def test_run_that_stops_early_fails(tmp_path):
    rtl, testbench = patched_copy(tmp_path / "copy", "tb_early_finish.patch")
    with pytest.raises(LogicResetError, match="without"):
        logic_reset.run(tmp_path / "run", rtl, testbench)


def test_source_that_does_not_build_fails(tmp_path):
    rtl, testbench = patched_copy(tmp_path / "copy", None)
    (rtl / "pawl_sync.sv").write_text("module pawl_sync (\n")
    with pytest.raises(LogicResetError, match="iverilog failed"):
        logic_reset.run(tmp_path / "run", rtl, testbench)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicResetError, match="iverilog"):
        logic_reset.run(tmp_path / "run")


def test_empty_source_folder_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    with pytest.raises(LogicResetError, match="no SystemVerilog"):
        logic_reset.run(tmp_path / "run", tmp_path / "rtl")


# Summary parsing

def test_summary_of_known_text():
    result = logic_reset.parse_summary("noise\nunreached_state = none\n" + SUMMARY + "$finish called\n")
    assert (result.resets, result.samples, result.unknown_outputs) == (14, 1000, 3)


@pytest.mark.parametrize("text, message", [
    ("", "without"),
    (SUMMARY.replace("unknown_outputs = 3\n", ""), "without unknown_outputs"),
    (SUMMARY.replace("unknown_outputs = 3", "unknown_outputs = 3x"), "not a count"),
    (SUMMARY + "unknown_outputs = 0\n", "twice"),
    (SUMMARY.replace("unreached_states = 0", "unreached_states = 2"), "did not reach 2"),
    (SUMMARY.replace("samples = 1000", "samples = 0"), "took 0 samples"),
    (SUMMARY.replace("unknown_outputs = 3", "unknown_outputs = 11001"), "does not fit"),
])
def test_garbled_summary_fails(text, message):
    with pytest.raises(LogicResetError, match=message):
        logic_reset.parse_summary(text)
