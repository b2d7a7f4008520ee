from dataclasses import replace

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
    np.savetxt(path, np.column_stack((t, fbp, refp, sel, np.full_like(t, VRING))))
    assert inject.read_capture(path, "c", ENABLE, ring, 3, VDD).missed == 1


def test_too_few_reference_edges_fail():
    with pytest.raises(MeasureError):
        taken([True, True, True], periods=5)


def test_flat_reference_fails():
    t, fbp, refp, sel, ring = capture([True, True, True])
    with pytest.raises(MeasureError):
        inject.injected(t, fbp, np.zeros_like(refp), sel, ENABLE, ring, 3, VDD)


def test_garbled_and_missing_files_fail(tmp_path):
    path = tmp_path / "capture.txt"
    path.write_text("0 0.1 0.2 0.3 0.58\n1e-12 0.1 oops 0.3 0.58\n")
    with pytest.raises(MeasureError):
        inject.read_capture(path, "c", ENABLE, 190e-12, 3, VDD)
    with pytest.raises(MeasureError):
        inject.read_capture(tmp_path / "none.txt", "c", ENABLE, 190e-12, 3, VDD)


def write_capture(path, flags, vring=None):
    t, fbp, refp, sel, ring = capture(flags)
    vring = np.full_like(t, VRING) if vring is None else vring(t)
    np.savetxt(path, np.column_stack((t, fbp, refp, sel, vring)))
    return t, ring


def test_sixteen_periods_with_one_miss_at_period_twelve(tmp_path):
    flags = [True] * 11 + [False] + [True] * 4
    path = tmp_path / "capture.txt"
    _, ring = write_capture(path, flags)
    assert inject.read_capture(path, "c", ENABLE, ring, 16, VDD).missed == 1
    t, fbp, refp, sel, ring = capture(flags)
    assert inject.injected(t, fbp, refp, sel, ENABLE, ring, 16, VDD) == flags


def test_sixteen_periods_all_injected(tmp_path):
    path = tmp_path / "capture.txt"
    _, ring = write_capture(path, [True] * 16)
    assert inject.read_capture(path, "c", ENABLE, ring, 16, VDD).missed == 0


def test_a_record_cut_before_the_seventeenth_edge_fails(tmp_path):
    t, fbp, refp, sel, ring = capture([True] * 16)
    for end in (START + 15.5 * PERIOD, START + 16 * PERIOD + ring / 4):
        keep = t < end
        with pytest.raises(MeasureError):
            inject.injected(t[keep], fbp[keep], refp[keep], sel[keep], ENABLE, ring, 16, VDD)
    path = tmp_path / "capture.txt"
    keep = t < START + 15.5 * PERIOD
    np.savetxt(path, np.column_stack((t[keep], fbp[keep], refp[keep], sel[keep], np.full(keep.sum(), VRING))))
    with pytest.raises(MeasureError):
        inject.read_capture(path, "c", ENABLE, ring, 16, VDD)


def test_a_capture_record_without_vring_fails(tmp_path):
    t, fbp, refp, sel, ring = capture([True] * 16)
    path = tmp_path / "capture.txt"
    np.savetxt(path, np.column_stack((t, fbp, refp, sel)))
    with pytest.raises(MeasureError):
        inject.read_capture(path, "c", ENABLE, ring, 16, VDD)


def bump(at, width, height):
    """vring with a triangle of height rising from at over width and falling over the next width."""
    return lambda t: VRING + height * np.clip(1 - np.abs(t - at - width) / width, 0, None)


def test_first_hold_length_and_vring_rise():
    t = np.arange(0, 6e-9, 1e-12)
    sel = square(t, [0.5e-9], [1.23e-9], VDD)
    refp = square(t, [1.2e-9, 4.4e-9], [2.8e-9], VRING)
    vring = bump(0.5e-9, 0.7e-9, 12e-3)(t) + bump(3e-9, 0.5e-9, 30e-3)(t) - VRING
    hold, rise = inject.first_hold(t, refp, sel, vring, 0.1e-9, 0.2e-9, VDD)
    assert hold == pytest.approx(0.7e-9, abs=2e-12)
    assert rise == pytest.approx(12e-3, abs=0.1e-3)


