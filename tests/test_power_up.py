import numpy as np
import pytest

from pawl import power_up
from pawl.bench import BenchError
from pawl.measure import MeasureError

VDD = 0.665
RAMP = 100e-9
START, STOP = RAMP + 30e-9, RAMP + 36e-9
EDGE = 20e-12


def wave(rises, falls, end=140e-9, low=0.0, high=VDD):
    """A piecewise-linear wave from low that crosses the middle of low and high at each rise and fall, EDGE long."""
    points = [(0.0, low)]
    events = sorted([(time, high) for time in rises] + [(time, low) for time in falls])
    for time, level in events:
        previous = points[-1][1]
        points += [(time - EDGE / 2, previous), (time + EDGE / 2, level)]
    points.append((end, points[-1][1]))
    t = np.arange(0, end, 1e-12)
    return t, np.interp(t, *zip(*points))


def ring(first, period, last):
    """Rises from first every period before last, each falling half a period later."""
    rises = np.arange(first, last, period)
    return rises, rises + period / 2


def count(t, v):
    return power_up.count_edges(t, v, START, STOP, VDD)


def test_the_window_follows_the_ramp():
    assert power_up.window(100e-9) == pytest.approx((130e-9, 136e-9))
    assert power_up.window(1e-6) == pytest.approx((1030e-9, 1036e-9))


def test_rising_edges_of_a_ring_in_the_window():
    # 4 GHz from 129.1 ns, then 2 GHz from 136.6 ns: rises at 130.1, 130.35, ... 135.85 ns lie in the window
    fast_rises, fast_falls = ring(129.1e-9, 0.25e-9, 136.5e-9)
    slow_rises, slow_falls = ring(136.6e-9, 0.5e-9, 139e-9)
    t, v = wave(np.concatenate([fast_rises, slow_rises]), np.concatenate([fast_falls, slow_falls]))
    assert count(t, v) == 24
    # from 2 ns later the window takes in 18 fast and 3 slow rises
    assert power_up.count_edges(t, v, START + 2e-9, STOP + 2e-9, VDD) == 21


def test_one_rise_and_its_fall_outside_count_one_and_a_fall_counts_none():
    t, v = wave([131e-9], [137e-9])
    assert count(t, v) == 1
    # high from before the window, falling inside it and staying low
    t, v = wave([120e-9], [131e-9])
    assert count(t, v) == 0


def test_a_flat_low_ring_counts_zero():
    # a latched fbp near 0 V with a few mV of the reference on it
    t = np.arange(0, 140e-9, 1e-12)
    v = 0.034 + 0.002 * np.sin(2 * np.pi * 625e6 * t)
    assert count(t, v) == 0


def test_ripple_at_one_level_counts_zero():
    t = np.arange(0, 140e-9, 1e-12)
    for level in (power_up.EDGE_LOW, power_up.EDGE_HIGH):
        v = level * VDD + 0.01 * np.sin(2 * np.pi * 4e9 * t)
        assert count(t, v) == 0


def test_edges_just_outside_the_window():
    t, v = wave([START - 2e-12, STOP + 2e-12], [START + 0.1e-9, STOP + 0.1e-9])
    assert count(t, v) == 0
    t, v = wave([START + 2e-12, STOP - 2e-12], [START + 0.1e-9, STOP + 0.1e-9])
    assert count(t, v) == 2


def test_a_run_that_ends_before_the_window_ends_raises():
    t, v = wave([131e-9], [132e-9], end=135e-9)
    with pytest.raises(MeasureError):
        count(t, v)


def write(path, t, v):
    path.write_text("".join(f"{time:.9e} {value:.6e}\n" for time, value in zip(t, v)))
    return path


def test_read_count_from_a_file(tmp_path):
    rises, falls = ring(129.1e-9, 0.25e-9, 136.5e-9)
    t, v = wave(rises, falls)
    path = write(tmp_path / "run.txt", t[::3], v[::3])
    assert power_up.read_count(path, RAMP, VDD) == 24


def test_a_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        power_up.read_count(tmp_path / "none.txt", RAMP, VDD)


def test_a_garbled_file_raises(tmp_path):
    t, v = wave([131e-9], [132e-9])
    path = write(tmp_path / "run.txt", t[::10], v[::10])
    lines = path.read_text().splitlines()
    lines[5000] = "1.23e-9 nan"
    (tmp_path / "nan.txt").write_text("\n".join(lines) + "\n")
    lines[5000] = "1.23e-9 0.1x"
    (tmp_path / "text.txt").write_text("\n".join(lines) + "\n")
    for name in ("nan.txt", "text.txt"):
        with pytest.raises(MeasureError):
            power_up.read_count(tmp_path / name, RAMP, VDD)
    # two vectors where one is read
    (tmp_path / "wide.txt").write_text("".join(f"{line} 0.1\n" for line in path.read_text().splitlines()))
    with pytest.raises(MeasureError):
        power_up.read_count(tmp_path / "wide.txt", RAMP, VDD)


def test_a_truncated_file_raises(tmp_path):
    t, v = wave([131e-9], [132e-9])
    path = write(tmp_path / "run.txt", t[::10], v[::10])
    text = path.read_text().rstrip("\n")
    # the last row cut in its time column, and whole rows up to 135.5 ns, before the window ends
    (tmp_path / "cut.txt").write_text(text[: text.rindex("\n") + 11])
    keep = t[::10] < 135.5e-9
    write(tmp_path / "short.txt", t[::10][keep], v[::10][keep])
    for name in ("cut.txt", "short.txt"):
        with pytest.raises(MeasureError):
            power_up.read_count(tmp_path / name, RAMP, VDD)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError):
        power_up.read_count(tmp_path / "empty.txt", RAMP, VDD)


def test_end_levels_need_every_measure():
    text = "".join(f"end_{label} = 0.5\n" for label in power_up.END_NODES)
    assert power_up.end_levels(text) == {label: 0.5 for label in power_up.END_NODES}
    with pytest.raises(BenchError):
        power_up.end_levels(text.replace("end_fbn = 0.5\n", ""))
    with pytest.raises(BenchError):
        power_up.end_levels(text + " .meas tran end_vring find v(xip.vring) at=1.36e-07 failed!\n")
