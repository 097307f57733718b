# ----------------------------------------------------------------------------
# tests/test_waveform.py
# Waveform reader, figures and the post command
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sortail import post
from sortail.patterns import CORNER32, make_stream, prbs7, read_stream
from sortail.waveform import (Waveform, WaveformError, bit_errors, edge_times_ps, idd_ma,
                              imod_ma, measure_levels, overshoot_pct, read_waveform, tail_dip)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent

PS = 1e-12
UI = 400 * PS
LOW = 2e-3
HIGH = 10e-3
LATENCY = 150 * PS

CORNER = make_stream(CORNER32, repeats=2, lead=4, name="corner32")
TYPICAL = make_stream(prbs7(), repeats=1, lead=10, name="prbs7")


# ---------------------------------------------------------------- synthetic signals

def grid(stream, step=1 * PS):
    return np.arange(0, stream.stop_s + step / 2, step)


def edges(stream, judged=True, bit=None):
    bits = stream.driven
    first = stream.judged_first if judged else 1
    last = stream.judged_first + stream.judged_count if judged else len(bits)
    return [k for k in range(max(first, 1), last)
            if bits[k] != bits[k - 1] and (bit is None or bits[k] == bit)]


def laser(stream, times, rise=100 * PS, fall=150 * PS, latency=LATENCY, ramps=None,
          bits=None, low=LOW, high=HIGH, shifts=None):
    """Linear ramps centred on each boundary plus latency, so 10-90% is 0.8 of a ramp.

    shifts moves the centre of the edge at a given bit.
    """
    bits = stream.driven if bits is None else bits
    ramps = ramps or {}
    shifts = shifts or {}
    level = [low, high]
    knots, values = [times[0]], [level[bits[0]]]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            ramp = ramps.get(k, rise if bits[k] else fall)
            centre = stream.start(k) + latency + shifts.get(k, 0.0)
            knots += [centre - ramp / 2, centre + ramp / 2]
            values += [level[bits[k - 1]], level[bits[k]]]
    knots.append(times[-1])
    values.append(level[bits[-1]])
    return np.interp(times, knots, values)


def triangle(times, centre, height, half_width):
    return height * np.clip(1 - np.abs(times - centre) / half_width, 0, None)


def wave_of(times, **columns):
    names = ["time"] + list(columns)
    return Waveform(names, np.column_stack([times] + list(columns.values())), source="synthetic")


# ---------------------------------------------------------------- reader

def test_reads_ngspice_format():
    wave = read_waveform(CASES / "wave_good.txt", required=("i_laser", "v_gp"))
    assert wave.names == ["time", "i_laser", "v_gp"]
    assert wave.time.tolist() == [0.0, 1e-12, 2e-12, 4e-12]
    assert wave["i_laser"][2] == pytest.approx(2.5e-3)
    assert wave.mean("i_laser", 0.0, 4e-12) == pytest.approx((2 + 2.25 + 2.75 * 2) / 4 * 1e-3)


@pytest.mark.parametrize("case", [
    "wave_truncated.txt", "wave_short_row.txt", "wave_text_in_row.txt", "wave_bad_number.txt",
    "wave_nan.txt", "wave_time_repeats.txt", "wave_time_backwards.txt", "wave_empty.txt",
    "wave_header_only.txt", "wave_no_header.txt", "wave_repeated_column.txt", "wave_blank_line.txt",
])
def test_garbled_file_raises(case):
    with pytest.raises(WaveformError):
        read_waveform(CASES / case)


def test_missing_file_raises():
    with pytest.raises(WaveformError, match="no such file"):
        read_waveform(CASES / "wave_absent.txt")


def test_missing_column_raises():
    with pytest.raises(WaveformError, match="i_tail_unit"):
        read_waveform(CASES / "wave_good.txt", required=("i_laser", "i_tail_unit"))
    wave = read_waveform(CASES / "wave_good.txt")
    with pytest.raises(WaveformError, match="v_gn"):
        wave["v_gn"]


def test_mean_is_weighted_by_time():
    times = np.concatenate((np.linspace(0, 1e-9, 1001), [1.000001e-9, 2e-9]))
    values = np.concatenate((np.zeros(1001), [1.0, 1.0]))
    wave = wave_of(times, i_laser=values)
    assert wave.mean("i_laser", 0, 2e-9) == pytest.approx(0.5, abs=1e-5)


