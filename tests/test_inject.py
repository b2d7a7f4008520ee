import numpy as np
import pytest

from pawl import inject
from pawl.measure import MeasureError

VDD = 0.7
VRING = 0.58
PERIOD = 1.6e-9
START = 1.0e-9
ENABLE = START - PERIOD + 50e-12
EDGE = 10e-12


def square(t, rises, falls, high):
    """A wave that ramps up at each rise and down at each fall, EDGE long, from low."""
    events = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    level = np.zeros_like(t)
    state = 0.0
    for time, value in events:
        ramp = np.clip((t - time) / EDGE + 0.5, 0, 1)
        level = np.where(t >= time - EDGE / 2, state + (value - state) * ramp, level)
        state = value
    return high * level


def capture(flags, fast=0.05, close=40e-12, extra_edge=None):
    """Waveforms of a capture whose reference edges 1, 2, ... are taken where flags says so.

    The ring runs free, except that before a taken edge it stops high after
    its last rising edge and starts again from the edge. A taken edge has sel
    high from just after the ring's last falling edge before it until `close`
    after it.
    """
    ring = PERIOD / 8 / (1 + fast)
    flags = list(flags) + [True]
    closes_after = np.broadcast_to(close, len(flags))
    references = START + PERIOD * np.arange(len(flags) + 1)
    stop = references[-1] + 2 * ring
    t = np.arange(0, stop, 1e-12)
    rises, falls, opens, closes = [], [], [], []
    origin = 0.0
    for edge, taken, delay in zip(references, flags, closes_after):
        if not taken:
            continue
        own = [time for time in origin + ring * np.arange(1, 40) if time < edge]
        rises += own
        falls += list(origin + ring * (np.arange(1, len(own) + 1) - 0.5))
        opens.append(falls[-1] + 30e-12)
        closes.append(edge + delay)
        origin = edge
    falls += [time for time in origin + ring * (np.arange(1, 40) - 0.5) if time < stop - ring]
    rises += [time for time in origin + ring * np.arange(1, 40) if time < stop - ring]
    if extra_edge is not None:
        rises, falls = sorted(rises + [extra_edge]), sorted(falls + [extra_edge + ring / 5])
    fbp = square(t, rises, falls, VRING)
    refp = square(t, references, references + PERIOD / 2, VRING)
    sel = square(t, opens, closes, VDD)
    return t, fbp, refp, sel, ring


def taken(flags, periods=3, **options):
    t, fbp, refp, sel, ring = capture(flags, **options)
    return inject.injected(t, fbp, refp, sel, ENABLE, ring, periods, VDD)


def test_every_period_injected():
    assert taken([True, True, True]) == [True, True, True]
    assert taken([True, True, True], fast=0.015) == [True, True, True]
    assert taken([True, True, True], fast=0.08) == [True, True, True]


def test_a_missed_window_counts_once_wherever_it_falls():
    assert taken([True, False, True]) == [True, False, True]
    assert taken([False, True, True]) == [False, True, True]
    assert taken([True, True, False]) == [True, True, False]
    assert taken([True, False, True], fast=0.08) == [True, False, True]
    assert taken([True, False, True], fast=0.015) == [True, False, True]


def test_a_window_closed_by_the_time_out_is_a_miss():
    assert taken([True, True, True], close=[40e-12, 1e-9, 40e-12, 40e-12]) == [True, False, True]
    assert taken([True, True, True], close=[1e-9, 40e-12, 40e-12, 40e-12]) == [False, True, True]
    assert taken([True, True, True], close=140e-12) == [True, True, True]


def test_an_extra_ring_edge_is_a_miss():
    ring = PERIOD / 8 / 1.05
    extra = START + PERIOD + 3.6 * ring
    assert taken([True, True, True], extra_edge=extra) == [True, False, True]


def test_ring_at_half_or_twice_the_frequency_misses_every_period():
    t, fbp, refp, sel, ring = capture([True, True, True])
    slow = np.interp(t / 2, t, fbp)
    assert inject.injected(t, slow, refp, sel, ENABLE, ring, 3, VDD) == [False] * 3
    fast = np.interp((2 * t) % t[-1], t, fbp)
    assert inject.injected(t, fast, refp, sel, ENABLE, ring, 3, VDD) == [False] * 3


def test_swapped_reference_edge_misses():
    t, fbp, refp, sel, ring = capture([True, True, True])
    assert inject.injected(t, fbp, VRING - refp, sel, ENABLE, ring, 3, VDD) == [False] * 3


def test_missed_periods_from_a_file(tmp_path):
    t, fbp, refp, sel, ring = capture([True, False, True])
    path = tmp_path / "capture.txt"
    np.savetxt(path, np.column_stack((t, fbp, refp, sel)))
    assert inject.missed_periods(path, ENABLE, ring, 3, VDD) == 1


def test_too_few_reference_edges_fail():
    with pytest.raises(MeasureError):
        taken([True, True, True], periods=5)


def test_flat_reference_fails():
    t, fbp, refp, sel, ring = capture([True, True, True])
    with pytest.raises(MeasureError):
        inject.injected(t, fbp, np.zeros_like(refp), sel, ENABLE, ring, 3, VDD)


def test_garbled_and_missing_files_fail(tmp_path):
    path = tmp_path / "capture.txt"
    path.write_text("0 0.1 0.2 0.3\n1e-12 0.1 oops 0.3\n")
    with pytest.raises(MeasureError):
        inject.missed_periods(path, ENABLE, 190e-12, 3, VDD)
    with pytest.raises(MeasureError):
        inject.missed_periods(tmp_path / "none.txt", ENABLE, 190e-12, 3, VDD)
    path.write_text("0 0.1 0.2\n1e-12 0.1 0.2\n")
    with pytest.raises(MeasureError):
        inject.missed_periods(path, ENABLE, 190e-12, 3, VDD)


def test_phase_places_the_reference_fall_ahead_of_a_ring_edge():
    case = inject.Case(5.0e9, 0.05, 2, 5, 0.4, -3e9)
    ring = case.reference_period / 8 / 1.05
    free = inject.Free(0.4, 0.02e-9 + ring * np.arange(20), ring, 25e-12)
    for phase in (0.05, 0.3):
        fall, stop = inject.timing(case, free, phase)
        seen = fall + free.reference_latency
        lead = free.ring_edges[free.ring_edges > seen][0] - seen
        assert lead == pytest.approx(phase * ring, abs=1e-15)
        assert fall >= inject.FIRST_FALL * ring
        assert fall < inject.FIRST_FALL * ring + ring
        assert stop > seen + case.reference_period / 2 + inject.CHECKED_PERIODS * case.reference_period + ring / 2


def test_phase_needs_a_long_enough_free_run():
    case = inject.Case(5.0e9, 0.05, 2, 5, 0.4, -3e9)
    ring = case.reference_period / 8 / 1.05
    free = inject.Free(0.4, 0.02e-9 + ring * np.arange(3), ring, 25e-12)
    with pytest.raises(inject.BenchError):
        inject.timing(case, free, 0.3)


def test_every_corner_has_both_frequencies_and_errors():
    for corner in ("tt", "ss", "ff"):
        work = inject.cases(corner)
        assert sorted((case.frequency, case.fast) for case in work) == [
            (2.5e9, 0.015), (2.5e9, 0.08), (5.0e9, 0.015), (5.0e9, 0.08)]
    with pytest.raises(inject.BenchError):
        inject.cases("xx")
