import json
from pathlib import Path

import numpy as np
import pytest

from pawl import bench, model, parameters
from pawl import corner as corners
from pawl.measure import MeasureError
from pawl.parameters import ParameterError

FREF = 625e6


def write_wrdata(path, t, *vectors):
    path.write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in zip(t, *vectors)))
    return path


# Pump charge per period

CAPACITORS = (30e-15, 350e-15)


def pump_run(tmp_path, charge, errors=parameters.CURVE_ERRORS, zero=-0.1e-15):
    """Filter voltages with each period's charge landing on the ripple capacitor and leaking to the main one.

    charge maps an error to the pump's charge for it.
    """
    times = [parameters.comparison_time(index, FREF) for index in range(1, len(errors) + 1)]
    t = np.arange(0, times[-1] + 1 / FREF, 1e-12)
    ripple, main = np.full_like(t, 0.4), np.full_like(t, 0.4)
    total = sum(CAPACITORS)
    for time, error in zip(times, errors):
        kick = charge(error) + zero
        after = t >= time
        settled = kick / total
        missing = (kick / CAPACITORS[0] - settled) * np.exp(-(t[after] - time) / 150e-12)
        ripple[after] += settled + missing
        main[after] += settled - missing * CAPACITORS[0] / CAPACITORS[1]
    write_wrdata(tmp_path / "pump.txt", t, ripple, main)
    return times


def test_period_charges_read_the_filter(tmp_path):
    times = pump_run(tmp_path, lambda error: 100e-6 * error)
    charges = parameters.period_charges(tmp_path, FREF, times, CAPACITORS)
    expected = [100e-6 * error - 0.1e-15 for error in parameters.CURVE_ERRORS]
    assert charges == pytest.approx(expected, abs=1e-19)


@pytest.mark.parametrize("source, sink", [(110e-6, 95e-6), (95e-6, 110e-6)])
def test_small_signal_currents_in_both_orders(tmp_path, source, sink):
    times = pump_run(tmp_path, lambda error: (source if error > 0 else sink) * error, parameters.LEVEL_ERRORS)
    response = parameters.pump_response(parameters.LEVEL_ERRORS, parameters.period_charges(tmp_path, FREF, times, CAPACITORS))
    found = parameters.small_signal(response)
    assert found == pytest.approx((source, sink, -0.1e-15), rel=1e-6)


def test_charge_curve_of_a_sagging_pump(tmp_path):
    def sagging(error):
        return 150e-6 * error / (1 + abs(error) / 60e-12)

    times = pump_run(tmp_path, sagging)
    response = parameters.pump_response(parameters.CURVE_ERRORS, parameters.period_charges(tmp_path, FREF, times, CAPACITORS))
    errors, charges = parameters.charge_curve(response)
    assert errors == sorted(set(parameters.CURVE_ERRORS))
    assert charges == pytest.approx([sagging(error) for error in errors], abs=1e-19)
    assert parameters.small_signal(response)[0] == pytest.approx(150e-6 / (1 + 1 / 6), rel=1e-6)


def test_baseline_drift_cancels(tmp_path):
    errors = parameters.LEVEL_ERRORS
    charges = np.array([100e-6 * error for error in errors]) + np.linspace(-0.2e-15, 0.2e-15, len(errors))
    source, sink, zero = parameters.small_signal(parameters.pump_response(errors, charges))
    assert source == pytest.approx(100e-6) and sink == pytest.approx(100e-6)


def test_positive_error_brings_fb_early():
    references, feedback = parameters.detector_edges([1e-9, 2.6e-9], [30e-12, -10e-12])
    assert references == [1e-9, 2.6e-9]
    assert feedback == [pytest.approx(0.97e-9), pytest.approx(2.61e-9)]


