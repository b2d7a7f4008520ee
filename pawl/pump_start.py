"""Command bench pump_start: the whole IP locking with the pump enabled while its balance loop still settles."""

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from pawl import bench, inject, lockrun, measure, model, parameters, power_up
from pawl.bench import BenchError

FREF = bench.FREF_LOOP
TARGET = bench.TARGET_LOOP
EDGE = 20e-12

# Defaults of rtl/pawl_sequencer.sv, the stages of rtl/pawl_reset_sync.sv and the reset value of
# lock_count in rtl/pawl_regs.sv. tests/test_pump_start.py reads them back from the RTL.
BIAS_PERIODS = 16
GATE_PERIODS = 2
SETTLE_PERIODS = 1
CAPTURE_PERIODS = 16
RESET_STAGES = 2
LOCK_COUNT = 7
# Lock is declared after (lock_count + 1) x 8 good periods in a row, each judged 3 reference edges
# after the edge that ends it (rtl/README.rst).
JUDGE_EDGES = 3

# rst_n is released with the supply, so edge 0 is the synchroniser's first. That is the shortest
# path from power-up, with biasgen and the pump's balance starting from the reference at rest.
RESET_RELEASE = 0.0

# The logic's flops run on ref_clk, so its pins change just after the rising reference edge that
# clocks them, 100 ps as in the lock run. A cp_en that rose at the start of the edge's ramp raced
# the detector's reset: at ff the detector caught that edge and gave a 1.46 ns up pulse.
LOGIC_DELAY = 100e-12

# 40 periods from cp_en to pull in, a few more than the 28 that the loop bench gives its start
# from the fast tap, then the 32 that the settled error is read over.
RUN_PERIODS = 72
PAST_END = 0.5 / FREF

# 2 ps as the lock run, with its 1 ps fallback. At ff the manual case stopped Newton at 2 ps
# (13.86 ns, on ref_in) and ran past that point at 1.8 ps.
STEPS = {"ff": (1.8e-12, 1e-12)}
DEFAULT_STEPS = bench.LOCK_STEPS

WAVEFORM = "loop.txt"
CASES = ("manual", "recapture")


# Sequencer timing, as reference edge numbers

def pin_time(index):
    """When the logic's pins change after the reference's rising edge number index."""
    return bench.reference_edge(index, FREF) + LOGIC_DELAY


def first_edge_after(time):
    """The first reference edge whose middle lies after time."""
    index = max(0, math.ceil((time - EDGE / 2) * FREF - 0.25))
    while bench.reference_edge(index, FREF) <= time:
        index += 1
    return index


@dataclass
class Schedule:
    """Edges on which the logic's pins change: band and fast, inj_en, cp_en with preset low, oe."""

    gate: int
    injection: int
    pump: int
    lock: int

    def times(self):
        return {name: pin_time(getattr(self, name)) for name in ("gate", "injection", "pump", "lock")}


def lock_edge(pump):
    return pump + (LOCK_COUNT + 1) * 8 + JUDGE_EDGES


def manual_schedule(release=RESET_RELEASE):
    """A manual band from reset, each state on its shortest path.

    The first edge whose middle lies after the release is the synchroniser's first.
    """
    released = first_edge_after(release) + RESET_STAGES - 1
    # BIAS leaves GATE's timer at its end, so GATE takes one edge here
    gate = released + BIAS_PERIODS + 1
    injection = gate + max(1, SETTLE_PERIODS)
    pump = injection + CAPTURE_PERIODS
    return Schedule(gate, injection, pump, lock_edge(pump))


def recapture_schedule():
    """The return of the reference after the watchdog's park, LOST leaving to GATE on its first edge (edge 0)."""
    gate = GATE_PERIODS
    injection = gate + max(1, SETTLE_PERIODS)
    pump = injection + CAPTURE_PERIODS
    return Schedule(gate, injection, pump, lock_edge(pump))


# RTL defaults

def sequencer_defaults(text):
    """{name: value} of the int parameters of a module header."""
    found = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text))
    if not found:
        raise BenchError("no int parameters in the sequencer's source")
    return {name: int(value) for name, value in found.items()}