def test_window_outside_waveform_raises():
    times = grid(CORNER)
    short = times < CORNER.stop_s - 6 * UI
    wave = wave_of(times[short], i_laser=laser(CORNER, times)[short])
    with pytest.raises(WaveformError, match="needs"):
        levels = measure_levels(wave, CORNER)
        bit_errors(wave, CORNER, levels)


# ---------------------------------------------------------------- levels, imod, bit errors

def test_imod_uses_settled_end_of_runs():
    times = grid(CORNER)
    current = laser(CORNER, times)

    # 1 mA that decays within a UI after every edge must not reach the levels
    for k in edges(CORNER, judged=False):
        start = CORNER.start(k) + LATENCY + 75 * PS
        after = times > start
        current[after] += 1e-3 * np.exp(-(times[after] - start) / (50 * PS))

    levels = measure_levels(wave_of(times, i_laser=current), CORNER)
    assert levels.low == pytest.approx(LOW, rel=1e-6)
    assert levels.high == pytest.approx(HIGH, rel=1e-6)
    assert levels.latency_s == pytest.approx(LATENCY, abs=0.01 * PS)
    assert imod_ma(levels) == pytest.approx(8.0, rel=1e-6)


def test_negative_laser_current_raises():
    times = grid(CORNER)
    with pytest.raises(WaveformError, match="step must be positive"):
        measure_levels(wave_of(times, i_laser=-laser(CORNER, times)), CORNER)


def test_flat_laser_current_raises():
    times = grid(CORNER)
    with pytest.raises(WaveformError):
        measure_levels(wave_of(times, i_laser=np.full(times.size, HIGH)), CORNER)


def test_bit_errors_counts_judged_bits_only():
    times = grid(CORNER)
    latency = 240 * PS
    wrong = list(CORNER.driven)
    judged = CORNER.judged_first
    for k in (judged + 2, judged + 9, judged + 30, judged - 20):
        wrong[k] = 1 - wrong[k]
    clean = wave_of(times, i_laser=laser(CORNER, times, latency=latency))
    faulty = wave_of(times, i_laser=laser(CORNER, times, latency=latency, bits=wrong))

    levels = measure_levels(clean, CORNER)
    assert levels.latency_s == pytest.approx(latency, abs=0.01 * PS)
    assert bit_errors(clean, CORNER, levels) == 0
    assert bit_errors(faulty, CORNER, measure_levels(faulty, CORNER)) == 3


# ---------------------------------------------------------------- rise and fall

@pytest.mark.parametrize("rise, fall", [(100 * PS, 150 * PS), (150 * PS, 100 * PS)])
def test_rise_and_fall_are_not_swapped(rise, fall):
    times = grid(CORNER)
    wave = wave_of(times, i_laser=laser(CORNER, times, rise=rise, fall=fall))
    rise_ps, fall_ps = edge_times_ps(wave, CORNER, measure_levels(wave, CORNER))
    assert rise_ps == pytest.approx(0.8 * rise / PS, abs=0.01)
    assert fall_ps == pytest.approx(0.8 * fall / PS, abs=0.01)


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_edge_is_taken(slow_first):
    rising = edges(CORNER, bit=1)
    falling = edges(CORNER, bit=0)
    first, second = (200 * PS, 125 * PS) if slow_first else (125 * PS, 200 * PS)
    ramps = {rising[1]: first, rising[4]: second, falling[2]: second, falling[5]: first}
    times = grid(CORNER)
    wave = wave_of(times, i_laser=laser(CORNER, times, rise=100 * PS, fall=100 * PS, ramps=ramps))
    rise_ps, fall_ps = edge_times_ps(wave, CORNER, measure_levels(wave, CORNER))
    assert rise_ps == pytest.approx(160, abs=0.01)
    assert fall_ps == pytest.approx(160, abs=0.01)


def test_slow_edges_outside_judged_pass_are_ignored():
    ramps = {k: 300 * PS for k in edges(CORNER, judged=False) if k < CORNER.judged_first}
    times = grid(CORNER)
    wave = wave_of(times, i_laser=laser(CORNER, times, ramps=ramps))
    rise_ps, fall_ps = edge_times_ps(wave, CORNER, measure_levels(wave, CORNER))
    assert (rise_ps, fall_ps) == (pytest.approx(80, abs=0.01), pytest.approx(120, abs=0.01))


