import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import loadpull  # noqa: E402
from pameas import pa  # noqa: E402

LEVELS = loadpull.drive.LEVELS


def table(pport_dbm, pin_dbm, pdc_mw):
    """Level rows from per-level sequences of port power, input power and supply power."""
    return [{"source_dbm": source, "pin_mw": 10 ** (pin / 10), "pport_mw": 10 ** (port / 10), "pdc_mw": pdc,
             "pdc_vddpa_mw": 0.8 * pdc, "pdc_vdd_mw": 0.2 * pdc, "pdc_iref_mw": 0.0}
            for source, port, pin, pdc in zip(loadpull.ladder(), pport_dbm, pin_dbm, pdc_mw)]


def compressing(gain_db, p1db_in_dbm, pdc_mw=200.0):
    """A state whose gain holds until the input reaches p1db_in_dbm - 5 and then falls 0.2 dB a dB of input."""
    pins = [-10.0 + k for k in range(LEVELS)]
    drop = [max(0.0, pin - (p1db_in_dbm - 5)) * 0.2 for pin in pins]
    return table([pin + gain_db - d for pin, d in zip(pins, drop)], pins, [pdc_mw] * LEVELS)


def test_chip_pae_from_port_figures():
    rows = table([20.0] * LEVELS, [7.0] * LEVELS, [300.0] * LEVELS)
    levels = loadpull.chip_levels(rows, 0.7)
    # 0.7 of 100 mW at the load, less 5.01 mW in, over 300 mW
    assert levels[0].pae_pct == pytest.approx(100 * (70.0 - 10 ** 0.7) / 300.0, rel=1e-9)
    assert levels[0].pout_dbm == pytest.approx(20.0 + 10 * math.log10(0.7), abs=1e-9)


def test_efficiency_outside_its_range_refused():
    rows = table([20.0] * LEVELS, [7.0] * LEVELS, [300.0] * LEVELS)
    for efficiency in (0.0, -0.5, 1.5):
        with pytest.raises(loadpull.MapError):
            loadpull.chip_levels(rows, efficiency)


def test_p1db_at_the_load_is_the_port_p1db_times_the_efficiency():
    figures = loadpull.full_power_figures(compressing(12.0, 5.0), 0.5)
    # the gain falls 1 dB five levels past its knee, at 5 dBm in, 17 dBm at the ports
    assert figures["port_p1db_ff_dbm"] == pytest.approx(16.0, abs=1e-9)
    assert figures["p1db_ff_dbm"] == pytest.approx(16.0 - 10 * math.log10(2), abs=1e-9)
    assert figures["pae_p1db_ff_pct"] == pytest.approx(100 * (0.5 * 10 ** 1.6 - 10 ** 0.5) / 200.0, rel=1e-9)


def test_backoff_point_scales_with_the_ratio_of_efficiencies():
    full = compressing(12.0, 5.0, pdc_mw=300.0)
    pins = [-10.0 + k for k in range(LEVELS)]
    # the back-off state: linear gain of 13 dB, supply power rising 10 mW a level, so its PAE differs level by level
    backed = table([pin + 13.0 for pin in pins], pins, [100.0 + 10 * k for k in range(LEVELS)])
    full_efficiency, backed_efficiency = 0.6, 0.8
    figures = loadpull.chip_figures(full, full_efficiency, backed, backed_efficiency)
    target = 16.0 + 10 * math.log10(full_efficiency) - 4.0
    # the back-off state reaches the target at the load at this port power, so at this level
    port = target - 10 * math.log10(backed_efficiency)
    position = port - 13.0 + 10.0
    low = int(position)

    def pae(level):
        pin = -10.0 + level
        return 100 * (backed_efficiency * 10 ** ((pin + 13.0) / 10) - 10 ** (pin / 10)) / (100.0 + 10 * level)

    expected = pae(low) + (position - low) * (pae(low + 1) - pae(low))
    assert figures["backoff_dbm"] == pytest.approx(target, abs=1e-9)
    assert figures["pae_bo_backoff_pct"] == pytest.approx(expected, rel=1e-9)
    # taken at FF's port P1dB less 4 dB, with neither efficiency, the point would sit at level 9
    assert abs(pae(9) - expected) > 1.0