def test_first_hold_needs_a_window():
    t = np.arange(0, 3e-9, 1e-12)
    refp = square(t, [1.2e-9], [2.8e-9], VRING)
    with pytest.raises(MeasureError):
        inject.first_hold(t, refp, np.zeros_like(t), np.full_like(t, VRING), 0.1e-9, 0.2e-9, VDD)
    sel = square(t, [1.5e-9], [1.6e-9], VDD)
    with pytest.raises(MeasureError):
        inject.first_hold(t, square(t, [1.2e-9], [1.4e-9], VRING), sel, np.full_like(t, VRING), 0.1e-9, 0.2e-9, VDD)


def test_worst_capture_in_either_order():
    small = inject.Capture("a", 0, 0.6e-9, 4e-3)
    large = inject.Capture("b", 1, 1.5e-9, 11e-3)
    assert inject.worst([small, large], "vring_rise").name == "b"
    assert inject.worst([large, small], "vring_rise").name == "b"
    assert inject.worst([small, large], "hold").name == "b"
    assert inject.worst([large, small], "hold").name == "b"
    with pytest.raises(inject.BenchError):
        inject.worst([], "hold")


def test_nearest_band_in_either_order():
    estimates = {(0, 0): 2.0e9, (1, 3): 2.62e9, (2, 0): 3.9e9}
    assert inject.nearest_code(estimates, 2.7e9) == (1, 3)
    assert inject.nearest_code(dict(reversed(list(estimates.items()))), 2.7e9) == (1, 3)
    # on a log scale 2.828 GHz lies as far from 2 as from 4 GHz
    assert inject.nearest_code({(1, 0): 4e9, (0, 5): 2e9}, 2 ** 1.5 * 1e9) == (0, 5)


def test_fine_estimates_are_geometric_between_the_probes():
    probes = {(coarse, fine): 1e9 * (coarse + 2) * (1.4 if fine else 1.0) for coarse in range(4) for fine in inject.PROBE_FINE}
    estimates = inject.fine_estimates(probes)
    assert estimates[1, 0] == pytest.approx(3e9)
    assert estimates[1, 7] == pytest.approx(4.2e9)
    assert estimates[1, 3] / estimates[1, 2] == pytest.approx(1.4 ** (1 / 7))
    assert len(estimates) == 32


def test_next_vctrl_steps():
    start = inject.next_vctrl([], 5.1e9, (0.42, 5.2e9))
    assert start == pytest.approx(0.42 + 0.1e9 / (0.55 * 5.2e9))
    assert inject.next_vctrl([(0.44, 5.2e9)], 5.1e9, (0.42, 5.0e9)) == pytest.approx(0.44 + 0.1e9 / (0.55 * 5.2e9))
    line = [(0.40, 5.2e9), (0.45, 5.0e9)]
    assert inject.next_vctrl(line, 5.1e9, (0.42, 5.0e9)) == pytest.approx(0.425)
    assert inject.next_vctrl(line[::-1], 5.1e9, (0.42, 5.0e9)) == pytest.approx(0.425)


def free_record(path, amps, edges=12, ring=200e-12):
    t = np.arange(0, edges * ring + 0.3e-9, 0.5e-12)
    fbp = VRING * (np.sin(2 * np.pi * (t - 0.05e-9) / ring) > 0)
    refp = square(t, [], [inject.FREE_FALL + 25e-12], VRING) + VRING * (t < inject.FREE_FALL + 25e-12)
    supply = np.full_like(t, VRING)
    np.savetxt(path, np.column_stack((t, fbp, refp, supply, supply - amps * inject.SENSE_OHMS)))


