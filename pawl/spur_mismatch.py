"""Reference spur from threshold mismatch at the injection point, over fixed seeds."""

import argparse
import math
import sys

import numpy as np

from pawl import bench, measure, mismatch, parameters
from pawl.mismatch import MismatchError

BLOCKS = ["pfd", "cpump", "mux_stage", "refrx"]
SEEDS = mismatch.SEEDS
CARRIER = 5e9
RATIO = 8
ICP = mismatch.ICP_NOMINAL

# biasgen's ring supply at tt, from a source, so that every seed sees the same vring
VRING = 0.587

# One comparison as in lock, from the operating point, so that the pump starts with its
# sampling capacitor on vcp as it does a reference period after the last commit: a free
# ring edge through the feedback path at FREE_EDGE, then at COMPARE the reference
# through refrx against the ring's eighth edge, with sel high. fbp meets refp at the
# deck's skew (positive is fbp late).
FREE_EDGE = 0.1e-9
FREE_HIGH = 0.1e-9
COMPARE = 0.3e-9
HIGH = 0.1e-9
# selgen itself drives sel and selb, so the window ends as in the IP, once fbp and refp are
# both high, through its own latch and drivers. d7 sets it SEL_OPEN before the comparison
# and falls again D7_HIGH later, as div8 clears it once sel is high.
SEL_OPEN = 80e-12
D7_HIGH = 40e-12
# selgen's timer unit at a 625 MHz reference (benches/inject.sp)
ITIMER = 6.5e-6
WINDOW = (-80e-12, 130e-12)
# Lead of each source edge on its edge at the detector at tt: refrx's delay from the
# 50 ohm source, and the last stage's.
REFERENCE_LEAD = 35e-12
FEEDBACK_LEAD = 22e-12
STOP = COMPARE + WINDOW[1] + 20e-12
# cpump's sampling capacitor holds the window's charge until the window closes. It is
# read from READ_FROM, once the window has cut it off from vcp and before either pulse.
SAMPLE_CAPACITANCE = 40e-15
READ_FROM = -20e-12

# Each seed runs twice. The first deck meets fbp with refp where the loop holds it at tt
# without draws, and the second near the seed's own zero of net charge, which the
# first deck's charge gives through the charge's fall with skew there (CHARGE_SLOPE, in
# pump currents). Both zeros are then read on the line through the two decks, which
# leaves no more than the curvature over the last step.
FIRST_SKEW = -2.4e-12
CHARGE_SLOPE = 2.0
LEAST_STEP = 1.5e-12
REACH = 3e-12
EDGE = 20e-12
RING_EDGE = 15e-12
STEP = 1e-12

VECTORS = ["v(refp)", "v(fbp)", "v(stage1p)", "v(stage1n)", "v(up)", "v(dn)", "v(xpump.sample)"]


def steps(start, changes, edge):
    """pwl points of a level that starts at `start` and moves to each (time, level) with the given edge."""
    points, previous = [(0, start)], start
    for when, level in changes:
        points += [(when - edge / 2, previous), (when + edge / 2, level)]
        previous = level
    return points


def inverter_load(name, node, fins=2):
    return [f"Nmn_{name} {name}_out {node} 0 0 nmos_lvt nfin={fins} l=21n",
            f"Nmp_{name} {name}_out {node} vdd vdd pmos_lvt nfin={fins} l=21n",
            f"Cw_{name} {name}_out 0 {{cwire}}"]


