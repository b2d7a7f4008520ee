"""The loop model's parameters at one corner, from transistor decks of the blocks bench."""

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid

from pawl import bench, measure, model

FREFS = (312.5e6, 625e6)
PRESET_FREF = 625e6
GENERATOR = "pawl.bench blocks (pawl/parameters.py), from its window deck, ring ramps, bias, reset and pump decks"

# biasgen from dc; its pump reference must move less than BIAS_DRIFT over the last BIAS_CHECK periods.
# At ff 5 ps stops Newton within the first few ns, and 3.5 ps gave the 2 ps snapshot within 0.03 mV.
BIAS_PERIODS = 40
BIAS_STEPS = (5e-12, 3.5e-12, 2e-12)
BIAS_CHECK = 4
BIAS_DRIFT = 1e-3

# pump decks, one comparison a reference period, its error in seconds
# The curve's errors under SMALL are there because a small lead turns the leading side's reset
# runt into a full pulse and shortens the other side's, which gives them more than their share of charge.
SMALL = 10e-12
LEVEL_ERRORS = (0.0, SMALL, -SMALL, 0.0)
CURVE_ERRORS = (0.0, SMALL, -SMALL, 1.5e-12, -1.5e-12, 3e-12, -3e-12, 5e-12, -5e-12, 30e-12, -30e-12, 100e-12,
                -100e-12, 0.0)
PUMP_STEP = 2e-12
WINDOW_EDGE = 10e-12
WINDOW_LEAD = 100e-12
WINDOW_TAIL = 30e-12

RESET_PERIODS = 3
WINDOW = (-200e-12, 300e-12)


class ParameterError(ValueError):
    """A parameter deck whose output can't be reduced."""


# Stimulus helpers

def comparison_time(index, fref):
    """The reference edge of period index, as the reference source of bench.top() places it."""
    return (0.25 + index) / fref + 10e-12


def pwl(points):
    return "pwl(" + " ".join(f"{when:.9g} {value}" for when, value in points) + ")"


def pulses(starts, width, edge=20e-12):
    """Points of a 0-to-vdd pulse train, each pulse `width` long between its edges' midpoints.

    A pulse no longer than its edges would put the pwl's time points out of
    order, which ngspice only warns about, so it fails here.
    """
    points = [(0, 0)]
    for start, length in zip(starts, np.broadcast_to(width, len(starts))):
        if length <= edge:
            raise ParameterError(f"a pulse of {length * 1e12:.3f} ps is no longer than its {edge * 1e12:.3g} ps edges")
        points += [(start - edge / 2, 0), (start + edge / 2, "{vdd}"), (start + length - edge / 2, "{vdd}"),
                   (start + length + edge / 2, 0)]
    return points


def driven(name, points, node):
    """A pwl source through 50 ohm and a kit inverter pair onto node."""
    return [f"V{name} {name}_source 0 {pwl(points)}", f"R{name} {name}_source {name}_line 50",
            f"N{name}_n1 {name}_mid {name}_line 0 0 nmos_lvt nfin=2 l=21n",
            f"N{name}_p1 {name}_mid {name}_line vdd vdd pmos_lvt nfin=2 l=21n",
            f"N{name}_n2 {node} {name}_mid 0 0 nmos_lvt nfin=4 l=21n",
            f"N{name}_p2 {node} {name}_mid vdd vdd pmos_lvt nfin=4 l=21n",
            f"Cw_{name} {node} 0 {{cwire}}"]


def reference(fref):
    period = 1 / fref
    return ["Vsupply vdd 0 {vdd}",
            f"Vref ref_source 0 pulse(0 {{vdd}} {period / 4:.9g} 20p 20p {period / 2 - 20e-12:.9g} {period:.9g})",
            "Rref ref_source ref_in 50",
            # a pad on the 50 ohm input, as the step stalled there at ff; it adds 1 ps to a 20 ps edge
            "Cpad ref_in 0 20f",
            "Xrefrx ref_in refp refn vring vdd 0 refrx",
            "Xbias refp 0 0 0 vdd iref itimer vring vdd 0 biasgen",
            "Nitimer itimer itimer vdd vdd pmos_lvt nfin=4 l=84n",
            f"Rring vring 0 {0.585 / bench.RING_AMPS:.4g}"]