def test_ff_over_bo_at_the_top_level_has_its_sign():
    full = compressing(12.0, 5.0)
    pins = [-10.0 + k for k in range(LEVELS)]
    backed = table([pin + 10.0 for pin in pins], pins, [150.0] * LEVELS)
    figures = loadpull.chip_figures(full, 0.7, backed, 0.7)
    top_full = pins[-1] + 12.0 - (pins[-1] - 0.0) * 0.2
    assert figures["ff_over_bo_top_db"] == pytest.approx(top_full - (pins[-1] + 10.0), abs=1e-9)


def plane_tables(conductances, susceptances):
    tables = {}
    for g in conductances:
        for b in susceptances:
            ports = [10.0 + k + 200 * g - 100 * b for k in range(LEVELS)]
            pins = [-5.0 + k + 50 * b for k in range(LEVELS)]
            pdc = [100.0 + 2 * k + 3000 * g + 500 * b for k in range(LEVELS)]
            tables[(g, b)] = table(ports, pins, pdc)
    return tables


def test_interpolation_is_exact_on_a_plane():
    conductances, susceptances = [0.02, 0.03, 0.04], [-0.03, -0.01]
    grid = loadpull.StateMap(conductances, susceptances, plane_tables(conductances, susceptances))
    g, b = 0.0337, -0.0171
    rows = grid.at(g, b)
    for k, row in enumerate(rows):
        assert 10 * math.log10(row["pport_mw"]) == pytest.approx(10.0 + k + 200 * g - 100 * b, abs=1e-9)
        assert 10 * math.log10(row["pin_mw"]) == pytest.approx(-5.0 + k + 50 * b, abs=1e-9)
        assert row["pdc_mw"] == pytest.approx(100.0 + 2 * k + 3000 * g + 500 * b, rel=1e-12)
    corner = grid.at(0.04, -0.01)
    assert 10 * math.log10(corner[0]["pport_mw"]) == pytest.approx(10.0 + 8.0 + 1.0, abs=1e-9)


def test_interpolation_outside_the_grid_refused():
    conductances, susceptances = [0.02, 0.03], [-0.03, -0.01]
    grid = loadpull.StateMap(conductances, susceptances, plane_tables(conductances, susceptances))
    with pytest.raises(loadpull.MapError):
        grid.at(0.035, -0.02)
    with pytest.raises(loadpull.MapError):
        grid.at(0.025, 0.0)


def test_map_with_a_point_missing_refused():
    conductances, susceptances = [0.02, 0.03], [-0.03, -0.01]
    tables = plane_tables(conductances, susceptances)
    del tables[(0.03, -0.01)]
    with pytest.raises(loadpull.MapError):
        loadpull.StateMap(conductances, susceptances, tables)


def test_level_table_round_trip(tmp_path):
    rows = compressing(12.0, 5.0)
    path = tmp_path / "point.csv"
    loadpull.write_levels(path, rows)
    back = loadpull.read_levels(path)
    assert back[3]["pport_mw"] == pytest.approx(rows[3]["pport_mw"], rel=1e-5)
    assert back[-1]["pdc_mw"] == pytest.approx(rows[-1]["pdc_mw"], rel=1e-6)


def test_missing_level_table_fails(tmp_path):
    with pytest.raises(loadpull.MapError):
        loadpull.read_levels(tmp_path / "none.csv")


def test_garbled_or_short_level_table_fails(tmp_path):
    rows = compressing(12.0, 5.0)
    path = tmp_path / "point.csv"
    loadpull.write_levels(path, rows)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(loadpull.MapError):
        loadpull.read_levels(path)
    path.write_text("\n".join(lines[:5] + [lines[5].replace(",", ",x", 1)] + lines[6:]) + "\n")
    with pytest.raises(loadpull.MapError):
        loadpull.read_levels(path)
    path.write_text("\n".join(lines[:5] + [lines[5].replace(lines[5].split(",")[2], "-1.0")] + lines[6:]) + "\n")
    with pytest.raises(loadpull.MapError):
        loadpull.read_levels(path)


def test_missing_map_point_fails(tmp_path):
    with pytest.raises(loadpull.MapError):
        loadpull.load_map(tmp_path, "tt")


