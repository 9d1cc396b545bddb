#!/usr/bin/env python3
"""Two checks of the drive bench's method at one corner: the 5 ns settle, and the trapezoid against a sine."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import drive  # noqa: E402
from pameas import bench, pa, rawfile, spice  # noqa: E402

HOLD = 200e-9


def hold(context, state, level_dbm):
    """One level held for 200 ns and measured over its last 2 ns."""
    cycles = int(round(HOLD / drive.PERIOD))
    saved = drive.CYCLES_PER_LEVEL, drive.LEAD_IN_CYCLES
    drive.CYCLES_PER_LEVEL, drive.LEAD_IN_CYCLES = cycles, 0
    try:
        points, stop = drive.trapezoid([level_dbm])
    finally:
        drive.CYCLES_PER_LEVEL, drive.LEAD_IN_CYCLES = saved
    name = f"hold_{state}"
    context.run(name, drive.deck(context, state, drive.trapezoid_sources(points), stop))
    wave = drive.waveforms(rawfile.read_one(context.folder / name / "drive.raw", "transient"))
    return drive.measure(wave, stop - drive.WINDOW - drive.PERIOD)


def sine_sources(levels_dbm):
    """A stepped sine with the trapezoid's carrier, as an envelope times a tone."""
    length = drive.CYCLES_PER_LEVEL * drive.PERIOD
    envelope = []
    for index, level in enumerate(levels_dbm):
        amplitude = drive.carrier(level)
        start = drive.level_start(index) if index else 0.0
        envelope += [(start + 1e-12, amplitude), (drive.level_start(index) + length, amplitude)]
    text = " ".join(f"{t:.6e} {v:.6e}" for t, v in [(0.0, 0.0)] + envelope)
    return f"""venvelope envelope 0 pwl({text})
bsp source_p 0 v = v(envelope) * sin(2 * pi * {drive.FREQUENCY} * time)
bsn source_n 0 v = -v(envelope) * sin(2 * pi * {drive.FREQUENCY} * time)"""


def main(argv=None):
    context = bench.context(__doc__, argv)
    levels_dbm = [drive.FIRST_DBM + drive.STEP_DB * k for k in range(drive.LEVELS)]
    try:
        trapezoid, _ = drive.sweep(context, "ff", levels_dbm)
        sine, _ = drive.sweep(context, "ff", levels_dbm, sine_sources(levels_dbm), "sine_ff")
        p1_trapezoid, at_trapezoid = pa.p1db(trapezoid)
        p1_sine, at_sine = pa.p1db(sine)
        index = int(round(at_trapezoid))
        level = levels_dbm[index]
        early = trapezoid[index]
        late = hold(context, "ff", level)
    except (spice.SimulationError, rawfile.RawFileError, pa.MeasureError, KeyError) as error:
        print(f"drive checks failed: {error}", file=sys.stderr)
        return 1
    print(f"corner = {context.corner}")
    print(f"hold level source dBm = {level:.1f}")
    print(f"pout in the sweep / after 198 ns held dBm = {early.pout_dbm:.3f} / {late.pout_dbm:.3f}")
    print(f"pae in the sweep / after 198 ns held % = {early.pae_pct:.3f} / {late.pae_pct:.3f}")
    print(f"hold pout shift dB = {late.pout_dbm - early.pout_dbm:.3f}")
    print(f"hold pae shift points = {late.pae_pct - early.pae_pct:.3f}")
    print(f"p1db trapezoid / sine dBm = {p1_trapezoid:.3f} / {p1_sine:.3f}")
    print(f"pae at p1db trapezoid / sine % = {pa.at(at_trapezoid, [x.pae_pct for x in trapezoid]):.3f}"
          f" / {pa.at(at_sine, [x.pae_pct for x in sine]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
