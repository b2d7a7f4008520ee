"""Command bench inject: capture of the reference from inj_en, on the ring, div8, selgen and refrx."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from pawl import bench, measure
from pawl.bench import BenchError

RING_EDGES = 8
FAST = (0.015, 0.08)
FREQUENCIES = (2.5e9, 5.0e9)
CHECKED_PERIODS = 2

# Band for each corner, output frequency and fast error, with the vctrl at
# which this bench found the target and the band's gain in Hz/V from the
# blocks bench's tuning curves. The search below only starts from them. Each
# band holds its target inside the control range.
BANDS = {
    ("tt", 2.5e9, 0.015): (0, 6, 0.415, -1.67e9), ("tt", 2.5e9, 0.08): (1, 0, 0.371, -1.32e9),
    ("tt", 5.0e9, 0.015): (3, 2, 0.385, -2.70e9), ("tt", 5.0e9, 0.08): (2, 6, 0.415, -3.61e9),
    ("ss", 2.5e9, 0.015): (1, 2, 0.360, -1.00e9), ("ss", 2.5e9, 0.08): (1, 3, 0.321, -1.24e9),
    ("ss", 5.0e9, 0.015): (3, 5, 0.318, -2.45e9), ("ss", 5.0e9, 0.08): (3, 6, 0.296, -2.61e9),
    ("ff", 2.5e9, 0.015): (0, 4, 0.458, -1.82e9), ("ff", 2.5e9, 0.08): (0, 5, 0.460, -2.00e9),
    ("ff", 5.0e9, 0.015): (3, 0, 0.439, -2.95e9), ("ff", 5.0e9, 0.08): (3, 1, 0.415, -3.20e9),
}

# The two worst ring phases at inj_en, as the share of a ring period by which
# the reference's falling edge leads an fb rising edge. At 0.05 the first-window
# flop misses that edge and the window opens one ring period late; at 0.3 it
# takes it and the window opens as early as it can, which gives the longest
# first hold against the select time-out.
PHASES = {"late": 0.05, "early": 0.3}

# The run opens just after a reference rising edge, with the reference high,
# and inj_en rises as the logic would raise it on that edge. The reference
# then falls no sooner than FIRST_FALL ring periods on, after the enable has
# been retimed to the ring.
ENABLE_AT = 50e-12
FIRST_FALL = 2.5
FREE_FALL = 0.3e-9
FREE_SETTLE = 0.3e-9
FREE_PERIODS = 2
FAST_TOLERANCE = 0.0015
SEARCH_RUNS = 4
CLOSE_LIMIT = 150e-12
RING_SUPPLY = 0.58

# Newton stops ("timestep too small") at 6.7 ps and more, which 50 steps a
# cycle would give at 2.5 GHz, and at ff in most runs at 3.4 ps. A run that
# stops anyway is run again at FALLBACK_STEP.
LONGEST_STEP = {"tt": 3.4e-12, "ss": 3.4e-12, "ff": 2.5e-12}
FALLBACK_STEP = 1e-12


@dataclass
class Case:
    frequency: float
    fast: float
    coarse: int
    fine: int
    vctrl: float
    gain: float

    @property
    def name(self):
        return f"f{self.frequency / 1e9:g}_fast{100 * self.fast:g}".replace(".", "p")

    @property
    def reference_period(self):
        return RING_EDGES / self.frequency

    @property
    def ring_target(self):
        return self.frequency * (1 + self.fast)


def cases(corner):
    try:
        return [Case(frequency, fast, *BANDS[corner, frequency, fast]) for frequency in FREQUENCIES for fast in FAST]
    except KeyError:
        raise BenchError(f"no band table for corner {corner}") from None


# Decks

def prologue(setting, title):
    includes = [setting.header, setting.netlist, bench.CIRCUITS / "ring.sp"]
    return f"* {title}\n" + "".join(f".include {path}\n" for path in includes)


def pump_reference(period):
    """The bench's stand-in for biasgen's iref at the reset trim, per unit of cscale, in A.

    It is 0 to 6% above biasgen's figure at tt, ss and ff for 312.5 and
    625 MHz (benches/biasgen_iref.sp).
    """
    return 1.3e-6 + 11.7e-6 * 1.6e-9 / period


def stimulus(setting, case, vctrl, fall, enable_at=None):
    """Ring, div8, selgen and refrx as in the IP, with vring and vctrl forced.

    vring comes from a source at biasgen's nominal 0.58 V, as in
    benches/inject.sp: biasgen would add a tenth to the CPU time, and the
    search sets vctrl for the ring's frequency whatever vring is.

    The timer unit comes from a source at half that reference into selgen's diode.

    Each block that the IP hangs on these nets and that the bench leaves out
    is stood in for by its input gates: pfd on refp, fbp, win and timeout,
    biasgen on refp, outbuf on fbp and fbn, the logic on q, and the IP's fbn
    dummies.
    """
    period = case.reference_period
    lines = [
        "Vsupply vdd 0 {vdd}",
        f"Vref ref_source 0 pulse({{vdd}} 0 {fall - 10e-12:.6g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})",
        "Rref ref_source ref_in 50",
        "Xrefrx ref_in refp refn vring vdd 0 refrx",
        f"Vring vring 0 {RING_SUPPLY}",
        "Xring refp refn sel selb vctrl c0 c1 f0 f1 f2 fbp fbn vring vdd 0 ring",
        "Xdiv fbp sel d7 q vdd 0 div8",
        "Xsel fbp fbn refp d7 inj_en itimer sel selb win timeout vdd 0 selgen",
        f"Vforce vctrl 0 {vctrl:.6g}",
        f"Itimer itimer 0 {{cscale*{0.5 * pump_reference(period):.4g}}}",
    ]
    # Loads on one net are merged into one gate of their summed fins.
    loads = [("refp", 6, 6), ("fbp", 4, 4), ("fbn", 6, 6), ("win", 4, 4), ("timeout", 1, 4), ("q", 1, 1)]
    for index, (node, nfins, pfins) in enumerate(loads):
        lines += [f"Nmn_load{index} load{index} {node} 0 0 nmos_lvt nfin={nfins} l=21n",
                  f"Nmp_load{index} load{index} {node} vdd vdd pmos_lvt nfin={pfins} l=21n",
                  f"Cw_load{index} load{index} 0 {{cwire}}"]
    lines += [f"Cw_{node} {node} 0 {{cwire}}" for node in
              ("ref_in", "refp", "refn", "fbp", "fbn", "sel", "selb", "win", "timeout", "d7", "q", "itimer")]
    pins = bench.code_pins(case.coarse, case.fine) | {"inj_en": 0 if enable_at is None else [(0, 0), (enable_at, 1)]}
    for pin, level in pins.items():
        lines += [f"V{pin} {pin}_driver 0 {bench.driver(level)}", f"R{pin} {pin}_driver {pin} 1k"]

    # ring with one wavefront, counter in its start state, select logic at rest
    lines.append(".ic " + bench.ring_start(setting, ""))
    lines.append(f".ic v(xdiv.q0)=0 v(xdiv.q1)={setting.vdd} v(xdiv.q2)=0 v(xdiv.q3)={setting.vdd}")
    lines.append(f".ic v(xsel.latch)=0 v(xsel.latchb)={setting.vdd} v(xsel.enable)=0 v(xsel.enhalf)={setting.vdd}")
    lines.append(".ic v(xsel.armed)=0 v(xsel.started)=0 v(xsel.first)=0 v(xsel.timer)=0")
    return "\n".join(lines) + "\n"


def longest_step(corner):
    return LONGEST_STEP.get(corner, min(LONGEST_STEP.values()))


def step(case, corner):
    return min(bench.step_for(case.ring_target), longest_step(corner))


def free_deck(setting, case, vctrl, step):
    stop = FREE_SETTLE + (FIRST_FALL + FREE_PERIODS) / case.ring_target
    return (prologue(setting, f"inject free run, coarse {case.coarse} fine {case.fine}, vctrl {vctrl:.4f}")
            + stimulus(setting, case, vctrl, FREE_FALL)
            + ".save v(fbp) v(refp)\n"
            + bench.control(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", "free.txt v(fbp) v(refp)"))


def capture_deck(setting, case, vctrl, fall, stop, step):
    return (prologue(setting, f"inject capture, coarse {case.coarse} fine {case.fine}, vctrl {vctrl:.4f}")
            + stimulus(setting, case, vctrl, fall, ENABLE_AT)
            + ".save v(fbp) v(refp) v(sel)\n"
            + bench.control(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", "capture.txt v(fbp) v(refp) v(sel)"))


def run_steps(setting, makers):
    """Run {name: (case, deck for a step)} on the setting's workers, each again at FALLBACK_STEP if Newton stops."""
    def one(name, case, make):
        try:
            return bench.run_deck(setting, name, make(step(case, setting.corner)))
        except BenchError as problem:
            if "timestep too small" not in str(problem).lower():
                raise
            print(f"{name} stopped at {step(case, setting.corner) * 1e12:.3g} ps; running it at {FALLBACK_STEP * 1e12:.3g} ps",
                  file=sys.stderr)
            return bench.run_deck(setting, name, make(FALLBACK_STEP))

    with ThreadPoolExecutor(max_workers=setting.jobs) as pool:
        futures = {name: pool.submit(one, name, case, make) for name, (case, make) in makers.items()}
        return {name: future.result() for name, future in futures.items()}


