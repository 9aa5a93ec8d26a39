import pytest

from kimtrimbias.hand import characterise, core
from kimtrimbias.hand.half import HandError

SCHEMATIC = characterise.SCHEMATIC


def planted(tmp_path, old, new, count=1):
    text = SCHEMATIC.read_text()
    assert text.count(old) >= count
    path = tmp_path / "tia_core.spice"
    path.write_text(text.replace(old, new, count))
    return path


# SCHEMATIC AGAINST SIZES

def test_schematic_holds_exactly_the_sized_devices():
    assert characterise.differences() == []
    assert len(characterise.schematic_devices()) == len(characterise.built_devices())


def test_changed_length_in_schematic_is_found(tmp_path):
    path = planted(tmp_path, "XRFP GP INP VSS rppd w=2u l=4.7050u", "XRFP GP INP VSS rppd w=2u l=2.3525u")
    assert [name for name, *_ in characterise.differences(path)] == ["xrfp"]


def test_changed_size_in_sizes_is_found():
    sizes = dict(core.SIZES, rf=core.SIZES["rf"] / 2)
    names = [name for name, *_ in characterise.differences(sizes=sizes)]
    assert names == ["xrfn", "xrfp", "xrfrn", "xrfrp"]


def test_swapped_nodes_are_found(tmp_path):
    path = planted(tmp_path, "XQ5P INP VST YP VSS", "XQ5P YP VST INP VSS")
    assert [name for name, *_ in characterise.differences(path)] == ["xq5p"]


def test_missing_unit_is_found(tmp_path):
    path = planted(tmp_path, f"XMSN_5 OUTN VBN VSS VSS sg13_hv_nmos {core.SINK}\n", "")
    assert [name for name, *_ in characterise.differences(path)] == ["xmsn_5"]


def test_ideal_element_fails(tmp_path):
    path = planted(tmp_path, ".ends tia_core", "R1 GP INP 645\n.ends tia_core")
    with pytest.raises(HandError, match="not a kit device"):
        characterise.schematic_devices(path)


def test_multiplier_fails(tmp_path):
    path = planted(tmp_path, "XQ2P_0 YP XP VSS VSS npn13G2 Nx=2", "XQ2P_0 YP XP VSS VSS npn13G2 Nx=2 m=2")
    with pytest.raises(HandError, match="m="):
        characterise.schematic_devices(path)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(HandError, match="no schematic"):
        characterise.schematic_devices(tmp_path / "absent.spice")


def test_garbled_schematic_fails(tmp_path):
    path = tmp_path / "tia_core.spice"
    path.write_text("XQ1P C1P INP XP VSS npn13G2 Nx=2\n")
    with pytest.raises(HandError, match="not readable"):
        characterise.schematic_devices(path)


def test_value_that_is_not_a_number_fails(tmp_path):
    path = planted(tmp_path, "l=4.7050u", "l=long")
    with pytest.raises(HandError, match="not a number"):
        characterise.schematic_devices(path)


# SIZES

def test_sizes_missing_a_key_fail():
    sizes = dict(core.SIZES)
    del sizes["rf"]
    with pytest.raises(HandError, match="missing"):
        core.check_sizes(sizes)


@pytest.mark.parametrize("key, value", [("n2", 2.5), ("n5", 0), ("rf", -1.0), ("cf", "small")])
def test_bad_size_fails(key, value):
    with pytest.raises(HandError):
        core.check_sizes(dict(core.SIZES, **{key: value}))


def test_replica_scale_must_divide_every_device():
    with pytest.raises(HandError, match="replica scale"):
        core.check_sizes(dict(core.SIZES, replica_scale=2, n5=1))


@pytest.mark.parametrize("code", [-1, 32, 3.0])
def test_trim_code_outside_five_bits_fails(code):
    with pytest.raises(HandError, match="trim code"):
        core.dac_units(code)


def test_capacitor_below_the_least_mim_fails():
    with pytest.raises(HandError, match="cap_cmim"):
        core.mim("c", "a", "b", 1e-15)


def test_unequal_units_fail():
    with pytest.raises(HandError, match="equal units"):
        core.check_sizes(dict(core.SIZES, n2=3))
    assert core.check_sizes(dict(core.SIZES, n2=6))["n2"] == 6


def test_units_repeat_the_instance():
    lines = [line for line in core.half(core.SIZES, "p", "inp", "outp", "vcc") if line.startswith("xq2p")]
    assert lines == ["xq2p_0 yp xp 0 0 npn13G2 Nx=2", "xq2p_1 yp xp 0 0 npn13G2 Nx=2"]