def test_edge_that_never_settles_raises():
    rising = edges(CORNER, bit=1)
    times = grid(CORNER)
    current = laser(CORNER, times)
    bit = (times > CORNER.start(rising[1])) & (times < CORNER.start(rising[1] + 2))
    current[bit] = np.minimum(current[bit], LOW + 0.85 * (HIGH - LOW))
    with pytest.raises(WaveformError, match="10 to 90%"):
        wave = wave_of(times, i_laser=current)
        edge_times_ps(wave, CORNER, measure_levels(wave, CORNER))


# ---------------------------------------------------------------- overshoot

@pytest.mark.parametrize("above, below", [(0.05, 0.03), (0.03, 0.05)])
@pytest.mark.parametrize("swap_edges", [False, True])
def test_overshoot_takes_larger_excursion(above, below, swap_edges):
    step = HIGH - LOW
    rising = edges(CORNER, bit=1)
    falling = edges(CORNER, bit=0)
    up, down = (rising[5], falling[1]) if swap_edges else (rising[1], falling[5])
    times = grid(CORNER)
    current = laser(CORNER, times, rise=100 * PS, fall=100 * PS)
    current += triangle(times, CORNER.start(up) + LATENCY + 80 * PS, above * step, 30 * PS)
    current -= triangle(times, CORNER.start(down) + LATENCY + 80 * PS, below * step, 30 * PS)
    wave = wave_of(times, i_laser=current)
    assert overshoot_pct(wave, CORNER, measure_levels(wave, CORNER)) == pytest.approx(5.0, abs=1e-6)


def test_overshoot_below_low_level_counts():
    step = HIGH - LOW
    falling = edges(CORNER, bit=0)
    times = grid(CORNER)
    current = laser(CORNER, times) - triangle(times, CORNER.start(falling[3]) + LATENCY + 100 * PS,
                                              0.04 * step, 30 * PS)
    wave = wave_of(times, i_laser=current)
    assert overshoot_pct(wave, CORNER, measure_levels(wave, CORNER)) == pytest.approx(4.0, abs=1e-6)


# ---------------------------------------------------------------- tail dip

GATE_DELAY = 50 * PS
TAIL = 1e-3
TAIL_GATE = 0.6


def corner_columns(stream, times, dips=None, **laser_options):
    """Laser current, tail unit and gates; dips maps an edge to (depth, delay, onset)."""
    dips = dips or {}
    bits = stream.driven
    state = laser(stream, times, rise=60 * PS, fall=60 * PS, latency=GATE_DELAY, low=-1.0, high=1.0)
    tail = np.full(times.size, TAIL)
    for k in edges(stream, judged=False):
        depth, delay, onset = (dips.get(k, (0.05, 40 * PS)) + (0.0,))[:3]
        crossing = stream.start(k) + GATE_DELAY
        knots = [crossing - onset, crossing + delay, crossing + delay + 100 * PS]
        tail -= TAIL * depth * np.interp(times, knots, [0, 1, 0], left=0, right=0)
    return {
        "i_laser":     laser(stream, times, **laser_options),
        "i_tail_unit": tail,
        "v_tg":        TAIL_GATE * tail / TAIL,
        "v_gp":        1.2 + 0.2 * state,
        "v_gn":        1.2 - 0.2 * state,
    }


@pytest.mark.parametrize("order", [0, 1])
def test_tail_dip_deepest_and_longest(order):
    rising = edges(CORNER, bit=1)
    falling = edges(CORNER, bit=0)
    pairs = [(0.10, 70 * PS), (0.25, 30 * PS)]
    if order:
        pairs.reverse()
    dips = {rising[2]: pairs[0], falling[4]: pairs[1], CORNER.judged_first - 3: (0.5, 90 * PS)}
    times = grid(CORNER)
    wave = wave_of(times, **corner_columns(CORNER, times, dips))
    dip, delay = tail_dip(wave, CORNER, measure_levels(wave, CORNER))
    assert dip == pytest.approx(25.0, abs=1e-6)
    assert delay == pytest.approx(70.0, abs=0.01)


def test_tail_gate_dip_in_volts():
    rising = edges(CORNER, bit=1)
    dips = {rising[2]: (0.10, 30 * PS)}
    times = grid(CORNER)
    wave = wave_of(times, **corner_columns(CORNER, times, dips))
    dip, delay = tail_dip(wave, CORNER, measure_levels(wave, CORNER), tail="v_tg", relative=False)
    assert dip == pytest.approx(0.06, abs=1e-9)
    assert delay == pytest.approx(40.0, abs=0.01)