def bias_nodes(setting):
    return ["vring"] + [f"xbias.{node}" for node in bench.local_nodes(setting, "biasgen")]


# Bias and preset deck

def bias_deck(setting, fref, preset, step=None):
    """refrx and biasgen from dc under the reference, with cpump (pump off, preset on) or its reference diode alone.

    The switched-capacitor bias settles within BIAS_PERIODS, and its nodes are
    read at the end, at the same reference phase as time zero, to start the
    pump decks. With the preset, the filter is driven to mid-range and then
    to the fast tap, each read at the end of its half.
    """
    period = 1 / fref
    stop = BIAS_PERIODS * period
    half = stop / 2
    guess = 0.45 * setting.vdd
    lines = reference(fref)
    if preset:
        lines += [
            "Xpump 0 vdd 0 vdd iref 0 vdd fast 0 0 vcp vctrl vc_lo vc_hi vdd 0 cpump",
            "Xfilter vcp vctrl 0 lfilter",
            "Cw_vcp vcp 0 {cwire}",
            "Cw_vctrl vctrl 0 {cwire}",
            f"Vfast fast_driver 0 {bench.driver([(0, 0), (half, 1)])}",
            "Rfast fast_driver fast 1k",
            f".ic v(xpump.dummy)={guess:.4f} v(vctrl)={guess:.4f} v(vcp)={guess:.4f}",
            f".meas tran preset_middle find v(vctrl) at={half - 1e-12:.9g}",
            f".meas tran preset_fast find v(vctrl) at={stop - 1e-12:.9g}",
            f".meas tran middle_drift find v(vctrl) at={half - period - 1e-12:.9g}",
            f".meas tran fast_drift find v(vctrl) at={stop - period - 1e-12:.9g}",
        ]
    else:
        lines += ["Niref iref iref vdd vdd pmos_lvt nfin=32 l=84n", "Cw_iref iref 0 {cwire}"]
    lines += [f".ic v(refp)=0 v(refn)=0.58 v(xrefrx.refb)={setting.vdd}",
              ".option gmin=1e-10 rshunt=1e9",
              f".meas tran iref_end find v(iref) at={stop:.9g}",
              f".meas tran iref_before find v(iref) at={stop - BIAS_CHECK * period:.9g}"]
    lines += [f".meas tran snap{index} find v({node}) at={stop:.9g}" for index, node in enumerate(bias_nodes(setting))]
    return (bench.prologue(setting, f"biasgen settling at {fref / 1e6:g} MHz" + (", preset levels" if preset else ""))
            + "\n".join(lines) + "\n"
            + bench.control(f"tran {step or BIAS_STEPS[0]:.3g} {stop:.9g} 0 {step or BIAS_STEPS[0]:.3g}", "bias.txt v(iref)"))


def bias_run(setting, fref, run_decks, preset):
    """((folder, log), step) of the bias deck at the first of BIAS_STEPS at which Newton does not stop on the reference input.

    signoff voids a run whose output quotes an ngspice abort, so the retry is
    reported only as the step that the caller prints.
    """
    name = f"bias_{fref / 1e6:g}"
    for step in BIAS_STEPS:
        try:
            return run_decks(setting, {name: bias_deck(setting, fref, preset, step)})[name], step
        # the bench's own BenchError, a RuntimeError, which may come from a second copy of its module
        except RuntimeError as problem:
            if "timestep too small" not in str(problem).lower() or step == BIAS_STEPS[-1]:
                raise


def bias_levels(setting, text, preset):
    """Snapshot of biasgen's nodes, and the two preset levels if the deck had them, from a bias deck's log."""
    drift = bench.printed(text, "iref_end") - bench.printed(text, "iref_before")
    if abs(drift) > BIAS_DRIFT:
        raise ParameterError(f"biasgen has not settled: the pump reference moved {1e3 * drift:.2f} mV "
                             f"over the last {BIAS_CHECK} reference periods")
    snapshot = {node: bench.printed(text, f"snap{index}") for index, node in enumerate(bias_nodes(setting))}
    presets = {}
    for name, before in (("preset_middle", "middle_drift"), ("preset_fast", "fast_drift")) if preset else ():
        presets[name] = bench.printed(text, name)
        # the preset must have settled by the end of its half
        if abs(presets[name] - bench.printed(text, before)) > 1e-3:
            raise ParameterError(f"{name} still moved by {1e3 * (presets[name] - bench.printed(text, before)):.2f} mV "
                                 f"in its last reference period")
    return snapshot, presets


