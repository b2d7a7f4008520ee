import json

import pytest

from pawl import crossings
from pawl.crossings import CrossingError

BIASGEN_LOG = """Note: Transient op finished successfully
RESULT setpoint vdd_v=0.665 vring_v=0.582684 drive_v=0.444337
RESULT headroom vdd_v=0.665 vring_v=0.574285 drop_mv=90.7146 drive_v=0.395864 iload_ma=0.399205
tran finished
"""

LIMITS = {"f_low_ghz": (None, 2.5), "f_high_ghz": (5.0, None), "overlap_pct": (20, None),
          "gain_spread": (None, 2.5), "pushing_pct": (None, 0.6)}
MET = {"f_low_ghz": 1.6, "f_high_ghz": 6.1, "overlap_pct": 50.0, "gain_spread": 1.7, "pushing_pct": 0.1}


def test_six_crossings_of_the_architecture():
    assert len(crossings.CROSSINGS) == 6
    settings = {(process, o["vdd"], o["temp"], o["rscale"]) for process, o in crossings.CROSSINGS.values()}
    assert settings == {("ss", 0.665, -40, 0.8), ("ss", 0.665, -40, 1.2), ("ss", 0.665, 125, 0.8),
                        ("ff", 0.665, 125, 0.8), ("ff", 0.665, 125, 1.2), ("ff", 0.735, -40, 1.2)}
    assert all(o["rscale"] == o["cscale"] for _, o in crossings.CROSSINGS.values())


def test_result_lines_read_numbers_and_words():
    text = "RESULT iref fref_mhz=625 iref_ua=12.1\nRESULT failed=none\nRESULT iref fref_mhz=312.5 iref_ua=\n"
    lines = crossings.result_lines(text, "iref")
    assert lines[0] == {"fref_mhz": 625.0, "iref_ua": 12.1}
    assert lines[1] == {"fref_mhz": 312.5, "iref_ua": ""}
    assert crossings.result_lines(text, "failed") == []


def test_biasgen_figures():
    figures = crossings.biasgen_figures(BIASGEN_LOG)
    assert figures == {"vring_v": 0.582684, "drop_mv": 90.7146, "vring_full_v": 0.574285, "pass_gate_v": 0.395864}


def test_biasgen_figures_missing_or_empty():
    with pytest.raises(CrossingError):
        crossings.biasgen_figures("tran finished\n")
    with pytest.raises(CrossingError):
        crossings.biasgen_figures(BIASGEN_LOG.replace("drop_mv=90.7146", "drop_mv="))


def test_deck_that_ran():
    status = crossings.deck_status(BIASGEN_LOG, "tran finished")
    assert status == {"ran": True, "reason": "", "failed": []}


def test_deck_without_operating_point():
    text = "Warning: Dynamic gmin stepping failed\nError: Transient op failed, timestep too small\n"
    status = crossings.deck_status(text + "RESULT failed=none\n", "RESULT failed=")
    assert not status["ran"] and "op failed" in status["reason"].lower()


def test_deck_stopped_early_or_exit_code():
    assert crossings.deck_status("RESULT current up_a=1\n", "RESULT preset fast=1")["reason"].startswith("stopped")
    assert crossings.deck_status("tran finished\n", "tran finished", returncode=1)["reason"] == "exit code 1"


def test_aborted_transient_voids_a_deck_unless_it_retries():
    text = "doAnalyses: TRAN:  Timestep too small\nRESULT retry settle stopped_at=3e-9\nRESULT failed=none\n"
    assert not crossings.deck_status(text, "RESULT failed=")["ran"]
    assert crossings.deck_status(text, "RESULT failed=", retrying=True)["ran"]
    both = text + "FAIL settle aborted\n"
    status = crossings.deck_status(both, "RESULT failed=", retrying=True)
    assert not status["ran"] and status["failed"] == ["settle aborted"]


def test_own_checks_are_kept_apart():
    status = crossings.deck_status("FAIL free\nRESULT failed= free\n", "RESULT failed=")
    assert status["ran"] and status["failed"] == ["free"]


def test_bench_figures():
    text = "vlo = 0.28\nf_low_ghz = 1.53\npushing_pct = nan\ncpu_minutes = 6.1\nbench blocks stopped: x = 1 y\n"
    assert crossings.bench_figures(text)["f_low_ghz"] == 1.53
    assert set(crossings.bench_figures(text)) == {"vlo", "f_low_ghz", "pushing_pct", "cpu_minutes"}


def test_limits_from_the_locked_file():
    limits = crossings.block_limits()
    assert limits["f_low_ghz"] == (None, 2.5)
    assert limits["f_high_ghz"] == (5.0, None)
    assert limits["overlap_pct"] == (20, None)
    assert limits["gain_spread"] == (None, 2.5)
    assert limits["pushing_pct"] == (None, 0.6)