def test_next_dip_is_not_taken_after_isolated_bit():
    rising = edges(CORNER, bit=1)
    isolated = rising[1]
    assert CORNER.driven[isolated - 1:isolated + 2] == [0, 1, 0]
    dips = {k: (0.05, 20 * PS) for k in edges(CORNER, judged=False)}
    dips[isolated + 1] = (0.30, 10 * PS, 150 * PS)
    times = grid(CORNER)
    wave = wave_of(times, **corner_columns(CORNER, times, dips))
    dip, delay = tail_dip(wave, CORNER, measure_levels(wave, CORNER))
    assert dip == pytest.approx(30.0, abs=1e-6)
    assert delay == pytest.approx(20.0, abs=0.01)


def test_tail_rise_is_not_a_dip():
    dips = {k: (-0.3, 40 * PS) for k in edges(CORNER, judged=False)}
    times = grid(CORNER)
    wave = wave_of(times, **corner_columns(CORNER, times, dips))
    dip, _ = tail_dip(wave, CORNER, measure_levels(wave, CORNER))
    assert dip == pytest.approx(0.0, abs=1e-6)


def test_negative_tail_current_raises():
    times = grid(CORNER)
    columns = corner_columns(CORNER, times)
    columns["i_tail_unit"] = -columns["i_tail_unit"]
    wave = wave_of(times, **columns)
    with pytest.raises(WaveformError, match="positive"):
        tail_dip(wave, CORNER, measure_levels(wave, CORNER))


def test_gates_that_never_cross_raise():
    times = grid(CORNER)
    columns = corner_columns(CORNER, times)
    columns["v_gn"] = columns["v_gp"] - 0.5
    wave = wave_of(times, **columns)
    with pytest.raises(WaveformError, match="do not cross"):
        tail_dip(wave, CORNER, measure_levels(wave, CORNER))


# ---------------------------------------------------------------- switch gate edges

GATE_LOW = 0.9
GATE_HIGH = 1.15


def gate_columns(stream, times, p_edges=(100 * PS, 150 * PS), n_edges=(100 * PS, 150 * PS),
                 p_ramps=None, n_ramps=None):
    """GP high for ones and GN high for zeros, each (rise, fall) as linear ramps."""
    inverted = [1 - bit for bit in stream.driven]
    gate_p = laser(stream, times, rise=p_edges[0], fall=p_edges[1], latency=GATE_DELAY,
                   ramps=p_ramps, low=GATE_LOW, high=GATE_HIGH)
    gate_n = laser(stream, times, rise=n_edges[0], fall=n_edges[1], latency=GATE_DELAY,
                   ramps=n_ramps, bits=inverted, low=GATE_LOW, high=GATE_HIGH)
    return {"v_gp": gate_p, "v_gn": gate_n}


@pytest.mark.parametrize("rise, fall", [(100 * PS, 150 * PS), (150 * PS, 100 * PS)])
def test_gate_rise_and_fall_are_not_swapped(rise, fall):
    times = grid(CORNER)
    wave = wave_of(times, **gate_columns(CORNER, times, (rise, fall), (rise, fall)))
    rise_ps, fall_ps = post.gate_edges_ps(wave, CORNER)
    assert rise_ps == pytest.approx(0.8 * rise / PS, abs=0.01)
    assert fall_ps == pytest.approx(0.8 * fall / PS, abs=0.01)


@pytest.mark.parametrize("slow_gate", ["v_gp", "v_gn"])
def test_gate_edges_take_the_worst_of_both_gates(slow_gate):
    slow, fast = (200 * PS, 250 * PS), (100 * PS, 100 * PS)
    edges_of = {"v_gp": fast, "v_gn": fast, slow_gate: slow}
    times = grid(CORNER)
    wave = wave_of(times, **gate_columns(CORNER, times, edges_of["v_gp"], edges_of["v_gn"]))
    assert post.gate_edges_ps(wave, CORNER) == (pytest.approx(160, abs=0.01),
                                                 pytest.approx(200, abs=0.01))


@pytest.mark.parametrize("slow_first", [True, False])
def test_gate_edges_take_the_worst_edge(slow_first):
    rising = edges(CORNER, bit=1)
    first, second = (200 * PS, 125 * PS) if slow_first else (125 * PS, 200 * PS)
    ramps = {rising[1]: first, rising[4]: second}
    times = grid(CORNER)
    wave = wave_of(times, **gate_columns(CORNER, times, (100 * PS, 100 * PS),
                                         (100 * PS, 100 * PS), p_ramps=ramps))
    rise_ps, fall_ps = post.gate_edges_ps(wave, CORNER)
    assert rise_ps == pytest.approx(160, abs=0.01)
    assert fall_ps == pytest.approx(80, abs=0.01)


