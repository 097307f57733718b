# ----------------------------------------------------------------------------
# sortail/bench.py
# Decks and ngspice runs shared by the command benches
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .kit import STANDARD_CELLS, kit_file

ROOT      = Path(__file__).resolve().parent.parent
COSIM     = ROOT / "build" / "rtl" / "sortail_ctrl_cosim.so"
LINES     = ("test", "trim4", "trim3", "trim2", "trim1", "trim0")
MARK      = "bench"
READBACK  = 0.1e-9          # s before the end of a run
TIMEOUT_S = 1800

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- decks

def circuit_lines(title, header, netlist, top, conditions=None):
    """Kit, cells, top level, laser, register and driver of one bench run."""
    lines = [f"* {title}", f".include {header}", f".include {kit_file(STANDARD_CELLS)}"]
    lines += conditions or []
    lines += [
        f".include {netlist}",
        f".include {top}",
        f".include {ROOT / 'benches' / 'laser.spice'}",
        f".include {ROOT / 'benches' / 'register.spice'}",
        f".include {ROOT / 'benches' / 'driver.spice'}",
    ]
    return lines


def register_readback(end):
    """Register lines read just before the end, where the last step may fall short."""
    time = end - READBACK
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



# ---------------------------------------------------------------- runs

def parse_marked(text, names):
    """Numbers echoed as 'bench NAME = VALUE'; every name must be there."""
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


def run_logged(command, folder, log, failure, environment=None, timeout=TIMEOUT_S, tail=5):
    """Run a command in folder, keep its output in the log file, and raise failure if it fails."""
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise failure(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise failure(f"{Path(command[0]).name} ran past {timeout} s") from None
    text = done.stdout + done.stderr
    log = Path(folder) / log
    log.write_text(text)
    if done.returncode != 0:
        last = "\n".join(text.strip().splitlines()[-tail:])
        raise failure(f"{Path(command[0]).name} exited with {done.returncode}, see {log}\n{last}")
    return text


def run_ngspice(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # ngspice can lowercase the d_cosim path, so the library is copied beside the deck
    if COSIM.is_file():
        (folder / COSIM.name).write_bytes(COSIM.read_bytes())
    (folder / f"{name}.sp").write_text(deck)
    try:
        log = run_logged(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log", BenchError)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None
    for bad in ("Timestep too small", "simulation(s) aborted", "Error:"):
        if bad in log:
            raise BenchError(f"{name}: ngspice said '{bad}', see {folder / name}.log")
    return log


# ---------------------------------------------------------------- figures

def report(tool, work, errors):
    """Print the figures that work() returns, or the error and exit status 1."""
    try:
        found = work()
    except errors as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


def command_main(tool, procedure, errors, needs_rtl=True):
    """A command bench on signoff's header, netlist and run folder; 2 when they are missing."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
    if missing:
        print(f"{tool}: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    if needs_rtl and not COSIM.is_file():
        print(f"{tool}: {COSIM} is missing, run make rtl", file=sys.stderr)
        return 2
    return report(tool, lambda: procedure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                          Path(os.environ["SIGNOFF_DIR"])), errors)
