import copy
import json
import math
from dataclasses import replace

import numpy as np
import pytest

from pawl import model
from pawl.model import Loop, ModelError

FREF = 625e6


def loop_with_gain(gain, c_ripple=0.0, r_filter=5e3, fref=FREF):
    """A loop whose G is `gain`, set through the ring gain; with no ripple capacitor it is first order."""
    ring_freq, icp, c_main = 8 * fref, 100e-6, 380e-15
    ring_gain = -gain * ring_freq ** 2 * (c_ripple + c_main) / (8 * icp)
    return Loop(fref=fref, ring_gain=ring_gain, ring_freq=ring_freq, icp=icp, r_filter=r_filter,
                c_ripple=c_ripple, c_main=c_main, reset_width=20e-12)


def first_order_bandwidth_pct(gain):
    """-3 dB point of G z^-1 / (1 - (1 - G) z^-1), solved by hand."""
    a = 1 - gain
    return 100 * math.acos((1 + a * a - 2 * gain * gain) / (2 * a)) / (2 * math.pi)


# Loop gain

def test_period_gain_of_the_architecture_example():
    # 1.6 GHz/V at 5 GHz, 100 uA into 380 fF at 625 MHz: G = k Icp / (C fref) with k = 0.32 /V
    loop = Loop(fref=FREF, ring_gain=-1.6e9, ring_freq=5e9, icp=100e-6, r_filter=5e3, c_ripple=30e-15,
                c_main=350e-15, reset_width=20e-12)
    assert model.period_gain(loop) == pytest.approx(0.32 * 100e-6 / (380e-15 * FREF), rel=1e-12)


def test_the_rings_varactors_add_to_the_main_capacitor():
    # 20 fF of varactors on 350 fF at vctrl and 30 fF at vcp: G falls by 380 / 400
    loop = Loop(fref=FREF, ring_gain=-1.6e9, ring_freq=5e9, icp=100e-6, r_filter=5e3, c_ripple=30e-15,
                c_main=350e-15, reset_width=20e-12)
    loaded = replace(loop, c_ring=20e-15)
    assert model.period_gain(loaded) == pytest.approx(model.period_gain(loop) * 380 / 400, rel=1e-12)
    # the ripple pole takes 30 fF in series with 370 fF
    same = replace(loop, c_main=370e-15)
    assert model.filter_settling(loaded) == pytest.approx(model.filter_settling(same), rel=1e-12)
    assert model.step_errors(loaded, 12, -0.02) == pytest.approx(model.step_errors(same, 12, -0.02), rel=1e-12)


def test_a_negative_ring_load_fails():
    with pytest.raises(ModelError, match="ring"):
        model.filter_settling(replace(loop_with_gain(0.25, c_ripple=30e-15), c_ring=-1e-15))


def test_a_ring_that_speeds_up_with_vctrl_has_negative_gain():
    loop = loop_with_gain(0.25)
    flipped = replace(loop, ring_gain=-loop.ring_gain)
    assert model.period_gain(flipped) == pytest.approx(-0.25)
    with pytest.raises(ModelError):
        model.bandwidth_pct(flipped)
    with pytest.raises(ModelError):
        model.phase_margin_deg(flipped)


# Closed-form first-order loop

@pytest.mark.parametrize("gain, share", [(0.099, 1 / 60), (0.456, 1 / 10)])
def test_first_order_bandwidth_edges(gain, share):
    assert model.bandwidth_pct(loop_with_gain(gain)) == pytest.approx(100 * share, rel=0.01)


@pytest.mark.parametrize("gain", [0.05, 0.14, 0.25, 0.38])
def test_first_order_bandwidth_against_the_closed_form(gain):
    assert model.bandwidth_pct(loop_with_gain(gain)) == pytest.approx(first_order_bandwidth_pct(gain), rel=1e-6)


@pytest.mark.parametrize("gain", [0.1, 0.25, 0.45])
def test_first_order_phase_margin(gain):
    # |G / (e^jw - 1)| = 1 at 2 sin(w/2) = G, where the phase is -90 - w/2 degrees
    crossover = 2 * math.asin(gain / 2)
    expected = 90 - math.degrees(crossover) / 2
    assert model.phase_margin_deg(loop_with_gain(gain)) == pytest.approx(expected, abs=1e-6)


