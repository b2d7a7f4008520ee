"""Swing-averaged capacitance, fine-tune gain and pushing from C-V sweeps."""

import argparse
import math
import sys

import numpy as np
from scipy.integrate import trapezoid

from pawl.measure import MeasureError, read_table

MIN_POINTS = 21

# We accept a sweep that falls short of the swing by less than this, because
# ngspice can print a DC sweep's last point as 0.57999999 V.
SPAN_TOLERANCE = 1e-6


class CurveError(ValueError):
    """A C-V table or curve that cannot be trusted for averaging."""


def check_curve(v, c, min_points=2):
    """Return v and c as float arrays after checking length, order and values."""
    v = np.asarray(v, dtype=float)
    c = np.asarray(c, dtype=float)
    if v.ndim != 1 or c.shape != v.shape:
        raise CurveError(f"voltage and capacitance must be 1-D of equal length, got {v.shape} and {c.shape}")
    if v.size < min_points:
        raise CurveError(f"C-V curve has {v.size} points, fewer than {min_points}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(c))):
        raise CurveError("C-V curve has non-finite values")
    if np.any(np.diff(v) <= 0):
        step = int(np.flatnonzero(np.diff(v) <= 0)[0])
        raise CurveError(f"voltage does not increase strictly at point {step + 1} ({v[step]:.6g} then {v[step + 1]:.6g} V)")
    return v, c


def read_cv(path, curves=1, min_points=MIN_POINTS):
    """Voltage (V) and capacitance (F) from a C-V table written by wrdata.

    One curve is two columns. With curves > 1 the table is either ngspice's
    paired form (v c1 v c2 ...) or the single-scale form (v c1 c2 ...), and
    the capacitances come back as an array of shape (curves, points).
    """
    try:
        table = read_table(path)
    except MeasureError as error:
        raise CurveError(str(error)) from error

    width = table.shape[1]
    if width == 2 * curves:
        v, c = table[:, 0], table[:, 1::2].T
        if not np.array_equal(table[:, 0::2], np.repeat(v[:, None], curves, axis=1)):
            raise CurveError(f"{path}: voltage columns differ between curves")
    elif width == curves + 1:
        v, c = table[:, 0], table[:, 1:].T
    else:
        raise CurveError(f"{path}: {width} columns where {curves} curve(s) need {2 * curves}")

    try:
        for row in c:
            check_curve(v, row, min_points)
    except CurveError as error:
        raise CurveError(f"{path}: {error}") from None
    return (v, c[0]) if curves == 1 else (v, c)


def swing_average(v, c, lo, hi, far=0.0):
    """Charge moved over a node swing from lo to hi, divided by the swing.

    The table's voltage is node minus far terminal, so a far terminal at
    `far` (vctrl, say) moves the window to [lo - far, hi - far]. This is the
    swing-averaged capacitance of "MOS varactor gate doping in a fully
    integrated LC VCO" (section III-A, equation 3). The sweep must cover the
    window, because extrapolating a C-V curve would hide a truncated run.
    """
    v, c = check_curve(v, c)
    if not hi > lo:
        raise CurveError(f"swing must have hi > lo, got lo={lo} and hi={hi}")
    start, stop = lo - far, hi - far
    if v[0] > start + SPAN_TOLERANCE or v[-1] < stop - SPAN_TOLERANCE:
        raise CurveError(
            f"C-V sweep covers {v[0]:.4g} to {v[-1]:.4g} V but the swing needs {start:.4g} to {stop:.4g} V; "
            "the sweep is truncated"
        )

    inside = (v > start) & (v < stop)
    volts = np.concatenate(([start], v[inside], [stop]))
    farads = np.concatenate(([np.interp(start, v, c)], c[inside], [np.interp(stop, v, c)]))
    return trapezoid(farads, volts) / (hi - lo)


def average_curve(v, c, lo, hi, vctrl):
    """Swing-averaged capacitance at each control voltage on the far terminal."""
    return np.array([swing_average(v, c, lo, hi, far) for far in np.atleast_1d(vctrl)])


def swing_parameter(v, c, lo, hi, far=0.0):
    """Relative change of the average per relative change of the swing's top.

    With the swing's bottom held, d C_avg / d hi = (C(hi) - C_avg) / (hi - lo),
    so (hi - lo) / C_avg * d C_avg / d hi = C(hi) / C_avg - 1. This is the
    varactor parameter behind pushing in "MOS varactor gate doping in a fully
    integrated LC VCO" (section III-C, equation 11). A flat curve gives 0.
    """
    average = swing_average(v, c, lo, hi, far)
    v, c = check_curve(v, c)
    return float(np.interp(hi - far, v, c)) / average - 1


# Fine tuning

def tuning_gain(vctrl, c_tuned, c_fixed, product=1.0):
    """Ring frequency and df/dvctrl for f = product / (c_fixed + c_tuned).

    c_tuned is the swing-averaged capacitance against vctrl, one curve or
    several of shape (curves, points) that are summed. product is f times the
    node capacitance (Hz F), fitted to a ring bench. The spread of the gain
    does not depend on it.
    """
    c_tuned = np.asarray(c_tuned, dtype=float)
    if c_tuned.ndim == 2:
        c_tuned = c_tuned.sum(axis=0)
    vctrl, c_tuned = check_curve(vctrl, c_tuned, min_points=3)
    total = c_fixed + c_tuned
    if np.any(total <= 0):
        raise CurveError("node capacitance is not positive")
    frequency = product / total
    return frequency, np.gradient(frequency, vctrl, edge_order=2)


def middle_window(vlo, vhi, share=0.8):
    """Ends of the middle `share` of a control range."""
    if not vhi > vlo:
        raise CurveError(f"control range needs vhi > vlo, got {vlo} and {vhi}")
    margin = 0.5 * (1 - share) * (vhi - vlo)
    return vlo + margin, vhi - margin


def gain_spread(vctrl, c_tuned, c_fixed, vlo, vhi):
    """Highest over lowest fine-tune gain over the middle 80% of [vlo, vhi].

    A gain that changes sign or reaches zero in the window gives infinity.
    """
    start, stop = middle_window(vlo, vhi)
    _, gain = tuning_gain(vctrl, c_tuned, c_fixed)
    vctrl = np.asarray(vctrl, dtype=float)
    if vctrl[0] > start + SPAN_TOLERANCE or vctrl[-1] < stop - SPAN_TOLERANCE:
        raise CurveError(
            f"vctrl sweep covers {vctrl[0]:.4g} to {vctrl[-1]:.4g} V but the middle 80% needs {start:.4g} to {stop:.4g} V"
        )

    inside = (vctrl > start) & (vctrl < stop)
    window = np.concatenate(([np.interp(start, vctrl, gain)], gain[inside], [np.interp(stop, vctrl, gain)]))
    if np.any(window > 0) and np.any(window < 0):
        return math.inf
    magnitude = np.abs(window)
    return math.inf if magnitude.min() == 0 else float(magnitude.max() / magnitude.min())


def worst_gain_spread(bands, vlo, vhi):
    """Worst spread over bands given as (vctrl, c_tuned, c_fixed), with its band index."""
    spreads = [gain_spread(vctrl, c_tuned, c_fixed, vlo, vhi) for vctrl, c_tuned, c_fixed in bands]
    if not spreads:
        raise CurveError("no bands given")
    index = int(np.argmax(spreads))
    return spreads[index], index


# Pushing

def node_capacitance(v, c, swing, supply, vctrl, fixed, tuned_share=0.4, high_share=0.5):
    """Swing-averaged capacitance of one ring node with a split load.

    c is the C-V curve of the node's whole MOS-capacitor load. A share
    tuned_share of it sits on vctrl. The rest is the switched part, of which
    high_share has its far terminal on the supply and the remainder on vss.
    fixed is every other capacitance of the node (gates, wire). The node
    swings from 0 to `swing`.
    """
    if not 0 <= tuned_share <= 1 or not 0 <= high_share <= 1:
        raise CurveError(f"shares must lie in [0, 1], got {tuned_share} and {high_share}")
    total = fixed
    if tuned_share > 0:
        total += tuned_share * swing_average(v, c, 0.0, swing, vctrl)
    switched = 1 - tuned_share
    if switched > 0 and high_share > 0:
        total += switched * high_share * swing_average(v, c, 0.0, swing, supply)
    if switched > 0 and high_share < 1:
        total += switched * (1 - high_share) * swing_average(v, c, 0.0, swing, 0.0)
    return total


def pushing(v, c, swing, supply, vctrl, fixed, tuned_share=0.4, high_share=0.5, step=0.01, follow=1.0):
    """Ring frequency change in % per 1% of supply from the load alone.

    We take f proportional to 1 / C_node with the stage drive held, the way
    section III-C (equations 10 and 11) of "MOS varactor gate doping in a
    fully integrated LC VCO" traces pushing to the swing-averaged capacitance
    (there f goes as 1 / sqrt(LC), here as 1 / C). The supply moves by
    `step` (0.01 is 1%). The swing moves by follow * step (1 when the ring
    runs from vdd, near 0 when its supply ignores vdd), switched segments
    tied high follow the supply, and vctrl is held as on fixed codes. The
    result is (C_before / C_after - 1) / step, positive when the ring speeds
    up with supply.
    """
    if step == 0:
        raise CurveError("step must not be zero")
    shares = dict(tuned_share=tuned_share, high_share=high_share)
    before = node_capacitance(v, c, swing, supply, vctrl, fixed, **shares)
    after = node_capacitance(v, c, swing * (1 + follow * step), supply * (1 + step), vctrl, fixed, **shares)
    return (before / after - 1) / step


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pawl.swing", description="swing-averaged capacitance of a C-V table")
    parser.add_argument("table", help="wrdata file: voltage (node minus far terminal) and capacitance")
    parser.add_argument("--lo", type=float, required=True, help="bottom of the node swing (V)")
    parser.add_argument("--hi", type=float, required=True, help="top of the node swing (V)")
    parser.add_argument("--far", type=float, default=0.0, help="far terminal voltage, such as vctrl (V)")
    parser.add_argument("--min-points", type=int, default=MIN_POINTS)
    args = parser.parse_args(argv)

    try:
        v, c = read_cv(args.table, min_points=args.min_points)
        average = swing_average(v, c, args.lo, args.hi, args.far)
    except CurveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"c_avg_ff = {average * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
