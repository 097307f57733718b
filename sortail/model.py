# ----------------------------------------------------------------------------
# sortail/model.py
# Behavioural model of the driver: DAC, edges and jitter
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from .patterns import UI_S

STEP_S    = 0.5e-12         # integration step
Q_1E12    = 7.034           # Gaussian tail at a bit error ratio of 1e-12
BISECTION = 60
FAR_V     = 5.0           # reach of the switch tables' top line
TOP_SPAN_V = 2e-3           # gate span of the top line's fit


class ModelError(ValueError):
    pass


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be a positive number, not {value!r}")


def _table(name, abscissa, values, least):
    """Two matching 1-D arrays, finite, on an increasing abscissa."""
    abscissa = np.array(abscissa, dtype=float)
    values = np.array(values, dtype=float)
    if abscissa.ndim != 1 or abscissa.shape != values.shape or abscissa.size < least:
        raise ModelError(f"{name} needs at least {least} matching points")
    if not (np.all(np.isfinite(abscissa)) and np.all(np.isfinite(values))):
        raise ModelError(f"{name} holds a non-finite value")
    if np.any(np.diff(abscissa) <= 0):
        raise ModelError(f"{name} must be given on an increasing axis")
    return abscissa, values


# ---------------------------------------------------------------- parameters

@dataclass(frozen=True)
class Edge:
    """A gate's measured response to one input edge, from 0 to 1.

    time_s counts from the middle of the input ramp. The response is 0
    before the table and 1 after it.
    """
    time_s: np.ndarray
    share:  np.ndarray

    def __post_init__(self):
        time, share = _table("an edge response", self.time_s, self.share, 10)
        object.__setattr__(self, "time_s", time)
        object.__setattr__(self, "share", share)

    def at(self, time):
        return np.interp(time, self.time_s, self.share, left=0.0, right=1.0)

    def crossing(self, level):
        """First time the response reaches level."""
        above = np.nonzero(self.share >= level)[0]
        if not above.size or above[0] == 0:
            raise ModelError(f"the edge response does not rise through {level}")
        index = above[0]
        before, after = self.share[index - 1], self.share[index]
        share = (level - before) / (after - before)
        return float(self.time_s[index - 1] + share * (self.time_s[index] - self.time_s[index - 1]))


@dataclass(frozen=True)
class Gate:
    low_v:  float
    high_v: float
    rise:   Edge
    fall:   Edge


@dataclass(frozen=True)
class Switch:
    """Drain current against gate-source voltage, from a quasi-static sweep."""
    vgs_v:     np.ndarray
    current_a: np.ndarray

    def __post_init__(self):
        vgs, current = _table("a switch table", self.vgs_v, self.current_a, 3)
        if np.any(np.diff(current) < 0):
            raise ModelError("a switch table's currents must not fall as the voltage rises")
        object.__setattr__(self, "vgs_v", vgs)
        object.__setattr__(self, "current_a", current)

        # Above the table the transconductance at its top holds. A far point
        # carries that line, so that one interpolation serves both parts. The
        # gate barely moves at the top, microvolts a point, so the slope is
        # fitted over the top TOP_SPAN_V rather than taken from two points.
        top = max(2, int(np.count_nonzero(vgs >= vgs[-1] - TOP_SPAN_V)))
        slope = max(0.0, float(np.polyfit(vgs[-top:], current[-top:], 1)[0]))
        object.__setattr__(self, "top_slope", slope)
        object.__setattr__(self, "_vgs", np.append(vgs, vgs[-1] + FAR_V))
        object.__setattr__(self, "_current", np.append(current, current[-1] + slope * FAR_V))

    def current(self, vgs):
        return np.interp(vgs, self._vgs, self._current)


