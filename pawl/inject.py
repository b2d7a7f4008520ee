"""Command bench inject: capture of the reference from inj_en, on the ring, div8, selgen, refrx and biasgen."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from pawl import bench, measure, parameters
from pawl.bench import BenchError

RING_EDGES = 8
FAST = (0.015, 0.08)
FREQUENCIES = (2.5e9, 5.0e9)
CAPTURE_PERIODS = 16
FIRST_PERIODS = 1

# The two worst ring phases at inj_en, as the share of a ring period by which
# the reference's falling edge leads an fb rising edge. At 0.05 the first-window
# flop can miss that edge and open the window one ring period late; at 0.3 it
# takes it and the window opens as early as it can. Which one holds the ring
# longer at the first window depends on the frequency (at tt, 0.05 at 2.5 GHz
# and 0.3 at 5 GHz), so both are run.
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
SEARCH_RUNS = 5
CLOSE_LIMIT = 150e-12

# band probes at mid-range, and the first secant step's gain as a share of
# the ring's frequency per volt (the bands run -0.4 to -0.7 /V at tt, ss and ff)
PROBE_FINE = (0, bench.FINE_CODES - 1)
PROBE_FREF = 625e6
GAIN_GUESS = -0.55

# From the clocked state of the first bias deck, biasgen settles onto each
# case's ring current within SETTLE_TIME. vring follows a load step within
# about 8 ns, and then drifts back with a time constant of some 25 ns at ss
# (40 ns left it moving 0.7 mV in two periods). The steps are the bias deck's.
SETTLE_TIME = 72e-9
SETTLE_STEPS = parameters.BIAS_STEPS
SETTLE_DRIFT = 0.5e-3
SENSE_OHMS = 1.0

# Newton stops ("timestep too small") at 5 ps and more, which 50 steps a
# cycle would give at 2.5 GHz, and at ff in most runs at 3.4 ps. A run that
# stops anyway is run again at 0.7 of its step, and then at FALLBACK_STEP.
LONGEST_STEP = {"tt": 3.4e-12, "ss": 3.4e-12, "ff": 2.5e-12}
FALLBACK_STEP = 1e-12


@dataclass
class Case:
    frequency: float
    fast: float

    @property
    def name(self):
        return f"f{self.frequency / 1e9:g}_fast{100 * self.fast:g}".replace(".", "p")

    @property
    def reference_period(self):
        return RING_EDGES / self.frequency

    @property
    def ring_target(self):
        return self.frequency * (1 + self.fast)


def cases():
    return [Case(frequency, fast) for frequency in FREQUENCIES for fast in FAST]


# Decks

def prologue(setting, title):
    includes = [setting.header, setting.netlist, bench.CIRCUITS / "ring.sp"]
    return f"* {title}\n" + "".join(f".include {path}\n" for path in includes)


def stimulus(setting, period, code, vctrl, fall, bias, enable_at=None, sense=False):
    """Ring, div8, selgen, refrx and biasgen as in the IP, with vctrl forced.

    biasgen's nets start from `bias`, a clocked snapshot taken a quarter
    period before a reference rising edge. The run opens just after that
    edge, so the switched capacitors take their packets at time zero as they
    would at the edge.

    With sense, the ring draws its supply through SENSE_OHMS, so that a free
    run can tell the ring's current.

    Each block that the IP hangs on these nets and that the bench leaves out
    is stood in for by its input gates: pfd on refp, fbp, win and timeout,
    outbuf on fbp and fbn, cpump on win, timeout and iref, the logic on q,
    and the IP's fbn dummies.
    """
    supply = "ring_supply" if sense else "vring"
    lines = [
        "Vsupply vdd 0 {vdd}",
        f"Vref ref_source 0 pulse({{vdd}} 0 {fall - 10e-12:.6g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})",
        "Rref ref_source ref_in 50",
        "Xrefrx ref_in refp refn vring vdd 0 refrx",
        "Xbias refp sel fbp icp_trim0 icp_trim1 iref itimer vring vdd 0 biasgen",
        "Niref iref iref vdd vdd pmos_lvt nfin=32 l=84n",
        f"Xring refp refn sel selb vctrl c0 c1 f0 f1 f2 fbp fbn {supply} vdd 0 ring",
        "Xdiv fbp sel d7 q vdd 0 div8",
        "Xsel fbp fbn refp d7 inj_en itimer sel selb win timeout vdd 0 selgen",
        f"Vforce vctrl 0 {vctrl:.6g}",
    ]
    if sense:
        lines += [f"Rsense vring ring_supply {SENSE_OHMS:g}", "Cw_ring_supply ring_supply 0 {cwire}"]
    # Loads on one net are merged into one gate of their summed fins.
    loads = [("refp", 2, 2), ("fbp", 4, 4), ("fbn", 6, 6), ("win", 4, 4), ("timeout", 1, 4), ("q", 1, 1)]
    for index, (node, nfins, pfins) in enumerate(loads):
        lines += [f"Nmn_load{index} load{index} {node} 0 0 nmos_lvt nfin={nfins} l=21n",
                  f"Nmp_load{index} load{index} {node} vdd vdd pmos_lvt nfin={pfins} l=21n",
                  f"Cw_load{index} load{index} 0 {{cwire}}"]
    lines += [f"Cw_{node} {node} 0 {{cwire}}" for node in
              ("ref_in", "refp", "refn", "fbp", "fbn", "sel", "selb", "win", "timeout", "d7", "q", "itimer", "iref",
               "vring")]
    pins = bench.code_pins(*code) | {"icp_trim0": 0, "icp_trim1": 1}
    pins["inj_en"] = 0 if enable_at is None else [(0, 0), (enable_at, 1)]
    for pin, level in pins.items():
        lines += [f"V{pin} {pin}_driver 0 {bench.driver(level)}", f"R{pin} {pin}_driver {pin} 1k"]

    # bias at its clocked state, ring with one wavefront, counter in its start state, select logic at rest
    lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in bias.items()))
    lines.append(".ic " + bench.ring_start(setting, ""))
    lines.append(f".ic v(xdiv.q0)=0 v(xdiv.q1)={setting.vdd} v(xdiv.q2)=0 v(xdiv.q3)={setting.vdd}")
    lines.append(f".ic v(xsel.latch)=0 v(xsel.latchb)={setting.vdd} v(xsel.enable)=0 v(xsel.enhalf)={setting.vdd}")
    lines.append(".ic v(xsel.armed)=0 v(xsel.started)=0 v(xsel.first)=0 v(xsel.timer)=0")
    return "\n".join(lines) + "\n"


def longest_step(corner):
    return LONGEST_STEP.get(corner, min(LONGEST_STEP.values()))


def step(frequency, corner):
    return min(bench.step_for(frequency), longest_step(corner))


def free_deck(setting, period, code, vctrl, bias, frequency, step):
    stop = FREE_SETTLE + (FIRST_FALL + FREE_PERIODS) / frequency
    vectors = "v(fbp) v(refp) v(vring) v(ring_supply)"
    return (prologue(setting, f"inject free run, coarse {code[0]} fine {code[1]}, vctrl {vctrl:.4f}")
            + stimulus(setting, period, code, vctrl, FREE_FALL, bias, sense=True)
            + f".save {vectors}\n"
            + bench.control(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", f"free.txt {vectors}"))


def capture_deck(setting, case, band, fall, stop, step):
    vectors = "v(fbp) v(refp) v(sel) v(vring)"
    return (prologue(setting, f"inject capture, coarse {band.code[0]} fine {band.code[1]}, vctrl {band.vctrl:.4f}")
            + stimulus(setting, case.reference_period, band.code, band.vctrl, fall, band.bias, ENABLE_AT)
            + f".save {vectors}\n"
            + bench.control(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", f"capture.txt {vectors}"))


def ring_steps(frequency, corner):
    first = step(frequency, corner)
    return first, round(0.7 * first, 15), FALLBACK_STEP


def run_steps(setting, makers, steps=None):
    """Run {name: (frequency, deck for a step)} on the setting's workers, each again at a smaller step if Newton stops.

    The steps are the ring's (ring_steps) unless given.
    """
    def one(name, frequency, make):
        tried = steps or ring_steps(frequency, setting.corner)
        for index, size in enumerate(tried):
            try:
                return operating(name, make(size))
            except BenchError as problem:
                if "timestep too small" not in str(problem).lower() or index == len(tried) - 1:
                    raise
                print(f"{name} stopped at {size * 1e12:.3g} ps; running it at {tried[index + 1] * 1e12:.3g} ps",
                      file=sys.stderr)

    def operating(name, deck):
        """The deck, and once more with a 1 Gohm shunt on every node if its operating point failed.

        At ff a free run's operating point went singular on div8's and selgen's dynamic nodes.
        """
        try:
            return bench.run_deck(setting, name, deck)
        except BenchError:
            log = (setting.folder / name / "log.txt").read_text(errors="replace")
            if "operating point could not be simulated" not in log:
                raise
            print(f"{name} found no operating point; running it with a 1 Gohm shunt on every node", file=sys.stderr)
            return bench.run_deck(setting, name, deck.replace(".control\n", ".option gmin=1e-10 rshunt=1e9\n.control\n", 1))

    with ThreadPoolExecutor(max_workers=setting.jobs) as pool:
        futures = {name: pool.submit(one, name, frequency, make) for name, (frequency, make) in makers.items()}
        return {name: future.result() for name, future in futures.items()}


# biasgen's clocked state

def bias_snapshot(setting, fref):
    """biasgen's nets after 40 reference periods from dc, with a resistor for a ring of RING_AMPS."""
    (_, text), _ = parameters.bias_run(setting, fref, bench.run_decks, False)
    try:
        snapshot, _ = parameters.bias_levels(setting, text, False)
    except parameters.ParameterError as problem:
        raise BenchError(f"biasgen at {fref / 1e6:g} MHz: {problem}") from None
    return snapshot


