import json
import math
import sys
from types import SimpleNamespace

import pytest

from pawl import logic, model

sys.path.insert(0, str(logic.BENCH))
import plant  # noqa: E402

VOLTAGES = [0.25, 0.325, 0.4, 0.475, 0.55]


def speed(coarse, fine):
    return 2e9 * 1.3 ** coarse * 1.07 ** fine


def straight(coarse, fine, vctrl):
    """A band that slows by 10% of its speed for every 0.1 V."""
    return speed(coarse, fine) * (1 - (vctrl - 0.25))


def parameters(**changes):
    table = {"corner": "tt", "generator": "straight-line bands for the logic bench's unit tests", "vdd_v": 0.7,
             "rscale": 1.0, "cscale": 1.0, "vlo_v": 0.28, "vhi_v": 0.52, "preset_middle_v": 0.4,
             "preset_fast_v": 0.34, "icp_trim": 2, "reset_width_s": 20e-12,
             "bands": [{"coarse": coarse, "fine": fine, "vctrl_v": VOLTAGES,
                        "freq_hz": [straight(coarse, fine, vctrl) for vctrl in VOLTAGES]}
                       for coarse in range(4) for fine in range(8)],
             "pump": [{"fref_hz": fref, "vctrl_v": vctrl, "source_a": 1.6e-13 * fref, "sink_a": 1.6e-13 * fref,
                       "zero_error_charge_c": 1e-17}
                      for fref in (312.5e6, 625e6) for vctrl in (0.28, 0.4, 0.52)],
             "filter": {"r_ohm": 5e3, "c_ripple_f": 30e-15, "c_main_f": 350e-15},
             "charge_curves": [{"fref_hz": fref, "vctrl_v": 0.4, "error_s": [-100e-12, 0.0, 100e-12],
                                "charge_c": [-1.6e-13 * fref * 100e-12, 0.0, 1.6e-13 * fref * 100e-12]}
                               for fref in (312.5e6, 625e6)]}
    table.update(changes)
    return table


@pytest.fixture
def table(tmp_path):
    path = tmp_path / "model_tt.json"
    path.write_text(json.dumps(parameters()))
    return plant.read_table(path)


def test_band_frequency_on_the_curve_and_held_beyond_its_points(table):
    assert table.frequency(2, 5, 0.4) == pytest.approx(straight(2, 5, 0.4), rel=1e-9)
    assert table.frequency(2, 5, 0.7) == pytest.approx(straight(2, 5, 0.55), rel=1e-9)
    assert table.frequency(2, 5, 0.0) == pytest.approx(straight(2, 5, 0.25), rel=1e-9)


def test_vctrl_for_inverts_the_band(table):
    assert table.vctrl_for(1, 3, straight(1, 3, 0.43)) == pytest.approx(0.43, abs=1e-6)


def test_reach_is_slowest_then_fastest(table):
    slow, fast = table.reach(0, 0)
    assert slow == pytest.approx(straight(0, 0, 0.52)) and fast == pytest.approx(straight(0, 0, 0.28))
    assert table.lowest() == pytest.approx(straight(0, 0, 0.52))
    assert table.highest() == pytest.approx(straight(3, 7, 0.28))


@pytest.mark.parametrize("gain", [0.1, 0.38])
def test_loop_is_scaled_to_its_period_gain(table, gain):
    loop = table.loop(500e6, 2, 4, period_gain=gain)
    assert model.period_gain(loop) == pytest.approx(gain, rel=1e-9)
    assert loop.ring_freq == pytest.approx(4e9, rel=1e-6)


@pytest.mark.parametrize("error_ps", [2.0, -2.0])
def test_loop_settles_on_the_asked_static_error(table, error_ps):
    loop = table.loop(500e6, 2, 4, static_error_ps=error_ps)
    assert model.static_error(loop) == pytest.approx(error_ps * 1e-12, abs=1e-15)
    tracker = model.Tracker(loop, 0.4)
    error = 30e-12
    for _ in range(400):
        vctrl = tracker.advance(error, True)
        error = 1 / loop.fref - 8 / table.frequency(2, 4, vctrl)
    assert error == pytest.approx(error_ps * 1e-12, abs=0.05e-12)


