# ----------------------------------------------------------------------------
# tests/test_frames.py
# Frame words and serial PWL sources
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sortail.frames import (  # noqa: E402
    Fields, Frame, FrameError, Reset, frame_word, rising_edges, serial_sources, split_word,
)

PERIOD = 20e-9
EDGE   = 1e-9

# ---------------------------------------------------------------- helpers


def pwl_points(lines, name):
    """(time, level) pairs of source v<name>, with {vdd} read as 1."""
    text = []
    inside = False
    for line in lines:
        if line.startswith(f"v{name} "):
            inside = True
            text.append(line.split("pwl(", 1)[1])
        elif inside and line.startswith("+"):
            text.append(line[1:])
        elif inside:
            break
    values = " ".join(text).replace(")", "").split()
    numbers = [1.0 if value == "{vdd}" else float(value) for value in values]
    return list(zip(numbers[0::2], numbers[1::2]))


def level_at(points, when):
    for (start, first), (stop, second) in zip(points, points[1:]):
        if start <= when <= stop:
            return first + (second - first) * (when - start) / (stop - start)
    return points[-1][1]


def rising_crossings(points):
    return [(start + stop) / 2
            for (start, first), (stop, second) in zip(points, points[1:])
            if first == 0 and second == 1]


# ---------------------------------------------------------------- words


def test_known_words():
    assert frame_word(1, 5) == 0xA585
    assert frame_word(0, 18) == 0xA512
    assert frame_word(True, 31) == 0xA59F


def test_fields_both_ways():
    for test in (0, 1):
        for trim in range(32):
            word = frame_word(test, trim)
            assert split_word(word) == Fields(key=0xA5, test=test, reserved=0, trim=trim)
    assert split_word(0x5AE3) == Fields(key=0x5A, test=1, reserved=3, trim=3)


@pytest.mark.parametrize("test, trim", [(0, 32), (0, -1), (2, 0), (0, 1.0), (0.5, 3)])
def test_bad_fields_raise(test, trim):
    with pytest.raises((FrameError, TypeError)):
        frame_word(test, trim)


def test_bad_words_raise():
    with pytest.raises(FrameError):
        split_word(0x1A585)
    with pytest.raises(FrameError):
        serial_sources([0x1A585], PERIOD, EDGE)
    with pytest.raises(FrameError):
        Frame(0x10, bits=4)
    with pytest.raises(TypeError):
        serial_sources(["0xA585"], PERIOD, EDGE)
    with pytest.raises(FrameError):
        serial_sources([0xA585], PERIOD, PERIOD / 2)


# ---------------------------------------------------------------- sources


def test_sdi_bits_at_sck_rising_edges():
    lines, end = serial_sources([0xA585], PERIOD, EDGE)
    sck = pwl_points(lines, "sck")
    sdi = pwl_points(lines, "sdi")
    csb = pwl_points(lines, "csb")

    edges = rising_crossings(sck)
    assert edges == pytest.approx(rising_edges([0xA585], PERIOD, EDGE)[0])

    bits = [round(level_at(sdi, when)) for when in edges]
    assert bits == [1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1]
    assert all(level_at(csb, when) == 0 for when in edges)
    assert level_at(csb, end) == 1
    assert csb[-1][0] == pytest.approx(end)


def test_other_lengths_and_reset():
    sequence = [Reset(), Frame(0x250A, bits=15), Frame(0x1A503, bits=17)]
    lines, end = serial_sources(sequence, PERIOD, EDGE, vdd="vdd")
    edges = rising_crossings(pwl_points(lines, "sck"))
    assert [len(frame) for frame in rising_edges(sequence, PERIOD, EDGE)] == [15, 17]
    assert len(edges) == 32

    rst_n = pwl_points(lines, "rst_n")
    assert rst_n[0] == (0.0, 1.0)
    assert [level for _, level in rst_n] == [1.0, 1.0, 0.0, 0.0, 1.0]
    assert end > edges[-1]


def test_source_impedance():
    lines, _ = serial_sources([0xA585], PERIOD, EDGE, vdd="vdd")
    for name in ("csb", "sck", "sdi", "rst_n"):
        assert f"r{name} {name}_source {name} 50" in lines
        assert re.search(rf"^v{name} {name}_source 0 pwl\($", "\n".join(lines), re.M)
