# ----------------------------------------------------------------------------
# tests/test_atest_mux.py
# Make-before-break steering of the sense current
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sortail.kit import LIBRARY, kit_file       # noqa: E402


def run_mux(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = kit_file(LIBRARY)
    deck = (ROOT / "tests" / "cases" / "mux_steering.sp").read_text().splitlines()
    deck[1:1] = [f".lib {kit} tt", f".include {ROOT / 'spice' / 'atest_mux.spice'}"]
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "mux.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "mux.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    found = dict(re.findall(r"^mux (\w+) = (\S+)$", done.stdout, re.M))
    assert set(found) == {"sns_min", "sns_test", "sns_normal", "ron_ohm"}, done.stdout[-2000:]
    return {name: float(value) for name, value in found.items()}


def test_sense_never_floats_and_lands_on_each_side(tmp_path):
    levels = run_mux(tmp_path)
    # test mode: SNS follows ATEST at 1.5 V, less the pfet's drop
    assert 1.4 < levels["sns_test"] < 1.5
    # normal mode: SNS returns to VDD
    assert levels["sns_normal"] > 1.7
    # both paths open at once would pull SNS far below either level
    assert levels["sns_min"] > 1.3


def test_atest_path_resistance(tmp_path):
    # design budget for the mux at 0.4 mA
    assert 0 < run_mux(tmp_path)["ron_ohm"] <= 250