# Free runs: vctrl for each fast error

@dataclass
class Free:
    vctrl: float
    ring_edges: np.ndarray
    ring_period: float
    reference_latency: float


def read_free(path):
    t, (fbp, refp) = measure.read_wrdata(path, 2, single_scale=True)
    level = (fbp.max() + fbp.min()) / 2
    edges = measure.cubic_crossings(t, fbp, level, "rise")
    settled = edges[edges > FREE_SETTLE]
    if len(settled) < 4:
        raise BenchError(f"the free ring in {path} made only {len(settled)} rising edges after {FREE_SETTLE * 1e9:g} ns")
    falls = measure.crossings(t, refp, (refp.max() + refp.min()) / 2, "fall")
    if len(falls) == 0:
        raise BenchError(f"refp never fell in {path}")
    return edges, (settled[-1] - settled[0]) / (len(settled) - 1), falls[0] - FREE_FALL


def search(setting, work):
    """vctrl for each case by secant steps on the free ring's period, a few runs at most."""
    tried = {case.name: [] for case in work}
    found = {}
    pending = list(work)
    for attempt in range(SEARCH_RUNS):
        makers, points = {}, {}
        for case in pending:
            history = tried[case.name]
            if not history:
                vctrl = case.vctrl
            elif len(history) == 1:
                vctrl = history[0][0] + (case.ring_target - history[0][1]) / case.gain
            else:
                (v0, f0), (v1, f1) = history[-2:]
                vctrl = v1 + (case.ring_target - f1) * (v1 - v0) / (f1 - f0) if f1 != f0 else v1
            if not 0 < vctrl < setting.vdd:
                raise BenchError(f"band ({case.coarse}, {case.fine}) does not reach {case.ring_target / 1e9:.4f} GHz "
                                 f"at {setting.corner}: the search asked for vctrl = {vctrl:.3f} V")
            points[case.name] = vctrl
            makers[f"free_{case.name}_{attempt}"] = (case, lambda step, case=case, vctrl=vctrl:
                                                     free_deck(setting, case, vctrl, step))
        done = run_steps(setting, makers)
        still = []
        for case in pending:
            folder, _ = done[f"free_{case.name}_{attempt}"]
            edges, period, latency = read_free(folder / "free.txt")
            vctrl = points[case.name]
            tried[case.name].append((vctrl, 1 / period))
            if abs(period * case.ring_target - 1) <= FAST_TOLERANCE:
                found[case.name] = Free(vctrl, edges, period, latency)
            else:
                still.append(case)
        pending = still
        if not pending:
            return found
    misses = ", ".join(f"{case.name} ({[f'{v:.4f} V {f / 1e9:.4f} GHz' for v, f in tried[case.name]]})" for case in pending)
    raise BenchError(f"the vctrl search did not reach the fast error within {100 * FAST_TOLERANCE:g}% for {misses}")


