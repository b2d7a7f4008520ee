"""Sampled z-domain model of the tracking loop, one step a reference period."""

import itertools
import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import control
import numpy as np
from scipy.optimize import brentq


class ModelError(ValueError):
    """A loop or a parameter file that the model can't use."""


@dataclass
class Loop:
    fref: float         # reference frequency, Hz
    ring_gain: float    # ring frequency per volt of vctrl at the operating point, Hz/V (negative: slower as vctrl rises)
    ring_freq: float    # ring frequency at the operating point, Hz
    icp: float          # pump current, A (mean of source and sink at the operating point)
    r_filter: float     # lfilter's R, ohm
    c_ripple: float     # lfilter's ripple capacitor at vcp, F
    c_main: float       # lfilter's main capacitor at vctrl, F
    reset_width: float  # pfd reset pulse, s
    ratio: int = 8
    source_minus_sink: float = 0.0  # pump's source current less its sink current, A
    offset_charge: float | None = None  # net pump charge at zero error, C (None: unequal currents over the reset pulse)
    charge_curve: tuple | None = None   # (errors, charges) of the pump's charge less its zero-error charge (None: linear)
    c_ring: float = 0.0  # the ring's varactors on vctrl, F


# Detector

def error_gain(loop):
    """Detector error per volt of vctrl held over one period, s/V.

    The eighth edge lands at ratio / f, so e = Tref - ratio / f moves by
    ratio / f**2 for each Hz of ring frequency.
    """
    return loop.ratio * loop.ring_gain / loop.ring_freq ** 2


# Pump

def pump_charge(error_s, source, sink, reset_width):
    """Net charge into vcp for one comparison, C.

    A fast ring (error above zero) turns the source on for the error plus the
    reset pulse and the sink for the reset pulse alone, and a slow one the
    other way round, so unequal currents leave a net charge at zero error.
    """
    if error_s >= 0:
        return source * (error_s + reset_width) - sink * reset_width
    return source * reset_width - sink * (reset_width - error_s)


def pump_currents(loop):
    return loop.icp + loop.source_minus_sink / 2, loop.icp - loop.source_minus_sink / 2


def curve_charge(error_s, errors, charges):
    """Charge on a measured curve, carried on along its end segments outside it."""
    errors, charges = np.asarray(errors), np.asarray(charges)
    if error_s < errors[0]:
        index = 0
    elif error_s > errors[-1]:
        index = len(errors) - 2
    else:
        return float(np.interp(error_s, errors, charges))
    slope = (charges[index + 1] - charges[index]) / (errors[index + 1] - errors[index])
    return float(charges[index] + slope * (error_s - errors[index]))


def loop_charge(loop, error_s):
    """Net charge of one comparison for a loop, from its measured pump response where it has one.

    The pump decks show that the switches' own edges, not the currents over
    the reset pulse alone, set the charge at zero error, that a large error
    gets less than its share of charge, because each pulse lifts the ripple
    capacitor and the pump loses headroom, and that an error of a few ps gets
    more, because the pfd's reset pulses are runts that the lead turns into a
    full pulse on one side and cuts short on the other.
    """
    source, sink = pump_currents(loop)
    if loop.offset_charge is None and loop.charge_curve is None:
        return pump_charge(error_s, source, sink, loop.reset_width)
    offset = pump_charge(0.0, source, sink, loop.reset_width) if loop.offset_charge is None else loop.offset_charge
    if loop.charge_curve is None:
        return offset + (source if error_s >= 0 else sink) * error_s
    return offset + curve_charge(error_s, *loop.charge_curve)


def static_error(loop):
    """Locked detector error that cancels the pump's net charge at zero error, s."""
    source, sink = pump_currents(loop)
    offset = loop_charge(loop, 0.0)
    return -offset / (source if offset < 0 else sink)


# Filter

def main_capacitance(loop):
    """Capacitance at vctrl: lfilter's main capacitor and the ring's varactors, which sit beside it."""
    return loop.c_main + loop.c_ring


def total_capacitance(loop):
    return loop.c_ripple + main_capacitance(loop)


