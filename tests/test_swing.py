import math
from pathlib import Path

import numpy as np
import pytest

from pawl.swing import (
    CurveError,
    average_curve,
    gain_spread,
    main,
    node_capacitance,
    pushing,
    read_cv,
    swing_average,
    swing_parameter,
    tuning_gain,
    worst_gain_spread,
)

CASES = Path(__file__).parent / "cases"

# Smooth step in the shape of an accumulation-mode C-V curve
C0, C1, V0, S = 60e-18, 40e-18, 0.25, 0.06


def tanh_curve(v):
    return C0 + C1 * np.tanh((v - V0) / S)


def tanh_integral(a, b):
    return C0 * (b - a) + C1 * S * (math.log(math.cosh((b - V0) / S)) - math.log(math.cosh((a - V0) / S)))


def sweep(start=-0.7, stop=0.7, points=2801):
    v = np.linspace(start, stop, points)
    return v, tanh_curve(v)


def write_table(path, *columns):
    lines = ["* written by the test"]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


# Swing average

@pytest.mark.parametrize("lo, hi, far", [(0, 0.58, 0), (0, 0.58, 0.3), (0, 0.7, 0.7), (0.05, 0.62, -0.013)])
def test_average_matches_closed_form(lo, hi, far):
    v, c = sweep()
    expected = tanh_integral(lo - far, hi - far) / (hi - lo)
    assert swing_average(v, c, lo, hi, far) == pytest.approx(expected, rel=1e-6)


def test_average_is_not_the_end_values():
    v, c = sweep()
    average = swing_average(v, c, 0, 0.58)
    assert tanh_curve(0.0) < average < tanh_curve(0.58)
    assert average == pytest.approx(tanh_integral(0, 0.58) / 0.58, rel=1e-6)


def test_far_terminal_moves_window_down():
    v, c = sweep()
    assert swing_average(v, c, 0, 0.58, far=0.3) < swing_average(v, c, 0, 0.58, far=0.0)


def test_average_curve_follows_vctrl():
    v, c = sweep()
    vctrl = [0.1, 0.3, 0.5]
    expected = [tanh_integral(-far, 0.58 - far) / 0.58 for far in vctrl]
    assert average_curve(v, c, 0, 0.58, vctrl) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("start, stop, far", [(-0.7, 0.5, 0.0), (0.0, 0.7, 0.3), (-0.1, 0.7, 0.3)])
def test_truncated_sweep_fails(start, stop, far):
    v, c = sweep(start, stop, 1201)
    with pytest.raises(CurveError, match="truncated"):
        swing_average(v, c, 0, 0.58, far)


def test_rounded_sweep_end_still_spans():
    v, c = sweep(0.0, 0.58 - 1e-9, 581)
    assert swing_average(v, c, 0, 0.58) == pytest.approx(tanh_integral(0, 0.58) / 0.58, rel=1e-4)


def test_empty_swing_fails():
    v, c = sweep()
    with pytest.raises(CurveError):
        swing_average(v, c, 0.58, 0.0)


def test_swing_parameter_of_linear_curve():
    v = np.linspace(-0.7, 0.7, 141)
    c = 50e-18 + 30e-18 * v
    average = 50e-18 + 30e-18 * 0.35
    assert swing_parameter(v, c, 0, 0.7) == pytest.approx((50e-18 + 30e-18 * 0.7) / average - 1, rel=1e-9)
    assert swing_parameter(v, np.full_like(v, 50e-18), 0, 0.7) == pytest.approx(0, abs=1e-12)
    average = 50e-18 + 30e-18 * (0.35 - 0.3)
    assert swing_parameter(v, c, 0, 0.7, far=0.3) == pytest.approx((50e-18 + 30e-18 * 0.4) / average - 1, rel=1e-9)


def test_swing_parameter_matches_small_step():
    v, c = sweep()
    step = 1e-4
    slope = (swing_average(v, c, 0, 0.58 * (1 + step)) / swing_average(v, c, 0, 0.58) - 1) / step
    assert swing_parameter(v, c, 0, 0.58) == pytest.approx(slope, rel=2e-3)


# Reading tables

def test_read_cv_round_trip(tmp_path):
    v, c = sweep()
    path = write_table(tmp_path / "cv.txt", v, c)
    read_v, read_c = read_cv(path)
    assert swing_average(read_v, read_c, 0, 0.58) == pytest.approx(tanh_integral(0, 0.58) / 0.58, rel=1e-6)