@dataclass(frozen=True)
class Drain:
    """The laser-side switch's drain conductance against gate-source voltage.

    The switch table holds each point at its settled cathode, so this term
    carries the current that the switch gains while the cathode lags its
    settled level behind the laser's pole.
    """
    vgs_v:         np.ndarray
    conductance_s: np.ndarray

    def __post_init__(self):
        vgs, conductance = _table("a drain table", self.vgs_v, self.conductance_s, 3)
        if np.any(conductance < 0):
            raise ModelError("a drain table's conductances must not be negative")
        object.__setattr__(self, "vgs_v", vgs)
        object.__setattr__(self, "conductance_s", conductance)

    def at(self, vgs):
        return np.interp(vgs, self.vgs_v, self.conductance_s)


@dataclass(frozen=True)
class Tail:
    """Tail current, linear in the common-source node A through the divider."""
    current_a:     float
    node_v:        float
    conductance_s: float

    def current(self, node):
        return self.current_a + self.conductance_s * (np.asarray(node) - self.node_v)


@dataclass(frozen=True)
class Divider:
    """Share of node A that reaches the tail gate: share_dc at DC, share_ac
    at the crossover, and one pole of tau_s between them. gate_s is the
    tail's transconductance from its gate."""
    share_dc: float
    share_ac: float
    tau_s:    float
    gate_s:   float = 0.0

    def __post_init__(self):
        _positive("divider DC share", self.share_dc)
        _positive("divider share at the crossover", self.share_ac)
        _positive("divider time constant", self.tau_s)
        if not (math.isfinite(self.gate_s) and self.gate_s >= 0):
            raise ModelError(f"tail gate transconductance must be zero or positive, not {self.gate_s!r}")
        if self.share_dc >= 1 or self.share_ac >= 1:
            raise ModelError(f"divider shares {self.share_dc}, {self.share_ac} must lie below 1")

    def share(self, frequency):
        return self.share_ac + (self.share_dc - self.share_ac) / (1 + 2j * math.pi * np.asarray(frequency) * self.tau_s)


@dataclass(frozen=True)
class Parameters:
    gate_p:      Gate       # laser side
    gate_n:      Gate       # off side
    switch_p:    Switch
    switch_n:    Switch
    tail:        Tail
    node_f:      float      # capacitance of node A
    laser_tau_s: float      # laser, pad and drain pole of the cathode
    bias_a:      float      # bench bias sink through the laser
    drain:       Drain | None = None
    laser_ohm:   float = 20.0
    drain_charge_f: float = 0.0     # laser-side drain's share of the gate charge
    divider:     Divider | None = None

    def __post_init__(self):
        _positive("node capacitance", self.node_f)
        if not (isinstance(self.drain_charge_f, (int, float)) and math.isfinite(self.drain_charge_f)
                and self.drain_charge_f >= 0):
            raise ModelError(f"drain charge capacitance must be zero or positive, not {self.drain_charge_f!r}")
        _positive("laser time constant", self.laser_tau_s)
        _positive("laser resistance", self.laser_ohm)
        for gate in (self.gate_p, self.gate_n):
            if not gate.high_v > gate.low_v:
                raise ModelError(f"gate high level {gate.high_v} must lie above its low level {gate.low_v}")


# ---------------------------------------------------------------- gate drive

def gate_waveform(times, first_bit, edges, gate, inverted=False):
    """Gate voltage for data edges given as (centre time, new bit) pairs.

    The laser-side gate rises with the data and the off-side gate (inverted)
    falls with it. Each edge adds its own measured response, rise or fall.
    """
    times = np.asarray(times, dtype=float)
    share = np.full(times.shape, float(first_bit ^ inverted))
    for centre, bit in edges:
        level = bit ^ inverted
        edge = gate.rise if level else gate.fall
        first, last = np.searchsorted(times, [centre + edge.time_s[0], centre + edge.time_s[-1]])
        sign = 1.0 if level else -1.0
        share[first:last] += sign * edge.at(times[first:last] - centre)
        share[last:] += sign
    return gate.low_v + (gate.high_v - gate.low_v) * share


def data_edges(bits, ui_s=UI_S, offsets=None):
    """(centre time, new bit) of every change in bits, each at its bit boundary plus an offset."""
    found = []
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            shift = 0.0 if offsets is None else float(offsets[index])
            found.append((index * ui_s + shift, bits[index]))
    return found


