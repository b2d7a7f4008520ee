"""Command bench logic: pawl_ctrl in Icarus around the loop model, and the reset-to-lock figures."""

import argparse
import math
import os
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pawl import model

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic"
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")
TOP = "pawl_ctrl"
SEED = 7
LOCK_PERIOD_US = 1 / 312.5  # one period of the slowest reference
LOCK_STEP = 0.005
LOCK_STEPS = range(-2, 3)
LOCK_PHASES = (0.0, 2.0, 4.0, 6.0)
TARGET_LOW, TARGET_HIGH = 2.5e9, 5.0e9
BEYOND = 1.05


class LogicError(RuntimeError):
    """A simulation that could not run, or a result that can't be read."""


def sources(rtl=None):
    rtl = RTL if rtl is None else Path(rtl)
    files = sorted(rtl.glob("*.sv"))
    if not (rtl / f"{TOP}.sv").is_file():
        raise LogicError(f"no {TOP}.sv under {rtl}")
    return files


def build(folder, rtl=None):
    """Compile pawl_ctrl (from rtl/, or from `rtl`) for Icarus into folder/sim_build."""
    folder = Path(folder).resolve()
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise LogicError("Icarus (iverilog, vvp) is not installed")
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    try:
        (folder / "sim_build").mkdir(parents=True, exist_ok=True)
        runner.build(sources=sources(rtl), hdl_toplevel=TOP, build_args=["-g2012"], timescale=("1ps", "1ps"),
                     build_dir=folder / "sim_build", always=True, log_file=folder / "sim_build" / "build.log")
    except (SystemExit, Exception) as problem:
        raise LogicError(f"building {TOP} failed: {problem!r}") from problem
    return folder / "sim_build"


def simulate(build_dir, test_dir, module, model_json, environment=None):
    """One cocotb run of a test module; returns its results.xml."""
    from cocotb_tools.runner import get_runner
    model_json = Path(model_json)
    if not model_json.is_file():
        raise LogicError(f"no model file {model_json}")
    build_dir, test_dir = Path(build_dir).resolve(), Path(test_dir).resolve()
    test_dir.mkdir(parents=True, exist_ok=True)
    results = test_dir / "results.xml"
    if results.exists():
        results.unlink()
    extra = {"PAWL_MODEL_JSON": str(model_json.resolve()), **(environment or {})}
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.append(path)
    runner = get_runner("icarus")
    # Under pytest the runner exits on a failed case itself; we read results.xml instead.
    pytest_name = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        runner.test(hdl_toplevel=TOP, hdl_toplevel_lang="verilog", test_module=module, seed=SEED,
                    build_dir=build_dir, test_dir=test_dir, results_xml=str(results), extra_env=extra,
                    timescale=("1ps", "1ps"), log_file=test_dir / "sim.log")
    except SystemExit as problem:
        raise LogicError(f"the {module} run in {test_dir} stopped with exit code {problem.code}") from problem
    except Exception as problem:
        raise LogicError(f"the {module} run in {test_dir} could not start: {problem!r}") from problem
    finally:
        if pytest_name is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_name
    return results


