"""Command benches blocks and loop: transistor decks at one corner, and their figures."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from pawl import corner as corners
from pawl import lockrun, logic, measure, model, parameters, spur_mismatch

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
LEAVES = ["refrx", "varload", "delay_stage", "mux_stage", "ringstart", "div8", "selgen", "pfd", "cpump", "lfilter", "biasgen", "outbuf",
          "bandhold"]
LEVELS = ["ring", "pawl_tune"]

FREF_LOOP = 625e6
TARGET_LOOP = 8 * FREF_LOOP
COARSE_CODES = 4
FINE_CODES = 8

# ngspice messages that void a run; a failed measure is caught where it is read
FATAL = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open input file|too (few|many) parameters for subcircuit|undefined parameter|"
                   r"could not find a valid modelname|unknown subckt", re.I | re.M)


class BenchError(RuntimeError):
    """A deck that failed, or a figure that can't be measured."""


@dataclass
class Setting:
    corner: str
    vdd: float
    folder: Path
    header: Path
    netlist: Path
    environment: dict = field(default_factory=dict)
    jobs: int = 1


def from_signoff():
    folder = Path(os.environ["SIGNOFF_DIR"])
    # signoff already runs a bench on every core, so each bench runs one ngspice at a time
    return Setting(corner=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]), folder=folder,
                   header=Path(os.environ["SIGNOFF_HEADER"]), netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                   environment=dict(os.environ), jobs=worker_count(1))


def standalone(bench, corner):
    """A run folder under build/ with the same header and cell netlist that signoff would write."""
    folder = ROOT / "build" / "bench" / bench / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(corners.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((CIRCUITS / f"{name}.sp").read_text() for name in LEAVES))
    (folder / ".spiceinit").write_text(corners.spiceinit())
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    return Setting(corner=corner, vdd=corners.corners()[corner]["vdd"], folder=folder, header=header,
                   netlist=netlist, environment=environment, jobs=worker_count(min(4, os.cpu_count() or 1)))


def worker_count(default):
    return max(1, int(os.environ.get("PAWL_JOBS", default)))


# Running decks

def prologue(setting, title):
    includes = [setting.header, setting.netlist] + [CIRCUITS / f"{name}.sp" for name in LEVELS]
    return f"* {title}\n" + "".join(f".include {path}\n" for path in includes)


# KLU takes 6 to 16% off a transient deck and leaves its figures as they were. It breaks .noise,
# so a noise deck must not be written through control().
SOLVER = ".option klu"


def control(analysis, written):
    """The solver and a .control block that runs the analysis once and writes the vectors.

    The analysis stays out of the netlist: with a .tran line there too,
    ngspice -b runs it twice.
    """
    return f"{SOLVER}\n.control\nset wr_singlescale\n{analysis}\nwrdata {written}\n.endc\n.end\n"


def run_deck(setting, name, deck):
    """Run one deck in its own folder; return (folder, log text)."""
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    log = folder / "log.txt"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=setting.environment)
    text = log.read_text(errors="replace")
    fatal = FATAL.search(text)
    if done.returncode != 0 or fatal:
        reason = fatal.group(0).strip() if fatal else f"exit code {done.returncode}"
        raise BenchError(f"deck {name} failed at {setting.corner}: {reason}; see {log}")
    if "No. of Data Rows" not in text:
        raise BenchError(f"deck {name} at {setting.corner} did not finish its analysis; see {log}")
    return folder, text


