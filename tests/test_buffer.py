import re

import numpy as np
import pytest

from pawl import bench, buffer
from pawl.buffer import duty_pct
from pawl.measure import MeasureError
from pawl.mismatch import CIRCUITS

PS = 1e-12


@pytest.fixture
def setting(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((CIRCUITS / f"{name}.sp").read_text() for name in bench.LEAVES))
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n")
    return bench.Setting(corner="tt", vdd=0.7, folder=tmp_path / "run", header=header, netlist=netlist)


def ramp(t, at, edge=10 * PS):
    return np.clip((t - at) / edge + 0.5, 0, 1)


def square(high_fraction, period=200 * PS, cycles=8, start=15 * PS, step=0.5 * PS):
    """A 0.7 V clock of the given duty with straight 10 ps edges, rising first at start."""
    t = np.arange(0, start + (cycles + 0.5) * period, step)
    v = sum(ramp(t, start + k * period) - ramp(t, start + (k + high_fraction) * period) for k in range(cycles + 1))
    return t, 0.7 * v


# Duty cycle

def test_duty_of_a_known_clock():
    t, v = square(0.4)
    assert duty_pct(t, v, 0.35, 100 * PS) == pytest.approx(40.0, abs=0.01)
    t, v = square(0.55)
    assert duty_pct(t, v, 0.35, 100 * PS) == pytest.approx(55.0, abs=0.01)


def test_inverted_clock_reads_the_other_phase():
    # high and low swapped: a measure that took the low phase, or fall to fall, would read 40 here
    t, v = square(0.4)
    assert duty_pct(t, 0.7 - v, 0.35, 100 * PS) == pytest.approx(60.0, abs=0.01)


def test_too_few_cycles_fail():
    t, v = square(0.4, cycles=3)
    with pytest.raises(MeasureError, match="fewer than 4"):
        duty_pct(t, v, 0.35, 100 * PS)


def test_a_clock_still_settling_fails():
    t, v = square(0.4)
    _, early = square(0.46)
    v = np.where(t < 400 * PS, early, v)
    with pytest.raises(MeasureError, match="not settled"):
        duty_pct(t, v, 0.35, 0.0)
    assert duty_pct(t, v, 0.35, 450 * PS) == pytest.approx(40.0, abs=0.01)


def test_a_runt_in_a_high_phase_fails():
    t, v = square(0.4)
    v = np.where((t > 630 * PS) & (t < 636 * PS), 0.0, v)
    with pytest.raises(MeasureError, match="not settled"):
        duty_pct(t, v, 0.35, 100 * PS)


# The bench

def results(order):
    values = {None: {"duty_pct": 49.7, "ring_ghz": 5.1}, 3: {"duty_pct": 47.5, "ring_ghz": 5.0},
              8: {"duty_pct": 52.5, "ring_ghz": 5.2}, 5: {"duty_pct": 50.0, "ring_ghz": 5.1}}
    return {seed: values[seed] for seed in order}


@pytest.mark.parametrize("order", [[None, 3, 8, 5], [None, 5, 8, 3]])
def test_lowest_and_highest_seed_in_both_orders(setting, monkeypatch, order):
    monkeypatch.setattr(buffer, "seed_run", lambda *args: results(order))
    figures = buffer.buffer(setting, seeds=[3, 5, 8], nominal=True)
    assert (figures["duty_min_seed"], figures["duty_min_pct"]) == (3, 47.5)
    assert (figures["duty_max_seed"], figures["duty_max_pct"]) == (8, 52.5)
    assert figures["duty_nominal_pct"] == 49.7


def test_a_failed_deck_fails_the_bench(setting, monkeypatch):
    def failed(setting, decks):
        raise bench.BenchError("deck seed_7 failed at tt: timestep too small")
    monkeypatch.setattr(buffer.bench, "run_decks", failed)
    with pytest.raises(bench.BenchError, match="seed_7"):
        buffer.buffer(setting, seeds=[7])


def test_a_deck_without_its_vectors_fails_the_bench(setting, monkeypatch):
    def empty(setting, decks):
        found = {}
        for name in decks:
            (setting.folder / name).mkdir(parents=True, exist_ok=True)
            found[name] = (setting.folder / name, "")
        return found
    monkeypatch.setattr(buffer.bench, "run_decks", empty)
    with pytest.raises(bench.BenchError, match="seed_7"):
        buffer.buffer(setting, seeds=[7])


def test_deck_draws_refrx_ring_and_outbuf(setting):
    deck, draws = buffer.buffer_deck(setting, 2)
    count = {name: len(re.findall(r"(?m)^N", (CIRCUITS / f"{name}.sp").read_text()))
             for name in ("refrx", "mux_stage", "delay_stage", "ringstart", "varload", "outbuf")}
    expected = (count["refrx"] + count["mux_stage"] + 3 * count["delay_stage"] + count["ringstart"] + 8 * count["varload"]
                + count["outbuf"])
    assert len(draws) == expected
    assert {draw.path.split(".")[0] for draw in draws} == {"Xrefrx", "Xring", "Xout"}
    assert deck.count("delvtrand=") == expected
    # the stand-in readers are not drawn
    assert not any("delvtrand" in line for line in deck.splitlines() if line.startswith("Nmn_pfd_fbp"))
