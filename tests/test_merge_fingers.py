import pytest

import merge_fingers

SCHEMATIC = """.subckt core D S G B
XM1 D G S B sg13_hv_nmos w=10u l=0.45u ng=2 m=2
XM2 S G B B sg13_hv_nmos w=5u l=0.45u ng=1
.ends core
"""


def finger(drain, source, width="5u", area="1p", perimeter="7u"):
    return (f"X{drain}{source} {drain} G {source} B sg13_hv_nmos w={width} l=0.45u as={area} ad=2p "
            f"ps={perimeter} pd=9u")


def write(tmp_path, fingers):
    schematic = tmp_path / "core.sp"
    schematic.write_text(SCHEMATIC)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt core D S G B\n" + "\n".join(fingers) + "\nC1 D B 1f\n.ends core\n")
    return schematic, extracted


def merged(tmp_path, fingers):
    schematic, extracted = write(tmp_path, fingers)
    devices = merge_fingers.schematic_devices(schematic, "core")
    return [line for line in merge_fingers.merge(extracted, devices) if line.startswith("XM")]


def test_copies_become_one_instance_with_m(tmp_path):
    lines = merged(tmp_path, [finger("D", "S"), finger("D", "S"), finger("S", "D"), finger("S", "D"),
                              finger("S", "B")])
    assert len(lines) == 2
    pair = next(line for line in lines if "w=10u" in line)
    assert "m=2" in pair and "ng=2" in pair and " D G S B " in pair
    single = next(line for line in lines if "w=5u" in line)
    assert "m=1" in single and " S G B B " in single


def test_junction_areas_are_the_copies_mean(tmp_path):
    lines = merged(tmp_path, [finger("D", "S", area="1p"), finger("D", "S", area="1p"),
                              finger("D", "S", area="3p"), finger("D", "S", area="3p"), finger("S", "B")])
    pair = next(line for line in lines if "m=2" in line)
    words = dict(word.split("=") for word in pair.split() if "=" in word)
    # the copies sum their own fingers, 2p and 6p of source area, and 4p of drain area each
    assert words["as"] == "4p" and words["ad"] == "4p"


def test_missing_finger_fails(tmp_path):
    with pytest.raises(merge_fingers.MergeError):
        merged(tmp_path, [finger("D", "S"), finger("D", "S"), finger("S", "D"), finger("S", "B")])
