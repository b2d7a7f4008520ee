"""Lock figures of the whole-loop run, from a small record of its reference periods."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid

from pawl import measure
from pawl.measure import MeasureError

RING_EDGES = 8
LOCK_WINDOW = 5e-12
SETTLED_PERIODS = 32
SPUR_PERIODS = 16
CORRECTION_PERIODS = 10
CORRECTION_LEAST = 0.5e-12
LEAST_PERIODS = SETTLED_PERIODS + 10
BASELINE_PERIODS = 8
VECTORS = "v(xip.refp) v(xip.fbp) v(xip.up) v(xip.dn) v(vctrl) v(clk_out) i(Vsupply) v(xip.vcp)"


@dataclass
class Record:
    """What the loop figures need from one run, one row a reference period.

    references holds the reference edge that starts each compared period and
    end the edge that closes the last one. errors is the detector error at
    that edge, fb late positive, and nan where the detector gave no pair of
    pulses around it. vctrl is read just before the edge, so it does not yet
    hold that edge's correction. capture holds the injected periods before
    the pump turns on, which are only counted.

    charge is the pump's net charge into the filter from each period's
    detector pulses, and overlap the shorter of its up and dn pulses, which is
    the pfd's reset width. Both are nan in records written before they were
    kept. step is the first reference edge after the frequency step, or nan
    in a run without one.
    """

    references: np.ndarray
    errors: np.ndarray
    ring_edges: np.ndarray
    vctrl: np.ndarray
    energy: np.ndarray
    end: float
    clock: np.ndarray
    capture: np.ndarray
    capture_edges: np.ndarray
    charge: np.ndarray = None
    overlap: np.ndarray = None
    step: float = math.nan

    def __post_init__(self):
        unknown = np.full(len(self.references), math.nan)
        self.charge = unknown.copy() if self.charge is None else np.asarray(self.charge, dtype=float)
        self.overlap = unknown.copy() if self.overlap is None else np.asarray(self.overlap, dtype=float)

    def step_index(self):
        """Index of the first period after the step, or None in a run without one."""
        if math.isnan(self.step):
            return None
        found = np.flatnonzero(self.references == self.step)
        if found.size != 1:
            raise MeasureError(f"the step edge {self.step * 1e12:.3f} ps is not one of the record's reference edges")
        return int(found[0])


# Reduction of the waveform

def detector_errors(references, up_edges, dn_edges, period):
    """dn rise minus up rise nearest each reference edge; nan unless both lie within half a period of it."""
    errors = np.full(len(references), math.nan)
    if len(up_edges) == 0 or len(dn_edges) == 0:
        return errors
    for index, edge in enumerate(references):
        up = up_edges[np.argmin(np.abs(up_edges - edge))]
        dn = dn_edges[np.argmin(np.abs(dn_edges - edge))]
        if abs(up - edge) < period / 2 and abs(dn - edge) < period / 2:
            errors[index] = dn - up
    return errors


def pulse_widths(references, rises, falls, period):
    """Width of the pulse that rises nearest each reference edge; nan where none rises within half a period."""
    widths = np.full(len(references), math.nan)
    if len(rises) == 0:
        return widths
    for index, edge in enumerate(references):
        rise = rises[np.argmin(np.abs(rises - edge))]
        after = falls[falls > rise]
        if abs(rise - edge) < period / 2 and after.size and after[0] - rise < period / 2:
            widths[index] = after[0] - rise
    return widths


def reduce(path, vdd, pump_on, fref, injection=None, step_at=None, filter_caps=None):
    """The record of one loop run's wrdata file, vectors as in VECTORS.

    step_at is the nominal time of the first reference edge after the
    frequency step. filter_caps, (ripple, main) in F at the run's corner,
    weighs vcp and vctrl into the pump's net charge.
    """
    t, (refp, fbp, up, dn, control, clock, current, ripple) = measure.read_wrdata(path, 8, single_scale=True)
    period = 1 / fref
    references = measure.crossings(t, refp, (refp.max() + refp.min()) / 2, "rise")
    compared = references[references > pump_on]
    if len(compared) < 2:
        raise MeasureError(f"{path}: {len(compared)} reference edges after the pump turns on, too few for a period")
    starts, end = compared[:-1], compared[-1]

    half = vdd / 2
    up_rises, up_falls = measure.crossings(t, up, half, "rise"), measure.crossings(t, up, half, "fall")
    dn_rises, dn_falls = measure.crossings(t, dn, half, "rise"), measure.crossings(t, dn, half, "fall")
    errors = detector_errors(starts, up_rises, dn_rises, period)
    overlap = np.fmin(pulse_widths(starts, up_rises, up_falls, period), pulse_widths(starts, dn_rises, dn_falls, period))
    overlap[np.isnan(errors)] = math.nan

    # Each count window starts half a ring period after its reference edge. The
    # eighth edge of a period reaches fbp on the reference edge in lock and up to
    # the ring's fast error ahead of it while the loop pulls in, and the first
    # edge of the next period one ring period after it, so the boundary between
    # them must sit after the reference edge.
    ring = measure.crossings(t, fbp, (fbp.max() + fbp.min()) / 2, "rise")
    late = period / (2 * RING_EDGES)
    capture = references[:0]
    if injection is not None:
        capture = references[(references > injection) & (references <= pump_on)]
    counted = np.concatenate((capture, compared)) + late
    counts = measure.edges_per_period(counted, ring)

    energy_so_far = cumulative_trapezoid(vdd * -current, t, initial=0)
    energy = np.diff(np.interp(compared, t, energy_so_far))

    # vcp and vctrl are read just before each reference edge, where the pump
    # is idle and vcp has settled onto vctrl, so the change of the filter's
    # charge from one to the next is the net charge of one period's pulses.
    quiet = compared - 0.05 * period
    charge = np.full(len(starts), math.nan)
    if filter_caps is not None:
        held = filter_caps[0] * np.interp(quiet, t, ripple) + filter_caps[1] * np.interp(quiet, t, control)
        charge = np.diff(held)

    step = math.nan
    if step_at is not None:
        nearest = int(np.argmin(np.abs(starts - step_at)))
        if abs(starts[nearest] - step_at) > period / 4:
            raise MeasureError(f"{path}: no compared reference edge near the step at {step_at * 1e12:.1f} ps")
        step = float(starts[nearest])

    clock_edges = measure.crossings(t, clock, half, "rise")
    return Record(references=starts, errors=errors, ring_edges=counts[len(capture):],
                  vctrl=np.interp(quiet[:-1], t, control), energy=energy, end=float(end),
                  clock=clock_edges[(clock_edges >= starts[0]) & (clock_edges <= end)],
                  capture=capture, capture_edges=counts[:len(capture)], charge=charge, overlap=overlap, step=step)


# Record file, in ps, V, fJ and fC

def shown(value, scale, digits):
    return "-" if math.isnan(value) else f"{value * scale:.{digits}f}"


def write_record(path, record, source, note=None):
    lines = [f"# generated by {source}"] + ([f"# {note}"] if note else []) + [
        "# capture reference_ps ring_edges",
        "# period reference_ps error_ps ring_edges vctrl_v energy_fj charge_fc overlap_ps",
        "# step reference_ps",
        "# clock rise_ps",
        "# end reference_ps"]
    lines += [f"capture {edge * 1e12:.3f} {count:d}" for edge, count in zip(record.capture, record.capture_edges)]
    for edge, error, count, control, energy, charge, overlap in zip(
            record.references, record.errors, record.ring_edges, record.vctrl, record.energy, record.charge,
            record.overlap):
        lines.append(f"period {edge * 1e12:.3f} {shown(error, 1e12, 4)} {count:d} {control:.5f} "
                     f"{energy * 1e15:.4f} {shown(charge, 1e15, 5)} {shown(overlap, 1e12, 3)}")
    if not math.isnan(record.step):
        lines.append(f"step {record.step * 1e12:.3f}")
    lines += [f"clock {edge * 1e12:.3f}" for edge in record.clock]
    lines.append(f"end {record.end * 1e12:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


# Records written before the charge and overlap columns have five period fields.
FIELDS = {"capture": (2,), "period": (5, 7), "step": (1,), "clock": (1,), "end": (1,)}


def number(text, where, integer=False):
    try:
        value = int(text) if integer else float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def optional(text, where):
    return math.nan if text == "-" else number(text, where)


def read_record(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from error

    rows = {tag: [] for tag in FIELDS}
    for line_number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}, line {line_number}"
        tag, fields = words[0], words[1:]
        if tag not in FIELDS:
            raise MeasureError(f"{where}: unknown row {tag!r}")
        if len(fields) not in FIELDS[tag]:
            raise MeasureError(f"{where}: {len(fields)} fields in a {tag} row, not "
                               + " or ".join(str(count) for count in FIELDS[tag]))
        if tag == "period":
            if rows["period"] and len(fields) != len(rows["period"][0]):
                raise MeasureError(f"{where}: {len(fields)} fields, unlike the period rows above it")
            rows[tag].append((number(fields[0], where) * 1e-12, optional(fields[1], where) * 1e-12,
                              number(fields[2], where, integer=True), number(fields[3], where),
                              number(fields[4], where) * 1e-15,
                              *[optional(text, where) * scale for text, scale in zip(fields[5:], (1e-15, 1e-12))]))
        elif tag == "capture":
            rows[tag].append((number(fields[0], where) * 1e-12, number(fields[1], where, integer=True)))
        else:
            rows[tag].append(number(fields[0], where) * 1e-12)

    if len(rows["end"]) != 1:
        raise MeasureError(f"{path}: {len(rows['end'])} end rows, not one")
    if len(rows["step"]) > 1:
        raise MeasureError(f"{path}: {len(rows['step'])} step rows, not one at most")
    if not rows["period"]:
        raise MeasureError(f"{path}: no period rows")
    periods = np.array(rows["period"])
    capture = np.array(rows["capture"]).reshape(-1, 2)
    kept = periods.shape[1] == 7
    record = Record(references=periods[:, 0], errors=periods[:, 1], ring_edges=periods[:, 2].astype(int),
                    vctrl=periods[:, 3], energy=periods[:, 4], end=rows["end"][0], clock=np.array(rows["clock"]),
                    capture=capture[:, 0], capture_edges=capture[:, 1].astype(int),
                    charge=periods[:, 5] if kept else None, overlap=periods[:, 6] if kept else None,
                    step=rows["step"][0] if rows["step"] else math.nan)
    edges = np.concatenate((record.capture, record.references, [record.end]))
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{path}: reference edges do not increase")
    if np.any(np.diff(record.clock) <= 0):
        raise MeasureError(f"{path}: clock edges do not increase")
    record.step_index()
    return record


# Figures

def before_step(record):
    """The periods before the frequency step, all of them in a run without one."""
    index = record.step_index()
    return slice(0, len(record.references) if index is None else index)


def unlocked_reason(record):
    """Why the run's lock figures can't be given, or None for a run that locked.

    Locked means 8 ring edges in every compared period before the step and a
    detector error inside the lock detector's 5 ps window over the last 32
    periods before it.
    """
    locked = before_step(record)
    miscounted = np.flatnonzero(record.ring_edges[locked] != RING_EDGES)
    if miscounted.size:
        return f"{miscounted.size} compared periods without {RING_EDGES} ring edges"
    undefined = np.flatnonzero(np.isnan(record.errors[locked]))
    if undefined.size:
        return f"{undefined.size} compared periods without a detector pulse pair"
    outside = np.count_nonzero(np.abs(record.errors[locked][-SETTLED_PERIODS:]) >= LOCK_WINDOW)
    if outside:
        return f"the detector error lay outside the {LOCK_WINDOW * 1e12:g} ps lock window in {outside} of the last {SETTLED_PERIODS} periods"
    return None


def wrong_corrections(record, direction):
    """Periods whose pump charge has the wrong sign for the detector error, in two windows of ten.

    The first window is the first ten periods after the pump turns on, where
    the error is largest and the pump has least headroom, and the second the
    ten after the step. direction is the sign of the ring's gain df/dvctrl.
    None when the run has no step or a detector error or charge in either
    window is undefined, because then the check can't be made.
    """
    index = record.step_index()
    if index is None:
        return None
    if index < CORRECTION_PERIODS:
        raise MeasureError(f"the step comes {index} periods after the pump turns on, inside the "
                           f"{CORRECTION_PERIODS} periods of pull-in that the corrections are judged on")
    if len(record.references) - index < CORRECTION_PERIODS:
        raise MeasureError(f"the record has {len(record.references) - index} periods after the step, not the "
                           f"{CORRECTION_PERIODS} that the corrections are judged on")
    wrong = 0
    for start in (0, index):
        window = slice(start, start + CORRECTION_PERIODS)
        errors, charge = record.errors[window], record.charge[window]
        if np.any(np.isnan(errors)) or np.any(np.isnan(charge)):
            return None
        # a late fb needs a faster ring
        wanted = direction * np.sign(errors)
        wrong += int(np.sum((np.abs(errors) > CORRECTION_LEAST) & (np.sign(charge) != wanted)))
    return wrong


def figures(record, direction):
    """The loop bench's figures from a record, and the reason any lock figure is left out.

    The lock figures come from the periods before the step.
    """
    locked = before_step(record)
    references, errors, energy = record.references[locked], record.errors[locked], record.energy[locked]
    if len(references) < LEAST_PERIODS:
        raise MeasureError(f"the loop run has only {len(references)} compared periods before the step, "
                           f"not the {LEAST_PERIODS} its figures need")
    counts = np.concatenate((record.capture_edges, record.ring_edges))
    result = {"count_errors": int(np.sum(counts != RING_EDGES))}
    wrong = wrong_corrections(record, direction)
    if wrong is not None:
        result["wrong_corrections"] = wrong

    reason = unlocked_reason(record)
    if reason:
        return result, reason

    tail = slice(-SETTLED_PERIODS, None)
    closing = record.end if locked.stop == len(record.references) else record.references[locked.stop]
    power = energy[tail].sum() / (closing - references[tail][0])
    if power < 0:
        raise MeasureError(f"supply power is negative ({power:.4g} W); is the current's sign swapped?")
    result |= {
        "start_error_ps": abs(errors[0]) * 1e12,
        "settled_error_ps": np.abs(errors[tail]).max() * 1e12,
        "power_mw": power * 1e3,
    }
    clock = record.clock[(record.clock > references[-SPUR_PERIODS]) & (record.clock < closing)]
    if len(clock) < 2 * RING_EDGES:
        return result, f"clk_out made only {len(clock)} rising edges in the last {SPUR_PERIODS} periods before the step"
    result["spur_dbc"] = measure.spur_from_edges(clock, ratio=RING_EDGES)
    return result, None


# The step against the model

def step_response(record):
    """Detector errors from the first period after the step on, less the mean of the last 8 before it.

    The sign is the model's, ring early positive, which is the record's error
    negated.
    """
    index = record.step_index()
    if index is None:
        raise MeasureError("the record has no frequency step")
    if index < BASELINE_PERIODS:
        raise MeasureError(f"only {index} periods before the step, not the {BASELINE_PERIODS} of its baseline")
    errors = record.errors[index - BASELINE_PERIODS:]
    if np.any(np.isnan(errors)):
        raise MeasureError(f"{np.count_nonzero(np.isnan(errors))} periods around the step without a detector error")
    baseline = errors[:BASELINE_PERIODS].mean()
    return -(errors[BASELINE_PERIODS:] - baseline), -baseline


def response_difference_pct(transistors, model):
    """The largest period-by-period difference of two step responses, in % of the transistors' peak."""
    transistors, model = np.asarray(transistors, dtype=float), np.asarray(model, dtype=float)
    if transistors.ndim != 1 or transistors.shape != model.shape:
        raise MeasureError(f"step responses of {transistors.shape} and {model.shape} periods can't be compared")
    if transistors.size == 0 or not (np.all(np.isfinite(transistors)) and np.all(np.isfinite(model))):
        raise MeasureError("a step response is empty or not finite")
    peak = np.abs(transistors).max()
    if peak == 0:
        raise MeasureError("the transistors' step response is flat")
    return 100 * np.abs(transistors - model).max() / peak