def test_flat_gate_raises():
    times = grid(CORNER)
    columns = gate_columns(CORNER, times)
    columns["v_gn"] = np.full(times.size, GATE_HIGH)
    wave = wave_of(times, **columns)
    with pytest.raises(WaveformError, match="both bits"):
        post.gate_edges_ps(wave, CORNER)


def test_gate_edge_that_never_settles_raises():
    rising = edges(CORNER, bit=1)
    times = grid(CORNER)
    columns = gate_columns(CORNER, times)
    bit = (times > CORNER.start(rising[1])) & (times < CORNER.start(rising[1] + 2))
    columns["v_gp"][bit] = np.minimum(columns["v_gp"][bit], GATE_LOW + 0.85 * (GATE_HIGH - GATE_LOW))
    wave = wave_of(times, **columns)
    with pytest.raises(WaveformError, match="10 to 90%"):
        post.gate_edges_ps(wave, CORNER)


def test_missing_gate_column_raises():
    times = grid(CORNER)
    wave = wave_of(times, v_gp=gate_columns(CORNER, times)["v_gp"])
    with pytest.raises(WaveformError, match="v_gn"):
        post.gate_edges_ps(wave, CORNER)


# ---------------------------------------------------------------- switch gate swing

def swing_columns(stream, times, p_levels=(GATE_LOW, GATE_HIGH), n_levels=(GATE_LOW, GATE_HIGH)):
    """GP high for ones and GN high for zeros, each between its own (low, high)."""
    inverted = [1 - bit for bit in stream.driven]
    return {"v_gp": laser(stream, times, latency=GATE_DELAY, low=p_levels[0], high=p_levels[1]),
            "v_gn": laser(stream, times, latency=GATE_DELAY, bits=inverted, low=n_levels[0],
                          high=n_levels[1])}


def test_gate_swing_is_high_less_low():
    times = grid(CORNER)
    wave = wave_of(times, **swing_columns(CORNER, times))
    assert post.gate_swing_mv(wave, CORNER) == pytest.approx(250, abs=0.01)


@pytest.mark.parametrize("small_gate", ["v_gp", "v_gn"])
def test_gate_swing_takes_the_smaller_gate(small_gate):
    levels = {"v_gp": (0.90, 1.15), "v_gn": (0.92, 1.17), small_gate: (0.93, 1.14)}
    times = grid(CORNER)
    wave = wave_of(times, **swing_columns(CORNER, times, levels["v_gp"], levels["v_gn"]))
    assert post.gate_swing_mv(wave, CORNER) == pytest.approx(210, abs=0.01)


def test_gate_swing_of_a_flat_gate_raises():
    times = grid(CORNER)
    columns = swing_columns(CORNER, times)
    columns["v_gp"] = np.full(times.size, GATE_LOW)
    with pytest.raises(WaveformError, match="both bits"):
        post.gate_swing_mv(wave_of(times, **columns), CORNER)


def test_gate_swing_without_a_settled_run_raises():
    stream = make_stream([0, 1] * 40, repeats=1, lead=4, name="alternating")
    times = grid(stream)
    with pytest.raises(WaveformError, match="no settled run"):
        post.gate_swing_mv(wave_of(times, **swing_columns(stream, times)), stream)


def test_gate_swing_without_a_gate_column_raises():
    times = grid(CORNER)
    wave = wave_of(times, v_gp=swing_columns(CORNER, times)["v_gp"])
    with pytest.raises(WaveformError, match="v_gn"):
        post.gate_swing_mv(wave, CORNER)


# ---------------------------------------------------------------- crossing jitter

def falls_shifted(stream, shift):
    """Every falling edge moved by shift; the first driven edge, which sets the latency, rises."""
    assert stream.driven[:2] == [0, 1]
    return {k: shift for k in edges(stream, judged=False, bit=0)}


@pytest.mark.parametrize("shift", [-20 * PS, 20 * PS])
def test_crossing_jitter_known_answer(shift):
    times = grid(TYPICAL)
    wave = wave_of(times, i_laser=laser(TYPICAL, times, shifts=falls_shifted(TYPICAL, shift)))
    jitter, rising, falling = post.crossing_jitter(wave, TYPICAL, measure_levels(wave, TYPICAL))
    assert jitter == pytest.approx(20 * PS, abs=0.01 * PS)
    assert rising == pytest.approx(0, abs=0.01 * PS)
    assert falling == pytest.approx(shift, abs=0.01 * PS)


