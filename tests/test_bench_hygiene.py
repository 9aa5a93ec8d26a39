import math

import pytest

from kimtrimbias import ngspice
from kimtrimbias.hand import core, trim

CODE = 16
SETTING = dict(trim.TRIM, injection_lsb=30e-6)


@pytest.fixture(scope="module")
def corner():
    return ngspice.corner("tt")


@pytest.fixture
def decks(monkeypatch):
    """Every deck handed to ngspice, run as usual."""
    ran = []
    real = ngspice.run

    def recording(deck, *arguments, **options):
        ran.append(deck)
        return real(deck, *arguments, **options)

    monkeypatch.setattr(ngspice, "run", recording)
    return ran


def seed_run(deck):
    return "selft=0" in deck and "print all" in deck


# CORE BENCH

@pytest.mark.parametrize("start", range(len(core.STARTS)))
def test_every_start_leaves_the_leak_out(corner, start):
    text = core.bench(core.SIZES, corner, CODE, "op", start=start)
    assert core.LEAK not in text
    # only the last start keeps the floor, far above the leak
    assert (core.FLOOR in text) == (start == len(core.STARTS) - 1)
    assert text.count("rshunt") == (start == len(core.STARTS) - 1)


def test_floor_is_far_above_the_leak():
    def ohms(option):
        return float(option.split("=")[1])
    assert ohms(core.FLOOR) >= 1e4 * ohms(core.LEAK)


def test_floor_moves_no_figure(corner):
    control = "op\nlet dac = (v(vcas) - v(vst)) / 2000\nprint dac\nac lin 1 1e9 1e9\nlet zt = vdb(outp, outn)\nprint zt"
    plain = ngspice.run(core.bench(core.SIZES, corner, CODE, control, start=0))
    floored = ngspice.run(core.bench(core.SIZES, corner, CODE, control, start=0) .replace(
        ".control", core.FLOOR + "\n.control", 1))
    assert abs(floored["zt"] - plain["zt"]) < 1e-4
    assert abs(floored["dac"] / plain["dac"] - 1) < 1e-5


def test_seed_run_may_hold_the_leak(corner, decks):
    text = core.bench(core.SIZES, corner, CODE, "", start=None).partition("\n.control\n")[0]
    levels = core.cold_levels(text, core.DRIVEN, leak=True)
    assert len(decks) == 1 and seed_run(decks[0]) and core.LEAK in decks[0]
    assert levels.startswith(".nodeset ") and "rshunt" not in levels


def test_measured_core_deck_holds_no_leak(corner, decks):
    zt = core.spot_zt(core.SIZES, corner, CODE)
    measured = [deck for deck in decks if not seed_run(deck)]
    assert math.isfinite(zt) and measured
    assert not [deck for deck in measured if "rshunt" in deck]


def test_no_converged_start_raises(corner, monkeypatch):
    tried = []

    def failing(deck, *arguments, **options):
        tried.append(deck)
        raise ngspice.SimulationError("planted failure")

    monkeypatch.setattr(ngspice, "run", failing)
    with pytest.raises(ngspice.SimulationError, match="no start converged"):
        core.spot_zt(core.SIZES, corner, CODE)
    # each start fails at its first run, the seed run where it has one
    assert len(tried) == len(core.STARTS)


# TRIM BENCH

def test_measured_trim_deck_holds_no_leak(corner, decks):
    result = trim.spot("split", core.SIZES, SETTING, corner, CODE)
    measured = [deck for deck in decks if not seed_run(deck)]
    assert math.isfinite(result["zt_db"]) and measured
    assert not [deck for deck in measured if "rshunt" in deck]
