#!/usr/bin/env python3
"""Behavioural model against the transistors at one corner: fit, PAE in back-off steps and two-tone IMD3."""

import csv
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import drive  # noqa: E402
import fit_model  # noqa: E402
from pameas import bench, pa, rawfile, spice, tones  # noqa: E402

OSDI = ROOT / "build" / "model" / "stepload_pa.osdi"
SOURCE = ROOT / "model" / "stepload_pa.va"
CARD = "stepload_pa_model"

# transistor levels: the drive bench's 1 dB steps from its lowest level, up past the full-power P1dB
# and the back-off point. Larger steps left the bias lines 0.2 to 1.2 dB from where the drive bench
# has them, because they settle over several levels.
LEVELS = {"ff": list(range(-8, 14)), "bo": list(range(-8, 8))}
MODEL_LEVELS = [drive.FIRST_DBM + drive.STEP_DB * k for k in range(drive.LEVELS)]
LEVEL_LENGTH = drive.CYCLES_PER_LEVEL * drive.PERIOD
BACKOFF_DB = 4.0
STEPS_DB = [0, 2, 4, 6, 8, 10]

# two tones 5 MHz apart, each 6 dB below the full-power P1dB at the output
SPACING = 5e6
TONE_BACKOFF_DB = 6.0
TONE_SETTLE = 20e-9
TONE_WINDOW = 200e-9
TONE_TOLERANCE_DB = 0.05
TONE_ATTEMPTS = 5


def quiet_first(levels_dbm):
    """Trapezoid points of the levels after one undriven level, so the first window holds the quiescent currents."""
    points, stop = drive.trapezoid(levels_dbm)
    return [(0.0, 0.0), (LEVEL_LENGTH, 0.0)] + [(time + LEVEL_LENGTH, value) for time, value in points[1:]], \
        stop + LEVEL_LENGTH


def transistor_deck(context, state, levels_dbm):
    includes, body = bench.flat_top()
    points, stop = quiet_first(levels_dbm)
    supplies = context.supplies(state).replace("vvddpa vddpa", "vvddpa VDDPA").replace("vvdd vdd", "vvdd VDD")
    body = body.replace(" EN ", " en ").replace(" MODE ", " mode ").replace(" IREF ", " iref ")
    injections = []
    for port in ("drain", "out"):
        injections.append(f"alter idrain acmag = {int(port == 'drain')}\nalter iout acmag = {int(port == 'out')}\n"
                          f"ac lin 1 {drive.FREQUENCY:.6e} {drive.FREQUENCY:.6e}\n"
                          f"write ac_{port}.raw v(dp) v(dn) v(OUT)")
    runs = "\n".join(injections)
    return f"""model fit levels {state}
{context.includes()}
{includes}
.option method=gear reltol=1e-4 rshunt=1e12
{supplies}
{drive.trapezoid_sources(points)}
rsp source_p sense_p {drive.SOURCE_OHM}
rsn source_n sense_n {drive.SOURCE_OHM}
vmp sense_p INP 0
vmn sense_n INN 0
rload OUT 0 {drive.LOAD_OHM}
* test currents into the transformer's ports
idrain dn dp dc 0 ac 0
iout 0 OUT dc 0 ac 0
* top level, flattened
{body}
.save v(OUT) v(INP) v(INN) i(vmp) i(vmn) v(VDDPA) i(vvddpa) v(VDD) i(vvdd) v(iref) v(dp) v(dn)
.control
{runs}
alter idrain acmag = 0
alter iout acmag = 0
tran {drive.MAX_STEP / 4:.3e} {stop:.6e} 0 {drive.MAX_STEP:.3e}
write levels.raw v(OUT) v(INP) v(INN) i(vmp) i(vmn) v(VDDPA) i(vvddpa) v(VDD) i(vvdd) v(iref)
.endc
.end
"""


def transformer_deck():
    return f"""bare transformer
.include {ROOT / 'cells' / 'xfmr.sp'}
vtap tap 0 0
xxfmr dp dn tap OUT 0 xfmr
idrain dn dp dc 0 ac 0
iout 0 OUT dc 0 ac 0
.control
alter idrain acmag = 1
ac lin 1 {drive.FREQUENCY:.6e} {drive.FREQUENCY:.6e}
write ac_drain.raw v(dp) v(dn) v(OUT)
alter idrain acmag = 0
alter iout acmag = 1
ac lin 1 {drive.FREQUENCY:.6e} {drive.FREQUENCY:.6e}
write ac_out.raw v(dp) v(dn) v(OUT)
.endc
.end
"""