def test_the_pump_deck_drives_the_pfd_and_its_dn_turns_on_the_source(cell_setting):
    cell_setting.vdd = 0.735
    deck, times = parameters.pump_deck(cell_setting, FREF, 0.45, 9.3e-12, {"vring": 0.58}, (0.0, 30e-12, 0.0))
    assert "Xpfd ref fb win vdd 0 up upb dn dnb in_window vdd 0 pfd" in deck
    assert "Xpump dn dnb up upb iref" in deck
    assert "pfd_outpair" not in deck
    # fb's second pulse rises 30 ps ahead of ref's, both from 20 ps edges
    def rises(name):
        words = next(line for line in deck.splitlines() if line.startswith(f"V{name} ")).split()[3:]
        times = [float(word.removeprefix("pwl(")) for word in words[::2]]
        return [(times[1 + 4 * index] + times[2 + 4 * index]) / 2 for index in range(3)]

    assert np.subtract(rises("pfd_ref"), rises("pfd_fb")) == pytest.approx([0.0, 30e-12, 0.0], abs=1e-15)
    assert len(times) == 3


@pytest.mark.parametrize("width", [9.3e-12, 10e-12])
def test_a_pulse_no_longer_than_its_edges_fails(width):
    # at ff the old pump deck's 9.3 ps reset pulses with 10 ps edges gave a pwl running back in time
    with pytest.raises(ParameterError, match="edges"):
        parameters.pulses([1e-9], width, 10e-12)
    assert len(parameters.pulses([1e-9], 10.1e-12, 10e-12)) == 5


def test_swapped_pump_sign_fails():
    charges = np.array([-100e-6 * error for error in parameters.LEVEL_ERRORS])
    with pytest.raises(ParameterError):
        parameters.small_signal(parameters.pump_response(parameters.LEVEL_ERRORS, charges))


def test_falling_charge_curve_fails():
    response = {0.0: 0.0, 10e-12: 1e-15, -10e-12: -1e-15, 100e-12: 0.5e-15, -100e-12: -5e-15}
    with pytest.raises(ParameterError):
        parameters.charge_curve(response)


def test_schedule_without_zero_ends_fails():
    with pytest.raises(ParameterError):
        parameters.pump_response((10e-12, 0.0, -10e-12, 0.0), np.zeros(4))


def test_a_run_cut_short_fails(tmp_path):
    times = pump_run(tmp_path, lambda error: 100e-6 * error)
    with pytest.raises(ParameterError):
        parameters.period_charges(tmp_path, FREF, times + [times[-1] + 1 / FREF], CAPACITORS)


def test_missing_or_garbled_pump_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        parameters.period_charges(tmp_path, FREF, [1e-9], CAPACITORS)
    (tmp_path / "pump.txt").write_text("0 0.4 0.4\n1e-12 oops 0.4\n")
    with pytest.raises(MeasureError):
        parameters.period_charges(tmp_path, FREF, [1e-9], CAPACITORS)


# Reset width

def reset_run(tmp_path, up_width, dn_width, vdd=0.7, skip=None):
    starts = [parameters.comparison_time(index, FREF) for index in range(1, parameters.RESET_PERIODS + 1)]
    t = np.arange(0, starts[-1] + 0.5 / FREF, 0.5e-12)
    up, dn = np.zeros_like(t), np.zeros_like(t)
    for start in starts:
        if start != skip:
            up[(t >= start) & (t < start + up_width)] = vdd
        dn[(t >= start + 2e-12) & (t < start + 2e-12 + dn_width)] = vdd
    write_wrdata(tmp_path / "reset.txt", t, up, dn)
    return starts


def test_reset_width_of_known_pulses(tmp_path):
    starts = reset_run(tmp_path, 14e-12, 16e-12)
    assert parameters.reset_width(tmp_path, 0.7, starts) == pytest.approx(15e-12, abs=0.3e-12)


def test_reset_width_with_a_missing_pulse_fails(tmp_path):
    starts = reset_run(tmp_path, 14e-12, 14e-12)
    starts = reset_run(tmp_path, 14e-12, 14e-12, skip=starts[-1])
    with pytest.raises(ParameterError):
        parameters.reset_width(tmp_path, 0.7, starts)


def test_reset_widths_far_apart_fail(tmp_path):
    starts = reset_run(tmp_path, 10e-12, 30e-12)
    with pytest.raises(ParameterError):
        parameters.reset_width(tmp_path, 0.7, starts)


# Bias deck log