# ---------------------------------------------------------------- switch, tail and laser

def node_balance(params, gate_p, gate_n, node):
    """Current into node A: both switches in, the tail out."""
    return (params.switch_p.current(gate_p - node) + params.switch_n.current(gate_n - node)
            - params.tail.current(node))


def drain_current(params, vgs, last_vgs, laser, step_s):
    """The laser-side switch's channel current, and the current its drain takes from the cathode."""
    channel = params.switch_p.current(vgs)

    # The cathode sits R (channel + bias - laser) above its settled level.
    if params.drain is not None:
        channel = channel + params.drain.at(vgs) * params.laser_ohm * (channel + params.bias_a - laser)

    # The drain gives up its share of the channel's charge as the switch
    # turns on and takes it back as it turns off. The source's share is left
    # out, because node A's own capacitance dwarfs it.
    return channel, channel - params.drain_charge_f * (vgs - last_vgs) / step_s


def settled_node(params, gate_p, gate_n):
    """Node A where the switches carry exactly the tail current, by bisection."""
    low = np.zeros(np.shape(gate_p)) + min(params.switch_p.vgs_v[0], params.switch_n.vgs_v[0]) - 1.0
    high = np.maximum(gate_p, gate_n) + 0.0
    for _ in range(BISECTION):
        middle = (low + high) / 2
        positive = node_balance(params, gate_p, gate_n, middle) > 0
        low = np.where(positive, middle, low)
        high = np.where(positive, high, middle)
    return (low + high) / 2


def simulate(params, records, ui_s=UI_S, step_s=STEP_S, offsets=None):
    """Laser current of each record of bits, all records side by side.

    records is a list of equal-length bit lists. offsets, if given, moves
    each record's edges (same shape as records, in s). Returns the time axis
    and an array of laser current, one column per record.
    """
    records = [list(record) for record in records]
    if not records or len({len(record) for record in records}) != 1 or len(records[0]) < 2:
        raise ModelError("records must be two or more bits long and of equal length")
    for record in records:
        if any(bit not in (0, 1) for bit in record):
            raise ModelError("a record bit is not 0 or 1")
    _positive("UI", ui_s)
    _positive("step", step_s)

    count = len(records[0])
    times = np.arange(0.0, count * ui_s, step_s)
    gate_p = np.empty((times.size, len(records)))
    gate_n = np.empty_like(gate_p)
    for column, record in enumerate(records):
        edges = data_edges(record, ui_s, None if offsets is None else offsets[column])
        gate_p[:, column] = gate_waveform(times, record[0], edges, params.gate_p)
        gate_n[:, column] = gate_waveform(times, record[0], edges, params.gate_n, inverted=True)

    # node A: C dA/dt = I1 + I2 - IT, explicit steps well inside its 10 ps time constant
    node = settled_node(params, gate_p[0], gate_n[0])
    laser = params.switch_p.current(gate_p[0] - node) + params.bias_a
    decay = 1 - math.exp(-step_s / params.laser_tau_s)
    scale = step_s / params.node_f
    switch_n, tail = params.switch_n.current, params.tail
    output = np.empty_like(gate_p)
    last_vgs = gate_p[0] - node

    # The tail follows node A through the divider: share_ac at once, and the
    # rest of the way to share_dc as the divider's capacitor settles.
    divider = params.divider
    slow = node - tail.node_v
    settle = 0.0 if divider is None else 1 - math.exp(-step_s / divider.tau_s)
    for index in range(times.size):
        vgs = gate_p[index] - node
        channel, drain = drain_current(params, vgs, last_vgs, laser, step_s)
        last_vgs = vgs

        # cathode pole: laser capacitance, pad and drain against the 20 ohm
        laser = laser + decay * (drain + params.bias_a - laser)
        output[index] = laser

        shift = node - tail.node_v
        if divider is None or divider.gate_s == 0:
            tail_a = tail.current_a + tail.conductance_s * shift
        else:
            # gate through the divider, and the rest of the DC line on the drain
            slow = slow + settle * (shift - slow)
            gate = divider.share_ac * shift + (divider.share_dc - divider.share_ac) * slow
            tail_a = (tail.current_a + divider.gate_s * gate
                      + (tail.conductance_s - divider.gate_s * divider.share_dc) * shift)
        node = node + scale * (channel + switch_n(gate_n[index] - node) - tail_a)
    return times, output


