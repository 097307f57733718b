# ----------------------------------------------------------------------------
# tests/test_patterns.py
# Data patterns, CML source and generated files
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from sortail import patterns
from sortail.patterns import (CORNER32, GENERATED, PatternError, cml_source, make_stream, prbs7,
                              read_stream, runs)

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12


def cyclic_runs(bits):
    """Run lengths of each value with the pattern wrapped around."""
    shift = next(index for index in range(len(bits)) if bits[index] != bits[index - 1])
    turned = list(bits[shift:]) + list(bits[:shift])
    return [(length, bit) for _, length, bit in runs(turned)]


def pwl_of(lines, element):
    """Time and value lists of one PWL source among the SPICE lines."""
    start = next(index for index, line in enumerate(lines) if line.startswith(element + " "))
    words = []
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].replace(")", " ").split()
    times = [float(word[:-1]) * PS for word in words[0::2]]
    return np.array(times), np.array([float(word) for word in words[1::2]])


# ---------------------------------------------------------------- PRBS7

def test_prbs7_sequence():
    bits = prbs7()
    assert len(bits) == 127
    assert sum(bits) == 64
    assert bits[:7] == [0, 0, 0, 0, 0, 0, 1]
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(127))


def test_prbs7_is_maximal():
    bits = prbs7()
    words = {tuple((bits + bits)[n:n + 7]) for n in range(127)}
    assert len(words) == 127
    assert max(length for length, bit in cyclic_runs(bits) if bit) == 7
    assert max(length for length, bit in cyclic_runs(bits) if not bit) == 6


def test_prbs7_rejects_zero_seed():
    with pytest.raises(PatternError):
        prbs7(0)


# ---------------------------------------------------------------- 32-bit pattern

def test_corner32_contents():
    assert len(CORNER32) == 32
    assert sum(CORNER32) == 16
    found = cyclic_runs(CORNER32)
    for bit in (0, 1):
        assert found.count((1, bit)) >= 2
        assert found.count((5, bit)) >= 2
    assert max(length for length, _ in found) == 5


# ---------------------------------------------------------------- CML source

def test_source_levels_and_edges():
    bits = [1, 0, 1, 1, 0, 0, 0, 1]
    lines, boundaries = cml_source(bits, repeats=2, lead=3, trail=1,
                                   supply="vcc", positive="in_p", negative="in_n", name="src")
    driven = bits[-3:] + bits * 2 + bits[:1]
    assert len(boundaries) == len(driven) + 1
    assert boundaries == pytest.approx([k * 400 * PS for k in range(len(driven) + 1)])

    assert lines[0].split()[:3] == ["vsrcp", "vcc", "src_p"]
    assert "rsrcp src_p in_p 50" in lines
    assert "rsrcn src_n in_n 50" in lines
    assert any(line.split()[:3] == ["vsrcn", "vcc", "src_n"] for line in lines)

    # the source value is the drop below the supply
    times_p, drop_p = pwl_of(lines, "vsrcp")
    times_n, drop_n = pwl_of(lines, "vsrcn")
    middles = np.array(boundaries[:-1]) + 200 * PS
    assert np.interp(middles, times_p, drop_p) == pytest.approx([0.0 if b else 0.4 for b in driven])
    assert np.interp(middles, times_n, drop_n) == pytest.approx([0.4 if b else 0.0 for b in driven])

    # 10-90% of a 75 ps ramp centred on the boundary
    edge = boundaries[2]
    dense = np.linspace(edge - 100 * PS, edge + 100 * PS, 20001)
    level = np.interp(dense, times_p, drop_p)
    assert driven[1:3] == [0, 1]
    ten, ninety = dense[np.argmax(level <= 0.36)], dense[np.argmax(level <= 0.04)]
    assert (ninety - ten) / PS == pytest.approx(60, abs=0.05)
    difference = np.interp(dense, times_p, drop_p) - np.interp(dense, times_n, drop_n)
    assert dense[np.argmax(difference <= 0)] == pytest.approx(edge, abs=0.02 * PS)


def test_source_rejects_bad_bits():
    with pytest.raises(PatternError):
        cml_source([0, 1, 2])
    with pytest.raises(PatternError):
        cml_source([])
    with pytest.raises(PatternError):
        cml_source([0, 1], repeats=0)


def test_streams_judge_the_last_pass():
    typical = make_stream(prbs7(), repeats=1, lead=10)
    corner = make_stream(CORNER32, repeats=2, lead=4)
    assert (typical.judged_first, typical.judged_count) == (10, 127)
    assert (corner.judged_first, corner.judged_count) == (36, 32)
    assert typical.driven[:10] == prbs7()[-10:]
    assert corner.driven[36:68] == CORNER32


# ---------------------------------------------------------------- generated files

@pytest.mark.parametrize("name", ["prbs7", "corner32"])
def test_committed_files_are_current(tmp_path, name):
    patterns.write_all(tmp_path)
    for suffix in ("spice", "json"):
        committed = ROOT / "benches" / "patterns" / f"{name}.{suffix}"
        assert committed.read_text() == (tmp_path / f"{name}.{suffix}").read_text(), \
            f"{committed} is stale, run python3 -m sortail.patterns"
    assert (tmp_path / f"{name}.spice").read_text().splitlines()[0] == f"* {GENERATED}"
    assert json.loads((tmp_path / f"{name}.json").read_text())["generated"] == GENERATED


def test_json_round_trip(tmp_path):
    patterns.write_all(tmp_path)
    stream = read_stream(tmp_path / "corner32.json")
    assert stream == patterns.STREAMS["corner32"][0]
    assert stream.stop_s == pytest.approx(70 * 400 * PS)
    assert read_stream(tmp_path / "prbs7.json").stop_s == pytest.approx(139 * 400 * PS)


@pytest.mark.parametrize("change", [
    lambda fields: fields.pop("ui_s"),
    lambda fields: fields.update(bits=[0, 1, 3]),
    lambda fields: fields.update(repeats="2"),
    lambda fields: fields.update(ui_s=-4e-10),
    lambda fields: fields.update(stop_s=1e-9),
])
def test_bad_pattern_file_raises(tmp_path, change):
    fields = json.loads((ROOT / "benches/patterns/corner32.json").read_text())
    change(fields)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(fields))
    with pytest.raises(PatternError):
        read_stream(path)


def test_missing_or_garbled_pattern_file_raises(tmp_path):
    with pytest.raises(PatternError, match="no such file"):
        read_stream(tmp_path / "absent.json")
    (tmp_path / "cut.json").write_text('{"name": "prbs7", "bits": [0, 1')
    with pytest.raises(PatternError):
        read_stream(tmp_path / "cut.json")