# Reset width deck

def reset_deck(setting, level):
    """The pfd with ref and fb from matched drivers and no skew, loaded by cpump with vcp and vctrl held.

    An ideal sink stands in for biasgen's reference current, because only the
    pump's input load matters here.
    """
    fref = FREFS[-1]
    period = 1 / fref
    starts = [comparison_time(index, fref) for index in range(1, RESET_PERIODS + 1)]
    stop = starts[-1] + period / 2
    lines = ["Vsupply vdd 0 {vdd}", f"Iref iref 0 {bench.IREF_NOMINAL}"]
    lines += driven("pfd_ref", pulses(starts, period / 2), "ref")
    lines += driven("pfd_fb", pulses(starts, period / 2), "fb")
    lines += driven("win", pulses([start + WINDOW[0] for start in starts], WINDOW[1] - WINDOW[0]), "win")
    lines += ["Xpfd ref fb win vdd 0 up upb dn dnb in_window vdd 0 pfd",
              "Xpump dn dnb up upb iref vdd 0 0 0 0 vcp vctrl vc_lo vc_hi vdd 0 cpump",
              f"Vhold_cp vcp 0 {level:.4f}", f"Vhold_ctrl vctrl 0 {level:.4f}",
              ".ic v(xpfd.up_state)=0 v(xpfd.dn_state)=0",
              # with en high and win low the pump's latches hold, so they start as the preset leaves them
              ".ic v(xpump.held)=0 v(xpump.carry)=0 v(xpump.skip)=0"]
    vectors = "v(up) v(dn)"
    return (bench.prologue(setting, "pfd reset width with no skew")
            + "\n".join(lines) + "\n"
            + f".save {vectors}\n"
            + bench.control(f"tran 2p {stop:.9g} 0 2p", f"reset.txt {vectors}")), starts


def reset_width(folder, vdd, starts):
    """Mean width of the up and dn pulses at half supply over the last two comparisons."""
    t, (up, dn) = measure.read_wrdata(folder / "reset.txt", 2, single_scale=True)
    widths = []
    for signal in (up, dn):
        rises = measure.crossings(t, signal, vdd / 2, "rise")
        falls = measure.crossings(t, signal, vdd / 2, "fall")
        for start in starts[-2:]:
            rise = rises[(rises > start - 100e-12) & (rises < start + 100e-12)]
            fall = falls[(falls > start) & (falls < start + 200e-12)]
            if len(rise) != 1 or len(fall) != 1:
                raise ParameterError(f"no single up or dn pulse near {start * 1e9:.3f} ns in {folder}")
            widths.append(fall[0] - rise[0])
    if max(widths) - min(widths) > 5e-12:
        raise ParameterError(f"up and dn reset pulses differ: {np.round(np.array(widths) * 1e12, 2)} ps")
    return float(np.mean(widths))


# Pump deck