def reset_stages(text):
    """Flops between the released reset and rst_sync_n, read from the chain of assignments out of reset."""
    body = re.search(r"end\s+else\s+begin(.*?)\bend\b", text, re.S)
    if not body:
        raise BenchError("no release branch in the reset synchroniser")
    sources = dict(re.findall(r"(\w+)\s*<=\s*([\w']+)\s*;", body.group(1)))
    stages, node = 0, "rst_sync_n"
    while node in sources:
        stages += 1
        node = sources[node]
        if stages > len(sources):
            raise BenchError("the reset synchroniser's assignments form a loop")
    if stages == 0 or node != "1'b1":
        raise BenchError("the reset synchroniser's chain does not start from a constant 1")
    return stages


def reset_lock_count(text):
    found = re.findall(r"lock_count\s*<=\s*4'd(\d+)\s*;", text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} reset values of lock_count in the register block, not one")
    return int(found[0])


# Band and window

def band(corner):
    """The band that the search keeps for 8 x 625 MHz on the corner's recorded band table."""
    path = parameters.recorded_table(corner)
    try:
        table = model.read_parameters(path)
    except (OSError, model.ModelError) as problem:
        raise BenchError(f"band table {path}: {problem}") from None
    code = model.search(model.band_table(table), TARGET)
    if code is None:
        raise BenchError(f"the search on {path.name} keeps no band for {TARGET / 1e9:g} GHz")
    return code, table


def locked_level(table, code):
    """vctrl at which the band runs at 8 x fref on the table, inside its middle 80%."""
    curve = model.band_curve(table, code)
    low, high = table.inner
    grid = np.linspace(low, high, 1001)
    offset = curve(grid) - TARGET
    crossings = np.flatnonzero(np.sign(offset[1:]) != np.sign(offset[:-1]))
    if crossings.size != 1:
        raise BenchError(f"band {code} crosses {TARGET / 1e9:g} GHz {crossings.size} times inside the middle 80%")
    index = crossings[0]
    below, above = grid[index], grid[index + 1]
    return float(below - offset[index] * (above - below) / (offset[index + 1] - offset[index]))


# Deck

def controls(initial, events):
    """Pin levels from their initial values and (edge, {pin: level}) events, as top() takes them."""
    pins = {pin: [(0, level)] for pin, level in initial.items()}
    for edge, levels in sorted(events, key=lambda event: event[0]):
        for pin, level in levels.items():
            if pin not in pins:
                raise BenchError(f"no pin {pin}")
            if pins[pin][-1][1] != level:
                pins[pin].append((pin_time(edge), level))
    return {pin: steps if len(steps) > 1 else steps[0][1] for pin, steps in pins.items()}


def manual_controls(code, schedule):
    return controls(power_up.RESET_PINS, [
        (schedule.gate, bench.code_pins(*code) | {"fast": 1}),
        (schedule.injection, {"inj_en": 1}),
        (schedule.pump, {"cp_en": 1, "preset": 0}),
        (schedule.lock, {"oe": 1})])


def park_pins(code):
    """The logic's pins while the watchdog holds the loop: injection, pump, preset and oe low, fast left high."""
    return power_up.RESET_PINS | bench.code_pins(*code) | {"preset": 0, "fast": 1}


def recapture_controls(code, schedule):
    return controls(park_pins(code), [
        (schedule.gate, {"preset": 1, "fast": 1}),
        (schedule.injection, {"inj_en": 1}),
        (schedule.pump, {"cp_en": 1, "preset": 0}),
        (schedule.lock, {"oe": 1})])


def first_compared(schedule):
    """A time between cp_en's edge and the next one, from which the record's periods start.

    cp_en rises just after its own reference edge, so the detector leaves reset after that edge
    and gives no pulse pair for it. The periods are judged from the next edge on.
    """
    return pin_time(schedule.pump) + 0.5 / FREF


def stop_time(schedule):
    return bench.reference_edge(schedule.pump + 1 + RUN_PERIODS, FREF) + PAST_END


