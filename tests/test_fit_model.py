import csv
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import fit_model  # noqa: E402

OMEGA = fit_model.OMEGA
TRUE = {
    "ff": {"gin": 0.021, "cin": 0.4e-12, "i0": 16e-3, "gm1": 0.30, "gm2": 0.05, "gm3": -0.9,
           "kpa": 0.02, "idd0": 28e-3, "kdd1": 0.01, "kdd2": 0.03,
           "cd": 3.1e-12, "gd": 2e-3, "cb": 3.3e-12, "rb": 0.9},
    "bo": {"gin": 0.020, "cin": 0.5e-12, "i0": 12e-3, "gm1": 0.25, "gm2": 0.08, "gm3": -0.4,
           "kpa": 0.015, "idd0": 22e-3, "kdd1": 0.008, "kdd2": 0.02,
           "cd": 5.2e-12, "gd": 4e-3, "cb": 0.6e-12, "rb": 0.05},
}
TRANSIMPEDANCE = {"ff": 14.0 - 6.0j, "bo": 21.0 + 3.0j}
AMPLITUDES = np.linspace(0.05, 0.45, 9)


def level_rows(state, bend=None):
    """Levels of a pure sine of each amplitude through the true cubic; levels below bend get 50% more current."""
    p = TRUE[state]
    rows = [{"state": state, "driven": 0, "source_dbm": -99, "pout_dbm": -99, "v1_re": 0, "v1_im": 0,
             "v3_re": 0, "v3_im": 0, "v2_mean": 0, "vabs_mean": 0, "vout_re": 0, "vout_im": 0,
             "ipa_a": 2 * p["i0"], "idd_a": p["idd0"], "viref_v": 0.55,
             "yin_re": p["gin"], "yin_im": OMEGA * p["cin"]}]
    for a in AMPLITUDES:
        phase = np.exp(0.3j)
        current = p["gm1"] * a + 0.75 * p["gm3"] * a ** 3
        if bend is not None and a < bend:
            current *= 1.5
        vout = TRANSIMPEDANCE[state] * current * phase
        rows.append({
            "state": state, "driven": 1, "source_dbm": 0.0,
            "pout_dbm": 10 * math.log10(abs(vout) ** 2 / 100 / 1e-3),
            "v1_re": (a * phase).real, "v1_im": (a * phase).imag,
            "v3_re": (0.75 * a ** 3 * phase).real, "v3_im": (0.75 * a ** 3 * phase).imag,
            "v2_mean": a ** 2 / 2, "vabs_mean": 2 * a / math.pi, "vout_re": vout.real, "vout_im": vout.imag,
            "ipa_a": 2 * p["i0"] + p["gm2"] * a ** 2 + p["kpa"] * 2 * a / math.pi,
            "idd_a": p["idd0"] + p["kdd1"] * 2 * a / math.pi + p["kdd2"] * a ** 2 / 2,
            "viref_v": 0.55, "yin_re": p["gin"], "yin_im": OMEGA * p["cin"]})
    return rows


def load_rows():
    rows = []
    for state, p in TRUE.items():
        y_drain = p["gd"] + 1j * OMEGA * p["cd"]
        y_out = 1 / (p["rb"] + 1 / (1j * OMEGA * p["cb"]))
        rows.append({"state": state, "ydrain_re": y_drain.real, "ydrain_im": y_drain.imag,
                     "yout_re": y_out.real, "yout_im": y_out.imag,
                     "zt_re": TRANSIMPEDANCE[state].real, "zt_im": TRANSIMPEDANCE[state].imag})
    return rows


def write(path, rows, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)
    return path


def middle_dbm(state):
    return level_rows(state)[5]["pout_dbm"]


def test_known_cubic_comes_back():
    levels = level_rows("ff") + level_rows("bo")
    parameters = fit_model.fit(levels, load_rows(), middle_dbm("ff"))
    for state, values in TRUE.items():
        for name, value in values.items():
            assert parameters[f"{name}_{state}"] == pytest.approx(value, rel=1e-6, abs=1e-12), f"{name}_{state}"
    assert parameters["riref"] == pytest.approx(0.55 / 50e-6)