def impedances(folder):
    """2x2 impedance matrix, ports (DP to DN, OUT), from the two single-frequency AC runs in folder."""
    columns = []
    for port in ("drain", "out"):
        plot = rawfile.read_one(folder / f"ac_{port}.raw", "ac")
        columns.append([complex(plot["v(dp)"][0] - plot["v(dn)"][0]), complex(plot["v(out)"][0])])
    return np.array(columns).T


def model_deck(context, state, card, sources, stop, step):
    mode = context.params["vdd"] if state == "bo" else 0.0
    return f"""model {state}
.include {ROOT / 'cells' / 'xfmr.sp'}
{card}
vvddpa vddpa 0 {context.params['vdd']}
vvdd vdd 0 {context.params['vdd_core']}
iref 0 iref 50u
vmode mode_source 0 {mode}
rmode mode_source mode 100
{sources}
rsp source_p sense_p {drive.SOURCE_OHM}
rsn source_n sense_n {drive.SOURCE_OHM}
vmp sense_p inp 0
vmn sense_n inn 0
npa inp inn dp dn out mode iref vddpa vdd 0 {CARD}
xxfmr dp dn vddpa out 0 xfmr
rload out 0 {drive.LOAD_OHM}
.save v(out) v(inp) v(inn) i(vmp) i(vmn) v(vddpa) i(vvddpa) v(vdd) i(vvdd) v(iref)
.control
pre_osdi {OSDI}
tran {step / 4:.3e} {stop:.6e} 0 {step:.3e}
write model.raw
.endc
.end
"""


def fit_row(wave, start, state, source_dbm, level):
    """One row of the fit's levels table from the transistor waveforms."""
    time, plus = wave["v(inp)"]
    half = (plus - wave["v(inn)"][1]) / 2

    def carrier(values):
        return tones.fit(time, values, drive.FREQUENCY, start, drive.WINDOW)

    def mean(values):
        return carrier(values)[0]

    v1 = carrier(half)[1][0]
    v3 = carrier(half ** 3)[1][0]
    vout = carrier(wave["v(out)"][1])[1][0]
    admittances = [carrier(wave[current][1])[1][0] / carrier(wave[voltage][1])[1][0]
                   for voltage, current in (("v(inp)", "i(vmp)"), ("v(inn)", "i(vmn)"))]
    y_in = sum(admittances) / 2
    return {"state": state, "driven": int(source_dbm is not None), "source_dbm": source_dbm if source_dbm else 0.0,
            "pout_dbm": level.pout_dbm if source_dbm is not None else 0.0,
            "v1_re": v1.real, "v1_im": v1.imag, "v3_re": v3.real, "v3_im": v3.imag,
            "v2_mean": mean(half ** 2), "vabs_mean": mean(np.abs(half)), "vout_re": vout.real, "vout_im": vout.imag,
            "ipa_a": mean(wave["i_vddpa"][1]), "idd_a": mean(wave["i_vdd"][1]), "viref_v": mean(wave["v(iref)"][1]),
            "yin_re": y_in.real, "yin_im": y_in.imag}


def transistors(context, state):
    """(driven levels, fit rows, impedance matrix) of one state."""
    name = f"transistors_{state}"
    context.run(name, transistor_deck(context, state, LEVELS[state]))
    folder = context.folder / name
    wave = drive.waveforms(rawfile.read_one(folder / "levels.raw", "transient"))
    levels, rows = [], []
    for index, source in enumerate([None] + LEVELS[state]):
        start = (LEVEL_LENGTH + drive.level_start(index - 1) if index else 0.0) + drive.SETTLE
        level = drive.measure(wave, start) if source is not None else None
        if level:
            levels.append(level)
        rows.append(fit_row(wave, start, state, source, level))
    return levels, rows, impedances(folder)


def model_levels(state):
    """The drive sweep's levels up to the state's last transistor level.

    Past it the fitted VDD current, a quadratic in the drive, is extrapolated and can turn negative.
    """
    return [level for level in MODEL_LEVELS if level <= LEVELS[state][-1]]