# Capture runs

def timing(case, free, phase):
    """The reference source's first falling edge and the stop time that put refp's falling edge
    `phase` of a ring period ahead of an fb rising edge of the free ring."""
    lead = phase * free.ring_period
    candidates = free.ring_edges - lead - free.reference_latency
    candidates = candidates[candidates >= FIRST_FALL * free.ring_period]
    if len(candidates) == 0:
        raise BenchError(f"the free run of {case.name} is too short to place phase {phase}")
    fall = candidates[0]
    last = fall + case.reference_period / 2 + free.reference_latency + CHECKED_PERIODS * case.reference_period
    return fall, last + 0.6 * free.ring_period


def injected(t, fbp, refp, sel, enable_at, ring_period, periods, vdd):
    """For each of `periods` reference rising edges after inj_en, whether the ring took it.

    An edge is taken when sel is high as refp crosses its middle, sel falls
    within CLOSE_LIMIT after it (so the reference closed the window, not the
    time-out), and the ring makes exactly eight rising edges from half a ring
    period after it to the next reference edge. The ring here is fast, so its
    eighth edge waits at the multiplexer before that edge, and a ninth edge of
    a ring that missed the next reference edge comes after it.
    """
    t, fbp = measure._waveform(t, fbp)
    _, refp = measure._waveform(t, refp)
    _, sel = measure._waveform(t, sel)
    swing = refp.max() - refp.min()
    if swing < 0.3 * vdd or fbp.max() - fbp.min() < 0.3 * vdd:
        raise measure.MeasureError("refp or fbp does not swing; the run is not a capture")
    references = measure.crossings(t, refp, (refp.max() + refp.min()) / 2, "rise")
    references = references[references > enable_at]
    if len(references) < periods + 1:
        raise measure.MeasureError(f"{len(references)} reference edges after inj_en, {periods + 1} needed")
    if references[periods] > t[-1] - ring_period / 2:
        raise measure.MeasureError("the run ends too soon after the last reference edge")
    ring = measure.crossings(t, fbp, (fbp.max() + fbp.min()) / 2, "rise")
    closes = measure.crossings(t, sel, vdd / 2, "fall")
    taken = []
    for edge, following in zip(references[:periods], references[1:periods + 1]):
        open_at_edge = np.interp(edge, t, sel) > vdd / 2
        later = closes[closes > edge]
        closed = later.size > 0 and later[0] - edge < CLOSE_LIMIT
        count = np.count_nonzero((ring >= edge + ring_period / 2) & (ring < following))
        taken.append(bool(open_at_edge and closed and count == RING_EDGES))
    return taken


