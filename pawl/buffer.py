"""Command bench buffer: clk_out's duty cycle with refrx, the ring and outbuf drawn over fixed seeds."""

import argparse
import sys

import numpy as np

from pawl import bench, measure, mismatch
from pawl.mismatch import MismatchError

BLOCKS = ["refrx", "ring", "outbuf"]
SEEDS = list(range(1, 21))
LEVELS = ["ring.sp"]

# the band that runs near 5 GHz at tt, at mid-range, on biasgen's ring supply from a source
CODE = (3, 0)
VCTRL = 0.418
VRING = 0.587
FREF = 625e6

# The ring starts with one wavefront and runs steady from its second cycle. The duty is
# read over CYCLES whole cycles of clk_out from SETTLE, and each cycle's own duty must lie
# within SETTLED_PCT of the others. At 2 ps steps (about 100 a cycle) the duty came out
# within 0.01 of a 1 ps run, without draws and with seed 1.
SETTLE = 0.3e-9
CYCLES = 4
SETTLED_PCT = 0.1
STEP = 2e-12
STOP = SETTLE + (CYCLES + 1.3) / 5e9

VECTORS = ["v(clk_out)", "v(fbp)"]


def buffer_lines(setting, code=CODE, vctrl=VCTRL):
    """refrx on the reference, the ring on fixed codes with sel low, outbuf into 10 fF with oe high.

    The readers of refp, fbp and fbn outside these blocks are kit
    inverters, one for each input that the IP hangs on them.
    """
    period = 1 / FREF
    lines = ["Vsupply vdd 0 {vdd}", f"Vring vring 0 {VRING}", f"Vctrl vctrl 0 {vctrl}",
             f"Vref ref_source 0 pulse(0 {{vdd}} {period / 4:.6g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})",
             "Rref ref_source ref_in 50",
             "Xrefrx ref_in refp refn vring vdd 0 refrx",
             "Xring refp refn sel selb vctrl c0 c1 f0 f1 f2 fbp fbn vring vdd 0 ring",
             "Xout fbp fbn oe clk_out gate_open vdd 0 outbuf",
             # bandhold's enable input on the gate
             "Nmn_bandhold_gate bandhold_gate gate_open 0 0 nmos_lvt nfin=1 l=21n",
             "Nmp_bandhold_gate bandhold_gate gate_open vdd vdd pmos_lvt nfin=1 l=21n",
             "Cw_bandhold_gate bandhold_gate 0 {cwire}",
             "Cload clk_out 0 10f",
             "Rsel sel 0 1k", "Rselb selb vdd 1k", "Roe oe vdd 1k"]
    for pin, level in bench.code_pins(*code).items():
        lines.append(f"R{pin} {pin} {'vdd' if level else '0'} 1k")
    readers = {"refp": ["pfd", "selgen", "biasgen"], "fbp": ["div8", "selgen", "pfd", "biasgen"],
               "fbn": ["selgen", "dummy1", "dummy2"]}
    for node, names in readers.items():
        for name in names:
            lines += [f"Nmn_{name}_{node} {name}_{node} {node} 0 0 nmos_lvt nfin=2 l=21n",
                      f"Nmp_{name}_{node} {name}_{node} {node} vdd vdd pmos_lvt nfin=2 l=21n",
                      f"Cw_{name}_{node} {name}_{node} 0 {{cwire}}"]
    for node in ("refp", "refn", "fbp", "fbn", "sel", "selb", "oe", "gate_open"):
        lines.append(f"Cw_{node} {node} 0 {{cwire}}")
    lines += [".ic " + bench.ring_start(setting, "") + f" v(refp)=0 v(refn)={VRING} v(xrefrx.refb)={setting.vdd}",
              # the off fine switches leave the varactors' tune nodes floating at dc
              ".option rshunt=1e12"]
    return "\n".join(lines) + "\n"


def buffer_deck(setting, seed, blocks=BLOCKS):
    title = f"clk_out duty, seed {seed}" if seed is not None else "clk_out duty, no draws"
    deck, draws = mismatch.drawn_deck(setting, title, buffer_lines(setting), blocks, seed, LEVELS)
    vectors = " ".join(VECTORS)
    return (deck + f".save {vectors}\n"
            + bench.control(f"tran {STEP:.3g} {STOP:.6g} 0 {STEP:.3g}", f"buffer.txt {vectors}")), draws


# Duty cycle

