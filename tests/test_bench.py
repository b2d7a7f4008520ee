from pathlib import Path

import numpy as np
import pytest

from pawl import bench, measure
from pawl.measure import MeasureError

SPAN = (0.2, 0.5)


def line_band(low, high):
    voltage = np.linspace(*SPAN, 200)
    return bench.band_fit(voltage, low + (high - low) * (voltage - SPAN[0]) / (SPAN[1] - SPAN[0]), SPAN)


def test_band_fit_reads_the_middle_80_percent():
    band = line_band(4.0e9, 5.0e9)
    assert band["low"] == pytest.approx(4.1e9, rel=1e-9)
    assert band["high"] == pytest.approx(4.9e9, rel=1e-9)
    assert band["spread"] == pytest.approx(1.0, abs=1e-9)
    assert band["gain"] == pytest.approx(1e9 / 0.3, rel=1e-9)


def test_band_fit_spread_of_a_quadratic():
    voltage = np.linspace(*SPAN, 400)
    frequency = 5e9 - 4e9 * (voltage - 0.6) ** 2
    band = bench.band_fit(voltage, frequency, SPAN)
    # gain 8e9 (0.6 - v) over 0.23 to 0.47 V
    assert band["spread"] == pytest.approx(0.37 / 0.13, rel=1e-6)


def test_band_fit_gain_that_changes_sign_is_infinite():
    voltage = np.linspace(*SPAN, 400)
    band = bench.band_fit(voltage, 5e9 - 4e9 * (voltage - 0.35) ** 2, SPAN)
    assert band["spread"] == float("inf")


def test_band_fit_refuses_a_sweep_outside_the_range():
    voltage = np.linspace(0.0, 0.15, 100)
    with pytest.raises(bench.BenchError):
        bench.band_fit(voltage, 5e9 + voltage, SPAN)


def test_overlap_is_a_share_of_the_narrower_band():
    wide, narrow = {"low": 1.0, "high": 2.0}, {"low": 1.8, "high": 2.2}
    assert bench.overlap_pct(wide, narrow) == pytest.approx(50.0)
    assert bench.overlap_pct(narrow, wide) == pytest.approx(50.0)
    assert bench.overlap_pct({"low": 1.0, "high": 2.0}, {"low": 2.5, "high": 3.0}) == pytest.approx(-100.0)


def test_tuning_figures_pick_the_worst_band_in_either_order():
    bands = {}
    for coarse in range(bench.COARSE_CODES):
        for fine in range(bench.FINE_CODES):
            low = 2e9 * 1.1 ** (fine + 8 * coarse)
            bands[coarse, fine] = {"low": low, "high": low * 1.3, "spread": 1.5}
    bands[2, 3]["spread"] = 2.7
    bands[0, 5]["high"] = bands[0, 5]["low"] * 1.12
    forward = bench.tuning_figures(bands)
    backward = bench.tuning_figures(dict(reversed(list(bands.items()))))
    assert forward == backward
    assert forward["gain_spread"] == 2.7
    assert forward["f_low_ghz"] == pytest.approx(2.0)
    assert forward["f_high_ghz"] == pytest.approx(2 * 1.1 ** 31 * 1.3)
    # band (0, 5) is 12% wide and its upper neighbour starts 10% above it
    assert forward["overlap_pct"] == pytest.approx(100 * (1.12 - 1.1) / 0.12)


def test_driver_steps_have_20_ps_edges():
    text = bench.driver([(0, 0), (1e-9, 1)])
    assert text == "pwl(0 {0*vdd} 1e-09 {0*vdd} 1.02e-09 {1*vdd})"
    assert bench.driver(1) == "dc {1*vdd}"


def test_printed_value_must_be_there():
    assert bench.printed("ring_ghz = 5.1\n", "ring_ghz") == 5.1
    with pytest.raises(bench.BenchError):
        bench.printed("ring_ghz = failed\n", "ring_ghz")


def test_printed_value_of_an_averaging_measure():
    assert bench.printed("ring_supply         =  5.81e-01 from=  3.0e-09 to=  6.0e-09\n", "ring_supply") == 0.581


# Ring edges at 50 steps a cycle

def sampled_ring(frequency, stop, step, phase=0.3137, high=0.58):
    """A ring output with unequal rising and falling halves, sampled at `step`, and its exact
    rising mid-level crossings, where 4 sin(x) = -1."""
    t = np.arange(0, stop, step)
    wave = high / 2 * (1 + np.tanh(4 * np.sin(2 * np.pi * (frequency * t - phase)) + 1))
    rises = (phase - np.arcsin(0.25) / (2 * np.pi) + np.arange(np.ceil(frequency * stop) + 1)) / frequency
    return t, wave, rises[(rises > t[0]) & (rises < t[-1])]


