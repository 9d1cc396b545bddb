#!/usr/bin/env python3
"""Contours of FF's port P1dB and the chip's PAE at P1dB over the load at tt and ss_hot, from a load-pull run."""

import argparse
import csv
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import loadpull  # noqa: E402
from pameas import pa  # noqa: E402

CORNERS = ["tt", "ss_hot"]
MESH = 25


def best_efficiency(loads, conductance, susceptance, width_g, width_b):
    """The highest network efficiency among the realisable FF loads within half a width each way, or None."""
    near = (np.abs(loads[:, 0] - conductance) <= width_g / 2) & (np.abs(loads[:, 1] - susceptance) <= width_b / 2)
    return float(loads[near, 2].max()) if near.any() else None


def surfaces(full_map, loads):
    loads = np.array([(load.conductance, load.susceptance, load.efficiency) for load in loads])
    conductances = np.linspace(full_map.conductances[0], full_map.conductances[-1], MESH)
    susceptances = np.linspace(full_map.susceptances[0], full_map.susceptances[-1], MESH)
    width_g = 2 * (conductances[1] - conductances[0])
    width_b = 2 * (susceptances[1] - susceptances[0])
    p1db = np.full((MESH, MESH), np.nan)
    pae = np.full((MESH, MESH), np.nan)
    for i, conductance in enumerate(conductances):
        for j, susceptance in enumerate(susceptances):
            rows = full_map.at(conductance, susceptance)
            try:
                p1db[j, i] = loadpull.full_power_figures(rows, 1.0)["port_p1db_ff_dbm"]
                efficiency = best_efficiency(loads, conductance, susceptance, width_g, width_b)
                if efficiency is not None:
                    pae[j, i] = loadpull.full_power_figures(rows, efficiency)["pae_p1db_ff_pct"]
            except pa.MeasureError:
                continue
    return conductances, susceptances, p1db, pae


def chosen(folder):
    path = pathlib.Path(folder) / "choice.csv"
    if not path.is_file():
        return None
    with open(path, newline="") as handle:
        first = next(csv.DictReader(handle), None)
    if first is None:
        return None
    return tuple(float(first[name]) for name in ("primary_nh", "secondary_nh", "xcout_pf", "ground_pf")), \
        float(first["bank_primary_pf"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "build" / "runs" / "loadpull"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "loadpull.png"))
    args = parser.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        network_loads, banks = loadpull.read_networks(args.dir)
        sets = loadpull.parameter_sets(network_loads, banks, CORNERS)
        maps = {corner: loadpull.load_map(args.dir, corner) for corner in CORNERS}
    except (loadpull.MapError, KeyError) as error:
        print(f"load-pull plot failed: {error}", file=sys.stderr)
        return 1
    pick = chosen(args.dir)

    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        full_map = maps[corner]["ff"]
        loads = [state_loads[(corner, "ff")] for _, state_loads in sets]
        inside = [load for load in loads if full_map.covers(load.conductance, load.susceptance)]
        conductances, susceptances, p1db, pae = surfaces(full_map, inside)
        windings = [state_loads[(corner, "ff")] for network, state_loads in sets
                    if abs(network.bank_primary_pf - loadpull.DRAWN.bank_primary_pf) < 1e-4]
        windings = [load for load in windings if full_map.covers(load.conductance, load.susceptance)]
        shade = axis.contourf(conductances * 1e3, susceptances * 1e3, pae, levels=8, cmap="viridis")
        lines = axis.contour(conductances * 1e3, susceptances * 1e3, p1db, levels=8, colors="white", linewidths=0.8)
        axis.clabel(lines, fmt="%.1f", fontsize=7)
        figure.colorbar(shade, ax=axis, label="chip PAE at P1dB (%)")
        axis.plot([load.conductance * 1e3 for load in windings], [load.susceptance * 1e3 for load in windings], ".",
                  color="0.8", markersize=1, alpha=0.6)
        for network, state_loads in sets:
            load = state_loads[(corner, "ff")]
            if network.key() == loadpull.DRAWN.key() and abs(network.bank_primary_pf - loadpull.DRAWN.bank_primary_pf) < 1e-4:
                axis.plot(load.conductance * 1e3, load.susceptance * 1e3, "r*", markersize=9, label="today")
            elif pick and network.key() == pick[0] and abs(network.bank_primary_pf - pick[1]) < 1e-4:
                axis.plot(load.conductance * 1e3, load.susceptance * 1e3, "ws", markersize=6, markeredgecolor="k",
                          label="chosen")
        axis.set_title(f"{corner}: FF port P1dB (dBm, lines)", fontsize=9)
        axis.set_xlabel("G across dp, dn (mS)")
        axis.legend(fontsize=7, loc="lower right")
    axes[0].set_ylabel("B across dp, dn (mS)")
    figure.tight_layout()
    figure.savefig(args.out, dpi=72)
    size = pathlib.Path(args.out).stat().st_size
    print(f"wrote {args.out}, {size // 1024} KB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