def summed_difference_pct(transistors, model):
    """Difference of the model's summed step response from the transistors' sum, in % of the transistors' sum.

    The first period is the step itself, equal in both by construction, so
    the sums start at the second. Over a settled response the sum is then
    e0 (1 - G) / G, and a model whose G is 25% high reads 0.2 / (1 - G) off,
    which is above 20% for any G. With the first period in, it would read
    exactly 20%.
    """
    transistors, model = np.asarray(transistors, dtype=float), np.asarray(model, dtype=float)
    if transistors.ndim != 1 or transistors.shape != model.shape:
        raise MeasureError(f"step responses of {transistors.shape} and {model.shape} periods can't be compared")
    if transistors.size < 2 or not (np.all(np.isfinite(transistors)) and np.all(np.isfinite(model))):
        raise MeasureError("a step response is shorter than two periods or not finite")
    total = transistors[1:].sum()
    if total == 0:
        raise MeasureError("the transistors' step response sums to zero")
    return 100 * abs(model[1:].sum() - total) / abs(total)


def main():
    parser = argparse.ArgumentParser(description="reduce a loop run's wrdata file to its record of reference periods")
    parser.add_argument("waveform", type=Path, help=f"wrdata file with time and {VECTORS}")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--pump-on", type=float, required=True, help="time the pump turns on, s")
    parser.add_argument("--injection", type=float, help="time injection turns on, s")
    parser.add_argument("--fref", type=float, default=625e6)
    parser.add_argument("--step-at", type=float, help="nominal time of the first reference edge after the step, s")
    parser.add_argument("--caps", type=float, nargs=2, metavar=("RIPPLE", "MAIN"),
                        help="filter capacitors at the run's corner, F, for the pump charge")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--note", help="a line on the run, written under the command")
    args = parser.parse_args()
    record = reduce(args.waveform, args.vdd, args.pump_on, args.fref, args.injection, args.step_at, args.caps)
    command = ["python -m pawl.lockrun", args.waveform.name, f"--vdd {args.vdd:g}", f"--pump-on {args.pump_on:.6g}"]
    if args.injection is not None:
        command.append(f"--injection {args.injection:.6g}")
    command.append(f"--fref {args.fref:.6g}")
    if args.step_at is not None:
        command.append(f"--step-at {args.step_at:.6g}")
    if args.caps:
        command.append(f"--caps {args.caps[0]:.6g} {args.caps[1]:.6g}")
    command.append(f"--output {args.output.name}")
    if args.note:
        command.append(f"--note '{args.note}'")
    write_record(args.output, record, " ".join(command), args.note)
    print(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