def test_presets_out_of_order_fail(tmp_path):
    path = tmp_path / "model_tt.json"
    path.write_text(json.dumps(parameters(preset_fast_v=0.45)))
    with pytest.raises(model.ModelError):
        plant.read_table(path)


def test_unknown_corner_fails(tmp_path):
    path = tmp_path / "model_xx.json"
    path.write_text(json.dumps(parameters(corner="xx")))
    with pytest.raises(model.ModelError, match="select time-out"):
        plant.read_table(path)


def test_missing_band_fails(tmp_path):
    table = parameters()
    table["bands"] = table["bands"][:-1]
    path = tmp_path / "model_tt.json"
    path.write_text(json.dumps(table))
    with pytest.raises(model.ModelError):
        plant.read_table(path)


@pytest.mark.parametrize("ratio", [3, 5])
def test_ripple_pole_sits_that_many_times_above_crossover(table, ratio):
    loop = table.loop(500e6, 2, 4, period_gain=0.25, ripple_ratio=ratio)
    series = loop.c_ripple * loop.c_main / (loop.c_ripple + loop.c_main)
    pole = 1 / (2 * math.pi * loop.r_filter * series)
    crossover = 0.25 * 500e6 / (2 * math.pi)
    assert pole / crossover == pytest.approx(ratio, rel=1e-9)
    assert model.phase_margin_deg(table.loop(500e6, 2, 4, period_gain=0.25, ripple_ratio=5)) > model.phase_margin_deg(
        table.loop(500e6, 2, 4, period_gain=0.25, ripple_ratio=3))


def pin(value=0):
    return SimpleNamespace(value=value)


def running_plant(table, icp_trim=2):
    """A plant at 625 MHz in lock with the pump on, no simulator behind its pins."""
    dut = SimpleNamespace(in_window=pin(1), timeout=pin(), div_clk=pin(), vc_lo=pin(), vc_hi=pin())
    ring = plant.Plant(dut, table, 625e6)
    ring.outputs.values.update(cp_en=1, inj_en=1, preset=0, fast=0, coarse=2, fine=4, icp_trim=icp_trim)
    ring.injected = True
    return ring


@pytest.mark.parametrize("icp_trim", [0, 2, 3])
def test_comparison_limit_scales_with_the_period_and_not_the_trim(table, icp_trim):
    ring = running_plant(table, icp_trim)
    assert ring.comparison_limit() == pytest.approx(0.392 * 1600.0)
    ring.reference_period = 3200.0
    assert ring.comparison_limit() == pytest.approx(0.392 * 3200.0)


@pytest.mark.parametrize("opened, pumped", [(900.0, True), (1000.0 - 650.0, False)])
def test_a_window_open_past_the_limit_is_not_pumped(table, opened, pumped):
    ring = running_plant(table)
    ring.hold(1000.0, opened)
    ring.now = 1001.0
    ring.reference_rise(1001.0)
    assert ring.periods[-1].compared
    assert ring.periods[-1].pumped is pumped


def test_a_late_reference_on_a_running_ring_is_timed_from_sel(table):
    ring = running_plant(table)
    period = ring.ring_period()
    ring.phase, ring.phase_time, ring.sel_rise = 7.9, 2000.0, 0.0
    ring.now = 2000.0
    ring.reference_rise(2000.0)
    assert ring.periods[-1].compared and ring.periods[-1].pumped
    assert ring.periods[-1].error == pytest.approx(-0.1 * period)


@pytest.mark.parametrize("edges, level", [([], 0), ([1003.0], 1), ([997.0], 1), ([994.0], 0), ([1006.0], 0)])
def test_eighth_edge_clears_in_window_without_a_reference_near_it(table, edges, level):
    ring = running_plant(table)
    ring.edges = list(edges)
    ring.pending = [(1100.0, "eighth_edge", 1000.0)]
    ring.apply_pending(1099.0)
    assert ring.dut.in_window.value == 1
    ring.apply_pending(1100.0)
    assert ring.dut.in_window.value == level
    assert ring.pending == []


