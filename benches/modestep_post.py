#!/usr/bin/env python3
"""Output settling and the bank switches' lowest node through the MODE steps of modestep.sp."""

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

from pameas import envelope, rawfile, tones  # noqa: E402

FREQUENCY = 2.4e9
WINDOW = 2e-9
STEPS = {"bo": 200e-9, "ff": 1200e-9}
STOP = 2200e-9
TOLERANCE_DB = 0.5
SKIP = 20e-9
# a state counts as settled when its last 200 ns move by less than 0.1 dB; otherwise its whole window is printed.
# Over 50 ns, a level settling with a 200 ns time constant would pass 0.35 dB short of its end.
DRIFT_SPAN = 200e-9
DRIFT_DB = 0.1
NODES = ["xprimary{}sp", "xprimary{}sn", "xsecondary{}sa", "xsecondary{}sb"]


def bank_node(plot, node):
    for spelling in (".", "_"):
        name = f"v(xdut.xcore.{node.format(spelling)})"
        if name in plot:
            return plot[name]
    raise KeyError(f"no vector for {node.format('.')} in either spelling")


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    try:
        plot = rawfile.read_one(folder / "modestep.raw", "transient")
        time = plot["time"]
        mode = plot["v(mode)"]
        high = mode.max()
        for state, edge in STEPS.items():
            rising = state == "bo"
            inside = np.flatnonzero((time > edge - 5e-9) & ((mode > high / 2) if rising else (mode < high / 2)))
            if not inside.size or abs(time[inside[0]] - edge - 0.5e-9) > 2e-9:
                raise envelope.EnvelopeError(f"MODE does not cross half swing just after {edge:.4g} s")
        ends, amplitudes = envelope.track(time, plot["v(out)"], FREQUENCY, SKIP, STOP, WINDOW)
        levels = 20 * np.log10(amplitudes)
        kept = time >= SKIP
        lows = {}
        for node in NODES:
            wave = bank_node(plot, node)[kept]
            lowest = int(np.argmin(wave))
            lows[node.format(".")] = (wave[lowest], time[kept][lowest])
        figures = {}
        edges = sorted(STEPS.values()) + [STOP]
        for state, edge in STEPS.items():
            following = edges[edges.index(edge) + 1]
            final = 20 * math.log10(abs(tones.fit(time, plot["v(out)"], FREQUENCY, following - WINDOW, WINDOW)[1][0]))
            drift = envelope.drift_db(time, plot["v(out)"], FREQUENCY, following, DRIFT_SPAN, WINDOW)
            span = ends <= following
            settled = abs(drift) < DRIFT_DB
            figures[state] = (envelope.settle_time(ends[span], levels[span], edge, final, TOLERANCE_DB) if settled
                              else following - edge)
            figures[state + "_settled"] = int(settled)
            figures[state + "_pout"] = 10 * math.log10(10 ** (final / 10) / 2 / 50 / 1e-3)
    except (rawfile.RawFileError, envelope.EnvelopeError, tones.WindowError, KeyError, OSError) as error:
        print(f"mode step post failed: {error}", file=sys.stderr)
        return 1
    print(f"mode_settle_bo_ns = {figures['bo'] * 1e9:.1f}")
    print(f"mode_settle_ff_ns = {figures['ff'] * 1e9:.1f}")
    print(f"mode_settled_bo = {figures['bo_settled']}")
    print(f"mode_settled_ff = {figures['ff_settled']}")
    for state in ("bo", "ff"):
        if not figures[state + "_settled"]:
            print(f"* the {state} state still drifts over its last {DRIFT_SPAN * 1e9:.0f} ns; its settling time is its "
                  "whole window")
    print(f"mode_pout_bo_dbm = {figures['bo_pout']:.3f}")
    print(f"mode_pout_ff_dbm = {figures['ff_pout']:.3f}")
    node = min(lows, key=lambda name: lows[name][0])
    print(f"mode_bank_vmin_v = {lows[node][0]:.4f}")
    print(f"* lowest bank node {node} at {lows[node][1] * 1e9:.1f} ns; " +
          ", ".join(f"{name} {low:.4f} V at {moment * 1e9:.1f} ns" for name, (low, moment) in lows.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
