"""make crossings: biasgen's deck and each block's shortest bench at the architecture's crossings.

The crossings (architecture, Corners) pair a process corner with the other
end of temperature, supply or passives from its locked corner. At each one
this runs biasgen's deck (set point and the pass device's drop), the hand
decks of the other blocks, and the blocks bench standalone with the crossing's
header. The decks also run at the three locked corners, for comparison; the
blocks bench there is CI's, or `make sim-blocks`. It is not part of CI or
`make test`.

Each point's figures go to build/crossings/<point>/result.json as soon as its
runs end, and `table` gathers them into one table.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from pawl import corner as corners

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
OUT = ROOT / "build" / "crossings"
LIMITS = ROOT / "signoff" / "pawl_tune.limits.toml"
VLOW = 0.665

# name: (process corner, header overrides); "passives" are rscale and cscale together
CROSSINGS = {
    "ss_cold_p0.8": ("ss", {"vdd": 0.665, "temp": -40, "rscale": 0.8, "cscale": 0.8}),
    "ss_cold_p1.2": ("ss", {"vdd": 0.665, "temp": -40, "rscale": 1.2, "cscale": 1.2}),
    "ss_hot_p0.8": ("ss", {"vdd": 0.665, "temp": 125, "rscale": 0.8, "cscale": 0.8}),
    "ff_hot_low_p0.8": ("ff", {"vdd": 0.665, "temp": 125, "rscale": 0.8, "cscale": 0.8}),
    "ff_hot_low_p1.2": ("ff", {"vdd": 0.665, "temp": 125, "rscale": 1.2, "cscale": 1.2}),
    "ff_cold_p1.2": ("ff", {"vdd": 0.735, "temp": -40, "rscale": 1.2, "cscale": 1.2}),
}
LOCKED = {name: (name, {}) for name in ("tt", "ss", "ff")}
POINTS = LOCKED | CROSSINGS

# hand deck: the line that only a finished run prints
MARKERS = {
    "biasgen": "tran finished",
    "biasgen_iref": "RESULT failed=",
    "refrx_outbuf": "result outbuf_65",
    "div8_selgen": "RESULT failed=",
    "pfd_pump": "RESULT preset fast=1",
    "varload_cv": "vctrl 0.58 written",
    "ring_free": "freq_ghz =",
    "biasgen_setpoint": "RESULT headroom",
}
DECKS = [name for name in MARKERS if name != "biasgen_setpoint"]

# decks whose ring supply is a source: it is set to biasgen's set point at the point
VRING_DECKS = ("refrx_outbuf", "div8_selgen", "varload_cv", "ring_free")

# decks that run an aborted transient again at a finer step and print FAIL ... aborted if that fails too
RETRYING = ("div8_selgen",)

# ngspice messages that void a deck: no operating point, a broken netlist, or an aborted analysis.
# "singular matrix" alone is a warning that gmin stepping usually gets past.
FATAL = re.compile(r"transient op failed|no convergence in dc|dc solution failed|"
                   r"no such command|unable to open input file|too (few|many) parameters for subcircuit|"
                   r"undefined parameter|could not find a valid modelname|unknown subckt", re.I)
ABORTED = re.compile(r"simulation\(s\) aborted|timestep too small", re.I)

BLOCK_ROWS = ("f_low_ghz", "f_high_ghz", "overlap_pct", "gain_spread", "pushing_pct")
SHOWN = BLOCK_ROWS + ("bw_min_pct", "bw_max_pct", "pm_min_deg")


class CrossingError(ValueError):
    """A log or result that can't be read."""


# Reading what the decks print

def result_lines(text, kind):
    """[{key: value}] of every 'RESULT kind key=value ...' line, values as floats where they read as numbers."""
    found = []
    for line in re.findall(rf"(?m)^RESULT {re.escape(kind)}(?:[ \t](.*))?$", text):
        fields = {}
        for key, value in re.findall(r"(\w+)=(\S*)", line):
            try:
                fields[key] = float(value)
            except ValueError:
                fields[key] = value
        found.append(fields)
    return found


