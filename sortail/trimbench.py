# ----------------------------------------------------------------------------
# sortail/trimbench.py
# Tester trim procedure run on the transistors
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from .frames import Reset, frame_word, serial_sources
from .kit import STANDARD_CELLS, KitError, kit_file
from .patterns import CORNER32, make_stream, stream_source
from .trim import TARGET_A, TrimError, search
from .waveform import LASER, WaveformError, imod_ma, measure_levels, read_waveform

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- tester and timing

TESTER_VDD    = 1.8
TESTER_TEMP   = 27
TESTER_VLASER = 3.0
ATEST_DROP    = 1.5         # ATEST forced at vlaser - 1.5 V
SCK_S         = 4e-9
EDGE_S        = 0.2e-9
SETTLE_S      = 40e-9       # mirror loop and mux after the last frame
WINDOW_S      = 10e-9       # ATEST current averaged over this
DATA_GAP_S    = 40e-9       # last frame to the first data bit
TIMEOUT_S     = 1800

MARK  = "trimbench"
VVP   = ROOT / "build" / "rtl" / "sortail_ctrl.vvp"
LINES = ("test", "trim4", "trim3", "trim2", "trim1", "trim0")
TAIL_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
TAIL_NODES = ("a", "tg", "vss")     # drain, gate, source of a main tail unit

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- decks

def tail_unit_probe(netlist):
    """Vdsat probe of one main tail unit, found in the core by its terminals.

    An extracted core numbers its devices anew, so the schematic's name XT1
    cannot be used there.
    """
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "core"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm" and len(words) > 5:
            nodes = tuple(word.lower() for word in words[1:4])
            if nodes == TAIL_NODES and words[5].lower() == TAIL_MODEL:
                if keyword[0] == "x":
                    return f"@m.xdut.xcore.{keyword}.m{TAIL_MODEL}[vdsat]"
                return f"@m.xdut.xcore.{keyword}[vdsat]"
    raise BenchError(f"{netlist}: no {TAIL_MODEL} from A to VSS with its gate on TG in the core")


def _circuit(header, netlist, tester):
    lines = ["* sortail trim bench run", f".include {header}",
             f".include {kit_file(STANDARD_CELLS)}"]
    if tester:
        lines += [f".temp {TESTER_TEMP}", f".param vdd={TESTER_VDD} vlaser={TESTER_VLASER}"]
    lines += [
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'sortail.spice'}",
        f".include {ROOT / 'benches' / 'laser.spice'}",
        f".include {ROOT / 'benches' / 'register.spice'}",
        ".model sortail_ctrl d_cosim simulation=\"ivlng\" delay=100p",
        f"+ sim_args=[\"{VVP.name}\"]",
        f".include {ROOT / 'benches' / 'driver.spice'}",
        f"VATEST atest 0  {{vlaser-{ATEST_DROP}}}",
    ]
    return lines


def _register_readback(time):
    lines = [f"meas tran {line}_end find v({line}) at={time:.6g}" for line in LINES]
    lines += [f"echo \"{MARK} {line}_v = $&{line}_end\"" for line in LINES]
    return lines


def check_register(values, vdd, test, code):
    """The buffer outputs must hold exactly the frame last written."""
    bits = []
    for line in LINES:
        level = values[f"{line}_v"] / vdd
        if 0.1 < level < 0.9:
            raise BenchError(f"{line} ends at {100 * level:.0f}% of VDD, the test register did not drive it")
        bits.append(int(level >= 0.9))
    found = (bits[0], int("".join(map(str, bits[1:])), 2))
    if found != (test, code):
        raise BenchError(f"the test register holds TEST = {found[0]}, TRIM = {found[1]}, "
                         f"expected TEST = {test}, TRIM = {code}")