def test_open_loop_is_the_first_order_integrator():
    transfer = model.open_loop(loop_with_gain(0.2))
    assert transfer.dt == pytest.approx(1 / FREF)
    z = np.exp(0.3j)
    assert complex(transfer(z)) == pytest.approx(0.2 / (z - 1), rel=1e-9)


def test_open_loop_matches_the_response_with_a_ripple_pole():
    loop = loop_with_gain(0.3, c_ripple=30e-15, r_filter=20e3)
    transfer = model.open_loop(loop)
    for omega in (0.01, 0.3, 2.0):
        assert complex(transfer(np.exp(1j * omega))) == pytest.approx(complex(model.loop_response(loop, omega)), rel=1e-9)


# Ripple pole

def test_phase_margin_falls_as_the_ripple_pole_nears_crossover():
    margins = [model.phase_margin_deg(loop_with_gain(0.3, c_ripple=30e-15, r_filter=r)) for r in (0, 5e3, 30e3, 100e3, 300e3)]
    assert margins[0] == pytest.approx(90 - math.degrees(2 * math.asin(0.15)) / 2, abs=1e-6)
    assert all(later < earlier - 0.5 for earlier, later in zip(margins, margins[1:]))
    assert margins[-1] < 55


def test_ripple_pole_settling_shares():
    # a ripple time constant of exactly one reference period
    loop = loop_with_gain(0.3, c_ripple=40e-15, r_filter=1.0)
    series = 40e-15 * 380e-15 / 420e-15
    loop = replace(loop, r_filter=1 / (FREF * series))
    p, phi = model.filter_settling(loop)
    assert p == pytest.approx(math.exp(-1))
    assert phi == pytest.approx(1 - math.exp(-1))


# Step response

@pytest.mark.parametrize("gain", [0.12, 0.4])
def test_step_errors_follow_the_closed_form(gain):
    loop = loop_with_gain(gain)
    errors = model.step_errors(loop, 40, 0.02)
    first = 1 / (FREF * 1.02) - 1 / FREF
    expected = first * (1 - gain) ** np.arange(40)
    assert errors == pytest.approx(expected, rel=1e-9, abs=1e-18)


def test_step_up_makes_the_ring_late_and_down_early():
    loop = loop_with_gain(0.25, c_ripple=30e-15)
    up = model.step_errors(loop, 30, 0.02)
    down = model.step_errors(loop, 30, -0.02)
    assert up[0] == pytest.approx(-0.02 / 1.02 / FREF)
    assert down[0] == pytest.approx(0.02 / 0.98 / FREF)
    assert np.all(up < 0) and np.all(down > 0)
    assert abs(up[-1]) < 0.01 * abs(up[0])


def test_ripple_pole_slows_the_first_correction():
    plain = model.step_errors(loop_with_gain(0.3), 3, 0.02)
    slow = model.step_errors(loop_with_gain(0.3, c_ripple=30e-15, r_filter=100e3), 3, 0.02)
    assert plain[1] / plain[0] == pytest.approx(0.7)
    assert slow[1] / slow[0] > 0.75


# Tracker

def test_tracker_moves_vctrl_the_way_that_slows_a_fast_ring():
    loop = loop_with_gain(0.25)
    tracker = model.Tracker(loop, 0.4)
    fast = tracker.advance(10e-12, True)
    assert fast == pytest.approx(0.4 + 100e-6 * (10e-12 + 20e-12) / 380e-15 - 100e-6 * 20e-12 / 380e-15)
    slow = model.Tracker(loop, 0.4).advance(-10e-12, True)
    assert slow == pytest.approx(0.4 - 100e-6 * 10e-12 / 380e-15)
    assert model.Tracker(loop, 0.4).advance(10e-12, False) == 0.4


def test_tracker_ripple_pole_delivers_the_charge_over_periods():
    loop = loop_with_gain(0.25, c_ripple=30e-15, r_filter=200e3)
    tracker = model.Tracker(loop, 0.4)
    first = tracker.advance(10e-12, True)
    later = [tracker.advance(0.0, False) for _ in range(30)]
    settled = 0.4 + 100e-6 * 10e-12 / 410e-15
    assert 0.4 < first < later[0] < later[-1]
    assert later[-1] == pytest.approx(settled, rel=1e-6)


