import math
from pathlib import Path

import numpy as np
import pytest

from pawl import bench, lockrun
from pawl.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 1.6e-9
RING = PERIOD / 8


def locked_record(errors, energy=None, counts=None, sawtooth=2e-12, direction=1.0, step=None):
    """A record with detector errors `errors`, pump charge and vctrl stepping the right way for
    `direction`, a clock whose k-th edge in each period sits k e / 8 late, and a step before
    period `step` if given."""
    count = len(errors)
    references = 10e-9 + PERIOD * np.arange(count)
    errors = np.asarray(errors, dtype=float)
    charge = 0.4e-15 * direction * np.sign(np.nan_to_num(errors))
    vctrl = 0.4 + np.concatenate(([0.0], np.cumsum(charge[:-1] / 0.4e-12)))
    clock = (references[:, None] + RING * np.arange(8) + sawtooth * np.arange(8) / 8).ravel()
    return lockrun.Record(
        references=references, errors=errors,
        ring_edges=np.full(count, 8) if counts is None else np.asarray(counts),
        vctrl=vctrl, energy=np.full(count, 1.28e-12) if energy is None else np.asarray(energy),
        end=float(references[-1] + PERIOD), clock=clock,
        capture=references[:3] - 3 * PERIOD, capture_edges=np.full(3, 8),
        charge=charge, overlap=np.full(count, 12e-12), step=math.nan if step is None else float(references[step]))


def stepped_errors(step=48, after=30, static=1.5e-12, jump=-32e-12, gain=0.25):
    """Settling onto `static`, then from period `step` on a response jump (1 - gain)^k on top of it."""
    errors = settling(count=step, static=static)
    return np.concatenate((errors, static + jump * (1 - gain) ** np.arange(after)))


def settling(count=48, static=1.5e-12):
    return static + 20e-12 * 0.5 ** np.arange(count)


# Figures of a known record

def test_figures_of_a_locked_record():
    # 2.0 fJ a period until period 16, then 0.8 mW over the last 32 periods before the step
    energy = np.where(np.arange(78) < 16, 2.0e-12, 0.8e-3 * PERIOD)
    figures, reason = lockrun.figures(locked_record(stepped_errors(), energy=energy, step=48), direction=1.0)
    assert reason is None
    assert figures["start_error_ps"] == pytest.approx(21.5, abs=1e-6)
    assert figures["settled_error_ps"] == pytest.approx(1.5 + 20 * 0.5 ** 16, abs=1e-6)
    assert figures["power_mw"] == pytest.approx(0.8, rel=1e-9)
    assert figures["count_errors"] == 0
    assert figures["wrong_corrections"] == 0
    # sawtooth of 2 ps a period at 5 GHz: 20 log10(pi f e / (8 sin(pi / 8)))
    expected = 20 * math.log10(math.pi * 5e9 * 2e-12 / (8 * math.sin(math.pi / 8)))
    assert expected == pytest.approx(-39.78, abs=0.01)
    assert figures["spur_dbc"] == pytest.approx(expected, abs=0.05)


def test_a_charge_against_the_gain_is_wrong():
    record = locked_record(stepped_errors(), step=48)
    figures, _ = lockrun.figures(record, direction=1.0)
    assert figures["wrong_corrections"] == 0
    figures, _ = lockrun.figures(record, direction=-1.0)
    assert figures["wrong_corrections"] == 20
    record.charge[48 + 3] *= -1
    figures, _ = lockrun.figures(record, direction=1.0)
    # the fourth period after the step now charges against a fb that is early
    assert figures["wrong_corrections"] == 1


def test_corrections_are_judged_on_the_ten_periods_after_pump_on_and_after_the_step():
    record = locked_record(stepped_errors(), step=48)
    record.charge[10:48] *= -1
    record.charge[58:] *= -1
    figures, _ = lockrun.figures(record, direction=1.0)
    assert figures["wrong_corrections"] == 0
    record.charge[57] *= -1
    figures, _ = lockrun.figures(record, direction=1.0)
    assert figures["wrong_corrections"] == 1
    record.charge[9] *= -1
    figures, _ = lockrun.figures(record, direction=1.0)
    assert figures["wrong_corrections"] == 2