def settle_deck(setting, fref, ring_amps, start, step):
    """biasgen from a clocked snapshot onto a resistor that draws the case's ring current."""
    period = 1 / fref
    stop = math.ceil(SETTLE_TIME / period) * period
    lines = [line for line in parameters.reference(fref) if not line.startswith("Rring ")]
    lines += [f"Rring vring 0 {start['vring'] / ring_amps:.5g}",
              "Niref iref iref vdd vdd pmos_lvt nfin=32 l=84n", "Cw_iref iref 0 {cwire}",
              ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in start.items()),
              f".meas tran drift_before find v(vring) at={stop - 2 * period:.9g}"]
    nodes = list(start)
    lines += [f".meas tran snap{index} find v({node}) at={stop:.9g}" for index, node in enumerate(nodes)]
    return (prologue(setting, f"biasgen onto a ring of {ring_amps * 1e3:.4f} mA at {fref / 1e6:g} MHz")
            + "\n".join(lines) + "\n"
            # a few steps past the snapshot, so that rounding cannot leave it outside the run
            + bench.control(f"tran {step:.3g} {stop + 4 * step:.9g} 0 {step:.3g}", "settle.txt v(vring)")), nodes


def settled_bias(text, nodes):
    """The snapshot at the end of a settle deck; vring must have moved less than SETTLE_DRIFT over its last two periods."""
    snapshot = {node: bench.printed(text, f"snap{index}") for index, node in enumerate(nodes)}
    drift = snapshot["vring"] - bench.printed(text, "drift_before")
    if abs(drift) > SETTLE_DRIFT:
        raise BenchError(f"vring still moved {drift * 1e3:.2f} mV over the last two reference periods of the settle deck")
    return snapshot


