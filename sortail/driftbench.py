# ----------------------------------------------------------------------------
# sortail/driftbench.py
# Modulation current at a fixed code, tester to corner
# ----------------------------------------------------------------------------

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from .bench import LINES, BenchError, check_register, command_main, parse_marked, run_ngspice
from .frames import TRIM_RESET, Reset
from .kit import KitError
from .trimbench import (TESTER, TESTER_VDD, TESTER_VLASER, conditions, pattern_deck,
                        tail_unit_probe)
from .waveform import LASER, WaveformError, imod_ma, measure_levels, read_waveform

ANODE_V = (2.85, 3.0, 3.15)     # the laser anode rail's range and middle
WORKERS = 2


class DriftError(ValueError):
    pass


# ---------------------------------------------------------------- figures

def departure_pct(values, reference):
    """Signed departure of the value farthest from the reference, in percent."""
    if not reference > 0:
        raise DriftError(f"reference current {reference!r} mA is not positive")
    if not values:
        raise DriftError("no current to compare with the reference")
    worst = max(values, key=lambda value: abs(value - reference))
    return 100 * (worst / reference - 1)


def figures(tester_ma, anode_ma):
    """tester_ma at the tester's point, anode_ma by anode voltage at the corner."""
    if set(anode_ma) != set(ANODE_V):
        raise DriftError(f"currents at anodes {sorted(anode_ma)} V, expected {list(ANODE_V)} V")
    found = {"imod_tester_ma": tester_ma}
    for anode in ANODE_V:
        found[f"imod_{anode * 100:.0f}_ma"] = anode_ma[anode]
    found["imod_pct"] = departure_pct(list(anode_ma.values()), tester_ma)
    found["anode_pct"] = departure_pct([anode_ma[ANODE_V[0]], anode_ma[ANODE_V[-1]]],
                                       anode_ma[TESTER_VLASER])
    return found


# ---------------------------------------------------------------- runs

def procedure(header, netlist, folder):
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise BenchError("SIGNOFF_VDD is not a positive number")

    # reset code in normal mode, the register's state after power-up
    vdsat = tail_unit_probe(netlist)
    runs = {"tester": (TESTER, TESTER_VDD)}
    for anode in ANODE_V:
        runs[f"anode_{anode * 100:.0f}"] = (conditions(vlaser=anode), vdd)

    def one(name):
        overrides, supply = runs[name]
        text, stream = pattern_deck(header, netlist, [Reset()], vdsat, overrides)
        run = folder / name
        log = run_ngspice(run, "run", text)
        values = parse_marked(log, [f"{line}_v" for line in LINES])
        check_register(values, supply, 0, TRIM_RESET)
        wave = read_waveform(run / "wave.txt", required=(LASER,))
        return imod_ma(measure_levels(wave, stream))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        currents = dict(zip(runs, pool.map(one, runs)))

    anode_ma = {anode: currents[f"anode_{anode * 100:.0f}"] for anode in ANODE_V}
    return figures(currents["tester"], anode_ma)


def main():
    return command_main("sortail.driftbench", procedure, (BenchError, DriftError, KitError, WaveformError))


if __name__ == "__main__":
    sys.exit(main())