@pytest.mark.parametrize("wrong", [(0,), (9,), (48,), (57,), (2, 50), (0, 9, 48, 57)])
def test_a_wrong_way_period_in_either_window_is_counted(wrong):
    record = locked_record(stepped_errors(), step=48)
    for index in wrong:
        record.charge[index] *= -1
    figures, _ = lockrun.figures(record, direction=1.0)
    assert figures["wrong_corrections"] == len(wrong)


def test_pull_in_against_the_gain_counts_all_of_both_windows():
    # a ring that slows as vctrl rises: the same charges are all the wrong way
    record = locked_record(stepped_errors(), step=48)
    figures, _ = lockrun.figures(record, direction=-1.0)
    assert figures["wrong_corrections"] == 20


def test_a_missing_charge_at_pull_in_leaves_the_corrections_out():
    record = locked_record(stepped_errors(), step=48)
    record.charge[4] = math.nan
    figures, _ = lockrun.figures(record, direction=1.0)
    assert "wrong_corrections" not in figures
    record = locked_record(stepped_errors(), step=48)
    record.errors[7] = math.nan
    figures, _ = lockrun.figures(record, direction=1.0)
    assert "wrong_corrections" not in figures


def test_a_step_inside_the_pull_in_window_fails():
    record = locked_record(stepped_errors(step=8), step=8)
    with pytest.raises(MeasureError, match="pull-in"):
        lockrun.wrong_corrections(record, 1.0)


def test_corrections_are_judged_on_the_charge_not_on_vctrl():
    record = locked_record(stepped_errors(), step=48)
    record.vctrl[48:] = 0.4 - record.vctrl[48:]
    figures, _ = lockrun.figures(record, direction=1.0)
    assert figures["wrong_corrections"] == 0


def test_errors_under_half_a_picosecond_are_not_judged():
    errors = np.full(78, 0.3e-12)
    record = locked_record(errors, step=48)
    figures, _ = lockrun.figures(record, direction=-1.0)
    assert figures["wrong_corrections"] == 0


def test_no_step_or_no_charge_leaves_the_corrections_out():
    figures, reason = lockrun.figures(locked_record(settling()), direction=1.0)
    assert reason is None
    assert "wrong_corrections" not in figures
    record = locked_record(stepped_errors(), step=48)
    record.charge[50] = math.nan
    figures, _ = lockrun.figures(record, direction=1.0)
    assert "wrong_corrections" not in figures


def test_fewer_than_ten_periods_after_the_step_fail():
    with pytest.raises(MeasureError, match="after the step"):
        lockrun.figures(locked_record(stepped_errors(after=9), step=48), direction=1.0)


def test_lock_figures_come_from_the_periods_before_the_step():
    # 0.8 mW before the step and 2 mW after it; a 3 ps static error after it
    errors = stepped_errors(static=1.5e-12)
    errors[48:] += 1.5e-12
    energy = np.where(np.arange(78) < 48, 0.8e-3 * PERIOD, 2e-3 * PERIOD)
    record = locked_record(errors, energy=energy, step=48)
    record.clock[record.clock > record.references[48]] += 1e-12 * np.arange(np.sum(record.clock > record.references[48]))
    figures, reason = lockrun.figures(record, direction=1.0)
    assert reason is None
    assert figures["settled_error_ps"] == pytest.approx(1.5 + 20 * 0.5 ** 16, abs=1e-6)
    assert figures["power_mw"] == pytest.approx(0.8, rel=1e-9)
    assert figures["spur_dbc"] == pytest.approx(-39.78, abs=0.05)


def test_a_ninth_edge_after_the_step_is_counted_but_keeps_the_lock_figures():
    counts = np.full(78, 8)
    counts[60] = 9
    figures, reason = lockrun.figures(locked_record(stepped_errors(), counts=counts, step=48), direction=1.0)
    assert reason is None
    assert figures["count_errors"] == 1
    assert "settled_error_ps" in figures


def test_an_unsettled_error_before_the_step_leaves_the_lock_figures_out():
    errors = stepped_errors()
    errors[40] = -6e-12
    figures, reason = lockrun.figures(locked_record(errors, step=48), direction=1.0)
    assert "settled_error_ps" not in figures
    assert "lock window" in reason


# Step response against the model

