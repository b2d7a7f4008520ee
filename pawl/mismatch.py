"""Seeded threshold mismatch for transistor netlists, and the pump's seed run at ss near vhi."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pawl import bench, corner as corners

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

# Threshold offset of a one-fin device, falling as one over the root of the fins.
# Length is not counted, which is pessimistic for the long devices.
SIGMA_ONE_FIN = 15e-3


class MismatchError(ValueError):
    """A netlist that cannot be given its draws, or a seed run that gave no figure."""


def sigma_for(fins, sigma_one_fin=SIGMA_ONE_FIN):
    return sigma_one_fin / math.sqrt(fins)


@dataclass
class Draw:
    path: str
    device: str
    fins: float
    sigma: float
    value: float


# Netlist structure

def logical_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """Split a netlist into top-level items and subcircuits.

    Items are ("line", text), ("control", text) or ("subckt", name). Subcircuits map a lower-case
    name to (header, body lines). Lines inside .control are kept as they are.
    """
    items = []
    subcircuits = {}
    current = None
    in_control = False
    for line in logical_lines(text):
        word = line.split()[0].lower() if line.split() else ""
        if in_control:
            items.append(("control", line))
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
            items.append(("control", line))
        elif word == ".subckt":
            if current is not None:
                raise MismatchError(f"nested .subckt in {current}")
            tokens = line.split()
            if len(tokens) < 2:
                raise MismatchError(f"unparsed line: {line!r}")
            current = tokens[1].lower()
            if current in subcircuits:
                raise MismatchError(f"subcircuit {current} is defined twice")
            subcircuits[current] = (line, [])
            items.append(("subckt", current))
        elif word == ".ends":
            if current is None:
                raise MismatchError(".ends without .subckt")
            current = None
        elif current is not None:
            subcircuits[current][1].append(line)
        else:
            items.append(("line", line))
    if current is not None:
        raise MismatchError(f"subcircuit {current} has no .ends")
    return items, subcircuits


def instance_target(line):
    """Index and name of the subcircuit an X line calls."""
    tokens = line.split()
    named = [index for index, token in enumerate(tokens) if "=" in token or token.lower() == "params:"]
    end = named[0] if named else len(tokens)
    if end < 3:
        raise MismatchError(f"unparsed instance line: {line!r}")
    return end - 1, tokens[end - 1].lower()


def is_instance(line):
    return line[:1].lower() == "x"


def is_transistor(line):
    return line[:1].lower() in "mn" and len(line.split()) > 1


def fins_of(line):
    match = re.search(r"(?i)(?:^|\s)nfin\s*=\s*(\S+)", line)
    if not match:
        raise MismatchError(f"device without nfin: {line.split()[0]}")
    try:
        fins = float(match.group(1))
    except ValueError:
        raise MismatchError(f"nfin is not a number in {line.split()[0]}: {match.group(1)}") from None
    if not fins > 0:
        raise MismatchError(f"nfin must be positive in {line.split()[0]}")
    return fins


# Draws

def apply_mismatch(text, names, seed, sigma_one_fin=SIGMA_ONE_FIN):
    """Give every transistor of each named subcircuit its own delvtrand.

    Each instance of a named subcircuit, and of every subcircuit below it,
    becomes its own copy, so two instances never share a draw. Parents that
    lead to a named subcircuit are copied per instance as well. A positive
    delvtrand makes either device stronger. Returns the new text and the
    draws in netlist order, which is fixed for a given text and seed.
    """
    wanted = [name.lower() for name in names]
    if not wanted:
        raise MismatchError("no subcircuit named")
    items, subcircuits = parse(text)
    missing = [name for name in wanted if name not in subcircuits]
    if missing:
        raise MismatchError(f"subcircuit not in the netlist: {', '.join(missing)}")

    generator = np.random.default_rng(seed)
    draws = []
    copies = {name: [] for name in subcircuits}
    reached = set()
    leads = {}

    def leads_to_named(name, trail=()):
        if name in leads:
            return leads[name]
        if name in trail:
            raise MismatchError(f"subcircuit {name} instances itself")
        found = name in wanted
        for line in subcircuits[name][1]:
            if is_instance(line):
                child = instance_target(line)[1]
                if child in subcircuits and leads_to_named(child, trail + (name,)):
                    found = True
        leads[name] = found
        return found

    def rewrite_instance(line, path, drawn):
        index, child = instance_target(line)
        if child not in subcircuits:
            if drawn:
                raise MismatchError(f"{line.split()[0]} in {path or 'the top level'} calls {child}, which is not defined")
            return line
        if re.search(r"(?i)(?:^|\s)m\s*=", line) and (drawn or leads_to_named(child)):
            raise MismatchError(f"{line.split()[0]} uses m=, which cannot carry one draw per copy")
        name = expand(child, f"{path}.{line.split()[0]}".lstrip("."), drawn)
        tokens = line.split()
        tokens[index] = name
        return " ".join(tokens)

    def expand(name, path, inherited):
        drawn = inherited or name in wanted
        if not drawn and not leads_to_named(name):
            return name
        if name in wanted:
            reached.add(name)
        copy = f"{name}_mc{len(copies[name]) + 1}"
        header, body = subcircuits[name]
        tokens = header.split()
        tokens[1] = copy
        lines = [" ".join(tokens)]
        for line in body:
            if is_instance(line):
                line = rewrite_instance(line, path, drawn)
            elif drawn and is_transistor(line):
                if re.search(r"(?i)delvtrand", line):
                    raise MismatchError(f"{line.split()[0]} in {name} already has delvtrand")
                if re.search(r"(?i)(?:^|\s)m\s*=", line):
                    raise MismatchError(f"{line.split()[0]} in {name} uses m=")
                fins = fins_of(line)
                sigma = sigma_for(fins, sigma_one_fin)
                value = float(generator.normal(0.0, sigma))
                draws.append(Draw(path=path, device=line.split()[0], fins=fins, sigma=sigma, value=value))
                line = f"{line} delvtrand={value:.6e}"
            lines.append(line)
        lines.append(f".ends {copy}")
        copies[name].append("\n".join(lines))
        return copy

    # walk from the top level first, so every copy exists before the text is written
    top = [rewrite_instance(content, "", False) if kind == "line" and is_instance(content) else content
           for kind, content in items]

    out = []
    for (kind, content), line in zip(items, top):
        if kind == "subckt":
            header, body = subcircuits[content]
            out += [header, *body, f".ends {content}", *copies[content]]
        else:
            out.append(line)

    unreached = [name for name in wanted if name not in reached]
    if unreached:
        raise MismatchError(f"subcircuit never instanced: {', '.join(unreached)}")
    return "\n".join(out) + "\n", draws


def inline_circuits(text, folder=CIRCUITS):
    """Replace every .include of a file in the circuits folder with its text."""
    def replace(match):
        path = Path(match.group(1))
        if path.parent.name == folder.name:
            local = folder / path.name
            if not local.is_file():
                raise MismatchError(f"no circuit file {path.name}")
            return local.read_text()
        return match.group(0)
    return re.sub(r"(?im)^\s*\.include\s+(\S+)\s*$", replace, text)


# Drawn decks for the command benches

def drawn_deck(setting, title, lines, blocks, seed, levels=()):
    """A deck on the setting's header and cell netlist, written out with the top-level lines.

    Every device of the named blocks gets its draw for the seed, and seed
    None draws nothing. levels are files of circuits/ that the lines
    instance above the cells (ring.sp), put in before the draws so that
    their children are copied per instance. Returns the deck, without its
    .control block, and the draws.
    """
    text = setting.netlist.read_text() + "".join((CIRCUITS / name).read_text() for name in levels)
    text += "\n" + lines
    draws = []
    if seed is not None:
        text, draws = apply_mismatch(text, blocks, seed)
    return f"* {title}\n.include {setting.header}\n" + text, draws


def write_draws(folder, draws):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "draws.txt").write_text("".join(f"{draw.path}.{draw.device} nfin={draw.fins:g} sigma={draw.sigma:.4e} "
                                              f"delvtrand={draw.value:.6e}\n" for draw in draws))


def worst_seed(results, key="static_ps"):
    """The seed whose figure under key is largest in magnitude."""
    if not results:
        raise MismatchError("no seed results")
    return max(results, key=lambda seed: abs(results[seed][key]))


# The pump's seed run

PUMP_BENCH = ROOT / "benches" / "pfd_pump.sp"
PUMP_BLOCKS = ["pfd", "cpump"]
SEEDS = list(range(1, 11))
ICP_NOMINAL = 100e-6

PUMP_CONTROL = """.control
set noaskquit
alterparam t_first=0.5n
alterparam hold_fraction={fraction}