def injection_lines(code, vctrl, skew):
    """refrx, mux_stage, pfd and cpump wired as in the IP, through a free ring edge and one comparison.

    The ring's last stage is a delay_stage fed at vring swing, each ring node
    carries its varload, and the multiplexer drives the first delay stage.
    vcp and vctrl are held at vctrl. The readers of refp, fbp and fbn outside
    these blocks are kit inverters (biasgen's size on refp), and selgen
    makes sel and selb from fbp, fbn and refp.
    """
    coarse, fine = code
    feedback = [(FREE_EDGE, FREE_HIGH), (COMPARE - FEEDBACK_LEAD + skew, HIGH)]
    # fbp = not stage3n, so stage3n falls for each fbp rising edge
    stage3n = steps(VRING, [change for start, width in feedback for change in ((start, 0), (start + width, VRING))],
                    RING_EDGE)
    stage3p = steps(0, [change for start, width in feedback for change in ((start, VRING), (start + width, 0))],
                    RING_EDGE)
    reference = COMPARE - REFERENCE_LEAD
    sel_on = COMPARE - SEL_OPEN
    lines = ["Vsupply vdd 0 {vdd}", f"Vring vring 0 {VRING}", f"Iref iref 0 {bench.IREF_NOMINAL}",
             f"Vref ref_source 0 {parameters.pwl(steps(0, [(reference, '{vdd}'), (reference + HIGH, 0)], EDGE))}",
             "Rref ref_source ref_in 50",
             "Xrefrx ref_in refp refn vring vdd 0 refrx",
             f"Vstage3p stage3p 0 {parameters.pwl(stage3p)}",
             f"Vstage3n stage3n 0 {parameters.pwl(stage3n)}",
             "Xlast stage3p stage3n fbp fbn c0 c1 vdd 0 vdd 0 vring vdd 0 delay_stage",
             "Xmux fbp fbn refp refn sel selb stage1p stage1n c0 c1 vring vdd 0 mux_stage",
             "Xdelay1 stage1n stage1p stage2p stage2n c0 c1 vdd 0 vdd 0 vring vdd 0 delay_stage",
             "Xpfd refp fbp win vdd 0 up upb dn dnb in_window vdd 0 pfd",
             "Xpump dn dnb up upb iref vdd 0 0 win 0 vcp vctrl vc_lo vc_hi vdd 0 cpump",
             f"Vhold_cp vcp 0 {vctrl:.4f}", f"Vhold_ctrl vctrl 0 {vctrl:.4f}",
             "Clo vc_lo 0 1f", "Chi vc_hi 0 1f", "Cin_window in_window 0 1f"]
    for node in ("fbp", "fbn", "stage1p", "stage1n", "stage2p", "stage2n"):
        lines.append(f"Xload_{node} {node} vctrl f0 f1 f2 vdd 0 varload")
    for node in ("refp", "refn", "fbp", "fbn", "stage1p", "stage1n", "stage2p", "stage2n", "up", "upb", "dn", "dnb",
                 "vcp", "vctrl"):
        lines.append(f"Cw_{node} {node} 0 {{cwire}}")
    lines += inverter_load("biasgen_ref", "refp", 4)
    for reader in ("div8", "outbuf"):
        lines += inverter_load(f"{reader}_fbp", "fbp")
    for reader in ("outbuf", "dummy1", "dummy2"):
        lines += inverter_load(f"{reader}_fbn", "fbn")

    # select window
    lines += ["Xsel fbp fbn refp d7 inj_en itimer sel selb selgen_win selgen_timeout vdd 0 selgen",
              "Rinj_en inj_en vdd 1k", f"Itimer itimer 0 {ITIMER}",
              "Cselgen_win selgen_win 0 1f", "Cselgen_timeout selgen_timeout 0 1f"]
    lines += parameters.driven("d7", steps(0, [(sel_on, "{vdd}"), (sel_on + D7_HIGH, 0)], EDGE), "d7")
    lines += inverter_load("div8_sel", "sel", 4) + inverter_load("biasgen_sel", "sel", 2)
    for node in ("sel", "selb", "itimer"):
        lines.append(f"Cw_{node} {node} 0 {{cwire}}")
    lines += parameters.driven("win", steps(0, [(COMPARE + WINDOW[0], "{vdd}"), (COMPARE + WINDOW[1], 0)], EDGE),
                               "win")
    for pin, level in bench.code_pins(coarse, fine).items():
        lines.append(f"V{pin} {pin} 0 {{{level}*vdd}}")
    lines += [".ic v(xpfd.up_state)=0 v(xpfd.dn_state)=0",
              # selgen as after its first window
              ".ic v(xsel.latch)=0 v(xsel.latchb)={vdd} v(xsel.timer)=0 v(xsel.first)=0",
              ".ic v(xsel.enable)={vdd} v(xsel.enhalf)=0 v(xsel.armed)={vdd} v(xsel.started)={vdd}",
              ".ic v(xpump.held)=0 v(xpump.heldb)={vdd} v(xpump.carry)=0 v(xpump.carryb)={vdd}",
              ".ic v(xpump.skip)=0 v(xpump.skipb)={vdd}",
              # the off fine switches leave the varactors' tune nodes floating at dc
              ".option rshunt=1e12"]
    return "\n".join(lines) + "\n"


def injection_deck(setting, code, vctrl, seed, skew, blocks=BLOCKS):
    title = f"injection error, seed {seed}" if seed is not None else "injection error, no draws"
    deck, draws = mismatch.drawn_deck(setting, f"{title}, skew {skew * 1e12:.3f} ps",
                                      injection_lines(code, vctrl, skew), blocks, seed)
    vectors = " ".join(VECTORS)
    return (deck + f".save {vectors}\n"
            + bench.control(f"tran {STEP:.3g} {STOP:.6g} 0 {STEP:.3g}", f"injection.txt {vectors}")), draws


# Reading one deck

def single(times, what, low, high):
    inside = times[(times > low) & (times < high)]
    if inside.size != 1:
        raise MismatchError(f"{inside.size} {what} between {low * 1e9:.3f} and {high * 1e9:.3f} ns, not one")
    return float(inside[0])