def filter_settling(loop):
    """(p, phi) of lfilter's ripple pole over one reference period.

    A charge dumped on the ripple capacitor reaches vctrl with the time
    constant R Cs (Cs the two capacitors in series). p is what is still
    missing at vctrl one period later, and phi the share missing on average
    over the period, which is what the ring's period sees.
    """
    if loop.c_ripple < 0 or loop.c_main <= 0 or loop.c_ring < 0 or loop.r_filter < 0:
        raise ModelError(f"filter values out of range: R {loop.r_filter}, C {loop.c_ripple}, {loop.c_main}, "
                         f"ring {loop.c_ring}")
    series = loop.c_ripple * main_capacitance(loop) / total_capacitance(loop)
    tau = loop.r_filter * series
    if tau == 0:
        return 0.0, 0.0
    decay = 1 / (loop.fref * tau)
    p = math.exp(-decay)
    return p, (1 - p) / decay


def period_gain(loop):
    """G, the share of a detector error corrected in one period."""
    return -error_gain(loop) * loop.icp / total_capacitance(loop)


# Loop transfer functions

def open_loop(loop):
    """L(z) from detector error to the next period's correction.

    The filter integrates the charge, the ripple pole holds back phi of each
    correction in its first period, and the period's delay is the z^-1:
    L(z) = G [1 / (z - 1) - phi / (z - p)].
    """
    gain = period_gain(loop)
    p, phi = filter_settling(loop)
    period = 1 / loop.fref
    if p == 0:
        return control.tf([gain], [1, -1], period)
    return control.tf([gain * (1 - phi), -gain * (p - phi)], [1, -(1 + p), p], period)


def loop_response(loop, omega):
    """L(e^jw) at angular frequencies omega, in radians a period."""
    gain = period_gain(loop)
    p, phi = filter_settling(loop)
    z = np.exp(1j * np.asarray(omega, dtype=float))
    return gain * (1 / (z - 1) - phi / (z - p))


def closed_poles(loop):
    gain = period_gain(loop)
    p, phi = filter_settling(loop)
    return np.roots([1, -(1 + p) + gain * (1 - phi), p - gain * (p - phi)])


def check_stable(loop):
    poles = closed_poles(loop)
    if period_gain(loop) <= 0 or np.abs(poles).max() >= 1:
        raise ModelError(f"the loop is unstable: G {period_gain(loop):.4g}, closed-loop poles {np.round(poles, 4)}")


OMEGA = np.geomspace(1e-6, math.pi, 6000)


def first_crossing(function, level):
    """First angular frequency on OMEGA where function falls through level, refined; None if it never does."""
    values = function(OMEGA)
    below = np.nonzero(values <= level)[0]
    if len(below) == 0:
        return None
    index = below[0]
    if index == 0:
        raise ModelError("the response starts below its crossing level")
    return brentq(lambda omega: function(omega) - level, OMEGA[index - 1], OMEGA[index], xtol=1e-12)


def bandwidth_pct(loop):
    """Closed-loop -3 dB tracking bandwidth as a share of fref, in %.

    A loop whose response stays above -3 dB up to half the reference rate
    gives 50.
    """
    check_stable(loop)

    def tracking(omega):
        response = loop_response(loop, omega)
        return np.abs(response / (1 + response))

    omega = first_crossing(tracking, 1 / math.sqrt(2))
    return 50.0 if omega is None else 100 * omega / (2 * math.pi)


def phase_margin_deg(loop):
    if period_gain(loop) <= 0:
        raise ModelError(f"the loop gain a period is {period_gain(loop):.4g}, not positive")
    omega = first_crossing(lambda omega: np.abs(loop_response(loop, omega)), 1.0)
    if omega is None:
        raise ModelError("the open-loop gain stays above 1 up to half the reference rate")

    # unwrap from the integrator's -90 degrees at low frequency
    grid = OMEGA[OMEGA < omega]
    phase = np.unwrap(np.angle(np.append(loop_response(loop, grid), loop_response(loop, omega))))
    return 180 + math.degrees(phase[-1])


# Time domain

class Tracker:
    """vctrl period by period: the pump's charge for one comparison, then one period through the filter.

    The state is held as the settled level (the charge spread over both
    capacitors) and the part of the latest kicks that has not yet reached
    vctrl through R.
    """

    def __init__(self, loop, vctrl, rails=None):
        self.loop = loop
        self.settled = float(vctrl)
        self.pending = 0.0
        self.rails = rails
        self.p, self.phi = filter_settling(loop)

    @property
    def vctrl(self):
        """vctrl at the start of the present period."""
        return self.settled - self.pending

    def advance(self, error_s, pump_on=True):
        """Apply the comparison that ended the last period; return vctrl averaged over the next one."""
        self.pending *= self.p
        if pump_on:
            kick = loop_charge(self.loop, error_s) / total_capacitance(self.loop)
            self.settled += kick
            self.pending += kick

        # the pump saturates at a rail and the filter then rests there
        if self.rails is not None:
            low, high = self.rails
            if not low <= self.settled <= high:
                self.settled = min(max(self.settled, low), high)
                self.pending = 0.0
        return self.settled - self.phi * self.pending