def test_limits_without_a_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "f_low"\nfigure = "blocks.f_low_ghz"\nmax = 2.5\n')
    with pytest.raises(CrossingError):
        crossings.block_limits(path)


def test_missed_rows():
    assert crossings.missed(MET, LIMITS) == []
    figures = dict(MET, gain_spread=6.23, f_high_ghz=4.9)
    del figures["pushing_pct"]
    reasons = crossings.missed(figures, LIMITS)
    assert "gain_spread 6.23 above 2.5" in reasons
    assert "f_high_ghz 4.9 below 5" in reasons
    assert "pushing_pct not measured" in reasons
    assert crossings.missed(dict(MET, gain_spread=float("inf")), LIMITS) == ["gain_spread inf above 2.5"]
    assert crossings.missed(dict(MET, overlap_pct=float("nan")), LIMITS) == ["overlap_pct nan below 20"]


def test_headroom():
    assert crossings.headroom_missed({"drop_mv": 71.0}) == []
    assert crossings.headroom_missed({"drop_mv": 14.0}) == ["pass device's drop 14.0 mV below 60"]
    assert crossings.headroom_missed({}) == ["pass device's drop not measured"]


def test_vring_set_in_hand_decks():
    deck = crossings.prepared_deck("ring_free", vring=0.5931)
    assert ".param coarse=2 fine=4 vctrl=0.43 vring=0.5931" in deck
    assert "../../../circuits" not in deck
    assert "vring=0.58" not in crossings.prepared_deck("varload_cv", vring=0.55)
    # a deck whose supply is biasgen's own is left alone
    assert crossings.prepared_deck("biasgen", vring=0.55) == crossings.prepared_deck("biasgen")


def test_table_and_verdicts(tmp_path):
    ran = {"ran": True, "reason": "", "failed": []}
    good = {"point": "ss_cold_p0.8", "commit": "abc1234", "decks": {"biasgen": ran},
            "biasgen": {"vring_v": 0.593, "drop_mv": 73.7}, "blocks": MET, "blocks_stopped": ""}
    bad = {"point": "ff_cold_p1.2", "commit": "abc1234",
           "decks": {"pfd_pump": {"ran": False, "reason": "transient op failed", "failed": []}},
           "biasgen": {"vring_v": 0.61, "drop_mv": 50.0}, "blocks": dict(MET, pushing_pct=0.78), "blocks_stopped": ""}
    for result in (good, bad):
        (tmp_path / result["point"]).mkdir()
        (tmp_path / result["point"] / "result.json").write_text(json.dumps(result))
    results = crossings.read_results(tmp_path)
    assert crossings.verdicts(results["ss_cold_p0.8"], LIMITS) == []
    reasons = crossings.verdicts(results["ff_cold_p1.2"], LIMITS)
    assert reasons == ["pfd_pump did not run (transient op failed)", "pass device's drop 50.0 mV below 60",
                       "pushing_pct 0.78 above 0.6"]
    table = crossings.rst(results, LIMITS)
    assert table.index("ss_cold_p0.8") < table.index("ff_cold_p1.2")
    assert "bias, abc1234" in table and "1.6 to 6.1" in table


def test_unreadable_result(tmp_path):
    (tmp_path / "x").mkdir()
    (tmp_path / "x" / "result.json").write_text("{")
    with pytest.raises(CrossingError):
        crossings.read_results(tmp_path)


def test_setpoint_deck_stops_after_its_operating_points():
    deck = crossings.prepared_deck("biasgen_setpoint")
    assert deck.rstrip().endswith(".endc\n.end")
    assert 'echo "RESULT headroom' in deck and "\ntran " not in deck
    assert "biasgen_setpoint" not in crossings.DECKS


def test_grid_and_spreads():
    grid = crossings.grid_points()
    assert len(grid) == 27
    assert grid["ss_t-40_p0.8"] == ("ss", {"temp": -40, "rscale": 0.8, "cscale": 0.8})
    values = {("ss", -40, 0.8): {"vring_v": 0.593, "drop_mv": 73.0}, ("ss", 125, 1.2): {"vring_v": 0.583, "drop_mv": 82.0},
              ("tt", 25, 1.0): {"vring_v": 0.569, "drop_mv": 96.0}}
    assert crossings.spreads(values) == {"ss": (0.583, 0.593), "tt": (0.569, 0.569)}
    table = crossings.setpoint_table(values)
    assert "0.5930, 73.0" in table and "not run" in table
    assert "ss: vring from 0.5830 to 0.5930 V, a spread of 10.0 mV" in table