def rest_levels(setting):
    """The receiver, detector, counter and select logic at rest with the reference low, as in the lock run.

    At ff the operating point of the whole IP found no solution without them, even with a
    1 Gohm shunt on every node. They hold only through the operating point.
    """
    vdd, high = setting.vdd, round(0.8 * setting.vdd, 3)
    levels = {"refp": 0, "refn": high, "xrefrx.refb": vdd, "up": 0, "upb": vdd, "dn": 0, "dnb": vdd, "sel": 0,
              "selb": vdd, "win": 0, "xdiv.q0": 0, "xdiv.q1": vdd, "xdiv.q2": 0, "xdiv.q3": vdd, "xsel.latch": 0,
              "xsel.latchb": vdd, "xsel.enable": 0, "xsel.enhalf": vdd, "xsel.armed": 0, "xsel.started": 0,
              "xsel.first": 0, "xsel.timer": 0}
    return " ".join(f"v(xip.{node})={value}" for node, value in levels.items())


def deck(setting, name, code, pins, schedule, step, vctrl=None):
    """The IP from a dc operating point with the reference low, then running from edge 0.

    The ring starts from one wavefront by .ic, as in the lock run, since the operating point
    leaves it at mid-swing. Every .ic holds only through the operating point, vctrl's too.
    """
    starts = [bench.ring_start(setting, "xip."), rest_levels(setting)]
    if vctrl is not None:
        starts.append(f"v(vctrl)={vctrl:.4f}")
    vectors = lockrun.VECTORS
    return (bench.prologue(setting, f"pump start, {name}, coarse {code[0]} fine {code[1]}")
            + bench.top(setting, FREF, pins)
            + ".ic " + " ".join(starts) + "\n"
            + ".option method=trap\n"
            + f".save {vectors}\n"
            # rusage puts ngspice's CPU time in the log
            + bench.control(f"tran {step:.3g} {stop_time(schedule):.6g} 0 {step:.3g}", f"{WAVEFORM} {vectors}")
            .replace(".endc\n", "rusage\n.endc\n", 1))


# Measurement