def test_unequal_pump_currents_leave_a_static_error():
    loop = replace(loop_with_gain(0.25), source_minus_sink=4e-6)
    # source 102 uA, sink 98 uA, 20 ps reset: 80 aC a period, cancelled by a slow ring
    expected = -4e-6 * 20e-12 / 98e-6
    assert model.static_error(loop) == pytest.approx(expected)
    tracker = model.Tracker(loop, 0.4)
    start = tracker.advance(expected, True)
    assert tracker.advance(expected, True) == pytest.approx(start, abs=1e-15)
    flipped = replace(loop, source_minus_sink=-4e-6)
    assert model.static_error(flipped) == pytest.approx(4e-6 * 20e-12 / 98e-6)


def test_measured_zero_error_charge_replaces_the_reset_term():
    loop = replace(loop_with_gain(0.25), source_minus_sink=4e-6, offset_charge=-0.2e-15)
    assert model.loop_charge(loop, 0.0) == -0.2e-15
    assert model.loop_charge(loop, 10e-12) == pytest.approx(-0.2e-15 + 102e-6 * 10e-12)
    assert model.loop_charge(loop, -10e-12) == pytest.approx(-0.2e-15 - 98e-6 * 10e-12)
    assert model.static_error(loop) == pytest.approx(0.2e-15 / 102e-6)


def test_charge_curve_in_and_beyond_its_points():
    curve = ((-100e-12, 0.0, 100e-12), (-10e-15, 0.0, 6e-15))
    loop = replace(loop_with_gain(0.25), offset_charge=-0.1e-15, charge_curve=curve)
    assert model.loop_charge(loop, 50e-12) == pytest.approx(-0.1e-15 + 3e-15)
    assert model.loop_charge(loop, -50e-12) == pytest.approx(-0.1e-15 - 5e-15)
    assert model.loop_charge(loop, 200e-12) == pytest.approx(-0.1e-15 + 12e-15)
    assert model.loop_charge(loop, -200e-12) == pytest.approx(-0.1e-15 - 20e-15)


def test_a_sagging_charge_curve_slows_a_large_step():
    loop = loop_with_gain(0.25)
    linear = model.step_errors(loop, 5, 0.04)
    sagging = replace(loop, charge_curve=((-100e-12, 0.0, 100e-12), (-5e-15, 0.0, 5e-15)))
    slow = model.step_errors(sagging, 5, 0.04)
    # 100 uA would give 10 fC for 100 ps, the curve only half of it
    assert linear[1] / linear[0] == pytest.approx(0.75)
    assert slow[0] == linear[0] and slow[1] / slow[0] == pytest.approx(0.875)


def test_pump_charge_in_both_orders():
    assert model.pump_charge(5e-12, 110e-6, 90e-6, 20e-12) == pytest.approx(110e-6 * 25e-12 - 90e-6 * 20e-12)
    assert model.pump_charge(-5e-12, 110e-6, 90e-6, 20e-12) == pytest.approx(110e-6 * 20e-12 - 90e-6 * 25e-12)
    assert model.pump_charge(5e-12, 90e-6, 110e-6, 20e-12) == pytest.approx(90e-6 * 25e-12 - 110e-6 * 20e-12)


def test_tracker_rests_at_a_rail():
    tracker = model.Tracker(loop_with_gain(0.25), 0.6, rails=(0.0, 0.7))
    for _ in range(20):
        level = tracker.advance(100e-12, True)
    assert level == 0.7


# Parameter file

def parameter_table():
    """A small, valid parameter table: straight bands and a flat pump."""
    bands = []
    for coarse in range(4):
        for fine in range(8):
            voltage = np.linspace(0.3, 0.55, 11)
            top = 2.6e9 * 1.3 ** coarse * 1.07 ** fine
            bands.append({"coarse": coarse, "fine": fine, "vctrl_v": list(voltage),
                          "freq_hz": list(top * (1 - 0.5 * (voltage - 0.3)))})
    pump = [{"fref_hz": fref, "vctrl_v": vctrl, "source_a": 100e-6 * fref / 625e6, "sink_a": 98e-6 * fref / 625e6,
             "zero_error_charge_c": -0.1e-15 * vctrl / 0.42} for fref in (312.5e6, 625e6) for vctrl in (0.27, 0.42, 0.58)]
    curves = [{"fref_hz": fref, "vctrl_v": 0.42, "error_s": [-100e-12, -10e-12, 0.0, 10e-12, 100e-12],
               "charge_c": [-8e-15 * fref / 625e6, -0.98e-15 * fref / 625e6, 0.0, 1e-15 * fref / 625e6,
                            6e-15 * fref / 625e6]} for fref in (312.5e6, 625e6)]
    return {"corner": "tt", "generator": "pawl.bench blocks", "charge_curves": curves, "vdd_v": 0.7, "rscale": 1.0, "cscale": 1.0,
            "vlo_v": 0.27, "vhi_v": 0.58, "preset_middle_v": 0.42, "preset_fast_v": 0.35, "icp_trim": 2,
            "reset_width_s": 20e-12, "bands": bands, "pump": pump,
            "filter": {"r_ohm": 5e3, "c_ripple_f": 30e-15, "c_main_f": 350e-15}}