def step_errors(loop, periods, step):
    """Detector error a period, s, after a reference frequency step from lock (0.02 = 2% up).

    The errors are deviations from the locked static error, and follow the
    loop's charge curve where it has one. The reference
    period shrinks by the step while the ring keeps its period, so a step up
    makes the ring late and the first error negative.
    """
    if periods < 1:
        raise ModelError("step_errors needs at least one period")
    period = 1 / loop.fref
    first = period / (1 + step) - period
    tracker = Tracker(replace(loop, source_minus_sink=0.0, offset_charge=0.0), 0.0)
    gain = error_gain(loop)
    errors = np.empty(periods)
    level = 0.0
    for k in range(periods):
        errors[k] = first + gain * level
        level = tracker.advance(errors[k], True)
    return errors


# Parameter file written by the blocks bench

COARSE_CODES = 4
FINE_CODES = 8
SCALARS = ("corner", "generator", "vdd_v", "rscale", "cscale", "vlo_v", "vhi_v", "preset_middle_v", "preset_fast_v",
           "icp_trim", "reset_width_s")


@dataclass
class Parameters:
    corner: str
    generator: str
    vdd: float
    rscale: float
    cscale: float
    vlo: float
    vhi: float
    preset_middle: float
    preset_fast: float
    icp_trim: int
    reset_width: float
    r_filter: float
    c_ripple: float
    c_main: float
    bands: dict          # (coarse, fine) -> (vctrl points, frequency points)
    pump: list           # (fref, vctrl, source, sink, charge at zero error)
    curves: list         # (fref, vctrl, errors, charges)
    source: str = ""     # the run that recorded a table in tests/cases, empty in a bench's own file

    @property
    def inner(self):
        """Middle 80% of the control range."""
        width = self.vhi - self.vlo
        return self.vlo + 0.1 * width, self.vhi - 0.1 * width


def number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is not a number: {value!r}")
    if positive and value <= 0:
        raise ModelError(f"{name} must be positive: {value!r}")
    return float(value)


def field(table, name, where):
    if not isinstance(table, dict) or name not in table:
        raise ModelError(f"{where} has no field {name}")
    return table[name]


