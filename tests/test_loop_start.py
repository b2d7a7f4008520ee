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


def test_fine_steps_try_three_codes_and_keep_the_slowest_fast_enough():
    # 66 / 64 of 5 GHz is 5.156 GHz; the scan over all eight codes keeps fine 4
    speeds = [4.9e9, 4.95e9, 5.0e9, 5.1e9, 5.16e9, 5.3e9, 5.5e9, 5.7e9]
    for kept in range(8):
        shifted = [speed * 5.16e9 / speeds[kept] * (1.0001 if fine >= kept else 0.999) for fine, speed in enumerate(speeds)]
        tried = []
        found = bench.fine_steps(lambda fine: tried.append(fine) or shifted[fine], TARGET)
        scan = min(fine for fine in range(8) if shifted[fine] >= TARGET * 66 / 64)
        assert found == scan == kept
        assert len(tried) == (4 if kept == 7 else 3)


def test_fine_steps_give_none_when_fine_7_is_too_slow():
    tried = []
    assert bench.fine_steps(lambda fine: tried.append(fine) or 5.0e9 + 0.01e9 * fine, TARGET) is None
    assert tried == [3, 5, 6, 7]


def test_search_band_ramps_only_the_bands_it_tries(monkeypatch):
    # coarse 2 counts 64 at mid-range and coarse 3 counts fast, so coarse 2 is kept; fine 5 is 3.2% fast at the tap
    bands = bands_of(2, [4.5e9 + 0.15e9 * fine for fine in range(8)])
    bands |= bands_of(3, [6.5e9 + 0.3e9 * fine for fine in range(8)])
    ramped = []
    monkeypatch.setattr(bench, "ramp_deck", lambda setting, coarse, fine, span: (coarse, fine))
    monkeypatch.setattr(bench, "run_deck", lambda setting, name, deck: (deck, ""))
    monkeypatch.setattr(bench, "band_curve", lambda code: ramped.append(code) or curve_of(bands[code]))
    code, band = bench.search_band(None, SPAN, SPAN[0])
    scan = bench.capture_band(bands, 2, 8 * bench.FREF_LOOP, SPAN[0])
    assert code == scan == (2, 5)
    assert band is not None and len(ramped) == len(set(ramped)) <= 6
    assert ramped[:2] == [(2, 0), (3, 0)]


def curve_of(band):
    voltage = np.linspace(*band["fit"].domain, 50)
    return voltage, band["fit"](voltage)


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


# Reference step

def test_reference_edges_after_the_step_are_2_percent_slower():
    edges = [bench.reference_edge(index, 625e6, -0.02, 79) for index in range(76, 84)]
    periods = np.diff(edges)
    assert periods[:2] == pytest.approx(1.6e-9, abs=1e-18)
    assert periods[2:] == pytest.approx(1.6e-9 / 0.98, abs=1e-18)
    assert bench.reference_edge(78, 625e6, -0.02, 79) == bench.reference_edge(78, 625e6)


def pwl_points(line):
    body = line.split("pwl(", 1)[1].rstrip(")").replace("\n+", " ").replace("{vdd}", "1")
    values = np.array(body.split(), dtype=float)
    return values[0::2], values[1::2]


def test_reference_source_has_20_ps_edges_on_the_stepped_edges():
    times, levels = pwl_points(bench.reference_source(625e6, -0.02, 5, 8))
    assert np.all(np.diff(times) > 0)
    rises = times[1:][(levels[1:] == 1) & (levels[:-1] == 0)]
    starts = times[:-1][(levels[1:] == 1) & (levels[:-1] == 0)]
    assert rises - starts == pytest.approx(20e-12, abs=1e-18)
    middles = (rises + starts) / 2
    assert middles == pytest.approx([bench.reference_edge(index, 625e6, -0.02, 5) for index in range(10)], abs=1e-16)
    falls = times[:-1][(levels[1:] == 0) & (levels[:-1] == 1)]
    # each high phase is half of its own period
    assert falls[6] - starts[6] == pytest.approx(0.8e-9 / 0.98, abs=1e-16)
    assert falls[3] - starts[3] == pytest.approx(0.8e-9, abs=1e-16)


def test_stepped_replaces_the_pulse_reference_alone():
    stimulus = "Vsupply vdd 0 {vdd}\nVref ref_source 0 pulse(0 1 1n)\nRref ref_source ref_in 50\n"
    assert bench.stepped(stimulus, "Vref ref_source 0 pwl(0 0 1n 1)") == (
        "Vsupply vdd 0 {vdd}\nVref ref_source 0 pwl(0 0 1n 1)\nRref ref_source ref_in 50\n")
    with pytest.raises(bench.BenchError):
        bench.stepped("Vsupply vdd 0 {vdd}\n", "Vref ref_source 0 pwl(0 0 1n 1)")