def test_step_response_is_taken_from_the_settled_error_in_the_model_sign():
    record = locked_record(stepped_errors(static=1.5e-12, jump=-32e-12), step=48)
    response, settled = lockrun.step_response(record)
    assert len(response) == 30
    # fb early after a slower reference is a ring early, positive in the model's sign
    assert response == pytest.approx(32e-12 * 0.75 ** np.arange(30), abs=1e-15)
    assert settled == pytest.approx(-(1.5e-12 + 20e-12 * np.mean(0.5 ** np.arange(40, 48))), abs=1e-15)


def test_a_record_without_a_step_has_no_response():
    with pytest.raises(MeasureError, match="no frequency step"):
        lockrun.step_response(locked_record(settling()))


def test_a_missing_error_around_the_step_fails():
    record = locked_record(stepped_errors(), step=48)
    record.errors[52] = math.nan
    with pytest.raises(MeasureError, match="without a detector error"):
        lockrun.step_response(record)


def test_a_model_at_half_the_response_is_50_percent_off():
    transistors = 32e-12 * 0.75 ** np.arange(30)
    assert lockrun.response_difference_pct(transistors, transistors / 2) == pytest.approx(50.0, abs=1e-9)
    assert lockrun.response_difference_pct(transistors, transistors) == 0.0


@pytest.mark.parametrize("transistors, model, expected", [
    ([10, 6, 2, 0], [10, 4, 3, 0], 20.0),
    ([10, 4, 3, 0], [10, 6, 2, 0], 20.0),
    ([20, 8, 6, 0], [10, 6, 2, 0], 50.0),
    ([10, 6, 2, 0], [20, 8, 6, 0], 100.0),
    ([-10, 6, 2, 0], [-10, 6, 2, 5], 50.0),
])
def test_the_difference_is_the_largest_over_the_response_and_relative_to_the_transistors(transistors, model, expected):
    transistors, model = 1e-12 * np.array(transistors, dtype=float), 1e-12 * np.array(model, dtype=float)
    assert lockrun.response_difference_pct(transistors, model) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("length", [29, 31])
def test_responses_of_unequal_length_fail(length):
    transistors = 32e-12 * 0.75 ** np.arange(30)
    with pytest.raises(MeasureError, match="can't be compared"):
        lockrun.response_difference_pct(transistors, 32e-12 * 0.75 ** np.arange(length))
    with pytest.raises(MeasureError, match="can't be compared"):
        lockrun.response_difference_pct(32e-12 * 0.75 ** np.arange(length), transistors)


@pytest.mark.parametrize("transistors, model", [
    ([], []),
    ([1e-12, math.nan], [1e-12, 0.0]),
    ([1e-12, 0.0], [1e-12, math.inf]),
    ([0.0, 0.0], [1e-12, 0.0]),
])
def test_an_empty_garbled_or_flat_response_fails(transistors, model):
    with pytest.raises(MeasureError):
        lockrun.response_difference_pct(transistors, model)


@pytest.mark.parametrize("first, second", [(-2.5e-12, 2.0e-12), (2.0e-12, -2.5e-12)])
def test_settled_error_is_the_largest_magnitude_in_either_sign(first, second):
    errors = settling()
    errors[17], errors[20] = first, second
    figures, reason = lockrun.figures(locked_record(errors), direction=1.0)
    assert reason is None
    assert figures["settled_error_ps"] == pytest.approx(2.5, abs=1e-6)


# Runs that did not lock

LOCK_FIGURES = ("start_error_ps", "settled_error_ps", "spur_dbc", "power_mw")


def test_a_ninth_ring_edge_leaves_the_lock_figures_out():
    counts = np.full(78, 8)
    counts[20] = 9
    figures, reason = lockrun.figures(locked_record(stepped_errors(), counts=counts, step=48), direction=1.0)
    assert not set(LOCK_FIGURES) & set(figures)
    assert figures["count_errors"] == 1
    assert figures["wrong_corrections"] == 0
    assert "ring edges" in reason


def test_a_miscounted_capture_period_is_counted():
    record = locked_record(settling())
    record.capture_edges[1] = 7
    figures, reason = lockrun.figures(record, direction=1.0)
    assert reason is None
    assert figures["count_errors"] == 1


def test_a_slow_pull_in_leaves_the_lock_figures_out():
    # 26 ps at the start of the last 32 periods
    figures, reason = lockrun.figures(locked_record(60e-12 * 0.95 ** np.arange(48)), direction=1.0)
    assert not set(LOCK_FIGURES) & set(figures)
    assert "lock window" in reason


