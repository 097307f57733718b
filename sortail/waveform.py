# ----------------------------------------------------------------------------
# sortail/waveform.py
# Figures from a testbench waveform file
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .patterns import runs

# ---------------------------------------------------------------- bench columns

# Every current is positive in the direction given here. ngspice gives the
# current into a voltage source's positive node, so a deck negates i(vdd).
TIME      = "time"          # s
LASER     = "i_laser"       # A, in the laser's 20 ohm, positive when the driver sinks
TAIL_UNIT = "i_tail_unit"   # A, drain current of one tail unit, positive
TAIL_GATE = "v_tg"          # V, gate of the main tail
GATE_P    = "v_gp"          # V, switch gate on the laser side
GATE_N    = "v_gn"          # V, switch gate on the off side
NODE_A    = "v_a"           # V, common-source node of the switch
SUPPLY    = "i_vdd"         # A, delivered by the core supply
OFF_SIDE  = "i_off"         # A, in the off side's return resistor
SENSE     = "i_sense"       # A, sense branch current

# ---------------------------------------------------------------- definitions

RUN_BITS   = 5              # shortest run whose end counts as settled
SETTLED_UI = 2.0            # settled part of a run, 40% of five bits
EDGE_LOW   = 0.1
EDGE_HIGH  = 0.9
TIME_SLACK = 1e-15          # s, rounding of the written time axis


class WaveformError(ValueError):
    pass


# ---------------------------------------------------------------- reader

class Waveform:
    def __init__(self, names, table, source="waveform"):
        self.names = list(names)
        self.source = str(source)
        self._table = np.asarray(table, dtype=float)
        self._index = {name: column for column, name in enumerate(self.names)}
        self.time = self._table[:, 0]

    def __getitem__(self, name):
        if name not in self._index:
            raise WaveformError(f"{self.source}: no column {name!r} (has {', '.join(self.names)})")
        return self._table[:, self._index[name]]

    def require(self, *names):
        missing = [name for name in names if name not in self._index]
        if missing:
            raise WaveformError(f"{self.source}: missing column(s) {', '.join(missing)}")

    @property
    def end(self):
        return float(self.time[-1])

    def cover(self, start, stop):
        if start < self.time[0] - TIME_SLACK or stop > self.time[-1] + TIME_SLACK:
            raise WaveformError(
                f"{self.source}: needs {start * 1e9:.4f} to {stop * 1e9:.4f} ns, "
                f"has {self.time[0] * 1e9:.4f} to {self.time[-1] * 1e9:.4f} ns")

    def values(self, column):
        return self[column] if isinstance(column, str) else np.asarray(column, dtype=float)

    def at(self, column, times):
        times = np.atleast_1d(np.asarray(times, dtype=float))
        self.cover(float(times.min()), float(times.max()))
        return np.interp(times, self.time, self.values(column))

    def segment(self, column, start, stop):
        """Samples inside [start, stop] with both ends interpolated."""
        if not stop > start:
            raise WaveformError(f"{self.source}: empty window at {start * 1e9:.4f} ns")
        self.cover(start, stop)
        values = self.values(column)
        inside = (self.time > start) & (self.time < stop)
        times = np.concatenate(([start], self.time[inside], [stop]))
        ends = np.interp([start, stop], self.time, values)
        return times, np.concatenate(([ends[0]], values[inside], [ends[1]]))

    def mean(self, column, start, stop):
        times, values = self.segment(column, start, stop)
        return float(np.trapezoid(values, times) / (stop - start))

    def crossings(self, column, level, start, stop, direction=0):
        """Times where the column crosses level, +1 upward, -1 downward, 0 either."""
        times, values = self.segment(column, start, stop)
        offset = values - level
        before, after = offset[:-1], offset[1:]
        upward = (before < 0) & (after >= 0)
        downward = (before > 0) & (after <= 0)
        chosen = upward if direction > 0 else downward if direction < 0 else upward | downward
        index = np.nonzero(chosen)[0]
        share = -before[index] / (after[index] - before[index])
        return times[index] + share * (times[index + 1] - times[index])


def read_waveform(path, required=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: unreadable ({error})") from None

    # ngspice ends every row with a newline, so a file without one was cut short
    if text and not text.endswith("\n"):
        raise WaveformError(f"{path}: last row has no line end, the file is truncated")
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # header
    names = lines[0].split()
    if not names or names[0] != TIME:
        raise WaveformError(f"{path}:1: header must start with {TIME!r}, found {lines[0][:40]!r}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(f"{path}:1: repeated column(s) {', '.join(repeated)}")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: non-finite value in {line.strip()[:60]!r}")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data row(s), at least 2 are needed")

    table = np.array(rows)
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0))
        raise WaveformError(f"{path}:{first + 3}: time does not increase "
                            f"({table[first, 0]!r} then {table[first + 1, 0]!r})")

    wave = Waveform(names, table, source=str(path))
    wave.require(*required)
    return wave