def pump_deck(setting, fref, level, width, snapshot, errors):
    """biasgen under the reference, started from its settled snapshot, and the pfd and cpump into lfilter from level.

    The pfd compares two matched drivers, as in the reset deck, with fb
    leading by each comparison's error, so it makes its own reset pulses as
    in the loop. A positive error is a fast ring, which turns on the source.

    The filter is held at level through the operating point and released
    half a period before the first comparison. We let the pump drive the
    real filter rather than a held vcp, because each pulse lifts the ripple
    capacitor and the current falls with the headroom that is left.
    """
    period = 1 / fref
    times = [comparison_time(index, fref) for index in range(1, len(errors) + 1)]
    stop = times[-1] + period / 2 + 20e-12
    release = times[0] - 0.6 * period
    lines = reference(fref)
    references, feedback = detector_edges(times, errors)
    lines += driven("pfd_ref", pulses(references, period / 2), "ref")
    lines += driven("pfd_fb", pulses(feedback, period / 2), "fb")
    # win as selgen opens it, from half a 5 GHz cycle before the earlier edge to past the
    # reset, so the charge is held on cpump's sampling capacitor and committed after it
    opens = [time - abs(error) - WINDOW_LEAD for time, error in zip(times, errors)]
    lines += driven("win", pulses(opens, [2 * abs(error) + WINDOW_LEAD + width + WINDOW_TAIL for error in errors],
                                  WINDOW_EDGE), "win")
    # the pfd's dn, a fast ring, drives the pump's source, as in pawl_tune
    lines += ["Xpfd ref fb win vdd 0 up upb dn dnb in_window vdd 0 pfd",
              "Xpump dn dnb up upb iref vdd 0 0 win 0 vcp vctrl vc_lo vc_hi vdd 0 cpump",
              "Xfilter vcp vctrl 0 lfilter",
              "Cw_vcp vcp 0 {cwire}",
              "Cw_vctrl vctrl 0 {cwire}",
              f"Vhold hold 0 {level:.4f}",
              f"Vrelease release 0 pwl(0 1 {release:.9g} 1 {release + 1e-12:.9g} 0)",
              "Shold_cp hold vcp release 0 hold_switch",
              "Shold_ctrl hold vctrl release 0 hold_switch",
              ".model hold_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e12",
              ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in snapshot.items())
              + " v(refp)=0 v(refn)=0.58 " + f"v(xrefrx.refb)={setting.vdd} v(xpfd.up_state)=0 v(xpfd.dn_state)=0",
              # the pump's latches as in lock, where every window clears them
              ".ic v(xpump.held)=0 v(xpump.carry)=0 v(xpump.skip)=0",
              ".option gmin=1e-10 rshunt=1e9"]
    vectors = "v(vcp) v(vctrl)"
    return (bench.prologue(setting, f"pump charge at {fref / 1e6:g} MHz from vctrl {level:.3f} V")
            + "\n".join(lines) + "\n"
            + f".save {vectors}\n"
            + bench.control(f"tran {PUMP_STEP:.3g} {stop:.9g} 0 {PUMP_STEP:.3g}", f"pump.txt {vectors}")), times


def detector_edges(times, errors):
    """(ref, fb) rising edges of the pfd's drivers for comparisons at times; a positive error brings fb early."""
    return list(times), [time - error for time, error in zip(times, errors)]


def period_charges(folder, fref, times, capacitors):
    """Charge that the pump put on the filter in each reference period, centred on its comparison, C.

    capacitors are the totals at vcp and at vctrl, so the filter's charge is
    read from the two node voltages at the middle of each idle half period.
    """
    t, (ripple, control) = measure.read_wrdata(folder / "pump.txt", 2, single_scale=True)
    period = 1 / fref
    bounds = [time - period / 2 for time in times] + [times[-1] + period / 2]
    if t[0] > bounds[0] or t[-1] < bounds[-1]:
        raise ParameterError(f"{folder}: the run does not cover the comparisons from {times[0] * 1e9:.3f} ns on")
    stored = capacitors[0] * np.interp(bounds, t, ripple) + capacitors[1] * np.interp(bounds, t, control)
    return np.diff(stored)


def pump_response(errors, charges):
    """{error: charge} of one deck, each against the zero-error periods before and after it, interpolated.

    The zero-error charge itself is returned under error 0.
    """
    errors = np.asarray(errors, dtype=float)
    zeros = np.nonzero(errors == 0)[0]
    if len(errors) != len(charges) or len(zeros) < 2 or zeros[0] != 0 or zeros[-1] != len(errors) - 1:
        raise ParameterError("a pump schedule must start and end with zero-error periods")
    response = {0.0: float(np.mean(np.asarray(charges)[zeros]))}
    for index in np.nonzero(errors)[0]:
        before, after = zeros[zeros < index][-1], zeros[zeros > index][0]
        baseline = np.interp(index, [before, after], [charges[before], charges[after]])
        response[float(errors[index])] = float(charges[index] - baseline)
    return response