# Model parameters

def test_locked_point_averages_the_8_periods_before_the_step():
    from pawl import lockrun

    count = 40
    references = 1e-8 + 1.6e-9 * np.arange(count)
    vctrl = np.where(np.arange(count) < 24, 0.40, 0.41)
    vctrl[24:32] = 0.42 + 0.001 * np.arange(8)
    overlap = np.full(count, 30e-12)
    overlap[24:32] = 12e-12
    record = lockrun.Record(references=references, errors=np.zeros(count), ring_edges=np.full(count, 8),
                            vctrl=vctrl, energy=np.ones(count), end=references[-1] + 1.6e-9, clock=references,
                            capture=references[:0], capture_edges=np.zeros(0, dtype=int), overlap=overlap,
                            step=float(references[32]))
    vctrl_locked, reset = bench.locked_point(record)
    assert vctrl_locked == pytest.approx(0.4235, abs=1e-9)
    assert reset == pytest.approx(12e-12)
    record.overlap[30] = np.nan
    with pytest.raises(bench.BenchError):
        bench.locked_point(record)
    record.step = np.nan
    with pytest.raises(bench.BenchError):
        bench.locked_point(record)


# The step against the model

def curved_band():
    """A band of 5.3 GHz at 0.2 V falling along a parabola, -2 GHz/V at 0.2 V and -4 GHz/V at 0.5 V."""
    voltage = np.linspace(*SPAN, 300)
    frequency = 5.3e9 - 2e9 * (voltage - 0.2) - (2e9 / 0.6) * (voltage - 0.2) ** 2
    return bench.band_fit(voltage, frequency, SPAN)


def model_record(loop, vctrl=0.35, static=-0.3e-12, before=40, after=30):
    """A record whose response to the step is the model's own, in the record's sign, on a static error."""
    from pawl import lockrun, model

    response = model.step_errors(loop, after, bench.REFERENCE_STEP)
    errors = np.concatenate((np.full(before, static), static - response))
    count = before + after
    references = 1e-8 + 1.6e-9 * np.arange(count)
    return lockrun.Record(references=references, errors=errors, ring_edges=np.full(count, 8),
                          vctrl=np.full(count, vctrl), energy=np.ones(count), end=references[-1] + 1.6e-9,
                          clock=references, capture=references[:0], capture_edges=np.zeros(0, dtype=int),
                          overlap=np.full(count, 15e-12), step=float(references[before]))


FILTER = (5e3, 30e-15, 350e-15)


def a_loop(**changes):
    from pawl import model

    values = dict(fref=625e6, ring_gain=-3e9, ring_freq=5e9, icp=100e-6, r_filter=5e3, c_ripple=30e-15,
                  c_main=350e-15, reset_width=15e-12)
    return model.Loop(**(values | changes))


def test_model_loop_takes_the_band_gain_at_the_locked_vctrl():
    record = model_record(a_loop(), vctrl=0.35)
    curve = ((-30e-12, 0.0, 30e-12), (-2.5e-15, 0.0, 2.7e-15))
    loop = bench.model_loop(record, curved_band(), (110e-6, 90e-6, curve), FILTER)
    assert loop.charge_curve == curve
    assert loop.ring_gain == pytest.approx(-3e9, rel=1e-3)
    assert loop.ring_freq == pytest.approx(5.3e9 - 0.3e9 - 0.075e9, rel=1e-4)
    assert loop.icp == pytest.approx(100e-6)
    assert loop.source_minus_sink == pytest.approx(20e-6)
    assert loop.reset_width == pytest.approx(15e-12)
    assert (loop.r_filter, loop.c_ripple, loop.c_main) == FILTER


def test_model_loop_refuses_a_lock_outside_the_fitted_band():
    with pytest.raises(bench.BenchError, match="outside"):
        bench.model_loop(model_record(a_loop(), vctrl=0.49), curved_band(), (100e-6, 100e-6, None), FILTER)


