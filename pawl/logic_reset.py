"""Icarus reset test of pawl_ctrl: the count of unknown outputs after reset."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTBENCH = ROOT / "tests" / "rtl" / "reset_tb.sv"
TOP = "reset_tb"

# Every figure the testbench prints at its end, each exactly once
SUMMARY = ("resets", "unreached_states", "samples", "unknown_outputs")
OUTPUT_PORTS = 11
LINE = re.compile(r"^(\w+) = (.*)$")


class LogicResetError(RuntimeError):
    """The reset test could not be built or run, or its output is missing or garbled."""


@dataclass
class ResetResult:
    resets: int
    unreached_states: int
    samples: int
    unknown_outputs: int


def parse_summary(text):
    """The testbench's closing figures from its output.

    unreached_state lines name states the testbench could not steer the logic
    into; any of them, or a summary that is short, repeated or not numeric, fails.
    """
    values = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in SUMMARY:
            continue
        name, value = match.groups()
        if name in values:
            raise LogicResetError(f"{name} is printed twice")
        try:
            values[name] = int(value)
        except ValueError:
            raise LogicResetError(f"{name} is not a count: {value!r}") from None
    missing = [name for name in SUMMARY if name not in values]
    if missing:
        raise LogicResetError(f"the run ended without {', '.join(missing)}")
    result = ResetResult(**values)
    if result.unreached_states:
        raise LogicResetError(f"the testbench did not reach {result.unreached_states} sequencer states")
    if result.samples <= 0 or result.resets <= 0:
        raise LogicResetError(f"the testbench took {result.samples} samples over {result.resets} resets")
    if not 0 <= result.unknown_outputs <= result.samples * OUTPUT_PORTS:
        raise LogicResetError(f"unknown_outputs = {result.unknown_outputs} does not fit {result.samples} samples")
    return result


def run(folder, rtl=RTL, testbench=TESTBENCH):
    """Build and run the reset test in `folder`; return its ResetResult."""
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    absent = [name for name, path in tools.items() if path is None]
    if absent:
        raise LogicResetError(f"{' and '.join(absent)} not found")
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise LogicResetError(f"no SystemVerilog sources in {rtl}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    build = subprocess.run([tools["iverilog"], "-g2012", "-s", TOP, "-o", str(image), str(testbench),
                            *map(str, sources)], capture_output=True, text=True)
    (folder / "build.txt").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise LogicResetError(f"iverilog failed: {(build.stdout + build.stderr).strip()}")

    done = subprocess.run([tools["vvp"], "-n", str(image)], capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "log.txt").write_text(log)
    if done.returncode != 0:
        raise LogicResetError(f"vvp exited with {done.returncode}; see {folder / 'log.txt'}")
    if "$finish called" not in log:
        raise LogicResetError(f"the simulation did not reach its end; see {folder / 'log.txt'}")
    return parse_summary(log)


def unknown_outputs(folder=None):
    """The count of unknown output samples after reset, for the logic bench."""
    if folder is not None:
        return run(folder).unknown_outputs
    with tempfile.TemporaryDirectory(prefix="logic_reset_") as scratch:
        return run(scratch).unknown_outputs


def main():
    parser = argparse.ArgumentParser(description="Icarus reset test of pawl_ctrl")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "rtl" / "reset")
    args = parser.parse_args()
    try:
        result = run(args.folder)
    except LogicResetError as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    print(f"samples = {result.samples}\nunknown_outputs = {result.unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