def deck_status(text, marker, returncode=0, retrying=False):
    """{'ran': bool, 'reason': str, 'failed': [the deck's own FAIL lines]} of one hand deck's log.

    A deck ran when ngspice exited cleanly, printed no fatal message and
    reached its marker, the line that only a finished run prints. An aborted
    transient voids it too, unless the deck retries aborted runs itself
    (retrying), when its own FAIL ... aborted lines say whether a retry failed.
    A deck's own checks are FAIL lines, kept apart from whether it ran.
    """
    failed = [line.strip()[5:] for line in text.splitlines() if line.startswith("FAIL ")]
    fatal = FATAL.search(text) or (None if retrying else ABORTED.search(text))
    if retrying and not fatal and any(line.endswith("aborted") for line in failed):
        return {"ran": False, "reason": "a transient aborted at both steps", "failed": failed}
    if fatal:
        return {"ran": False, "reason": fatal.group(0), "failed": failed}
    if returncode != 0:
        return {"ran": False, "reason": f"exit code {returncode}", "failed": failed}
    if marker not in text:
        return {"ran": False, "reason": f"stopped before '{marker}'", "failed": failed}
    return {"ran": True, "reason": "", "failed": failed}


def biasgen_figures(text):
    """vring at the point's supply and at 0.665 V with the full current, the pass device's drop and gate."""
    setpoint, headroom = result_lines(text, "setpoint"), result_lines(text, "headroom")
    if len(setpoint) != 1 or len(headroom) != 1:
        raise CrossingError("biasgen's deck printed no set point or headroom line")
    figures = {"vring_v": setpoint[0].get("vring_v"), "drop_mv": headroom[0].get("drop_mv"),
               "vring_full_v": headroom[0].get("vring_v"), "pass_gate_v": headroom[0].get("drive_v")}
    if not all(isinstance(value, float) for value in figures.values()):
        raise CrossingError(f"biasgen's deck printed an unreadable figure: {figures}")
    return figures


def bench_figures(text):
    """{figure: value} of the 'name = value' lines that pawl.bench prints."""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+|nan|inf)$", text)}


# Judging

def block_limits(path=LIMITS):
    """{figure: (min, max)} of the blocks rows that a crossing is held to, from the locked limits."""
    table = tomllib.loads(Path(path).read_text())
    limits = {}
    for row in table.get("spec", []):
        figure = row["figure"].split(".")
        if figure[0] == "blocks" and figure[1] in BLOCK_ROWS and not row.get("stretch"):
            limits[figure[1]] = (row.get("min"), row.get("max"))
    missing = set(BLOCK_ROWS) - set(limits)
    if missing:
        raise CrossingError(f"the limits have no row for {sorted(missing)}")
    return limits


def missed(figures, limits):
    """[reason] for each blocks row missed or not measured."""
    reasons = []
    for name, (low, high) in limits.items():
        value = figures.get(name)
        if value is None:
            reasons.append(f"{name} not measured")
        elif low is not None and not value >= low:
            reasons.append(f"{name} {value:.4g} below {low:g}")
        elif high is not None and not value <= high:
            reasons.append(f"{name} {value:.4g} above {high:g}")
    return reasons


def headroom_missed(figures, least_drop_mv=60.0):
    drop = figures.get("drop_mv")
    if drop is None:
        return ["pass device's drop not measured"]
    return [f"pass device's drop {drop:.1f} mV below {least_drop_mv:g}"] if drop < least_drop_mv else []


# Running

def prepared_deck(name, vring=None):
    """A hand deck with absolute includes, and its ring supply at vring where it has one.

    biasgen_setpoint is biasgen's deck cut after its operating points, a few
    seconds against the transient's minutes.
    """
    if name == "biasgen_setpoint":
        text = prepared_deck("biasgen")
        head, found, _ = text.partition('echo "RESULT headroom')
        if not found:
            raise CrossingError("benches/biasgen.sp has no headroom line to cut after")
        line = found + _.split("\n", 1)[0]
        return head + line + "\n.endc\n.end\n"
    text = (BENCHES / f"{name}.sp").read_text().replace("../../../circuits/", f"{ROOT}/circuits/")
    if vring is not None and name in VRING_DECKS:
        text, count = re.subn(r"(?m)^(\.param\b.*?\s)vring=0\.58(?=\s|$)", rf"\g<1>vring={vring:.4f}", text)
        if count != 1:
            raise CrossingError(f"benches/{name}.sp has {count} .param lines with vring=0.58, not one")
    return text


