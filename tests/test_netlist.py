import pytest

from pameas import netlist

CELLS = """.subckt pair A B GND
XM1 A B GND GND sg13_lv_nmos w=10u l=0.13u $ first device
XM2 B A GND GND sg13_hv_nmos
+ w=4u l=0.45u ; continued
.ends pair
.subckt top IN OUT GND
xa IN mid GND pair
xb mid OUT GND pair
Rload OUT GND 50
.ends top
"""


def write(tmp_path, top_lines):
    (tmp_path / "cells.sp").write_text(CELLS)
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.include cells.sp\n" + top_lines + ".control\nxdummy a b sg13_lv_nmos\n.endc\n.end\n")
    return deck


def test_flattened_names_and_nets(tmp_path):
    subcircuits, top = netlist.parse(write(tmp_path, "xdut in out 0 top\n"))
    found = {path: (model, nets, within) for path, model, nets, within in netlist.devices(subcircuits, top)}
    assert set(found) == {"xdut.xa.xm1", "xdut.xa.xm2", "xdut.xb.xm1", "xdut.xb.xm2"}
    assert found["xdut.xa.xm1"] == ("sg13_lv_nmos", ["in", "xdut.mid", "0", "0"], ("top", "pair"))
    assert found["xdut.xb.xm2"][0] == "sg13_hv_nmos"
    assert found["xdut.xb.xm2"][1] == ["out", "xdut.mid", "0", "0"]


def test_port_count_mismatch(tmp_path):
    subcircuits, top = netlist.parse(write(tmp_path, "xdut in out top\n"))
    with pytest.raises(netlist.NetlistError):
        list(netlist.devices(subcircuits, top))


def test_missing_include(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.include nowhere.sp\n.end\n")
    with pytest.raises(netlist.NetlistError):
        netlist.parse(deck)