def write(tmp_path, table, text=None):
    path = tmp_path / "model.json"
    path.write_text(text if text is not None else json.dumps(table))
    return path


def test_parameter_file_reads_back(tmp_path):
    parameters = model.read_parameters(write(tmp_path, parameter_table()))
    assert parameters.corner == "tt" and len(parameters.bands) == 32
    assert parameters.inner == pytest.approx((0.301, 0.549))
    loop = model.loop_at(parameters, (2, 4), 0.4)
    top = 2.6e9 * 1.3 ** 2 * 1.07 ** 4
    assert loop.ring_freq == pytest.approx(top * 0.95)
    assert loop.ring_gain == pytest.approx(-0.5 * top)
    assert loop.fref == pytest.approx(loop.ring_freq / 8)
    assert loop.icp == pytest.approx(99e-6 * loop.fref / 625e6)
    assert loop.source_minus_sink == pytest.approx(2e-6 * loop.fref / 625e6)
    assert loop.offset_charge == pytest.approx(-0.1e-15 * 0.4 / 0.42)
    # the 625 MHz curve, scaled from 99 uA at 0.42 V to this loop's current
    scale = loop.icp / 99e-6
    assert loop.charge_curve[1] == pytest.approx(tuple(scale * value for value in (-8e-15, -0.98e-15, 0.0, 1e-15, 6e-15)))
    assert model.static_error(loop) == pytest.approx(0.1e-15 * 0.4 / 0.42 / (100e-6 * loop.fref / 625e6))


def test_pump_current_is_held_proportional_to_fref_outside_the_measured_range(tmp_path):
    parameters = model.read_parameters(write(tmp_path, parameter_table()))
    charge = -0.1e-15 * 0.4 / 0.42
    assert model.pump_at(parameters, 700e6, 0.4) == pytest.approx((112e-6, 98e-6 * 700 / 625, charge))
    assert model.pump_at(parameters, 250e6, 0.4) == pytest.approx((40e-6, 98e-6 * 250 / 625, charge))


def garbled(change):
    table = parameter_table()
    change(table)
    return table