@pytest.mark.parametrize("index, locked", [(15, True), (16, False), (47, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_the_error_must_stay_inside_5_ps_over_the_last_32_periods(index, locked, sign):
    errors = np.full(48, 1.5e-12)
    errors[index] = sign * 5.2e-12
    figures, reason = lockrun.figures(locked_record(errors), direction=1.0)
    assert (reason is None) == locked
    assert ("power_mw" in figures) == locked


def test_a_missing_detector_pulse_leaves_the_figures_out():
    errors = settling()
    errors[5] = math.nan
    figures, reason = lockrun.figures(locked_record(errors), direction=1.0)
    assert not set(LOCK_FIGURES) & set(figures)
    assert "wrong_corrections" not in figures
    assert "detector" in reason


def test_a_swapped_supply_current_fails():
    with pytest.raises(MeasureError, match="sign"):
        lockrun.figures(locked_record(settling(), energy=np.full(48, -1.28e-12)), direction=1.0)


def test_a_short_run_fails():
    with pytest.raises(MeasureError):
        lockrun.figures(locked_record(settling(count=lockrun.LEAST_PERIODS - 1)), direction=1.0)


# Record file

def test_record_file_keeps_the_figures(tmp_path):
    errors = stepped_errors()
    errors[2] = math.nan
    record = locked_record(errors, step=48)
    record.charge[5] = math.nan
    lockrun.write_record(tmp_path / "periods.txt", record, "a test")
    again = lockrun.read_record(tmp_path / "periods.txt")
    assert (tmp_path / "periods.txt").read_text().startswith("# generated by a test\n")
    assert again.errors == pytest.approx(record.errors, abs=1e-16, nan_ok=True)
    assert again.references == pytest.approx(record.references, abs=1e-15)
    assert again.clock == pytest.approx(record.clock, abs=1e-15)
    assert again.energy == pytest.approx(record.energy, rel=1e-4)
    assert again.charge == pytest.approx(record.charge, abs=1e-20, nan_ok=True)
    assert again.overlap == pytest.approx(record.overlap, abs=1e-15)
    assert again.step_index() == 48
    assert list(again.capture_edges) == [8, 8, 8]
    assert lockrun.figures(again, 1.0) == lockrun.figures(record, 1.0)


def test_a_record_without_charge_columns_still_reads(tmp_path):
    lockrun.write_record(tmp_path / "periods.txt", locked_record(settling()), "a test")
    lines = (tmp_path / "periods.txt").read_text().splitlines()
    lines = [" ".join(line.split()[:6]) if line.startswith("period") else line for line in lines]
    (tmp_path / "periods.txt").write_text("\n".join(lines) + "\n")
    again = lockrun.read_record(tmp_path / "periods.txt")
    assert np.all(np.isnan(again.charge)) and np.all(np.isnan(again.overlap))
    assert again.step_index() is None


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        lockrun.read_record(tmp_path / "periods.txt")


@pytest.mark.parametrize("change", [
    lambda lines: [line.replace("period", "perod", 1) for line in lines],
    lambda lines: [line if not line.startswith("period") else line + " 1" for line in lines],
    lambda lines: [line if not line.startswith("end") else "end x" for line in lines],
    lambda lines: [line for line in lines if not line.startswith("end")],
    lambda lines: [line for line in lines if not line.startswith("period")],
    lambda lines: [line.replace(" 8 ", " 8.5 ") for line in lines],
    lambda lines: [line.replace("period 10000.000", "period 99999.000") for line in lines],
    lambda lines: [line.replace(" 0.40000 ", " inf ") for line in lines],
    lambda lines: lines[:30] + [lines[30][:20]],
    lambda lines: [" ".join(line.split()[:6]) if line.startswith("period 1") else line for line in lines],
    lambda lines: [line.replace(" 12.000", " 12.000 1", 1) if line.startswith("period 1") else line for line in lines],
    lambda lines: [line.replace(" 0.40000 1280.0000 0.40000 ", " 0.40000 1280.0000 0.4x ") for line in lines],
    lambda lines: [line.replace("step 86800.000", "step 86800.500") for line in lines],
    lambda lines: [line for line in lines if not line.startswith("step")] + ["step 10000.000", "step 86800.000"],
    lambda lines: [line.replace("step 86800.000", "step 86800.000 1") for line in lines],
])
def test_garbled_record_fails(tmp_path, change):
    lockrun.write_record(tmp_path / "periods.txt", locked_record(stepped_errors(), step=48), "a test")
    lines = (tmp_path / "periods.txt").read_text().splitlines()
    (tmp_path / "periods.txt").write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(MeasureError):
        lockrun.read_record(tmp_path / "periods.txt")


# Reduction of a waveform

def square(t, rises, width, high, ramp=10e-12):
    """A trapezoid wave from its rising-edge times."""
    wave = np.zeros_like(t)
    for rise, length in zip(rises, np.broadcast_to(width, len(rises))):
        wave += np.clip((t - rise) / ramp + 0.5, 0, 1) - np.clip((t - rise - length) / ramp + 0.5, 0, 1)
    return high * wave


def write_loop(path, errors, clock_step=2e-12, fb_rises=None):
    """A wrdata file of a run whose detector error at reference k is errors[k]; vctrl steps against it."""
    count = len(errors)
    t = np.arange(0, (count + 0.5) * PERIOD, 0.5e-12)
    references = PERIOD / 4 + PERIOD * np.arange(count)
    refp = square(t, references, PERIOD / 2, 0.58)
    if fb_rises is None:
        fb_rises = [reference + error + index * RING for reference, error in zip(references, errors) for index in range(8)]
    fbp = square(t, fb_rises, RING / 2, 0.58)
    up = square(t, references + 5e-12, 20e-12 + np.maximum(errors, 0), 0.7)
    dn = square(t, references + errors + 5e-12, 20e-12 + np.maximum(-errors, 0), 0.7)
    control = 0.4 + sum(-1e-3 * np.sign(error) * (t > reference + 30e-12) for error, reference in zip(errors, references))
    clock_rises = [reference + 0.1e-9 + index * RING + clock_step * index / 8 for reference in references for index in range(8)]
    clock = square(t, clock_rises, RING / 2, 0.7)
    # 1 mA, and 2 mA in the second half of each period
    current = -1e-3 * (1 + (np.mod(t - PERIOD / 4, PERIOD) > PERIOD / 2))
    # vcp jumps by 10 mV with each pulse and settles onto vctrl within 200 ps
    ripple = control + sum(-10e-3 * np.sign(error) * (t > reference + 30e-12) * (t < reference + 230e-12)
                           for error, reference in zip(errors, references))
    np.savetxt(path, np.column_stack([t, refp, fbp, up, dn, control, clock, current, ripple]))
    return references


def test_reduce_reads_each_period(tmp_path):
    errors = np.array([25e-12 * 0.6 ** index for index in range(16)] + [-1e-12] * 8)
    references = write_loop(tmp_path / "loop.txt", errors)
    record = lockrun.reduce(tmp_path / "loop.txt", 0.7, references[3] - 10e-12, 1 / PERIOD,
                            injection=references[1] - 10e-12, step_at=references[10] + 40e-12,
                            filter_caps=(30e-15, 350e-15))
    assert record.references == pytest.approx(references[3:-1], abs=0.01e-12)
    assert record.step_index() == 7
    # 380 fF moved by 1 mV against each error, and the pulses overlap by 20 ps
    assert record.charge == pytest.approx(-0.38e-15 * np.sign(errors[3:-1]), abs=1e-21)
    assert record.overlap == pytest.approx(20e-12, abs=0.05e-12)
    assert record.end == pytest.approx(references[-1], abs=0.01e-12)
    assert record.errors == pytest.approx(errors[3:-1], abs=0.05e-12)
    assert list(record.ring_edges) == [8] * 20
    assert list(record.capture_edges) == [8, 8]
    assert np.diff(record.vctrl) == pytest.approx(-1e-3 * np.sign(errors[3:-2]), abs=1e-9)
    assert record.energy == pytest.approx(0.7 * 1.5e-3 * PERIOD, rel=1e-3)
    assert len(record.clock) == 8 * 20
    assert record.clock[1] - record.clock[0] == pytest.approx(RING + 0.25e-12, abs=0.01e-12)


def test_reduce_marks_a_period_without_detector_pulses(tmp_path):
    errors = np.full(12, 2e-12)
    write_loop(tmp_path / "loop.txt", errors)
    table = np.loadtxt(tmp_path / "loop.txt")
    table[(table[:, 0] > 5.5 * PERIOD) & (table[:, 0] < 6.5 * PERIOD), 3] = 0.0
    np.savetxt(tmp_path / "loop.txt", table)
    record = lockrun.reduce(tmp_path / "loop.txt", 0.7, PERIOD, 1 / PERIOD)
    assert np.flatnonzero(np.isnan(record.errors)).tolist() == [5]


def test_reduce_counts_a_missing_ring_edge(tmp_path):
    errors = np.full(12, 2e-12)
    write_loop(tmp_path / "loop.txt", errors)
    table = np.loadtxt(tmp_path / "loop.txt")
    # the fourth ring pulse of reference period 6 is cut out
    table[np.abs(table[:, 0] - (6.25 * PERIOD + 3.25 * RING)) < 0.3 * RING, 2] = 0.0
    np.savetxt(tmp_path / "loop.txt", table)
    record = lockrun.reduce(tmp_path / "loop.txt", 0.7, PERIOD, 1 / PERIOD)
    assert record.ring_edges.tolist() == [8, 8, 8, 8, 8, 7, 8, 8, 8, 8]


def test_reduce_counts_eight_edges_while_a_fast_ring_pulls_in(tmp_path):
    # Each injected edge restarts the ring on the reference edge, and its eighth edge waits at the
    # multiplexer 150 ps ahead of the next one, then less each period.
    errors = -150e-12 * 0.8 ** np.arange(16)
    references = PERIOD / 4 + PERIOD * np.arange(16)
    fb_rises = [reference + index * (PERIOD + error) / 8 for reference, error in zip(references, errors)
                for index in range(1, 9)]
    write_loop(tmp_path / "loop.txt", errors, fb_rises=fb_rises)
    record = lockrun.reduce(tmp_path / "loop.txt", 0.7, PERIOD, 1 / PERIOD)
    assert record.ring_edges.tolist() == [8] * 14


def test_reduce_refuses_a_step_off_the_reference_edges(tmp_path):
    references = write_loop(tmp_path / "loop.txt", np.full(12, 2e-12))
    with pytest.raises(MeasureError, match="near the step"):
        lockrun.reduce(tmp_path / "loop.txt", 0.7, PERIOD, 1 / PERIOD, step_at=references[6] + PERIOD / 2)
    with pytest.raises(MeasureError, match="near the step"):
        lockrun.reduce(tmp_path / "loop.txt", 0.7, PERIOD, 1 / PERIOD, step_at=references[-1] + PERIOD)


def test_reduce_without_caps_leaves_the_charge_unknown(tmp_path):
    write_loop(tmp_path / "loop.txt", np.full(12, 2e-12))
    record = lockrun.reduce(tmp_path / "loop.txt", 0.7, PERIOD, 1 / PERIOD)
    assert np.all(np.isnan(record.charge))
    assert record.step_index() is None


def test_reduce_refuses_a_missing_waveform(tmp_path):
    with pytest.raises(MeasureError):
        lockrun.reduce(tmp_path / "loop.txt", 0.7, 0.0, 1 / PERIOD)


def test_loop_bench_writes_the_record_and_reads_its_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(lockrun, "LEAST_PERIODS", 12)
    monkeypatch.setattr(lockrun, "SETTLED_PERIODS", 4)
    monkeypatch.setattr(lockrun, "SPUR_PERIODS", 4)
    monkeypatch.setattr(bench, "FREF_LOOP", 1 / PERIOD)
    # settling, then a step at reference 16 after which fb is 12 ps early
    errors = np.concatenate((25e-12 * 0.6 ** np.arange(16), -12e-12 * 0.7 ** np.arange(12)))
    references = write_loop(tmp_path / "loop.txt", errors)
    figures, record, reason = bench.loop_figures(tmp_path, 0.7, references[1] - 10e-12, -1.0,
                                                 step_at=references[16], filter_caps=(30e-15, 350e-15))
    assert reason is None
    assert (tmp_path / "periods.txt").is_file()
    assert record.errors == pytest.approx(errors[1:-1], abs=0.05e-12)
    assert record.step_index() == 15
    assert figures["start_error_ps"] == pytest.approx(15.0, abs=0.05)
    assert figures["settled_error_ps"] == pytest.approx(25 * 0.6 ** 12, abs=0.05)
    assert figures["power_mw"] == pytest.approx(1.05, rel=1e-3)
    assert figures["spur_dbc"] == pytest.approx(-39.78, abs=0.1)
    assert figures["count_errors"] == 0
    assert figures["wrong_corrections"] == 0
    figures, _, _ = bench.loop_figures(tmp_path, 0.7, references[1] - 10e-12, 1.0,
                                       step_at=references[16], filter_caps=(30e-15, 350e-15))
    # at pull-in 15 ps x 0.6^k is judged for k up to 6, and after the step the tenth period's 0.48 ps is under the least
    assert figures["wrong_corrections"] == 7 + 9


# A run that never locked

def test_the_unlocked_run_gives_none_of_the_lock_figures():
    record = lockrun.read_record(CASES / "loop_unlocked_tt.txt")
    figures, reason = lockrun.figures(record, direction=-1.0)
    assert not set(LOCK_FIGURES) & set(figures)
    # the ring ran slow with vctrl at the rail, 6 or 7 edges a period, and the detector was stuck
    assert figures["count_errors"] == 49
    assert "wrong_corrections" not in figures
    assert "ring edges" in reason


# The committed tt run

def test_the_committed_tt_record_gives_the_bench_figures():
    record = lockrun.read_record(Path(__file__).parent.parent / "doc" / "plots" / "lock_tt_periods.txt")
    figures, reason = lockrun.figures(record, direction=-1.0)
    assert reason is None
    assert figures["settled_error_ps"] == pytest.approx(0.1683, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(0.3877, abs=1e-3)
    assert figures["count_errors"] == 0
    assert figures["wrong_corrections"] == 0
    response, _ = lockrun.step_response(record)
    assert len(response) == 30
    assert response[0] == pytest.approx(32.24e-12, abs=0.01e-12)


# The summed step response against the model

def test_the_summed_response_leaves_the_step_itself_out():
    # first period 32 ps in both, then 24 ps x 0.75^k against 24 ps x 0.5^k: sums 96 and 48 ps
    transistors = np.concatenate(([32e-12], 24e-12 * 0.75 ** np.arange(200)))
    model = np.concatenate(([32e-12], 24e-12 * 0.5 ** np.arange(200)))
    assert lockrun.summed_difference_pct(transistors, model) == pytest.approx(50.0, rel=1e-6)
    assert lockrun.summed_difference_pct(model, transistors) == pytest.approx(100.0, rel=1e-6)
    model[0] = 0.0
    assert lockrun.summed_difference_pct(transistors, model) == pytest.approx(50.0, rel=1e-6)


@pytest.mark.parametrize("gain", [0.14, 0.25, 0.38])
def test_a_loop_gain_25_percent_high_reads_above_20_percent(gain):
    periods = np.arange(60)
    transistors = 32e-12 * (1 - gain) ** periods
    model = 32e-12 * (1 - 1.25 * gain) ** periods
    assert lockrun.summed_difference_pct(transistors, model) == pytest.approx(20 / (1 - gain), rel=1e-3)
    assert lockrun.summed_difference_pct(transistors, model) > 20


@pytest.mark.parametrize("transistors, model", [
    ([32e-12], [32e-12]), ([], []), ([32e-12, 1e-12, math.nan], [32e-12, 1e-12, 0.0]),
    ([32e-12, 1e-12, 0.0], [32e-12, 1e-12, math.inf]), ([32e-12, 1e-12, -1e-12], [32e-12, 0.0, 0.0]),
    ([32e-12, 1e-12], [32e-12, 1e-12, 0.0])])
def test_a_short_garbled_or_empty_summed_response_fails(transistors, model):
    with pytest.raises(MeasureError):
        lockrun.summed_difference_pct(transistors, model)


def test_the_committed_tt_record_sums_its_response():
    record = lockrun.read_record(Path(__file__).parent.parent / "doc" / "plots" / "lock_tt_periods.txt")
    response, _ = lockrun.step_response(record)
    assert response[1:].sum() == pytest.approx(157.70e-12, abs=0.01e-12)
    assert lockrun.summed_difference_pct(response, response) == 0
