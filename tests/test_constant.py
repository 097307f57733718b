# ----------------------------------------------------------------------------
# tests/test_constant.py
# Constant-tail variant and the drive search at equal overshoot
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sortail import constant                                      # noqa: E402
from sortail.bench import BenchError                              # noqa: E402
from sortail.constant import Edges                                # noqa: E402


# ---------------------------------------------------------------- numbers and netlists

@pytest.mark.parametrize("text, value", [
    ("1.8m", 1.8e-3), ("2.4mA", 2.4e-3), ("500u", 5e-4), ("1e-3", 1e-3), ("3meg", 3e6), ("12f", 12e-15),
])
def test_spice_number(text, value):
    assert constant.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "m", "1.8.3m", "abc"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(BenchError):
        constant.spice_number(text)


def test_product_itail_from_predriver(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt level_shift A B itail=9m\n.ends\n"
                                          ".subckt predriver VDD VSS DINP DINN VBN PDP PDN\n"
                                          "+ itail=2.2m\n.ends predriver\n")
    assert constant.product_itail(tmp_path / "cells.spice") == pytest.approx(2.2e-3)


def test_product_itail_missing_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt predriver VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match="itail"):
        constant.product_itail(tmp_path / "cells.spice")


def test_core_variant_moves_every_bottom_end():
    text = (ROOT / "spice" / "core.spice").read_text()
    switched = constant.core_variant(text, "core_switched", constant=False)
    fixed = constant.core_variant(text, "core_constant", constant=True)
    assert ".subckt core_constant OUT" in fixed and ".ends core_constant" in fixed
    bottoms = [line.split() for line in fixed.splitlines() if line.startswith(("XRB", "XCB"))]
    assert len(bottoms) == 44 and all("VGT" in words[1:3] for words in bottoms)
    assert not any(set(words[1:3]) & {"A", "AR", "AB"} for words in bottoms)
    assert [line for line in switched.splitlines() if line.startswith("XRB1 ")][0].split()[2] == "A"
    # tops, tails and switches are untouched
    assert [line for line in fixed.splitlines() if line.startswith("XRT1 ")][0].split()[1:3] == ["VGT", "TG"]


def test_core_variant_takes_either_terminal_order():
    text = (ROOT / "spice" / "core.spice").read_text().replace("XCB3   TG   A ", "XCB3   A    TG ")
    fixed = constant.core_variant(text, "core_constant", constant=True)
    assert [line for line in fixed.splitlines() if line.startswith("XCB3 ")][0].split()[1:3] == ["VGT", "TG"]


def test_core_variant_refuses_a_strange_bottom_end():
    text = (ROOT / "spice" / "core.spice").read_text().replace("XRB7   TG   A", "XRB7   TG   OUT")
    with pytest.raises(BenchError, match="XRB7"):
        constant.core_variant(text, "core_constant", constant=True)


def test_top_variant_swaps_core_and_drive():
    text = constant.top_variant((ROOT / "spice" / "sortail.spice").read_text(), "core_constant")
    lines = {line.split()[0]: line for line in text.splitlines() if line.strip()}
    assert lines["XCORE"].endswith("core_constant")
    assert lines["XPRE"].endswith("predriver itail={itail}")


def test_top_variant_without_core_fails():
    with pytest.raises(BenchError):
        constant.top_variant("XPRE a b predriver\n", "core_constant")


# ---------------------------------------------------------------- drive search

def fake_measure(slope, offset, record):
    """Overshoot rising linearly with the drive; edges that slow as it falls."""
    def measure_at(itail):
        record.append(itail)
        overshoot = offset + slope * itail * 1e3
        return Edges(itail, 150 - 20 * itail * 1e3, 160 - 10 * itail * 1e3, overshoot)
    return measure_at


@pytest.mark.parametrize("target", [3.0, 6.0, 9.5])
def test_match_lands_within_tolerance(target):
    record = []
    found, tried = constant.match_overshoot(fake_measure(4.0, 0.0, record), 1.8e-3, target)
    assert abs(found.overshoot_pct - target) <= constant.MATCH_PCT
    assert len(tried) == len(record) <= len(constant.FIRST_SCALES) + constant.MORE_RUNS
    assert found.itail_a == pytest.approx(target / 4.0 * 1e-3, abs=constant.MATCH_PCT / 4.0 * 1e-3)


def test_match_picks_the_nearer_in_either_order():
    # both orders of the same two readings around the target
    for offset in (0.0, 0.05):
        record = []
        found, _ = constant.match_overshoot(fake_measure(4.0, offset, record), 1.8e-3, 4.0 * 1.8 + offset)
        assert found.itail_a == pytest.approx(1.8e-3)


def test_match_out_of_reach_fails():
    record = []
    with pytest.raises(BenchError, match="no constant-tail drive"):
        constant.match_overshoot(lambda itail: Edges(itail, 80, 120, 12.0), 1.8e-3, 6.0)


def test_slower_edge():
    assert Edges(1e-3, 80, 120, 5).slower_ps == 120
    assert Edges(1e-3, 130, 120, 5).slower_ps == 130


# ---------------------------------------------------------------- figures

def test_report_prints_figures(capsys):
    from sortail.bench import report
    assert report("tool", lambda: {"gain_pct": 1.25, "runs": 4}, (BenchError,)) == 0
    assert capsys.readouterr().out == "gain_pct = 1.25\nruns = 4\n"


def test_report_fails_on_a_known_error(capsys):
    from sortail.bench import report

    def broken():
        raise BenchError("no drive matched")

    assert report("tool", broken, (BenchError,)) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "tool: no drive matched" in captured.err


# ---------------------------------------------------------------- edge gains

def test_gain_known_value():
    assert constant.gain_pct(90.0, 100.0) == pytest.approx(10.0)
    assert constant.gain_pct(110.0, 100.0) == pytest.approx(-10.0)


@pytest.mark.parametrize("switched, constant_ps", [(0.0, 100.0), (90.0, 0.0), (90.0, float("nan"))])
def test_gain_without_edges_fails(switched, constant_ps):
    with pytest.raises(BenchError):
        constant.gain_pct(switched, constant_ps)
