"""Command bench power_up: the whole analog top powered up from 0 V, and whether its ring starts."""

import argparse
import re
import sys

import numpy as np

from pawl import bench, inject, measure
from pawl.bench import BenchError

# vdd rises linearly from 0 V over each ramp, with no initial condition on any node.
# Sign-off runs the 100 ns ramp. The 1 us ramp takes hours of CPU a corner, so it
# runs by hand (make power-up-slow).
RAMPS = {"ramp100n": 100e-9, "ramp1u": 1e-6}
SIGNOFF_RAMPS = ("ramp100n",)

# Rising edges of fbp are counted over WINDOW, from WINDOW_DELAY after the end of the ramp.
# A ring running at the reset band makes 20 or more there.
WINDOW_DELAY = 30e-9
WINDOW = 6e-9
# the run goes a little past the window, so that the window's end lies inside the waveform
PAST_WINDOW = 0.2e-9

FREF = 625e6

# pawl_ctrl's reset levels, each pin tied through 1 kohm to the ramped vdd (1) or to ground (0):
# coarse 2, fine 0, preset high, fast, inj_en, cp_en and oe low, icp_trim 2
RESET_PINS = {"c0": 0, "c1": 1, "f0": 0, "f1": 0, "f2": 0, "preset": 1, "fast": 0, "inj_en": 0, "cp_en": 0,
              "oe": 0, "icp_trim0": 0, "icp_trim1": 1}

# Edges are counted with hysteresis on fixed shares of the corner's vdd: a rising edge is a
# rise through EDGE_HIGH after a fall through EDGE_LOW. fbp swings from 0 V to vring (0.5 to
# 0.65 V), so both levels lie well inside a running ring's swing. The middle of fbp's own swing
# in the window would not do: a latched fbp near 0 V still ripples as the reference couples in
# (0.5 mV at 35 mV in the latched ss run), and the middle of that ripple counts its wiggles as
# edges (one in that run's window). The hysteresis keeps a ring that sits near either level,
# with ripple, from counting.
EDGE_LOW = 0.25
EDGE_HIGH = 0.5

# Largest time step. pawl.inject's run_steps runs a deck that stops Newton ("timestep too small")
# again at 0.7 of its step, and then at FALLBACK_STEP. The ring starts during the ramp at every
# corner, and the steps then stay near the largest step. With the ring running, the 100 ns ramp
# stopped Newton at 5 and 3.4 ps at tt and ran through at 2 ps, and at ss it stopped at 5 ps and
# ran through at 3.5 ps.
LONGEST_STEP = {"ss": 3.5e-12}
DEFAULT_STEP = 2e-12
FALLBACK_STEP = 1e-12


def steps(corner):
    first = LONGEST_STEP.get(corner, DEFAULT_STEP)
    return first, round(0.7 * first, 15), FALLBACK_STEP


VECTORS = ["v(xip.fbp)"]
# levels at the end of each run, printed on stderr so that a latched ring can be read from the log
END_NODES = {"vring": "xip.vring", "stage1p": "xip.xring.stage1p", "stage1n": "xip.xring.stage1n",
             "fbp": "xip.fbp", "fbn": "xip.fbn"}
WAVEFORM = "power_up.txt"


def window(ramp):
    """Start and end of the counting window after a ramp of `ramp` seconds."""
    start = ramp + WINDOW_DELAY
    return start, start + WINDOW


def stop_time(ramp):
    return window(ramp)[1] + PAST_WINDOW


# Deck

def stimulus(ramp):
    """The IP on a supply ramped from 0 V, with its reference running from t = 0 and the logic's pins at reset.

    The reference swings the corner's full vdd from its own source through
    50 ohm with 20 ps edges; the logic's pins follow the ramped supply
    through 1 kohm. vctrl is the IP's own node.
    """
    period = 1 / FREF
    lines = [
        f"Vsupply vdd 0 pwl(0 0 {ramp:.6g} {{vdd}})",
        f"Vref ref_source 0 pulse(0 {{vdd}} 0 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})",
        "Rref ref_source ref_in 50",
        "Xip ref_in clk_out c0 c1 f0 f1 f2 inj_en cp_en preset fast oe icp_trim0 icp_trim1 q in_window timeout vc_lo vc_hi vctrl vdd 0 pawl_tune",
        "Cload clk_out 0 10f",
    ]
    lines += [f"R{pin} {pin} {'vdd' if level else '0'} 1k" for pin, level in RESET_PINS.items()]
    return "\n".join(lines) + "\n"