def run_hand(point, name, vring=None, reuse=False):
    """Run one hand deck at one point, or with reuse judge the log that an earlier run of the same deck
    text left, if the circuits have not changed since that run's commit."""
    process, overrides = POINTS[point]
    folder = OUT / point / name
    deck = prepared_deck(name, vring)
    header = corners.header(process, **dict(overrides))
    if reuse and reusable(folder, deck, header):
        text = (folder / "log.txt").read_text(errors="replace")
        status = json.loads((folder / "status.json").read_text())
        print(f"{point} {name}: kept from {status['commit']}", flush=True)
        return status, text
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("status.json", "log.txt"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / ".spiceinit").write_text(corners.spiceinit())
    (folder / "deck.sp").write_text(deck)
    started, made_at = time.time(), commit()
    with open(folder / "log.txt", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    text = (folder / "log.txt").read_text(errors="replace")
    status = deck_status(text, MARKERS[name], done.returncode, name in RETRYING)
    status["minutes"] = round((time.time() - started) / 60, 2)
    status["commit"] = made_at
    (folder / "status.json").write_text(json.dumps(status))
    print(f"{point} {name}: {'ran' if status['ran'] else 'FAILED ' + status['reason']}"
          + (f", deck checks failed: {', '.join(status['failed'])}" if status["failed"] else ""), flush=True)
    return status, text


def reusable(folder, deck, header):
    """True when folder holds a finished run of this deck text and header, made at a commit whose circuits
    are the ones in the tree now (the deck text holds the rest)."""
    try:
        status = json.loads((folder / "status.json").read_text())
        same = (folder / "deck.sp").read_text() == deck and (folder / "header.spice").read_text() == header
    except (OSError, json.JSONDecodeError):
        return False
    made_at = status.get("commit", "")
    if not same or not made_at or made_at.endswith("+changes"):
        return False
    changed = subprocess.run(["git", "diff", "--quiet", made_at, "--", "circuits"], cwd=ROOT)
    return changed.returncode == 0


# The blocks bench's decks at a crossing carry this shunt in their header. At ss and -40 C the pfd and
# cpump reset deck of the loop model (pawl.parameters.reset_deck), which has no shunt of its own, found
# no operating point; 10 Gohm gives it one, as in benches/pfd_pump.sp, and is worth under 0.1 nA a node.
CROSSING_OPTIONS = "rshunt=1e10"


def run_blocks(point, jobs):
    """The blocks bench standalone at the point's header; its figures, and the reason for any left out.

    The parts run as in pawl.bench.blocks, but a model that stops leaves the
    tuning and pushing figures in place.
    """
    from pawl import bench, measure, model, parameters
    process, overrides = POINTS[point]
    if overrides:
        setting = bench.standalone("blocks", process, overrides, tag=point, options=CROSSING_OPTIONS)
        # an unknown corner name gives the ring ramps the fastest corner's step bound
        setting = replace(setting, corner=point)
    else:
        setting = bench.standalone("blocks", process)
    setting = replace(setting, jobs=jobs)
    figures, reasons = {}, []
    try:
        span = bench.control_range(setting)
        figures |= {"vlo": span[0], "vhi": span[1]}
        bands = bench.tuning(setting, span)
        bench.write_bands(setting, bands)
        figures |= bench.tuning_figures(bands)
        code = bench.nearest_band(bands, bench.TARGET_LOOP, span)
        try:
            figures |= bench.pushing(setting, code, span)
        except (bench.BenchError, measure.MeasureError) as problem:
            reasons.append(f"pushing: {problem}")
        try:
            figures |= parameters.measure_loop(setting, span, bands, bench.run_decks)
        except (parameters.ParameterError, model.ModelError, bench.BenchError, measure.MeasureError) as problem:
            reasons.append(f"loop model: {problem}")
    except (bench.BenchError, measure.MeasureError) as problem:
        reasons.append(str(problem))
    reason = "; ".join(reasons)
    print(f"{point} blocks: " + " ".join(f"{key}={figures[key]:.4g}" for key in SHOWN if key in figures)
          + (f" ({reason})" if reason else ""), flush=True)
    return {key: float(value) for key, value in figures.items()}, reason


def run_points(plan, jobs, reuse=False):
    """Every run of the plan [(point, decks, blocks)]: the hand decks of all points on one pool, then the
    blocks benches one after another. Each point's result.json is written when its decks end, and again
    with its blocks figures."""
    results, vrings = {}, {}
    for point, decks, _ in plan:
        OUT.joinpath(point).mkdir(parents=True, exist_ok=True)
        results[point] = {"point": point, "process": POINTS[point][0], "overrides": POINTS[point][1],
                          "decks": {}, "commit": commit()}
        # biasgen's operating points alone first, for the set point that the other decks' ring supply takes
        _, text = run_hand(point, "biasgen_setpoint")
        try:
            vrings[point] = biasgen_figures(text)["vring_v"]
        except CrossingError as problem:
            vrings[point] = None
            print(f"{point}: no set point from biasgen's operating points ({problem}); the decks keep 0.58 V",
                  flush=True)
        results[point]["vring_decks_v"] = vrings[point]
    jobs_list = [(point, name) for point, decks, _ in plan for name in decks]
    left = {point: len(decks) for point, decks, _ in plan}
    lock = threading.Lock()

    def one(job):
        point, name = job
        status, text = run_hand(point, name, vrings[point], reuse)
        result = results[point]
        result["decks"][name] = status
        if name == "biasgen":
            try:
                result["biasgen"] = biasgen_figures(text)
            except CrossingError as problem:
                result["biasgen"] = {"error": str(problem)}
        with lock:
            left[point] -= 1
            if not left[point]:
                write_result(result)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, jobs_list))
    for point, decks, blocks in plan:
        if not decks:
            write_result(results[point])
        if blocks:
            figures, reason = run_blocks(point, jobs)
            results[point]["blocks"] = figures
            results[point]["blocks_stopped"] = reason
            write_result(results[point])
    return results