def test_free_run_period_latency_and_current(tmp_path):
    path = tmp_path / "free.txt"
    free_record(path, 0.2e-3)
    edges, period, latency, amps = inject.read_free(path)
    assert period == pytest.approx(200e-12, rel=1e-3)
    assert latency == pytest.approx(25e-12, abs=1e-12)
    assert amps == pytest.approx(0.2e-3, rel=1e-6)


def test_free_run_without_current_or_columns_fails(tmp_path):
    path = tmp_path / "free.txt"
    free_record(path, 0.0)
    with pytest.raises(inject.BenchError):
        inject.read_free(path)
    path.write_text("0 0.1 0.2 0.3\n1e-12 0.1 0.2 0.3\n")
    with pytest.raises(MeasureError):
        inject.read_free(path)


def test_settle_deck_drift_fails():
    nodes = ["vring", "xbias.drive"]
    text = "snap0 = 0.5852\nsnap1 = 0.31\ndrift_before = 0.5850\n"
    assert inject.settled_bias(text, nodes) == {"vring": 0.5852, "xbias.drive": 0.31}
    with pytest.raises(inject.BenchError):
        inject.settled_bias("snap0 = 0.5852\nsnap1 = 0.31\ndrift_before = 0.5840\n", nodes)
    with pytest.raises(inject.BenchError):
        inject.settled_bias("snap0 = 0.5852\ndrift_before = 0.5850\n", nodes)


def test_phase_places_the_reference_fall_ahead_of_a_ring_edge():
    case = inject.Case(5.0e9, 0.05)
    ring = case.reference_period / 8 / 1.05
    free = inject.Free(0.4, 0.02e-9 + ring * np.arange(20), ring, 25e-12, 0.2e-3)
    for phase in (0.05, 0.3):
        fall, stop = inject.timing(case, free, phase, inject.CAPTURE_PERIODS)
        seen = fall + free.reference_latency
        lead = free.ring_edges[free.ring_edges > seen][0] - seen
        assert lead == pytest.approx(phase * ring, abs=1e-15)
        assert fall >= inject.FIRST_FALL * ring
        assert fall < inject.FIRST_FALL * ring + ring
        assert stop > seen + case.reference_period / 2 + inject.CAPTURE_PERIODS * case.reference_period + ring / 2


def test_phase_needs_a_long_enough_free_run():
    case = inject.Case(5.0e9, 0.05)
    ring = case.reference_period / 8 / 1.05
    free = inject.Free(0.4, 0.02e-9 + ring * np.arange(3), ring, 25e-12, 0.2e-3)
    with pytest.raises(inject.BenchError):
        inject.timing(case, free, 0.3, inject.CAPTURE_PERIODS)


def test_both_frequencies_and_errors():
    assert sorted((case.frequency, case.fast) for case in inject.cases()) == [
        (2.5e9, 0.015), (2.5e9, 0.08), (5.0e9, 0.015), (5.0e9, 0.08)]


def test_case_missed_counts_the_long_run_and_the_other_phase():
    late = inject.Capture("capture_f5_fast8_late", 0, 0.47e-9, 4.2e-3)
    early = inject.Capture("capture_f5_fast8_early", 1, 0.62e-9, 5.5e-3)
    full = inject.Capture("capture_f5_fast8_early_full", 2, 0.62e-9, 5.5e-3)
    assert inject.case_missed([late, early], full) == 2
    assert inject.case_missed([early, late], full) == 2
    assert inject.case_missed([early, replace(late, missed=1)], full) == 3
    with pytest.raises(inject.BenchError):
        inject.case_missed([late, early], inject.Capture("capture_f2p5_fast8_early_full", 0, 1e-9, 5e-3))


def test_the_long_run_goes_to_the_phase_that_lifted_vring_more():
    late = inject.Capture("capture_f2p5_fast8_late", 0, 1.36e-9, 6.9e-3)
    early = inject.Capture("capture_f2p5_fast8_early", 0, 1.27e-9, 6.4e-3)
    assert inject.worst([late, early], "vring_rise") is late
    assert inject.worst([early, late], "vring_rise") is late