def model_sweep(context, state, card):
    levels_dbm = model_levels(state)
    points, stop = quiet_first(levels_dbm)
    name = f"model_{state}"
    context.run(name, model_deck(context, state, card, drive.trapezoid_sources(points), stop, drive.MAX_STEP))
    wave = drive.waveforms(rawfile.read_one(context.folder / name / "model.raw", "transient"))
    return [drive.measure(wave, LEVEL_LENGTH + drive.level_start(index) + drive.SETTLE)
            for index in range(len(levels_dbm))]


def two_tone(context, state, card, tone_dbm, name):
    """(mean tone power, stronger third-order product) in dBm at the output, each tone's source at tone_dbm."""
    low, high = drive.FREQUENCY - SPACING / 2, drive.FREQUENCY + SPACING / 2
    a = drive.carrier(tone_dbm)
    sources = f"""vsp1 source_p tone_p sin(0 {a:.6e} {low:.6e})
vsp2 tone_p 0 sin(0 {a:.6e} {high:.6e})
vsn1 source_n tone_n sin(0 {-a:.6e} {low:.6e})
vsn2 tone_n 0 sin(0 {-a:.6e} {high:.6e})"""
    stop = TONE_SETTLE + TONE_WINDOW
    context.run(name, model_deck(context, state, card, sources, stop, drive.MAX_STEP))
    plot = rawfile.read_one(context.folder / name / "model.raw", "transient")
    frequencies = [2 * low - high, low, high, 2 * high - low]
    _, phasors = tones.fit_at(plot["time"], drive.waveforms(plot)["v(out)"][1], frequencies, TONE_SETTLE, TONE_WINDOW)
    power = [pa.dbm(abs(p) ** 2 / (2 * drive.LOAD_OHM)) for p in phasors]
    return (power[1] + power[2]) / 2, max(power[0], power[3])


def imd3(context, state, card, levels, target_dbm):
    """(IMD3 in dBc, tone power) with each tone near target_dbm at the output.

    The first source level comes from the one-tone sweep, the next ones from a secant on the
    two-tone runs. A state whose tones never come within TONE_TOLERANCE_DB of the target gives
    its figure at the closest tone power reached.
    """
    position = pa.at_output(levels, target_dbm)
    tried = []
    source_dbm = pa.at(position, MODEL_LEVELS)
    for attempt in range(TONE_ATTEMPTS):
        tone, product = two_tone(context, state, card, source_dbm, f"two_tone_{state}_{attempt}")
        tried.append((source_dbm, tone, product))
        if abs(tone - target_dbm) <= TONE_TOLERANCE_DB:
            break
        if len(tried) == 1 or tried[-1][1] == tried[-2][1]:
            source_dbm += target_dbm - tone
        else:
            slope = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
            source_dbm += (target_dbm - tone) / max(slope, 0.1)
    source_dbm, tone, product = min(tried, key=lambda run: abs(run[1] - target_dbm))
    return tone - product, tone


def pae_at(levels, target_dbm):
    return pa.at(pa.at_output(levels, target_dbm), [level.pae_pct for level in levels])


def write_rows(path, rows, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)