def test_choke_susceptance_taken_off_the_element():
    omega = loadpull.OMEGA
    lines = loadpull.load_lines(0.03, 0.010).splitlines()
    assert lines[0].split()[:3] == ["rmap", "dp", "dn"] and float(lines[0].split()[3]) == pytest.approx(1 / 0.03, rel=1e-5)
    assert lines[1].startswith("cmap")
    assert float(lines[1].split()[3]) == pytest.approx((0.010 - loadpull.CHOKE_SUSCEPTANCE) / omega, rel=1e-5)
    lines = loadpull.load_lines(0.03, -0.020).splitlines()
    assert lines[1].startswith("lmap")
    assert float(lines[1].split()[3]) == pytest.approx(1 / (omega * (0.020 + loadpull.CHOKE_SUSCEPTANCE)), rel=1e-5)
    assert len(loadpull.load_lines(0.03, loadpull.CHOKE_SUSCEPTANCE).splitlines()) == 1
    with pytest.raises(loadpull.MapError):
        loadpull.load_lines(0.0, 0.0)


def test_choke_leaves_the_leakage_in_common_mode():
    assert loadpull.CHOKE_HALF * (1 - loadpull.CHOKE_COUPLING) == pytest.approx(0.17e-9, rel=1e-9)
    assert -1e-3 < loadpull.CHOKE_SUSCEPTANCE < 0


def test_generated_transformer_matches_the_committed_one():
    text = loadpull.transformer("x", 1.36, 1.36)
    values = {line.split()[0].lower(): line.split()[-1] for line in text.splitlines() if line[:1] in "LRK"}
    assert float(values["lpa"].rstrip("n")) == pytest.approx(0.425, rel=1e-4)
    assert float(values["rpa"]) == pytest.approx(0.8545, rel=1e-3)
    assert float(values["rs"]) == pytest.approx(1.709, rel=1e-3)
    assert float(values["kpa"]) == pytest.approx(0.717, abs=0.002)
    assert float(values["kpp"]) == 0.6


def test_plate_size_and_capacitance_agree():
    assert loadpull.plate_pf(48.3) == pytest.approx(3.507, abs=1e-3)
    assert loadpull.plate_side(loadpull.plate_pf(48.3)) == pytest.approx(48.3, abs=0.01)
    assert loadpull.plate_side(29.44, 4) == pytest.approx(70.0, abs=0.02)
    with pytest.raises(loadpull.MapError):
        loadpull.plate_side(-1.0)


def test_bank_change_adds_its_admittance_and_its_loss():
    drawn = loadpull.DRAWN.bank_primary_pf
    banks = {round(drawn, 4): complex(0.3e-3, 17e-3), 3.0: complex(0.5e-3, 22e-3)}
    load = loadpull.state_load((18e-3, -37e-3, 0.78), banks, 3.0)
    assert load.conductance == pytest.approx(18.2e-3, rel=1e-9)
    assert load.susceptance == pytest.approx(-32e-3, rel=1e-9)
    assert load.efficiency == pytest.approx(0.78 * 18 / 18.2, rel=1e-9)


def test_secondary_wiring_maps_the_bank_nets(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt pa_core DP DN OUT VSS\nCw1 OUT xsecondary_sa 4e-15\nCw2 DN OUT 2e-16\n"
                    "Cw3 xsecondary_sa xsecondary_sb 5e-13\nCw4 DP DN 1e-15\n.ends pa_core\n")
    lines = loadpull.secondary_wiring(path).splitlines()
    assert lines == ["Cw1_wiring OUT SA 4e-15", "Cw2_wiring VSS OUT 2e-16", "Cw3_wiring SA SB 5e-13"]
    path.write_text(".subckt pa_core DP DN OUT VSS\nCw2 DN OUT 2e-16\n.ends pa_core\n")
    with pytest.raises(loadpull.MapError):
        loadpull.secondary_wiring(path)


def test_least_margin_picks_the_worst_row_outside_the_excluded():
    figures = {"p1db_ff_dbm": 15.5, "pae_p1db_ff_pct": 23.0, "pae_gain_bo_pts": 3.2, "comp_bo_db": -0.5,
               "ff_over_bo_top_db": 0.1}
    found = loadpull.margins({"tt": figures, "ss_hot": {**figures, "pae_p1db_ff_pct": 14.0}})
    assert found[("pae_p1db_ff", "tt")] == pytest.approx(0.5)
    assert found[("pae_p1db_ff", "ss_hot")] == pytest.approx(-8.0)
    assert found[("comp_bo", "tt")] == pytest.approx(1.5)
    assert loadpull.least_margin(found) == (pytest.approx(-8.0), ("pae_p1db_ff", "ss_hot"))
    assert loadpull.least_margin(found, {("pae_p1db_ff", "ss_hot")}) == (pytest.approx(0.1), ("ff_over_bo_top", "tt"))