def small_signal(response):
    """(source, sink, zero-error charge) from the response to errors of +-SMALL."""
    source, sink = response[SMALL] / SMALL, -response[-SMALL] / SMALL
    if min(source, sink) <= 0:
        raise ParameterError(f"pump currents {source:.4g} and {sink:.4g} A are not both positive")
    return source, sink, response[0.0]


def charge_curve(response):
    """(errors, charges) of the pump's net charge less its zero-error charge, which must rise with the error."""
    errors = sorted(response)
    charges = [0.0 if error == 0 else response[error] for error in errors]
    if np.any(np.diff(charges) <= 0):
        raise ParameterError(f"pump charge does not rise with the error: {np.round(np.array(charges) * 1e15, 3)} fC")
    return errors, charges


# Ring load deck

# The pump decks have no ring, but in the loop the ring's varactors sit on vctrl beside Cmain. This deck
# holds the free ring at the locked vctrl, steps vctrl by the loop's travel and back, and reads the charge
# that the vctrl source gives at each step. The charge is read at the ring's rising edges, so its ripple
# drops out, and each side of a step gets a straight line over LOAD_WINDOW, the later one LOAD_GAP after it.
LOAD_STEPS = (8e-9, 16e-9)
LOAD_STOP = 21e-9
LOAD_EDGE = 0.2e-9
LOAD_WINDOW = 3e-9
LOAD_GAP = 1e-9
LOAD_CYCLES = 8
LOAD_RESIDUAL = 0.05
LOAD_AGREEMENT = 0.2


def ring_load_deck(setting, code, vctrl, travel):
    """The ring on biasgen's vring, in one band, with vctrl stepped from vctrl by travel and back."""
    up, down = LOAD_STEPS
    level = vctrl + travel
    force = (f"pwl(0 {vctrl:.6g} {up:.6g} {vctrl:.6g} {up + LOAD_EDGE:.6g} {level:.6g} {down:.6g} {level:.6g} "
             f"{down + LOAD_EDGE:.6g} {vctrl:.6g})")
    step = bench.step_for(bench.fastest(setting.corner, *code))
    vectors = "v(fbp) i(Vforce)"
    return (bench.prologue(setting, f"ring load on vctrl, coarse {code[0]} fine {code[1]}")
            + bench.ring_stimulus(setting, *code, force)
            + f".save {vectors}\n"
            + bench.control(f"tran {step:.6g} {LOAD_STOP:.6g} 0 {step:.6g}", f"load.txt {vectors}"))


def ring_load(folder, travel):
    """The ring's capacitance on vctrl over the travel, F, the mean of the step up and the step down.

    ngspice gives a source's current into its positive node, so the charge
    that the source pushes into vctrl on a rising step reads negative.
    """
    t, (ring, current) = measure.read_wrdata(folder / "load.txt", 2, single_scale=True)
    edges = measure.cubic_crossings(t, ring, (ring.max() + ring.min()) / 2, "rise")
    charge = np.interp(edges, t, cumulative_trapezoid(current, t, initial=0))
    loads = []
    for when, sign in zip(LOAD_STEPS, (1, -1)):
        middle = when + LOAD_EDGE / 2
        fits, residual = [], 0.0
        for start in (when - LOAD_WINDOW, when + LOAD_GAP):
            inside = (edges > start) & (edges < start + LOAD_WINDOW)
            if inside.sum() < LOAD_CYCLES:
                raise ParameterError(f"the ring in {folder} made {inside.sum()} rising edges from {start * 1e9:.3g} ns, "
                                     f"fewer than {LOAD_CYCLES}")
            fit = np.polyfit(edges[inside], charge[inside], 1)
            residual = max(residual, np.abs(charge[inside] - np.polyval(fit, edges[inside])).max())
            fits.append(fit)
        jump = np.polyval(fits[1], middle) - np.polyval(fits[0], middle)
        if residual > LOAD_RESIDUAL * abs(jump):
            raise ParameterError(f"the vctrl charge in {folder} strays {residual * 1e15:.4f} fC from a line around the "
                                 f"step at {when * 1e9:.3g} ns, against a step of {jump * 1e15:.4f} fC")
        loads.append(-jump / (sign * travel))
    if min(loads) <= 0 or abs(loads[0] - loads[1]) > LOAD_AGREEMENT * np.mean(loads):
        raise ParameterError(f"the ring's load on vctrl reads {loads[0] * 1e15:.2f} fF on the step up and "
                             f"{loads[1] * 1e15:.2f} fF on the step down")
    return float(np.mean(loads))


