"""Figures from ngspice output: edges, periods, phase error, spur and power."""

import math
import re
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid


class MeasureError(ValueError):
    """Simulator output that is missing, garbled or too short to measure."""


# Reading ngspice output

def read_table(path, header=False):
    """Numeric whitespace columns of a text file as a (rows, columns) array.

    Lines starting with * or # are skipped. With header, the first other line
    is a row of names (ngspice's wr_vecnames) and only its width is checked.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from error

    names = None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped[0] in "*#":
            continue
        tokens = stripped.split()
        if header and names is None:
            names = tokens
            continue
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a row of numbers: {stripped[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}, line {number}: value is not finite: {stripped[:60]!r}")
        if rows and len(values) != len(rows[0]):
            raise MeasureError(f"{path}, line {number}: {len(values)} columns where earlier rows have {len(rows[0])}")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no data rows")
    if names is not None and len(names) != len(rows[0]):
        raise MeasureError(f"{path}: header names {len(names)} columns but the data has {len(rows[0])}")
    return np.array(rows)


def read_wrdata(path, count, single_scale=False, header=False):
    """Scale and vectors from an ngspice wrdata file, as (t, values[count, rows]).

    wrdata writes "t v1 t v2 ..." by default and "t v1 v2 ..." with
    wr_singlescale. The scale must never decrease (ngspice can repeat a time
    point at a breakpoint), and in the paired form every scale column must be
    the same vector.
    """
    table = read_table(path, header=header)
    width = count + 1 if single_scale else 2 * count
    if table.shape[1] != width:
        raise MeasureError(f"{path}: expected {width} columns for {count} vectors, found {table.shape[1]}")

    if single_scale:
        scale, values = table[:, 0], table[:, 1:].T
    else:
        scale, values = table[:, 0], table[:, 1::2].T
        if not np.array_equal(table[:, 0::2], np.repeat(scale[:, None], count, axis=1)):
            raise MeasureError(f"{path}: scale columns differ between vectors")

    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: scale decreases")
    return scale, values


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_][\w.:()\[\]#]*)\s*=\s*({NUMBER})(?:\s|$)")
FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!", re.IGNORECASE)


def read_printed(path, names=None):
    """Values of ngspice's "name = value" lines (print, .meas) as a dict.

    Names are lower case, and a name printed twice keeps its last value. With
    names, every one must be present, and one whose measure reported
    "failed!" raises even when a value with that name was printed, because
    ngspice keeps the old value of a failed measure.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from error

    values = {}
    failed = set()
    for line in text.splitlines():
        match = FAILED.match(line)
        if match:
            failed.add(match.group(1).lower())
            continue
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))

    if names is None:
        return values
    wanted = [name.lower() for name in names]
    bad = [name for name in wanted if name in failed]
    if bad:
        raise MeasureError(f"{path}: measure failed: {', '.join(bad)}")
    missing = [name for name in wanted if name not in values]
    if missing:
        raise MeasureError(f"{path}: not printed: {', '.join(missing)}")
    return {name: values[name] for name in wanted}


# Edges and periods

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value must be 1-D of equal length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform has non-finite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time decreases")
    return t, v


def _edges(edges, least=2):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise MeasureError(f"need at least {least} edges, got {edges.size}")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must increase")
    return edges