def test_fit_follows_the_backoff_point_not_the_far_levels():
    # the two lowest levels are off the cubic; weighted at the fifth level they barely move gm1
    levels = level_rows("ff", bend=0.12) + level_rows("bo")
    parameters = fit_model.fit(levels, load_rows(), middle_dbm("ff"))
    assert parameters["gm1_ff"] == pytest.approx(TRUE["ff"]["gm1"], rel=0.02)
    currents = [(0.3 * a - 0.675 * a ** 3) * (1.5 if a < 0.12 else 1) for a in AMPLITUDES]
    unweighted = fit_model.solve([AMPLITUDES, 0.75 * AMPLITUDES ** 3], currents, np.ones(len(AMPLITUDES)))
    assert abs(unweighted[0] - 0.3) > 5 * abs(parameters["gm1_ff"] - 0.3)


def test_network_of_the_core_from_two_impedance_matrices():
    transformer = np.array([[2 + 15j, 12j], [12j, 1.5 + 18j]])
    core = np.diag([3e-3 + 0.05j, 0.01 + 0.02j])
    load = np.diag([0, 1 / 50])
    transistor = np.linalg.inv(np.linalg.inv(transformer) + core + load)
    y_drain, y_out, transimpedance = fit_model.network(transistor, transformer)
    assert y_drain == pytest.approx(3e-3 + 0.05j)
    assert y_out == pytest.approx(0.01 + 0.02j)
    assert transimpedance == transistor[1, 0]


def test_card_and_command_line(tmp_path):
    levels = write(tmp_path / "levels.csv", level_rows("ff") + level_rows("bo"), fit_model.LEVEL_COLUMNS)
    loads = write(tmp_path / "loads.csv", load_rows(), fit_model.NETWORK_COLUMNS)
    card = tmp_path / "model.lib"
    assert fit_model.main(["--levels", str(levels), "--loads", str(loads), "--backoff-dbm",
                           str(middle_dbm("ff")), "--out", str(card)]) == 0
    text = card.read_text()
    assert text.startswith(".model stepload_pa_model stepload_pa\n")
    assert "+ gm3_ff=-0.9\n" in text


def test_missing_file_fails(tmp_path):
    with pytest.raises(fit_model.FitError):
        fit_model.read_table(tmp_path / "none.csv", fit_model.LEVEL_COLUMNS)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "loads.csv", [{k: v for k, v in row.items() if k != "zt_im"} for row in load_rows()],
                 [name for name in fit_model.NETWORK_COLUMNS if name != "zt_im"])
    with pytest.raises(fit_model.FitError):
        fit_model.read_table(path, fit_model.NETWORK_COLUMNS)


def test_garbled_number_fails(tmp_path):
    rows = level_rows("ff")
    rows[3]["vout_re"] = "0.1.2"
    path = write(tmp_path / "levels.csv", rows, fit_model.LEVEL_COLUMNS)
    with pytest.raises(fit_model.FitError):
        fit_model.read_table(path, fit_model.LEVEL_COLUMNS)


def test_empty_table_fails(tmp_path):
    path = write(tmp_path / "levels.csv", [], fit_model.LEVEL_COLUMNS)
    with pytest.raises(fit_model.FitError):
        fit_model.read_table(path, fit_model.LEVEL_COLUMNS)


def test_a_state_without_its_quiet_level_fails():
    levels = level_rows("ff") + level_rows("bo")[1:]
    with pytest.raises(fit_model.FitError):
        fit_model.fit(levels, load_rows(), middle_dbm("ff"))


def test_backoff_point_outside_the_levels_fails():
    with pytest.raises(fit_model.FitError):
        fit_model.fit(level_rows("ff") + level_rows("bo"), load_rows(), 40.0)


def test_a_slightly_active_drain_port_is_kept():
    loads = load_rows()
    loads[0]["ydrain_re"] = -5e-5
    parameters = fit_model.fit(level_rows("ff") + level_rows("bo"), loads, middle_dbm("ff"))
    assert parameters["gd_ff"] == pytest.approx(-5e-5)


def test_a_lossy_bank_with_negative_resistance_fails():
    loads = load_rows()
    y_out = 1 / (-0.5 + 1 / (1j * OMEGA * 3e-12))
    loads[0]["yout_re"], loads[0]["yout_im"] = y_out.real, y_out.imag
    with pytest.raises(fit_model.FitError):
        fit_model.fit(level_rows("ff") + level_rows("bo"), loads, middle_dbm("ff"))