# Filter

def header_params(path):
    """{name: value} of the .param lines in a corner header, as signoff and pawl.corner write it."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise ParameterError(f"can't read the corner header: {problem}") from None
    values = {}
    for line in re.findall(r"(?im)^\s*\.param\s+(.*)$", text):
        # name=value pairs, with or without spaces around the sign
        words = re.sub(r"\s*=\s*", "=", line.split("$")[0]).split()
        for word in words:
            name, sign, value = word.partition("=")
            if not sign or not name or not value:
                raise ParameterError(f"garbled .param line in {path}: {line.strip()!r}")
            values[name.lower()] = value.strip("{}'\"")
    return values


def header_value(setting, name):
    """A parameter that the setting's decks ran with, read from its corner header.

    Under signoff the environment also holds it as SIGNOFF_<NAME>. The two
    must agree, because the decks read the header and a model that takes the
    other value mixes two corners (the pump at one cscale, the filter at another).
    """
    values = header_params(setting.header)
    if name not in values:
        raise ParameterError(f"the corner header {setting.header} sets no {name}")
    value = spice_number(values[name])
    variable = f"SIGNOFF_{name.upper()}"
    if variable in setting.environment:
        stated = spice_number(setting.environment[variable])
        if not math.isclose(stated, value, rel_tol=1e-9, abs_tol=1e-21):
            raise ParameterError(f"the corner header sets {name}={values[name]} but {variable} is "
                                 f"{setting.environment[variable]}: the run's decks and its environment disagree")
    return value


def passive_scales(setting):
    """rscale and cscale that the setting's decks ran with."""
    return header_value(setting, "rscale"), header_value(setting, "cscale")


def wire_load(setting):
    """cwire that the setting's decks ran with, F."""
    return header_value(setting, "cwire")


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not found:
        raise ParameterError(f"not a SPICE number: {text!r}")
    return float(found.group(1)) * UNITS.get(found.group(2), 1.0)


def filter_values(setting):
    """The filter's R, ripple C and main C from the cell netlist, at the corner's scales.

    The ripple capacitance is lfilter's plus cpump's sampling capacitor, which
    the commit switch puts on vcp for all but the window of each period.
    """
    text = setting.netlist.read_text()
    sample = re.search(r"(?im)^Csample\s+\S+\s+\S+\s+\{([^*}]+)\*cscale\}", text)
    if not sample:
        raise ParameterError("the cell netlist has no sampling capacitor Csample in cpump")
    # signoff writes the cells without the params: keyword, so the defaults are the name=value words
    header = re.search(r"(?im)^\.subckt\s+lfilter\s+(.*)$", text)
    if not header:
        raise ParameterError("the cell netlist has no lfilter")
    values = dict(item.split("=", 1) for item in header.group(1).replace("params:", " ").split() if "=" in item)
    missing = {"r_filter", "c_ripple", "c_main"} - set(values)
    if missing:
        raise ParameterError(f"lfilter has no parameter {sorted(missing)}")
    rscale, cscale = passive_scales(setting)
    return (spice_number(values["r_filter"]) * rscale,
            (spice_number(values["c_ripple"]) + spice_number(sample.group(1))) * cscale,
            spice_number(values["c_main"]) * cscale, rscale, cscale)


# Parameter file

def curve_points(band, count=21):
    low, high = band["fit"].domain
    voltage = np.linspace(low, high, count)
    return [round(float(value), 6) for value in voltage], [float(value) for value in band["fit"](voltage)]


