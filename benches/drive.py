#!/usr/bin/env python3
"""Stepped 2.4 GHz drive sweep in both load states: P1dB, PAE and back-off figures, and the burst start."""

import math
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

from pameas import bench, envelope, pa, rawfile, spice, tones  # noqa: E402

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
EDGE = 50e-12
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
CYCLES_PER_LEVEL = 17
SETTLE = 5e-9
WINDOW = 2e-9
FIRST_DBM = -8.0
STEP_DB = 1.0
LEVELS = 25
MAX_STEP = 4e-12
# the first level is held 30 ns longer: without it the ladder's reference level read 0.24 dB below a held run
LEAD_IN_CYCLES = 72

# burst start: no drive, then a step to the ladder's level nearest the full-power P1dB, held until settled
BURST_QUIET = 10e-9
BURST_HOLD = 250e-9
BURST_AFTER = 10e-9
BURST_BAND_DB = 0.5

# nets inside pa_core; an extracted netlist flattens xstage.xp to xstage_xp
INNER = {
    "vd_m1p": "xstage.xp",
    "vd_m1n": "xstage.xn",
    "vg_m1p": "xstage.gp",
    "vg_m1n": "xstage.gn",
    "vg_m3p": "xstage.cgp",
}
OUTER = {
    "vd_p": "v(xdut.core_dp)",
    "vd_n": "v(xdut.core_dn)",
    "vg_ab": "v(xdut.vg_ab_core)",
    "vdrv_p": "v(xdut.drive_p)",
    "vdrv_n": "v(xdut.drive_n)",
}


def probes(context):
    """Probe names for the netlist in use, schematic or extracted."""
    flat = False
    netlist = context.netlist or context.core
    if netlist:
        text = pathlib.Path(netlist).read_text(errors="replace").lower()
        flat = "xstage_xp" in text and "xstage.xp" not in text
    inner = {key: "v(xdut.xcore." + (net.replace(".", "_") if flat else net) + ")" for key, net in INNER.items()}
    return {**inner, **OUTER}


def carrier(level_dbm):
    """Carrier amplitude of each side's source for a given available power.

    The two sides in antiphase behind 50 ohm each make a 100 ohm source.
    """
    return math.sqrt(8 * 2 * SOURCE_OHM * 1e-3 * 10 ** (level_dbm / 10)) / 2


def amplitude(level_dbm):
    """Trapezoid swing whose carrier, 4A/pi sinc(tr/T), matches carrier()."""
    x = math.pi * EDGE / PERIOD
    return carrier(level_dbm) / (4 / math.pi * math.sin(x) / x)


def level_start(index):
    """Start of a level's last CYCLES_PER_LEVEL cycles; the first level's lead-in lies before its start."""
    return (LEAD_IN_CYCLES + index * CYCLES_PER_LEVEL) * PERIOD


def trapezoid(levels_dbm):
    points = [(0.0, 0.0)]
    cycle = 0
    for index, level in enumerate(levels_dbm):
        a = amplitude(level)
        for _ in range(CYCLES_PER_LEVEL + LEAD_IN_CYCLES * (index == 0)):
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
    saved = " ".join(probes(context).values())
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
.save v(out) v(inp) v(inn) i(vmp) i(vmn) v(vddpa) i(vvddpa) v(vdd) i(vvdd) v(iref) {saved}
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
    levels = [measure(wave, level_start(index) + SETTLE) for index in range(len(levels_dbm))]
    return levels, plot


def burst(context, level_dbm, ladder_dbm):
    """The output's shortfall 10 ns after drive starts, the time until it stays within 0.5 dB, and its settled
    value against the ladder's reading at the same level."""
    a = amplitude(level_dbm)
    points = [(0.0, 0.0), (BURST_QUIET, 0.0)]
    cycles = int(round(BURST_HOLD / PERIOD))
    for cycle in range(cycles):
        start = BURST_QUIET + cycle * PERIOD
        points += [(start + EDGE / 2, a), (start + PERIOD / 2 - EDGE / 2, a),
                   (start + PERIOD / 2 + EDGE / 2, -a), (start + PERIOD - EDGE / 2, -a)]
    stop = BURST_QUIET + cycles * PERIOD
    points.append((stop, 0.0))
    context.run("burst", deck(context, "ff", trapezoid_sources(points), stop))
    plot = rawfile.read_one(context.folder / "burst" / "drive.raw", "transient")
    wave = waveforms(plot)
    settled = measure(wave, stop - PERIOD - WINDOW).pout_dbm
    early = measure(wave, BURST_QUIET + BURST_AFTER - WINDOW / 2).pout_dbm
    ends, amplitudes = envelope.track(plot["time"], plot["v(out)"], FREQUENCY, BURST_QUIET, stop - PERIOD, WINDOW)
    levels = 10 * np.log10(amplitudes ** 2 / 2 / LOAD_OHM / 1e-3)
    settle = envelope.settle_time(ends, levels, BURST_QUIET, settled, BURST_BAND_DB)
    return {"level_dbm": level_dbm, "shortfall_db": settled - early, "settle_ns": settle * 1e9,
            "settled_dbm": settled, "ladder_dbm": ladder_dbm, "settled_vs_ladder_db": settled - ladder_dbm}


