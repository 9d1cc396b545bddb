#!/usr/bin/env python3
"""Settling of the class-AB and cascode gates after each EN edge of wake.sp."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

from pameas import rawfile, settle  # noqa: E402

RISES = [3.0e-6, 6.302e-6, 9.404e-6, 12.426e-6]
HOLD = 3e-6
TOLERANCE = 5e-3
GATES = settle.GATES
COPIES = settle.COPIES


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    try:
        plot = rawfile.read_one(folder / "wake.raw", "transient")
        time = plot["time"]
        enable = plot["v(en)"]
        high = enable.max()
        for rise in RISES:
            crossing = time[np.flatnonzero((time > rise - 10e-9) & (enable > high / 2))[0]]
            if abs(crossing - rise - 0.5e-9) > 2e-9:
                raise settle.SettleError(f"EN crosses half swing at {crossing:.4e} s, not after {rise:.4e} s")
        worst = {}
        for group, nodes in GATES.items():
            times = []
            for copy in COPIES:
                for node in nodes:
                    values = settle.core_gate(plot, copy, node)
                    for rise in RISES:
                        times.append(settle.settling_time(time, values, rise, TOLERANCE, final_at=rise + HOLD))
            worst[group] = max(times)
    except (rawfile.RawFileError, settle.SettleError, KeyError, IndexError) as error:
        print(f"wake post failed: {error}", file=sys.stderr)
        return 1
    print(f"settle_ab_ns = {worst['ab'] * 1e9:.2f}")
    print(f"settle_cascode_ns = {worst['cascode'] * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
