import re

import numpy as np
import pytest

from pawl.mismatch import (
    PUMP_BENCH,
    CIRCUITS,
    SIGMA_ONE_FIN,
    MismatchError,
    apply_mismatch,
    pump_deck,
    read_seed,
    seed_figures,
    worst_seed,
)

PAIR = """* test netlist
.subckt pair a b vdd vss
Nmn_left a a vss vss nmos_lvt nfin=1 l=21n
Nmn_right b a vss vss nmos_lvt nfin=16
+ l=84n
Rload a vdd 10k
.ends pair
"""


def instances(count, name="pair"):
    return "".join(f"Xunit{index} a{index} b{index} vdd vss {name}\n" for index in range(count))


def delvtrand(line):
    return float(re.search(r"delvtrand=(\S+)", line).group(1))


def device_lines(text, device):
    return [line for line in text.splitlines() if line.startswith(device)]


def drawn_lines(text, device):
    return [line for line in device_lines(text, device) if "delvtrand" in line]


# Draws

def test_fixed_seed_repeats_and_another_seed_differs():
    netlist = PAIR + instances(3)
    first, draws_first = apply_mismatch(netlist, ["pair"], seed=7)
    again, draws_again = apply_mismatch(netlist, ["pair"], seed=7)
    other, draws_other = apply_mismatch(netlist, ["pair"], seed=8)
    assert first == again
    assert [draw.value for draw in draws_first] == [draw.value for draw in draws_again]
    assert [draw.value for draw in draws_first] != [draw.value for draw in draws_other]


def test_sigma_falls_as_root_of_fins():
    text, draws = apply_mismatch(PAIR + instances(2000), ["pair"], seed=1)
    one_fin = np.array([draw.value for draw in draws if draw.device == "Nmn_left"])
    sixteen = np.array([draw.value for draw in draws if draw.device == "Nmn_right"])
    assert len(one_fin) == len(sixteen) == 2000
    assert one_fin.std() == pytest.approx(SIGMA_ONE_FIN, rel=0.08)
    assert sixteen.std() == pytest.approx(SIGMA_ONE_FIN / 4, rel=0.08)
    assert abs(one_fin.mean()) < 3 * SIGMA_ONE_FIN / np.sqrt(2000)
    # the values written into the netlist are the recorded draws
    written = [delvtrand(line) for line in drawn_lines(text, "Nmn_left")]
    assert written == pytest.approx(list(one_fin), rel=1e-5)


def test_each_instance_gets_its_own_copy():
    text, draws = apply_mismatch(PAIR + instances(2), ["pair"], seed=3)
    assert "Xunit0 a0 b0 vdd vss pair_mc1" in text
    assert "Xunit1 a1 b1 vdd vss pair_mc2" in text
    assert sorted(draw.path for draw in draws) == ["Xunit0", "Xunit0", "Xunit1", "Xunit1"]
    left = [delvtrand(line) for line in drawn_lines(text, "Nmn_left")]
    assert len(left) == 2 and left[0] != left[1]
    # the original stays for anything that still calls it, without draws
    original = text.split(".subckt pair ")[1].split(".ends pair")[0]
    assert "delvtrand" not in original


def test_children_and_parents_are_copied_per_instance():
    netlist = PAIR + """.subckt block in out vdd vss
Xfirst in mid vdd vss pair
Xsecond mid out vdd vss pair
Nmp_load out in vdd vdd pmos_lvt nfin=4 l=21n
.ends block
.subckt top in out vdd vss
Xblock in out vdd vss block
.ends top
Xleft in1 out1 vdd vss top
Xright in2 out2 vdd vss top
"""
    text, draws = apply_mismatch(netlist, ["block"], seed=5)
    paths = sorted({f"{draw.path}.{draw.device}" for draw in draws})
    assert paths == sorted(f"{side}.Xblock{inner}.{device}" for side in ("Xleft", "Xright")
                           for inner, device in [("", "Nmp_load"), (".Xfirst", "Nmn_left"), (".Xfirst", "Nmn_right"),
                                                 (".Xsecond", "Nmn_left"), (".Xsecond", "Nmn_right")])
    assert len({draw.value for draw in draws}) == len(draws) == 10
    assert "Xleft in1 out1 vdd vss top_mc1" in text and "Xright in2 out2 vdd vss top_mc2" in text
    assert len(re.findall(r"(?m)^\.subckt pair_mc\d ", text)) == 4


def test_devices_outside_the_named_blocks_get_no_draw():
    netlist = PAIR + instances(1) + "Nmn_bench x y vss vss nmos_lvt nfin=2 l=21n\n"
    text, draws = apply_mismatch(netlist, ["pair"], seed=1)
    assert "delvtrand" not in device_lines(text, "Nmn_bench")[0]
    assert {draw.device for draw in draws} == {"Nmn_left", "Nmn_right"}


# Inputs that must fail

def test_device_without_nfin_fails():
    netlist = PAIR.replace("nfin=1 l=21n", "l=21n") + instances(1)
    with pytest.raises(MismatchError, match="without nfin"):
        apply_mismatch(netlist, ["pair"], seed=1)


def test_missing_subcircuit_fails():
    with pytest.raises(MismatchError, match="not in the netlist"):
        apply_mismatch(PAIR + instances(1), ["pair", "cpump"], seed=1)


def test_subcircuit_never_instanced_fails():
    with pytest.raises(MismatchError, match="never instanced"):
        apply_mismatch(PAIR, ["pair"], seed=1)


def test_undefined_child_of_a_drawn_block_fails():
    netlist = PAIR.replace("Rload a vdd 10k", "Xinner a b vdd vss nowhere") + instances(1)
    with pytest.raises(MismatchError, match="not defined"):
        apply_mismatch(netlist, ["pair"], seed=1)