# Free runs: band and vctrl for each case

@dataclass
class Free:
    vctrl: float
    ring_edges: np.ndarray
    ring_period: float
    reference_latency: float
    ring_amps: float


def read_free(path):
    t, (fbp, refp, supply, ring_supply) = measure.read_wrdata(path, 4, single_scale=True)
    level = (fbp.max() + fbp.min()) / 2
    edges = measure.cubic_crossings(t, fbp, level, "rise")
    settled = edges[edges > FREE_SETTLE]
    if len(settled) < 4:
        raise BenchError(f"the free ring in {path} made only {len(settled)} rising edges after {FREE_SETTLE * 1e9:g} ns")
    falls = measure.crossings(t, refp, (refp.max() + refp.min()) / 2, "fall")
    if len(falls) == 0:
        raise BenchError(f"refp never fell in {path}")
    inside = (t >= settled[0]) & (t <= settled[-1])
    span = t[inside]
    drop = np.trapezoid((supply - ring_supply)[inside], span) / (span[-1] - span[0])
    amps = drop / SENSE_OHMS
    if not amps > 0:
        raise BenchError(f"the free ring in {path} drew no current from vring")
    return edges, (settled[-1] - settled[0]) / (len(settled) - 1), falls[0] - FREE_FALL, amps


def fine_estimates(probes):
    """Each band's frequency at mid-range, between the two probed fine codes of its coarse code, geometric in fine."""
    low_fine, high_fine = PROBE_FINE
    estimates = {}
    for coarse in range(bench.COARSE_CODES):
        low, high = probes[coarse, low_fine], probes[coarse, high_fine]
        for fine in range(bench.FINE_CODES):
            share = (fine - low_fine) / (high_fine - low_fine)
            estimates[coarse, fine] = low * (high / low) ** share
    return estimates