def parameter_table(setting, span, bands, presets, width, pump, curves, filter_parts):
    r_filter, c_ripple, c_main, rscale, cscale = filter_parts
    rows = []
    for (coarse, fine), band in sorted(bands.items()):
        voltage, frequency = curve_points(band)
        rows.append({"coarse": coarse, "fine": fine, "vctrl_v": voltage, "freq_hz": frequency})
    return {
        "generator": GENERATOR,
        "corner": setting.corner,
        "vdd_v": setting.vdd,
        "rscale": rscale,
        "cscale": cscale,
        "vlo_v": span[0],
        "vhi_v": span[1],
        "preset_middle_v": presets["preset_middle"],
        "preset_fast_v": presets["preset_fast"],
        "icp_trim": 2,
        "reset_width_s": width,
        "filter": {"r_ohm": r_filter, "c_ripple_f": c_ripple, "c_main_f": c_main},
        "bands": rows,
        "pump": [{"fref_hz": fref, "vctrl_v": level, "source_a": source, "sink_a": sink, "zero_error_charge_c": charge}
                 for (fref, level), (source, sink, charge) in sorted(pump.items())],
        "charge_curves": [{"fref_hz": fref, "vctrl_v": level, "error_s": errors, "charge_c": charges}
                          for (fref, level), (errors, charges) in sorted(curves.items())],
    }


# The blocks bench's part

TARGETS = np.geomspace(2.5e9, 5.0e9, 700)


def measure_loop(setting, span, bands, run_decks):
    """Run the parameter decks, write model.json and return the tracking rows.

    run_decks is the bench's own runner, so that a failed deck raises the
    bench's error.
    """
    middle = sum(span) / 2
    reset_text, starts = reset_deck(setting, middle)
    done = run_decks(setting, {"reset": reset_text})
    steps = []
    for fref in FREFS:
        done[f"bias_{fref / 1e6:g}"], step = bias_run(setting, fref, run_decks, fref == PRESET_FREF)
        steps.append(step)
    width = reset_width(done["reset"][0], setting.vdd, starts)
    levels = {fref: bias_levels(setting, done[f"bias_{fref / 1e6:g}"][1], fref == PRESET_FREF) for fref in FREFS}
    presets = levels[PRESET_FREF][1]

    decks, times, schedules = {}, {}, {}
    for fref in FREFS:
        for level in (span[0], middle, span[1]):
            name = f"pump_{fref / 1e6:g}_{level:.3f}"
            schedules[name] = CURVE_ERRORS if level == middle else LEVEL_ERRORS
            decks[name], times[name] = pump_deck(setting, fref, level, width, levels[fref][0], schedules[name])
    done = run_decks(setting, decks)
    filter_parts = filter_values(setting)
    cwire = wire_load(setting)
    capacitors = (filter_parts[1] + cwire, filter_parts[2] + cwire)
    pump, curves = {}, {}
    for fref in FREFS:
        for level in (span[0], middle, span[1]):
            name = f"pump_{fref / 1e6:g}_{level:.3f}"
            response = pump_response(schedules[name], period_charges(done[name][0], fref, times[name], capacitors))
            pump[fref, level] = small_signal(response)
            if level == middle:
                curves[fref, level] = charge_curve(response)

    table = parameter_table(setting, span, bands, presets, width, pump, curves, filter_parts)
    path = setting.folder / "model.json"
    path.write_text(json.dumps(table, indent=1) + "\n")
    parameters = model.read_parameters(path)

    kept, failures, retried = model.kept_bands(parameters, TARGETS)
    if not kept:
        raise ParameterError("the search keeps no band that reaches a target between 2.5 and 5.0 GHz")
    rows = model.tracking_rows(model.grid_cases(parameters, kept))
    report = [f"{name} {value:.5g} at band {key[0]}, vctrl {key[1]:.4f} V" for name, (value, key) in rows.items()]
    cases = len(TARGETS) * len(model.COUNT_SLIPS) ** 5
    report += [f"kept bands {sorted(kept)}",
               f"search cases {cases}, needing a retry {retried}, failing after {model.RETRIES} retries {len(failures)}",
               f"targets failing {sorted({round(target / 1e9, 4) for target, _ in failures})}"]
    (setting.folder / "model_rows.txt").write_text("\n".join(report) + "\n")
    figures = {name: value for name, (value, _) in rows.items()}
    figures |= {f"icp_{fref / 1e6:g}mhz_{side}_ua": 1e6 * pump[fref, middle][index]
                for fref in FREFS for index, side in enumerate(("source", "sink"))}
    figures |= {f"icp_{fref / 1e6:g}mhz_100ps_ua": 1e6 * (curves[fref, middle][1][-1] - curves[fref, middle][1][0]) / 200e-12
                for fref in FREFS}
    figures["reset_width_ps"] = 1e12 * width
    figures["bias_step_ps"] = 1e12 * max(steps)
    return figures


