import numpy as np
import pytest

from pawl import bench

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


def test_start_voltage_lands_late_by_the_asked_error():
    band = line_band(4.8e9, 5.2e9)
    volts = bench.start_voltage(band, SPAN, error=30e-12, fref=625e6)
    ring = band["fit"](volts)
    assert 8 / ring - 1 / 625e6 == pytest.approx(30e-12, abs=0.5e-12)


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
