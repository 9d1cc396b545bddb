#!/usr/bin/env python3
"""Stepped 2.4 GHz drive sweep in both load states: P1dB, PAE and back-off figures."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

from pameas import bench, pa, rawfile, spice  # noqa: E402

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
EDGE = 50e-12
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
CYCLES_PER_LEVEL = 17
SETTLE = 5e-9
WINDOW = 2e-9
FIRST_DBM = -11.0
STEP_DB = 1.0
LEVELS = 25
MAX_STEP = 4e-12

PROBES = {
    "vd_m1p": "v(xdut.xcore.xstage.xp)",
    "vd_m1n": "v(xdut.xcore.xstage.xn)",
    "vg_m1p": "v(xdut.xcore.xstage.gp)",
    "vg_m1n": "v(xdut.xcore.xstage.gn)",
    "vg_m3p": "v(xdut.xcore.xstage.cgp)",
    "vg_ab": "v(xdut.vg_ab)",
}


def carrier(level_dbm):
    """Carrier amplitude of each side's source for a given available power.

    The two sides in antiphase behind 50 ohm each make a 100 ohm source.
    """
    return math.sqrt(8 * 2 * SOURCE_OHM * 1e-3 * 10 ** (level_dbm / 10)) / 2


def amplitude(level_dbm):
    """Trapezoid swing whose carrier, 4A/pi sinc(tr/T), matches carrier()."""
    x = math.pi * EDGE / PERIOD
    return carrier(level_dbm) / (4 / math.pi * math.sin(x) / x)


def trapezoid(levels_dbm):
    points = [(0.0, 0.0)]
    cycle = 0
    for level in levels_dbm:
        a = amplitude(level)
        for _ in range(CYCLES_PER_LEVEL):
            start = cycle * PERIOD
            points += [(start + EDGE / 2, a), (start + PERIOD / 2 - EDGE / 2, a),
                       (start + PERIOD / 2 + EDGE / 2, -a), (start + PERIOD - EDGE / 2, -a)]
            cycle += 1
    points.append((cycle * PERIOD, 0.0))
    return points, cycle * PERIOD


def pwl(points, sign):
    body = " ".join(f"{t:.6e} {sign * v:.6e}" for t, v in points)
    words = body.split(" ")
    lines = []
    for k in range(0, len(words), 12):
        lines.append("+ " + " ".join(words[k:k + 12]))
    return "\n".join(lines)


def trapezoid_sources(points):
    return f"""vsp source_p 0 pwl(
{pwl(points, 1)} )
vsn source_n 0 pwl(
{pwl(points, -1)} )"""


def deck(context, state, source, stop):
    probes = " ".join(PROBES.values())
    return f"""drive {state}
{context.includes()}
.option method=gear reltol=1e-4 rshunt=1e12
{context.supplies(state)}
{source}
rsp source_p sense_p {SOURCE_OHM}
rsn source_n sense_n {SOURCE_OHM}
vmp sense_p inp 0
vmn sense_n inn 0
xdut inp inn out en mode iref vddpa vdd 0 stepload_pa
rload out 0 {LOAD_OHM}
.save v(out) v(inp) v(inn) i(vmp) i(vmn) v(vddpa) i(vvddpa) v(vdd) i(vvdd) v(iref) {probes}
.control
tran {MAX_STEP / 4:.3e} {stop:.6e} 0 {MAX_STEP:.3e}
write drive.raw
.endc
.end
"""


def waveforms(plot):
    time = plot["time"]
    wave = {name: (time, plot[name]) for name in
            ["v(out)", "v(inp)", "v(inn)", "i(vmp)", "i(vmn)", "v(vddpa)", "v(vdd)", "v(iref)"]}
    wave["i_vddpa"] = (time, -plot["i(vvddpa)"])
    wave["i_vdd"] = (time, -plot["i(vvdd)"])
    wave["i_iref"] = (time, 50e-6 + 0 * time)
    return wave


def measure(wave, start):
    return pa.measure_level(
        wave, FREQUENCY, start, WINDOW, LOAD_OHM, "v(out)",
        [("v(inp)", "i(vmp)"), ("v(inn)", "i(vmn)")],
        [("v(vddpa)", "i_vddpa"), ("v(vdd)", "i_vdd"), ("v(iref)", "i_iref")])


def sweep(context, state, levels_dbm, source=None, name=None):
    """Levels of one state; source defaults to the trapezoid of levels_dbm."""
    points, stop = trapezoid(levels_dbm)
    name = name or state
    context.run(name, deck(context, state, source or trapezoid_sources(points), stop))
    plot = rawfile.read_one(context.folder / name / "drive.raw", "transient")
    wave = waveforms(plot)
    level_length = CYCLES_PER_LEVEL * PERIOD
    levels = [measure(wave, index * level_length + SETTLE) for index in range(len(levels_dbm))]
    return levels, plot


def probe_figures(plot, position):
    """M1's lowest drain voltage and largest gate swing over the level nearest P1dB."""
    level = min(int(round(position)), LEVELS - 1)
    time = plot["time"]
    level_length = CYCLES_PER_LEVEL * PERIOD
    inside = (time >= level * level_length + SETTLE) & (time <= level * level_length + SETTLE + WINDOW)
    drain = min(plot[PROBES["vd_m1p"]][inside].min(), plot[PROBES["vd_m1n"]][inside].min())
    swing = max(
        (plot[PROBES[name]][inside].max() - plot[PROBES[name]][inside].min()) / 2 for name in ("vg_m1p", "vg_m1n"))
    return drain, swing


