import math
from pathlib import Path

import numpy as np
import pytest

from pawl.measure import (
    MeasureError,
    crossings,
    duty_cycles,
    edges_per_period,
    frequency,
    max_abs_error,
    periods,
    phase_errors,
    read_printed,
    read_table,
    read_wrdata,
    spur_from_edges,
    spur_from_pattern,
    supply_power,
    worst_magnitude,
    worst_maximum,
    worst_minimum,
)

CASES = Path(__file__).parent / "cases"
FOUT = 5e9
TREF = 8 / FOUT


def write_rows(path, rows, header=None):
    lines = [header] if header else []
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def square(t, period, high, edge=20e-12):
    """Trapezoid clock from 0 to 0.7 V, rising at 0, with `high` seconds above half level."""
    points = [0.0, edge, high, high + edge, period]
    levels = [0.0, 0.7, 0.7, 0.0, 0.0]
    return np.interp(np.mod(t + edge / 2, period), points, levels)


# Reading ngspice output

def test_wrdata_pairs_and_single_scale(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    a, b = np.sin(t * 1e9), np.cos(t * 1e9)
    paired = write_rows(tmp_path / "paired.txt", zip(t, a, t, b))
    single = write_rows(tmp_path / "single.txt", zip(t, a, b))
    named = write_rows(tmp_path / "named.txt", zip(t, a, t, b), header=" time v(a) time v(b)")
    for scale, values in (
        read_wrdata(paired, 2),
        read_wrdata(single, 2, single_scale=True),
        read_wrdata(named, 2, header=True),
    ):
        assert scale == pytest.approx(t)
        assert values[0] == pytest.approx(a)
        assert values[1] == pytest.approx(b)


def test_wrdata_missing_column(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    path = write_rows(tmp_path / "one.txt", zip(t, t))
    with pytest.raises(MeasureError, match="expected 4 columns"):
        read_wrdata(path, 2)


def test_wrdata_scale_mismatch(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    path = write_rows(tmp_path / "mixed.txt", zip(t, t, 2 * t, t))
    with pytest.raises(MeasureError, match="scale columns differ"):
        read_wrdata(path, 2)


def test_wrdata_time_going_back(tmp_path):
    t = np.array([0.0, 1e-12, 2e-12, 1.5e-12, 3e-12])
    path = write_rows(tmp_path / "back.txt", zip(t, t))
    with pytest.raises(MeasureError, match="scale decreases"):
        read_wrdata(path, 1)


def test_table_failures(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("* only a comment\n\n")
    with pytest.raises(MeasureError, match="no data rows"):
        read_table(tmp_path / "empty.txt")
    (tmp_path / "garbled.txt").write_text("0 1\n1e-12 0.5\n2e-12 Error: timestep too small\n")
    with pytest.raises(MeasureError, match="line 3"):
        read_table(tmp_path / "garbled.txt")
    (tmp_path / "ragged.txt").write_text("0 1\n1e-12\n")
    with pytest.raises(MeasureError, match="columns"):
        read_table(tmp_path / "ragged.txt")


def test_printed_values():
    values = read_printed(CASES / "measure_log.txt", ["tring", "FOSC", "vmax"])
    assert values == {"tring": 2.001234e-10, "fosc": 4.996917e09, "vmax": 6.981200e-01}


def test_printed_failed_and_missing():
    with pytest.raises(MeasureError, match="failed: tdrop"):
        read_printed(CASES / "measure_log.txt", ["tring", "tdrop"])
    with pytest.raises(MeasureError, match="not printed: tcycle"):
        read_printed(CASES / "measure_log.txt", ["tcycle"])


def test_printed_failed_keeps_no_old_value(tmp_path):
    log = (CASES / "measure_log.txt").read_text() + "tdrop = 1.0e-10\n"
    path = tmp_path / "log.txt"
    path.write_text(log)
    with pytest.raises(MeasureError, match="failed"):
        read_printed(path, ["tdrop"])


def test_printed_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_printed(tmp_path / "absent.log", ["fosc"])


# Edges, periods and duty

def test_sine_crossings():
    f = 2.5e9
    t = np.linspace(0, 4 / f, 4001)
    v = 0.35 + 0.35 * np.sin(2 * math.pi * f * t)
    # 0.525 V is sin = 0.5, reached at 1/12 of a period rising and 5/12 falling
    rises = crossings(t, v, 0.525, "rise")
    falls = crossings(t, v, 0.525, "fall")
    assert rises == pytest.approx((np.arange(4) + 1 / 12) / f, abs=1e-15)
    assert falls == pytest.approx((np.arange(4) + 5 / 12) / f, abs=1e-15)
    assert periods(rises) == pytest.approx(np.full(3, 1 / f), rel=1e-6)
    assert frequency(rises) == pytest.approx(f, rel=1e-6)


def test_crossing_edge_name_checked():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        crossings(t, t, 0.5, "rising")


def test_duty_cycle_known():
    period = 200e-12
    t = np.linspace(0, 10 * period, 20001)
    v = square(t, period, 0.3 * period)
    assert duty_cycles(t, v, 0.35) == pytest.approx(np.full(9, 0.3), abs=1e-6)
    assert duty_cycles(t, 0.7 - v, 0.35) == pytest.approx(np.full(9, 0.7), abs=1e-6)


def test_edges_per_period():
    ring = np.arange(40) * TREF / 8
    ring = np.sort(np.append(ring, 2.5 * TREF + 1e-12))
    reference = np.arange(5) * TREF - 1e-12
    assert list(edges_per_period(reference, ring)) == [8, 8, 9, 8]


# Phase error

def locked_fb(errors):
    """fb rising edges whose 8th edge in each period lands errors[k] after reference edge k + 1."""
    edges = []
    for k, error in enumerate(errors):
        ring_period = (TREF + error) / 8
        start = k * TREF
        edges += [start + n * ring_period for n in range(1, 9)]
    return np.array(edges)


def test_phase_error_sign():
    errors = np.array([2e-12, 2e-12, -3e-12, 1e-12, -0.5e-12])
    reference = np.arange(1, 6) * TREF
    assert phase_errors(reference, locked_fb(errors)) == pytest.approx(errors, abs=1e-18)


def test_phase_error_missing_edge():
    fb = locked_fb(np.zeros(4))
    fb = np.delete(fb, 15)
    with pytest.raises(MeasureError, match="half a ring period"):
        phase_errors(np.arange(1, 5) * TREF, fb)


def test_max_abs_error_over_last_periods():
    errors = [20e-12, -9e-12, 1e-12, -3e-12, 2e-12]
    assert max_abs_error(errors, 3) == pytest.approx(3e-12)
    assert max_abs_error([20e-12, -9e-12, 2e-12, -3e-12, 1e-12], 3) == pytest.approx(3e-12)
    with pytest.raises(MeasureError):
        max_abs_error(errors, 6)


# Spur

def test_spur_of_sinusoidal_displacement():
    amplitude = 1e-12
    k = np.arange(8 * 6)
    deviations = amplitude * np.sin(2 * math.pi * k / 8 + 0.4)
    peak_phase = 2 * math.pi * FOUT * amplitude
    assert spur_from_pattern(deviations, FOUT) == pytest.approx(20 * math.log10(peak_phase / 2), abs=1e-6)


def test_spur_of_static_error_sawtooth():
    error = 3.6e-12
    deviations = np.tile(np.arange(8) * error / 8, 4) + 7e-12
    expected = 20 * math.log10(math.pi * FOUT * error / (8 * math.sin(math.pi / 8)))
    assert spur_from_pattern(deviations, FOUT) == pytest.approx(expected, abs=1e-6)
    # the budget's rule of thumb, 20 log10(f e), lies within 0.25 dB
    assert expected == pytest.approx(20 * math.log10(FOUT * error), abs=0.25)


def test_spur_ignores_mean_and_needs_whole_periods():
    assert spur_from_pattern(np.full(16, 5e-12), FOUT) < -200
    with pytest.raises(MeasureError, match="whole periods"):
        spur_from_pattern(np.zeros(12), FOUT)


@pytest.mark.parametrize("skip", [0, 3])
def test_spur_from_edge_times(skip):
    error = 2e-12
    edges = locked_fb(np.full(12, error)) + 1.234e-9
    expected = 20 * math.log10(math.pi * FOUT * error / (8 * math.sin(math.pi / 8)))
    assert spur_from_edges(edges[skip:]) == pytest.approx(expected, abs=1e-3)


def test_spur_grows_with_error():
    small = spur_from_edges(locked_fb(np.full(10, 1e-12)))
    large = spur_from_edges(locked_fb(np.full(10, -2e-12)))
    assert large - small == pytest.approx(20 * math.log10(2), abs=1e-3)


# Supply power

def test_supply_power_whole_periods():
    t = np.linspace(0, 5.3 * TREF, 53001)
    v = np.full_like(t, 0.7)
    drawn = 2e-3 + 1.5e-3 * np.sin(2 * math.pi * t / TREF) + 0.5e-3 * np.sin(2 * math.pi * 8 * t / TREF)
    reference = np.arange(6) * TREF + 0.2 * TREF
    assert supply_power(t, v, drawn, reference) == pytest.approx(1.4e-3, rel=1e-6)
    assert supply_power(t, v, drawn, reference, count=2) == pytest.approx(1.4e-3, rel=1e-6)
    with pytest.raises(MeasureError, match="sign"):
        supply_power(t, v, -drawn, reference)


def test_supply_power_takes_last_periods():
    t = np.linspace(0, 5.3 * TREF, 5301)
    v = np.full_like(t, 0.7)
    rising = 1e-3 * (1 + t / TREF)
    reference = np.arange(6) * TREF + 0.2 * TREF
    assert supply_power(t, v, rising, reference, count=2) == pytest.approx(0.7 * 5.2e-3, rel=1e-9)
    assert supply_power(t, v, rising, reference) == pytest.approx(0.7 * 3.7e-3, rel=1e-9)


def test_supply_power_window_checked():
    t = np.linspace(0, 2 * TREF, 2001)
    with pytest.raises(MeasureError):
        supply_power(t, np.full_like(t, 0.7), np.full_like(t, 1e-3), [0.5 * TREF, 2.5 * TREF])
    with pytest.raises(MeasureError):
        supply_power(t, np.full_like(t, 0.7), np.full_like(t, 1e-3), [0.0, TREF], count=2)


# Worst over runs

@pytest.mark.parametrize("values", [[1.0, -4.0, 3.0], [3.0, -4.0, 1.0], [-4.0, 3.0, 1.0]])
def test_worst_in_any_order(values):
    assert worst_magnitude(values) == 4.0
    assert worst_maximum(values) == 3.0
    assert worst_minimum(values) == -4.0


@pytest.mark.parametrize("values", [[math.nan, 1.0], [1.0, math.nan], []])
def test_worst_refuses_failed_run(values):
    for pick in (worst_magnitude, worst_maximum, worst_minimum):
        with pytest.raises(MeasureError):
            pick(values)