def write_result(result):
    path = OUT / result["point"] / "result.json"
    path.write_text(json.dumps(result, indent=1, sort_keys=True))


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return done.stdout.strip() + ("+changes" if dirty else "")


# biasgen's set point over temperature and passives

GRID_TEMPS = (-40, 25, 125)
GRID_PASSIVES = (0.8, 1.0, 1.2)


def grid_points():
    """{name: (process, overrides)} of every process corner at each temperature and passives scale."""
    return {f"{process}_t{temp}_p{scale}": (process, {"temp": temp, "rscale": scale, "cscale": scale})
            for process in LOCKED for temp in GRID_TEMPS for scale in GRID_PASSIVES}


def spreads(values):
    """{process: (least, largest)} of vring over each process corner's points."""
    found = {}
    for (process, _, _), figures in values.items():
        low, high = found.get(process, (float("inf"), float("-inf")))
        found[process] = (min(low, figures["vring_v"]), max(high, figures["vring_v"]))
    return found


def setpoint_table(values):
    """reStructuredText: vring and the drop at 0.665 V and the full current for each process, temperature
    and passives scale, and each process corner's spread of vring."""
    head = ["Process, temperature"] + [f"passives {scale}: vring (V), drop (mV)" for scale in GRID_PASSIVES]
    out = [".. list-table::", "   :header-rows: 1", "", "   * - " + "\n     - ".join(head)]
    for process in LOCKED:
        for temp in GRID_TEMPS:
            cells = [f"{process}, {temp} C"]
            for scale in GRID_PASSIVES:
                figures = values.get((process, temp, scale))
                cells.append(f"{figures['vring_v']:.4f}, {figures['drop_mv']:.1f}" if figures else "not run")
            out.append("   * - " + "\n     - ".join(cells))
    lines = [f"{process}: vring from {low:.4f} to {high:.4f} V, a spread of {1e3 * (high - low):.1f} mV"
             for process, (low, high) in spreads(values).items()]
    return "\n".join(out) + "\n\n" + "\n".join(lines) + "\n"


def run_setpoints(jobs):
    """biasgen's operating points at every grid point; {(process, temp, scale): figures}."""
    grid = grid_points()
    POINTS.update(grid)

    def one(name):
        _, text = run_hand(name, "biasgen_setpoint")
        return name, biasgen_figures(text)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = dict(pool.map(one, grid))
    values = {(process, o["temp"], o["rscale"]): done[name] for name, (process, o) in grid.items()}
    (OUT / "setpoints.json").write_text(json.dumps([[*key, figures] for key, figures in values.items()], indent=1))
    return values


# The table

def read_results(folder=OUT):
    results = {}
    for path in sorted(Path(folder).glob("*/result.json")):
        try:
            result = json.loads(path.read_text())
        except json.JSONDecodeError as problem:
            raise CrossingError(f"{path} is not a readable result: {problem}") from None
        if "point" not in result:
            raise CrossingError(f"{path} names no point")
        results[result["point"]] = result
    return results


