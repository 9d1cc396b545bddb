#!/usr/bin/env python3
"""Drive sweep of both load states with the bias held in FF: the PAE gain of the load states alone."""

import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import drive  # noqa: E402
from pameas import bench, pa, rawfile, spice  # noqa: E402

MEASURED = "v(out) v(inp) v(inn) i(vmp) i(vmn) v(vddpa) i(vvddpa) v(vdd) i(vvdd) v(iref)"


def top_with_ff_bias():
    """The top level as stepload_pa_ff_bias: the banks follow MODE, the bias's MODE_B stays at FF's level.

    In FF, ctrl's mode inverter holds mode_b at VDDPA through its on pmos, with only gates
    on the net. A second ctrl with MODE grounded gives the bias that level from the same source.
    """
    _, body = bench.flat_top()
    pattern = r"^(xbias\s+(?:\S+\s+){4})mode_b(\s)"
    body, count = re.subn(pattern, r"\1mode_b_ff\2", body, count=1, flags=re.M | re.I)
    if count != 1:
        raise spice.SimulationError("no mode_b on xbias in the top level")
    return f""".subckt stepload_pa_ff_bias INP INN OUT EN MODE IREF VDDPA VDD GND
{body}
* the bias's mode input from ctrl in FF, MODE grounded
xctrl_ff EN GND en_b_ff mode_i_ff mode_b_ff VDDPA GND ctrl
.ends stepload_pa_ff_bias
"""


def deck(context, state, source, stop):
    """drive.py's deck of one state on stepload_pa_ff_bias, saving only what the measurement reads."""
    text = drive.deck(context, state, source, stop)
    text, instances = re.subn(r"^(xdut\s.*\s)stepload_pa$", r"\1stepload_pa_ff_bias", text, count=1, flags=re.M)
    text, saves = re.subn(r"^\.save\s.*$", f".save {MEASURED}", text, count=1, flags=re.M)
    if instances != 1 or saves != 1:
        raise spice.SimulationError("drive.py's deck has no single stepload_pa instance and .save line")
    title, _, rest = text.partition("\n")
    return f"{title}\n{top_with_ff_bias()}{rest}"


def sweep(context, state, levels_dbm):
    points, stop = drive.trapezoid(levels_dbm)
    context.run(state, deck(context, state, drive.trapezoid_sources(points), stop))
    wave = drive.waveforms(rawfile.read_one(context.folder / state / "drive.raw", "transient"))
    return [drive.measure(wave, drive.level_start(index) + drive.SETTLE) for index in range(len(levels_dbm))]


def main():
    context = bench.context(__doc__)
    levels_dbm = [drive.FIRST_DBM + drive.STEP_DB * k for k in range(drive.LEVELS)]
    try:
        # the two states run side by side, one single-threaded ngspice each
        with ThreadPoolExecutor(2) as pool:
            runs = [pool.submit(sweep, context, state, levels_dbm) for state in ("ff", "bo")]
            full, backed = (run.result() for run in runs)
        figures = pa.backoff(full, backed)
    except (spice.SimulationError, rawfile.RawFileError, pa.MeasureError, KeyError) as error:
        print(f"load-state sweep failed: {error}", file=sys.stderr)
        return 1
    print(f"corner = {context.corner}")
    print(f"p1db_ff_dbm = {figures['p1db_ff_dbm']:.3f}")
    print(f"pae_ff_backoff_pct = {figures['pae_ff_backoff_pct']:.3f}")
    print(f"pae_bo_backoff_pct = {figures['pae_bo_backoff_pct']:.3f}")
    print(f"pae_gain_bo_pts = {figures['pae_gain_bo_pts']:.3f}")
    print(f"comp_bo_db = {figures['comp_bo_db']:.3f}")
    print(f"pdc_bo_lowest_mw = {backed[0].pdc * 1e3:.2f}")
    print(f"pdc_ff_lowest_mw = {full[0].pdc * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
