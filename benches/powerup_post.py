#!/usr/bin/env python3
"""Settling of the class-AB and cascode gates after the supply ramp of powerup.sp, against steady copies."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

from pameas import rawfile, settle  # noqa: E402

RAMP_END = 1e-6
FINAL = 4e-6
TOLERANCE = 5e-3
GATES = settle.GATES
COPIES = settle.COPIES


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    try:
        plot = rawfile.read_one(folder / "powerup.raw", "transient")
        time = plot["time"]
        if time[-1] < FINAL * (1 - 1e-9):
            raise settle.SettleError(f"the run ends at {time[-1]:.4e} s, before {FINAL:.1e} s")
        supply = plot["v(vddpa)"]
        if abs(np.interp(RAMP_END, time, supply) - supply[-1]) > 1e-3:
            raise settle.SettleError("VDDPA has not reached its final value at the end of the ramp")
        figures = {}
        for group, nodes in GATES.items():
            times, errors = [], []
            for copy in COPIES:
                for node in nodes:
                    values = settle.core_gate(plot, copy, node)
                    reference = settle.core_gate(plot, f"{copy}_ref", node)
                    times.append(settle.settling_time(time, values, RAMP_END, TOLERANCE, final_at=FINAL))
                    errors.append(abs(np.interp(FINAL, time, values) - np.interp(FINAL, time, reference)))
            figures[f"powerup_settle_{group}_ns"] = max(times) * 1e9
            figures[f"powerup_final_error_{group}_mv"] = max(errors) * 1e3
    except (rawfile.RawFileError, settle.SettleError, KeyError, IndexError) as error:
        print(f"powerup post failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