def search_deck(header, netlist, code):
    """Test mode at the tester's supply and temperature, data held at one."""
    serial, end = serial_sources([Reset(), frame_word(test=1, trim=code)], SCK_S, EDGE_S)
    start = end + SETTLE_S
    stop = start + WINDOW_S
    lines = _circuit(header, netlist, tester=True) + serial + [
        "VDP    dp_src vdd 0",
        "VDN    dn_src vdd -0.4",
        "RDP    dp_src dinp 50",
        "RDN    dn_src dinn 50",
        ".control",
        f"tran 0.1n {stop:.6g} 0 1n",
        f"meas tran iatest avg i(vatest) from={start:.6g} to={stop:.6g}",
        f"echo \"{MARK} atest_a = $&iatest\"",
        *_register_readback(stop),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pattern_deck(header, netlist, sequence, vdsat):
    """The corner's own conditions, a frame sequence, then the 32-bit pattern."""
    serial, end = serial_sources(sequence, SCK_S, EDGE_S)
    stream = replace(make_stream(CORNER32, repeats=2, lead=4, name="trim32"),
                     t0_s=end + DATA_GAP_S)
    data, _ = stream_source(stream)
    first = stream.start(stream.judged_first)
    window = (first + 1.2e-9, first + 1.9e-9)
    lines = _circuit(header, netlist, tester=False) + serial + data + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"save i(v.xlas.vlsense) v(xdut.xcore.a) {vdsat} " + " ".join(f"v({line})" for line in LINES),
        f"tran 2p {stream.stop_s:.6g} 0 10p",
        f"meas tran va avg v(xdut.xcore.a) from={window[0]:.6g} to={window[1]:.6g}",
        f"meas tran vdsat avg {vdsat} from={window[0]:.6g} to={window[1]:.6g}",
        f"echo \"{MARK} a_v = $&va\"",
        f"echo \"{MARK} vdsat_v = $&vdsat\"",
        *_register_readback(stream.stop_s),
        "let i_laser = i(v.xlas.vlsense)",
        "wrdata wave.txt i_laser",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stream


# ---------------------------------------------------------------- runs

def parse_marked(text, names):
    """Numbers echoed as 'trimbench NAME = VALUE'; every name must be there."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{MARK} {name} = (\S+)\s*$", text, re.M)
        if len(matches) != 1:
            raise BenchError(f"{name}: expected one line '{MARK} {name} = value', found {len(matches)}")
        try:
            value = float(matches[0])
        except ValueError:
            raise BenchError(f"{name}: '{matches[0]}' is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name}: {value} is not finite")
        found[name] = value
    return found


def run_ngspice(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # ngspice lowercases the d_cosim path, so the RTL is copied beside the deck
    if VVP.is_file():
        (folder / VVP.name).write_bytes(VVP.read_bytes())
    (folder / f"{name}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}, see {folder / name}.log")
    for bad in ("Timestep too small", "simulation(s) aborted", "Error:"):
        if bad in log:
            raise BenchError(f"{name}: ngspice said '{bad}', see {folder / name}.log")
    return log


# ---------------------------------------------------------------- procedure

def procedure(header, netlist, folder):
    readback = [f"{line}_v" for line in LINES]

    def measure(code):
        log = run_ngspice(folder / f"search_{code:02d}", "step", search_deck(header, netlist, code))
        values = parse_marked(log, ["atest_a"] + readback)
        check_register(values, TESTER_VDD, 1, code)
        # the tester's source delivers a negative current while the replica sinks
        return -values["atest_a"]

    result = search(measure, TARGET_A)
    code = result.code

    test_mode = [Reset(), frame_word(test=1, trim=code)]
    normal_mode = test_mode + [Reset(), frame_word(test=0, trim=code)]
    vdsat = tail_unit_probe(netlist)
    decks = {"test_mode": pattern_deck(header, netlist, test_mode, vdsat),
             "normal_mode": pattern_deck(header, netlist, normal_mode, vdsat)}

    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise BenchError("SIGNOFF_VDD is not a positive number")

    def final(name):
        text, stream = decks[name]
        run = folder / name
        log = run_ngspice(run, "run", text)
        values = parse_marked(log, ["a_v", "vdsat_v"] + readback)
        check_register(values, vdd, 1 if name == "test_mode" else 0, code)
        wave = read_waveform(run / "wave.txt", required=(LASER,))
        return imod_ma(measure_levels(wave, stream)), values

    with ThreadPoolExecutor(max_workers=2) as pool:
        test_future = pool.submit(final, "test_mode")
        normal_future = pool.submit(final, "normal_mode")
        imod_test, _ = test_future.result()
        imod, levels = normal_future.result()

    return {
        "imod_ma": imod,
        "imod_test_ma": imod_test,
        "tail_margin_mv": 1e3 * (levels["a_v"] - levels["vdsat_v"]),
        "code": code,
        "residual_pct": result.residual_pct,
        "atest_ua": 1e6 * result.current_a,
        "searches": len(result.measured),
        "mode_shift_pct": 100 * (imod / imod_test - 1),
    }


def main():
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
    if missing:
        print(f"sortail.trimbench: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    if not VVP.is_file():
        print(f"sortail.trimbench: {VVP} is missing, run make rtl", file=sys.stderr)
        return 2
    try:
        found = procedure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          Path(os.environ["SIGNOFF_DIR"]))
    except (BenchError, KitError, TrimError, WaveformError) as error:
        print(f"sortail.trimbench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