@pytest.mark.parametrize("scale, least, most", [(1.0, 0.0, 1e-9), (0.5, 20.0, 100.0), (2.0, 20.0, 100.0)])
def test_the_model_against_its_own_response(tmp_path, scale, least, most):
    record = model_record(a_loop())
    difference, predicted = bench.step_comparison(record, a_loop(icp=100e-6 * scale), tmp_path)
    assert least <= difference <= most
    table = np.loadtxt(tmp_path / "step.txt")
    assert table.shape == (30, 3)
    # a slower reference leaves the ring early, positive in the model's sign, 32.65 ps in the first period
    assert table[0, 1] == pytest.approx(1.6e3 / 0.98 - 1.6e3, abs=1e-3)
    assert table[:, 2] == pytest.approx(predicted * 1e12, abs=1e-4)


def test_a_charge_curve_that_halves_long_pulses_shows_against_a_linear_record(tmp_path):
    record = model_record(a_loop())
    # 100 uA up to 10 ps, then half of that
    curve = ((-100e-12, -10e-12, 0.0, 10e-12, 100e-12), (-5.5e-15, -1e-15, 0.0, 1e-15, 5.5e-15))
    difference, _ = bench.step_comparison(record, a_loop(charge_curve=curve), tmp_path)
    assert difference > 10
    difference, _ = bench.step_comparison(record, a_loop(charge_curve=((-1e-10, 0.0, 1e-10), (-1e-14, 0.0, 1e-14))))
    assert difference < 1e-6


# Loop gain from the summed response

@pytest.mark.parametrize("scale, fails", [(1.0, False), (1.25, True), (0.8, True)])
def test_a_model_loop_gain_25_percent_off_fails_agreement_gain(tmp_path, scale, fails):
    from pawl import model

    loop = a_loop()
    record = model_record(loop)
    assert model.period_gain(a_loop(ring_gain=-3e9 * scale)) == pytest.approx(scale * model.period_gain(loop))
    peak, summed, _ = bench.step_differences(record, a_loop(ring_gain=-3e9 * scale), tmp_path)
    assert bool(summed > 20) == fails
    if not fails:
        assert summed < 1e-6
    # the peak comparison alone passes a gain 25% high
    assert peak < 20


def test_the_loop_bench_prints_the_gain_figure_beside_the_peak_figure(tmp_path, monkeypatch):
    from pawl import parameters

    record = model_record(a_loop())
    setting = bench.Setting(corner="tt", vdd=0.7, folder=tmp_path, header=tmp_path / "h", netlist=tmp_path / "n")
    (tmp_path / "loop").mkdir()
    monkeypatch.setattr(bench, "pump_at", lambda *_: (100e-6, 100e-6, ((-1e-10, 0.0, 1e-10), (-1e-14, 0.0, 1e-14))))
    monkeypatch.setattr(parameters, "filter_values", lambda _: (5e3, 30e-15, 350e-15, 1.0, 1.0))
    monkeypatch.setattr(bench, "ring_load_at", lambda *_: 0.0)
    figures = bench.model_comparison(setting, record, (3, 0), curved_band(), {})
    assert figures["model_gain_error_pct"] < 5
    assert "model_error_pct" in figures


def test_the_model_comparison_spreads_the_charge_over_the_rings_varactors(tmp_path, monkeypatch):
    from dataclasses import replace

    from pawl import model, parameters

    # a record made by the bench's own loop with 20 fF of varactors beside its 350 fF
    curve = ((-1e-10, 0.0, 1e-10), (-1e-14, 0.0, 1e-14))
    built = bench.model_loop(model_record(a_loop()), curved_band(), (100e-6, 100e-6, curve), FILTER)
    record = model_record(replace(built, c_ring=20e-15))
    setting = bench.Setting(corner="tt", vdd=0.7, folder=tmp_path, header=tmp_path / "h", netlist=tmp_path / "n")
    (tmp_path / "loop").mkdir()
    monkeypatch.setattr(bench, "pump_at", lambda *_: (100e-6, 100e-6, curve))
    monkeypatch.setattr(parameters, "filter_values", lambda _: FILTER + (1.0, 1.0))
    calls = []

    def load(setting, code, vctrl, loop):
        calls.append((code, vctrl, bench.step_travel(loop)))
        return 20e-15

    monkeypatch.setattr(bench, "ring_load_at", load)
    figures = bench.model_comparison(setting, record, (3, 0), curved_band(), {})
    assert figures["model_c_ring_ff"] == pytest.approx(20)
    assert figures["model_gain_error_pct"] < 1e-6
    assert figures["model_g"] == pytest.approx(model.period_gain(built) * 380 / 400, rel=1e-9)
    # the step's travel cancels its first error, 32.65 ps, at the band's gain at 0.35 V
    code, vctrl, travel = calls[0]
    assert code == (3, 0) and vctrl == pytest.approx(0.35)
    assert travel == pytest.approx(-(1.6e-9 / 0.98 - 1.6e-9) / model.error_gain(built), rel=1e-9)
    # without the varactors the same record reads the model's gain 400 / 380 high
    monkeypatch.setattr(bench, "ring_load_at", lambda *_: 0.0)
    assert bench.model_comparison(setting, record, (3, 0), curved_band(), {})["model_gain_error_pct"] > 4