def deck(setting, name, ramp, step):
    stop = stop_time(ramp)
    # the end levels a little before the stop, which the run always reaches
    at = stop - 10e-12
    measures = [f".meas tran end_{label} find v({node}) at={at:.9g}" for label, node in END_NODES.items()]
    saved = sorted(set(VECTORS) | {f"v({node})" for node in END_NODES.values()})
    return (bench.prologue(setting, f"power-up from 0 V, vdd ramp {ramp * 1e9:g} ns ({name})")
            + stimulus(ramp)
            + "\n".join(measures) + "\n"
            + ".option method=trap\n"
            + f".save {' '.join(saved)}\n"
            + bench.control(f"tran {step:.6g} {stop:.9g} 0 {step:.6g}", f"{WAVEFORM} {' '.join(VECTORS)}"))


# Measurement

def rising_edges(t, v, low, high):
    """Times at which v rises through high after it last fell through low (or started below it).

    A signal that never leaves one side of the band between low and high
    makes no edge, however it ripples.
    """
    if not low < high:
        raise measure.MeasureError(f"the edge levels are out of order: {low} and {high}")
    t, v = measure._waveform(t, v)
    rises = measure.crossings(t, v, high, "rise")
    falls = measure.crossings(t, v, low, "fall")
    events = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    armed = v[0] < low
    edges = []
    for when, rising in events:
        if rising and armed:
            edges.append(when)
            armed = False
        elif not rising:
            armed = True
    return np.array(edges)


def count_edges(t, v, start, stop, vdd):
    """Rising edges of v within [start, stop), on the levels EDGE_LOW and EDGE_HIGH of vdd.

    The waveform must cover the window: a run that ended early is an error, not a count.
    """
    t, v = measure._waveform(t, v)
    if t[0] > start or t[-1] < stop:
        raise measure.MeasureError(f"the waveform from {t[0] * 1e9:.4g} to {t[-1] * 1e9:.4g} ns does not cover the "
                                   f"window from {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    edges = rising_edges(t, v, EDGE_LOW * vdd, EDGE_HIGH * vdd)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def read_count(path, ramp, vdd):
    """fbp's rising edges in the window after a ramp, from a run's wrdata file."""
    t, (fbp,) = measure.read_wrdata(path, len(VECTORS), single_scale=True)
    return count_edges(t, fbp, *window(ramp), vdd)


def end_levels(text):
    """The end levels that a run's measures printed, {label: volts}; a missing or failed one is an error."""
    levels = {}
    for label in END_NODES:
        if re.search(rf"(?im)^\s*\.?meas\w*\s+tran\s+end_{label}\b.*failed", text):
            raise BenchError(f"the measure end_{label} failed")
        levels[label] = bench.printed(text, f"end_{label}")
    return levels


# Runs

def cpu_from_log(text):
    """ngspice's CPU seconds for the analysis (its "Total analysis time", user time), or None where it did not print them."""
    found = re.findall(r"(?im)^\s*Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    return float(found[-1]) if found else None


def run(setting, names=SIGNOFF_RAMPS):
    ramps = {name: RAMPS[name] for name in names}
    bench.progress(setting, f"power-up runs, {', '.join(ramps)}")
    makers = {name: (None, lambda step, name=name, ramp=ramp: deck(setting, name, ramp, step)) for name, ramp in ramps.items()}
    done = inject.run_steps(setting, makers, steps(setting.corner))
    figures = {}
    for name, ramp in ramps.items():
        folder, text = done[name]
        try:
            count = read_count(folder / WAVEFORM, ramp, setting.vdd)
        except measure.MeasureError as problem:
            raise BenchError(f"{name}: {problem}") from None
        levels = end_levels(text)
        cpu = cpu_from_log(text)
        start, stop = window(ramp)
        print(f"{name}: {count} rising edges of fbp from {start * 1e9:g} to {stop * 1e9:g} ns; at the end "
              + ", ".join(f"{label} {value:.4f} V" for label, value in levels.items())
              + "; ngspice CPU "
              + (f"{cpu:.1f} s" if cpu is not None else "not printed"), file=sys.stderr)
        figures[f"ring_edges_{name}"] = count
    figures["ring_edges_min"] = min(figures[f"ring_edges_{name}"] for name in ramps)
    return figures


def main():
    parser = argparse.ArgumentParser(description="power the IP up from 0 V at one corner and count the ring's edges")
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    parser.add_argument("--ramp", choices=sorted(RAMPS), action="append",
                        help="ramps to run (default: the sign-off ramps); repeat for more")
    args = parser.parse_args()
    names = tuple(args.ramp or SIGNOFF_RAMPS)
    return bench.command("power_up", lambda setting: run(setting, names), args.corner)


if __name__ == "__main__":
    sys.exit(main())
