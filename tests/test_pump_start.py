import math
from pathlib import Path

import numpy as np
import pytest

from pawl import bench, lockrun, model, parameters, pump_start
from pawl.bench import BenchError
from pawl.measure import MeasureError

RTL = Path(__file__).resolve().parent.parent / "rtl"
PERIOD = 1.6e-9


# Sequencer timing against the RTL

def test_the_timing_constants_are_the_rtl_defaults():
    defaults = pump_start.sequencer_defaults((RTL / "pawl_sequencer.sv").read_text())
    assert {name: defaults[name] for name in ("BIAS_PERIODS", "GATE_PERIODS", "SETTLE_PERIODS", "CAPTURE_PERIODS")} == {
        "BIAS_PERIODS": pump_start.BIAS_PERIODS, "GATE_PERIODS": pump_start.GATE_PERIODS,
        "SETTLE_PERIODS": pump_start.SETTLE_PERIODS, "CAPTURE_PERIODS": pump_start.CAPTURE_PERIODS}
    assert pump_start.reset_stages((RTL / "pawl_reset_sync.sv").read_text()) == pump_start.RESET_STAGES
    assert pump_start.reset_lock_count((RTL / "pawl_regs.sv").read_text()) == pump_start.LOCK_COUNT


def test_a_changed_parameter_is_read():
    text = "module m #(\n  parameter int BIAS_PERIODS = 24,\n  parameter int GATE_PERIODS = 3\n) ();"
    assert pump_start.sequencer_defaults(text) == {"BIAS_PERIODS": 24, "GATE_PERIODS": 3}


def test_a_source_without_parameters_fails():
    with pytest.raises(BenchError):
        pump_start.sequencer_defaults("module m ();\nendmodule\n")


def test_a_third_stage_is_counted():
    text = """always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first <= 1'b0;
      second <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      first <= 1'b1;
      second <= first;
      rst_sync_n <= second;
    end
  end"""
    assert pump_start.reset_stages(text) == 3


@pytest.mark.parametrize("text", [
    "always_ff @(posedge clk) begin rst_sync_n <= first; end",
    "if (!rst_n) begin end else begin first <= 1'b1; other <= first; end",
    "if (!rst_n) begin end else begin first <= rst_sync_n; rst_sync_n <= first; end",
])
def test_a_garbled_synchroniser_fails(text):
    with pytest.raises(BenchError):
        pump_start.reset_stages(text)


def test_a_missing_lock_count_fails():
    with pytest.raises(BenchError):
        pump_start.reset_lock_count("enable <= 1'b1;")


def test_the_manual_start_gives_the_sequencer_instants():
    schedule = pump_start.manual_schedule(90e-9)
    assert (schedule.gate, schedule.injection, schedule.pump, schedule.lock) == (74, 75, 91, 158)
    times = schedule.times()
    assert times["gate"] == pytest.approx(118.91e-9, abs=1e-15)
    assert times["injection"] == pytest.approx(120.51e-9, abs=1e-15)
    assert times["pump"] == pytest.approx(146.11e-9, abs=1e-15)
    assert times["lock"] == pytest.approx(253.31e-9, abs=1e-15)


def test_the_manual_start_from_the_supply():
    schedule = pump_start.manual_schedule()
    assert (schedule.gate, schedule.injection, schedule.pump, schedule.lock) == (18, 19, 35, 102)
    assert schedule.times()["pump"] == pytest.approx(56.51e-9, abs=1e-15)


def test_the_pins_change_after_their_clock_edge():
    for index in (0, 19, 35):
        assert 90e-12 < pump_start.pin_time(index) - bench.reference_edge(index) < 110e-12


@pytest.mark.parametrize("release, injection", [(89.0e-9, 75), (90.0e-9, 75), (90.02e-9, 76), (91.6e-9, 76)])
def test_the_release_counts_from_the_next_edge_middle(release, injection):
    assert pump_start.manual_schedule(release).injection == injection


def test_the_recapture_is_counted_from_the_first_returned_edge():
    schedule = pump_start.recapture_schedule()
    assert (schedule.gate, schedule.injection, schedule.pump) == (2, 3, 19)
    assert schedule.times()["pump"] == pytest.approx(30.91e-9, abs=1e-15)


def test_first_edge_after_a_time():
    assert pump_start.first_edge_after(0.0) == 0
    assert pump_start.first_edge_after(bench.reference_edge(10)) == 11
    assert pump_start.first_edge_after(bench.reference_edge(10) - 1e-12) == 10