def write_table(path, levels_dbm, levels):
    with open(path, "w") as handle:
        handle.write("source_dbm,pin_dbm,pout_dbm,gain_db,pdc_mw,pae_pct,pdc_vddpa_mw,pdc_vdd_mw,pdc_iref_mw\n")
        for source, level in zip(levels_dbm, levels):
            parts = ",".join(f"{part * 1e3:.3f}" for part in level.supplies)
            handle.write(f"{source:.2f},{level.pin_dbm:.3f},{level.pout_dbm:.3f},{level.gain_db:.3f},"
                         f"{level.pdc * 1e3:.3f},{level.pae_pct:.3f},{parts}\n")


def main():
    context = bench.context(__doc__)
    levels_dbm = [FIRST_DBM + STEP_DB * k for k in range(LEVELS)]
    try:
        full, full_plot = sweep(context, "ff", levels_dbm)
        backed, _ = sweep(context, "bo", levels_dbm)
        figures = pa.backoff(full, backed)
        drain, swing = probe_figures(full_plot, figures["p1db_position"])
    except (spice.SimulationError, rawfile.RawFileError, pa.MeasureError, KeyError) as error:
        print(f"drive bench failed: {error}", file=sys.stderr)
        return 1
    write_table(context.folder / "ff.csv", levels_dbm, full)
    write_table(context.folder / "bo.csv", levels_dbm, backed)
    position = figures["p1db_position"]
    print(f"p1db_ff_dbm = {figures['p1db_ff_dbm']:.3f}")
    print(f"pae_p1db_ff_pct = {figures['pae_p1db_ff_pct']:.3f}")
    print(f"pae_gain_bo_pts = {figures['pae_gain_bo_pts']:.3f}")
    print(f"comp_bo_db = {figures['comp_bo_db']:.3f}")
    print(f"pin_p1db_ff_dbm = {figures['pin_p1db_ff_dbm']:.3f}")
    print(f"gain_ff_db = {full[0].gain_db:.3f}")
    print(f"gain_bo_db = {backed[0].gain_db:.3f}")
    print(f"pae_ff_backoff_pct = {figures['pae_ff_backoff_pct']:.3f}")
    print(f"pae_bo_backoff_pct = {figures['pae_bo_backoff_pct']:.3f}")
    print(f"sweep_below_p1db_db = {position * STEP_DB:.2f}")
    print(f"sweep_past_p1db_db = {(LEVELS - 1 - position) * STEP_DB:.2f}")
    print(f"vd_m1_min_v = {drain:.4f}")
    print(f"vg_m1_amp_v = {swing:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
