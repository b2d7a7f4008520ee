import math
import re

import numpy as np
import pytest

from pawl import bench, mismatch, spur_mismatch
from pawl.mismatch import CIRCUITS, MismatchError
from pawl.spur_mismatch import (
    COMPARE,
    FREE_EDGE,
    ICP,
    SAMPLE_CAPACITANCE,
    VRING,
    comparison,
    injection_error,
    injection_parts,
    next_skew,
    spur_dbc,
    zero_of,
)

PS = 1e-12


@pytest.fixture
def setting(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((CIRCUITS / f"{name}.sp").read_text() for name in bench.LEAVES))
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n")
    return bench.Setting(corner="tt", vdd=0.7, folder=tmp_path / "run", header=header, netlist=netlist)


def devices(name):
    return len(re.findall(r"(?m)^N", (CIRCUITS / f"{name}.sp").read_text()))


# Parts of the injection error

def deck(reference, skew, charge_ps, width_difference_ps, feedback_delay_ps, reference_delay_ps, free_fb=0.1e-9):
    return {"reference": reference, "fb": reference + skew * PS, "out": reference + reference_delay_ps * PS,
            "free_fb": free_fb, "free_out": free_fb + feedback_delay_ps * PS,
            "charge": charge_ps * PS * ICP, "up_width": 13 * PS, "dn_width": (13 + width_difference_ps) * PS}


def test_parts_and_their_sum_with_known_signs():
    # charge 2 and -4 ps at skews -4 and -1 ps: zero at -3 ps; widths +3 and -3 ps: zero at -2.5 ps
    decks = [deck(0.3e-9, -4, 2.0, 3.0, 26.0, 22.0), deck(0.3e-9, -1, -4.0, -3.0, 26.0, 22.0)]
    parts = injection_parts(decks)
    assert parts["detector_ps"] == pytest.approx(-2.5, abs=1e-6)
    assert parts["pump_ps"] == pytest.approx(-0.5, abs=1e-6)
    assert parts["mux_ps"] == pytest.approx(4.0, abs=1e-6)
    assert injection_error(parts) == pytest.approx(1.0, abs=1e-6)
    # the same decks in the other order
    assert injection_parts(decks[::-1]) == pytest.approx(parts)


def test_a_slower_feedback_path_and_a_late_lock_point_add():
    slow = injection_parts([deck(0.3e-9, -4, 2.0, 3.0, 30.0, 22.0), deck(0.3e-9, -1, -4.0, -3.0, 30.0, 22.0)])
    fast = injection_parts([deck(0.3e-9, -4, 2.0, 3.0, 18.0, 22.0), deck(0.3e-9, -1, -4.0, -3.0, 18.0, 22.0)])
    assert slow["mux_ps"] == pytest.approx(8.0) and fast["mux_ps"] == pytest.approx(-4.0)
    # more source charge moves the lock point to a later fbp, so the pump's part grows
    more = injection_parts([deck(0.3e-9, -4, 4.0, 3.0, 26.0, 22.0), deck(0.3e-9, -1, -2.0, -3.0, 26.0, 22.0)])
    assert more["pump_ps"] == pytest.approx(0.5, abs=1e-6)
    assert injection_error(more) == pytest.approx(2.0, abs=1e-6)


def test_zero_of_a_rising_or_distant_line_fails():
    with pytest.raises(MismatchError, match="does not fall"):
        zero_of([(-4 * PS, -1.0), (-1 * PS, 1.0)], "net charge")
    with pytest.raises(MismatchError, match="beyond"):
        zero_of([(-4 * PS, 10.0), (-1 * PS, 9.0)], "net charge")
    assert zero_of([(-1 * PS, -1.0), (-3 * PS, 3.0)], "net charge") == pytest.approx(-1.5 * PS)


def test_next_skew_moves_toward_the_zero_by_at_least_the_least_step():
    near = {"fb": 0.3e-9, "reference": 0.3e-9, "charge": 1.0 * PS * ICP}
    far = {"fb": 0.3e-9, "reference": 0.3e-9, "charge": -8.0 * PS * ICP}
    assert next_skew(-2 * PS, near) == pytest.approx(-2 * PS + spur_mismatch.LEAST_STEP)
    assert next_skew(-2 * PS, far) == pytest.approx(-2 * PS - 8 * PS / spur_mismatch.CHARGE_SLOPE)


# Spur of a static error

def test_spur_of_a_known_error():
    expected = 20 * math.log10(math.pi * 5e9 * 3.6e-12 / (8 * math.sin(math.pi / 8)))
    assert spur_dbc(3.6) == pytest.approx(expected, abs=1e-6)
    assert spur_dbc(3.6) == pytest.approx(-34.67, abs=0.01)
    assert spur_dbc(7.2) - spur_dbc(3.6) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert spur_dbc(-3.6) == pytest.approx(spur_dbc(3.6))
    with pytest.raises(MismatchError):
        spur_dbc(float("nan"))


def test_worst_seed_in_both_orders():
    small, large = {"error_ps": 1.5}, {"error_ps": -2.5}
    assert mismatch.worst_seed({3: small, 7: large}, "error_ps") == 7
    assert mismatch.worst_seed({7: large, 3: small}, "error_ps") == 7


# One deck's waveforms

