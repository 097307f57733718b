# ----------------------------------------------------------------------------
# tests/test_driftbench.py
# Fixed-code drift figures and the drift bench's decks
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sortail import trimbench                                     # noqa: E402
from sortail.driftbench import DriftError, departure_pct, figures  # noqa: E402


# ---------------------------------------------------------------- departure

def test_departure_known_value():
    assert departure_pct([8.2], 8.0) == pytest.approx(2.5)
    assert departure_pct([7.8], 8.0) == pytest.approx(-2.5)


@pytest.mark.parametrize("values", [[8.1, 7.6], [7.6, 8.1]])
def test_departure_picks_the_larger_in_either_order(values):
    assert departure_pct(values, 8.0) == pytest.approx(-5.0)


@pytest.mark.parametrize("values", [[8.4, 7.9], [7.9, 8.4]])
def test_departure_keeps_its_sign(values):
    assert departure_pct(values, 8.0) == pytest.approx(5.0)


@pytest.mark.parametrize("values, reference", [([], 8.0), ([8.0], 0.0), ([8.0], float("nan"))])
def test_departure_without_input_fails(values, reference):
    with pytest.raises(DriftError):
        departure_pct(values, reference)


# ---------------------------------------------------------------- figures

def test_figures_known_case():
    found = figures(8.0, {2.85: 7.6, 3.0: 7.8, 3.15: 8.0})
    assert found["imod_pct"] == pytest.approx(-5.0)
    assert found["anode_pct"] == pytest.approx(100 * (7.6 / 7.8 - 1))
    assert found["imod_285_ma"] == 7.6
    assert found["imod_315_ma"] == 8.0


def test_figures_anode_alone_ignores_the_tester_point():
    found = figures(7.0, {2.85: 8.0, 3.0: 8.0, 3.15: 8.0})
    assert found["anode_pct"] == 0.0
    assert found["imod_pct"] == pytest.approx(100 / 7)


@pytest.mark.parametrize("anode", [{2.85: 7.6, 3.0: 7.8}, {2.85: 7.6, 3.0: 7.8, 3.15: 8.0, 3.3: 8.1}])
def test_figures_need_exactly_the_three_anodes(anode):
    with pytest.raises(DriftError):
        figures(8.0, anode)


# ---------------------------------------------------------------- decks

def test_pattern_deck_takes_the_anode_override():
    overrides = trimbench.conditions(vlaser=2.85)
    deck, _ = trimbench.pattern_deck("/h/header.spice", "/h/cells.spice", [0xA592], "@m.x[vdsat]",
                                     overrides)
    lines = deck.splitlines()
    header = lines.index(".include /h/header.spice")
    assert lines[header + 2] == ".param vlaser=2.85"
    assert ".temp" not in deck


def test_tester_conditions():
    assert trimbench.TESTER == [".temp 27", ".param vdd=1.8 vlaser=3.0"]