def bias_log(nodes, middle=0.392, fast=0.344, drift=0.0, reference_drift=0.2e-3):
    lines = [f"snap{index} = {0.1 + 0.01 * index:.6e}" for index in range(len(nodes))]
    lines += [f"iref_end = {0.3375:.6e}", f"iref_before = {0.3375 + reference_drift:.6e}"]
    lines += [f"preset_middle = {middle:.6e}", f"preset_fast = {fast:.6e}",
              f"middle_drift = {middle:.6e}", f"fast_drift = {fast - drift:.6e}"]
    return "\n".join(lines) + "\n"


class NetlistSetting:
    def __init__(self, netlist, corner="tt", environment=None, header=None):
        self.netlist = netlist
        self.corner = corner
        self.environment = environment or {}
        self.header = header or write_header(Path(netlist).parent / "header.spice", corner)


def write_header(path, corner, **overrides):
    path.write_text(corners.header(corner, **overrides))
    return path


@pytest.fixture
def cell_setting(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((bench.CIRCUITS / f"{name}.sp").read_text() for name in bench.LEAVES))
    return NetlistSetting(netlist)


def test_bias_levels_read_the_snapshot(cell_setting):
    nodes = parameters.bias_nodes(cell_setting)
    snapshot, presets = parameters.bias_levels(cell_setting, bias_log(nodes), True)
    assert snapshot["vring"] == pytest.approx(0.1)
    assert snapshot[nodes[-1]] == pytest.approx(0.1 + 0.01 * (len(nodes) - 1))
    assert presets == {"preset_middle": pytest.approx(0.392), "preset_fast": pytest.approx(0.344)}


def test_bias_levels_without_the_preset(cell_setting):
    snapshot, presets = parameters.bias_levels(cell_setting, bias_log(parameters.bias_nodes(cell_setting), drift=3e-3), False)
    assert presets == {} and snapshot["vring"] == pytest.approx(0.1)


def test_bias_levels_with_a_moving_preset_fail(cell_setting):
    with pytest.raises(ParameterError):
        parameters.bias_levels(cell_setting, bias_log(parameters.bias_nodes(cell_setting), drift=3e-3), True)


@pytest.mark.parametrize("drift", [2e-3, -2e-3])
def test_bias_levels_with_an_unsettled_reference_fail(cell_setting, drift):
    with pytest.raises(ParameterError):
        parameters.bias_levels(cell_setting, bias_log(parameters.bias_nodes(cell_setting), reference_drift=drift), False)


def test_bias_levels_with_a_missing_measure_fail(cell_setting):
    text = bias_log(parameters.bias_nodes(cell_setting)).replace("snap3 =", "snap3 failed")
    with pytest.raises(bench.BenchError):
        parameters.bias_levels(cell_setting, text, True)


# Ring load on vctrl

def ring_load_run(tmp_path, load, travel=30e-3, down_load=None, stop_at=None):
    """A free ring at 5 GHz whose vctrl source feeds `load` on each step, under a large ripple current and a leak."""
    t = np.arange(0, parameters.LOAD_STOP, 0.5e-12)
    ring = 0.3 + 0.3 * np.sin(2 * np.pi * 5e9 * t)
    if stop_at is not None:
        ring[t > stop_at] = 0.0
    level = np.interp(t, [0, parameters.LOAD_STEPS[0], parameters.LOAD_STEPS[0] + parameters.LOAD_EDGE,
                          parameters.LOAD_STEPS[1], parameters.LOAD_STEPS[1] + parameters.LOAD_EDGE],
                      [0.0, 0.0, travel, travel, 0.0])
    slope = np.gradient(level, t)
    capacitance = np.where(t < parameters.LOAD_STEPS[1] - 1e-9, load, load if down_load is None else down_load)
    # the source's current flows into its positive node, against the charge it gives vctrl
    current = -capacitance * slope + 40e-6 * np.sin(2 * np.pi * 5e9 * t + 0.7) - 2e-9
    return write_wrdata(tmp_path / "load.txt", t, ring, current)


def test_ring_load_of_a_known_capacitor(tmp_path):
    ring_load_run(tmp_path, 25e-15)
    assert parameters.ring_load(tmp_path, 30e-3) == pytest.approx(25e-15, rel=0.01)


