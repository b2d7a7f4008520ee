import numpy as np
import pytest

from pawl import bench

SPAN = (0.2, 0.5)
TARGET = 5e9


def bands_of(coarse, speeds):
    """Straight bands falling by 10% over the span, with speeds[fine] the frequency at the span's low end."""
    voltage = np.linspace(*SPAN, 200)
    bands = {}
    for fine, top in enumerate(speeds):
        frequency = top * (1 - 0.1 * (voltage - SPAN[0]) / (SPAN[1] - SPAN[0]))
        bands[coarse, fine] = bench.band_fit(voltage, frequency, SPAN)
    return bands


def test_capture_band_keeps_the_slowest_code_at_least_66_of_64():
    # at 0.275 V every band is 2.5% below its top; fine 3 gives 5.167 GHz (3.3% fast), fine 2 gives 5.148 (2.96%)
    speeds = [4.8e9, 5.0e9, 5.28e9, 5.3e9, 5.6e9, 5.9e9, 6.2e9, 6.5e9]
    bands = bands_of(1, speeds)
    assert bench.capture_band(bands, 1, TARGET, 0.275) == (1, 3)


def test_capture_band_does_not_depend_on_the_order_of_the_codes():
    speeds = [4.8e9, 5.0e9, 5.28e9, 5.3e9, 5.6e9, 5.9e9, 6.2e9, 6.5e9]
    bands = bands_of(1, speeds)
    assert bench.capture_band(dict(reversed(list(bands.items()))), 1, TARGET, 0.275) == (1, 3)


def test_capture_band_reads_the_tap_voltage():
    speeds = [4.8e9, 5.0e9, 5.28e9, 5.3e9, 5.6e9, 5.9e9, 6.2e9, 6.5e9]
    bands = bands_of(1, speeds)
    # higher on the range every band is slower, so the kept code moves up
    assert bench.capture_band(bands, 1, TARGET, 0.47) == (1, 5)


def test_capture_band_fails_when_no_code_is_fast_enough():
    bands = bands_of(0, [3e9 + 0.1e9 * fine for fine in range(8)])
    with pytest.raises(bench.BenchError):
        bench.capture_band(bands, 0, TARGET, 0.275)


def test_reference_edges_are_one_period_apart_from_a_quarter_period():
    assert bench.reference_edge(0, 625e6) == pytest.approx(0.4e-9 + 10e-12)
    assert bench.reference_edge(18, 625e6) - bench.reference_edge(2, 625e6) == pytest.approx(16 * 1.6e-9)


def test_lock_run_falls_back_to_1_ps_only_on_a_timestep_abort(monkeypatch):
    steps = []

    def run(setting, name, deck):
        step = float(deck.split("\ntran ")[1].split()[0])
        steps.append(step)
        if step > 1.5e-12:
            raise bench.BenchError("deck loop failed at tt: Timestep too small")
        return "folder", "log"

    monkeypatch.setattr(bench, "run_deck", run)
    monkeypatch.setattr(bench, "loop_deck", lambda setting, code, levels, step: (f"x\ntran {step:.3g} 1e-7", 1e-8))
    assert bench.lock_run(None, (2, 5), {}) == ("folder", 1e-8, 1e-12)
    assert steps == [2e-12, 1e-12]


def test_lock_run_passes_other_failures_on(monkeypatch):
    def run(setting, name, deck):
        raise bench.BenchError("deck loop failed at tt: unknown subckt")

    monkeypatch.setattr(bench, "run_deck", run)
    monkeypatch.setattr(bench, "loop_deck", lambda setting, code, levels, step: (f"x\ntran {step:.3g} 1e-7", 1e-8))
    with pytest.raises(bench.BenchError, match="unknown subckt"):
        bench.lock_run(None, (2, 5), {})