@pytest.mark.parametrize("late_first", [True, False])
def test_crossing_jitter_is_peak_to_peak(late_first):
    rising = edges(TYPICAL, bit=1)
    falling = edges(TYPICAL, bit=0)
    shifts = falls_shifted(TYPICAL, -20 * PS)
    late, early = (rising[0], falling[-1]) if late_first else (rising[-1], falling[0])
    shifts[late] = 3 * PS
    shifts[early] = -22 * PS
    times = grid(TYPICAL)
    wave = wave_of(times, i_laser=laser(TYPICAL, times, shifts=shifts))
    jitter, rise_mean, fall_mean = post.crossing_jitter(wave, TYPICAL, measure_levels(wave, TYPICAL))
    assert jitter == pytest.approx(25 * PS, abs=0.01 * PS)
    assert rise_mean == pytest.approx(3 * PS / len(rising), abs=0.01 * PS)
    assert fall_mean == pytest.approx(-20 * PS - 2 * PS / len(falling), abs=0.01 * PS)


def test_crossing_jitter_rejects_an_extra_crossing():
    ones = [k for k in range(TYPICAL.judged_first, TYPICAL.judged_first + TYPICAL.judged_count)
            if TYPICAL.driven[k - 1:k + 2] == [1, 1, 1]]
    times = grid(TYPICAL)
    current = laser(TYPICAL, times) - triangle(times, TYPICAL.start(ones[0]) + LATENCY + UI / 2,
                                               0.6 * (HIGH - LOW), 30 * PS)
    wave = wave_of(times, i_laser=current)
    with pytest.raises(WaveformError, match="crosses its middle level"):
        post.crossing_jitter(wave, TYPICAL, measure_levels(wave, TYPICAL))


def test_crossing_jitter_rejects_a_short_record():
    times = grid(TYPICAL)
    keep = times < TYPICAL.start(TYPICAL.judged_first + 60)
    wave = wave_of(times[keep], i_laser=laser(TYPICAL, times)[keep])
    with pytest.raises(WaveformError, match="needs"):
        post.crossing_jitter(wave, TYPICAL, measure_levels(wave_of(times, i_laser=laser(TYPICAL, times)),
                                                          TYPICAL))


# ---------------------------------------------------------------- supply current

def test_idd_subtracts_named_columns():
    times = np.linspace(0, 4e-9, 401)
    ripple = 2e-3 * np.sin(2 * np.pi * times / 1e-9)
    wave = wave_of(times, i_vdd=20e-3 + ripple, i_off=5e-3 + ripple, i_sense=np.full(401, 1e-3))
    assert idd_ma(wave, 0, 4e-9, less=("i_off", "i_sense")) == pytest.approx(14.0, rel=1e-9)
    assert idd_ma(wave, 0, 4e-9) == pytest.approx(20.0, rel=1e-9)


def test_idd_rejects_wrong_sign_and_missing_column():
    times = np.linspace(0, 1e-9, 11)
    wave = wave_of(times, i_vdd=np.full(11, -12e-3), i_off=np.zeros(11))
    with pytest.raises(WaveformError, match="positive"):
        idd_ma(wave, 0, 1e-9, less=("i_off",))
    with pytest.raises(WaveformError, match="i_sense"):
        idd_ma(wave_of(times, i_vdd=np.full(11, 12e-3)), 0, 1e-9, less=("i_sense",))


# ---------------------------------------------------------------- post command

def register_columns(times, test, code, vdd=1.8):
    """Buffer outputs of the test register holding TEST and TRIM."""
    bits = [test] + [(code >> index) & 1 for index in reversed(range(5))]
    names = ["v_test", "v_trim4", "v_trim3", "v_trim2", "v_trim1", "v_trim0"]
    found = {"v_vdd": np.full(times.size, vdd)}
    found.update({name: np.full(times.size, vdd * bit) for name, bit in zip(names, bits)})
    return found


def write_wave(folder, times, columns, register=(0, 18)):
    if register is not None:
        columns = {**columns, **register_columns(times, *register)}
    table = np.column_stack([times] + list(columns.values()))
    header = " ".join(["time"] + list(columns))
    np.savetxt(folder / "wave.txt", table, fmt="%.12e", header=header, comments=" ")


