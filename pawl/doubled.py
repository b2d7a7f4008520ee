"""Every bench at every corner with the wire loads doubled, and the table of nominal against doubled figures."""

import argparse
import csv
import math
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "pawl_tune.toml"
DOUBLED_CWIRE = 0.3e-15
CORNERS = ("tt", "ss", "ff")


class TableError(ValueError):
    """A figure file that is missing, garbled or short of a row."""


def configuration(path=CONFIG):
    """The rows and benches of the configuration, its included limits first."""
    table = tomllib.loads(path.read_text())
    included = tomllib.loads((ROOT / table["include"]).read_text()) if "include" in table else {}
    return (included.get("spec", []) + table.get("spec", []),
            included.get("bench", []) + table.get("bench", []))


def corner_benches(benches):
    """The benches that a transistor corner bears on; cwire means nothing to the others."""
    return [bench["name"] for bench in benches if "no_corners" not in bench]


def read_values(path):
    """{(row, corner): value} from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no figure file at {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                values[line["row"], line["where"]] = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: unreadable value {line.get('value')!r} for {line.get('row')}") from None
    if not values:
        raise TableError(f"{path} holds no figures")
    return values


def margin(row, value):
    """Distance of the figure inside its limit, negative when it misses; None for a row without a bound."""
    gaps = []
    if "max" in row:
        gaps.append(row["max"] - value)
    if "min" in row:
        gaps.append(value - row["min"])
    return min(gaps) if gaps else None


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def table_lines(rows, nominal, doubled, benches):
    """Rows of the corner benches; a row measured in the nominal run but not in the doubled one is an error."""
    lines = []
    for row in rows:
        if row["figure"].split(".")[0] not in benches:
            continue
        for corner in row.get("corners", CORNERS):
            key = row["name"], corner
            if key not in nominal:
                continue
            if key not in doubled:
                raise TableError(f"the doubled run has no figure for {row['name']} at {corner}")
            before, after = nominal[key], doubled[key]
            gap = margin(row, after)
            lines.append({"row": row["name"], "corner": corner, "limit": limit_text(row), "unit": row.get("unit", ""),
                          "nominal": before, "doubled": after, "margin": gap, "nominal_margin": margin(row, before),
                          "stretch": bool(row.get("stretch")), "missed": gap is not None and gap < 0})
    if not lines:
        raise TableError("the nominal run has no figure for any row")
    return lines


def shown(value):
    if value is None:
        return ""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    return f"{value:.4g}"


def rst(lines):
    """One line a row: nominal and doubled figures at each corner, and the least margin of each run."""
    head = ["Row", "Limit", *(f"{corner}, nominal / doubled" for corner in CORNERS), "Least margin, nominal",
            "Least margin, doubled", "Note"]
    out = [".. list-table::", "   :header-rows: 1", ""]
    out.append("   * - " + "\n     - ".join(head))
    for name in dict.fromkeys(line["row"] for line in lines):
        group = [line for line in lines if line["row"] == name]
        at = {line["corner"]: line for line in group}
        pairs = [f"{shown(at[c]['nominal'])} / {shown(at[c]['doubled'])}" if c in at else "not run" for c in CORNERS]
        gaps = [line["margin"] for line in group if line["margin"] is not None]
        before = [line["nominal_margin"] for line in group if line["nominal_margin"] is not None]
        notes = [f"missed at {line['corner']}" for line in group if line["missed"]]
        if group[0]["stretch"]:
            notes.append("stretch")
        unit = f" {group[0]['unit']}" if group[0]["unit"] else ""
        cells = [name, group[0]["limit"] + unit, *pairs, shown(min(before)) if before else "-",
                 shown(min(gaps)) if gaps else "-", ", ".join(notes) or "-"]
        out.append("   * - " + "\n     - ".join(cells))
    return "\n".join(out) + "\n"


def run(jobs, out):
    _, benches = configuration()
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *corner_benches(benches),
               "--at", f"cwire={DOUBLED_CWIRE:g}", "--out", str(out), "-j", str(jobs)]
    print(" ".join(command))
    return subprocess.run(command, cwd=ROOT).returncode


def main():
    parser = argparse.ArgumentParser(description="rerun the benches with every cwire doubled, or tabulate such a run")
    sub = parser.add_subparsers(dest="action", required=True)
    runner = sub.add_parser("run", help="every corner bench at every corner with cwire doubled")
    runner.add_argument("--jobs", type=int, default=2)
    runner.add_argument("--out", type=Path, default=ROOT / "build" / "doubled")
    tabler = sub.add_parser("table", help="reStructuredText table of nominal against doubled figures")
    tabler.add_argument("nominal", type=Path, help="spec/values.csv of the nominal run")
    tabler.add_argument("doubled", type=Path, help="spec/values.csv of the doubled run")
    args = parser.parse_args()

    if args.action == "run":
        return run(args.jobs, args.out)
    rows, benches = configuration()
    try:
        lines = table_lines(rows, read_values(args.nominal), read_values(args.doubled), corner_benches(benches))
        print(rst(lines), end="")
    except TableError as problem:
        print(f"doubled-load table: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