def read_results(path):
    """(cases, failed case names) from a cocotb results.xml; a case that was skipped or errored counts as failed."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as problem:
        raise LogicError(f"cannot parse {path}: {problem}") from problem
    cases = root.findall(".//testcase")
    if not cases:
        raise LogicError(f"{path} holds no test case")
    failed = [case.get("name", "?") for case in cases
              if any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))]
    return len(cases), failed


# Reset to lock

def lock_targets(parameters):
    """(target, div8 phase, reachable) for the lock-time runs.

    Targets step 0.5% across every coarse boundary of the band table between
    2.5 and 5.0 GHz, each at four div8 phases, and one target lies past each
    end of the bands.
    """
    targets = sorted({boundary * (1 + LOCK_STEP * step) for boundary in model.coarse_boundaries(parameters)
                      for step in LOCK_STEPS})
    reachable = [(target, phase, True) for target in targets if TARGET_LOW <= target <= TARGET_HIGH
                 for phase in LOCK_PHASES]
    if not reachable:
        raise LogicError("no coarse boundary lies between 2.5 and 5.0 GHz")
    reaches = [float(model.band_curve(parameters, code)(level)) for code in parameters.bands
               for level in (parameters.vlo, parameters.vhi)]
    return reachable + [(max(reaches) * BEYOND, 0.0, False), (min(reaches) / BEYOND, 0.0, False)]


def write_lock_targets(targets, path):
    with open(path, "w") as file:
        file.write("# target_hz phase reachable\n")
        for target, phase, reachable in targets:
            file.write(f"{target:.6e} {phase:g} {int(reachable)}\n")


def read_lock_targets(path):
    """The targets that lock_figures wrote for the lock_time module."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no lock targets at {path}")
    targets = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            target, phase, reachable = float(words[0]), float(words[1]), {"1": True, "0": False}[words[2]]
            if len(words) != 3 or not math.isfinite(target) or target <= 0 or not 0 <= phase < 8:
                raise ValueError
        except (ValueError, KeyError, IndexError):
            raise LogicError(f"{path}:{number}: cannot read {line!r}") from None
        targets.append((target, phase, reachable))
    if not targets:
        raise LogicError(f"{path} holds no target")
    return targets


def lock_reduction(records):
    """lock_us and false_locks from (target_hz, phase, reachable, periods or None) records.

    lock_us is the worst reset-to-lock count of reference periods at 3.2 ns a
    period, and infinite when a reachable target never locked. false_locks
    counts unreachable targets that reported lock.
    """
    reachable = [periods for _, _, can_lock, periods in records if can_lock]
    unreachable = [periods for _, _, can_lock, periods in records if not can_lock]
    if not reachable or not unreachable:
        raise LogicError("the lock run needs reachable and unreachable targets")
    worst = math.inf if None in reachable else max(reachable)
    return {"lock_us": worst * LOCK_PERIOD_US, "false_locks": sum(periods is not None for periods in unreachable)}


def read_lock_records(path, expected):
    """Records written by the lock_time module, one a target and phase: target_hz phase reachable periods|none."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no lock records at {path}")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            target, phase = float(words[0]), float(words[1])
            reachable, periods = {"1": True, "0": False}[words[2]], words[3]
            periods = None if periods == "none" else int(periods)
            if (len(words) != 4 or not math.isfinite(target) or not 0 <= phase < 8
                    or (periods is not None and periods < 0)):
                raise ValueError
        except (ValueError, KeyError, IndexError):
            raise LogicError(f"{path}:{number}: cannot read {line!r}") from None
        records.append((target, phase, reachable, periods))
    if len(records) != expected:
        raise LogicError(f"{path} holds {len(records)} records, not {expected}")
    return records


def lock_figures(model_json_path, folder):
    """Reset to lock through pawl_ctrl around the model, across the coarse boundaries and past both ends."""
    folder = Path(folder).resolve()
    if not Path(model_json_path).is_file():
        raise LogicError(f"no model file {model_json_path}")
    folder.mkdir(parents=True, exist_ok=True)
    targets = lock_targets(model.read_parameters(model_json_path))
    targets_path = folder / "lock_targets.txt"
    write_lock_targets(targets, targets_path)
    records_path = folder / "lock_records.txt"
    if records_path.exists():
        records_path.unlink()
    build_dir = build(folder)
    results = simulate(build_dir, folder / "lock_time", "lock_time", model_json_path,
                       {"PAWL_LOCK_RECORDS": str(records_path.resolve()), "PAWL_LOCK_TARGETS": str(targets_path)})
    cases, failed = read_results(results)
    if failed:
        raise LogicError(f"lock runs that did not finish: {failed}")
    return lock_reduction(read_lock_records(records_path, len(targets)))


# The bench

def reset_unknowns(folder):
    """Outputs left unknown after reset, from the rtl branch's Icarus reset test."""
    try:
        from pawl import logic_reset
    except ImportError as problem:
        raise LogicError(f"the Icarus reset test is not there: {problem}") from problem
    try:
        return int(logic_reset.unknown_outputs(folder))
    except logic_reset.LogicResetError as problem:
        raise LogicError(f"the Icarus reset test did not run: {problem}") from problem


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def run_corner(build_dir, folder, corner, test_filter=None):
    model_json = CASES / f"model_{corner}.json"
    environment = {} if test_filter is None else {"COCOTB_TEST_FILTER": test_filter}
    results = simulate(build_dir, folder / corner, "bench_pawl_ctrl", model_json, environment)
    return read_results(results)