def run_decks(setting, decks):
    """Run {name: deck} on the setting's workers; return {name: (folder, log text)}."""
    with ThreadPoolExecutor(max_workers=setting.jobs) as pool:
        futures = {name: pool.submit(run_deck, setting, name, deck) for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def printed(text, name):
    """The value of an ngspice 'name = number' line; a missing or failed measure is an error."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)(?:\s|$)", text)
    if not found:
        raise BenchError(f"the measure {name} gave no value")
    return float(found[-1])


def progress(setting, what):
    """A line on stderr as a stage starts, so that a long run shows where it is; signoff reads only stdout."""
    print(f"{time.strftime('%H:%M:%S')} {setting.corner}: {what}", file=sys.stderr, flush=True)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


# Stimulus around the analog top

def top(setting, fref, controls, vctrl=None, start=None):
    """The IP with its reference, its 10 fF load and the logic's pins.

    controls maps a pin to a level (0 or 1) or to a list of (time, level) steps.
    vctrl, if given, is forced by an ideal source: the filter is then only a load.
    start holds .ic values for the ring's feedback nets, so that the ring starts at once.
    """
    period = 1 / fref
    lines = [
        "Vsupply vdd 0 {vdd}",
        f"Vref ref_source 0 pulse(0 {{vdd}} {period / 4:.6g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})",
        "Rref ref_source ref_in 50",
        "Xip ref_in clk_out c0 c1 f0 f1 f2 inj_en cp_en preset fast oe icp_trim0 icp_trim1 q in_window timeout vc_lo vc_hi vctrl vdd 0 pawl_tune",
        "Cload clk_out 0 10f",
    ]
    for pin, level in controls.items():
        lines += [f"V{pin} {pin}_driver 0 {driver(level)}", f"R{pin} {pin}_driver {pin} 1k"]
    if vctrl is not None:
        lines.append(f"Vforce vctrl 0 {vctrl}")
    if start:
        lines.append(".ic " + " ".join(f"v({node})={value}" for node, value in start.items()))
    oe = controls.get("oe", 0)
    if oe[0][1] if isinstance(oe, list) else oe:
        # With the output gate open from the start, bandhold's latches hold at dc
        # and would keep whichever band the operating point found.
        lines.append(".ic " + " ".join(f"v({node})={value:.4g}" for node, value in held_band(setting, controls).items()))
    return "\n".join(lines) + "\n"


def held_band(setting, controls):
    """bandhold's latch and ring nets holding the first level of each code pin."""
    levels = {}
    for pin in ("c0", "c1", "f0", "f1", "f2"):
        level = controls.get(pin, 0)
        high = (level[0][1] if isinstance(level, list) else level) * setting.vdd
        levels |= {f"xip.xhold.{pin}_pass": high, f"xip.xhold.{pin}_b": setting.vdd - high,
                   f"xip.xhold.{pin}_keep": high, f"xip.{pin}_ring": high}
    return levels


def driver(level):
    """A logic driver: dc level, or a pwl of steps with 20 ps edges."""
    if not isinstance(level, list):
        return f"dc {{{level}*vdd}}"
    points, previous = ["0", f"{{{level[0][1]}*vdd}}"], level[0][1]
    for when, value in level[1:]:
        points += [f"{when:.6g}", f"{{{previous}*vdd}}", f"{when + 20e-12:.6g}", f"{{{value}*vdd}}"]
        previous = value
    return "pwl(" + " ".join(points) + ")"


def code_pins(coarse, fine):
    return {"c0": coarse & 1, "c1": coarse >> 1 & 1, "f0": fine & 1, "f1": fine >> 1 & 1, "f2": fine >> 2 & 1}


# Ring tuning, one vctrl ramp a band

SETTLE = 0.5e-9
RAMP = {0: 9e-9, 1: 7e-9, 2: 5e-9, 3: 5e-9}
STEPS_PER_CYCLE = 50

# Fastest ring cycle with fine code 7 at tt, anywhere in the control range.
# Fine code n runs at most FINE_STEP ** (n - 7) times as fast, and a corner
# speeds a band up by at most its factor here, with a 1.1 margin on top.
# They were read from the ramps of the ring before its stages were matched,
# and still bound every ramp of the matched ring, whose own figures are
# 2.72, 3.87, 5.37 and 7.46 GHz, a fine step of 1.043 and 1.2005 at ff.
FASTEST_TT = {0: 3.07e9, 1: 4.29e9, 2: 6.40e9, 3: 7.25e9}
FINE_STEP = 1.058
CORNER_SPEED = {"tt": 1.0, "ss": 0.9, "ff": 1.2}
FASTEST_MARGIN = 1.1


def fastest(corner, coarse, fine):
    """A bound on the ring's frequency in one band at one corner, over the whole control range."""
    speed = CORNER_SPEED.get(corner, max(CORNER_SPEED.values()))
    return FASTEST_MARGIN * speed * FASTEST_TT[coarse] / FINE_STEP ** (FINE_CODES - 1 - fine)


def step_for(frequency):
    """The largest time step for STEPS_PER_CYCLE steps a cycle at this frequency, in whole fs."""
    return math.floor(1e15 / (STEPS_PER_CYCLE * frequency)) * 1e-15


def ring_stimulus(setting, coarse, fine, vctrl, supply="{vdd}", codes_on_supply=False):
    """The ring on biasgen's vring, loaded as in the IP, with injection off.

    fbp and fbn each carry one nfin=2 inverter for each block that reads them
    (div8, selgen, pfd, outbuf). The reference is held low: the ring supply
    does not need it, and the pump reference it clocks is not used here.
    With codes_on_supply the band code pins are tied through 1k to vdd or
    ground, so that they follow a stepped supply as the logic's outputs would.
    """
    lines = [f"Vsupply vdd 0 {supply}", "Xring 0 vring 0 vdd vctrl c0 c1 f0 f1 f2 fbp fbn vring vdd 0 ring",
             "Xbias 0 0 0 0 vdd iref itimer vring vdd 0 biasgen", "Niref iref iref vdd vdd pmos_lvt nfin=32 l=84n",
             "Nitimer itimer itimer vdd vdd pmos_lvt nfin=4 l=84n",
             f"Vforce vctrl 0 {vctrl}"]
    for node in ("fbp", "fbn"):
        for index in range(4):
            lines += [f"Nmn_{node}{index} {node}_load {node} 0 0 nmos_lvt nfin=2 l=21n",
                      f"Nmp_{node}{index} {node}_load {node} vdd vdd pmos_lvt nfin=2 l=21n"]
        lines.append(f"Cw_{node} {node} 0 {{cwire}}")
    for pin, level in code_pins(coarse, fine).items():
        if codes_on_supply:
            lines.append(f"R{pin} {'vdd' if level else '0'} {pin} 1k")
        else:
            lines += [f"V{pin} {pin}_driver 0 {driver(level)}", f"R{pin} {pin}_driver {pin} 1k"]
    lines.append(".ic " + ring_start(setting, ""))
    return "\n".join(lines) + "\n"


def ring_start(setting, prefix):
    """A ring snapshot with one wavefront at the last stage, so that a run starts
    with the ring running. Left to itself, the operating point puts every ring
    node at mid-swing or fails to converge."""
    high = round(0.8 * setting.vdd, 3)
    levels = {"fbp": 0, "fbn": high, "xring.stage1p": 0, "xring.stage1n": high, "xring.stage2p": high,
              "xring.stage2n": 0, "xring.stage3p": high, "xring.stage3n": 0}
    levels |= start_up_levels(setting.vdd, high)
    return " ".join(f"v({prefix}{node})={value}" for node, value in levels.items())


def start_up_levels(vdd, high):
    """ringstart's nets while the ring runs, for a start from a snapshot.

    A uic start would otherwise begin with running low and the middle
    stage's stage3p drive off.
    """
    return {"xring.xstart.running": high, "xring.enp": vdd, "xring.enpb": 0, "xring.enn": vdd, "xring.ennb": 0}


# The ramps run RAMP_PAST of the control range beyond vlo and vhi at the same
# rate, so that each band has ring cycles on both sides of the middle 80%.
RAMP_PAST = 0.05


def ramp_span(span):
    low, high = span
    width = high - low
    return low - RAMP_PAST * width, high + RAMP_PAST * width


def ramp_deck(setting, coarse, fine, span):
    low, high = ramp_span(span)
    stop = SETTLE + RAMP[coarse] * (1 + 2 * RAMP_PAST)
    ramp = f"pwl(0 {low} {SETTLE:.6g} {low} {stop:.6g} {high})"
    step = step_for(fastest(setting.corner, coarse, fine))
    return (prologue(setting, f"ring ramp, coarse {coarse} fine {fine}")
            + ring_stimulus(setting, coarse, fine, ramp)
            + ".save v(fbp) v(vctrl)\n"
            + control(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", "ramp.txt v(fbp) v(vctrl)"))


def ring_edges(path, count, start):
    """Rising edges of v(fbp), the first of `count` vectors in a wrdata file, after `start`.

    A ring faster than the bound its deck was stepped for fails, because its
    cycles then had fewer than STEPS_PER_CYCLE steps.
    """
    t, values = measure.read_wrdata(path, count, single_scale=True)
    ring = values[0]
    edges = measure.cubic_crossings(t, ring, (ring.max() + ring.min()) / 2, "rise")
    edges = edges[edges > start]
    if len(edges) < 2:
        raise BenchError(f"the ring in {path} made {len(edges)} rising edges after {start * 1e9:.3g} ns")
    frequency = 1 / np.diff(edges).min()
    step = np.diff(t[t >= edges[0]]).max()
    if step * frequency * STEPS_PER_CYCLE > 1.001:
        raise BenchError(f"the ring in {path} reached {frequency / 1e9:.3f} GHz, where a step of {step * 1e12:.3f} ps "
                         f"gives fewer than {STEPS_PER_CYCLE} a cycle; raise its bound in FASTEST_TT")
    return t, values, edges


def band_curve(folder):
    """Frequency of each ring cycle against vctrl at its middle, from one ramp."""
    t, (_, control), edges = ring_edges(folder / "ramp.txt", 2, SETTLE)
    if len(edges) < 15:
        raise BenchError(f"the ring in {folder} made only {len(edges)} cycles during the ramp")
    middles = (edges[1:] + edges[:-1]) / 2
    return np.interp(middles, t, control), 1 / np.diff(edges)


def band_fit(voltage, frequency, span):
    """f(vctrl) over the middle 80% of the control range: a cubic fit, its ends and its gain spread.

    The fit takes the cycles inside the middle 80% and the nearest one beyond
    each end, so its domain covers the middle 80% and no figure is read off
    the fit outside the cycles it was made from.
    """
    low, high = span
    width = high - low
    inner = (low + 0.1 * width, high - 0.1 * width)
    voltage, frequency = np.asarray(voltage, dtype=float), np.asarray(frequency, dtype=float)
    keep = (voltage >= inner[0]) & (voltage <= inner[1])
    if keep.sum() < 10:
        raise BenchError("too few ring cycles inside the middle 80% of the control range")
    below, above = np.flatnonzero(voltage < inner[0]), np.flatnonzero(voltage > inner[1])
    if not below.size or not above.size:
        raise BenchError(f"the ramp's cycles from {voltage.min():.4f} to {voltage.max():.4f} V do not reach past "
                         f"both ends of the middle 80%, {inner[0]:.4f} to {inner[1]:.4f} V")
    keep[below[np.argmax(voltage[below])]] = keep[above[np.argmin(voltage[above])]] = True
    fit = np.polynomial.Polynomial.fit(voltage[keep], frequency[keep], 3)
    grid = np.linspace(*inner, 41)
    values, gains = fit(grid), fit.deriv()(grid)
    same_sign = np.all(gains > 0) or np.all(gains < 0)
    spread = np.abs(gains).max() / np.abs(gains).min() if same_sign else float("inf")
    return {"low": values.min(), "high": values.max(), "spread": spread, "gain": gains.mean(), "fit": fit}


def overlap_pct(lower, upper):
    """Overlap of two bands as a share of the narrower one."""
    overlap = min(lower["high"], upper["high"]) - max(lower["low"], upper["low"])
    return 100 * overlap / min(lower["high"] - lower["low"], upper["high"] - upper["low"])


def tuning(setting, span):
    decks = {f"ramp_c{coarse}_f{fine}": ramp_deck(setting, coarse, fine, span)
             for coarse in range(COARSE_CODES) for fine in range(FINE_CODES)}
    done = run_decks(setting, decks)
    bands = {}
    for coarse in range(COARSE_CODES):
        for fine in range(FINE_CODES):
            folder, _ = done[f"ramp_c{coarse}_f{fine}"]
            bands[coarse, fine] = band_fit(*band_curve(folder), span)
    return bands


def neighbour_overlaps(bands):
    """{(code, code above): overlap %} of every band with the next one in frequency, across coarse codes.

    The bands are sorted by their low and then their high end, so a gap
    between any two neighbours, inside a coarse code or between two, gives a
    negative overlap.
    """
    ordered = sorted(bands, key=lambda code: (bands[code]["low"], bands[code]["high"], code))
    return {(lower, upper): overlap_pct(bands[lower], bands[upper]) for lower, upper in zip(ordered, ordered[1:])}


def tuning_figures(bands):
    overlaps = list(neighbour_overlaps(bands).values())
    if not overlaps:
        raise BenchError("fewer than two bands to overlap")
    return {
        "f_low_ghz": min(band["low"] for band in bands.values()) / 1e9,
        "f_high_ghz": max(band["high"] for band in bands.values()) / 1e9,
        "overlap_pct": min(overlaps),
        "gain_spread": max(band["spread"] for band in bands.values()),
    }


def write_bands(setting, bands):
    rows = ["coarse fine f_low_ghz f_high_ghz gain_ghz_per_v spread"]
    rows += [f"{coarse} {fine} {band['low'] / 1e9:.4f} {band['high'] / 1e9:.4f} {band['gain'] / 1e9:.4f} {band['spread']:.3f}"
             for (coarse, fine), band in sorted(bands.items())]
    (setting.folder / "bands.txt").write_text("\n".join(rows) + "\n")
    curves = ["coarse fine vctrl_v f_ghz"]
    for (coarse, fine), band in sorted(bands.items()):
        grid = np.linspace(*band["fit"].domain, 11)
        curves += [f"{coarse} {fine} {volts:.4f} {band['fit'](volts) / 1e9:.4f}" for volts in grid]
    (setting.folder / "tuning.txt").write_text("\n".join(curves) + "\n")


def nearest_band(bands, target, span):
    """The band whose frequency at mid-range lies nearest the target."""
    middle = sum(span) / 2
    return min(bands, key=lambda code: abs(bands[code]["fit"](middle) - target))


# Pushing at mid-band on fixed codes

# Each supply's deck starts from its own operating point, so the difference
# between the decks starts settled, and the ring's start-up drift of vring is
# common to all three and read in the same windows. Two windows of 4 ns must
# give the same pushing within PUSH_SETTLED, or the figure is left out. Over
# 2 ns windows the figure scattered by 0.005 %/% from window to window at tt.
PUSH_STEP = 0.01
PUSH_WINDOWS = (14e-9, 18e-9, 22e-9)
PUSH_LEAST_CYCLES = 8
PUSH_SETTLED = 0.01


def free_deck(setting, coarse, fine, vctrl, supply_scale):
    """The ring alone at a scaled supply, its band code pins tied to that supply."""
    supply = f"{{vdd*{supply_scale}}}"
    step = step_for(fastest(setting.corner, coarse, fine))
    stop = PUSH_WINDOWS[-1]
    return (prologue(setting, f"free ring, coarse {coarse} fine {fine}, supply x{supply_scale}")
            + ring_stimulus(setting, coarse, fine, vctrl, supply, codes_on_supply=True)
            + ".save v(fbp) v(vring)\n"
            + control(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", "free.txt v(fbp) v(vring)"))


def window_frequencies(folder):
    """The ring's mean frequency over its whole cycles in each of the PUSH_WINDOWS."""
    _, _, edges = ring_edges(folder / "free.txt", 2, PUSH_WINDOWS[0])
    frequencies = []
    for start, stop in zip(PUSH_WINDOWS, PUSH_WINDOWS[1:]):
        inside = edges[(edges >= start) & (edges < stop)]
        if len(inside) <= PUSH_LEAST_CYCLES:
            raise BenchError(f"the ring in {folder} made {len(inside)} rising edges from {start * 1e9:.3g} "
                             f"to {stop * 1e9:.3g} ns, too few to measure")
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return frequencies


def pushing_figures(frequencies, step=PUSH_STEP):
    """Pushing up and down in %/% from {supply scale: window frequencies}, and the larger magnitude.

    Each is the relative frequency change over the relative supply change
    against the nominal deck, read in the last window, and it must agree
    with the window before it within PUSH_SETTLED.
    """
    nominal = np.asarray(frequencies[1.0])
    figures = {}
    for name, scale in (("push_up_pct", 1 + step), ("push_down_pct", 1 - step)):
        slopes = (np.asarray(frequencies[scale]) / nominal - 1) / (scale - 1)
        if abs(slopes[-1] - slopes[-2]) > PUSH_SETTLED:
            raise BenchError(f"pushing at supply x{scale:g} moved from {slopes[-2]:.4f} to {slopes[-1]:.4f} %/% "
                             "between the last two windows: the ring has not settled")
        figures[name] = float(slopes[-1])
    figures["pushing_pct"] = max(abs(figures["push_up_pct"]), abs(figures["push_down_pct"]))
    return figures


def pushing(setting, code, span):
    middle = sum(span) / 2
    scales = (1.0, 1 + PUSH_STEP, 1 - PUSH_STEP)
    done = run_decks(setting, {f"push_{index}": free_deck(setting, *code, middle, scale) for index, scale in enumerate(scales)})
    frequencies = {scale: window_frequencies(done[f"push_{index}"][0]) for index, scale in enumerate(scales)}
    return pushing_figures(frequencies) | {"push_ring_ghz": frequencies[1.0][-1] / 1e9}


# The whole loop on transistors

CAPTURE_PERIODS = 16
LOCK_PERIODS = 60
COUNT_PERIODS = 64
FAST_COUNT = 66


def capture_band(bands, coarse, target, vtap):
    """The fine code that the search keeps: the slowest that counts at least 66 in 64 periods at the fast tap.

    A count of 66 is 3.1% fast, so the ring starts fast of the target by that
    and at most one fine step more, and the pump pulls it in from the fast side.
    """
    fine = fine_steps(lambda fine: bands[coarse, fine]["fit"](vtap), target)
    if fine is None:
        floor = target * FAST_COUNT / COUNT_PERIODS
        raise BenchError(f"no fine code of coarse {coarse} reaches {floor / 1e9:.3f} GHz at the fast tap {vtap:.3f} V")
    return coarse, fine


def fine_steps(frequency, target):
    """The slowest fine code whose frequency(fine) at the fast tap counts at least 66, or None.

    The logic finds it in three steps, one a bit, on bands that get faster
    with the fine code, and so do we. Fine 7 is tried once more when every
    step came out slow.
    """
    floor = target * FAST_COUNT / COUNT_PERIODS
    fine = 0
    for bit in (4, 2, 1):
        if frequency(fine + bit - 1) < floor:
            fine += bit
    if fine == FINE_CODES - 1 and frequency(fine) < floor:
        return None
    return fine


# The prep starts biasgen from its clocked state in the model's bias deck, so
# only cpump has to settle, its up source held as a diode on the dn current
# while the pump is disabled.
# Every snapped net must then move less than PREP_DRIFT over the last
# PREP_CHECK periods, or the bench stops.
PREP_PERIODS = 48
PREP_CHECK = 4
PREP_DRIFT = 0.1e-3
RING_AMPS = 0.23e-3
CLAMP = 100e-12


def local_nodes(setting, block):
    """Nets of one of the cells that are not its ports, read from the cell netlist."""
    text = setting.netlist.read_text()
    body = re.search(rf"(?ims)^\.subckt {block} (.*?)^\.ends", text)
    if not body:
        raise BenchError(f"the cell netlist has no subcircuit {block}")
    header, *lines = body.group(1).split("\n")
    while lines and lines[0].startswith("+"):
        header += " " + lines.pop(0)[1:]
    ports = set(header.split("params:")[0].split())
    nodes = []
    for line in lines:
        words = line.split()
        if not words or words[0][0].upper() not in "NRC":
            continue
        for node in words[1:5 if words[0][0].upper() == "N" else 3]:
            if node not in ports and node not in nodes and not node.startswith("{"):
                nodes.append(node)
    return nodes


def prep_deck(setting, fref, nodes, bias):
    """biasgen and cpump alone under the reference, with a resistor for the ring's current and vctrl preset at the fast tap.

    From a dc start the switched-capacitor reference and the pump's balance loop
    take 100 to 200 ns to settle, which the whole IP can't afford, so we settle
    them here and start the whole IP from this run's last period. biasgen
    starts from `bias`, a clocked snapshot at the same reference phase.
    """
    period = 1 / fref
    at = (PREP_PERIODS - 1) * period
    guess = 0.45 * setting.vdd
    lines = ["Vsupply vdd 0 {vdd}",
             f"Vref ref_source 0 pulse(0 {{vdd}} {period / 4:.6g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})",
             "Rref ref_source ref_in 50",
             "Xrefrx ref_in refp refn vring vdd 0 refrx",
             "Xbias refp 0 0 0 vdd iref itimer vring vdd 0 biasgen",
             "Nitimer itimer itimer vdd vdd pmos_lvt nfin=4 l=84n",
             f"Rring vring 0 {0.585 / RING_AMPS:.4g}",
             "Xpump 0 vdd 0 vdd iref 0 vdd vdd 0 0 vcp vctrl vc_lo vc_hi vdd 0 cpump",
             "Xfilter vcp vctrl 0 lfilter",
             # dummy is left to the operating point, which then balances the pump on biasgen's clocked current
             f".ic v(vctrl)={guess:.4f} v(vcp)={guess:.4f} v(refp)=0 v(refn)=0.58 v(xrefrx.refb)={setting.vdd}",
             ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in bias.items()),
             ".option gmin=1e-10 rshunt=1e9",
             ".save " + " ".join(f"v({node})" for node in nodes)]
    for index, node in enumerate(nodes):
        lines += [f".meas tran snap{index} find v({node}) at={at:.6g}",
                  f".meas tran before{index} find v({node}) at={at - PREP_CHECK * period:.6g}"]
    return (prologue(setting, "biasgen and cpump under the reference") + "\n".join(lines) + "\n"
            + control(f"tran 2p {PREP_PERIODS * period:.6g} 0 2p", "prep.txt v(vctrl)"))


def prep_levels(setting, fref, bias):
    """Clocked steady state of biasgen's and cpump's nets, on the whole IP's hierarchy, and vctrl at the fast tap."""
    nodes = [f"xbias.{node}" for node in local_nodes(setting, "biasgen")]
    nodes += [f"xpump.{node}" for node in local_nodes(setting, "cpump")] + ["vring", "iref", "vcp", "vctrl"]
    _, text = run_deck(setting, "prep", prep_deck(setting, fref, nodes, bias))
    return settled_levels(text, nodes)


def settled_levels(text, nodes):
    """The prep's snapshot from its log; a net that still moves more than PREP_DRIFT fails."""
    levels = {}
    for index, node in enumerate(nodes):
        level = printed(text, f"snap{index}")
        drift = level - printed(text, f"before{index}")
        if abs(drift) > PREP_DRIFT:
            raise BenchError(f"the prep has not settled: {node} moved {drift * 1e3:.3f} mV over its last "
                             f"{PREP_CHECK} reference periods")
        levels[f"xip.{node}"] = level
    levels["vctrl"] = levels.pop("xip.vctrl")
    return levels


SLOW = ("xip.vring", "xip.iref", "xip.xbias.drive", "xip.xbias.mirror_gate", "xip.xbias.dump", "xip.xbias.vref",
        "xip.xbias.start", "xip.xbias.bias_n", "xip.xbias.bias_p", "xip.xbias.mirror", "xip.xbias.tail",
        "xip.xpump.bias_p", "xip.xpump.comp_mid", "xip.xpump.dummy", "xip.xpump.bias_n", "xip.vcp", "vctrl")


# A slower reference leaves the ring fast, so after the step its eighth edge
# waits at the multiplexer as it does in capture. A faster one would meet the
# ring's edge from the late side, the runt case of the capture review.
REFERENCE_STEP = -0.02
STEP_EDGE = 2 + CAPTURE_PERIODS + 1 + LOCK_PERIODS
STEP_PERIODS = 30


def reference_edge(index, fref=FREF_LOOP, step=0.0, step_edge=None):
    """Time of the reference source's rising edge number index (from 0), at the middle of its 20 ps ramp.

    With a step, the period that ends on edge step_edge and every one after it
    are 1 / (fref (1 + step)) long.
    """
    start = (0.25 + index) / fref + 10e-12
    if step_edge is None or index < step_edge:
        return start
    return reference_edge(step_edge - 1, fref) + (index - step_edge + 1) / (fref * (1 + step))


def reference_source(fref, step, step_edge, last_edge):
    """The reference as a pwl with 20 ps edges and a frequency step, behind the same 50 ohm as top()'s pulse.

    Each high phase is half of the period that it starts.
    """
    points = ["0 0"]
    for index in range(last_edge + 2):
        rise = reference_edge(index, fref, step, step_edge) - 10e-12
        length = reference_edge(index + 1, fref, step, step_edge) - reference_edge(index, fref, step, step_edge)
        points += [f"{rise:.10g} 0", f"{rise + 20e-12:.10g} {{vdd}}",
                   f"{rise + length / 2:.10g} {{vdd}}", f"{rise + length / 2 + 20e-12:.10g} 0"]
    rows = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
    return "Vref ref_source 0 pwl(" + "\n+ ".join(rows) + ")"


def loop_deck(setting, code, levels, step=1e-12):
    """The whole IP from preset codes and voltages, through the capture sequence of the logic.

    vctrl is preset at the fast tap and the pump is off, with the pfd held in
    reset. inj_en rises just after a reference falling edge, so the first
    window opens one reference period later and the first injected edge is
    reference edge 2. After 16 injected periods the preset is released and
    the pump enabled, just after a reference edge.

    The run starts with uic from preset node voltages: the ring at a snapshot
    with one wavefront, the logic and receiver at rest with the reference low,
    and biasgen and cpump at their clocked steady state. The devices' internal
    nodes can't be preset, so for the first 100 ps ideal switches hold the slow
    nets while those settle.
    """
    period = 1 / FREF_LOOP
    injection = reference_edge(0) + period / 2 + 100e-12
    pump = reference_edge(2 + CAPTURE_PERIODS) + 100e-12
    last = STEP_EDGE + STEP_PERIODS
    stop = reference_edge(last, FREF_LOOP, REFERENCE_STEP, STEP_EDGE) + 100e-12 + 0.5 * period / (1 + REFERENCE_STEP)
    controls = code_pins(*code) | {"inj_en": [(0, 0), (injection, 1)], "cp_en": [(0, 0), (pump, 1)],
                                   "preset": [(0, 1), (pump, 0)], "fast": 1, "oe": 1, "icp_trim0": 0, "icp_trim1": 1}
    vdd, vring = setting.vdd, round(levels["xip.vring"], 4)
    start = dict(levels)
    start |= {"xip.fbp": 0, "xip.fbn": vring, "xip.xring.stage1p": 0, "xip.xring.stage1n": vring,
              "xip.xring.stage2p": vring, "xip.xring.stage2n": 0, "xip.xring.stage3p": vring, "xip.xring.stage3n": 0}
    start |= {f"xip.{node}": value for node, value in start_up_levels(vdd, vring).items()}
    start |= {"xip.up": 0, "xip.upb": vdd, "xip.dn": 0, "xip.dnb": vdd, "xip.sel": 0, "xip.selb": vdd, "xip.win": 0,
              "xip.refp": 0, "xip.refn": vring, "xip.xrefrx.refb": vdd, "ref_in": 0, "ref_source": 0, "vdd": vdd}
    for pin, level in controls.items():
        value = (level[0][1] if isinstance(level, list) else level) * vdd
        start[pin] = start[f"{pin}_driver"] = value
    clamps = [f"Vrelease release 0 pwl(0 1 {CLAMP:.4g} 1 {CLAMP + 1e-12:.4g} 0)",
              ".model clamp_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12"]
    for index, node in enumerate(node for node in SLOW if node in start):
        clamps += [f"Vclamp{index} clamp{index} 0 {start[node]:.5g}", f"Sclamp{index} {node} clamp{index} release 0 clamp_switch"]
    vectors = lockrun.VECTORS
    return (prologue(setting, f"whole loop on transistors, coarse {code[0]} fine {code[1]}")
            + stepped(top(setting, FREF_LOOP, controls), reference_source(FREF_LOOP, REFERENCE_STEP, STEP_EDGE, last))
            + ".ic " + " ".join(f"v({node})={value:.5g}" for node, value in start.items()) + "\n"
            + "\n".join(clamps) + "\n"
            + f".save {vectors}\n"
            + control(f"tran {step:.3g} {stop:.6g} 0 {step:.3g} uic", f"loop.txt {vectors}")), pump


def stepped(stimulus, source):
    lines = stimulus.splitlines(keepends=True)
    index = next((number for number, line in enumerate(lines) if line.startswith("Vref ")), None)
    if index is None:
        raise BenchError("the top stimulus has no Vref line to replace")
    lines[index] = source + "\n"
    return "".join(lines)


def loop_figures(folder, vdd, pump_on, direction, step_at=None, filter_caps=None):
    """Lock figures of the whole-loop run, from its record of reference periods (periods.txt).

    start_error_ps, settled_error_ps, spur_dbc and power_mw come only from a
    run that locked; otherwise they are left out and their rows fail.
    Returns the figures, the record and the reason for leaving any out.
    """
    injection = pump_on - (CAPTURE_PERIODS + 0.5) / FREF_LOOP
    record = lockrun.reduce(folder / "loop.txt", vdd, pump_on, FREF_LOOP, injection=injection, step_at=step_at,
                            filter_caps=filter_caps)
    lockrun.write_record(folder / "periods.txt", record, f"pawl.bench from loop.txt, pump on at {pump_on:.6g} s")
    record = lockrun.read_record(folder / "periods.txt")
    figures, reason = lockrun.figures(record, direction)
    if reason:
        print(f"lock figures left out: {reason}", file=sys.stderr)
    return figures, record, reason


# The step against the model

def locked_point(record):
    """vctrl and the pfd's reset width over the 8 periods before the step."""
    index = record.step_index()
    if index is None or index < lockrun.BASELINE_PERIODS:
        raise BenchError("the loop record has no step with 8 locked periods before it")
    window = slice(index - lockrun.BASELINE_PERIODS, index)
    overlap = record.overlap[window]
    if np.any(np.isnan(overlap)):
        raise BenchError("the detector's pulse overlap is missing in the periods before the step")
    return float(record.vctrl[window].mean()), float(overlap.mean())


def pump_at(setting, vctrl, reset_width, snapshot):
    """Source and sink currents and the charge curve at vctrl and 625 MHz, from the model's pump decks.

    snapshot is biasgen's clocked state from the model's bias deck at 625 MHz.
    """
    errors = parameters.CURVE_ERRORS
    deck, times = parameters.pump_deck(setting, FREF_LOOP, vctrl, reset_width, snapshot, errors)
    folder, _ = run_deck(setting, "pump", deck)
    _, ripple, main, *_ = parameters.filter_values(setting)
    cwire = parameters.wire_load(setting)
    response = parameters.pump_response(errors, parameters.period_charges(folder, FREF_LOOP, times,
                                                                          (ripple + cwire, main + cwire)))
    source, sink, _ = parameters.small_signal(response)
    return source, sink, parameters.charge_curve(response)


def model_loop(record, band, pump, filter_parts):
    """The model's Loop at the run's locked point.

    pump holds the source and sink currents and the charge curve (errors,
    charges) or None, and filter_parts the R, ripple C and main C.
    """
    vctrl, reset_width = locked_point(record)
    low, high = band["fit"].domain
    if not low <= vctrl <= high:
        raise BenchError(f"the loop locked at {vctrl:.4f} V, outside the band's fit from {low:.4f} to {high:.4f} V")
    source, sink, curve = pump
    resistance, ripple, main = filter_parts
    return model.Loop(fref=FREF_LOOP, ring_gain=float(band["fit"].deriv()(vctrl)), ring_freq=float(band["fit"](vctrl)),
                      icp=(source + sink) / 2, r_filter=resistance, c_ripple=ripple, c_main=main,
                      reset_width=reset_width, source_minus_sink=source - sink, charge_curve=curve)


def step_comparison(record, loop, folder=None):
    """model_error_pct of the loop against the record's step, and the model's response; step.txt goes in folder."""
    difference, _, predicted = step_differences(record, loop, folder)
    return difference, predicted


def step_differences(record, loop, folder=None):
    """model_error_pct and model_gain_error_pct of the loop against the record's step, and the model's response."""
    transistors, _ = lockrun.step_response(record)
    predicted = np.asarray(model.step_errors(loop, len(transistors), REFERENCE_STEP), dtype=float)
    difference = lockrun.response_difference_pct(transistors, predicted)
    summed = lockrun.summed_difference_pct(transistors, predicted)
    if folder is not None:
        np.savetxt(folder / "step.txt", np.column_stack([np.arange(len(transistors)), transistors * 1e12, predicted * 1e12]),
                   fmt=["%d", "%.4f", "%.4f"], header="period transistors_ps model_ps, each from its settled error before the step")
    return difference, summed, predicted


def step_travel(loop):
    """The vctrl change that cancels the step's first error, V."""
    first = (1 / (1 + REFERENCE_STEP) - 1) / FREF_LOOP
    return -first / model.error_gain(loop)


def ring_load_at(setting, code, vctrl, loop):
    """The ring's capacitance on vctrl from the locked level over the step's travel, from the ring load deck."""
    travel = step_travel(loop)
    folder, _ = run_deck(setting, "ring_load", parameters.ring_load_deck(setting, code, vctrl, travel))
    return parameters.ring_load(folder, travel)


def model_comparison(setting, record, code, band, snapshot):
    """The model on the same step, with this bench's own measurements at the locked point.

    The model's pump follows the measured charge curve, which gives a long
    pulse less than its share of charge, and its charge spreads over the
    ring's varactors on vctrl as well as the filter. model_error_linear_pct
    is the same comparison with the small-signal currents alone, to show how
    much of the difference that curve accounts for.
    """
    vctrl, reset_width = locked_point(record)
    try:
        source, sink, curve = pump_at(setting, vctrl, reset_width, snapshot)
        resistance, ripple, main, *_ = parameters.filter_values(setting)
        loop = model_loop(record, band, (source, sink, curve), (resistance, ripple, main))
        load = ring_load_at(setting, code, vctrl, loop)
        loop = replace(loop, c_ring=load)
        difference, summed, _ = step_differences(record, loop, setting.folder / "loop")
        linear, _ = step_comparison(record, replace(loop, charge_curve=None))
        gain = model.period_gain(loop)
    except (parameters.ParameterError, model.ModelError, parameters.bench.BenchError) as problem:
        raise BenchError(str(problem)) from None
    return {"model_error_pct": difference, "model_gain_error_pct": summed, "model_error_linear_pct": linear,
            "model_g": gain, "model_vctrl_v": vctrl,
            "model_ring_gain_ghz_per_v": loop.ring_gain / 1e9, "model_ring_freq_ghz": loop.ring_freq / 1e9,
            "model_source_ua": source * 1e6, "model_sink_ua": sink * 1e6,
            "model_charge_100ps_fc": np.interp(100e-12, *curve) * 1e15, "model_r_kohm": resistance / 1e3,
            "model_c_ripple_ff": ripple * 1e15, "model_c_main_ff": main * 1e15, "model_c_ring_ff": load * 1e15,
            "model_reset_ps": reset_width * 1e12}


# Control range

IREF_NOMINAL = 12.5e-6
WINDOW_RAMP = (0.05, 0.68, 40e-9)


def window_deck(setting):
    """The pump's window comparator under a slow vctrl ramp, pump off.

    An ideal sink stands in for biasgen's reference current, whose
    switched-capacitor source takes longer to settle than this run lasts.
    """
    low, high, length = WINDOW_RAMP
    lines = ["Vsupply vdd 0 {vdd}", f"Iref iref 0 {IREF_NOMINAL}",
             "Xpump 0 vdd 0 vdd iref 0 0 0 0 0 vcp vctrl vc_lo vc_hi vdd 0 cpump", "Xfilter vcp vctrl 0 lfilter",
             f"Vforce vctrl 0 pwl(0 {low} {length:.6g} {high})",
             "Clo vc_lo 0 1f", "Chi vc_hi 0 1f",
             # cpump's skip latch, with win held low, left the ff operating point without a solution
             ".option gmin=1e-10 rshunt=1e9"]
    return (prologue(setting, "window comparator thresholds") + "\n".join(lines) + "\n"
            + ".save v(vctrl) v(vc_lo) v(vc_hi)\n"
            + control(f"tran 20p {length:.6g} 0 20p", "window.txt v(vctrl) v(vc_lo) v(vc_hi)"))


def control_range(setting):
    """[vlo, vhi]: where vc_lo falls and vc_hi rises as vctrl climbs."""
    folder, _ = run_deck(setting, "window", window_deck(setting))
    t, (control, low_flag, high_flag) = measure.read_wrdata(folder / "window.txt", 3, single_scale=True)
    half = setting.vdd / 2
    falls = measure.crossings(t, low_flag, half, "fall")
    rises = measure.crossings(t, high_flag, half, "rise")
    if len(falls) != 1 or len(rises) != 1:
        raise BenchError(f"the window comparator switched {len(falls)} and {len(rises)} times, not once each")
    span = float(np.interp(falls[0], t, control)), float(np.interp(rises[0], t, control))
    if not span[0] < span[1]:
        raise BenchError(f"the window comparator's thresholds are out of order: {span}")
    return span


# Benches

def blocks(setting):
    progress(setting, "window comparator")
    span = control_range(setting)
    print(f"vlo = {span[0]:.4g}\nvhi = {span[1]:.4g}")
    progress(setting, f"ring ramps, {COARSE_CODES * FINE_CODES} bands")
    bands = tuning(setting, span)
    write_bands(setting, bands)
    figures = tuning_figures(bands)
    code = nearest_band(bands, TARGET_LOOP, span)
    progress(setting, f"pushing on band {code}")
    try:
        figures |= pushing(setting, code, span)
    except (BenchError, measure.MeasureError) as problem:
        print(f"pushing_pct left out: {problem}", file=sys.stderr)
    # mismatch seeds at tt, where the spur_mismatch row is judged
    if setting.corner == "tt":
        progress(setting, "injection spur seeds")
        try:
            figures |= spur_mismatch.spur_mismatch(setting, code, sum(span) / 2)
        except (spur_mismatch.MismatchError, spur_mismatch.bench.BenchError, measure.MeasureError) as problem:
            print(f"spur_mismatch_dbc left out: {problem}", file=sys.stderr)
    # Run as python -m, this file is also imported as pawl.bench by parameters, whose BenchError is another class.
    progress(setting, "model: reset, bias and pump decks")
    try:
        figures |= parameters.measure_loop(setting, span, bands, run_decks)
    except (parameters.ParameterError, model.ModelError, parameters.bench.BenchError) as problem:
        raise BenchError(f"loop model: {problem}") from None

    # the logic bench's recorded table of this corner against this run's; no row reads it
    try:
        figures["table_drift_pct"] = parameters.table_drift_pct(setting.folder / "model.json",
                                                                parameters.recorded_table(setting.corner))
    except model.ModelError as problem:
        print(f"table_drift_pct left out: {problem}", file=sys.stderr)

    # reset to lock through pawl_ctrl around this corner's model; without them lock_time and no_band fail
    progress(setting, "reset to lock in Icarus")
    try:
        figures |= logic.lock_figures(setting.folder / "model.json", setting.folder / "logic")
    except (logic.LogicError, model.ModelError) as problem:
        print(f"lock figures left out: {problem}", file=sys.stderr)
    return figures


def search_band(setting, span, vtap):
    """The band that pawl_ctrl's search keeps for 8 x fref.

    Coarse is set bit by bit at mid-range, each trial counted at its own
    overlap-centre fine code and kept unless it counts fast, then fine bit by
    bit at the fast tap. As in the logic, each step ramps only the band it
    tries, six ramps at most.
    """
    middle = sum(span) / 2

    class Ramps(dict):
        def __missing__(self, code):
            folder, _ = run_deck(setting, f"ramp_c{code[0]}_f{code[1]}", ramp_deck(setting, *code, span))
            self[code] = band_fit(*band_curve(folder), span)
            return self[code]

    bands = Ramps()
    coarse = 0
    for bit in (2, 1):
        code = (coarse | bit, model.OVERLAP_FINE[coarse | bit])
        if round(COUNT_PERIODS * bands[code]["fit"](middle) / TARGET_LOOP) <= COUNT_PERIODS:
            coarse |= bit
    code = capture_band(bands, coarse, TARGET_LOOP, vtap)
    return code, bands[code]


def bias_state(setting):
    """biasgen's clocked state at 625 MHz from the model's bias deck, and its pump reference voltage."""
    (_, text), step = parameters.bias_run(setting, FREF_LOOP, run_decks, False)
    print(f"model_bias_step_ps = {step * 1e12:.3g}")
    try:
        snapshot, _ = parameters.bias_levels(setting, text, False)
    except parameters.ParameterError as problem:
        raise BenchError(f"biasgen at 625 MHz: {problem}") from None
    return snapshot, printed(text, "iref_end")


LOCK_STEPS = (2e-12, 1e-12)


def lock_run(setting, code, levels):
    """The lock run at 2 ps, which agreed with a 1 ps run at tt within 0.02 ps settled and 0.03 dB spur.

    Newton can fail at the coarser step on a fast edge ("timestep too small"),
    so that case alone is run again at 1 ps.
    """
    for step in LOCK_STEPS:
        deck, pump_on = loop_deck(setting, code, levels, step=step)
        try:
            folder, _ = run_deck(setting, "loop", deck)
            return folder, pump_on, step
        except BenchError as problem:
            if "timestep too small" not in str(problem).lower() or step == LOCK_STEPS[-1]:
                raise
            # quoting ngspice's abort here would void the whole run under signoff; loop_step_ps tells the step
            print(f"lock run at {step * 1e12:.3g} ps did not converge; running it at {LOCK_STEPS[-1] * 1e12:.3g} ps",
                  file=sys.stderr)


def loop(setting):
    progress(setting, "window comparator")
    span = control_range(setting)
    progress(setting, "bias deck")
    snapshot, iref = bias_state(setting)
    progress(setting, "bias and pump prep")
    levels = prep_levels(setting, FREF_LOOP, snapshot | {"iref": iref})
    vtap = levels["vctrl"]
    progress(setting, "ring ramps of the band search")
    code, band = search_band(setting, span, vtap)
    start_pct = 100 * (band["fit"](vtap) / TARGET_LOOP - 1)
    print(f"loop_coarse = {code[0]}\nloop_fine = {code[1]}\nfast_tap_v = {vtap:.4g}\nstart_fast_pct = {start_pct:.4g}")
    progress(setting, f"lock run, whole IP on transistors, band {code}")
    folder, pump_on, step = lock_run(setting, code, levels)
    print(f"loop_step_ps = {step * 1e12:.3g}")
    try:
        _, ripple, main, *_ = parameters.filter_values(setting)
    except parameters.ParameterError as problem:
        raise BenchError(f"loop filter: {problem}") from None
    cwire = parameters.wire_load(setting)
    step_at = reference_edge(STEP_EDGE, FREF_LOOP, REFERENCE_STEP, STEP_EDGE)
    figures, record, reason = loop_figures(folder, setting.vdd, pump_on, np.sign(band["gain"]), step_at,
                                           (ripple + cwire, main + cwire))
    if reason:
        print("model_error_pct and model_gain_error_pct left out: the run did not lock before the step", file=sys.stderr)
        return figures
    progress(setting, "model: pump and ring load decks, step comparison")
    try:
        return figures | model_comparison(setting, record, code, band, snapshot)
    except (BenchError, measure.MeasureError) as problem:
        print(f"model_error_pct and model_gain_error_pct left out: {problem}", file=sys.stderr)
        return figures


BENCHES = {"blocks": blocks, "loop": loop}


def main():
    parser = argparse.ArgumentParser(description="run a pawl-tune bench at one corner and print its figures")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    args = parser.parse_args()
    return command(args.bench, BENCHES[args.bench], args.corner)


def command(name, bench, corner):
    """Run one bench at its corner, under signoff or standalone, and print its figures and CPU time."""
    setting = from_signoff() if "SIGNOFF_DIR" in os.environ else standalone(name, corner)
    started = time.time()
    try:
        figures = bench(setting)
    except (BenchError, measure.MeasureError) as problem:
        print(f"bench {name} stopped at {setting.corner}: {problem}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.3g}")
    print(f"wall_minutes = {(time.time() - started) / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