def comparison(t, values, vdd, vring=VRING):
    """Edge times of the free edge and of the comparison, the pulse widths and the net charge.

    The net charge is read on the sampling capacitor at its nominal value.
    Only its zero is used, which does not depend on that value.
    """
    refp, fbp, outp, outn, up, dn, sample = values
    half = vring / 2
    fb_rises = measure.cubic_crossings(t, fbp, half, "rise")
    outputs = measure.cubic_crossings(t, outp - outn, 0.0, "rise")
    free_fb = single(fb_rises, "free fbp rising edges", FREE_EDGE - 50e-12, FREE_EDGE + 80e-12)
    reference = single(measure.cubic_crossings(t, refp, half, "rise"), "refp rising edges",
                       COMPARE - 60e-12, COMPARE + 60e-12)
    edges = {"free_fb": free_fb,
             "free_out": single(outputs, "multiplexer output edges after the free fbp edge", free_fb, free_fb + 100e-12),
             "reference": reference,
             "fb": single(fb_rises, "fbp rising edges", COMPARE - 60e-12, COMPARE + 60e-12),
             "out": single(outputs, "multiplexer output edges after refp", reference, reference + 100e-12)}
    for name, signal in (("up", up), ("dn", dn)):
        rise = single(measure.cubic_crossings(t, signal, vdd / 2, "rise"), f"{name} rising edges",
                      COMPARE - 60e-12, COMPARE + WINDOW[1])
        fall = single(measure.cubic_crossings(t, signal, vdd / 2, "fall"), f"{name} falling edges",
                      rise, COMPARE + WINDOW[1])
        edges[f"{name}_width"] = fall - rise
    if t[-1] < COMPARE + WINDOW[1]:
        raise MismatchError(f"the run ends at {t[-1] * 1e9:.3f} ns, before the window closes")
    opened, closed = np.interp([COMPARE + READ_FROM, COMPARE + WINDOW[1]], t, sample)
    edges["charge"] = SAMPLE_CAPACITANCE * (closed - opened)
    return edges


def next_skew(skew, edges, icp=ICP):
    """The second deck's skew: the first deck's, moved to its estimate of the zero, by at least LEAST_STEP."""
    move = edges["charge"] / (icp * CHARGE_SLOPE)
    if abs(move) < LEAST_STEP:
        move = math.copysign(LEAST_STEP, move)
    return skew + move


def zero_of(points, what, reach=REACH):
    """The skew at which a quantity, given at two skews [(skew, value)], is zero on their line.

    The quantity must fall with skew, and the zero lie within `reach` of the skews.
    """
    (first, first_value), (second, second_value) = sorted(points)
    if not (second > first and second_value < first_value):
        raise MismatchError(f"the {what} does not fall with skew: {first_value:.4g} at {first * 1e12:.2f} ps, "
                            f"{second_value:.4g} at {second * 1e12:.2f} ps")
    zero = first + first_value * (second - first) / (first_value - second_value)
    if not first - reach <= zero <= second + reach:
        raise MismatchError(f"the {what} is zero at {zero * 1e12:.2f} ps, over {reach * 1e12:g} ps beyond the skews "
                            f"{first * 1e12:.2f} and {second * 1e12:.2f} ps")
    return zero


def injection_parts(decks):
    """The three parts of the static error at injection, in ps, from a seed's two decks.

    Each is positive when it makes the ring's own eighth edge reach the
    multiplexer output after the injected edge. The loop holds fbp where the
    pump's net charge is zero, with the detector's up driving the sink as in
    the IP. The detector's part is the skew at which its dn and up pulses
    are equally wide, and the pump's part is the rest. The multiplexer's part
    is the feedback path's delay from fbp less the reference path's from
    refp, at its differential output, and it carries refrx's skew of refn on
    refp.
    """
    skews = [edges["fb"] - edges["reference"] for edges in decks]
    lock = zero_of([(skew, edges["charge"]) for skew, edges in zip(skews, decks)], "net charge")
    detector = zero_of([(skew, edges["dn_width"] - edges["up_width"]) for skew, edges in zip(skews, decks)],
                       "pulse width difference")
    feedback_delay = np.mean([edges["free_out"] - edges["free_fb"] for edges in decks])
    reference_delay = np.mean([edges["out"] - edges["reference"] for edges in decks])
    return {"detector_ps": detector * 1e12, "pump_ps": (lock - detector) * 1e12,
            "mux_ps": float(feedback_delay - reference_delay) * 1e12}


def injection_error(parts):
    return parts["detector_ps"] + parts["pump_ps"] + parts["mux_ps"]


