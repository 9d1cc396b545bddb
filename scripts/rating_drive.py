#!/usr/bin/env python3
"""Largest source level at which every device stays within the kit's operating ratings, per corner, outside CI."""

import argparse
import csv
import pathlib
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from pameas import spice  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
TOP_LEVEL = 16
TOP_SWING = 2.2696
COARSE_STEP = 2
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$")
WORST = re.compile(r"^\* worst device (\S+) across (\S+),")
PRINT = threading.Lock()


class SearchError(RuntimeError):
    pass


def swing(level):
    return TOP_SWING * 10 ** ((level - TOP_LEVEL) / 20)


def deck(core, level):
    text = (ROOT / "benches" / "stress.sp").read_text()
    text, includes = re.subn(r"^\.include cells/pa_core\.sp$", f".include {core}", text, flags=re.M)
    text, params = re.subn(r"^\.param swing=\S+$", f".param swing={swing(level):.6g}", text, flags=re.M)
    if includes != 1 or params != 1:
        raise SearchError("benches/stress.sp has not exactly one include of cells/pa_core.sp and one swing parameter")
    return text


def measure(corner, level, core, base, keep):
    """peak_to_rating and its worst device at one level. The raw file is deleted unless kept."""
    folder = base / corner / f"{level}dbm"
    start = time.monotonic()
    spice.run(spice.with_header(deck(core, level), corner), folder)
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "stress_post.py"), str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise SearchError(f"stress post failed in {folder}: {post.stderr.strip()}")
    figures = {}
    device = None
    for line in post.stdout.splitlines():
        if match := FIGURE.match(line):
            figures[match.group(1)] = float(match.group(2))
        elif match := WORST.match(line):
            device = match.groups()
    if "peak_to_rating" not in figures or device is None:
        raise SearchError(f"stress post in {folder} printed no peak_to_rating or worst device")
    if not keep:
        (folder / "stress.raw").unlink()
    result = {"corner": corner, "level_dbm": level, "swing_v": round(swing(level), 6),
              "peak_to_rating": figures["peak_to_rating"], "peak_worst_v": figures.get("peak_worst_v"),
              "bank_vmin_v": figures.get("bank_vmin_v"), "device": device[0], "pair": device[1],
              "wall_s": round(time.monotonic() - start)}
    with PRINT:
        print(f"{corner} {level} dBm: peak_to_rating {result['peak_to_rating']:.4f}, "
              f"{result['device']} across {result['pair']}, {result['wall_s']} s", file=sys.stderr, flush=True)
    return result


def search(corner, core, base, keep, lowest, tried):
    """Coarse steps down from the top level until a pass, then 1 dB steps down from the last fail."""

    def passes(level):
        tried.append(measure(corner, level, core, base, keep))
        return tried[-1]["peak_to_rating"] <= 1

    level = TOP_LEVEL
    if passes(level):
        return level
    while True:
        failing = level
        level -= COARSE_STEP
        if level < lowest:
            raise SearchError(f"peak_to_rating stays above 1 down to {failing} dBm")
        if passes(level):
            break
    for between in range(failing - 1, level, -1):
        if passes(between):
            return between
    return level


def one(corner, core, base, keep, lowest):
    tried = []
    try:
        return corner, search(corner, core, base, keep, lowest, tried), tried, ""
    except (spice.SimulationError, SearchError, OSError) as error:
        return corner, None, tried, str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="run only these corners")
    parser.add_argument("--core", default=str(ROOT / "build" / "layout" / "pa_core_merged.spice"),
                        help="netlist of pa_core, the extracted one by default")
    parser.add_argument("--dir", default=str(ROOT / "build" / "rating_drive"))
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=2, help="corners run side by side")
    parser.add_argument("--lowest", type=int, default=0, help="lowest source level tried, dBm")
    parser.add_argument("--keep-raw", action="store_true", help="keep each run's stress.raw (about 0.4 GB)")
    args = parser.parse_args(argv)
    core = pathlib.Path(args.core).resolve()
    if not core.is_file():
        parser.error(f"no netlist {args.core}")
    base = pathlib.Path(args.dir).resolve()
    corners = args.corner or CORNERS

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda corner: one(corner, core, base, args.keep_raw, args.lowest), corners))

    base.mkdir(parents=True, exist_ok=True)
    columns = ["corner", "level_dbm", "swing_v", "peak_to_rating", "peak_worst_v", "bank_vmin_v",
               "device", "pair", "wall_s"]
    with open(base / "results.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        for _, _, tried, _ in results:
            writer.writerows(tried)

    failed = []
    for corner, level, tried, error in results:
        print(f"* {corner}")
        for row in tried:
            print(f"*   {row['level_dbm']:3d} dBm  peak_to_rating {row['peak_to_rating']:.4f}  "
                  f"{row['device']} across {row['pair']}")
        if error:
            failed.append(corner)
            print(f"{corner}: FAILED {error}")
        else:
            print(f"rating_drive_{corner}_dbm = {level}")
    if failed:
        print(f"no overall level, because {', '.join(failed)} failed", file=sys.stderr)
        return 1
    # corners that share the lowest level are ranked by their margin at that level
    lowest = min(level for _, level, _, _ in results)
    margins = {corner: next(row["peak_to_rating"] for row in tried if row["level_dbm"] == level)
               for corner, level, tried, _ in results if level == lowest}
    ranked = sorted(margins, key=margins.get, reverse=True)
    print(f"rating_drive_dbm = {lowest}")
    print(f"* worst corner {ranked[0]}, peak_to_rating {margins[ranked[0]]:.4f} at {lowest} dBm")
    for corner in ranked[1:]:
        print(f"* also at {lowest} dBm: {corner}, peak_to_rating {margins[corner]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
