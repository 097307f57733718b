# ----------------------------------------------------------------------------
# tests/test_trimbench.py
# Trim bench decks, output parsing and the loop-gain measurement
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sortail import trimbench                                     # noqa: E402
from sortail.kit import KitError                                  # noqa: E402
from sortail.trimbench import BenchError, parse_marked            # noqa: E402


# ---------------------------------------------------------------- parsing

def test_parse_known_values():
    text = "noise\nbench atest_a = -4.0125e-04\nbench a_v = 0.31\n"
    found = parse_marked(text, ["atest_a", "a_v"])
    assert found == {"atest_a": -4.0125e-04, "a_v": 0.31}


@pytest.mark.parametrize("text", [
    "",
    "bench atest_a = \n",
    "bench atest_a = $&iatest\n",
    "bench atest_a = nan\n",
    "bench atest_a = 1e-4\nbench atest_a = 2e-4\n",
    "atest_a = 1e-4\n",
])
def test_parse_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        parse_marked(text, ["atest_a"])


# ---------------------------------------------------------------- decks

def test_search_deck_runs_at_tester_conditions():
    deck = trimbench.search_deck("/h/header.spice", "/h/cells.spice", 18)
    lines = deck.splitlines()
    header = lines.index(".include /h/header.spice")
    assert lines[header + 1].endswith("sky130_fd_sc_hd.spice")
    assert lines[header + 2] == ".temp 27"
    assert lines[header + 3] == ".param vdd=1.8 vlaser=3.0"
    assert ".include /h/cells.spice" in lines
    assert "{vlaser-1.5}" in deck


def test_pattern_deck_keeps_corner_conditions():
    deck, stream = trimbench.pattern_deck("/h/header.spice", "/h/cells.spice", [0xA592], "@m.x[vdsat]")
    assert ".temp" not in deck
    assert "avg @m.x[vdsat]" in deck
    assert "vlaser=3.0" not in deck
    assert stream.t0_s > 0


def test_search_deck_code_lands_in_frame():
    low = trimbench.search_deck("h", "c", 0)
    high = trimbench.search_deck("h", "c", 31)
    assert low != high


def test_kit_from_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        trimbench.search_deck("h", "c", 18)


# ---------------------------------------------------------------- tail unit probe

SCHEMATIC_CORE = """.subckt other A TG VSS
XT1 A TG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends other
.subckt core OUT OUTB GP GN VH VGT SNS XREF VSS
XM1 OUT GP A VSS sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15
XTR AR TGR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=70 l=0.35
XT1 A TG VSS VSS
+ sky130_fd_pr__nfet_01v8_lvt w=70 l=0.35
.ends core
"""

EXTRACTED_CORE = """.subckt core OUT OUTB GP GN VH VGT SNS XREF VSS
X0 a tgr vss vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.35
X17 tg a vss vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.35
X12 a tg vss vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.35
.ends
"""


@pytest.mark.parametrize("text, probe", [
    (SCHEMATIC_CORE, "@m.xdut.xcore.xt1.msky130_fd_pr__nfet_01v8_lvt[vdsat]"),
    (EXTRACTED_CORE, "@m.xdut.xcore.x12.msky130_fd_pr__nfet_01v8_lvt[vdsat]"),
])
def test_tail_unit_found_by_terminals(tmp_path, text, probe):
    (tmp_path / "cells.spice").write_text(text)
    assert trimbench.tail_unit_probe(tmp_path / "cells.spice") == probe


def test_tail_unit_missing_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CORE.replace("XT1 A TG", "XT1 A TGX"))
    with pytest.raises(BenchError, match="no sky130_fd_pr__nfet_01v8_lvt"):
        trimbench.tail_unit_probe(tmp_path / "cells.spice")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="not on PATH"):
        trimbench.run_ngspice(tmp_path / "run", "step", "* empty\n.end\n")


# ---------------------------------------------------------------- loop gain

def _control_block():
    text = (ROOT / "benches" / "loop.sp").read_text()
    block = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert block, "benches/loop.sp has no .control block"
    return block.group(0)


def _analytic_margin(gain=100.0, first=1e6, second=100e6):
    frequency = np.logspace(3, 10, 200001)
    loop = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    unity = np.argmin(abs(abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[unity])), frequency[unity]


def test_loop_measurement_on_known_loop(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (ROOT / "tests" / "cases" / "loop_known.cir").read_text()
    deck += _control_block() + "\n.end\n"
    (tmp_path / "loop.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    found = re.search(r"^phase_margin_deg = (\S+)$", done.stdout, re.M)
    assert found, done.stdout[-2000:]
    margin = float(found.group(1))
    expected, _ = _analytic_margin()
    assert math.isclose(margin, expected, abs_tol=1.0), (margin, expected)


# ---------------------------------------------------------------- register readback

def _levels(test, code, vdd=1.8):
    bits = [test] + [(code >> index) & 1 for index in reversed(range(5))]
    return {f"{line}_v": vdd * bit for line, bit in zip(trimbench.LINES, bits)}


def test_register_readback_known_code():
    trimbench.check_register(_levels(1, 22), 1.8, 1, 22)


@pytest.mark.parametrize("test, code", [(0, 22), (1, 21), (1, 13)])
def test_register_readback_wrong_state_fails(test, code):
    with pytest.raises(BenchError):
        trimbench.check_register(_levels(test, code), 1.8, 1, 22)


def test_register_readback_mid_rail_fails():
    values = _levels(1, 22)
    values["trim2_v"] = 0.9
    with pytest.raises(BenchError, match="did not drive"):
        trimbench.check_register(values, 1.8, 1, 22)