def read_parameters(path):
    """The model's parameters at one corner; any missing, extra or garbled field fails.

    A recorded table also carries source, the run that made it.
    """
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise ModelError(f"can't read {path}: {problem}") from None
    where = str(path)
    expected = set(SCALARS) | {"bands", "pump", "filter", "charge_curves"}
    if not isinstance(table, dict):
        raise ModelError(f"{where} is not a table")
    if set(table) - {"source"} != expected:
        raise ModelError(f"{where} has fields {sorted((set(table) - {'source'}) ^ expected)} missing or unknown")
    for name in ("corner", "generator") + (("source",) if "source" in table else ()):
        if not isinstance(table[name], str) or not table[name].strip():
            raise ModelError(f"{where}: {name} is not a name")
    scalars = {name: number(table[name], name) for name in SCALARS if name not in ("corner", "generator")}
    for name in ("vdd_v", "rscale", "cscale", "reset_width_s"):
        number(table[name], name, positive=True)
    if not 0 < scalars["vlo_v"] < scalars["vhi_v"] < scalars["vdd_v"]:
        raise ModelError(f"{where}: control range {scalars['vlo_v']} to {scalars['vhi_v']} V is out of order")
    if table["icp_trim"] not in (0, 1, 2, 3):
        raise ModelError(f"{where}: icp_trim {table['icp_trim']!r} is not a 2-bit code")

    filter_table = table["filter"]
    r_filter, c_ripple, c_main = (number(field(filter_table, name, f"{where} filter"), name, positive=True)
                                  for name in ("r_ohm", "c_ripple_f", "c_main_f"))

    bands = {}
    if not isinstance(table["bands"], list):
        raise ModelError(f"{where}: bands is not a list")
    for entry in table["bands"]:
        code = (field(entry, "coarse", f"{where} band"), field(entry, "fine", f"{where} band"))
        voltage = np.array([number(value, f"band {code} vctrl") for value in field(entry, "vctrl_v", f"band {code}")])
        frequency = np.array([number(value, f"band {code} frequency", positive=True)
                              for value in field(entry, "freq_hz", f"band {code}")])
        if code in bands or len(voltage) < 5 or len(voltage) != len(frequency) or np.any(np.diff(voltage) <= 0):
            raise ModelError(f"{where}: band {code} is repeated, too short, unequal or not in vctrl order")
        bands[code] = (voltage, frequency)
    every = {(coarse, fine) for coarse in range(COARSE_CODES) for fine in range(FINE_CODES)}
    if set(bands) != every:
        raise ModelError(f"{where}: bands {sorted(every ^ set(bands))} missing or unknown")

    pump = []
    if not isinstance(table["pump"], list):
        raise ModelError(f"{where}: pump is not a list")
    for entry in table["pump"]:
        values = [number(field(entry, name, f"{where} pump"), name, positive=True)
                  for name in ("fref_hz", "vctrl_v", "source_a", "sink_a")]
        pump.append(tuple(values) + (number(field(entry, "zero_error_charge_c", f"{where} pump"), "zero_error_charge_c"),))
    points = {}
    for fref, vctrl, *_ in pump:
        points.setdefault(fref, set()).add(vctrl)
    if len(points) < 2 or any(len(levels) < 3 for levels in points.values()) or len(set(pump)) != len(pump):
        raise ModelError(f"{where}: pump currents need three vctrl levels at two or more reference frequencies")

    curves = []
    if not isinstance(table["charge_curves"], list) or not table["charge_curves"]:
        raise ModelError(f"{where}: charge_curves is not a list of curves")
    for entry in table["charge_curves"]:
        place = tuple(number(field(entry, name, f"{where} charge curve"), name, positive=True) for name in ("fref_hz", "vctrl_v"))
        errors, charges = ([number(value, f"charge curve {name}") for value in field(entry, name, f"{where} charge curve")]
                           for name in ("error_s", "charge_c"))
        if (len(errors) < 3 or len(errors) != len(charges) or 0.0 not in errors or charges[errors.index(0.0)] != 0
                or np.any(np.diff(errors) <= 0) or np.any(np.diff(charges) <= 0)):
            raise ModelError(f"{where}: the charge curve at {place} is short, unequal, out of order or not through zero")
        curves.append(place + (tuple(errors), tuple(charges)))

    return Parameters(corner=table["corner"], generator=table["generator"], vdd=scalars["vdd_v"],
                      rscale=scalars["rscale"], cscale=scalars["cscale"], vlo=scalars["vlo_v"], vhi=scalars["vhi_v"],
                      preset_middle=scalars["preset_middle_v"], preset_fast=scalars["preset_fast_v"],
                      icp_trim=int(table["icp_trim"]), reset_width=scalars["reset_width_s"], r_filter=r_filter,
                      c_ripple=c_ripple, c_main=c_main, bands=bands, pump=pump, curves=curves,
                      source=table.get("source", ""))


def band_curve(parameters, code):
    """Cubic f(vctrl) of one band through its tuning points."""
    voltage, frequency = parameters.bands[code]
    return np.polynomial.Polynomial.fit(voltage, frequency, 3)


def pump_at(parameters, fref, vctrl):
    """(source, sink, charge at zero error) at a reference frequency and vctrl.

    Each value is a quadratic in vctrl through the measured levels. Between
    the measured reference frequencies, current over fref is interpolated,
    and outside them it is held, as the switched-capacitor bias makes the
    current proportional to fref. The zero-error charge is interpolated
    and held as it is.
    """
    frequencies = sorted({entry[0] for entry in parameters.pump})
    scaled = []
    for frequency in frequencies:
        rows = sorted(entry for entry in parameters.pump if entry[0] == frequency)
        levels = np.array([row[1] for row in rows])
        values = np.array([row[2:] for row in rows])
        fits = [np.polyfit(levels, values[:, column], 2) for column in range(3)]
        scaled.append([np.polyval(fits[0], vctrl) / frequency, np.polyval(fits[1], vctrl) / frequency,
                       np.polyval(fits[2], vctrl)])
    scaled = np.array(scaled)
    source, sink, charge = (float(np.interp(fref, frequencies, scaled[:, column])) for column in range(3))
    return source * fref, sink * fref, charge