def settled_error(errors):
    """Worst |detector error| over the last SETTLED_PERIODS periods, s; a missing error there fails."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < lockrun.SETTLED_PERIODS:
        raise measure.MeasureError(f"{errors.size} compared periods, fewer than the {lockrun.SETTLED_PERIODS} "
                                   "that the settled error is read over")
    tail = errors[-lockrun.SETTLED_PERIODS:]
    if np.any(np.isnan(tail)):
        raise measure.MeasureError(f"{np.count_nonzero(np.isnan(tail))} of the last {lockrun.SETTLED_PERIODS} "
                                   "periods without a detector pulse pair")
    return float(np.abs(tail).max())


def settling_period(errors, window=lockrun.LOCK_WINDOW):
    """The first period (0 is the one that starts on the edge after cp_en's) from which every error stays inside the window, or None."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise measure.MeasureError("no compared periods")
    inside = np.abs(errors) < window
    inside[np.isnan(errors)] = False
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - 1:
        return None
    return int(outside[-1] + 1)


def vctrl_range(t, vctrl, start):
    """Lowest and highest vctrl from start to the end of the waveform."""
    t, vctrl = measure._waveform(t, vctrl)
    if t[-1] <= start:
        raise measure.MeasureError(f"the waveform ends at {t[-1] * 1e9:.4g} ns, before the pump turns on")
    after = vctrl[t >= start]
    return float(after.min()), float(after.max())


@dataclass
class Result:
    settled_error: float
    settling_period: object
    vctrl_low: float
    vctrl_high: float
    left_window: bool
    reason: object
    cpu: object


def case_result(record, vctrl_low_high, span, cpu=None):
    """One case's figures; settled_error is None where a period of the last 32 has no error."""
    low, high = vctrl_low_high
    reason = lockrun.unlocked_reason(record)
    try:
        settled = settled_error(record.errors)
    except measure.MeasureError as problem:
        settled, reason = None, reason or str(problem)
    return Result(settled_error=settled, settling_period=settling_period(record.errors), vctrl_low=low,
                  vctrl_high=high, left_window=low < span[0] or high > span[1], reason=reason, cpu=cpu)


def row_figure(results):
    """The worst settled error over the cases, or None when any case did not lock."""
    if not results:
        raise BenchError("no cases to judge")
    if any(result.reason for result in results.values()):
        return None
    return max(result.settled_error for result in results.values())


def read_case(folder, vdd, schedule, span, cpu=None):
    path = folder / WAVEFORM
    compared, injection = first_compared(schedule), pin_time(schedule.injection)
    record = lockrun.reduce(path, vdd, compared, FREF, injection=injection)
    lockrun.write_record(folder / "periods.txt", record,
                         f"pawl.pump_start from {WAVEFORM}, periods from {compared:.6g} s")
    record = lockrun.read_record(folder / "periods.txt")
    if len(record.references) != RUN_PERIODS:
        raise measure.MeasureError(f"{path}: {len(record.references)} compared periods, not {RUN_PERIODS}")
    t, (_, _, _, _, vctrl, *_) = measure.read_wrdata(path, 8, single_scale=True)
    return case_result(record, vctrl_range(t, vctrl, pin_time(schedule.pump)), span, cpu)


# Runs

def run(setting, names=CASES):
    code, table = band(setting.corner)
    print(f"band_coarse = {code[0]}\nband_fine = {code[1]}")
    bench.progress(setting, "window comparator")
    span = bench.control_range(setting)
    print(f"vlo = {span[0]:.4g}\nvhi = {span[1]:.4g}")

    schedules = {"manual": manual_schedule(), "recapture": recapture_schedule()}
    hold = locked_level(table, code)
    pins = {"manual": manual_controls(code, schedules["manual"]),
            "recapture": recapture_controls(code, schedules["recapture"])}
    levels = {"manual": None, "recapture": hold}
    for name in names:
        times = ", ".join(f"{key} {value * 1e9:.1f} ns" for key, value in schedules[name].times().items())
        print(f"{name}: band {code}, pins change at {times}"
              + (f", vctrl from {hold:.4f} V" if levels[name] is not None else ""), file=sys.stderr)

    bench.progress(setting, f"whole IP, {', '.join(names)}, band {code}")
    makers = {name: (None, lambda step, name=name: deck(setting, name, code, pins[name], schedules[name], step,
                                                        levels[name]))
              for name in names}
    done = inject.run_steps(setting, makers, STEPS.get(setting.corner, DEFAULT_STEPS))

    results, figures = {}, {}
    for name in names:
        folder, text = done[name]
        try:
            result = read_case(folder, setting.vdd, schedules[name], span, power_up.cpu_from_log(text))
        except measure.MeasureError as problem:
            raise BenchError(f"{name}: {problem}") from None
        results[name] = result
        worst = "none" if result.settled_error is None else f"{result.settled_error * 1e12:.4g} ps"
        print(f"{name}: worst error over the last {lockrun.SETTLED_PERIODS} periods {worst}, "
              + (f"inside {lockrun.LOCK_WINDOW * 1e12:g} ps from period {result.settling_period} after cp_en"
                 if result.settling_period is not None else "still outside the lock window at the end")
              + f", vctrl {result.vctrl_low:.4f} to {result.vctrl_high:.4f} V after cp_en"
              + (" (left the window)" if result.left_window else "")
              + (f"; not locked: {result.reason}" if result.reason else "")
              + "; ngspice CPU " + (f"{result.cpu:.1f} s" if result.cpu is not None else "not printed"),
              file=sys.stderr)
        figures |= {f"{name}_vctrl_min_v": result.vctrl_low, f"{name}_vctrl_max_v": result.vctrl_high,
                    f"{name}_left_window": int(result.left_window)}
        if result.settled_error is not None:
            figures[f"{name}_settled_error_ps"] = result.settled_error * 1e12
        if result.settling_period is not None:
            figures[f"{name}_settling_period"] = result.settling_period
    worst = row_figure(results)
    if worst is None:
        print("settled_error_ps left out: a case did not lock", file=sys.stderr)
    else:
        figures["settled_error_ps"] = worst * 1e12
    return figures


def main():
    parser = argparse.ArgumentParser(description="start the pump on the sequencer's shortest timing and judge the lock")
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    parser.add_argument("--case", choices=CASES, action="append", help="cases to run (default: both); repeat for more")
    args = parser.parse_args()
    names = tuple(args.case or CASES)
    name = "pump_start" if len(names) == len(CASES) else "pump_start_" + "_".join(names)
    return bench.command(name, lambda setting: run(setting, names), args.corner)


if __name__ == "__main__":
    sys.exit(main())
