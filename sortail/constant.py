# ----------------------------------------------------------------------------
# sortail/constant.py
# Switched tail against a constant tail at equal overshoot
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from .bench import (LINES, ROOT, BenchError, check_register, circuit_lines, parse_marked,
                    register_readback, report, run_ngspice)
from .frames import Reset, serial_sources
from .kit import KitError
from .patterns import CORNER32, make_stream, stream_source
from .waveform import (LASER, WaveformError, bit_errors, edge_times_ps, measure_levels,
                       overshoot_pct, read_waveform)

# ---------------------------------------------------------------- search

MATCH_PCT    = 0.3          # overshoot agreement, points of the step
FIRST_SCALES = (0.7, 0.85, 1.0)
MORE_RUNS    = 6            # refinements after the first scales
SCK_S        = 4e-9
EDGE_S       = 0.2e-9
DATA_GAP_S   = 10e-9

# Divider bottom ends: the main tail's on A, each replica's on its own node.
BOTTOM_ENDS = {"A": "VGT", "AR": "VGT", "AB": "VGT"}
UNITS       = 22


@dataclass(frozen=True)
class Edges:
    itail_a:       float
    rise_ps:       float
    fall_ps:       float
    overshoot_pct: float

    @property
    def slower_ps(self):
        return max(self.rise_ps, self.fall_ps)


def gain_pct(switched_ps, constant_ps):
    """How much shorter the switched tail's edge is, as a share of the constant tail's."""
    if not (constant_ps > 0 and switched_ps > 0):
        raise BenchError(f"edge times {switched_ps!r} and {constant_ps!r} ps must both be positive")
    return 100 * (1 - switched_ps / constant_ps)


# ---------------------------------------------------------------- variants

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def product_itail(netlist):
    """The predriver's tail current, the default of its subcircuit parameter."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(r"^\.subckt\s+predriver\s[^\n]*?\bitail\s*=\s*(\S+)", text, re.M | re.I)
    if not match:
        raise BenchError(f"{netlist}: the predriver has no itail parameter")
    return spice_number(match.group(1))


def core_variant(text, name, constant):
    """The schematic core renamed, with every divider's bottom end on VGT if constant."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    out, moved = [], 0
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "core"]:
            line = line.replace("core", name, 1)
        elif words[:2] == [".ends", "core"]:
            line = f".ends {name}"
        elif constant and words and re.fullmatch(r"X[RC]B\w*", words[0]) and len(words) > 2:
            ends = [index for index in (1, 2) if words[index] in BOTTOM_ENDS]
            if len(ends) != 1:
                raise BenchError(f"{words[0]} does not end on exactly one tail's A node")
            words[ends[0]] = BOTTOM_ENDS[words[ends[0]]]
            line = " ".join(words)
            moved += 1
        out.append(line)
    if constant and moved != 2 * UNITS:
        raise BenchError(f"moved {moved} divider ends to VGT, expected {2 * UNITS}")
    return "\n".join(out) + "\n"


def top_variant(text, core_name):
    """The top level with its core swapped and the predriver's drive a parameter."""
    out, swapped = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "XCORE" and words[-1] == "core":
            line = line.rsplit("core", 1)[0] + core_name
            swapped += 1
        elif words and words[0] == "XPRE" and words[-1] == "predriver":
            line += " itail={itail}"
            swapped += 1
        out.append(line)
    if swapped != 2:
        raise BenchError("the top level has no XCORE core and XPRE predriver lines to swap")
    return "\n".join(out) + "\n"


def write_variants(folder):
    core = (ROOT / "spice" / "core.spice").read_text()
    top = (ROOT / "spice" / "sortail.spice").read_text()
    files = {}
    for design, constant in (("switched", False), ("constant", True)):
        name = f"core_{design}"
        path = folder / f"{design}.spice"
        path.write_text(core_variant(core, name, constant) + top_variant(top, name))
        files[design] = path
    return files


# ---------------------------------------------------------------- runs

def pattern_deck(header, netlist, top, itail):
    serial, end = serial_sources([Reset()], SCK_S, EDGE_S)
    stream = replace(make_stream(CORNER32, repeats=2, lead=4, name="constant32"), t0_s=end + DATA_GAP_S)
    data, _ = stream_source(stream)
    lines = circuit_lines("sortail constant-tail comparison run", header, netlist, top,
                          [f".param itail={itail:.6g}"]) + serial + data + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save i(v.xlas.vlsense) v(test) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)",
        f"tran 2p {stream.stop_s:.6g} 0 4p",
        *register_readback(stream.stop_s),
        "let i_laser = i(v.xlas.vlsense)",
        "wrdata wave.txt i_laser",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stream