def test_ring_load_fails_when_the_steps_disagree(tmp_path):
    ring_load_run(tmp_path, 25e-15, down_load=15e-15)
    with pytest.raises(ParameterError, match="step down"):
        parameters.ring_load(tmp_path, 30e-3)


def test_ring_load_fails_when_the_ring_stops(tmp_path):
    ring_load_run(tmp_path, 25e-15, stop_at=parameters.LOAD_STEPS[1])
    with pytest.raises(ParameterError, match="rising edges"):
        parameters.ring_load(tmp_path, 30e-3)


def test_ring_load_with_a_missing_or_short_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        parameters.ring_load(tmp_path, 30e-3)
    write_wrdata(tmp_path / "load.txt", [0.0, 1e-12], [0.0, 0.1])
    with pytest.raises(MeasureError):
        parameters.ring_load(tmp_path, 30e-3)


def test_ring_load_deck_steps_vctrl_by_the_travel_and_back(tmp_path):
    setting = bench.Setting(corner="ff", vdd=0.735, folder=tmp_path, header=tmp_path / "h", netlist=tmp_path / "n")
    deck = parameters.ring_load_deck(setting, (2, 5), 0.489, 0.0275)
    force = next(line for line in deck.splitlines() if line.startswith("Vforce"))
    assert "0 0.489 8e-09 0.489 8.2e-09 0.5165 1.6e-08 0.5165 1.62e-08 0.489" in force
    assert "Vc0 c0_driver 0 dc {0*vdd}" in deck and "Vf2 f2_driver 0 dc {1*vdd}" in deck
    assert "wrdata load.txt v(fbp) i(Vforce)" in deck


# Filter

@pytest.mark.parametrize("text, value", [("5k", 5e3), ("30f", 30e-15), ("350f", 350e-15), ("1.5meg", 1.5e6),
                                         ("2e-12", 2e-12), ("4.7pF", 4.7e-12)])
def test_spice_numbers(text, value):
    assert parameters.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "k5", "5 k", "five"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(ParameterError):
        parameters.spice_number(text)


def test_filter_at_the_slow_corner_scales(cell_setting):
    cell_setting.header = write_header(cell_setting.netlist.parent / "ss.spice", "ss")
    r_filter, c_ripple, c_main, rscale, cscale = parameters.filter_values(cell_setting)
    assert (rscale, cscale) == (1.2, 1.2)
    # lfilter's 10 fF and cpump's 40 fF sampling capacitor
    assert r_filter == pytest.approx(6e3) and c_ripple == pytest.approx(60e-15) and c_main == pytest.approx(420e-15)


# A crossing: the ff corner, whose own passives are at 0.8, run with a header at 1.2
def crossing_header(tmp_path, rscale="1.2", cscale="1.2"):
    path = tmp_path / "crossing.spice"
    path.write_text("* ff cscale=1.2 rscale=1.2\n.include 7nm_FF.pm\n.option seed=1 method=trap\n.temp -40\n"
                    f".param vdd=0.735\n.param rscale={rscale}\n.param cscale={cscale}\n.param cwire=1.5e-16\n")
    return path


def test_filter_takes_the_scales_of_the_header_not_the_corner(cell_setting, tmp_path):
    cell_setting.corner = "ff"
    cell_setting.header = crossing_header(tmp_path)
    r_filter, c_ripple, c_main, rscale, cscale = parameters.filter_values(cell_setting)
    assert (rscale, cscale) == (1.2, 1.2)
    assert r_filter == pytest.approx(6e3) and c_main == pytest.approx(420e-15)


@pytest.mark.parametrize("rscale, cscale", [("1.2", "0.8"), ("0.8", "1.2")])
def test_unequal_scales_keep_their_order(cell_setting, tmp_path, rscale, cscale):
    cell_setting.header = crossing_header(tmp_path, rscale, cscale)
    assert parameters.passive_scales(cell_setting) == (float(rscale), float(cscale))