def test_cubic_crossings_land_on_the_edges():
    t, wave, rises = sampled_ring(5e9, 4e-9, 1 / (50.3 * 5e9))
    found = measure.cubic_crossings(t, wave, 0.29, "rise")
    assert found == pytest.approx(rises, abs=0.05e-12)
    falls = measure.cubic_crossings(t, wave, 0.29, "fall")
    high = (0.5 + np.arcsin(0.25) / np.pi) / 5e9
    assert falls[falls > found[1]][0] - found[1] == pytest.approx(high, abs=0.05e-12)
    # a straight line between the samples is off by more than twice as much
    straight = measure.crossings(t, wave, 0.29, "rise")
    assert np.abs(straight - rises).max() > 2 * np.abs(found - rises).max()


def test_cubic_crossings_refuse_a_garbled_waveform():
    t, wave, _ = sampled_ring(5e9, 1e-9, 4e-12)
    with pytest.raises(MeasureError):
        measure.cubic_crossings(t[::-1], wave, 0.29)
    wave[5] = np.nan
    with pytest.raises(MeasureError):
        measure.cubic_crossings(t, wave, 0.29)
    with pytest.raises(MeasureError):
        measure.cubic_crossings(t[:3], wave[:3], 0.29)


def test_cubic_crossings_take_a_repeated_time_point():
    t, wave, rises = sampled_ring(5e9, 2e-9, 1 / (50.3 * 5e9))
    twice = np.sort(np.concatenate((t, t[40:41])))
    again = np.insert(wave, 40, wave[40])
    assert measure.cubic_crossings(twice, again, 0.29) == pytest.approx(rises, abs=0.05e-12)


def test_step_is_a_fiftieth_of_the_fastest_cycle():
    assert bench.step_for(5e9) == pytest.approx(4e-12, abs=1e-18)
    assert bench.fastest("tt", 3, 7) == pytest.approx(1.1 * 7.25e9)
    assert bench.fastest("tt", 3, 0) == pytest.approx(1.1 * 7.25e9 / 1.058 ** 7)
    assert bench.fastest("ss", 1, 4) < bench.fastest("tt", 1, 4) < bench.fastest("ff", 1, 4)
    assert bench.fastest("crossing", 2, 5) == bench.fastest("ff", 2, 5)
    deck = bench.ramp_deck(SETTING, 3, 7, SPAN)
    step = bench.step_for(1.1 * 7.25e9)
    # 0.5 ns of settling, then 5 ns ramped 10% longer for its 5% past each end
    assert f"tran {step:.6g} 6e-09 0 {step:.6g}" in deck
    assert f".tran {step:.6g}" not in deck
    assert "pwl(0 0.185 5e-10 0.185 6e-09 0.515)" in deck


SETTING = bench.Setting(corner="tt", vdd=0.7, folder=Path("."), header=Path("header.spice"),
                        netlist=Path("cells.spice"))


def write_ramp(folder, frequency_of, step, stop=6e-9):
    """A ramp.txt whose ring runs at frequency_of(vctrl) while vctrl climbs across SPAN."""
    t = np.arange(0, stop, step)
    control = np.interp(t, [0, bench.SETTLE, stop], [SPAN[0], SPAN[0], SPAN[1]])
    phase = np.concatenate(([0], np.cumsum(frequency_of(control[:-1]) * np.diff(t))))
    ring = 0.29 * (1 + np.tanh(4 * np.sin(2 * np.pi * (phase - 0.3137)) + 1))
    np.savetxt(folder / "ramp.txt", np.column_stack([t, ring, control]))


def test_band_curve_reads_frequency_against_vctrl(tmp_path):
    line = lambda volts: 5e9 - 2e9 * (volts - SPAN[0])
    write_ramp(tmp_path, line, 1 / (50 * 5e9))
    voltage, frequency = bench.band_curve(tmp_path)
    assert frequency == pytest.approx(line(voltage), rel=2e-4)
    assert voltage.min() > SPAN[0] and voltage.max() < SPAN[1]


def test_band_curve_refuses_a_ring_faster_than_its_step(tmp_path):
    write_ramp(tmp_path, lambda volts: 5e9 + 0 * volts, 1 / (45 * 5e9))
    with pytest.raises(bench.BenchError, match="fewer than 50"):
        bench.band_curve(tmp_path)


def test_band_curve_refuses_a_missing_ramp(tmp_path):
    with pytest.raises(bench.measure.MeasureError):
        bench.band_curve(tmp_path)