# Recorded band tables

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DRIFT_POINTS = 11


def recorded_table(corner, folder=CASES):
    return Path(folder) / f"model_{corner}.json"


def table_drift_pct(own_path, recorded_path, points=DRIFT_POINTS):
    """Largest difference of a band table's frequencies from the recorded table's at the same corner, in %.

    Every band is compared at `points` levels across the part of the middle
    80% that both tables' points cover, so neither curve is extrapolated.
    """
    own, recorded = model.read_parameters(own_path), model.read_parameters(recorded_path)
    if own.corner != recorded.corner:
        raise model.ModelError(f"{recorded_path} is the table of {recorded.corner}, not of {own.corner}")
    worst = 0.0
    for code in sorted(own.bands):
        low = max(own.inner[0], recorded.inner[0], own.bands[code][0][0], recorded.bands[code][0][0])
        high = min(own.inner[1], recorded.inner[1], own.bands[code][0][-1], recorded.bands[code][0][-1])
        if not low < high:
            raise model.ModelError(f"band {code} of {own_path} and {recorded_path} share no control range to compare")
        grid = np.linspace(low, high, points)
        ratio = model.band_curve(own, code)(grid) / model.band_curve(recorded, code)(grid)
        worst = max(worst, 100 * float(np.abs(ratio - 1).max()))
    return worst


def run_folder_table(run, corner):
    """model.json of the blocks bench at one corner in a finished run folder, standalone or signoff's."""
    run = Path(run)
    candidates = [run / corner / "model.json", run / "blocks" / corner / "model.json",
                  run / "spec" / "blocks" / corner / "model.json"]
    candidates += sorted(run.glob(f"*/spec/blocks/{corner}/model.json"))
    found = [path for path in candidates if path.is_file()]
    if not found:
        raise ParameterError(f"{run} holds no model.json of the blocks bench at {corner}")
    return found[0]


def source_commit():
    """The commit of the circuits and benches, marked when they have changes not committed."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "circuits", "pawl"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as problem:
        raise ParameterError(f"can't read the commit that makes the tables: {problem}") from None
    return commit + (" with changes not committed" if changed else "")


def fresh_table(corner):
    """Run the blocks bench standalone at one corner and return its model.json."""
    done = subprocess.run([sys.executable, "-m", "pawl.bench", "blocks", "--corner", corner], cwd=ROOT)
    if done.returncode != 0:
        raise ParameterError(f"the blocks bench at {corner} stopped with exit code {done.returncode}")
    return ROOT / "build" / "bench" / "blocks" / corner / "model.json"


def record_table(path, corner, output, source):
    """Write the blocks bench's model.json as a recorded table that names its source."""
    parameters = model.read_parameters(path)
    if parameters.corner != corner:
        raise ParameterError(f"{path} is the table of {parameters.corner}, not of {corner}")
    table = json.loads(Path(path).read_text())
    table.pop("source", None)
    table = {"source": source} | table
    target = recorded_table(corner, output)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(table, indent=1) + "\n")
    model.read_parameters(target)
    return target


def tables(corners, output, run=None, table_of=fresh_table):
    """Recorded band tables of the logic bench, from a finished run folder or from fresh blocks runs."""
    commit = source_commit()
    written = []
    for corner in corners:
        path = run_folder_table(run, corner) if run else table_of(corner)
        how = "from a finished run folder" if run else "from a standalone run"
        source = f"make tables, blocks bench at {corner}, schematic, {how}, recorded at commit {commit}"
        written.append(record_table(path, corner, output, source))
    return written


def main():
    parser = argparse.ArgumentParser(description="record the logic bench's band tables from the blocks bench")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--output", type=Path, default=CASES)
    parser.add_argument("--run", type=Path, help="a finished run folder to take the tables from, instead of new runs")
    args = parser.parse_args()
    try:
        for path in tables(args.corners, args.output, args.run):
            print(path)
    except (ParameterError, model.ModelError) as problem:
        print(f"tables: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