def test_timeout_rises_at_the_comparison_limit_and_falls_as_the_window_closes(table):
    ring = running_plant(table)
    ring.simulated = 1000
    ring.hold(1000.0, 900.0)
    assert ring.timeout_time() == pytest.approx(900.0 + 0.392 * 1600.0)
    ring.raise_timeout()
    assert ring.dut.timeout.value == 1 and ring.timeout_rises == [1000]
    assert ring.timeout_time() is None
    ring.now = 1700.0
    ring.reference_rise(1700.0)
    assert ring.dut.timeout.value == 0
    assert ring.periods[-1].compared and not ring.periods[-1].pumped
    assert ring.last_window_expired


def test_select_time_out_raises_timeout_when_it_comes_first(table):
    ring = running_plant(table)
    ring.reference_period = 20000.0
    ring.hold(1000.0, 900.0)
    assert ring.timeout_time() == pytest.approx(900.0 + ring.timeout - 1.0)


@pytest.mark.parametrize("expired, pumped", [(False, True), (True, False)])
def test_the_window_after_a_timed_out_window_is_not_pumped(table, expired, pumped):
    ring = running_plant(table)
    ring.last_window_expired = expired
    ring.hold(1000.0, 950.0)
    ring.now = 1002.0
    ring.reference_rise(1002.0)
    assert ring.periods[-1].compared and ring.periods[-1].pumped is pumped
    assert not ring.last_window_expired


@pytest.mark.parametrize("stale, level", [(False, 0), (True, 1)])
def test_stale_window_mode_keeps_in_window_at_a_lone_eighth_edge(table, stale, level):
    ring = running_plant(table)
    ring.stale_window = stale
    ring.pending = [(1100.0, "eighth_edge", 1000.0)]
    ring.apply_pending(1100.0)
    assert ring.dut.in_window.value == level


import harness  # noqa: E402


def kinds_of(periods, rises, timeouts):
    """Period kinds of a made-up record: periods as (edge, compared, good)."""
    record = SimpleNamespace(periods=[SimpleNamespace(edge=edge, compared=compared, good=good)
                                      for edge, compared, good in periods],
                             q_rise_edges=rises, timeout_rises=timeouts)
    return SimpleNamespace(plant=record)


def test_period_kinds_follow_the_lock_rule():
    edges = [1000 * index for index in range(1, 8)]
    periods = [(edge, True, True) for edge in edges]
    periods[4] = (5000, False, False)
    rises = [500, 1500, 2500, 3500, 4500, 5500, 5600, 6500]
    bench = kinds_of(periods, rises, timeouts=[3900])
    kinds = [kind for _, kind in harness.Bench.period_kinds(bench)]
    assert kinds == ["good", "good", "good", "bad", "skip", "pass", "good"]


def test_a_rise_at_the_same_ps_as_an_edge_belongs_to_the_period_that_edge_begins():
    bench = kinds_of([(1000, True, True), (2000, True, True)], rises=[1000, 1999], timeouts=[])
    assert [kind for _, kind in harness.Bench.period_kinds(bench)] == ["pass", "pass"]


def test_two_timed_out_periods_in_a_row_are_both_bad_and_only_the_next_is_skipped():
    periods = [(1000 * index, True, True) for index in range(1, 5)]
    bench = kinds_of(periods, rises=[500, 1500, 2500, 3500], timeouts=[1700, 2700])
    assert [kind for _, kind in harness.Bench.period_kinds(bench)] == ["good", "bad", "bad", "skip"]


def test_the_lock_check_drops_the_three_periods_of_synchroniser_latency():
    periods = [(1000 * index, True, True) for index in range(1, 7)]
    bench = kinds_of(periods, rises=[1000 * index - 500 for index in range(1, 7)], timeouts=[])
    bench.period_kinds = lambda: harness.Bench.period_kinds(bench)
    assert len(harness.Bench.counted_before(bench, 6000)) == 3
    assert len(harness.Bench.counted_before(bench, 5999)) == 2