* up and dn currents 15 to 35 ps into long pulses, sampling node held
* The detector's dn drives the pump's source, as in the IP.
alterparam hold_sample=1
alterparam skew=-100p
reset
tran 1p 0.75n 0 1p
meas tran t_up when v(dn)=0.35 rise=1
let t_from = t_up + 15p
let t_to = t_up + 35p
meas tran up_current avg i(Vhold) from=$&t_from to=$&t_to
set up_value = $&up_current
alterparam skew=100p
reset
tran 1p 0.75n 0 1p
meas tran t_dn when v(up)=0.35 rise=1
let t_from = t_dn + 15p
let t_to = t_dn + 35p
meas tran dn_current avg i(Vhold) from=$&t_from to=$&t_to
let up_a = $up_value
let dn_a = -dn_current
print up_a dn_a

* reset width and net charge at zero skew, sampling node free
alterparam hold_sample=0
alterparam skew=0
reset
tran 1p 2.05n 0 1p
meas tran charge integ i(Vhold) from=0.3n to=1.9n
meas tran up_width trig v(up) val=0.35 rise=1 targ v(up) val=0.35 fall=1
meas tran dn_width trig v(dn) val=0.35 rise=1 targ v(dn) val=0.35 fall=1
let zero_skew_ps = 1e12*charge/{icp}
print zero_skew_ps
.endc