def test_window_frequencies_read_each_window_alone(tmp_path):
    # 1% slower up to 18 ns, which the first window sees and the second does not
    t = np.arange(0, 22e-9, 1 / (55 * 4.8e9))
    frequency = np.where(t < 18e-9, 4.8e9 / 1.01, 4.8e9)
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(t))))
    wave = 0.29 * (1 + np.tanh(4 * np.sin(2 * np.pi * (phase - 0.3137)) + 1))
    np.savetxt(tmp_path / "free.txt", np.column_stack([t, wave, np.full_like(t, 0.58)]))
    first, second = bench.window_frequencies(tmp_path)
    assert first == pytest.approx(4.8e9 / 1.01, rel=1e-3)
    assert second == pytest.approx(4.8e9, rel=1e-5)


def test_window_frequencies_refuse_a_run_cut_short(tmp_path):
    t, wave, _ = sampled_ring(4.8e9, 22e-9, 1 / (55 * 4.8e9))
    np.savetxt(tmp_path / "free.txt", np.column_stack([t, wave, np.full_like(t, 0.58)])[t < 19e-9])
    with pytest.raises(bench.BenchError, match="too few"):
        bench.window_frequencies(tmp_path)
    with pytest.raises(MeasureError):
        bench.window_frequencies(tmp_path / "missing")


@pytest.mark.parametrize("up, down", [(0.06, -0.09), (0.09, -0.06), (-0.2, 0.1)])
def test_pushing_is_the_larger_of_up_and_down_in_either_order(up, down):
    nominal = [4.5e9, 4.5e9]
    frequencies = {1.0: nominal, 1.01: [f * (1 + 0.01 * up) for f in nominal],
                   0.99: [f * (1 - 0.01 * down) for f in nominal]}
    figures = bench.pushing_figures(frequencies)
    assert figures["push_up_pct"] == pytest.approx(up, rel=1e-9)
    assert figures["push_down_pct"] == pytest.approx(down, rel=1e-9)
    assert figures["pushing_pct"] == pytest.approx(max(abs(up), abs(down)), rel=1e-9)


def test_pushing_that_has_not_settled_fails():
    # the +1% deck reads 0.04 %/% in the first window and 0.06 in the last
    frequencies = {1.0: [4.5e9, 4.5e9], 1.01: [4.5e9 * 1.0004, 4.5e9 * 1.0006], 0.99: [4.5e9 * 0.9994, 4.5e9 * 0.9994]}
    with pytest.raises(bench.BenchError, match="not settled"):
        bench.pushing_figures(frequencies)
    frequencies[1.01] = [4.5e9 * 1.00055, 4.5e9 * 1.0006]
    assert bench.pushing_figures(frequencies)["pushing_pct"] == pytest.approx(0.06, rel=1e-6)


def test_pushing_deck_ties_the_codes_to_the_pushed_supply():
    deck = bench.free_deck(SETTING, 2, 5, 0.42, 1.01)
    assert "Vsupply vdd 0 {vdd*1.01}" in deck
    # coarse 2 is c1 high, c0 low; fine 5 is f2 and f0 high
    for pin, node in (("c0", "0"), ("c1", "vdd"), ("f0", "vdd"), ("f1", "0"), ("f2", "vdd")):
        assert f"R{pin} {node} {pin} 1k" in deck
    assert "Vc1" not in deck
    assert "tran" in deck and " 2.2e-08 " in deck


# Fit domain and overlap across coarse codes

def test_band_fit_domain_covers_the_middle_80_percent():
    # cycles 12 mV apart: the nearest cycle past each end is taken into the fit
    voltage = np.arange(0.2005, 0.5, 0.012)
    band = bench.band_fit(voltage, 4e9 + 2e9 * voltage, SPAN)
    low, high = band["fit"].domain
    assert low < 0.23 and high > 0.47
    assert low >= 0.23 - 0.012 and high <= 0.47 + 0.012


@pytest.mark.parametrize("stop", [0.46, 0.475])
def test_band_fit_refuses_a_ramp_that_stops_short_of_the_top(stop):
    voltage = np.linspace(0.2, stop, 200)
    if stop < 0.47:
        with pytest.raises(bench.BenchError):
            bench.band_fit(voltage, 4e9 + 2e9 * voltage, SPAN)
    else:
        assert bench.band_fit(voltage, 4e9 + 2e9 * voltage, SPAN)["fit"].domain[1] > 0.47


def test_ramp_runs_past_both_ends_of_the_control_range():
    low, high = bench.ramp_span((0.27, 0.57))
    assert low == pytest.approx(0.255) and high == pytest.approx(0.585)


def overlapping_bands():
    """Four coarse codes of eight fine bands, each 30% wide, every band 10% above the one before."""
    bands = {}
    for coarse in range(bench.COARSE_CODES):
        for fine in range(bench.FINE_CODES):
            low = 2e9 * 1.1 ** (fine + 6 * coarse)
            bands[coarse, fine] = {"low": low, "high": low * 1.3, "spread": 1.5}
    return bands


