import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import efficiency  # noqa: E402
from pameas import spice  # noqa: E402

CORE = """.subckt pa_core INP INN DP DN OUT VG_AB VG_CAS EN_B MODE_I MODE_B VSS
XM2 DP cgp xp VSS sg13_hv_nmos w=50u l=0.45u ng=10 m=80
XM3 DN cgn xn VSS sg13_hv_nmos w=50u l=0.45u ng=10 m=80
XM6 xprimary_sp gate xprimary_sn VSS sg13_hv_nmos w=100u l=0.45u ng=20 m=40
XM7 xsecondary_sa sgate xsecondary_sb VSS sg13_hv_nmos w=100u l=0.45u ng=20 m=30
X1 DP xprimary_sp cap_cmim l=39.1u w=39.1u
X2 DN xprimary_sn cap_cmim l=39.1u w=39.1u
X3 DP fp VSS rsil l=31.82u w=2u
X4 DN fn VSS rsil l=31.82u w=2u
X5 OUT xsecondary_sa cap_cmim l=48.3u w=48.3u
C1 DP VSS 1e-13
C2 OUT VSS 1e-14
.ends pa_core
"""


def test_each_group_gets_its_own_meter(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE)
    text, meters = efficiency.metered_core(path)
    lines = text.splitlines()
    assert "XM2 dp_cascode cgp xp VSS sg13_hv_nmos w=50u l=0.45u ng=10 m=80" in lines
    assert "X1 dp_primary xprimary_sp cap_cmim l=39.1u w=39.1u" in lines
    assert "X3 dp_stabiliser fp VSS rsil l=31.82u w=2u" in lines
    assert "X5 out_secondary xsecondary_sa cap_cmim l=48.3u w=48.3u" in lines
    assert "XM7 xsecondary_sa_secondary_switch sgate xsecondary_sb VSS sg13_hv_nmos w=100u l=0.45u ng=20 m=30" in lines
    # wiring capacitance stays on the port side of the meters
    assert "C1 DP VSS 1e-13" in lines and "C2 OUT VSS 1e-14" in lines
    assert "vm_cascode_dp dp dp_cascode 0" in lines
    assert lines.index("vm_cascode_dp dp dp_cascode 0") < lines.index(".ends pa_core")
    assert len(meters) == len(efficiency.CORE_METERS)


def test_core_without_a_group_refused(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE.replace("X3 DP fp VSS rsil l=31.82u w=2u\n", ""))
    with pytest.raises(spice.SimulationError):
        efficiency.metered_core(path)


def test_windings_of_the_transformer_model():
    found = efficiency.windings()
    assert [name for name, *_ in found] == ["rpa", "rpb", "rs"]
    assert all(ohms > 0 for *_, ohms in found)