def patched_rtl(patch, folder):
    """A copy of rtl/ under folder with a deliberate test bug applied."""
    patch, folder = Path(patch).resolve(), Path(folder).resolve()
    if not patch.is_file():
        raise LogicError(f"no patch {patch}")
    if not patch.read_text().startswith("Deliberate test bug"):
        raise LogicError(f"{patch.name} does not say that it is a deliberate test bug")
    if (folder / "rtl").exists():
        shutil.rmtree(folder / "rtl")
    shutil.copytree(RTL, folder / "rtl")
    done = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(patch)], capture_output=True, text=True)
    if done.returncode != 0:
        raise LogicError(f"{patch.name} does not apply: {(done.stdout + done.stderr).strip()}")
    return folder / "rtl"


def slip(patch, folder, corners=CORNERS, test_filter=None):
    """The bench on a copy of the RTL with a deliberate test bug: {corner: (cases, failed case names)}."""
    folder = Path(folder).resolve()
    build_dir = build(folder, patched_rtl(patch, folder))
    return {corner: run_corner(build_dir, folder, corner, test_filter) for corner in corners}


def bench(folder, jobs):
    build_dir = build(folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner: pool.submit(run_corner, build_dir, folder, corner) for corner in CORNERS}
        outcomes = {corner: future.result() for corner, future in futures.items()}
    failures = 0
    for corner, (cases, failed) in outcomes.items():
        print(f"{corner}: {cases} cases, {len(failed)} failed", file=sys.stderr)
        for name in failed:
            print(f"  missed: {corner} {name}", file=sys.stderr)
        failures += len(failed)
    return {"failures": failures}


def main():
    parser = argparse.ArgumentParser(description="run the pawl_ctrl bench around the loop model at tt, ss and ff")
    parser.add_argument("--slip", type=Path, help="run on a copy of the RTL with this deliberate test bug instead")
    args = parser.parse_args()
    if args.slip is not None:
        return slip_main(args.slip)
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "logic" / "bench"
        if folder.exists():
            shutil.rmtree(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # one simulator at a time under signoff, which already runs a bench on every core
    jobs = max(1, int(os.environ.get("PAWL_JOBS", 1 if "SIGNOFF_DIR" in os.environ else 2)))
    started = time.time()
    status = 0
    try:
        print(f"failures = {bench(folder, jobs)['failures']}")
    except LogicError as problem:
        print(f"logic bench stopped: {problem}", file=sys.stderr)
        status = 1
    try:
        print(f"unknown_outputs = {reset_unknowns(folder / 'reset')}")
    except LogicError as problem:
        print(f"reset test stopped: {problem}", file=sys.stderr)
        status = 1
    print(f"cpu_minutes = {cpu_seconds() / 60:.3g}")
    print(f"wall_minutes = {(time.time() - started) / 60:.3g}")
    return status


def slip_main(patch):
    """Every corner of the bench on a slipped copy of the RTL; the bench must fail."""
    folder = ROOT / "build" / "logic" / "slip" / Path(patch).stem
    try:
        outcomes = slip(patch, folder)
    except LogicError as problem:
        print(f"slip run stopped: {problem}", file=sys.stderr)
        return 1
    for corner, (cases, failed) in outcomes.items():
        print(f"{corner}: {cases} cases, {len(failed)} failed")
        for name in failed:
            print(f"  failed: {corner} {name}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.3g}")
    return 0 if any(failed for _, failed in outcomes.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