# ---------------------------------------------------------------- DAC

@dataclass(frozen=True)
class Dac:
    """Modulation current against code: the code-0 current less each set bit's weight."""
    zero_a:    float
    weights_a: tuple        # bit 0 first

    def current(self, code):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 1 << len(self.weights_a):
            raise ModelError(f"code {code!r} is outside 0 to {(1 << len(self.weights_a)) - 1}")
        return self.zero_a - sum(weight for bit, weight in enumerate(self.weights_a) if code >> bit & 1)

    def steps(self):
        """Current lost from each code to the next, as a share of the current at the lower code."""
        codes = range((1 << len(self.weights_a)) - 1)
        return [(self.current(code) - self.current(code + 1)) / self.current(code) for code in codes]


# ---------------------------------------------------------------- fitting

def edge_response(time, value, centre_s, low, high, rising, before_s=100e-12, after_s=2e-9):
    """A gate's response to the input edge centred at centre_s, as a share of its swing.

    The window runs from before_s ahead of the centre to after_s behind it,
    and its last sample counts as settled.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or not np.all(np.isfinite(value)):
        raise ModelError("an edge needs finite samples, one a time point")
    if not high > low:
        raise ModelError(f"high level {high} must lie above low level {low}")
    start, stop = centre_s - before_s, centre_s + after_s
    if time[0] > start or time[-1] < stop:
        raise ModelError("the waveform does not cover the edge's window")
    grid = np.arange(start, stop, 1e-12)
    share = (np.interp(grid, time, value) - low) / (high - low)
    if not rising:
        share = 1 - share
    if abs(share[0]) > 0.05 or abs(share[-1] - 1) > 0.05:
        raise ModelError(f"the edge at {centre_s * 1e9:.3f} ns does not settle: "
                         f"{share[0]:.3f} before, {share[-1]:.3f} after")
    share = (share - share[0]) / (share[-1] - share[0])
    return Edge(grid - centre_s, share)


def fit_pole(frequency, magnitude):
    """Gain and time constant of one real pole fitted to |H| (1/|H|^2 is linear in w^2)."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.shape != magnitude.shape or frequency.size < 3:
        raise ModelError("a pole fit needs at least three points")
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise ModelError("a pole fit needs positive, finite magnitudes")
    omega = 2 * math.pi * frequency
    slope, offset = np.polyfit(omega ** 2, 1 / magnitude ** 2, 1)
    if not (offset > 0 and slope > 0):
        raise ModelError("the response does not fall as one pole")
    gain = 1 / math.sqrt(offset)
    return gain, math.sqrt(slope) * gain


def node_capacitance(frequency, admittance, band):
    """Mean of Im(Y)/w over the band, in F."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise ModelError(f"fewer than two points between {band[0]:.3g} and {band[1]:.3g} Hz")
    value = float(np.mean(admittance[inside].imag / (2 * math.pi * frequency[inside])))
    if not value > 0:
        raise ModelError(f"node capacitance comes out as {value:.3g} F")
    return value


def _in_band(name, frequency, response, band, least):
    """The points of a complex response that lie in the band, at least least of them."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or not np.all(np.isfinite(response)):
        raise ModelError(f"{name} needs finite values, one a frequency")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < least:
        raise ModelError(f"fewer than {least} points between {band[0]:.3g} and {band[1]:.3g} Hz")
    return frequency[inside], response[inside]