def loop_at(parameters, code, vctrl, fref=None, ratio=8):
    """The Loop of one band at one vctrl; the reference defaults to the one the ring locks to there."""
    curve = band_curve(parameters, code)
    ring_freq = float(curve(vctrl))
    fref = ring_freq / ratio if fref is None else fref
    source, sink, charge = pump_at(parameters, fref, vctrl)

    # the nearest measured curve, scaled to this small-signal current
    curve_fref, curve_vctrl, errors, charges = min(parameters.curves, key=lambda curve: abs(curve[0] - fref))
    scale = (source + sink) / sum(pump_at(parameters, curve_fref, curve_vctrl)[:2])
    return Loop(fref=fref, ring_gain=float(curve.deriv()(vctrl)), ring_freq=ring_freq, icp=(source + sink) / 2,
                r_filter=parameters.r_filter, c_ripple=parameters.c_ripple, c_main=parameters.c_main,
                reset_width=parameters.reset_width, ratio=ratio, source_minus_sink=source - sink,
                offset_charge=charge, charge_curve=(errors, tuple(scale * value for value in charges)))


# Tracking over a grid

GRID_POINTS = 11
REFERENCE_RANGE = (312.5e6, 625e6)


def grid_cases(parameters, bands, points=GRID_POINTS, ratio=8):
    """The loop of each band at `points` levels evenly across the middle 80%, locked to the reference the ring runs at there.

    A band whose tuning points do not cover the middle 80% fails, because its
    ends would be read off the fit outside its data. The cases must reach
    both ends of the reference range, 312.5 and 625 MHz, or the worst case
    of one end is missing.
    """
    if points < 9:
        raise ModelError(f"a grid of {points} points is too coarse for the tracking rows; at least 9 are needed")
    low, high = parameters.inner
    cases = {}
    for code in sorted(bands):
        voltage, _ = parameters.bands[code]
        if voltage[0] > low or voltage[-1] < high:
            raise ModelError(f"band {code}'s tuning points from {voltage[0]:.4f} to {voltage[-1]:.4f} V do not cover "
                             f"the middle 80%, {low:.4f} to {high:.4f} V")
        for vctrl in np.linspace(low, high, points):
            cases[code, float(vctrl)] = loop_at(parameters, code, float(vctrl), ratio=ratio)
    if not cases:
        raise ModelError("no band to take the tracking rows over")
    references = [loop.fref for loop in cases.values()]
    if min(references) > REFERENCE_RANGE[0] * 1.0001 or max(references) < REFERENCE_RANGE[1] / 1.0001:
        raise ModelError(f"the tracking cases lock to {min(references) / 1e6:.1f} to {max(references) / 1e6:.1f} MHz, "
                         f"short of {REFERENCE_RANGE[0] / 1e6:g} to {REFERENCE_RANGE[1] / 1e6:g} MHz")
    return cases


# Band search and tracking rows

COUNT_PERIODS = 64
FAST_COUNT = 66
# A retry that steps coarse down counts fine 7 first and keeps it under this count.
TOP_COUNT = 70
# Fine code that each coarse trial is counted at, as rtl/pawl_ctrl.sv's OVERLAP_FINE.
# The matched stages give nearly equal coarse steps, so it is fine 0 for all three.
OVERLAP_FINE = {1: 0, 2: 0, 3: 0}
COUNT_SLIPS = (-1, 0, 1)


def band_table(parameters):
    """Each band's frequency at the two preset levels that the search counts at."""
    table = {}
    for code in parameters.bands:
        curve = band_curve(parameters, code)
        table[code] = (float(curve(parameters.preset_middle)), float(curve(parameters.preset_fast)))
    return table


def coarse_boundaries(parameters):
    """Targets at which the search's kept coarse code changes, in Hz.

    These are each coarse trial's frequency at mid-range, where the coarse
    step flips, and for each coarse code but the top the target at which
    fine 7 counts FAST_COUNT at the fast tap, above which the search moves
    coarse up.
    """
    table = band_table(parameters)
    trials = [table[coarse, OVERLAP_FINE[coarse]][0] for coarse in range(1, COARSE_CODES)]
    ends = [table[coarse, FINE_CODES - 1][1] * COUNT_PERIODS / FAST_COUNT for coarse in range(COARSE_CODES - 1)]
    return sorted(trials + ends)


def count(table, code, tap, target, slip):
    """div8 rising edges in COUNT_PERIODS reference periods, at preset tap 0 (mid-range) or 1 (fast)."""
    return round(COUNT_PERIODS * table[code][tap] / target) + slip