def window(plot, level):
    time = plot["time"]
    start = level_start(level) + SETTLE
    return (time >= start) & (time <= start + WINDOW)


def gate_offsets(plot, names, count):
    """M1's mean gate voltage in each window less its settled value, the mean of VG_AB there.

    With no DC path but Rb, a gate settles where its mean equals its feed's.
    """
    offsets = []
    for level in range(count):
        inside = window(plot, level)
        feed = plot[names["vg_ab"]][inside].mean()
        offsets.append(max((plot[names[side]][inside].mean() - feed for side in ("vg_m1p", "vg_m1n")), key=abs))
    return offsets


def probe_figures(plot, names, position):
    """Lowest voltages, M1's gate swing and the driver's output swing over the level nearest P1dB."""
    inside = window(plot, min(int(round(position)), LEVELS - 1))
    low = {key: plot[names[key]][inside].min() for key in ("vd_p", "vd_n", "vd_m1p", "vd_m1n")}

    def swing(pair):
        return max((plot[names[name]][inside].max() - plot[names[name]][inside].min()) / 2 for name in pair)

    return low, swing(("vg_m1p", "vg_m1n")), swing(("vdrv_p", "vdrv_n"))


def write_table(path, levels_dbm, levels, offsets):
    with open(path, "w") as handle:
        handle.write("source_dbm,pin_dbm,pout_dbm,gain_db,pdc_mw,pae_pct,pdc_vddpa_mw,pdc_vdd_mw,pdc_iref_mw,"
                     "vg_m1_offset_mv\n")
        for source, level, offset in zip(levels_dbm, levels, offsets):
            parts = ",".join(f"{part * 1e3:.3f}" for part in level.supplies)
            handle.write(f"{source:.2f},{level.pin_dbm:.3f},{level.pout_dbm:.3f},{level.gain_db:.3f},"
                         f"{level.pdc * 1e3:.3f},{level.pae_pct:.3f},{parts},{offset * 1e3:.2f}\n")


def main():
    context = bench.context(__doc__)
    levels_dbm = [FIRST_DBM + STEP_DB * k for k in range(LEVELS)]
    try:
        names = probes(context)
        # the two states run side by side, one single-threaded ngspice each
        # the burst start follows the full-power sweep, since it steps to that sweep's P1dB level
        with ThreadPoolExecutor(2) as pool:
            runs = [pool.submit(sweep, context, state, levels_dbm) for state in ("ff", "bo")]
            full, full_plot = runs[0].result()
            nearest = min(int(round(pa.p1db(full)[1])), LEVELS - 1)
            start = pool.submit(burst, context, levels_dbm[nearest], full[nearest].pout_dbm)
            backed, backed_plot = runs[1].result()
            started = start.result()
        figures = pa.backoff(full, backed)
        low, swing, drive_swing = probe_figures(full_plot, names, figures["p1db_position"])
        offsets_ff = gate_offsets(full_plot, names, LEVELS)
        offsets_bo = gate_offsets(backed_plot, names, LEVELS)
    except (spice.SimulationError, rawfile.RawFileError, pa.MeasureError, envelope.EnvelopeError, tones.WindowError,
            KeyError) as error:
        print(f"drive bench failed: {error}", file=sys.stderr)
        return 1
    write_table(context.folder / "ff.csv", levels_dbm, full, offsets_ff)
    write_table(context.folder / "bo.csv", levels_dbm, backed, offsets_bo)
    at_p1db = min(int(round(figures["p1db_position"])), LEVELS - 1)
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
    print(f"ff_over_bo_top_db = {full[-1].pout_dbm - backed[-1].pout_dbm:.3f}")
    print(f"vd_p_min_v = {low['vd_p']:.4f}")
    print(f"vd_n_min_v = {low['vd_n']:.4f}")
    print(f"vd_m1_min_v = {min(low['vd_m1p'], low['vd_m1n']):.4f}")
    print(f"vg_m1_amp_v = {swing:.4f}")
    print(f"vdrv_amp_v = {drive_swing:.4f}")
    print(f"pdc_vddpa_p1db_ff_mw = {pa.at(position, [level.supplies[0] for level in full]) * 1e3:.2f}")
    print(f"pdc_vdd_p1db_ff_mw = {pa.at(position, [level.supplies[1] for level in full]) * 1e3:.2f}")
    print(f"vg_m1_offset_p1db_mv = {offsets_ff[at_p1db] * 1e3:.2f}")
    print(f"vg_m1_offset_max_mv = {max(offsets_ff + offsets_bo, key=abs) * 1e3:.2f}")
    print(f"burst_level_dbm = {started['level_dbm']:.1f}")
    print(f"burst_shortfall_10ns_db = {started['shortfall_db']:.3f}")
    print(f"burst_error_10ns_db = {abs(started['shortfall_db']):.3f}")
    print(f"burst_settle_ns = {started['settle_ns']:.1f}")
    print(f"burst_settled_dbm = {started['settled_dbm']:.3f}")
    print(f"burst_ladder_dbm = {started['ladder_dbm']:.3f}")
    print(f"burst_settled_vs_ladder_db = {started['settled_vs_ladder_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