def measure(header, netlist, top, itail, folder, vdd):
    deck, stream = pattern_deck(header, netlist, top, itail)
    log = run_ngspice(folder, "run", deck)
    check_register(parse_marked(log, [f"{line}_v" for line in LINES]), vdd, 0, 18)
    wave = read_waveform(folder / "wave.txt", required=(LASER,))
    levels = measure_levels(wave, stream)
    errors = bit_errors(wave, stream, levels)
    if errors:
        raise BenchError(f"{folder.name}: {errors} bit errors at itail = {itail * 1e3:.4g} mA")
    rise, fall = edge_times_ps(wave, stream, levels)
    return Edges(itail, rise, fall, overshoot_pct(wave, stream, levels))


def match_overshoot(measure_at, product, target):
    """Constant-tail drive whose overshoot is the target's within MATCH_PCT.

    The first scales of the product's drive run together. The search then
    narrows the bracket around the target by false position on the drive,
    halving the weight of an end that stays put (the Illinois rule).
    """
    with ThreadPoolExecutor(max_workers=len(FIRST_SCALES)) as pool:
        tried = list(pool.map(measure_at, [scale * product for scale in FIRST_SCALES]))

    def error(edges):
        return edges.overshoot_pct - target

    for _ in range(MORE_RUNS + 1):
        best = min(tried, key=lambda edges: abs(error(edges)))
        if abs(error(best)) <= MATCH_PCT:
            return best, tried
        below = [edges for edges in tried if error(edges) < 0]
        above = [edges for edges in tried if error(edges) > 0]
        if below and above:
            low = max(below, key=lambda edges: edges.itail_a)
            high = min(above, key=lambda edges: edges.itail_a)
            weight_low, weight_high = -error(low), error(high)
            if tried[-1] is low:
                weight_high /= 2
            elif tried[-1] is high:
                weight_low /= 2
            step = (high.itail_a * weight_low + low.itail_a * weight_high) / (weight_low + weight_high)
        elif above:
            step = 0.7 * min(edges.itail_a for edges in tried)
        else:
            step = 1.25 * max(edges.itail_a for edges in tried)
        if len(tried) == len(FIRST_SCALES) + MORE_RUNS:
            break
        tried.append(measure_at(step))
    raise BenchError(f"no constant-tail drive within {MATCH_PCT} points of {target:.3g}% overshoot "
                     f"in {len(tried)} runs: "
                     + ", ".join(f"{edges.itail_a * 1e3:.4g} mA {edges.overshoot_pct:.3g}%"
                                 for edges in tried))


def compare(header, netlist, folder, vdd):
    files = write_variants(folder)
    product = product_itail(netlist)
    runs = iter(range(1, 100))
    folders = {}

    def constant_at(itail):
        run = folder / f"constant_{next(runs):02d}"
        folders[itail] = run.name
        return measure(header, netlist, files["constant"], itail, run, vdd)

    switched = measure(header, netlist, files["switched"], product, folder / "switched", vdd)
    constant, tried = match_overshoot(constant_at, product, switched.overshoot_pct)
    (folder / "search.txt").write_text(
        "itail_ma overshoot_pct rise_ps fall_ps\n"
        + "".join(f"{edges.itail_a * 1e3:.5g} {edges.overshoot_pct:.5g} {edges.rise_ps:.5g} "
                  f"{edges.fall_ps:.5g}\n" for edges in tried))
    (folder / "matched.txt").write_text(folders[constant.itail_a] + "\n")
    return {
        "switched_itail_ma":      switched.itail_a * 1e3,
        "switched_rise_ps":       switched.rise_ps,
        "switched_fall_ps":       switched.fall_ps,
        "switched_overshoot_pct": switched.overshoot_pct,
        "constant_itail_ma":      constant.itail_a * 1e3,
        "constant_rise_ps":       constant.rise_ps,
        "constant_fall_ps":       constant.fall_ps,
        "constant_overshoot_pct": constant.overshoot_pct,
        "rise_gain_pct":          gain_pct(switched.rise_ps, constant.rise_ps),
        "fall_gain_pct":          gain_pct(switched.fall_ps, constant.fall_ps),
        "slower_edge_gain_pct":   gain_pct(switched.slower_ps, constant.slower_ps),
        "search_runs":            len(tried),
    }


def main():
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(key)]
    if missing:
        print(f"sortail.constant: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        if not math.isfinite(vdd) or vdd <= 0:
            raise ValueError
    except ValueError:
        print("sortail.constant: SIGNOFF_VDD is not a positive number", file=sys.stderr)
        return 2
    return report("sortail.constant",
                  lambda: compare(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                  Path(os.environ["SIGNOFF_DIR"]), vdd),
                  (BenchError, KitError, WaveformError))


if __name__ == "__main__":
    sys.exit(main())