def run_post(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def parse(out):
    found = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        found[name] = float(value)
    return found


def typical_columns(times, fall_shift=0.0):
    stream = read_stream(ROOT / "benches/patterns/prbs7.json")
    current = laser(stream, times, shifts=falls_shifted(stream, fall_shift))
    off = 8e-3 * (1 - (current - LOW) / (HIGH - LOW))
    return {"i_laser": current, "i_vdd": 6.4e-3 + off, "i_off": off}


def test_post_corner(tmp_path, monkeypatch, capsys):
    stream = read_stream(ROOT / "benches/patterns/corner32.json")
    times = grid(stream, 2 * PS)
    write_wave(tmp_path, times, corner_columns(stream, times))
    code, out, err = run_post("corner", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    found = parse(out)
    assert list(found) == ["bit_errors", "rise_ps", "fall_ps", "overshoot_pct", "imod_ma",
                           "dip_mv", "dip_delay_ps", "gate_rise_ps", "gate_fall_ps",
                           "gate_swing_mv"]
    assert found["bit_errors"] == 0
    assert found["rise_ps"] == pytest.approx(80, abs=0.01)
    assert found["fall_ps"] == pytest.approx(120, abs=0.01)
    assert found["overshoot_pct"] == pytest.approx(0, abs=1e-6)
    assert found["imod_ma"] == pytest.approx(8.0, rel=1e-6)
    assert found["dip_mv"] == pytest.approx(30.0, abs=1e-6)
    assert found["dip_delay_ps"] == pytest.approx(40.0, abs=0.01)
    assert found["gate_rise_ps"] == pytest.approx(48, abs=0.01)
    assert found["gate_fall_ps"] == pytest.approx(48, abs=0.01)
    assert found["gate_swing_mv"] == pytest.approx(400, abs=0.01)


def test_post_typical(tmp_path, monkeypatch, capsys):
    times = grid(TYPICAL, 2 * PS)
    write_wave(tmp_path, times, typical_columns(times, fall_shift=-12 * PS))
    code, out, err = run_post("typ", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert parse(out) == {"bit_errors": 0, "idd_ma": pytest.approx(6.4, rel=1e-6),
                          "dj_ps": pytest.approx(12, abs=0.01),
                          "dj_rise_ps": pytest.approx(0, abs=0.01),
                          "dj_fall_ps": pytest.approx(-12, abs=0.01)}


def test_post_typical_fails_on_a_glitch(tmp_path, monkeypatch, capsys):
    times = grid(TYPICAL, 2 * PS)
    columns = typical_columns(times)
    ones = [k for k in range(TYPICAL.judged_first, TYPICAL.judged_first + TYPICAL.judged_count)
            if TYPICAL.driven[k - 1:k + 2] == [1, 1, 1]]
    columns["i_laser"] = columns["i_laser"] - triangle(
        times, TYPICAL.start(ones[-1]) + LATENCY + UI / 2, 0.6 * (HIGH - LOW), 30 * PS)
    write_wave(tmp_path, times, columns)
    code, out, err = run_post("typ", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == "" and "middle level" in err


NODE_A_ONE = 0.452
NODE_A_ZERO = 0.447


def sense_columns(stream, times, gp=(0.9, 1.15), gn=(0.9, 1.15)):
    """Laser and sense currents, gates high for their own bit, node A a step lower for zeros."""
    inverted = [1 - bit for bit in stream.driven]
    return {
        "i_laser": laser(stream, times, high=LOW + 8.16e-3),
        "i_sense": np.full(times.size, 0.4e-3),
        "v_gp":    laser(stream, times, latency=GATE_DELAY, low=gp[0], high=gp[1]),
        "v_gn":    laser(stream, times, latency=GATE_DELAY, bits=inverted, low=gn[0], high=gn[1]),
        "v_a":     laser(stream, times, latency=GATE_DELAY, low=NODE_A_ZERO, high=NODE_A_ONE),
    }


def test_post_sense(tmp_path, monkeypatch, capsys):
    stream = read_stream(ROOT / "benches/patterns/sense32.json")
    times = grid(stream, 2 * PS)
    write_wave(tmp_path, times, sense_columns(stream, times), register=(1, 18))
    code, out, err = run_post("sense", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    found = parse(out)
    assert found["imod_ma"] == pytest.approx(8.16, rel=1e-6)
    assert found["sense_ua"] == pytest.approx(400, rel=1e-6)
    assert found["ratio_err_pct"] == pytest.approx(2.0, abs=1e-4)
    assert found["a_one_v"] == pytest.approx(NODE_A_ONE, abs=1e-9)
    assert found["a_zero_v"] == pytest.approx(NODE_A_ZERO, abs=1e-9)


@pytest.mark.parametrize("gp, gn, high_mv, low_mv", [
    ((0.90, 1.150), (0.93, 1.148), 2.0, -30.0),
    ((0.93, 1.148), (0.90, 1.150), -2.0, 30.0),
])
def test_gate_states_in_both_orders(gp, gn, high_mv, low_mv):
    stream = read_stream(ROOT / "benches/patterns/sense32.json")
    times = grid(stream, 2 * PS)
    found = post.gate_states(wave_of(times, **sense_columns(stream, times, gp, gn)), stream)
    assert found["gp_high_v"] == pytest.approx(gp[1], abs=1e-9)
    assert found["gn_high_v"] == pytest.approx(gn[1], abs=1e-9)
    assert found["gp_low_v"] == pytest.approx(gp[0], abs=1e-9)
    assert found["gn_low_v"] == pytest.approx(gn[0], abs=1e-9)
    assert found["high_diff_mv"] == pytest.approx(high_mv, abs=1e-6)
    assert found["low_diff_mv"] == pytest.approx(low_mv, abs=1e-6)


def test_gate_states_reject_swapped_gates():
    stream = read_stream(ROOT / "benches/patterns/sense32.json")
    times = grid(stream, 2 * PS)
    columns = sense_columns(stream, times)
    columns["v_gp"], columns["v_gn"] = columns["v_gn"], columns["v_gp"]
    with pytest.raises(WaveformError, match="must be high for ones"):
        post.gate_states(wave_of(times, **columns), stream)


def test_post_sense_fails_without_node_a(tmp_path, monkeypatch, capsys):
    stream = read_stream(ROOT / "benches/patterns/sense32.json")
    times = grid(stream, 2 * PS)
    columns = sense_columns(stream, times)
    del columns["v_a"]
    write_wave(tmp_path, times, columns, register=(1, 18))
    code, out, err = run_post("sense", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == "" and "v_a" in err


@pytest.mark.parametrize("register", [(1, 18), (0, 17), (0, 19)])
def test_post_fails_on_wrong_register_state(tmp_path, monkeypatch, capsys, register):
    times = grid(TYPICAL, 2 * PS)
    write_wave(tmp_path, times, typical_columns(times), register=register)
    code, out, err = run_post("typ", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == "" and "test register" in err


def test_post_fails_on_undriven_register(tmp_path, monkeypatch, capsys):
    times = grid(TYPICAL, 2 * PS)
    columns = {**typical_columns(times), **register_columns(times, 0, 18)}
    columns["v_trim2"] = np.full(times.size, 0.9)
    write_wave(tmp_path, times, columns, register=None)
    code, out, err = run_post("typ", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == "" and "did not drive" in err


def test_post_fails_without_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["corner"]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_DIR" in captured.err


def test_post_fails_on_missing_wave(tmp_path, monkeypatch, capsys):
    code, out, err = run_post("typ", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == "" and "no such file" in err


def test_post_fails_on_missing_column(tmp_path, monkeypatch, capsys):
    times = grid(TYPICAL, 2 * PS)
    columns = typical_columns(times)
    del columns["i_off"]
    write_wave(tmp_path, times, columns)
    code, out, err = run_post("typ", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == "" and "i_off" in err


def test_post_fails_on_garbled_wave(tmp_path, monkeypatch, capsys):
    (tmp_path / "wave.txt").write_bytes((CASES / "wave_truncated.txt").read_bytes())
    code, out, err = run_post("corner", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == "" and "truncated" in err


def test_post_prints_nothing_when_one_figure_fails(tmp_path, monkeypatch, capsys):
    stream = read_stream(ROOT / "benches/patterns/corner32.json")
    times = grid(stream, 2 * PS)
    columns = corner_columns(stream, times)
    columns["v_gn"] = columns["v_gp"] - 0.5
    write_wave(tmp_path, times, columns)
    code, out, err = run_post("corner", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == "" and "do not cross" in err


def test_post_fails_on_unknown_bench(tmp_path, monkeypatch, capsys):
    code, out, err = run_post("trim", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""


def test_post_module_entry(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "sortail.post", "corner"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "wave.txt" in result.stderr
