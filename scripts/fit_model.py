#!/usr/bin/env python3
"""Parameters of model/stepload_pa.va at one corner, from transistor drive levels and small-signal loads."""

import argparse
import csv
import math
import pathlib
import sys

import numpy as np

FREQUENCY = 2.4e9
OMEGA = 2 * math.pi * FREQUENCY
LOAD_OHM = 50.0
IREF = 50e-6
STATES = ("ff", "bo")

# levels within about 2 dB of the back-off point carry the fit
WIDTH_DB = 1.5
NEAR = 0.1

LEVEL_COLUMNS = ["state", "driven", "source_dbm", "pout_dbm", "v1_re", "v1_im", "v3_re", "v3_im",
                 "v2_mean", "vabs_mean", "vout_re", "vout_im", "ipa_a", "idd_a", "viref_v", "yin_re", "yin_im"]
NETWORK_COLUMNS = ["state", "ydrain_re", "ydrain_im", "yout_re", "yout_im", "zt_re", "zt_im"]


class FitError(ValueError):
    pass


def read_table(path, columns):
    """Rows of a CSV file as dicts, every column but state a finite float."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FitError(f"no file {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise FitError(f"{path.name} lacks columns {', '.join(missing)}")
        rows = []
        for number, raw in enumerate(reader, start=2):
            row = {"state": (raw["state"] or "").strip().lower()}
            if row["state"] not in STATES:
                raise FitError(f"{path.name} line {number}: unknown state {raw['state']!r}")
            for name in columns[1:]:
                try:
                    value = float(raw[name])
                except (TypeError, ValueError):
                    raise FitError(f"{path.name} line {number}: {name} is {raw[name]!r}") from None
                if not math.isfinite(value):
                    raise FitError(f"{path.name} line {number}: {name} is not finite")
                row[name] = value
            rows.append(row)
    if not rows:
        raise FitError(f"{path.name} holds no rows")
    return rows


def network(transistor, transformer, load_ohm=LOAD_OHM):
    """(drain admittance, OUT admittance, transimpedance) of the core at the carrier.

    Each argument is a 2x2 impedance matrix, ports (DP to DN, OUT), with the load on
    OUT in transistor only. The core's own admittance is what the transistors add to
    the bare transformer.
    """
    extra = np.linalg.inv(np.asarray(transistor, dtype=complex)) - np.linalg.inv(np.asarray(transformer, dtype=complex))
    return extra[0, 0], extra[1, 1] - 1 / load_ohm, complex(transistor[1][0])


def weights(pout_dbm, target_dbm):
    return np.exp(-0.5 * ((np.asarray(pout_dbm) - target_dbm) / WIDTH_DB) ** 2)


def solve(columns, values, weight):
    matrix = np.stack(columns, axis=1) * np.sqrt(weight)[:, None]
    solution, *_ = np.linalg.lstsq(matrix, np.asarray(values) * np.sqrt(weight), rcond=None)
    return solution


def fit_state(rows, load, target_dbm):
    """One state's parameters from its levels and its (drain, OUT, transimpedance) load."""
    quiet = [row for row in rows if row["driven"] == 0]
    driven = [row for row in rows if row["driven"] != 0]
    if len(quiet) != 1:
        raise FitError(f"{len(quiet)} undriven levels, not one")
    quiet = quiet[0]
    weight = weights([row["pout_dbm"] for row in driven], target_dbm)
    if np.count_nonzero(weight > NEAR) < 3:
        raise FitError(f"fewer than three levels within reach of the back-off point {target_dbm:.2f} dBm")

    # transconductance, from the output carrier through the core's own transimpedance
    y_drain, y_out, transimpedance = load
    v1 = np.array([row["v1_re"] + 1j * row["v1_im"] for row in driven])
    v3 = np.array([row["v3_re"] + 1j * row["v3_im"] for row in driven])
    vout = np.array([row["vout_re"] + 1j * row["vout_im"] for row in driven])
    if np.any(np.abs(v1) == 0):
        raise FitError("a driven level has no input carrier")
    # the two sides' currents, i(v) and i(-v), make one loop through the drains, so the port carries i(v) - i(0)
    port_current = np.abs(vout) / abs(transimpedance)
    cubic = np.real(v3 * np.conj(v1)) / np.abs(v1)
    gm1, gm3 = solve([np.abs(v1), cubic], port_current, weight)

    # supply rise with drive
    square = np.array([row["v2_mean"] for row in driven])
    rectified = np.array([row["vabs_mean"] for row in driven])
    rise_pa = np.array([row["ipa_a"] for row in driven]) - quiet["ipa_a"]
    rise_dd = np.array([row["idd_a"] for row in driven]) - quiet["idd_a"]
    twice_gm2, kpa = solve([square, rectified], rise_pa, weight)
    kdd1, kdd2 = solve([rectified, square], rise_dd, weight)

    # input pins
    y_in = np.sum(weight * np.array([row["yin_re"] + 1j * row["yin_im"] for row in driven])) / np.sum(weight)
    if y_in.real <= 0 or y_in.imag < 0:
        raise FitError(f"the input pins are not a conductance and a capacitance ({y_in:.4g} S)")

    # loads; the output bank as a series resistance and capacitance
    z_bank = 1 / y_out
    if z_bank.imag >= 0:
        raise FitError(f"the OUT bank is not capacitive ({z_bank:.4g} ohm)")
    if y_drain.imag <= 0:
        raise FitError(f"the drains are not capacitive ({y_drain:.4g} S)")
    # the drains' conductance is taken as measured: through the stabiliser it can fall slightly below zero
    if z_bank.real < 0:
        raise FitError(f"negative loss in the OUT bank ({z_bank.real:.4g} ohm)")
    if quiet["viref_v"] <= 0:
        raise FitError("IREF pin voltage is not positive")

    return {
        "gin": y_in.real, "cin": y_in.imag / OMEGA,
        "i0": quiet["ipa_a"] / 2, "gm1": gm1, "gm2": twice_gm2 / 2, "gm3": gm3,
        "kpa": kpa, "idd0": quiet["idd_a"], "kdd1": kdd1, "kdd2": kdd2,
        "cd": y_drain.imag / OMEGA, "gd": y_drain.real,
        "cb": -1 / (OMEGA * z_bank.imag), "rb": max(z_bank.real, 1e-3),
    }, quiet["viref_v"] / IREF


