# ----------------------------------------------------------------------------
# sortail/frames.py
# Serial frames of the test register as PWL sources
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from typing import NamedTuple

# ---------------------------------------------------------------- frame format

KEY         = 0xA5
FRAME_BITS  = 16
TRIM_BITS   = 5
TRIM_RESET  = 18
SOURCE_OHM  = 50
LINES       = ("csb", "sck", "sdi", "rst_n")
IDLE_LEVELS = {"csb": 1, "sck": 0, "sdi": 0, "rst_n": 1}
POINTS_LINE = 4


class FrameError(ValueError):
    pass


class Fields(NamedTuple):
    key: int
    test: int
    reserved: int
    trim: int


@dataclass(frozen=True)
class Frame:
    """A frame of any length, sent MSB first. Plain ints are 16-bit frames."""
    word: int
    bits: int = FRAME_BITS

    def __post_init__(self):
        _check_int("bits", self.bits)
        _check_int("word", self.word)
        if self.bits < 1:
            raise FrameError(f"a frame needs at least one bit, not {self.bits}")
        if not 0 <= self.word < 1 << self.bits:
            raise FrameError(f"word 0x{self.word:X} does not fit in {self.bits} bits")


@dataclass(frozen=True)
class Reset:
    """An RST_N low pulse. The width defaults to two SCK periods."""
    width: float | None = None


def _check_int(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{name} must be an int, not {type(value).__name__}")


# ---------------------------------------------------------------- words

def frame_word(test, trim):
    if not isinstance(test, int) or test not in (0, 1):
        raise FrameError(f"test must be 0 or 1, not {test!r}")
    _check_int("trim", trim)
    if not 0 <= trim < 1 << TRIM_BITS:
        raise FrameError(f"trim must be 0 to 31, not {trim}")
    return (KEY << 8) | (int(test) << 7) | trim


def split_word(word):
    _check_int("word", word)
    if not 0 <= word < 1 << FRAME_BITS:
        raise FrameError(f"word 0x{word:X} is not a 16-bit frame")
    return Fields(key=word >> 8, test=(word >> 7) & 1, reserved=(word >> 5) & 3, trim=word & 0x1F)


def _as_item(item):
    if isinstance(item, (Frame, Reset)):
        return item
    _check_int("frame", item)
    if not 0 <= item < 1 << FRAME_BITS:
        raise FrameError(f"frame 0x{item:X} is not a 16-bit word, use Frame(word, bits) for other lengths")
    return Frame(item)


# ---------------------------------------------------------------- timing

class _Timeline:
    """Levels of the four lines, in SPI mode 0 with SCK idle low.

    A frame opens with CSB falling and bit 15 on SDI. SCK rises half a period
    later, SDI changes on each SCK falling edge, and CSB rises half a period
    after the last falling edge. Every item follows one idle period.

    RST_N is high at time zero, even before a first Reset. The RTL runs in
    Verilator under d_cosim, where every flop starts at zero and a reset flop
    sees only a falling edge, and a level that is already low at time zero
    gives none.
    """

    def __init__(self, period, edge):
        if not period > 0:
            raise FrameError(f"SCK period must be positive, not {period}")
        if not 0 < edge < period / 2:
            raise FrameError(f"edge time must be between 0 and half the SCK period, not {edge}")
        self.period = period
        self.edge = edge
        self.points = {line: [(0.0, IDLE_LEVELS[line])] for line in LINES}
        self.rising = []
        self.now = 0.0

    def level(self, line):
        return self.points[line][-1][1]

    def move(self, line, start, level):
        if level == self.level(line):
            return
        points = self.points[line]
        if start > points[-1][0]:
            points.append((start, points[-1][1]))
        points.append((start + self.edge, level))

    def reset(self, width):
        width = 2 * self.period if width is None else width
        if not width > self.edge:
            raise FrameError(f"reset width must exceed the edge time, not {width}")
        start = self.now + self.period
        self.move("rst_n", start, 0)
        self.move("rst_n", start + width, 1)
        self.now = start + width + self.edge

    def frame(self, frame):
        half = self.period / 2
        start = self.now + self.period
        bits = [(frame.word >> index) & 1 for index in reversed(range(frame.bits))]
        self.move("csb", start, 0)
        self.move("sdi", start, bits[0])
        edges = []
        for index, bit in enumerate(bits):
            rise = start + half + index * self.period
            fall = rise + half
            self.move("sck", rise, 1)
            self.move("sck", fall, 0)
            if index + 1 < len(bits):
                self.move("sdi", fall, bits[index + 1])
            edges.append(rise + self.edge / 2)
        close = start + half + len(bits) * self.period
        self.move("csb", close, 1)
        self.move("sdi", close, 0)
        self.rising.append(edges)
        self.now = close + self.edge


def _lay_out(sequence, period, edge):
    timeline = _Timeline(period, edge)
    for item in map(_as_item, sequence):
        if isinstance(item, Reset):
            timeline.reset(item.width)
        else:
            timeline.frame(item)
    return timeline


def rising_edges(sequence, period, edge):
    """Mid-swing times of the SCK rising edges, one list for each frame."""
    return _lay_out(sequence, period, edge).rising


# ---------------------------------------------------------------- SPICE

def _time(value):
    return f"{value:.12g}"


def serial_sources(sequence, period, edge, vdd="vdd", ground="0"):
    """SPICE lines driving CSB, SCK, SDI and RST_N, and the end time in s.

    sequence holds 16-bit frame words, Frame items for other lengths and
    Reset pulses. vdd is an ngspice expression for the high level.
    """
    timeline = _lay_out(sequence, period, edge)
    high = f"{{{vdd}}}"
    lines = []
    for line in LINES:
        pairs = [f"{_time(when)} {high if level else '0'}" for when, level in timeline.points[line]]
        lines.append(f"v{line} {line}_source {ground} pwl(")
        for first in range(0, len(pairs), POINTS_LINE):
            lines.append("+ " + "  ".join(pairs[first:first + POINTS_LINE]))
        lines.append("+ )")
        lines.append(f"r{line} {line}_source {line} {SOURCE_OHM}")
    return lines, timeline.now
