# ----------------------------------------------------------------------------
# sortail/trimbench.py
# Tester trim procedure run on the transistors
# ----------------------------------------------------------------------------

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from .bench import (LINES, MARK, BenchError, check_register, circuit_lines, command_main, parse_marked,
                    register_readback, run_ngspice)
from .frames import Reset, frame_word, serial_sources
from .kit import KitError
from .patterns import CORNER32, make_stream, stream_source
from .trim import TARGET_A, TrimError, search
from .waveform import LASER, WaveformError, imod_ma, measure_levels, read_waveform

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- tester and timing

TESTER_VDD    = 1.8
TESTER_TEMP   = 27
TESTER_VLASER = 3.0
ATEST_DROP    = 1.5         # ATEST forced at vlaser - 1.5 V
SCK_S         = 4e-9        # search runs
EDGE_S        = 0.2e-9
FAST_SCK_S    = 1e-9        # pattern runs, so that less time passes before the data
FAST_EDGE_S   = 0.1e-9
SETTLE_S      = 40e-9       # mirror loop and mux after the last frame
WINDOW_S      = 10e-9       # ATEST current averaged over this
DATA_GAP_S    = 40e-9       # last frame to the first data bit
MAX_STEP_S    = 100e-12     # settled levels only, so no edge needs finer steps

TAIL_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
TAIL_NODES = ("a", "tg", "vss")     # drain, gate, source of a main tail unit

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


def conditions(vdd=None, temp=None, vlaser=None):
    """Lines that override the corner's supply, temperature or anode in one run."""
    lines = [] if temp is None else [f".temp {temp}"]
    params = [f"{name}={value}" for name, value in (("vdd", vdd), ("vlaser", vlaser)) if value is not None]
    return lines + ([".param " + " ".join(params)] if params else [])


TESTER = conditions(TESTER_VDD, TESTER_TEMP, TESTER_VLASER)


def _circuit(header, netlist, overrides=None):
    return circuit_lines("sortail trim bench run", header, netlist, ROOT / "spice" / "sortail.spice",
                         overrides) + [f"VATEST atest 0  {{vlaser-{ATEST_DROP}}}"]


def search_deck(header, netlist, code):
    """Test mode at the tester's supply and temperature, data held at one."""
    serial, end = serial_sources([Reset(), frame_word(test=1, trim=code)], SCK_S, EDGE_S)
    start = end + SETTLE_S
    stop = start + WINDOW_S
    lines = _circuit(header, netlist, TESTER) + serial + [
        "VDP    dp_src vdd 0",
        "VDN    dn_src vdd -0.4",
        "RDP    dp_src dinp 50",
        "RDN    dn_src dinn 50",
        ".control",
        f"tran 0.1n {stop:.6g} 0 1n",
        f"meas tran iatest avg i(vatest) from={start:.6g} to={stop:.6g}",
        f"echo \"{MARK} atest_a = $&iatest\"",
        *register_readback(stop),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pattern_deck(header, netlist, sequence, vdsat, overrides=None):
    """A frame sequence, then the 32-bit pattern, at the corner's own conditions
    unless overridden."""
    serial, end = serial_sources(sequence, FAST_SCK_S, FAST_EDGE_S)
    stream = replace(make_stream(CORNER32, repeats=2, lead=4, name="trim32"),
                     t0_s=end + DATA_GAP_S)
    data, _ = stream_source(stream)
    first = stream.start(stream.judged_first)
    window = (first + 1.2e-9, first + 1.9e-9)
    lines = _circuit(header, netlist, overrides) + serial + data + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"save i(v.xlas.vlsense) v(xdut.xcore.a) {vdsat} " + " ".join(f"v({line})" for line in LINES),
        f"tran 2p {stream.stop_s:.6g} 0 {MAX_STEP_S:.6g}",
        f"meas tran va avg v(xdut.xcore.a) from={window[0]:.6g} to={window[1]:.6g}",
        f"meas tran vdsat avg {vdsat} from={window[0]:.6g} to={window[1]:.6g}",
        f"echo \"{MARK} a_v = $&va\"",
        f"echo \"{MARK} vdsat_v = $&vdsat\"",
        *register_readback(stream.stop_s),
        "let i_laser = i(v.xlas.vlsense)",
        "wrdata wave.txt i_laser",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stream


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
    return command_main("sortail.trimbench", procedure, (BenchError, KitError, TrimError, WaveformError))


if __name__ == "__main__":
    sys.exit(main())