def fit(levels, loads, backoff_dbm):
    """Every parameter of both states from levels and loads as read, weighted at backoff_dbm of output power."""
    parameters = {}
    riref = []
    for state in STATES:
        rows = [row for row in levels if row["state"] == state]
        load = [row for row in loads if row["state"] == state]
        if not rows:
            raise FitError(f"no levels of state {state}")
        if len(load) != 1:
            raise FitError(f"{len(load)} load rows of state {state}, not one")
        load = load[0]
        values, resistance = fit_state(rows, (complex(load["ydrain_re"], load["ydrain_im"]),
                                              complex(load["yout_re"], load["yout_im"]),
                                              complex(load["zt_re"], load["zt_im"])), backoff_dbm)
        parameters.update({f"{name}_{state}": value for name, value in values.items()})
        riref.append(resistance)
    parameters["riref"] = float(np.mean(riref))
    return parameters


def model_card(name, parameters):
    lines = [f".model {name} stepload_pa"]
    lines += [f"+ {key}={value:.8g}" for key, value in sorted(parameters.items())]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--levels", required=True, help="CSV of the transistor levels, both states")
    parser.add_argument("--loads", required=True, help="CSV of the small-signal loads, both states")
    parser.add_argument("--backoff-dbm", type=float, required=True, help="output power 4 dB below the full-power P1dB")
    parser.add_argument("--name", default="stepload_pa_model")
    parser.add_argument("--out", required=True, help="model card to write")
    args = parser.parse_args(argv)
    try:
        parameters = fit(read_table(args.levels, LEVEL_COLUMNS), read_table(args.loads, NETWORK_COLUMNS),
                         args.backoff_dbm)
    except FitError as error:
        print(f"fit failed: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(model_card(args.name, parameters))
    for key, value in sorted(parameters.items()):
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