# ---------------------------------------------------------------- levels

@dataclass(frozen=True)
class Levels:
    low:       float
    high:      float
    latency_s: float

    @property
    def step(self):
        return self.high - self.low

    @property
    def middle(self):
        return (self.high + self.low) / 2


def settled_windows(stream, delay=0.0):
    """(start, stop, bit) of the settled part of every long run in the judged bits.

    A window is SETTLED_UI long and ends at the middle of the run's last bit,
    half a UI before the next edge, so that edge's ramp stays out of it.
    """
    first = stream.start(stream.judged_first)
    last = stream.start(stream.judged_first + stream.judged_count)
    windows = []
    for start, length, bit in runs(stream.driven):
        if length < RUN_BITS:
            continue
        stop = stream.start(start + length) - stream.ui_s / 2
        begin = stop - SETTLED_UI * stream.ui_s
        if stream.start(start) >= first and stream.start(start + length) <= last:
            windows.append((begin + delay, stop + delay, bit))
    return windows


def _settled(wave, stream, column, delay):
    windows = settled_windows(stream, delay)
    means = {0: [], 1: []}
    for begin, stop, bit in windows:
        means[bit].append(wave.mean(column, begin, stop))
    for bit in (0, 1):
        if not means[bit]:
            raise WaveformError(f"{stream.name}: no run of {RUN_BITS} {bit}s in the judged bits")
    low, high = float(np.mean(means[0])), float(np.mean(means[1]))
    if not high > low:
        raise WaveformError(f"{wave.source}: {column} settles at {high:.6g} for ones and "
                            f"{low:.6g} for zeros, the step must be positive")
    return low, high


def data_edges(stream, judged=True):
    """Indices of driven bits that differ from the bit before them."""
    bits = stream.driven
    if judged:
        indices = range(max(stream.judged_first, 1), stream.judged_first + stream.judged_count)
    else:
        indices = range(1, len(bits))
    return [index for index in indices if bits[index] != bits[index - 1]]


def measure_levels(wave, stream, column=LASER):
    """Settled levels of the laser current, and its latency behind the data.

    The latency is taken once, from the first data edge to the first crossing
    of a middle level estimated with undelayed windows. The settled levels are
    then taken again with the windows delayed by that latency.
    """
    low, high = _settled(wave, stream, column, 0.0)
    edges = data_edges(stream, judged=False)
    if not edges:
        raise WaveformError(f"{stream.name}: the driven bits have no data edge")
    edge = stream.start(edges[0])
    search = max(edge - stream.edge_s / 2, wave.time[0])
    found = wave.crossings(column, (low + high) / 2, search, wave.end)
    if not found.size:
        raise WaveformError(f"{wave.source}: {column} never crosses its middle level "
                            f"after the first data edge at {edge * 1e9:.4f} ns")
    latency = float(found[0] - edge)

    low, high = _settled(wave, stream, column, latency)
    return Levels(low, high, latency)


def judged_span(stream, levels):
    start = stream.start(stream.judged_first) + levels.latency_s
    return start, start + stream.judged_count * stream.ui_s


# ---------------------------------------------------------------- figures

def bit_errors(wave, stream, levels, column=LASER):
    """Judged bits decided wrongly at mid-UI against the middle level."""
    indices = np.arange(stream.judged_first, stream.judged_first + stream.judged_count)
    times = stream.t0_s + (indices + 0.5) * stream.ui_s + levels.latency_s
    decided = wave.at(column, times) > levels.middle
    expected = np.array(stream.driven)[indices] == 1
    return int(np.count_nonzero(decided != expected))


def imod_ma(levels):
    return levels.step * 1e3