def test_a_ring_load_deck_that_fails_leaves_the_model_figures_out(tmp_path, monkeypatch):
    from pawl import parameters

    record = model_record(a_loop())
    setting = bench.Setting(corner="tt", vdd=0.7, folder=tmp_path, header=tmp_path / "h", netlist=tmp_path / "n")
    (tmp_path / "loop").mkdir()
    monkeypatch.setattr(bench, "pump_at", lambda *_: (100e-6, 100e-6, ((-1e-10, 0.0, 1e-10), (-1e-14, 0.0, 1e-14))))
    monkeypatch.setattr(parameters, "filter_values", lambda _: (5e3, 30e-15, 350e-15, 1.0, 1.0))

    def stopped(*_):
        raise parameters.ParameterError("the ring's load on vctrl reads 25 fF on the step up and 12 fF on the step down")

    monkeypatch.setattr(bench, "ring_load_at", stopped)
    with pytest.raises(bench.BenchError, match="step down"):
        bench.model_comparison(setting, record, (3, 0), curved_band(), {})


def test_a_record_with_a_missing_error_after_the_step_gives_no_gain_figure(tmp_path):
    from pawl.measure import MeasureError

    record = model_record(a_loop())
    record.errors[45] = np.nan
    with pytest.raises(MeasureError):
        bench.step_differences(record, a_loop(), tmp_path)


# The prep's settling check

def prep_log(levels, before):
    lines = [f"snap{index} = {level:.6e}\nbefore{index} = {earlier:.6e}" for index, (level, earlier)
             in enumerate(zip(levels, before))]
    return "\n".join(lines) + "\n"


def test_settled_levels_map_the_nets_onto_the_ip():
    nodes = ["xbias.vref", "xpump.dummy", "vring", "vctrl"]
    levels = bench.settled_levels(prep_log([0.386, 0.3446, 0.5828, 0.3443], [0.386, 0.34455, 0.5828, 0.3443]), nodes)
    assert levels == {"xip.xbias.vref": 0.386, "xip.xpump.dummy": 0.3446, "xip.vring": 0.5828, "vctrl": 0.3443}


@pytest.mark.parametrize("moved", [0.2e-3, -0.2e-3])
def test_settled_levels_fail_on_a_net_that_still_moves(moved):
    nodes = ["xbias.vref", "xpump.dummy", "vctrl"]
    with pytest.raises(bench.BenchError, match="xpump.dummy moved"):
        bench.settled_levels(prep_log([0.386, 0.3446, 0.3443], [0.386, 0.3446 - moved, 0.3443]), nodes)


def test_settled_levels_fail_on_a_missing_measure():
    text = prep_log([0.386, 0.3446], [0.386, 0.3446]).replace("before1", "other1")
    with pytest.raises(bench.BenchError, match="before1"):
        bench.settled_levels(text, ["xbias.vref", "xpump.dummy"])


def test_prep_deck_starts_biasgen_from_its_snapshot(tmp_path):
    setting = bench.Setting(corner="tt", vdd=0.7, folder=tmp_path, header=tmp_path / "h", netlist=tmp_path / "n")
    deck = bench.prep_deck(setting, 625e6, ["xpump.dummy", "vctrl"], {"vring": 0.5828, "xbias.vref": 0.386})
    assert ".ic v(vring)=0.5828 v(xbias.vref)=0.386\n" in deck
    assert "xpump.dummy)=" not in deck
    period = 1.6e-9
    snap = float(deck.split(".meas tran snap1 find v(vctrl) at=")[1].split()[0])
    before = float(deck.split(".meas tran before1 find v(vctrl) at=")[1].split()[0])
    assert snap == pytest.approx((bench.PREP_PERIODS - 1) * period)
    assert snap - before == pytest.approx(bench.PREP_CHECK * period)
    assert f"tran 2p {bench.PREP_PERIODS * period:.6g} " in deck
    assert deck.index(".option klu") < deck.index(".control")