def test_read_cv_several_curves(tmp_path):
    v = np.linspace(-0.7, 0.7, 141)
    paired = write_table(tmp_path / "paired.txt", v, 2 * v + 3, v, 5 * v + 7)
    single = write_table(tmp_path / "single.txt", v, 2 * v + 3, 5 * v + 7)
    for path in (paired, single):
        read_v, curves = read_cv(path, curves=2)
        assert curves.shape == (2, 141)
        assert curves[1] == pytest.approx(5 * read_v + 7)


def test_read_cv_rejects_missing_file(tmp_path):
    with pytest.raises(CurveError, match="cannot read"):
        read_cv(tmp_path / "absent.txt")


def test_read_cv_rejects_garbled_line():
    with pytest.raises(CurveError, match="line 6"):
        read_cv(CASES / "cv_garbled.txt", min_points=3)


def test_read_cv_rejects_third_column(tmp_path):
    v = np.linspace(-0.7, 0.7, 141)
    path = write_table(tmp_path / "three.txt", v, v + 1, v + 2)
    with pytest.raises(CurveError, match="3 columns"):
        read_cv(path)


def test_read_cv_rejects_bad_voltage_order(tmp_path):
    v = np.linspace(-0.7, 0.7, 141)
    v[70] = v[69]
    with pytest.raises(CurveError, match="increase"):
        read_cv(write_table(tmp_path / "flat.txt", v, v + 1))


def test_read_cv_rejects_short_and_nonfinite(tmp_path):
    v = np.linspace(-0.7, 0.7, 11)
    with pytest.raises(CurveError, match="fewer than"):
        read_cv(write_table(tmp_path / "short.txt", v, v + 1))
    v = np.linspace(-0.7, 0.7, 141)
    c = v + 1
    c[5] = np.nan
    with pytest.raises(CurveError, match="not finite"):
        read_cv(write_table(tmp_path / "nan.txt", v, c))


def test_command_line(tmp_path, capsys):
    v, c = sweep()
    path = write_table(tmp_path / "cv.txt", v, c)
    assert main([str(path), "--lo", "0", "--hi", "0.58", "--far", "0.3"]) == 0
    printed = capsys.readouterr().out.strip()
    name, value = printed.split(" = ")
    assert name == "c_avg_ff"
    assert float(value) == pytest.approx(tanh_integral(-0.3, 0.28) / 0.58 * 1e15, rel=1e-5)


def test_command_line_truncated(tmp_path, capsys):
    v, c = sweep(0.0, 0.5, 501)
    path = write_table(tmp_path / "cv.txt", v, c)
    assert main([str(path), "--lo", "0", "--hi", "0.58"]) == 1
    assert "truncated" in capsys.readouterr().err


# Fine-tune gain

def linear_band(fixed, slope, vctrl):
    # C_tuned = 20 aF - slope * vctrl, so f = 1 / (fixed + 20 aF - slope * vctrl)
    return vctrl, 20e-18 - slope * vctrl, fixed


def expected_spread(fixed, slope, vlo, vhi):
    start, stop = vlo + 0.1 * (vhi - vlo), vhi - 0.1 * (vhi - vlo)

    # gain goes as 1 / C_total squared, largest where C_total is smallest
    def total(x):
        return fixed + 20e-18 - slope * x

    return (total(start) / total(stop)) ** 2


def test_tuning_gain_known_answer():
    vctrl = np.linspace(0.0, 0.7, 701)
    _, c_tuned, fixed = linear_band(100e-18, 10e-18, vctrl)
    frequency, gain = tuning_gain(vctrl, c_tuned, fixed, product=5e9 * 120e-18)
    total = fixed + c_tuned
    assert frequency == pytest.approx(5e9 * 120e-18 / total)
    assert gain == pytest.approx(5e9 * 120e-18 * 10e-18 / total**2, rel=1e-5)
    assert np.all(gain > 0)


def test_tuning_gain_sums_curves():
    vctrl = np.linspace(0.0, 0.7, 701)
    half = 10e-18 - 5e-18 * vctrl
    _, single = tuning_gain(vctrl, 2 * half, 100e-18)
    _, summed = tuning_gain(vctrl, np.vstack([half, half]), 100e-18)
    assert summed == pytest.approx(single)


def test_gain_spread_known_answer():
    vctrl = np.linspace(0.0, 0.7, 701)
    band = linear_band(40e-18, 25e-18, vctrl)
    assert gain_spread(*band, 0.15, 0.55) == pytest.approx(expected_spread(40e-18, 25e-18, 0.15, 0.55), rel=1e-4)