.end
"""

PUMP_MEASURES = ["t_up", "up_current", "t_dn", "dn_current", "up_a", "dn_a", "charge", "up_width", "dn_width",
                 "zero_skew_ps"]


def pump_deck(seed, fraction, bench_text=None, blocks=PUMP_BLOCKS):
    """The pump bench with its own control block and every device of the blocks drawn for the seed."""
    text = inline_circuits(PUMP_BENCH.read_text() if bench_text is None else bench_text)
    head, separator, _ = text.partition("\n.control")
    if not separator:
        raise MismatchError("the pump bench has no .control block")
    drawn, draws = apply_mismatch(head + "\n", blocks, seed)
    return drawn + PUMP_CONTROL.format(fraction=fraction, icp=ICP_NOMINAL), draws


def seed_figures(values):
    """Current spread and static error of one seed from its printed measures."""
    up, dn = values["up_a"], values["dn_a"]
    if not (up > 0 and dn > 0):
        raise MismatchError(f"up {up:.4g} A and dn {dn:.4g} A must both be positive")
    widths = (values["up_width"], values["dn_width"])
    if not all(5e-12 < width < 60e-12 for width in widths):
        raise MismatchError(f"reset pulse widths {widths[0]:.4g} s and {widths[1]:.4g} s are not a reset pulse")
    reset_width = sum(widths) / 2
    spread = (up - dn) / ((up + dn) / 2)
    return {"up_ua": up * 1e6, "dn_ua": dn * 1e6, "spread_pct": 100 * spread, "reset_ps": reset_width * 1e12,
            "static_ps": spread * reset_width * 1e12, "zero_skew_ps": values["zero_skew_ps"]}


def read_seed(log_text, where):
    fatal = bench.FATAL.search(log_text)
    if fatal:
        raise MismatchError(f"{where}: {fatal.group(0).strip()}")
    failed = {match.group(1).lower() for match in re.finditer(r"(?im)^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!",
                                                                 log_text)}
    values = {}
    for match in re.finditer(r"(?im)^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", log_text):
        values[match.group(1).lower()] = float(match.group(2))
    bad = [name for name in PUMP_MEASURES if name in failed or name not in values]
    if bad:
        raise MismatchError(f"{where}: no value for {', '.join(bad)}")
    return seed_figures(values)


def run_seed(folder, corner, seed, fraction, blocks=PUMP_BLOCKS):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corners.header(corner))
    (folder / ".spiceinit").write_text(corners.spiceinit())
    deck, draws = pump_deck(seed, fraction, blocks=blocks)
    (folder / "deck.sp").write_text(deck)
    write_draws(folder, draws)
    setting = bench.Setting(corner=corner, vdd=corners.corners()[corner]["vdd"], folder=folder.parent,
                            header=folder / "header.spice", netlist=folder / "deck.sp",
                            environment={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    try:
        _, text = bench.run_deck(setting, folder.name, deck)
    except bench.BenchError as problem:
        raise MismatchError(str(problem)) from None
    return read_seed(text, f"seed {seed}")


def summary(results):
    spreads = np.array([figures["spread_pct"] for figures in results.values()])
    static = np.array([figures["static_ps"] for figures in results.values()])
    charge = np.array([figures["zero_skew_ps"] for figures in results.values()])
    worst = worst_seed(results)
    return {"spread_mean_pct": spreads.mean(), "spread_sigma_pct": spreads.std(ddof=1),
            "static_sigma_ps": static.std(ddof=1), "worst_seed": worst,
            "worst_static_ps": results[worst]["static_ps"],
            "worst_zero_skew_ps": charge[np.argmax(np.abs(charge))]}


def table(results):
    columns = ["seed", "up (uA)", "dn (uA)", "up-dn (%)", "reset (ps)", "static (ps)", "zero skew (ps)"]
    lines = ["  ".join(f"{name:>14}" for name in columns)]
    for seed, figures in results.items():
        row = [seed, figures["up_ua"], figures["dn_ua"], figures["spread_pct"], figures["reset_ps"],
               figures["static_ps"], figures["zero_skew_ps"]]
        lines.append(f"{row[0]:>14}  " + "  ".join(f"{value:>14.3f}" for value in row[1:]))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="pump and pfd mismatch over fixed seeds, vctrl near vhi")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--fraction", type=float, default=0.8, help="vctrl as a fraction of vdd")
    parser.add_argument("--seeds", type=int, nargs="+", default=SEEDS)
    parser.add_argument("--blocks", nargs="+", default=PUMP_BLOCKS, choices=PUMP_BLOCKS, help="blocks given draws")
    args = parser.parse_args()

    base = ROOT / "build" / "mismatch" / "_".join(["pump"] + ([] if args.blocks == PUMP_BLOCKS else args.blocks)) / args.corner
    jobs = bench.worker_count(1)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {seed: pool.submit(run_seed, base / f"seed_{seed}", args.corner, seed, args.fraction, args.blocks)
                   for seed in args.seeds}
        try:
            results = {seed: future.result() for seed, future in futures.items()}
        except MismatchError as problem:
            print(f"pump seeds stopped: {problem}", file=sys.stderr)
            return 1

    print(f"{' and '.join(args.blocks)} at {args.corner}, vctrl at {args.fraction} of vdd, threshold sigma "
          f"{SIGMA_ONE_FIN * 1e3:g} mV over root nfin, seeds {args.seeds[0]} to {args.seeds[-1]}")
    print(table(results))
    for name, value in summary(results).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