def edge_times_ps(wave, stream, levels, column=LASER):
    """Worst 10-90% rise and fall of the judged edges, in ps."""
    bits = stream.driven
    lower = levels.low + EDGE_LOW * levels.step
    upper = levels.low + EDGE_HIGH * levels.step
    ui = stream.ui_s
    run_stop = {start: start + length for start, length, _ in runs(bits)}
    worst = {1: None, 0: None}
    for index in data_edges(stream):
        bit = bits[index]
        direction = 1 if bit else -1
        nominal = stream.start(index) + levels.latency_s
        run_end = min(stream.start(run_stop[index]) + levels.latency_s, wave.end)

        middle = wave.crossings(column, levels.middle, nominal - ui / 2, nominal + ui / 2,
                                direction)
        if not middle.size:
            raise WaveformError(f"{wave.source}: no {_edge_name(bit)} through the middle "
                                f"level near {nominal * 1e9:.4f} ns")
        middle = float(middle[0])

        # start level is crossed last before the middle, end level first after it
        start_level, end_level = (lower, upper) if bit else (upper, lower)
        search = max(middle - ui, wave.time[0])
        starts = wave.crossings(column, start_level, search, middle, direction)
        ends = wave.crossings(column, end_level, middle, run_end, direction)
        if not starts.size or not ends.size:
            raise WaveformError(f"{wave.source}: {_edge_name(bit)} at {nominal * 1e9:.4f} ns "
                                f"does not span 10 to 90% within its bits")
        duration = float(ends[0] - starts[-1]) * 1e12
        worst[bit] = duration if worst[bit] is None else max(worst[bit], duration)

    for bit in (1, 0):
        if worst[bit] is None:
            raise WaveformError(f"{stream.name}: no judged {_edge_name(bit)}")
    return worst[1], worst[0]


def _edge_name(bit):
    return "rise" if bit else "fall"


def overshoot_pct(wave, stream, levels, column=LASER):
    """Largest excursion above the high level or below the low level, % of step."""
    _, values = wave.segment(column, *judged_span(stream, levels))
    above = float(values.max()) - levels.high
    below = levels.low - float(values.min())
    return 100 * max(above, below) / levels.step


def tail_dip(wave, stream, levels, tail=TAIL_UNIT, gate_p=GATE_P, gate_n=GATE_N, relative=True):
    """Deepest tail dip, and the longest delay to a dip minimum in ps.

    A positive dip is a fall below the settled level of the tail column, in %
    of that level, or with relative=False in the column's own unit. Each data edge is
    paired with the first crossing of the two gate voltages from the start of
    its input ramp to one UI after its boundary. The minimum is sought for one
    UI after the crossing, but only up to halfway to the next edge's crossing.
    A dip starts before its own crossing, so after an isolated bit the next
    edge's dip would otherwise be taken for this one.
    """
    # The tail moves at the gate crossing, ahead of the laser, so its windows
    # are not delayed.
    settled = float(np.mean([wave.mean(tail, begin, stop)
                             for begin, stop, _ in settled_windows(stream)]))
    if not settled > 0:
        raise WaveformError(f"{wave.source}: settled {tail} is {settled:.6g}, it must be positive")
    difference = wave[gate_p] - wave[gate_n]
    ui = stream.ui_s

    def gate_crossing(index):
        boundary = stream.start(index)
        found = wave.crossings(difference, 0.0, boundary - stream.edge_s / 2,
                               min(boundary + ui, wave.end))
        if not found.size:
            raise WaveformError(f"{wave.source}: {gate_p} and {gate_n} do not cross "
                                f"after the data edge at {boundary * 1e9:.4f} ns")
        return float(found[0])

    every = data_edges(stream, judged=False)
    judged = set(data_edges(stream))
    deepest, longest = None, None
    for position, index in enumerate(every):
        if index not in judged:
            continue
        crossing = gate_crossing(index)
        stop = crossing + ui
        if position + 1 < len(every) and stream.start(every[position + 1]) < stop:
            stop = min(stop, (crossing + gate_crossing(every[position + 1])) / 2)

        times, values = wave.segment(tail, crossing, stop)
        lowest = int(np.argmin(values))
        dip = settled - values[lowest]
        if relative:
            dip *= 100 / settled
        delay = (times[lowest] - crossing) * 1e12
        deepest = dip if deepest is None else max(deepest, dip)
        longest = delay if longest is None else max(longest, delay)

    if deepest is None:
        raise WaveformError(f"{stream.name}: no judged data edge")
    return float(deepest), float(longest)


def idd_ma(wave, start, stop, supply=SUPPLY, less=()):
    """Mean supply current less the means of other columns, in mA."""
    delivered = wave.mean(supply, start, stop)
    if not delivered > 0:
        raise WaveformError(f"{wave.source}: mean {supply} is {delivered:.6g} A, "
                            f"it must be positive (delivered by the supply)")
    current = delivered - sum(wave.mean(column, start, stop) for column in less)
    if not current > 0:
        raise WaveformError(f"{wave.source}: {supply} less {', '.join(less)} is {current:.6g} A")
    return current * 1e3