def nearest_code(estimates, target):
    """The band whose mid-range frequency lies nearest the target, on a log scale; the lower code on a tie."""
    return min(sorted(estimates), key=lambda code: abs(math.log(estimates[code] / target)))


def probe_bands(setting, span, bias):
    """The ring's frequency at mid-range for the probed fine codes of every coarse code."""
    middle = sum(span) / 2
    period = 1 / PROBE_FREF
    codes = [(coarse, fine) for coarse in range(bench.COARSE_CODES) for fine in PROBE_FINE]
    # step from each band's bound, length from 0.7 of it, the slowest a band runs at mid-range
    makers = {f"probe_c{coarse}_f{fine}": (bench.fastest(setting.corner, coarse, fine), lambda step, code=(coarse, fine):
              free_deck(setting, period, code, middle, bias, 0.7 * bench.fastest(setting.corner, *code), step))
              for coarse, fine in codes}
    done = run_steps(setting, makers)
    return {code: 1 / read_free(done[f"probe_c{code[0]}_f{code[1]}"][0] / "free.txt")[1] for code in codes}


def next_vctrl(history, target, start):
    """The next vctrl to try: from the (vctrl, frequency) start on the guessed gain, then by secant steps."""
    if len(history) < 2:
        vctrl, frequency = history[-1] if history else start
        return vctrl + (target - frequency) / (GAIN_GUESS * frequency)
    (v0, f0), (v1, f1) = history[-2:]
    return v1 + (target - f1) * (v1 - v0) / (f1 - f0) if f1 != f0 else v1


def search(setting, work, span, codes, biases):
    """vctrl for each case in its band, by secant steps on the free ring's period, a few runs at most.

    codes maps each case to its band and that band's estimated frequency at mid-range.
    """
    middle = sum(span) / 2
    tried = {case.name: [] for case in work}
    found = {}
    pending = list(work)
    for attempt in range(SEARCH_RUNS):
        makers, points = {}, {}
        for case in pending:
            code, estimate = codes[case.name]
            vctrl = next_vctrl(tried[case.name], case.ring_target, (middle, estimate))
            if not span[0] <= vctrl <= span[1]:
                raise BenchError(f"band {code} does not reach {case.ring_target / 1e9:.4f} GHz inside the control range "
                                 f"{span[0]:.3f} to {span[1]:.3f} V at {setting.corner}: the search asked for "
                                 f"vctrl = {vctrl:.3f} V")
            points[case.name] = vctrl
            makers[f"free_{case.name}_{attempt}"] = (case.ring_target, lambda step, case=case, code=code, vctrl=vctrl:
                                                     free_deck(setting, case.reference_period, code, vctrl,
                                                               biases[case.frequency], case.ring_target, step))
        done = run_steps(setting, makers)
        still = []
        for case in pending:
            folder, _ = done[f"free_{case.name}_{attempt}"]
            edges, period, latency, amps = read_free(folder / "free.txt")
            vctrl = points[case.name]
            tried[case.name].append((vctrl, 1 / period))
            if abs(period * case.ring_target - 1) <= FAST_TOLERANCE:
                found[case.name] = Free(vctrl, edges, period, latency, amps)
            else:
                still.append(case)
        pending = still
        if not pending:
            return found
    misses = ", ".join(f"{case.name} ({[f'{v:.4f} V {f / 1e9:.4f} GHz' for v, f in tried[case.name]]})" for case in pending)
    raise BenchError(f"the vctrl search did not reach the fast error within {100 * FAST_TOLERANCE:g}% for {misses}")