# Pins

def test_manual_pins_start_at_reset_and_follow_the_schedule():
    schedule = pump_start.manual_schedule()
    pins = pump_start.manual_controls((2, 5), schedule)
    times = schedule.times()
    assert pins["preset"] == [(0, 1), (times["pump"], 0)]
    assert pins["cp_en"] == [(0, 0), (times["pump"], 1)]
    assert pins["inj_en"] == [(0, 0), (times["injection"], 1)]
    assert pins["fast"] == [(0, 0), (times["gate"], 1)]
    assert pins["oe"] == [(0, 0), (times["lock"], 1)]
    # coarse 2 fine 0 at reset, then coarse 2 fine 5
    assert pins["c0"] == 0 and pins["c1"] == 1
    assert pins["f0"] == [(0, 0), (times["gate"], 1)] and pins["f1"] == 0 and pins["f2"] == [(0, 0), (times["gate"], 1)]
    assert pins["icp_trim0"] == 0 and pins["icp_trim1"] == 1


def test_recapture_pins_start_parked():
    schedule = pump_start.recapture_schedule()
    pins = pump_start.recapture_controls((3, 1), schedule)
    times = schedule.times()
    assert pins["preset"] == [(0, 0), (times["gate"], 1), (times["pump"], 0)]
    assert pins["fast"] == 1
    assert pins["cp_en"] == [(0, 0), (times["pump"], 1)]
    assert pins["c0"] == 1 and pins["c1"] == 1 and pins["f0"] == 1 and pins["f1"] == 0 and pins["f2"] == 0


def test_an_unknown_pin_fails():
    with pytest.raises(BenchError):
        pump_start.controls({"cp_en": 0}, [(3, {"cp_enable": 1})])


def test_the_periods_start_on_the_edge_after_cp_en():
    schedule = pump_start.manual_schedule()
    compared = pump_start.first_compared(schedule)
    assert bench.reference_edge(35) + 0.1e-9 < compared < bench.reference_edge(36) - 0.2e-9
    assert pump_start.stop_time(schedule) > bench.reference_edge(36 + 72) + 0.2e-9


def test_the_deck_runs_72_periods_past_cp_en(tmp_path):
    setting = bench.Setting(corner="ff", vdd=0.735, folder=tmp_path, header=tmp_path / "header.spice",
                            netlist=tmp_path / "cells.spice")
    schedule = pump_start.manual_schedule()
    deck = pump_start.deck(setting, "manual", (2, 5), pump_start.manual_controls((2, 5), schedule), schedule, 2e-12)
    assert "tran 2e-12 1.7401e-07 0 2e-12\n" in deck and "rusage\n.endc\n" in deck
    assert "Vcp_en cp_en_driver 0 pwl(0 {0*vdd} 5.651e-08 {0*vdd} 5.653e-08 {1*vdd})" in deck
    assert "v(xip.fbp)=0 v(xip.fbn)=0.588" in deck and "v(vctrl)" not in deck.split(".ic", 1)[1].split("\n")[0]
    held = pump_start.deck(setting, "recapture", (2, 5), {"cp_en": 0}, schedule, 1e-12, vctrl=0.4414)
    assert "v(vctrl)=0.4414" in held


# Band

def test_the_band_is_the_search_on_the_recorded_table():
    code, table = pump_start.band("ff")
    assert code == (2, 5)
    level = pump_start.locked_level(table, code)
    assert model.band_curve(table, code)(level) == pytest.approx(5e9, rel=1e-5)
    assert table.inner[0] < level < table.inner[1]


def test_a_missing_band_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(parameters, "recorded_table", lambda corner: tmp_path / f"model_{corner}.json")
    with pytest.raises(BenchError):
        pump_start.band("ff")


# Measurement

def errors(settle=40, count=96, start=-60e-12, settled=2e-12):
    """A pull-in from start that halves each period onto settled, held from period settle on."""
    values = start * 0.5 ** np.arange(count) + settled
    values[settle:] = settled
    return values


@pytest.mark.parametrize("first, second", [(3e-12, -4.5e-12), (-4.5e-12, 3e-12)])
def test_settled_error_is_the_largest_magnitude_either_order(first, second):
    values = np.full(64, 1e-12)
    values[40], values[50] = first, second
    assert pump_start.settled_error(values) == pytest.approx(4.5e-12)


