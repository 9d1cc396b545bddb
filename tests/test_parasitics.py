import pytest

import parasitics

NETS = ["xstage_gp", "xstage_gn", "xstage_xp", "xstage_xn", "DP", "DN"]


def write(tmp_path, lines):
    path = tmp_path / "core.spice"
    path.write_text(".subckt pa_core\n" + "\n".join(lines) + "\nXC1 a b cap_cmim w=5u l=5u\n.ends\n")
    return path


def test_totals_and_gate_to_gate(tmp_path):
    lines = [f"C{k} {net} VSS 100f" for k, net in enumerate(NETS)]
    lines += ["Cg xstage_gp xstage_gn 0.02p", "Cd DP xstage_xp 2e-13"]
    rows = {name: femto for name, femto, _ in parasitics.table(parasitics.capacitors(write(tmp_path, lines)))}
    assert rows["M1 gate, xstage_gp"] == pytest.approx(120.0)
    assert rows["M1 gate, xstage_gn"] == pytest.approx(120.0)
    assert rows["cascode source, xstage_xp"] == pytest.approx(300.0)
    assert rows["drain, DP"] == pytest.approx(300.0)
    assert rows["M1 gate to gate"] == pytest.approx(20.0)


def test_missing_net_fails(tmp_path):
    lines = [f"C{k} {net} VSS 1f" for k, net in enumerate(NETS[1:])]
    with pytest.raises(parasitics.ParasiticsError):
        parasitics.table(parasitics.capacitors(write(tmp_path, lines)))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError):
        parasitics.capacitors(write(tmp_path, ["C1 DP VSS lots"]))