def ramp(t, at, low, high, edge=10 * PS):
    return low + (high - low) * np.clip((t - at) / edge + 0.5, 0, 1)


def pulse(t, rise, fall, high):
    return ramp(t, rise, 0, high) - ramp(t, fall, 0, high)


def waveforms(up=True):
    t = np.arange(0, spur_mismatch.STOP + 0.5 * PS, PS)
    free_fb, fb, reference = FREE_EDGE + 20 * PS, COMPARE - 2 * PS, COMPARE + 1 * PS
    free_out, out = free_fb + 23 * PS, reference + 21 * PS
    refp = ramp(t, reference, 0, VRING)
    fbp = pulse(t, free_fb, free_fb + 100 * PS, VRING) + ramp(t, fb, 0, VRING)
    outp = pulse(t, free_out, free_out + 100 * PS, VRING) + ramp(t, out, 0, VRING)
    outn = VRING - outp
    up_signal = pulse(t, COMPARE + 55 * PS, COMPARE + 68 * PS, 0.7) if up else np.zeros_like(t)
    dn_signal = pulse(t, COMPARE + 54 * PS, COMPARE + 68 * PS, 0.7)
    sample = 0.4 + ramp(t, COMPARE + 60 * PS, 0, 2.5e-3)
    return t, [refp, fbp, outp, outn, up_signal, dn_signal, sample]


def test_comparison_reads_edges_widths_and_charge():
    t, values = waveforms()
    edges = comparison(t, values, 0.7)
    expected = {"free_fb": FREE_EDGE + 20 * PS, "free_out": FREE_EDGE + 43 * PS, "reference": COMPARE + 1 * PS,
                "fb": COMPARE - 2 * PS, "out": COMPARE + 22 * PS, "up_width": 13 * PS, "dn_width": 14 * PS}
    for name, value in expected.items():
        assert edges[name] == pytest.approx(value, abs=0.01 * PS), name
    assert edges["charge"] == pytest.approx(SAMPLE_CAPACITANCE * 2.5e-3, rel=1e-6)
    assert edges["charge"] / ICP == pytest.approx(1.0 * PS, rel=1e-6)


def test_a_missing_pulse_fails():
    t, values = waveforms(up=False)
    with pytest.raises(MismatchError, match="up rising edges"):
        comparison(t, values, 0.7)


def test_a_run_that_ends_early_fails():
    t, values = waveforms()
    keep = t < COMPARE + 100 * PS
    with pytest.raises(MismatchError):
        comparison(t[keep], [value[keep] for value in values], 0.7)


# Decks and seeds

def test_deck_draws_pfd_cpump_mux_and_refrx_only(setting):
    deck_text, draws = spur_mismatch.injection_deck(setting, (3, 0), 0.42, 4, -2 * PS)
    pfd_text = (CIRCUITS / "pfd.sp").read_text()
    pfd_devices = len(re.findall(r"(?m)^N", pfd_text))
    for child in ("pfd_flop", "pfd_outpair", "pfd_sample"):
        body = re.search(rf"(?ms)^\.subckt {child} .*?^\.ends", pfd_text).group(0)
        pfd_devices += len(re.findall(r"(?m)^N", body))
    expected = pfd_devices + devices("cpump") + devices("mux_stage") + devices("refrx")
    assert len(draws) == expected
    assert {draw.path.split(".")[0] for draw in draws} == {"Xpfd", "Xpump", "Xmux", "Xrefrx"}
    assert "Xlast stage3p stage3n fbp fbn c0 c1 vdd 0 vdd 0 vring vdd 0 delay_stage\n" in deck_text
    assert deck_text.count("delvtrand=") == expected
    _, nominal = spur_mismatch.injection_deck(setting, (3, 0), 0.42, None, -2 * PS)
    assert nominal == []


def test_selgen_drives_sel_and_selb(setting):
    deck_text, _ = spur_mismatch.injection_deck(setting, (3, 0), 0.42, None, -2 * PS)
    assert re.search(r"(?m)^Xsel fbp fbn refp d7 inj_en itimer sel selb \S+ \S+ vdd 0 selgen$", deck_text)
    assert not re.search(r"(?m)^V\S* sel", deck_text)
    assert not re.search(r"(?m)^N\S* (sel|selb) \S+_mid ", deck_text)


def test_a_failed_deck_fails_the_seed_run(setting, monkeypatch):
    def failed(setting, decks):
        raise spur_mismatch.bench.BenchError("deck spur_seed_2_first failed at tt: timestep too small")
    monkeypatch.setattr(spur_mismatch.bench, "run_decks", failed)
    with pytest.raises(MismatchError, match="timestep too small"):
        spur_mismatch.seed_run(setting, (3, 0), 0.42, seeds=[1, 2])


def test_a_deck_without_its_vectors_fails_the_seed_run(setting, monkeypatch):
    def empty(setting, decks):
        results = {}
        for name in decks:
            (setting.folder / name).mkdir(parents=True, exist_ok=True)
            results[name] = (setting.folder / name, "")
        return results
    monkeypatch.setattr(spur_mismatch.bench, "run_decks", empty)
    with pytest.raises(MismatchError, match="spur_seed_1_first"):
        spur_mismatch.seed_run(setting, (3, 0), 0.42, seeds=[1], nominal=False)