def main():
    context = bench.context(__doc__)
    if not OSDI.is_file() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        print(f"model bench failed: {OSDI.relative_to(ROOT)} is missing or older than its source; run make model",
              file=sys.stderr)
        return 1
    figures = {}
    try:
        with ThreadPoolExecutor(2) as pool:
            runs = {state: pool.submit(transistors, context, state) for state in ("ff", "bo")}
            results = {state: run.result() for state, run in runs.items()}
        context.run("transformer", transformer_deck())
        transformer = impedances(context.folder / "transformer")

        full, backed = results["ff"][0], results["bo"][0]
        p1db, _ = pa.p1db(full)
        target = p1db - BACKOFF_DB
        levels = results["ff"][1] + results["bo"][1]
        loads = []
        for state in ("ff", "bo"):
            y_drain, y_out, transimpedance = fit_model.network(results[state][2], transformer)
            loads.append({"state": state, "ydrain_re": y_drain.real, "ydrain_im": y_drain.imag,
                          "yout_re": y_out.real, "yout_im": y_out.imag,
                          "zt_re": transimpedance.real, "zt_im": transimpedance.imag})
        write_rows(context.folder / "levels.csv", levels, fit_model.LEVEL_COLUMNS)
        write_rows(context.folder / "loads.csv", loads, fit_model.NETWORK_COLUMNS)
        parameters = fit_model.fit(levels, loads, target)
        card = fit_model.model_card(CARD, parameters)
        (context.folder / "model.lib").write_text(card)

        model = {state: model_sweep(context, state, card) for state in ("ff", "bo")}
        for state, transistor in (("ff", full), ("bo", backed)):
            figures[f"model_pae_{state}_backoff_pct"] = pae_at(model[state], target)
            # a state whose transistor levels stop short of the back-off point has no error figure,
            # which fails its row, while the model's own figures are still printed
            try:
                figures[f"pae_{state}_backoff_pct"] = pae_at(transistor, target)
            except pa.MeasureError as error:
                print(f"no pae_error_{state}_pts: the transistor levels in {state.upper()}: {error}", file=sys.stderr)
                continue
            figures[f"pae_error_{state}_pts"] = abs(figures[f"model_pae_{state}_backoff_pct"]
                                                    - figures[f"pae_{state}_backoff_pct"])
        tone_target = p1db - TONE_BACKOFF_DB
        for state in ("ff", "bo"):
            figures[f"imd3_{state}_dbc"], figures[f"imd3_{state}_tone_dbm"] = imd3(
                context, state, card, model[state], tone_target)
        # the row's tones are set against the full-power P1dB, so they must reach it in that state
        if abs(figures["imd3_ff_tone_dbm"] - tone_target) > TONE_TOLERANCE_DB:
            raise pa.MeasureError(f"two tones reach {figures['imd3_ff_tone_dbm']:.2f} dBm each in FF, "
                                  f"not {tone_target:.2f}")
    except (spice.SimulationError, rawfile.RawFileError, pa.MeasureError, tones.WindowError,
            fit_model.FitError, KeyError, np.linalg.LinAlgError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    sweep = []
    for state, transistor in (("ff", full), ("bo", backed)):
        for source, levels_dbm, levels in (("model", model_levels(state), model[state]),
                                           ("transistor", LEVELS[state], transistor)):
            sweep += [{"source": source, "state": state, "source_dbm": level_dbm, "pout_dbm": level.pout_dbm,
                       "pin_dbm": level.pin_dbm, "pdc_mw": level.pdc * 1e3, "pae_pct": level.pae_pct,
                       "backoff_db": p1db - level.pout_dbm} for level_dbm, level in zip(levels_dbm, levels)]
    write_rows(context.folder / "sweep.csv", sweep, list(sweep[0]))

    figures["imd3_dbc"] = figures["imd3_ff_dbc"]
    figures["p1db_ff_dbm"] = p1db
    figures["backoff_dbm"] = target
    for key in ("pae_error_ff_pts", "pae_error_bo_pts", "imd3_dbc", "p1db_ff_dbm", "backoff_dbm",
                "pae_ff_backoff_pct", "pae_bo_backoff_pct", "model_pae_ff_backoff_pct", "model_pae_bo_backoff_pct",
                "imd3_ff_dbc", "imd3_bo_dbc", "imd3_ff_tone_dbm", "imd3_bo_tone_dbm"):
        if key in figures:
            print(f"{key} = {figures[key]:.3f}")
    print(f"model_pae_gain_bo_pts = {figures['model_pae_bo_backoff_pct'] - figures['model_pae_ff_backoff_pct']:.3f}")

    # back-off steps below the full-power P1dB, model and, where the levels reach, transistors
    for state, transistor in (("ff", full), ("bo", backed)):
        for step in STEPS_DB:
            for source, levels in (("model", model[state]), ("transistor", transistor)):
                try:
                    value = pae_at(levels, p1db - step)
                except pa.MeasureError as error:
                    print(f"{source} {state} at {step} dB below P1dB: {error}", file=sys.stderr)
                    continue
                prefix = "model_" if source == "model" else ""
                print(f"{prefix}pae_{state}_{step}db_pct = {value:.3f}")
    for key, value in sorted(parameters.items()):
        print(f"param_{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
