#!/usr/bin/env python3
"""Plots of the drive sweep, the model's PAE in back-off and the wake-up at one corner, from a whole sign-off run."""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from pameas import rawfile, settle  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]


def table(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} is empty")
    return {key: [float(row[key]) for row in rows] for key in rows[0]}


def sign(figure):
    figure.text(0.995, 0.005, "drawn by scripts/plot_curves.py", fontsize=5, ha="right", va="bottom", alpha=0.6)


def finish(axis, xlabel, ylabel):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)


def drive(run, corner, out):
    figure, (power, efficiency) = plt.subplots(1, 2, figsize=(8, 3.2))
    for state, style in (("ff", "-"), ("bo", "--")):
        data = table(run / "drive" / corner / f"{state}.csv")
        label = state.upper()
        power.plot(data["pin_dbm"], data["pout_dbm"], style, label=f"Pout {label}")
        power.plot(data["pin_dbm"], data["gain_db"], style, label=f"gain {label}")
        efficiency.plot(data["pout_dbm"], data["pae_pct"], style, label=label)
    finish(power, "Pin (dBm)", "dBm, dB")
    finish(efficiency, "Pout (dBm)", "PAE (%)")
    figure.suptitle(f"drive sweep, {corner}, extracted core", fontsize=9)
    figure.tight_layout()
    sign(figure)
    figure.savefig(out, dpi=80)


def backoff(run, corner, out):
    with open(run / "model" / corner / "sweep.csv") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError("the model bench's sweep is empty")
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for state, color in (("ff", "C0"), ("bo", "C1")):
        for source, style in (("model", "-"), ("transistor", "o")):
            chosen = [row for row in rows if row["state"] == state and row["source"] == source]
            # the cubic's output falls again past its peak; only the rising part is a transfer curve
            rising = [float(b["pout_dbm"]) > float(a["pout_dbm"]) for a, b in zip(chosen, chosen[1:])] + [False]
            chosen = chosen[:rising.index(False) + 1]
            chosen = [row for row in chosen if -1 <= float(row["backoff_db"]) <= 12]
            axis.plot([float(row["backoff_db"]) for row in chosen], [float(row["pae_pct"]) for row in chosen],
                      style, color=color, markersize=4, label=f"{state.upper()}, {source}")
    axis.invert_xaxis()
    finish(axis, "output back-off from full-power P1dB (dB)", "PAE (%)")
    axis.set_title(f"PAE in back-off, {corner}, model fitted to the extracted core", fontsize=9)
    figure.tight_layout()
    sign(figure)
    figure.savefig(out, dpi=80)


def wake(run, corner, out):
    plot = rawfile.read_one(run / "wake" / corner / "wake.raw", "transient")
    time = plot["time"]
    start, stop = 2.99e-6, 3.4e-6
    inside = (time >= start) & (time <= stop)
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for node, label in (("gp", "class-AB gate"), ("cgp", "cascode gate")):
        for copy, style in (("xff", "-"), ("xbo", "--")):
            values = settle.core_gate(plot, copy, node)[inside]
            axis.plot((time[inside] - 3e-6) * 1e9, values, style, label=f"{label}, {copy[1:].upper()}")
    finish(axis, "time from EN rising (ns)", "V")
    axis.set_title(f"wake-up after EN low for 3 us, {corner}, extracted core", fontsize=9)
    figure.tight_layout()
    sign(figure)
    figure.savefig(out, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "stepload_pa" / "spec"))
    parser.add_argument("--model-run", help="run folder of the model bench, if not that of --run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    run = pathlib.Path(args.run)
    out = pathlib.Path(args.out)
    try:
        drive(run, args.corner, out / f"drive_{args.corner}.png")
        backoff(pathlib.Path(args.model_run or run), args.corner, out / f"backoff_{args.corner}.png")
        wake(run, args.corner, out / f"wake_{args.corner}.png")
    except (OSError, ValueError, KeyError, rawfile.RawFileError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
