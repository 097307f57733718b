# ----------------------------------------------------------------------------
# sortail/post.py
# Bench figures from a run's waveform file
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import model
from .patterns import PATTERN_DIR, PatternError, read_stream, runs
from .supply import DATA, supply_figures
from .waveform import (EDGE_HIGH, EDGE_LOW, LASER, NODE_A, OFF_SIDE, SENSE, SUPPLY, TAIL_GATE,
                       GATE_N, GATE_P, WaveformError, bit_errors, data_edges, edge_times_ps,
                       idd_ma, imod_ma, judged_span, measure_levels, overshoot_pct,
                       read_waveform, settled_windows, tail_dip)

# ---------------------------------------------------------------- benches

WAVE_FILE   = "wave.txt"
RUN_DIR     = "SIGNOFF_DIR"
IDD_LESS    = (OFF_SIDE,)   # the laser side draws from the anode rail, not VDD
SENSE_RATIO = 20.0          # modulation current over sense current, 8 mA / 400 uA

BENCHES = {
    "typ":    ("prbs7",    (LASER, SUPPLY, OFF_SIDE)),
    "corner": ("corner32", (LASER, TAIL_GATE, GATE_P, GATE_N)),
    "sense":  ("sense32",  (LASER, SENSE, GATE_P, GATE_N, NODE_A)),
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


# ---------------------------------------------------------------- switch gates

def settled_means(wave, stream, column):
    """Mean of a column over the settled windows of zeros and of ones, undelayed."""
    means = {0: [], 1: []}
    for begin, stop, bit in settled_windows(stream):
        means[bit].append(wave.mean(column, begin, stop))
    for bit in (0, 1):
        if not means[bit]:
            raise WaveformError(f"{stream.name}: no settled run of {bit}s for {column}")
    return float(np.mean(means[0])), float(np.mean(means[1]))


def gate_levels(wave, stream, column):
    """Settled low and high of a switch gate, and +1 if it is high for ones, -1 if for zeros."""
    zeros, ones = settled_means(wave, stream, column)
    if zeros == ones:
        raise WaveformError(f"{wave.source}: {column} settles at {ones:.6g} V for both bits")
    return min(zeros, ones), max(zeros, ones), (1 if ones > zeros else -1)


def gate_swing_mv(wave, stream, columns=(GATE_P, GATE_N)):
    """Smaller of the switch gates' settled swings, high level less low level, in mV."""
    swings = []
    for column in columns:
        low, high, _ = gate_levels(wave, stream, column)
        swings.append(high - low)
    return 1e3 * min(swings)


def gate_edges_ps(wave, stream, columns=(GATE_P, GATE_N)):
    """Worst 10-90% rise and fall of the switch gates over the judged edges, in ps.

    Each gate's own settled levels set its 10 and 90% points. The middle
    crossing is sought from half an input edge before the data boundary to
    one UI after it, and the edge must settle within its run.
    """
    bits = stream.driven
    ui = stream.ui_s
    run_length = {start: length for start, length, _ in runs(bits)}
    worst = {1: None, -1: None}
    for column in columns:
        low, high, polarity = gate_levels(wave, stream, column)
        step = high - low
        lower, upper, middle_level = low + EDGE_LOW * step, low + EDGE_HIGH * step, low + step / 2
        for index in data_edges(stream):
            direction = polarity if bits[index] else -polarity
            boundary = stream.start(index)
            middle = wave.crossings(column, middle_level, boundary - stream.edge_s / 2,
                                    min(boundary + ui, wave.end), direction)
            if not middle.size:
                raise WaveformError(f"{wave.source}: {column} does not cross its middle level "
                                    f"after the data edge at {boundary * 1e9:.4f} ns")
            middle = float(middle[0])

            # start level crossed last before the middle, end level first after it
            start_level, end_level = (lower, upper) if direction > 0 else (upper, lower)
            run_end = min(middle + run_length[index] * ui, wave.end)
            starts = wave.crossings(column, start_level, max(middle - ui, wave.time[0]), middle,
                                    direction)
            ends = wave.crossings(column, end_level, middle, run_end, direction)
            if not starts.size or not ends.size:
                raise WaveformError(f"{wave.source}: {column} edge at {boundary * 1e9:.4f} ns "
                                    f"does not span 10 to 90% within its bits")
            duration = float(ends[0] - starts[-1]) * 1e12
            worst[direction] = duration if worst[direction] is None else max(worst[direction], duration)

    for direction in (1, -1):
        if worst[direction] is None:
            raise WaveformError(f"{stream.name}: no judged {'rise' if direction > 0 else 'fall'} "
                                f"of the switch gates")
    return worst[1], worst[-1]


def gate_states(wave, stream):
    """Settled levels of both switch gates and of node A, in V, for the sense bench."""
    found = {}
    for name, column, polarity in (("gp", GATE_P, 1), ("gn", GATE_N, -1)):
        low, high, seen = gate_levels(wave, stream, column)
        if seen != polarity:
            raise WaveformError(f"{wave.source}: {column} is high for "
                                f"{'ones' if seen > 0 else 'zeros'}, it must be high for "
                                f"{'ones' if polarity > 0 else 'zeros'}")
        found[f"{name}_high_v"] = high
        found[f"{name}_low_v"] = low
    found["high_diff_mv"] = 1e3 * (found["gp_high_v"] - found["gn_high_v"])
    found["low_diff_mv"] = 1e3 * (found["gp_low_v"] - found["gn_low_v"])
    found["a_zero_v"], found["a_one_v"] = settled_means(wave, stream, NODE_A)
    return found


# ---------------------------------------------------------------- crossings

def crossing_jitter(wave, stream, levels, column=LASER):
    """Deterministic jitter over the judged pass, and the mean rising and falling offsets, in s.

    Offsets are taken at the middle level against the bit boundaries shifted
    by the latency, as the model bench takes them. Every judged data edge
    must cross exactly once and in its own direction.
    """
    ui = stream.ui_s
    first = stream.judged_first
    boundaries = [stream.start(index) + levels.latency_s
                  for index in range(first, first + stream.judged_count + 1)]
    times, values = wave.segment(column, boundaries[0] - ui / 2, boundaries[-1] - ui / 2)
    offsets, slopes = model.crossing_offsets(times, values, levels.middle, boundaries, ui)

    expected = [1 if stream.driven[index] else -1 for index in data_edges(stream)]
    found = [1 if slope > 0 else -1 for slope in slopes]
    if found != expected:
        raise WaveformError(f"{wave.source}: {column} crosses its middle level {len(found)} times "
                            f"over the judged pass, the data has {len(expected)} edges there")
    rising, falling = offsets[slopes > 0], offsets[slopes < 0]
    if not rising.size or not falling.size:
        raise WaveformError(f"{stream.name}: the judged pass needs both a rise and a fall")
    return model.deterministic_jitter(offsets), float(rising.mean()), float(falling.mean())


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
        found["gate_rise_ps"], found["gate_fall_ps"] = gate_edges_ps(wave, stream)
        found["gate_swing_mv"] = gate_swing_mv(wave, stream)

    elif bench == "typ":
        found["bit_errors"] = bit_errors(wave, stream, levels)
        found["idd_ma"] = idd_ma(wave, *judged_span(stream, levels), less=IDD_LESS)
        jitter, rising, falling = crossing_jitter(wave, stream, levels)
        found["dj_ps"] = 1e12 * jitter
        found["dj_rise_ps"] = 1e12 * rising
        found["dj_fall_ps"] = 1e12 * falling

    elif bench == "sense":
        sense = wave.mean(SENSE, *judged_span(stream, levels))
        if not sense > 0:
            raise WaveformError(f"{wave.source}: mean {SENSE} is {sense:.6g} A, "
                                f"it must be positive")
        found["imod_ma"] = imod_ma(levels)
        found["sense_ua"] = sense * 1e6
        found["ratio_err_pct"] = 100 * (levels.step / (SENSE_RATIO * sense) - 1)
        found.update(gate_states(wave, stream))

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
    except (PostError, PatternError, WaveformError, model.ModelError) as error:
        print(f"sortail.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
