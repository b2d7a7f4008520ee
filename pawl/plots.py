"""Plots for the docs, from the files that the blocks and loop benches leave in their run folders."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from pawl import lockrun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots"
SIGNOFF = ROOT / "build" / "signoff" / "pawl_tune" / "spec"


def tuning(path, out, corner):
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 4:
        raise ValueError(f"{path}: expected columns coarse fine vctrl_v f_ghz")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 0.9, 4))
    for coarse in range(4):
        for fine in range(8):
            rows = table[(table[:, 0] == coarse) & (table[:, 1] == fine)]
            if len(rows):
                axes.plot(rows[:, 2], rows[:, 3], color=colours[coarse], label=f"coarse {coarse}" if fine == 0 else None)
    axes.axhspan(2.5, 5.0, color="0.9", zorder=0)
    axes.set(xlabel="vctrl (V), middle 80% of the control range", ylabel="ring frequency (GHz)",
             title=f"Ring tuning, 32 bands, blocks bench at {corner} (schematic)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def lock(path, out, corner, label="loop bench"):
    """Detector error and vctrl by reference period after the pump turns on, from the run's record."""
    record = lockrun.read_record(path)
    periods = np.arange(len(record.errors))
    figure, axes = plt.subplots(figsize=(6.5, 3.8), dpi=100)
    axes.plot(periods, record.errors * 1e12, marker=".", markersize=4, color="tab:blue")
    axes.axhline(0, color="0.5", linewidth=0.8)
    step = record.step_index()
    if step is not None:
        axes.axvline(step - 0.5, color="0.3", linestyle="--", linewidth=0.8)
        axes.annotate("reference 2% slower", (step - 0.5, 0.06), xycoords=("data", "axes fraction"),
                      xytext=(-4, 0), textcoords="offset points", ha="right", va="bottom", fontsize=8)
    axes.set(xlabel="reference period after the pump turns on", ylabel="error at the detector, fb late (ps)",
             title=f"Lock and step at 5 GHz, {label} at {corner} (schematic)")
    control = axes.twinx()
    control.plot(periods, record.vctrl, color="tab:orange")
    control.set_ylabel("vctrl (V)", color="tab:orange")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description="make the docs' plots from bench run folders")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--blocks", type=Path, help="run folder of the blocks bench")
    parser.add_argument("--loop", type=Path, help="run folder of the loop bench")
    parser.add_argument("--record", type=Path, help="a loop run's periods.txt, in place of the loop run folder")
    parser.add_argument("--label", default="loop bench", help="the run, for the lock plot's title")
    parser.add_argument("--only", choices=("tuning", "lock"), help="make one plot alone")
    args = parser.parse_args()
    blocks = args.blocks or SIGNOFF / "blocks" / args.corner
    record = args.record or (args.loop or SIGNOFF / "loop" / args.corner) / "loop" / "periods.txt"
    OUT.mkdir(parents=True, exist_ok=True)
    if args.only != "lock":
        tuning(blocks / "tuning.txt", OUT / f"tuning_{args.corner}.png", args.corner)
    if args.only != "tuning":
        lock(record, OUT / f"lock_{args.corner}.png", args.corner, args.label)


if __name__ == "__main__":
    main()