@dataclass
class Band:
    code: tuple
    vctrl: float
    bias: dict


# Capture runs

def timing(case, free, phase, periods):
    """The reference source's first falling edge that puts refp's falling edge `phase` of a ring period
    ahead of an fb rising edge of the free ring, and the stop time for `periods` capture periods."""
    lead = phase * free.ring_period
    candidates = free.ring_edges - lead - free.reference_latency
    candidates = candidates[candidates >= FIRST_FALL * free.ring_period]
    if len(candidates) == 0:
        raise BenchError(f"the free run of {case.name} is too short to place phase {phase}")
    fall = candidates[0]
    last = fall + case.reference_period / 2 + free.reference_latency + periods * case.reference_period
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


@dataclass
class Capture:
    name: str
    missed: int
    hold: float
    vring_rise: float


def first_hold(t, refp, sel, vring, enable_at, ring_period, vdd):
    """Length of the first hold, from sel rising to the reference edge that ends it, and how far vring
    rose from sel rising to its peak within a ring period after that edge."""
    opens = measure.crossings(t, sel, vdd / 2, "rise")
    opens = opens[opens > enable_at]
    if len(opens) == 0:
        raise measure.MeasureError("sel never rose after inj_en")
    references = measure.crossings(t, refp, (refp.max() + refp.min()) / 2, "rise")
    references = references[references > opens[0]]
    if len(references) == 0:
        raise measure.MeasureError("no reference edge after the first window opened")
    inside = (t >= opens[0]) & (t <= references[0] + ring_period)
    return references[0] - opens[0], vring[inside].max() - np.interp(opens[0], t, vring)


def read_capture(path, name, enable_at, ring_period, periods, vdd):
    t, (fbp, refp, sel, vring) = measure.read_wrdata(path, 4, single_scale=True)
    missed = sum(not edge for edge in injected(t, fbp, refp, sel, enable_at, ring_period, periods, vdd))
    hold, rise = first_hold(t, refp, sel, vring, enable_at, ring_period, vdd)
    return Capture(name, missed, hold, rise)


def worst(captures, key):
    """The capture with the largest value of key; the first of equals."""
    if not captures:
        raise BenchError("no capture runs to compare")
    return max(captures, key=lambda capture: getattr(capture, key))