def test_filter_scales_agreeing_with_signoff(cell_setting, tmp_path):
    cell_setting.header = crossing_header(tmp_path)
    cell_setting.environment = {"SIGNOFF_RSCALE": "1.2", "SIGNOFF_CSCALE": "1.2", "SIGNOFF_CWIRE": "0.15e-15"}
    assert parameters.passive_scales(cell_setting) == (1.2, 1.2)
    assert parameters.wire_load(cell_setting) == pytest.approx(0.15e-15)


@pytest.mark.parametrize("variable", ["SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_CWIRE"])
def test_a_header_that_disagrees_with_the_environment_stops(cell_setting, tmp_path, variable):
    cell_setting.corner = "ff"
    cell_setting.header = crossing_header(tmp_path)
    cell_setting.environment = {"SIGNOFF_RSCALE": "1.2", "SIGNOFF_CSCALE": "1.2", "SIGNOFF_CWIRE": "1.5e-16"}
    cell_setting.environment[variable] = "0.3e-15" if variable == "SIGNOFF_CWIRE" else "0.8"
    with pytest.raises(ParameterError, match="disagree"):
        parameters.filter_values(cell_setting) if variable != "SIGNOFF_CWIRE" else parameters.wire_load(cell_setting)


def test_wire_load_from_the_header(cell_setting, tmp_path):
    cell_setting.header = write_header(tmp_path / "wires.spice", "tt", cwire=0.3e-15)
    assert parameters.wire_load(cell_setting) == pytest.approx(0.3e-15)


@pytest.mark.parametrize("lines", [".param vdd=0.735\n.param cscale=1.2\n",
                                   ".param vdd=0.735\n.param rscale=\n.param cscale=1.2\n",
                                   ".param vdd=0.735\n.param rscale=twelve\n.param cscale=1.2\n",
                                   ".param vdd=0.735 rscale\n.param cscale=1.2\n"])
def test_a_garbled_header_fails(cell_setting, tmp_path, lines):
    cell_setting.header = tmp_path / "garbled.spice"
    cell_setting.header.write_text(".temp -40\n" + lines)
    with pytest.raises(ParameterError):
        parameters.filter_values(cell_setting)


def test_a_missing_header_fails(cell_setting, tmp_path):
    cell_setting.header = tmp_path / "nothing.spice"
    with pytest.raises(ParameterError):
        parameters.filter_values(cell_setting)


def test_filter_without_its_parameters_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("Csample sample vss {40f*cscale}\n.subckt lfilter vcp vctrl vss params: r_filter=5k c_main=350f\n"
                       ".ends lfilter\n")
    with pytest.raises(ParameterError):
        parameters.filter_values(NetlistSetting(netlist))


