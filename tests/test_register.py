# ----------------------------------------------------------------------------
# tests/test_register.py
# Test register through d_cosim and kit buffers
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sortail.frames import Frame, Reset, frame_word, rising_edges, serial_sources  # noqa: E402
from sortail.kit import LIBRARY, STANDARD_CELLS, kit_file                         # noqa: E402

PERIOD    = 20e-9
EDGE      = 1e-9
VDD       = 1.8
SETTLE    = 15e-9
TIMEOUT_S = 600
OUTPUTS   = ("trim4", "trim3", "trim2", "trim1", "trim0", "test", "sdo")
RUN_DIR   = "build/signoff/sortail.sim.register/tt"
COSIM     = ROOT / "build" / "rtl" / "sortail_ctrl_cosim.so"

# The 15-bit and 17-bit frames leave a good key in the shift register, so
# only the length check can reject them.
SEQUENCE = [
    Reset(),
    frame_word(1, 5),
    0xA49F,                     # key 0xA4
    Frame(0x250A, bits=15),
    Frame(0x1A503, bits=17),
    frame_word(0, 27),
    0xA5A3,                     # reserved bit 5 set
    Reset(),
]

DECK = """\
* sortail test register through d_cosim
.lib {library} tt
.include {cells}
.param vdd={vdd}
.include benches/register.spice

vvdd vdd 0 {{vdd}}
xregister rst_n csb sck sdi trim4 trim3 trim2 trim1 trim0 test sdo vdd 0 sortail_register
{loads}

{sources}

.control
tran 100p {stop}
set wr_singlescale
set wr_vecnames
wrdata outputs.txt {vectors}
.endc
.end
"""

SPICEINIT = """\
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
setcs sourcepath = ( {root} )
"""


# ---------------------------------------------------------------- run


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def build_rtl():
    tool("iverilog")
    tool("verilator")
    result = subprocess.run([tool("make"), "-C", str(ROOT), "-f", "mk/rtl.mk", "rtl"],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    assert result.returncode == 0, result.stdout + result.stderr
    assert COSIM.is_file(), f"{COSIM} was not built"


def read_table(path):
    assert path.is_file(), f"ngspice wrote no {path.name}"
    rows = path.read_text().split("\n")
    names = rows[0].split()
    table = {name: [] for name in names}
    for row in rows[1:]:
        if row.strip():
            for name, value in zip(names, row.split()):
                table[name].append(float(value))
    assert len(table.get("time", [])) > 1, f"{path.name} holds no waveform"
    return table


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    build_rtl()
    ngspice = tool("ngspice")

    # The run folder sits deep under a scratch root, as in a sign-off run,
    # and the deck reaches the project only through sourcepath.
    run = tmp_path_factory.mktemp("register") / RUN_DIR
    run.mkdir(parents=True)
    lines, end = serial_sources(SEQUENCE, PERIOD, EDGE, vdd="vdd")
    deck = DECK.format(
        library=kit_file(LIBRARY),
        cells=kit_file(STANDARD_CELLS),
        vdd=VDD,
        loads="\n".join(f"cload_{name} {name} 0 5f" for name in OUTPUTS),
        sources="\n".join(lines),
        stop=f"{end + 2 * SETTLE:.6g}",
        vectors=" ".join(f"v({name})" for name in OUTPUTS),
    )
    (run / "register.sp").write_text(deck)

    # ngspice can lowercase the d_cosim path, so the library is copied beside the deck
    (run / COSIM.name).write_bytes(COSIM.read_bytes())
    (run / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))

    result = subprocess.run([ngspice, "-b", "register.sp"], cwd=run,
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log
    return read_table(run / "outputs.txt")


# ---------------------------------------------------------------- checks


def logic_level(waves, name, when):
    times = waves["time"]
    index = min(range(len(times)), key=lambda position: abs(times[position] - when))
    volts = waves[f"v({name})"][index]
    if volts > 0.9 * VDD:
        return 1
    if volts < 0.1 * VDD:
        return 0
    pytest.fail(f"{name} is at {volts:.3f} V at {when * 1e9:.1f} ns")


def register_after(waves, items):
    """(TEST, TRIM) read from the buffers once the first items are sent."""
    _, end = serial_sources(SEQUENCE[:items], PERIOD, EDGE)
    when = end + SETTLE
    trim = 0
    for name in OUTPUTS[:5]:
        trim = (trim << 1) | logic_level(waves, name, when)
    return logic_level(waves, "test", when), trim


def readback(waves, frame):
    edges = rising_edges(SEQUENCE, PERIOD, EDGE)[frame]
    word = 0
    for when in edges:
        word = (word << 1) | logic_level(waves, "sdo", when)
    return word


def test_reset_state(waves):
    assert register_after(waves, 1) == (0, 18)


def test_good_frame(waves):
    assert register_after(waves, 2) == (1, 5)


def test_wrong_key_ignored(waves):
    assert register_after(waves, 3) == (1, 5)


def test_short_and_long_frames_ignored(waves):
    assert register_after(waves, 4) == (1, 5)
    assert register_after(waves, 5) == (1, 5)


def test_reserved_bits_ignored(waves):
    assert register_after(waves, 6) == (0, 27)
    assert register_after(waves, 7) == (0, 27)


def test_second_reset(waves):
    assert register_after(waves, 8) == (0, 18)


def test_sdo_readback(waves):
    assert readback(waves, 0) == 0xA512
    assert readback(waves, 1) == 0xA585
    assert readback(waves, 4) == 0xA585
    assert readback(waves, 5) == 0xA51B