def bands(setting, work):
    """Each case's band, vctrl and settled bias, all from this bench's own runs."""
    bench.progress(setting, "window comparator and bias decks")
    span = bench.control_range(setting)
    biases = {frequency: bias_snapshot(setting, frequency / RING_EDGES) for frequency in FREQUENCIES}
    bench.progress(setting, "band probes")
    probes = probe_bands(setting, span, biases[PROBE_FREF * RING_EDGES])
    estimates = fine_estimates(probes)
    codes = {}
    for case in work:
        code = nearest_code(estimates, case.ring_target)
        codes[case.name] = code, estimates[code]
    print(f"control range {span[0]:.4f} to {span[1]:.4f} V; at mid-range "
          + ", ".join(f"c{coarse} f{fine} {frequency / 1e9:.3f} GHz" for (coarse, fine), frequency in sorted(probes.items())),
          file=sys.stderr)
    bench.progress(setting, "vctrl search on the free ring")
    free = search(setting, work, span, codes, biases)
    nodes = list(biases[FREQUENCIES[0]])
    makers = {f"settle_{case.name}": (1 / SETTLE_STEPS[0], lambda step, case=case: settle_deck(
        setting, case.frequency / RING_EDGES, free[case.name].ring_amps, biases[case.frequency], step)[0])
        for case in work}
    bench.progress(setting, "biasgen settling onto each ring")
    done = run_steps(setting, makers, SETTLE_STEPS)
    result = {}
    for case in work:
        _, text = done[f"settle_{case.name}"]
        result[case.name] = Band(codes[case.name][0], free[case.name].vctrl, settled_bias(text, nodes))
    return result, free


def case_missed(first, full):
    """Periods missed in one case: every period of the full run, and the first periods of the other phase's run.

    first holds the short runs of both phases, and full the long run of one of them.
    """
    others = [capture for capture in first if not full.name.startswith(capture.name)]
    if len(others) != len(first) - 1:
        raise BenchError(f"{full.name} is not the long run of exactly one of {[capture.name for capture in first]}")
    return full.missed + sum(capture.missed for capture in others)


def run(setting):
    work = cases()
    chosen, free = bands(setting, work)

    def captures(names, periods):
        makers = {}
        for name, (case, phase) in names.items():
            fall, stop = timing(case, free[case.name], PHASES[phase], periods)
            makers[name] = (case.ring_target, lambda step, case=case, fall=fall, stop=stop:
                            capture_deck(setting, case, chosen[case.name], fall, stop, step))
        done = run_steps(setting, makers)
        result = {}
        for name, (case, phase) in names.items():
            band, ring = chosen[case.name], free[case.name]
            capture = read_capture(done[name][0] / "capture.txt", name, ENABLE_AT, ring.ring_period, periods, setting.vdd)
            print(f"{name}: coarse {band.code[0]} fine {band.code[1]} vctrl {band.vctrl:.4f} V, ring "
                  f"{100 * (case.reference_period / (RING_EDGES * ring.ring_period) - 1):.2f}% fast at "
                  f"{ring.ring_amps * 1e3:.3f} mA, vring {band.bias['vring']:.4f} V, first hold "
                  f"{capture.hold * 1e12:.0f} ps with vring up {capture.vring_rise * 1e3:.2f} mV, "
                  f"{periods - capture.missed} of {periods} periods injected", file=sys.stderr)
            result[name] = capture
        return result

    # both phases over the first period, then the one whose first hold lifted vring more over all 16
    bench.progress(setting, f"first period of {len(work) * len(PHASES)} captures")
    first = captures({f"capture_{case.name}_{phase}": (case, phase) for case in work for phase in PHASES},
                     FIRST_PERIODS)
    worse = {case.name: worst([first[f"capture_{case.name}_{phase}"] for phase in PHASES], "vring_rise") for case in work}
    bench.progress(setting, f"{CAPTURE_PERIODS} periods of {len(work)} captures")
    full = captures({f"{worse[case.name].name}_full": (case, worse[case.name].name.rsplit("_", 1)[1]) for case in work},
                    CAPTURE_PERIODS)
    missed = sum(case_missed([first[f"capture_{case.name}_{phase}"] for phase in PHASES],
                             full[f"{worse[case.name].name}_full"]) for case in work)
    longest, highest = worst(list(first.values()), "hold"), worst(list(first.values()), "vring_rise")
    print(f"longest first hold in {longest.name}; largest vring rise in {highest.name}", file=sys.stderr)
    return {"missed_periods": missed, "first_hold_ps": longest.hold * 1e12,
            "first_hold_vring_mv": highest.vring_rise * 1e3}


def main():
    parser = argparse.ArgumentParser(description="run the inject bench at one corner and print its figures")
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    return bench.command("inject", run, parser.parse_args().corner)


if __name__ == "__main__":
    sys.exit(main())