@pytest.mark.parametrize("order", [1, -1])
def test_a_gap_between_coarse_codes_fails_the_overlap(order):
    bands = overlapping_bands()
    assert bench.tuning_figures(bands)["overlap_pct"] > 20
    # coarse 1 moved up so that it starts 2% above the top of coarse 0
    top = max(band["high"] for (coarse, _), band in bands.items() if coarse == 0)
    shift = 1.02 * top / bands[1, 0]["low"]
    for fine in range(bench.FINE_CODES):
        for coarse in range(1, bench.COARSE_CODES):
            bands[coarse, fine] = {key: value * shift if key != "spread" else value
                                   for key, value in bands[coarse, fine].items()}
    figures = bench.tuning_figures(dict(list(bands.items())[::order]))
    assert figures["overlap_pct"] < 0
    overlaps = bench.neighbour_overlaps(bands)
    worst = min(overlaps, key=overlaps.get)
    assert worst == ((0, 7), (1, 0))


@pytest.mark.parametrize("order", [1, -1])
def test_overlap_of_unequal_neighbours_is_a_share_of_the_narrower_in_either_order(order):
    # a 10% wide band of coarse 1 starts 8% into the top band of coarse 0, 30% wide
    bands = {(0, 7): {"low": 3.0e9, "high": 3.9e9, "spread": 1.2},
             (1, 0): {"low": 3.66e9, "high": 4.0e9, "spread": 1.2},
             (1, 1): {"low": 3.9e9, "high": 4.6e9, "spread": 1.2}}
    figures = bench.tuning_figures(dict(list(bands.items())[::order]))
    # (1, 0) and (1, 1): 0.1 GHz over the narrower 0.34 GHz
    assert figures["overlap_pct"] == pytest.approx(100 * 0.1 / 0.34)
    assert bench.neighbour_overlaps(bands)[(0, 7), (1, 0)] == pytest.approx(100 * 0.24 / 0.34)


def test_a_single_band_has_no_overlap_figure():
    with pytest.raises(bench.BenchError):
        bench.tuning_figures({(0, 0): {"low": 1.0, "high": 2.0, "spread": 1.0}})


# Workers and progress

SIGNOFF_ENVIRONMENT = {"SIGNOFF_DIR": "run", "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.63",
                       "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


def test_a_bench_under_signoff_runs_one_ngspice_at_a_time(monkeypatch):
    for name, value in SIGNOFF_ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("PAWL_JOBS", raising=False)
    setting = bench.from_signoff()
    assert (setting.jobs, setting.corner, setting.vdd) == (1, "ss", 0.63)


def test_pawl_jobs_still_sets_the_workers_under_signoff(monkeypatch):
    for name, value in SIGNOFF_ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("PAWL_JOBS", "3")
    assert bench.from_signoff().jobs == 3


def test_progress_goes_to_stderr_and_is_not_read_as_a_figure(capsys):
    bench.progress(SETTING, "ring ramps, 32 bands")
    out, err = capsys.readouterr()
    assert out == ""
    assert err.endswith("tt: ring ramps, 32 bands\n")
    assert "=" not in err


# bandhold's start in the whole-IP decks

def test_an_open_gate_at_the_start_sets_the_held_band():
    controls = bench.code_pins(2, 5) | {"oe": 1}
    deck = bench.top(SETTING, 625e6, controls)
    line = next(line for line in deck.splitlines() if "xip.xhold" in line)
    held = {node: float(value) for node, value in (item.split("=") for item in line.split()[1:])}
    # coarse 2 is c1 high, c0 low; fine 5 is f2 and f0 high
    for pin, level in (("c0", 0), ("c1", 1), ("f0", 1), ("f1", 0), ("f2", 1)):
        high, low = SETTING.vdd * level, SETTING.vdd * (1 - level)
        assert held[f"v(xip.xhold.{pin}_pass)"] == high and held[f"v(xip.xhold.{pin}_keep)"] == high
        assert held[f"v(xip.xhold.{pin}_b)"] == low and held[f"v(xip.{pin}_ring)"] == high


def test_the_held_band_follows_the_first_step_of_a_code():
    controls = bench.code_pins(0, 0) | {"oe": [(0, 1), (5e-9, 0)], "f2": [(0, 1), (5e-9, 0)]}
    held = bench.held_band(SETTING, controls)
    assert held["xip.xhold.f2_pass"] == SETTING.vdd and held["xip.xhold.c1_keep"] == 0


def test_a_closed_gate_at_the_start_leaves_the_latches_to_the_codes():
    deck = bench.top(SETTING, 625e6, bench.code_pins(2, 5) | {"oe": [(0, 0), (1e-9, 1)]})
    assert "xhold" not in deck