def run_commits(result):
    """The commits of a point's runs: each deck's own, and the point's for the blocks bench."""
    found = [status.get("commit", result.get("commit", "?")) for status in result.get("decks", {}).values()]
    if "blocks" in result:
        found.append(result.get("commit", "?"))
    return list(dict.fromkeys(found)) or [result.get("commit", "?")]


def verdicts(result, limits):
    """[reason] for everything missed at one point: decks that did not run, the drop, blocks rows."""
    reasons = [f"{name} did not run ({status['reason']})" for name, status in result.get("decks", {}).items()
               if not status["ran"]]
    if "biasgen" in result:
        reasons += headroom_missed(result["biasgen"])
    if "blocks" in result:
        if result.get("blocks_stopped"):
            reasons.append(f"blocks bench stopped: {result['blocks_stopped']}")
        reasons += missed(result["blocks"], limits)
    return reasons


def shown(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def rst(results, limits):
    head = ["Point", "vring (V)", "Drop at 0.665 V (mV)", "Bands (GHz)", "Least overlap (%)", "Gain spread",
            "Pushing (%/%)", "Bandwidth (% of fref)", "Decks that did not run", "Run", "Missed"]
    out = [".. list-table::", "   :header-rows: 1", "", "   * - " + "\n     - ".join(head)]
    for point in [name for name in POINTS if name in results]:
        result = results[point]
        bias, blocks = result.get("biasgen", {}), result.get("blocks", {})
        bands = (f"{shown(blocks.get('f_low_ghz'), 3)} to {shown(blocks.get('f_high_ghz'), 3)}"
                 if "f_low_ghz" in blocks else "")
        bandwidth = (f"{shown(blocks.get('bw_min_pct'), 3)} to {shown(blocks.get('bw_max_pct'), 3)}"
                     if "bw_min_pct" in blocks else "")
        broken = ", ".join(name for name, status in result.get("decks", {}).items() if not status["ran"]) or "none"
        cells = [point, shown(bias.get("vring_v")), shown(bias.get("drop_mv"), 3), bands,
                 shown(blocks.get("overlap_pct"), 3), shown(blocks.get("gain_spread"), 3),
                 shown(blocks.get("pushing_pct"), 3), bandwidth, broken, "bias, " + ", ".join(run_commits(result)),
                 "; ".join(verdicts(result, limits)) or "-"]
        out.append("   * - " + "\n     - ".join(cells))
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="biasgen's deck, the hand decks and the blocks bench at the crossings")
    sub = parser.add_subparsers(dest="action", required=True)
    runner = sub.add_parser("run", help="run the points and write build/crossings/<point>/result.json")
    runner.add_argument("points", nargs="*", help=f"points to run, of {', '.join(POINTS)}; default: all of them. "
                                                  "The blocks bench runs at the crossings only.")
    runner.add_argument("--decks", nargs="*", default=DECKS, choices=DECKS)
    runner.add_argument("--no-blocks", action="store_true", help="leave the blocks bench out")
    runner.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    runner.add_argument("--reuse", action="store_true", help="keep the finished decks of an earlier run whose deck "
                                                            "text, header and circuits are unchanged")
    sub.add_parser("table", help="reStructuredText table of every point's result")
    setter = sub.add_parser("setpoints", help="biasgen's set point and drop over temperature and passives at "
                                              "each process corner, operating points only")
    setter.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    if args.action == "setpoints":
        try:
            print(setpoint_table(run_setpoints(args.jobs)), end="")
        except CrossingError as problem:
            print(f"crossings: {problem}", file=sys.stderr)
            return 1
        return 0

    limits = block_limits()
    if args.action == "run":
        points = args.points or list(POINTS)
        unknown = [point for point in points if point not in POINTS]
        if unknown:
            parser.error(f"unknown points {unknown}")
        # at the locked corners the blocks bench is CI's, or make sim-blocks
        plan = [(point, args.decks, point in CROSSINGS and not args.no_blocks) for point in points]
        run_points(plan, args.jobs, args.reuse)
    try:
        results = read_results()
    except CrossingError as problem:
        print(f"crossings: {problem}", file=sys.stderr)
        return 1
    print(rst(results, limits), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