def duty_pct(t, v, level, start, cycles=CYCLES, settled=SETTLED_PCT):
    """High time over period in %, over `cycles` whole cycles from the first rising crossing after start.

    Each cycle runs from a rising crossing of level to the next and must hold
    one falling crossing. The cycles' own duties must agree within `settled`.
    """
    rises = measure.cubic_crossings(t, v, level, "rise")
    falls = measure.cubic_crossings(t, v, level, "fall")
    rises = rises[rises >= start]
    if rises.size < cycles + 1:
        raise measure.MeasureError(f"{max(rises.size - 1, 0)} whole cycles after {start * 1e9:.3g} ns, "
                                   f"fewer than {cycles}")
    rises = rises[:cycles + 1]
    highs = []
    for rise, following in zip(rises, rises[1:]):
        inside = falls[(falls > rise) & (falls < following)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} falling crossings in the cycle from {rise * 1e9:.4f} ns")
        highs.append(inside[0] - rise)
    each = 100 * np.array(highs) / np.diff(rises)
    if each.max() - each.min() > settled:
        raise measure.MeasureError(f"the duty moved from {each.min():.3f} to {each.max():.3f}% over {cycles} cycles: "
                                   "not settled")
    return 100 * sum(highs) / (rises[-1] - rises[0])


def seed_figures(folder, vdd):
    t, (clock, feedback) = measure.read_wrdata(folder / "buffer.txt", len(VECTORS), single_scale=True)
    duty = duty_pct(t, clock, vdd / 2, SETTLE)
    edges = measure.cubic_crossings(t, feedback, VRING / 2, "rise")
    edges = edges[edges >= SETTLE]
    if edges.size < 2:
        raise measure.MeasureError(f"fbp made {edges.size} rising edges after {SETTLE * 1e9:.3g} ns")
    return {"duty_pct": duty, "ring_ghz": measure.frequency(edges) / 1e9}


# The bench

def seed_run(setting, seeds=SEEDS, blocks=BLOCKS, nominal=True):
    """{seed: figures}, with seed None (no draws) first if nominal."""
    decks = {}
    for seed in ([None] if nominal else []) + list(seeds):
        name = "nominal" if seed is None else f"seed_{seed}"
        deck, draws = buffer_deck(setting, seed, blocks)
        mismatch.write_draws(setting.folder / name, draws)
        decks[seed] = (name, deck)
    done = bench.run_decks(setting, dict(decks.values()))
    results = {}
    for seed, (name, _) in decks.items():
        try:
            results[seed] = seed_figures(done[name][0], setting.vdd)
        except measure.MeasureError as problem:
            raise bench.BenchError(f"{name}: {problem}") from None
    return results


def buffer(setting, seeds=SEEDS, blocks=BLOCKS, nominal=False):
    """Lowest and highest duty over the seeds, each seed's duty and ring frequency, and the run without draws if nominal.

    The band, vctrl and vring are tt's, where the rows are judged.
    """
    try:
        results = seed_run(setting, seeds, blocks, nominal)
    except MismatchError as problem:
        raise bench.BenchError(str(problem)) from None
    print(f"buffer: {', '.join(blocks)} drawn, delvtrand sigma {mismatch.SIGMA_ONE_FIN * 1e3:g} mV for one fin over "
          f"the root of the fins (positive is stronger), seeds {seeds[0]} to {seeds[-1]}, band {CODE}, vctrl {VCTRL} V, "
          f"vring {VRING} V from a source, clk_out into 10 fF", file=sys.stderr)
    figures = {"sigma_one_fin_mv": mismatch.SIGMA_ONE_FIN * 1e3}
    if nominal:
        without = results.pop(None)
        figures |= {"duty_nominal_pct": without["duty_pct"], "ring_nominal_ghz": without["ring_ghz"]}
    for seed, result in results.items():
        figures |= {f"duty_seed{seed}_pct": result["duty_pct"], f"ring_seed{seed}_ghz": result["ring_ghz"]}
    duties = {seed: result["duty_pct"] for seed, result in results.items()}
    low, high = min(duties, key=duties.get), max(duties, key=duties.get)
    return figures | {"duty_min_seed": low, "duty_max_seed": high, "duty_min_pct": duties[low],
                      "duty_max_pct": duties[high]}


def main():
    parser = argparse.ArgumentParser(description="clk_out duty cycle over mismatch seeds: refrx, ring and outbuf drawn")
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    parser.add_argument("--seeds", type=int, nargs="+", default=SEEDS)
    parser.add_argument("--blocks", nargs="+", default=BLOCKS, choices=BLOCKS, help="blocks given draws")
    parser.add_argument("--nominal", action="store_true", help="also run the deck without draws")
    args = parser.parse_args()
    return bench.command("buffer", lambda setting: buffer(setting, args.seeds, args.blocks, args.nominal),
                         args.corner)


if __name__ == "__main__":
    sys.exit(main())