def drain_charge(frequency, admittance, band):
    """The drain's share of the gate charge from its transadmittance i_d / v_gs.

    A conducting switch gives gm - jwC: a positive real part, and the
    drain's current lagging the gate by C.
    """
    frequency, admittance = _in_band("a transadmittance", frequency, admittance, band, 2)
    if not np.all(admittance.real > 0):
        raise ModelError("the drain's transconductance is not positive, so the switch does not conduct")
    value = float(np.mean(-admittance.imag / (2 * math.pi * frequency)))
    if not value > 0:
        raise ModelError(f"the drain's charge share comes out as {value:.3g} F")
    return value


def fit_divider(frequency, share, band, taus=np.logspace(-11, -8, 301)):
    """Divider shares and time constant fitted to TG / A over the band.

    For each trial time constant the two shares are a linear least-squares
    fit, and the time constant with the least residual is kept.
    """
    frequency, measured = _in_band("a divider fit", frequency, share, band, 4)
    omega = 2 * math.pi * frequency
    target = np.concatenate([measured.real, measured.imag])
    best = None
    for tau in taus:
        pole = 1 / (1 + 1j * omega * tau)

        # share = share_ac (1 - pole) + share_dc pole
        basis = np.column_stack([np.concatenate([(1 - pole).real, (1 - pole).imag]),
                                 np.concatenate([pole.real, pole.imag])])
        (share_ac, share_dc), *_ = np.linalg.lstsq(basis, target, rcond=None)
        residual = float(np.sum((basis @ [share_ac, share_dc] - target) ** 2))
        if best is None or residual < best[0]:
            best = (residual, share_dc, share_ac, tau)
    _, share_dc, share_ac, tau = best

    # A compensated divider has one share at every frequency, and then any
    # time constant fits.
    if abs(share_ac - share_dc) > 0.01 * abs(share_dc) and tau in (taus[0], taus[-1]):
        raise ModelError(f"the divider's time constant runs to the end of the search, {tau:.3g} s")
    return Divider(float(share_dc), float(share_ac), float(tau))


def tail_gate_gm(gate_step, node_step, tail_step, tail, share_dc):
    """The tail's transconductance from its gate, from a current forced into TG.

    The step moves TG, node A and the tail current together. The DC tail line
    holds the gate's share and the drain's together, g_DC = gm k + g_ds, so
    tail_step = gm gate_step + (g_DC - gm k) node_step gives gm.
    """
    for name, value in (("gate step", gate_step), ("node step", node_step), ("tail step", tail_step)):
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
    moved = gate_step - share_dc * node_step
    if not abs(moved) > 1e-5:
        raise ModelError(f"the forced current moved the tail gate by only {moved:.3g} V against node A")
    gm = (tail_step - tail.conductance_s * node_step) / moved
    if not gm > 0:
        raise ModelError(f"the tail's gate transconductance comes out as {gm:.3g} S")
    if gm * share_dc > 1.05 * tail.conductance_s:
        raise ModelError(f"the tail's gate share {gm * share_dc:.3g} S exceeds its DC line's "
                         f"{tail.conductance_s:.3g} S")
    return float(min(gm, tail.conductance_s / share_dc))


def tail_line(node, tail):
    node = np.asarray(node, dtype=float)
    tail = np.asarray(tail, dtype=float)
    if node.shape != tail.shape or node.size < 3 or np.ptp(node) <= 0:
        raise ModelError("a tail fit needs three or more points at different node voltages")
    slope, offset = np.polyfit(node, tail, 1)
    middle = float(np.mean(node))
    return Tail(float(offset + slope * middle), middle, float(slope))