def fine_search(table, coarse, target, slips=(0, 0, 0)):
    """The slowest fine code that counts at least FAST_COUNT at the fast tap, found in three steps."""
    fine = 0
    for slip, bit in zip(slips, (4, 2, 1)):
        if count(table, (coarse, fine + bit - 1), 1, target, slip) < FAST_COUNT:
            fine += bit
    return fine


def centre_code(centre, coarse):
    """The fine code that a coarse trial is counted at: one code for all, or one a coarse code."""
    return centre[coarse] if isinstance(centre, dict) else centre


def search(table, target, slips=(0, 0, 0, 0, 0), centre=None):
    """The band that the logic's search keeps for a target, each of its five counts off by its slip.

    Coarse is set bit by bit at mid-range with fine at the overlap centre,
    keeping a bit unless its count is fast. Fine follows at the fast tap.
    When even fine 7 counts under FAST_COUNT, the ring would start slow, so
    the next coarse code is searched, and at the top coarse code the search
    fails (None).
    """
    centre = OVERLAP_FINE if centre is None else centre
    coarse = 0
    for slip, bit in zip(slips[:2], (2, 1)):
        if count(table, (coarse | bit, centre_code(centre, coarse | bit)), 0, target, slip) <= COUNT_PERIODS:
            coarse |= bit
    while True:
        fine = fine_search(table, coarse, target, slips[2:])
        if fine < FINE_CODES - 1 or count(table, (coarse, fine), 1, target, slips[-1]) >= FAST_COUNT:
            return coarse, fine
        if coarse == COARSE_CODES - 1:
            return None
        coarse += 1


def retry(table, code, target, faster, slips):
    """The band after one retry: a fine step toward the limit, or at fine's end a coarse step and the fine steps again.

    Stepping coarse down, fine 7 is counted first and kept when it counts
    under TOP_COUNT, and the fine steps never move coarse back up.
    """
    coarse, fine = code
    step = 1 if faster else -1
    if 0 <= fine + step < FINE_CODES:
        return coarse, fine + step
    if not 0 <= coarse + step < COARSE_CODES:
        return None
    if not faster and count(table, (coarse + step, FINE_CODES - 1), 1, target, slips[2]) < TOP_COUNT:
        return coarse + step, FINE_CODES - 1
    return coarse + step, fine_search(table, coarse + step, target, slips[2:])


RETRIES = 2


def kept_bands(parameters, targets, centre=None):
    """{band: targets} for every band in which the search and its retries lock a target.

    Every combination of one count either way over the search's five counts
    is tried. A kept band that can't reach the target within the middle 80%
    drives vctrl to a limit, which the logic answers with a retry. The
    second return value lists (target, slips) that still fail after RETRIES,
    and the third the number of (target, slips) cases that needed a retry.
    """
    table = band_table(parameters)
    low, high = parameters.inner
    reach = {code: sorted((float(band_curve(parameters, code)(low)), float(band_curve(parameters, code)(high))))
             for code in parameters.bands}
    kept, failures, retried = {}, [], 0
    for target in targets:
        for slips in itertools.product(COUNT_SLIPS, repeat=5):
            code = search(table, target, slips, centre)
            for attempt in range(RETRIES + 1):
                if code is None or reach[code][0] <= target <= reach[code][1]:
                    break
                retried += attempt == 0
                code = retry(table, code, target, target > reach[code][1], slips) if attempt < RETRIES else None
            if code is None:
                failures.append((float(target), slips))
            else:
                kept.setdefault(code, set()).add(float(target))
    return kept, failures, retried


def tracking_cases(parameters, bands, ratio=8):
    """The loop of each band at both ends of the middle 80%, locked to the reference that the ring runs at there."""
    return {(code, vctrl): loop_at(parameters, code, vctrl, ratio=ratio) for code in sorted(bands) for vctrl in parameters.inner}


def tracking_rows(cases):
    """bw_min_pct, bw_max_pct, pm_min_deg and the range of G over the cases, with the case behind each."""
    rows = {}
    figures = {key: (period_gain(loop), bandwidth_pct(loop), phase_margin_deg(loop)) for key, loop in cases.items()}
    picks = (("period_gain_min", 0, min), ("period_gain_max", 0, max), ("bw_min_pct", 1, min), ("bw_max_pct", 1, max),
             ("pm_min_deg", 2, min))
    for name, index, pick in picks:
        key = pick(figures, key=lambda case: figures[case][index])
        rows[name] = (figures[key][index], key)
    return rows
