"""Corner headers for running the benches by hand, outside signoff."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pawl_tune.limits.toml"


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def header(name, **overrides):
    """The same lines that signoff writes into $SIGNOFF_HEADER: models, temperature and parameters."""
    corner = corners()[name]
    kit = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
    if not kit.is_file():
        raise FileNotFoundError(f"no ASAP7 model file at {kit}")
    params = {"vdd": corner["vdd"], **corner.get("params", {}), **overrides}
    lines = [f".include {kit}", ".option seed=1", f".temp {overrides.pop('temp', corner['temp'])}"]
    lines += [f".param {key}={value}" for key, value in params.items() if key != "temp"]
    return "\n".join(lines) + "\n"


def spiceinit():
    kit = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    return f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {kit}\n"


def main():
    parser = argparse.ArgumentParser(description="write a corner header and .spiceinit into a run folder")
    parser.add_argument("corner", choices=sorted(corners()))
    parser.add_argument("folder", type=Path)
    parser.add_argument("--set", action="append", default=[], help="NAME=VALUE, such as vdd=0.665 or temp=-40")
    args = parser.parse_args()
    overrides = dict(item.split("=", 1) for item in args.set)
    args.folder.mkdir(parents=True, exist_ok=True)
    (args.folder / "header.spice").write_text(header(args.corner, **overrides))
    (args.folder / ".spiceinit").write_text(spiceinit())
    print(args.folder / "header.spice")


if __name__ == "__main__":
    sys.exit(main())