def test_instance_with_m_fails():
    netlist = PAIR + "Xunit a b vdd vss pair m=2\n"
    with pytest.raises(MismatchError, match="m="):
        apply_mismatch(netlist, ["pair"], seed=1)


def test_existing_delvtrand_fails():
    netlist = PAIR.replace("nfin=1 l=21n", "nfin=1 l=21n delvtrand=1m") + instances(1)
    with pytest.raises(MismatchError, match="already has delvtrand"):
        apply_mismatch(netlist, ["pair"], seed=1)


# The pump deck

def test_pump_deck_draws_every_pfd_and_cpump_transistor():
    pfd_text = (CIRCUITS / "pfd.sp").read_text()
    cpump_devices = len(re.findall(r"(?m)^N", (CIRCUITS / "cpump.sp").read_text()))
    # pfd's flops, output pairs and samplers are each instanced twice, so count them again
    pfd_devices = len(re.findall(r"(?m)^N", pfd_text))
    for child in ("pfd_flop", "pfd_outpair", "pfd_sample"):
        body = re.search(rf"(?ms)^\.subckt {child} .*?^\.ends", pfd_text).group(0)
        pfd_devices += len(re.findall(r"(?m)^N", body))

    deck, draws = pump_deck(1, 0.8)
    assert len(draws) == pfd_devices + cpump_devices
    assert sum(1 for draw in draws if draw.path == "Xpump") == cpump_devices
    assert deck.count(".control") == 1 and "hold_fraction=0.8" in deck
    assert "vc_lo vc_hi vdd vss cpump_mc1" in deck


# Figures of one seed

LOG = """t_up = 5.6e-10
up_current = 1.03e-04
t_dn = 5.6e-10
dn_current = -1.00e-04
up_a = 1.03e-04
dn_a = 1.00e-04
charge = 1.0e-17
up_width = 1.90e-11
dn_width = 1.90e-11
zero_skew_ps = 0.1
"""


def test_static_error_known_answer_and_sign():
    figures = read_seed(LOG, "case")
    assert figures["spread_pct"] == pytest.approx(100 * 3 / 101.5)
    assert figures["static_ps"] == pytest.approx(19 * 3 / 101.5)
    assert figures["reset_ps"] == pytest.approx(19)
    swapped = read_seed(LOG.replace("up_a = 1.03e-04", "up_a = 0.97e-04"), "case")
    assert swapped["static_ps"] == pytest.approx(-19 * 3 / 98.5)


def test_missing_or_failed_measure_fails():
    with pytest.raises(MismatchError, match="dn_current"):
        read_seed(LOG.replace("dn_current = -1.00e-04\n", ""), "case")
    failed = LOG + " meas tran up_width trig v(up) val=0.35 rise=1 targ v(up) val=0.35 fall=1 failed!\n"
    with pytest.raises(MismatchError, match="up_width"):
        read_seed(failed, "case")
    with pytest.raises(MismatchError, match="simulation"):
        read_seed(LOG + "tran simulation(s) aborted\n", "case")


def test_garbled_figures_fail():
    with pytest.raises(MismatchError):
        seed_figures({"up_a": 1e-4, "dn_a": -1e-4, "up_width": 19e-12, "dn_width": 19e-12, "zero_skew_ps": 0})
    with pytest.raises(MismatchError):
        seed_figures({"up_a": 1e-4, "dn_a": 1e-4, "up_width": 0.0, "dn_width": 19e-12, "zero_skew_ps": 0})


def test_worst_seed_in_both_orders():
    low = {"static_ps": 0.2}
    high = {"static_ps": -0.9}
    assert worst_seed({1: low, 2: high}) == 2
    assert worst_seed({2: high, 1: low}) == 2
    with pytest.raises(MismatchError):
        worst_seed({})


def test_pump_deck_with_cpump_alone():
    deck, draws = pump_deck(1, 0.8, blocks=["cpump"])
    assert draws and {draw.path for draw in draws} == {"Xpump"}
    assert "pfd_mc1" not in deck and "delvtrand" not in deck.split(".subckt cpump_mc1")[0]


# Wiring of the pump bench

def pfd_to_pump(text):
    """The pfd port that drives each of cpump's four switch inputs, from the Xpfd and Xpump lines."""
    pfd_ports = ["ref", "fb", "win", "en", "timeout", "up", "upb", "dn", "dnb"]
    pfd_line = re.search(r"(?mi)^Xpfd\s+(.*)$", text).group(1).split()
    pump_line = re.search(r"(?mi)^Xpump\s+(.*)$", text).group(1).split()
    port_of_net = {net: port for port, net in zip(pfd_ports, pfd_line)}
    return [port_of_net.get(net) for net in pump_line[:4]]


def test_pump_bench_wires_the_detector_as_the_ip_does():
    bench_text = PUMP_BENCH.read_text()
    ip_text = (CIRCUITS / "pawl_tune.sp").read_text()
    assert pfd_to_pump(ip_text) == ["dn", "dnb", "up", "upb"]
    assert pfd_to_pump(bench_text) == pfd_to_pump(ip_text)
    with pytest.raises(AttributeError):
        pfd_to_pump("Xpfd ref fb win en timeout up upb dn dnb\n")


def last_skew_before(control, marker):
    return re.findall(r"alterparam skew=(\S+)", control[:control.index(marker)])[-1]


def test_seed_run_reads_the_source_from_the_detector_dn():
    deck, _ = pump_deck(1, 0.8)
    control = deck[deck.index(".control"):]
    assert last_skew_before(control, "t_up when") == "-100p"
    assert last_skew_before(control, "t_dn when") == "100p"
    assert "t_up when v(dn)" in control and "t_dn when v(up)" in control