def test_gain_spread_dead_zone_is_infinite():
    vctrl = np.linspace(0.0, 0.7, 701)
    c_tuned = 20e-18 - 25e-18 * np.minimum(vctrl, 0.4)
    assert gain_spread(vctrl, c_tuned, 40e-18, 0.15, 0.55) == math.inf


def test_gain_spread_of_folded_tuning_is_infinite():
    vctrl = np.linspace(0.0, 0.7, 701)
    c_tuned = 20e-18 - 25e-18 * (vctrl - 0.3) ** 2
    assert gain_spread(vctrl, c_tuned, 40e-18, 0.15, 0.55) == math.inf


def test_gain_spread_needs_middle_of_range():
    vctrl = np.linspace(0.0, 0.45, 451)
    with pytest.raises(CurveError, match="middle 80%"):
        gain_spread(*linear_band(40e-18, 25e-18, vctrl), 0.15, 0.55)


def test_worst_band_in_either_order():
    vctrl = np.linspace(0.0, 0.7, 701)
    bands = [linear_band(100e-18, 10e-18, vctrl), linear_band(30e-18, 25e-18, vctrl), linear_band(60e-18, 5e-18, vctrl)]
    worst = expected_spread(30e-18, 25e-18, 0.15, 0.55)
    spread, index = worst_gain_spread(bands, 0.15, 0.55)
    assert (spread, index) == (pytest.approx(worst, rel=1e-4), 1)
    spread, index = worst_gain_spread(bands[::-1], 0.15, 0.55)
    assert (spread, index) == (pytest.approx(worst, rel=1e-4), 1)
    spread, _ = worst_gain_spread([bands[0], bands[2], bands[1]], 0.15, 0.55)
    assert spread == pytest.approx(worst, rel=1e-4)


# Pushing

def linear_cv():
    v = np.linspace(-1.0, 1.0, 201)
    return v, 50e-18 + 30e-18 * v


def linear_average(swing, far):
    return 50e-18 + 30e-18 * (swing / 2 - far)


def test_node_capacitance_split():
    v, c = linear_cv()
    expected = 20e-18 + 0.4 * linear_average(0.6, 0.3) + 0.6 * (0.25 * linear_average(0.6, 0.7) + 0.75 * linear_average(0.6, 0))
    assert node_capacitance(v, c, 0.6, 0.7, 0.3, 20e-18, tuned_share=0.4, high_share=0.25) == pytest.approx(expected, rel=1e-9)


def test_pushing_known_answer():
    v, c = linear_cv()

    def node(swing, supply):
        return 20e-18 + 0.4 * linear_average(swing, 0.3) + 0.6 * (0.5 * linear_average(swing, supply) + 0.5 * linear_average(swing, 0))

    expected = (node(0.6, 0.7) / node(0.6 * 1.01, 0.7 * 1.01) - 1) / 0.01
    assert pushing(v, c, 0.6, 0.7, 0.3, 20e-18) == pytest.approx(expected, rel=1e-9)
    # swing growth adds charge, so the ring slows down
    assert pushing(v, c, 0.6, 0.7, 0.3, 20e-18, high_share=0.0) < 0


def test_pushing_ring_supply_ignoring_vdd():
    v, c = linear_cv()

    def node(supply):
        return 20e-18 + 0.4 * linear_average(0.6, 0.3) + 0.6 * (0.5 * linear_average(0.6, supply) + 0.5 * linear_average(0.6, 0))

    expected = (node(0.7) / node(0.707) - 1) / 0.01
    assert pushing(v, c, 0.6, 0.7, 0.3, 20e-18, follow=0.0) == pytest.approx(expected, rel=1e-9)
    assert expected > 0


def test_pushing_of_flat_curve_is_zero():
    v = np.linspace(-1.0, 1.0, 201)
    assert pushing(v, np.full_like(v, 50e-18), 0.6, 0.7, 0.3, 20e-18) == pytest.approx(0, abs=1e-12)


def test_pushing_fully_tuned_load():
    v, c = linear_cv()
    expected = ((20e-18 + linear_average(0.6, 0.3)) / (20e-18 + linear_average(0.606, 0.3)) - 1) / 0.01
    assert pushing(v, c, 0.6, 0.7, 0.3, 20e-18, tuned_share=1.0) == pytest.approx(expected, rel=1e-9)