def missed_periods(path, enable_at, ring_period, periods, vdd):
    t, (fbp, refp, sel) = measure.read_wrdata(path, 3, single_scale=True)
    return sum(not edge for edge in injected(t, fbp, refp, sel, enable_at, ring_period, periods, vdd))


def run(setting):
    work = cases(setting.corner)
    free = search(setting, work)
    makers = {}
    for case in work:
        for phase_name, phase in PHASES.items():
            fall, stop = timing(case, free[case.name], phase)
            makers[f"capture_{case.name}_{phase_name}"] = (
                case, lambda step, case=case, fall=fall, stop=stop:
                capture_deck(setting, case, free[case.name].vctrl, fall, stop, step))
    done = run_steps(setting, makers)
    missed = 0
    for name, (case, _) in makers.items():
        folder, _ = done[name]
        ring = free[case.name]
        count = missed_periods(folder / "capture.txt", ENABLE_AT, ring.ring_period, CHECKED_PERIODS, setting.vdd)
        print(f"{name}: coarse {case.coarse} fine {case.fine} vctrl {ring.vctrl:.4f} V, ring "
              f"{100 * (case.reference_period / (RING_EDGES * ring.ring_period) - 1):.2f}% fast, "
              f"{CHECKED_PERIODS - count} of {CHECKED_PERIODS} periods injected", file=sys.stderr)
        missed += count
    return {"missed_periods": missed}


def main():
    parser = argparse.ArgumentParser(description="run the inject bench at one corner and print its figure")
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    return bench.command("inject", run, parser.parse_args().corner)


if __name__ == "__main__":
    sys.exit(main())