def _crossing_index(v, level, edge):
    """Index of the sample before each crossing of level; a sample exactly at level counts as above it."""
    below = v < level
    if edge == "rise":
        return np.flatnonzero(below[:-1] & ~below[1:])
    if edge == "fall":
        return np.flatnonzero(~below[:-1] & below[1:])
    raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated between samples.

    A sample exactly at level counts as above it, so rising and falling
    crossings always alternate.
    """
    t, v = _waveform(t, v)
    index = _crossing_index(v, level, edge)
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def cubic_crossings(t, v, level, edge="rise"):
    """Times where v crosses level, on a cubic through the two samples either side.

    At 50 steps a cycle a straight line between samples misplaces a ring edge
    by a few tenths of a ps, which shows in the gain spread, so we interpolate
    with a cubic instead.
    """
    t, v = _waveform(t, v)

    # ngspice can write a time point twice at a breakpoint
    last = np.concatenate((np.diff(t) > 0, [True]))
    t, v = t[last], v[last]
    if t.size < 4:
        raise MeasureError(f"need a waveform of at least 4 time points, got {t.size}")
    index = _crossing_index(v, level, edge)
    stencil = np.clip(index - 1, 0, t.size - 4)[:, None] + np.arange(4)
    times, values = t[stencil], v[stencil] - level

    def cubic(x):
        total = np.zeros_like(x)
        for j in range(4):
            term = values[:, j].copy()
            for m in range(4):
                if m != j:
                    term *= (x - times[:, m]) / (times[:, j] - times[:, m])
            total += term
        return total

    # bisection: the cubic passes through both samples, so it changes sign between them
    low, high = t[index], t[index + 1]
    at_low = cubic(low)
    for _ in range(48):
        middle = (low + high) / 2
        at_middle = cubic(middle)
        same = (at_middle < 0) == (at_low < 0)
        low, at_low = np.where(same, middle, low), np.where(same, at_middle, at_low)
        high = np.where(same, high, middle)
    return (low + high) / 2


def periods(edges):
    """Intervals between successive edges of one kind."""
    return np.diff(_edges(edges))


def frequency(edges):
    """Mean frequency over whole cycles between the first and last edge."""
    edges = _edges(edges)
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycles(t, v, level):
    """High time over period for every whole cycle, rise to rise."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError(f"need two rising crossings of {level} for a duty cycle, got {rises.size}")
    falls = falls[falls > rises[0]][: rises.size - 1]
    return (falls - rises[:-1]) / np.diff(rises)


# Loop figures

def edges_per_period(reference_edges, ring_edges):
    """Ring rising edges in each reference period [ref_k, ref_k+1)."""
    reference_edges = _edges(reference_edges)
    ring_edges = _edges(ring_edges, least=1)
    index = np.searchsorted(ring_edges, reference_edges, side="left")
    return np.diff(index)


def phase_errors(reference_edges, fb_edges):
    """Signed time from each reference rising edge to the nearest fb rising edge.

    Positive means fb is late. In lock the nearest fb edge is the ring's own
    8th edge. Reference edges outside the span of fb edges are left out, and
    one whose nearest fb edge is more than half a ring period away raises,
    because then that edge was missing.
    """
    reference_edges = _edges(reference_edges, least=1)
    fb_edges = _edges(fb_edges)
    half = 0.5 * np.median(np.diff(fb_edges))
    inside = reference_edges[(reference_edges >= fb_edges[0] - half) & (reference_edges <= fb_edges[-1] + half)]
    if inside.size == 0:
        raise MeasureError("no reference edge within the span of fb edges")

    after = np.clip(np.searchsorted(fb_edges, inside), 1, fb_edges.size - 1)
    late = fb_edges[after] - inside
    early = fb_edges[after - 1] - inside
    errors = np.where(np.abs(late) < np.abs(early), late, early)
    far = np.flatnonzero(np.abs(errors) > half)
    if far.size:
        raise MeasureError(f"no fb edge within half a ring period of the reference edge at {inside[far[0]]:.6g} s")
    return errors


def max_abs_error(errors, last):
    """Largest magnitude of the last `last` phase errors."""
    errors = np.asarray(errors, dtype=float)
    if last < 1 or errors.size < last:
        raise MeasureError(f"need {last} periods of phase error, got {errors.size}")
    return worst_magnitude(errors[-last:])


