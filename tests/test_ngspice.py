import pytest

from kimtrimbias import ngspice
from kimtrimbias.ngspice import SimulationError


def test_locked_corners_are_read():
    names = [corner.name for corner in ngspice.corners()]
    assert names == ["tt", "slow_cold", "fast_hot", "passive_slow_hot", "passive_fast_cold"]
    slow = ngspice.corner("slow_cold")
    assert (slow.process, slow.hbt, slow.res, slow.vdd, slow.temp) == ("ss", "wcs", "wcs", 2.375, -40.0)
    assert ngspice.corner("tt").hbt == "typ"
    assert slow.at(2.625).vdd == 2.625
    assert ".lib cornerHBT.lib hbt_wcs" in slow.header()


def test_missing_limits_fail(tmp_path):
    with pytest.raises(SimulationError, match="no specification file"):
        ngspice.corners(tmp_path / "absent.toml")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[corner]\nname = tt\n")
    with pytest.raises(SimulationError, match="not readable as TOML"):
        ngspice.corners(path)


def test_incomplete_corner_fails(tmp_path):
    path = tmp_path / "short.toml"
    path.write_text('[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 2.375\ntemp = -40\n'
                    'params = {cpd = 1e-13, cload = 2.5e-14}\n[[spec]]\nname = "x"\n')
    with pytest.raises(SimulationError, match="hbt, res or cap corner missing"):
        ngspice.corners(path)


def test_unknown_corner_fails():
    with pytest.raises(SimulationError, match="no corner named"):
        ngspice.corner("nokit_corner")


def test_failed_deck_is_no_result():
    with pytest.raises(SimulationError):
        ngspice.run("* broken deck\nxq1 a b c d nosuchmodel\n.control\nop\n.endc\n.end\n")


def test_figures_are_read():
    deck = "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    assert ngspice.run(deck)["half"] == pytest.approx(1.0)


def test_op_that_aborts_is_no_result():
    # two sources on one node: ngspice warns of a singular matrix, every homotopy fails and the op aborts
    deck = "* loop\nv1 a 0 1\nv2 a 0 2\nr1 a 0 1k\n.control\nop\nlet level = v(a)\nprint level\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        ngspice.run(deck)
