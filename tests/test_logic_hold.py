"""The logic bench's check that the ring's band moves only behind the closed output gate."""

import sys
from types import SimpleNamespace

import pytest

from pawl import logic

sys.path.insert(0, str(logic.BENCH))
import harness  # noqa: E402


def bench_with(band_history, gate_history):
    bench = harness.Bench.__new__(harness.Bench)
    bench.plant = SimpleNamespace(band_history=band_history, gate_history=gate_history)
    bench.misses, bench.repeats = [], {}
    bench.dut = SimpleNamespace(_log=SimpleNamespace(warning=lambda *args: None))
    bench.now = lambda: 0
    return bench


GATE = [(0, 0), (1000, 1), (4000, 0), (9000, 1)]


def test_a_band_change_behind_the_closed_gate_passes():
    bench = bench_with([(0, (2, 4)), (500, (0, 7)), (4000, (2, 0))], GATE)
    bench.check_band_seen()
    assert bench.misses == []


def test_a_band_change_with_the_gate_open_is_a_miss():
    bench = bench_with([(0, (2, 4)), (3999, (2, 0))], GATE)
    bench.check_band_seen()
    assert len(bench.misses) == 1 and "band (2, 0) at 4.0 ns with the output gate open" in bench.misses[0]


def test_every_change_is_judged():
    bench = bench_with([(0, (2, 4)), (2000, (1, 3)), (5000, (2, 0)), (9500, (3, 1))], GATE)
    bench.check_band_seen()
    assert len(bench.misses) == 2
    assert "(1, 3)" in bench.misses[0] and "(3, 1)" in bench.misses[1]


def test_a_band_history_without_a_gate_record_fails():
    bench = bench_with([(0, (2, 4)), (2000, (1, 3))], [])
    with pytest.raises(IndexError):
        bench.check_band_seen()