def spur_dbc(error_ps, carrier=CARRIER, ratio=RATIO):
    """Reference spur of a static error at injection, by the relation of the locked run's spur_dbc.

    The error makes the sawtooth of measure.spur_from_pattern: edge k of
    each reference period sits k error / ratio off the even grid.
    """
    if not math.isfinite(error_ps):
        raise MismatchError(f"the injection error is not finite: {error_ps}")
    pattern = np.arange(ratio) * error_ps * 1e-12 / ratio
    return measure.spur_from_pattern(pattern, carrier, ratio)


def deck_edges(folder, vdd):
    t, values = measure.read_wrdata(folder / "injection.txt", len(VECTORS), single_scale=True)
    return comparison(t, values, vdd)


def seed_figures(decks):
    parts = injection_parts(decks)
    error = injection_error(parts)
    return parts | {"error_ps": error, "spur_dbc": spur_dbc(error)}


# Seed run

def run_round(setting, code, vctrl, skews, blocks, label):
    """{seed: edges} of one deck a seed, each at its own skew; seed None is drawn nothing."""
    decks = {}
    for seed, skew in skews.items():
        name = f"spur_{'nominal' if seed is None else f'seed_{seed}'}_{label}"
        deck, draws = injection_deck(setting, code, vctrl, seed, skew, blocks)
        mismatch.write_draws(setting.folder / name, draws)
        decks[seed] = (name, deck)
    try:
        done = bench.run_decks(setting, dict(decks.values()))
    except bench.BenchError as problem:
        raise MismatchError(str(problem)) from None
    edges = {}
    for seed, (name, _) in decks.items():
        try:
            edges[seed] = deck_edges(done[name][0], setting.vdd)
        except (MismatchError, measure.MeasureError) as problem:
            raise MismatchError(f"{name}: {problem}") from None
    return edges


def seed_run(setting, code, vctrl, seeds=SEEDS, blocks=BLOCKS, nominal=True):
    """{seed: figures} over the seeds, with seed None (no draws) first if nominal."""
    chosen = ([None] if nominal else []) + list(seeds)
    first = run_round(setting, code, vctrl, {seed: FIRST_SKEW for seed in chosen}, blocks, "first")
    second = run_round(setting, code, vctrl, {seed: next_skew(FIRST_SKEW, first[seed]) for seed in chosen}, blocks,
                       "second")
    results = {}
    for seed in chosen:
        try:
            results[seed] = seed_figures([first[seed], second[seed]])
        except MismatchError as problem:
            raise MismatchError(f"seed {'without draws' if seed is None else seed}: {problem}") from None
    return results


PARTS = ["detector_ps", "pump_ps", "mux_ps", "error_ps", "spur_dbc"]


def spur_mismatch(setting, code, vctrl, seeds=SEEDS, blocks=BLOCKS):
    """spur_mismatch_dbc from the worst seed, with every seed's parts and the run without draws."""
    results = seed_run(setting, code, vctrl, seeds, blocks)
    nominal = results.pop(None)
    worst = mismatch.worst_seed(results, "error_ps")
    print(f"spur mismatch: {', '.join(blocks)} drawn, delvtrand sigma {mismatch.SIGMA_ONE_FIN * 1e3:g} mV for one fin "
          f"over the root of the fins (positive is stronger), seeds {seeds[0]} to {seeds[-1]}, band {code}, "
          f"vctrl {vctrl:.3f} V, vring {VRING} V from a source", file=sys.stderr)
    figures = {"spur_sigma_one_fin_mv": mismatch.SIGMA_ONE_FIN * 1e3}
    figures |= {f"spur_nominal_{part}": nominal[part] for part in PARTS}
    for seed, result in results.items():
        figures |= {f"spur_seed{seed}_{part}": result[part] for part in PARTS}
    errors = [result["error_ps"] for result in results.values()]
    return figures | {"spur_mismatch_seed": worst, "spur_mismatch_error_ps": results[worst]["error_ps"],
                      "spur_mismatch_sigma_ps": float(np.std(errors, ddof=1)) if len(errors) > 1 else 0.0,
                      "spur_mismatch_dbc": results[worst]["spur_dbc"]}


def main():
    parser = argparse.ArgumentParser(description="injection error and spur over mismatch seeds, outside the blocks bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--coarse", type=int, default=3)
    parser.add_argument("--fine", type=int, default=0)
    parser.add_argument("--vctrl", type=float, default=0.418)
    parser.add_argument("--seeds", type=int, nargs="+", default=SEEDS)
    parser.add_argument("--blocks", nargs="+", default=BLOCKS, choices=BLOCKS, help="blocks given draws")
    args = parser.parse_args()
    setting = bench.standalone("spur_mismatch", args.corner)
    try:
        figures = spur_mismatch(setting, (args.coarse, args.fine), args.vctrl, args.seeds, args.blocks)
    except MismatchError as problem:
        print(f"spur mismatch stopped: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {bench.cpu_seconds() / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
