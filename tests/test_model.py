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
    pump = [{"fref_hz": fref, "vctrl_v": vctrl, "source_a": 100e-6 * fref / 625e6, "sink_a": 98e-6 * fref / 625e6}
            for fref in (312.5e6, 625e6) for vctrl in (0.27, 0.42, 0.58)]
    return {"corner": "tt", "generator": "pawl.bench blocks", "vdd_v": 0.7, "rscale": 1.0, "cscale": 1.0,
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


def test_pump_current_is_held_proportional_to_fref_outside_the_measured_range(tmp_path):
    parameters = model.read_parameters(write(tmp_path, parameter_table()))
    assert model.pump_at(parameters, 700e6, 0.4) == pytest.approx((112e-6, 98e-6 * 700 / 625))
    assert model.pump_at(parameters, 250e6, 0.4) == pytest.approx((40e-6, 98e-6 * 250 / 625))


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
    "missing band": lambda table: table["bands"].pop(7),
    "repeated band": lambda table: table["bands"].__setitem__(7, copy.deepcopy(table["bands"][6])),
    "short curve": lambda table: table["bands"][3].update(freq_hz=table["bands"][3]["freq_hz"][:-1]),
    "curve out of order": lambda table: table["bands"][3].update(vctrl_v=table["bands"][3]["vctrl_v"][::-1]),
    "one pump frequency": lambda table: table.update(pump=table["pump"][:3]),
    "range out of order": lambda table: table.update(vlo_v=0.6),
    "unknown field": lambda table: table.update(extra=1),
    "bad trim": lambda table: table.update(icp_trim=5),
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