def test_filter_as_signoff_writes_it(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("Csample sample vss {40f*cscale}\n"
                       ".subckt lfilter vcp vctrl vss r_filter=5k c_ripple=10f c_main=350f\n.ends lfilter\n")
    r_filter, c_ripple, c_main, _, _ = parameters.filter_values(NetlistSetting(netlist))
    assert (r_filter, c_ripple, c_main) == pytest.approx((5e3, 50e-15, 350e-15))


def test_filter_without_the_sampling_capacitor_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lfilter vcp vctrl vss params: r_filter=5k c_ripple=10f c_main=350f\n.ends lfilter\n")
    with pytest.raises(ParameterError):
        parameters.filter_values(NetlistSetting(netlist))


# Parameter file

class Setting:
    corner = "tt"
    vdd = 0.7


def test_parameter_table_reads_back(tmp_path):
    bands = {}
    for coarse in range(4):
        for fine in range(8):
            voltage = np.linspace(0.3, 0.55, 30)
            top = 2.6e9 * 1.3 ** coarse * 1.07 ** fine
            bands[coarse, fine] = {"fit": np.polynomial.Polynomial.fit(voltage, top * (1 - 0.5 * (voltage - 0.3)), 3)}
    pump = {(fref, level): (110e-6 * fref / FREF, 105e-6 * fref / FREF, -0.05e-15)
            for fref in parameters.FREFS for level in (0.27, 0.42, 0.56)}
    curves = {(fref, 0.42): ([-10e-12, 0.0, 10e-12], [-1e-15, 0.0, 1e-15]) for fref in parameters.FREFS}
    table = parameters.parameter_table(Setting(), (0.27, 0.56), bands, {"preset_middle": 0.39, "preset_fast": 0.34},
                                       15e-12, pump, curves, (5e3, 30e-15, 350e-15, 1.0, 1.0))
    path = tmp_path / "model.json"
    path.write_text(json.dumps(table))
    read = model.read_parameters(path)
    assert read.corner == "tt" and "pawl.bench blocks" in read.generator
    assert model.band_curve(read, (3, 7))(0.4) == pytest.approx(2.6e9 * 1.3 ** 3 * 1.07 ** 7 * 0.95, rel=1e-9)
    assert model.pump_at(read, FREF, 0.42) == pytest.approx((110e-6, 105e-6, -0.05e-15))


# Committed parameter files

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_parameter_files_read(corner):
    path = Path(__file__).parent / "cases" / f"model_{corner}.json"
    read = model.read_parameters(path)
    assert read.corner == corner and "pawl.bench blocks" in read.generator


def test_committed_tt_file_gives_a_decaying_step_at_5_ghz():
    read = model.read_parameters(Path(__file__).parent / "cases" / "model_tt.json")
    curve = model.band_curve(read, (2, 4))
    vctrl = read.inner[0] + (read.inner[1] - read.inner[0]) * np.argmin(
        np.abs(curve(np.linspace(*read.inner, 201)) - 5e9)) / 200
    errors = model.step_errors(model.loop_at(read, (2, 4), vctrl, fref=625e6), 40, 0.02)
    assert errors[0] == pytest.approx(-0.02 / 1.02 / 625e6)
    assert np.all(errors < 0) and abs(errors[-1]) < 0.01 * abs(errors[0])


# Recorded band tables

CASES = Path(__file__).parent / "cases"


def shifted_table(tmp_path, name, scale=1.0, code=(2, 4), corner="tt"):
    """The committed tt table with one band's frequencies scaled."""
    table = json.loads((CASES / "model_tt.json").read_text())
    table["corner"] = corner
    for band in table["bands"]:
        if (band["coarse"], band["fine"]) == code:
            band["freq_hz"] = [value * scale for value in band["freq_hz"]]
    path = tmp_path / name
    path.write_text(json.dumps(table))
    return path


def test_table_drift_of_one_band_in_either_order(tmp_path):
    recorded = shifted_table(tmp_path, "recorded.json")
    own = shifted_table(tmp_path, "own.json", scale=1.03)
    assert parameters.table_drift_pct(own, recorded) == pytest.approx(3.0, rel=1e-6)
    assert parameters.table_drift_pct(recorded, own) == pytest.approx(100 * (1 - 1 / 1.03), rel=1e-6)
    assert parameters.table_drift_pct(recorded, recorded) == pytest.approx(0.0, abs=1e-9)


def test_table_drift_takes_the_worst_band(tmp_path):
    table = json.loads((CASES / "model_tt.json").read_text())
    scales = np.linspace(0.99, 1.01, len(table["bands"]))
    scales[5] = 0.95
    for band, scale in zip(table["bands"], scales):
        band["freq_hz"] = [value * scale for value in band["freq_hz"]]
    own = tmp_path / "own.json"
    own.write_text(json.dumps(table))
    assert parameters.table_drift_pct(own, CASES / "model_tt.json") == pytest.approx(5.0, rel=1e-6)


def test_a_missing_or_foreign_table_fails_the_drift(tmp_path):
    own = shifted_table(tmp_path, "own.json")
    with pytest.raises(model.ModelError):
        parameters.table_drift_pct(own, tmp_path / "model_tt.json")
    with pytest.raises(model.ModelError, match="not of tt"):
        parameters.table_drift_pct(own, shifted_table(tmp_path, "ss.json", corner="ss"))
    (tmp_path / "garbled.json").write_text((CASES / "model_tt.json").read_text()[:-40])
    with pytest.raises(model.ModelError):
        parameters.table_drift_pct(own, tmp_path / "garbled.json")


def test_tables_from_a_finished_run_say_which_run_made_them(tmp_path):
    run = tmp_path / "run" / "spec" / "blocks" / "tt"
    run.mkdir(parents=True)
    (run / "model.json").write_text((CASES / "model_tt.json").read_text())
    written = parameters.tables(["tt"], tmp_path / "out", run=tmp_path / "run")
    assert written == [tmp_path / "out" / "model_tt.json"]
    recorded = model.read_parameters(written[0])
    assert recorded.source.startswith("make tables, blocks bench at tt, schematic, from a finished run folder")
    assert next(iter(json.loads(written[0].read_text()))) == "source"
    assert parameters.table_drift_pct(written[0], CASES / "model_tt.json") == pytest.approx(0.0, abs=1e-9)


def test_tables_from_fresh_runs_take_each_corner_from_its_own_run(tmp_path):
    made = []

    def fresh(corner):
        made.append(corner)
        return shifted_table(tmp_path, f"run_{corner}.json", corner=corner)

    written = parameters.tables(["tt", "ss"], tmp_path, table_of=fresh)
    assert made == ["tt", "ss"]
    assert [model.read_parameters(path).corner for path in written] == ["tt", "ss"]
    assert "from a standalone run" in model.read_parameters(written[1]).source


def test_tables_refuse_a_missing_run_or_a_table_of_another_corner(tmp_path):
    with pytest.raises(ParameterError, match="no model.json"):
        parameters.tables(["ff"], tmp_path / "out", run=tmp_path)
    with pytest.raises(ParameterError, match="not of ff"):
        parameters.tables(["ff"], tmp_path / "out", table_of=lambda corner: shifted_table(tmp_path, "tt.json"))
    assert not (tmp_path / "out").exists()


def test_the_logic_bench_reads_a_recorded_table(tmp_path):
    import sys

    from pawl import logic

    sys.path.insert(0, str(logic.BENCH))
    import plant

    run = tmp_path / "run" / "tt"
    run.mkdir(parents=True)
    (run / "model.json").write_text((CASES / "model_tt.json").read_text())
    written = parameters.tables(["tt"], tmp_path / "out", run=tmp_path / "run")
    table = plant.read_table(written[0])
    assert table is not None


# Bias deck steps

def bias_runner(stops_above):
    """A run_decks that stops Newton on every bias deck whose step is above stops_above, and the steps it saw."""
    seen = []

    def run_decks(setting, decks):
        (name, deck), = decks.items()
        step = float(deck.split("\ntran ")[1].split()[0])
        seen.append(step)
        if step > stops_above:
            raise bench.BenchError(f"deck {name} failed at ff: Timestep too small")
        return {name: ("folder", "log")}

    return run_decks, seen


@pytest.mark.parametrize("stops_above, used", [(6e-12, 5e-12), (4e-12, 3.5e-12), (3e-12, 2e-12)])
def test_bias_run_takes_the_first_step_that_runs(monkeypatch, stops_above, used):
    monkeypatch.setattr(parameters, "bias_deck", lambda setting, fref, preset, step: f"x\ntran {step:.3g} 6.4e-08")
    run_decks, seen = bias_runner(stops_above)
    assert parameters.bias_run(None, FREF, run_decks, False) == (("folder", "log"), used)
    assert seen == [step for step in parameters.BIAS_STEPS if step >= used]


def test_bias_run_fails_when_the_finest_step_stops(monkeypatch):
    monkeypatch.setattr(parameters, "bias_deck", lambda setting, fref, preset, step: f"x\ntran {step:.3g} 6.4e-08")
    run_decks, seen = bias_runner(1e-12)
    with pytest.raises(bench.BenchError, match="Timestep too small"):
        parameters.bias_run(None, FREF, run_decks, False)
    assert seen == list(parameters.BIAS_STEPS)


def test_bias_run_passes_other_failures_on(monkeypatch):
    monkeypatch.setattr(parameters, "bias_deck", lambda setting, fref, preset, step: f"x\ntran {step:.3g} 6.4e-08")

    def run_decks(setting, decks):
        raise bench.BenchError("deck bias_625 failed at ff: unknown subckt")

    with pytest.raises(bench.BenchError, match="unknown subckt"):
        parameters.bias_run(None, FREF, run_decks, False)
