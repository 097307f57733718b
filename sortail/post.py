# ----------------------------------------------------------------------------
# sortail/post.py
# Bench figures from a run's waveform file
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from .patterns import PATTERN_DIR, PatternError, read_stream
from .supply import DATA, supply_figures
from .waveform import (LASER, OFF_SIDE, SENSE, SUPPLY, TAIL_GATE, GATE_N, GATE_P,
                       WaveformError, bit_errors, edge_times_ps, idd_ma, imod_ma,
                       judged_span, measure_levels, overshoot_pct, read_waveform, tail_dip)

# ---------------------------------------------------------------- benches

WAVE_FILE   = "wave.txt"
RUN_DIR     = "SIGNOFF_DIR"
IDD_LESS    = (OFF_SIDE,)   # the laser side draws from the anode rail, not VDD
SENSE_RATIO = 20.0          # modulation current over sense current, 8 mA / 400 uA

BENCHES = {
    "typ":    ("prbs7",    (LASER, SUPPLY, OFF_SIDE)),
    "corner": ("corner32", (LASER, TAIL_GATE, GATE_P, GATE_N)),
    "sense":  ("sense32",  (LASER, SENSE)),
    "supply": (None,       (LASER, DATA)),
}

# Register state each bench must end in, read from the buffer outputs. A
# d_cosim model that failed to load leaves them mid-rail with no error, so
# no figure is printed unless they hold this code.
REGISTER = {"typ": (0, 18), "corner": (0, 18), "sense": (1, 18), "supply": (0, 18)}
TRIM_COLUMNS = ("v_trim4", "v_trim3", "v_trim2", "v_trim1", "v_trim0")
TEST_COLUMN  = "v_test"
SUPPLY_COLUMN = "v_vdd"


class PostError(Exception):
    pass


def register_state(wave):
    """TEST and TRIM at the end of the run, each line within 10% of a rail."""
    supply = wave.values(SUPPLY_COLUMN)[-1]
    bits = []
    for column in (TEST_COLUMN,) + TRIM_COLUMNS:
        level = wave.values(column)[-1] / supply
        if 0.1 < level < 0.9:
            raise PostError(f"{column} ends at {100 * level:.0f}% of VDD, the test register "
                            f"did not drive it")
        bits.append(int(level >= 0.9))
    return bits[0], int("".join(map(str, bits[1:])), 2)


# ---------------------------------------------------------------- figures

def figures(bench, wave, stream):
    if bench == "supply":
        return supply_figures(wave)

    levels = measure_levels(wave, stream)
    found = {}

    if bench == "corner":
        rise, fall = edge_times_ps(wave, stream, levels)
        dip, delay = tail_dip(wave, stream, levels, tail=TAIL_GATE, relative=False)
        found["bit_errors"] = bit_errors(wave, stream, levels)
        found["rise_ps"] = rise
        found["fall_ps"] = fall
        found["overshoot_pct"] = overshoot_pct(wave, stream, levels)
        found["imod_ma"] = imod_ma(levels)
        found["dip_mv"] = 1e3 * dip
        found["dip_delay_ps"] = delay

    elif bench == "typ":
        found["bit_errors"] = bit_errors(wave, stream, levels)
        found["idd_ma"] = idd_ma(wave, *judged_span(stream, levels), less=IDD_LESS)

    elif bench == "sense":
        sense = wave.mean(SENSE, *judged_span(stream, levels))
        if not sense > 0:
            raise WaveformError(f"{wave.source}: mean {SENSE} is {sense:.6g} A, "
                                f"it must be positive")
        found["imod_ma"] = imod_ma(levels)
        found["sense_ua"] = sense * 1e6
        found["ratio_err_pct"] = 100 * (levels.step / (SENSE_RATIO * sense) - 1)

    return found


def run(bench, environment=None):
    environment = os.environ if environment is None else environment
    if bench not in BENCHES:
        raise PostError(f"unknown bench {bench!r}, expected one of {', '.join(BENCHES)}")
    folder = environment.get(RUN_DIR)
    if not folder:
        raise PostError(f"{RUN_DIR} is not set")
    if not Path(folder).is_dir():
        raise PostError(f"{RUN_DIR} {folder!r} is not a folder")

    pattern, columns = BENCHES[bench]
    stream = read_stream(PATTERN_DIR / f"{pattern}.json") if pattern else None
    columns = columns + (SUPPLY_COLUMN, TEST_COLUMN) + TRIM_COLUMNS
    wave = read_waveform(Path(folder) / WAVE_FILE, required=columns)
    state = register_state(wave)
    if state != REGISTER[bench]:
        raise PostError(f"the test register ends with TEST = {state[0]}, TRIM = {state[1]}, "
                        f"the bench needs TEST = {REGISTER[bench][0]}, TRIM = {REGISTER[bench][1]}")
    found = figures(bench, wave, stream)
    for name, value in found.items():
        if not math.isfinite(value):
            raise PostError(f"{name} came out as {value}")
    return found


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.6g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"usage: python3 -m sortail.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2

    # nothing is printed until every figure is known
    try:
        found = run(argv[0])
    except (PostError, PatternError, WaveformError) as error:
        print(f"sortail.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