def drain_table(vgs, current, cathode, vgs_shifted, current_shifted, cathode_shifted):
    """Drain conductance of a switch from two sweeps at different cathode levels.

    Each sweep gives current and cathode voltage against gate-source voltage.
    The conductance is their difference at equal gate-source voltage, over the
    overlap of the two sweeps, and is taken as zero where noise makes it negative.
    """
    first = _sweep(vgs, current, cathode)
    second = _sweep(vgs_shifted, current_shifted, cathode_shifted)
    low, high = max(first[0][0], second[0][0]), min(first[0][-1], second[0][-1])
    grid = first[0][(first[0] >= low) & (first[0] <= high)]
    if grid.size < 3:
        raise ModelError("the two drain sweeps overlap in fewer than three points")
    rise = np.interp(grid, second[0], second[2]) - np.interp(grid, first[0], first[2])
    if np.any(np.abs(rise) < 1e-3):
        raise ModelError("the two drain sweeps hold the cathode within 1 mV of each other")
    gain = np.interp(grid, second[0], second[1]) - np.interp(grid, first[0], first[1])
    return Drain(grid, np.maximum(gain / rise, 0.0))


def _sweep(vgs, current, cathode):
    vgs, current, cathode = (np.asarray(values, dtype=float) for values in (vgs, current, cathode))
    if not (vgs.shape == current.shape == cathode.shape) or vgs.size < 3:
        raise ModelError("a drain sweep needs three or more matching points")
    if not all(np.all(np.isfinite(values)) for values in (vgs, current, cathode)):
        raise ModelError("a drain sweep holds a non-finite value")
    order = np.argsort(vgs, kind="stable")
    vgs, current, cathode = vgs[order], current[order], cathode[order]
    keep = np.concatenate(([True], np.diff(vgs) > 1e-6))
    return vgs[keep], current[keep], cathode[keep]


def switch_table(vgs, current):
    """A monotonic table from swept points: sorted, equal voltages merged."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.shape != current.shape or vgs.size < 3:
        raise ModelError("a switch sweep needs three or more matching points")
    order = np.argsort(vgs, kind="stable")
    vgs, current = vgs[order], current[order]
    keep = np.concatenate(([True], np.diff(vgs) > 1e-6))
    return Switch(vgs[keep], np.maximum.accumulate(current[keep]))


# ---------------------------------------------------------------- noise and jitter

def noise_rms(frequency, density, band):
    """rms of a noise density (unit/sqrt(Hz)) over the band, integrated on a log axis."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("noise density must be finite and non-negative, one value a frequency")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise ModelError(f"fewer than two noise points between {band[0]:.3g} and {band[1]:.3g} Hz")
    f = frequency[inside]
    power = density[inside] ** 2 * f
    return math.sqrt(float(np.trapezoid(power, np.log(f))))


def random_jitter(noise_a, slope_a_per_s):
    """rms time error from current noise at the crossing: noise over the edge slope."""
    _positive("edge slope", slope_a_per_s)
    if not (math.isfinite(noise_a) and noise_a >= 0):
        raise ModelError(f"noise must be finite and non-negative, not {noise_a!r}")
    return noise_a / slope_a_per_s


def total_jitter(deterministic_s, random_s, q=Q_1E12):
    return deterministic_s + 2 * q * random_s


def crossing_offsets(times, current, level, boundaries, ui_s=UI_S):
    """Each crossing of level, as its time less the nearest boundary, and its slope."""
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    offset = current - level

    # A sample exactly on the level counts once, as the end of the edge into it.
    above = offset >= 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    share = offset[index] / (offset[index] - offset[index + 1])
    crossing = times[index] + share * (times[index + 1] - times[index])
    slope = (current[index + 1] - current[index]) / (times[index + 1] - times[index])
    boundaries = np.asarray(boundaries, dtype=float)
    nearest = boundaries[np.abs(crossing[:, None] - boundaries[None, :]).argmin(axis=1)]
    return crossing - nearest, slope


def deterministic_jitter(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2:
        raise ModelError("deterministic jitter needs two or more crossings")
    return float(offsets.max() - offsets.min())


def eye_height(samples, bits):
    """Lowest one less highest zero, over every record, at one phase."""
    samples = np.asarray(samples, dtype=float)
    bits = np.asarray(bits, dtype=bool)
    if samples.shape != bits.shape or bits.all() or not bits.any():
        raise ModelError("an eye needs both ones and zeros, one sample a bit")
    return float(samples[bits].min() - samples[~bits].max())
