# ----------------------------------------------------------------------------
# tests/test_logicbench.py
# Summary parsing and a whole run of the logic bench
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sortail.bench import BenchError                              # noqa: E402
from sortail.logicbench import BENCH, RESET, parse_summary        # noqa: E402

GOOD = "summary sortail_ctrl_tb checks=81956 failures=0 directed=271 random=4000 applied=2564\n"


# ---------------------------------------------------------------- parsing

def test_known_summary():
    text = "VCD info: none\n" + GOOD + "sortail_ctrl_tb.sv:325: $finish called\n"
    assert parse_summary(text, BENCH.name, BENCH.fields) == {
        "checks": 81956, "failures": 0, "directed": 271, "random": 4000, "applied": 2564}


def test_reset_summary():
    found = parse_summary("summary sortail_ctrl_reset checks=1184 unknown=3\n", RESET.name, RESET.fields)
    assert found == {"checks": 1184, "unknown": 3}


@pytest.mark.parametrize("line", [
    "summary sortail_ctrl_tb checks=81956 failures=x directed=271 random=4000 applied=2564",
    "summary sortail_ctrl_tb checks=81956 directed=271 random=4000 applied=2564",
    "summary sortail_ctrl_tb checks=81956 failures=0 directed=271 random=4000 applied=2564 more",
])
def test_garbled_summary_fails(line):
    with pytest.raises(BenchError, match="garbled"):
        parse_summary(line + "\n", BENCH.name, BENCH.fields)


def test_missing_summary_fails():
    with pytest.raises(BenchError, match="no summary"):
        parse_summary("summary sortail_ctrl_reset checks=1 unknown=0\n", BENCH.name, BENCH.fields)


def test_repeated_summary_fails():
    with pytest.raises(BenchError, match="2 summary lines"):
        parse_summary(GOOD + GOOD, BENCH.name, BENCH.fields)


def test_zero_checks_fails():
    with pytest.raises(BenchError, match="no check"):
        parse_summary("summary sortail_ctrl_reset checks=0 unknown=0\n", RESET.name, RESET.fields)


# ---------------------------------------------------------------- whole run

def test_bench_passes_on_the_rtl(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "sortail.logicbench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["failures"] == "0"
    assert figures["unknown_outputs"] == "0"
    assert int(figures["checks"]) > 0