def test_settled_error_reads_only_the_last_32_periods():
    values = np.full(64, 1e-12)
    values[31] = 90e-12
    assert pump_start.settled_error(values) == pytest.approx(1e-12)
    values[32] = -90e-12
    assert pump_start.settled_error(values) == pytest.approx(90e-12)


def test_a_missing_or_short_settled_error_fails():
    values = np.full(64, 1e-12)
    values[-1] = math.nan
    with pytest.raises(MeasureError):
        pump_start.settled_error(values)
    with pytest.raises(MeasureError):
        pump_start.settled_error(np.full(31, 1e-12))


def test_the_settling_period_is_the_first_that_stays_inside():
    values = errors()
    # -60 x 0.5^k + 2 ps is -5.5 ps at k = 3 and -1.75 ps at k = 4
    assert pump_start.settling_period(values) == 4
    values[70] = 5e-12
    assert pump_start.settling_period(values) == 71
    values[70] = -5.1e-12
    assert pump_start.settling_period(values) == 71


def test_a_loop_outside_at_the_end_has_no_settling_period():
    values = errors()
    values[-1] = -104.5e-12
    assert pump_start.settling_period(values) is None
    assert pump_start.settling_period(np.full(10, 1e-12)) == 0


def test_a_missing_error_restarts_the_settling():
    values = errors()
    values[60] = math.nan
    assert pump_start.settling_period(values) == 61
    with pytest.raises(MeasureError):
        pump_start.settling_period([])


def test_vctrl_range_after_cp_en():
    t = np.linspace(0, 300e-9, 3001)
    vctrl = 0.45 - 0.2 * np.exp(-((t - 200e-9) / 20e-9) ** 2)
    vctrl[t < 146e-9] = 0.6
    low, high = pump_start.vctrl_range(t, vctrl, 146e-9)
    assert low == pytest.approx(0.25, abs=1e-4)
    assert high == pytest.approx(0.45, abs=2e-3)
    with pytest.raises(MeasureError):
        pump_start.vctrl_range(t[:100], vctrl[:100], 146e-9)


def record(values, counts=None):
    count = len(values)
    references = 146e-9 + PERIOD * np.arange(count)
    return lockrun.Record(references=references, errors=np.asarray(values, dtype=float),
                          ring_edges=np.full(count, 8) if counts is None else np.asarray(counts),
                          vctrl=np.full(count, 0.44), energy=np.full(count, 1e-12), end=float(references[-1] + PERIOD),
                          clock=np.array([]), capture=np.array([]), capture_edges=np.array([], dtype=int))


SPAN = (0.2886, 0.5905)


def test_a_locked_case_inside_the_window():
    result = pump_start.case_result(record(errors()), (0.35, 0.47), SPAN)
    assert result.reason is None and not result.left_window
    assert result.settled_error == pytest.approx(2e-12)


@pytest.mark.parametrize("levels", [(0.106, 0.45), (0.35, 0.60)])
def test_a_case_that_leaves_the_window_is_flagged(levels):
    assert pump_start.case_result(record(errors()), levels, SPAN).left_window


def test_a_sinking_pump_does_not_lock():
    result = pump_start.case_result(record(np.full(96, -104.5e-12)), (0.106, 0.45), SPAN)
    assert result.reason and result.settling_period is None
    assert result.settled_error == pytest.approx(104.5e-12)


def test_a_missing_detector_pulse_fails_the_case_but_keeps_its_window():
    values = errors()
    values[-3] = math.nan
    result = pump_start.case_result(record(values), (0.106, 0.45), SPAN)
    assert result.settled_error is None and result.reason and result.left_window
    assert pump_start.row_figure({"manual": result}) is None


@pytest.mark.parametrize("first, second", [(2e-12, 3.5e-12), (3.5e-12, 2e-12)])
def test_the_row_takes_the_worse_case_either_order(first, second):
    results = {"manual": pump_start.case_result(record(errors(settled=first)), (0.35, 0.47), SPAN),
               "recapture": pump_start.case_result(record(errors(settled=second)), (0.35, 0.47), SPAN)}
    assert pump_start.row_figure(results) == pytest.approx(3.5e-12)


def test_an_unlocked_case_fails_the_row():
    ninth = np.full(96, 8)
    ninth[10] = 9
    results = {"manual": pump_start.case_result(record(errors()), (0.35, 0.47), SPAN),
               "recapture": pump_start.case_result(record(errors(), ninth), (0.35, 0.47), SPAN)}
    assert pump_start.row_figure(results) is None
    with pytest.raises(BenchError):
        pump_start.row_figure({})
