import pytest

from kimtrimbias.hand import currents
from kimtrimbias.hand.half import HandError

EXTRACTED = """* tia_core, extracted by Magic
.subckt tia_core INP VCC VSS
X0 gp__label3xt0 VCC__label8xt5 VSS rppd l=5.99u w=5u b=0 postsim=1
X1 VCC__label8xt69 VBP__label12xt4 yp__emitter21xt6 VCC sg13_hv_pmos ad=0.95p w=5u
+ l=1u pre_layout=0
X2 c1p INP xp VSS npn13g2 nx=2
Rw0 gp__label3xt0 gp 0.3
C0 gp VSS 1.2f
.ends tia_core
"""


def write(tmp_path, text):
    path = tmp_path / "tia_core.spice"
    path.write_text(text)
    return path


def test_devices_merge_pieces_and_continuations(tmp_path):
    found = currents.devices(write(tmp_path, EXTRACTED))
    assert found == [("x0", "rppd", ("gp", "vcc", "vss")),
                     ("x1", "sg13_hv_pmos", ("vcc", "vbp", "yp", "vcc")),
                     ("x2", "npn13g2", ("c1p", "inp", "xp", "vss"))]


def test_control_probes_each_kind(tmp_path):
    text = currents.control(currents.devices(write(tmp_path, EXTRACTED)))
    assert "@n.xcore.x0.nr1[ibody]" in text
    assert "@n.xcore.x1.nsg13_hv_pmos[ids]" in text
    assert "@q.xcore.x2.qnpn13g2[ic]" in text and "@q.xcore.x2.qnpn13g2[ib]" in text


def test_largest_in_both_orders():
    for first, second in ((1.0, 2.0), (2.0, 1.0)):
        merged = currents.largest([{("x0", "i"): first}, {("x0", "i"): second}])
        assert merged[("x0", "i")] == 2.0


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("rppd l=5.99u", "rideal l=5.99u"), "not a kit device"),
    (".subckt tia_core A\nR1 A 0 1\n.ends tia_core\n", "no tia_core devices"),
])
def test_bad_netlist_fails(tmp_path, text, message):
    with pytest.raises(HandError, match=message):
        currents.devices(write(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(HandError, match="no netlist"):
        currents.devices(tmp_path / "none.spice")