BROKEN = {
    "missing corner": lambda table: table.pop("corner"),
    "missing filter R": lambda table: table["filter"].pop("r_ohm"),
    "text for a number": lambda table: table.update(vlo_v="0.27"),
    "not a number": lambda table: table.update(reset_width_s=float("nan")),
    "negative current": lambda table: table["pump"][0].update(sink_a=-1e-6),
    "missing zero charge": lambda table: table["pump"][2].pop("zero_error_charge_c"),
    "missing band": lambda table: table["bands"].pop(7),
    "repeated band": lambda table: table["bands"].__setitem__(7, copy.deepcopy(table["bands"][6])),
    "short curve": lambda table: table["bands"][3].update(freq_hz=table["bands"][3]["freq_hz"][:-1]),
    "curve out of order": lambda table: table["bands"][3].update(vctrl_v=table["bands"][3]["vctrl_v"][::-1]),
    "one pump frequency": lambda table: table.update(pump=table["pump"][:3]),
    "range out of order": lambda table: table.update(vlo_v=0.6),
    "unknown field": lambda table: table.update(extra=1),
    "bad trim": lambda table: table.update(icp_trim=5),
    "no charge curve": lambda table: table.update(charge_curves=[]),
    "curve not through zero": lambda table: table["charge_curves"][0]["charge_c"].__setitem__(2, 1e-17),
    "curve falling": lambda table: table["charge_curves"][1]["charge_c"].__setitem__(4, 0.5e-15),
    "curve missing errors": lambda table: table["charge_curves"][1].pop("error_s"),
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_garbled_parameter_file_fails(tmp_path, name):
    with pytest.raises(ModelError):
        model.read_parameters(write(tmp_path, garbled(BROKEN[name])))


@pytest.mark.parametrize("text", ["", "{", '{"corner": "tt"}', "[]"])
def test_truncated_parameter_file_fails(tmp_path, text):
    with pytest.raises(ModelError):
        model.read_parameters(write(tmp_path, None, text))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model.read_parameters(tmp_path / "absent.json")


# Band search

def search_table():
    table = {}
    for coarse in range(4):
        for fine in range(8):
            middle = 2.0e9 * 1.3 ** coarse * 1.07 ** fine
            table[coarse, fine] = (middle, 1.035 * middle)
    return table


def test_search_keeps_the_slowest_fast_enough_fine_code():
    # coarse 2 at fine 4 counts 81 (fast), coarse 1 counts 62; at the fast tap fine 4 counts 64 and fine 5 counts 69
    assert model.search(search_table(), 3.5e9, centre=4) == (1, 5)


def test_search_count_slips_move_the_choice():
    table = search_table()
    target = table[1, 4][0] * 64 / 64.6
    # coarse 0 is kept, but even its fine 7 counts 63 at the fast tap, so coarse 1 is searched
    assert model.search(table, target, centre=4) == (1, 4)
    assert model.search(table, target, (0, -1, 0, 0, 0), centre=4)[0] == 1

    # fine 5 at the fast tap counts exactly 66, which only the second fine step reads
    target = table[1, 5][1] * 64 / 66.3
    assert model.search(table, target, centre=4) == (1, 5)
    assert model.search(table, target, (0, 0, 0, -1, 0), centre=4) == (1, 6)
    assert model.search(table, target, (0, 0, 0, 0, -1), centre=4) == (1, 5)


def test_search_result_is_monotonic_in_the_target():
    table = search_table()
    frequencies = [table[model.search(table, target, centre=4)][1] for target in np.geomspace(2.2e9, 6e9, 400)]
    assert np.all(np.diff(frequencies) >= 0)


def test_kept_bands_reach_their_targets(tmp_path):
    parameters = model.read_parameters(write(tmp_path, parameter_table()))
    targets = np.geomspace(2.5e9, 5.0e9, 200)
    kept, failures, _ = model.kept_bands(parameters, targets)
    assert failures == []
    low, high = parameters.inner
    for code, reached in kept.items():
        curve = model.band_curve(parameters, code)
        assert all(curve(high) <= target <= curve(low) for target in reached)
    assert len(kept) > 8
    assert {target for targets_of_band in kept.values() for target in targets_of_band} == set(targets.tolist())


def test_unreachable_target_keeps_no_band(tmp_path):
    parameters = model.read_parameters(write(tmp_path, parameter_table()))
    kept, failures, retried = model.kept_bands(parameters, [1.0e9])
    assert kept == {} and len(failures) == 3 ** 5 and retried == 3 ** 5


def test_retry_steps_toward_the_limit():
    table = search_table()
    assert model.retry(table, (1, 3), 3.0e9, True, (0,) * 5) == (1, 4)
    assert model.retry(table, (1, 3), 3.0e9, False, (0,) * 5) == (1, 2)
    # at fine's end the coarse code steps and the fine steps run again
    target = table[2, 2][1] * 64 / 67
    assert model.retry(table, (1, 7), target, True, (0,) * 5) == (2, 2)
    assert model.retry(table, (3, 7), 9e9, True, (0,) * 5) is None
    assert model.retry(table, (0, 0), 1e9, False, (0,) * 5) is None


def test_a_slow_coarse_choice_moves_up_before_capture(tmp_path):
    # a centre code of 7 makes the coarse step keep a code too slow for targets just above it
    parameters = model.read_parameters(write(tmp_path, parameter_table()))
    targets = np.geomspace(2.5e9, 5.0e9, 100)
    table = model.band_table(parameters)
    slow = [target for target in targets
            if model.count(table, model.search(table, target, centre=7), 1, target, 0) < model.FAST_COUNT]
    assert slow == []
    kept, failures, _ = model.kept_bands(parameters, targets, centre=7)
    assert failures == []


def test_search_fails_above_the_top_band():
    table = search_table()
    assert model.search(table, 2 * table[3, 7][1], centre=4) is None


# Tracking rows

@pytest.mark.parametrize("order", [1, -1])
def test_tracking_rows_pick_the_worst_in_either_order(order):
    cases = {"narrow": loop_with_gain(0.12, c_ripple=30e-15), "wide": loop_with_gain(0.4, c_ripple=30e-15, r_filter=60e3)}
    rows = model.tracking_rows(dict(list(cases.items())[::order]))
    assert rows["period_gain_min"] == (pytest.approx(0.12), "narrow")
    assert rows["period_gain_max"] == (pytest.approx(0.4), "wide")
    assert rows["bw_min_pct"][1] == "narrow" and rows["bw_max_pct"][1] == "wide"
    assert rows["bw_min_pct"][0] < rows["bw_max_pct"][0]
    assert rows["pm_min_deg"][1] == "wide"


def test_tracking_cases_lock_the_reference_to_the_ring(tmp_path):
    parameters = model.read_parameters(write(tmp_path, parameter_table()))
    cases = model.tracking_cases(parameters, [(1, 3)])
    assert len(cases) == 2
    for (code, vctrl), loop in cases.items():
        assert vctrl in parameters.inner
        assert loop.fref == pytest.approx(model.band_curve(parameters, code)(vctrl) / 8)


# Tracking over a grid

def test_grid_cases_cover_the_middle_80_percent_at_the_locked_reference(tmp_path):
    parameters = model.read_parameters(write(tmp_path, parameter_table()))
    cases = model.grid_cases(parameters, [(0, 0), (1, 7)])
    assert len(cases) == 2 * model.GRID_POINTS
    levels = sorted({vctrl for _, vctrl in cases})
    assert levels == pytest.approx(list(np.linspace(*parameters.inner, model.GRID_POINTS)))
    for (code, vctrl), loop in cases.items():
        assert loop.fref == pytest.approx(model.band_curve(parameters, code)(vctrl) / 8)
    references = [loop.fref for loop in cases.values()]
    assert min(references) < 312.5e6 < 625e6 < max(references)


def test_grid_cases_find_a_worst_case_between_the_ends(tmp_path):
    # a band whose gain is lowest in the middle: the ends alone miss the narrowest bandwidth
    table = parameter_table()
    for band in table["bands"]:
        voltage = np.array(band["vctrl_v"])
        top = band["freq_hz"][0]
        band["freq_hz"] = list(top * (1 - 0.5 * (voltage - 0.3) - 8 * (voltage - 0.425) ** 3))
    parameters = model.read_parameters(write(tmp_path, table))
    ends = model.tracking_rows(model.tracking_cases(parameters, [(0, 0), (1, 7)]))
    grid = model.tracking_rows(model.grid_cases(parameters, [(0, 0), (1, 7)]))
    assert grid["bw_min_pct"][0] < ends["bw_min_pct"][0]
    assert parameters.inner[0] < grid["bw_min_pct"][1][1] < parameters.inner[1]


def test_grid_cases_refuse_a_band_that_does_not_cover_the_middle_80_percent(tmp_path):
    table = parameter_table()
    band = table["bands"][0]
    band["vctrl_v"], band["freq_hz"] = band["vctrl_v"][:-1], band["freq_hz"][:-1]
    band["vctrl_v"][-1] = 0.54
    parameters = model.read_parameters(write(tmp_path, table))
    with pytest.raises(ModelError, match="do not cover"):
        model.grid_cases(parameters, [(0, 0), (1, 7)])


def test_grid_cases_must_reach_both_reference_frequencies(tmp_path):
    parameters = model.read_parameters(write(tmp_path, parameter_table()))
    with pytest.raises(ModelError, match="short of"):
        model.grid_cases(parameters, [(1, 3)])
    with pytest.raises(ModelError, match="too coarse"):
        model.grid_cases(parameters, [(0, 0), (1, 7)], points=8)


# Recorded tables

def test_a_recorded_table_names_its_source(tmp_path):
    table = parameter_table() | {"source": "make tables, blocks bench at tt, schematic"}
    parameters = model.read_parameters(write(tmp_path, table))
    assert parameters.source == "make tables, blocks bench at tt, schematic"
    assert model.read_parameters(write(tmp_path, parameter_table())).source == ""


@pytest.mark.parametrize("source", ["", "  ", 3, None])
def test_a_garbled_source_fails(tmp_path, source):
    with pytest.raises(ModelError, match="source"):
        model.read_parameters(write(tmp_path, parameter_table() | {"source": source}))