def spur_from_pattern(deviations, carrier, ratio=8):
    """Reference spur in dBc of a clock at `carrier` Hz whose edges sit `deviations` seconds off an even grid.

    Deviations hold `ratio` edges per reference period, in time order, and
    whole periods only. Each edge's phase error is phi_k = 2 pi f dt_k. The
    first Fourier coefficient of that pattern over one reference period,
    averaged over the periods,

        c1 = (1/N) sum_k phi_k exp(-j 2 pi k / N),   N = ratio,

    is the amplitude of each sideband at +-fref relative to the carrier while
    phi is small (exp(j phi) ~ 1 + j phi), so the spur is 20 log10 |c1|. A sine
    of peak phi gives |c1| = phi/2. The MDLL's static error e makes a sawtooth
    (edge k off by k e / N), with |c1| = pi f e / (N sin(pi / N)), which is
    20 log10(1.026 f e) for N = 8. The mean offset drops out, and harmonic N - 1
    of the pattern folds onto the first because the phase is sampled only at
    the N edges.
    """
    deviations = np.asarray(deviations, dtype=float).ravel()
    if deviations.size == 0 or deviations.size % ratio:
        raise MeasureError(f"need whole periods of {ratio} edges, got {deviations.size} edges")
    if not np.all(np.isfinite(deviations)):
        raise MeasureError("edge deviations are not finite")
    pattern = deviations.reshape(-1, ratio).mean(axis=0)
    pattern -= pattern.mean()
    phase = 2 * math.pi * carrier * pattern
    first = np.mean(phase * np.exp(-2j * math.pi * np.arange(ratio) / ratio))
    size = abs(first)
    return 20 * math.log10(size) if size > 0 else -math.inf


def spur_from_edges(edges, ratio=8):
    """Reference spur in dBc from the rising-edge times of the output clock.

    Whole reference periods are used from the first edge (at least two). The
    reference period is fitted through every `ratio`-th edge, which sits at
    the same place in each period, so a steady pattern leaves no ramp behind.
    """
    edges = _edges(edges)
    count = edges.size // ratio
    if count < 2:
        raise MeasureError(f"need two reference periods of {ratio} edges, got {edges.size} edges")
    edges = edges[: count * ratio]
    reference_period = np.polyfit(np.arange(count), edges[::ratio], 1)[0]
    ideal = edges[0] + np.arange(edges.size) * reference_period / ratio
    return spur_from_pattern(edges - ideal, ratio / reference_period, ratio)


def supply_power(t, v, i, reference_edges, count=None):
    """Mean of v * i over whole reference periods, the last `count` or all.

    i is the current drawn from the supply. ngspice reports the current of a
    voltage source flowing into its + node, so pass -i(vdd). A negative mean
    raises, because it means the current's sign is swapped.
    """
    t, v = _waveform(t, v)
    t, i = _waveform(t, i)
    reference_edges = _edges(reference_edges)
    if count is not None:
        if count < 1 or reference_edges.size < count + 1:
            raise MeasureError(f"need {count} whole reference periods, got {reference_edges.size - 1}")
        reference_edges = reference_edges[-count - 1 :]
    start, stop = reference_edges[0], reference_edges[-1]
    if start < t[0] or stop > t[-1]:
        raise MeasureError("the power window runs outside the waveform")

    power = v * i
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, power)], power[inside], [np.interp(stop, t, power)]))
    mean = trapezoid(values, times) / (stop - start)
    if mean < 0:
        raise MeasureError(f"supply power is negative ({mean:.4g} W); is the current's sign swapped?")
    return mean


# Worst over runs

def _values(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasureError("no values to pick from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite; a run failed")
    return values


def worst_magnitude(values):
    """Largest magnitude, for figures such as a phase error."""
    return float(np.max(np.abs(_values(values))))


def worst_maximum(values):
    """Largest value, for figures with an upper limit."""
    return float(np.max(_values(values)))


def worst_minimum(values):
    """Smallest value, for figures with a lower limit."""
    return float(np.min(_values(values)))
