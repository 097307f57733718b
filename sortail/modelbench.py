# ----------------------------------------------------------------------------
# sortail/modelbench.py
# Model parameters from block runs, model against transistors
# ----------------------------------------------------------------------------

import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model
from .bench import MARK, BenchError, command_main, parse_marked, run_ngspice
from .constant import spice_number
from .kit import KitError
from .patterns import (PATTERN_DIR, PatternError, make_stream, prbs7, read_stream,
                       stream_source)
from .waveform import (LASER, Waveform, WaveformError, edge_times_ps, measure_levels,
                       overshoot_pct, read_waveform)

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- conditions

CODE        = 18            # reset code
SWEEP_V     = 0.4           # differential input, each way
SWEEP_STEP  = 0.005
SWEEP_OVER  = 0.05          # ramp reach beyond the table, for the lag to fade at the ends;
                            # DINP then peaks 25 mV above VDD, on the input pair's gates only
RAMP_S      = 300e-9        # each way, slow against the gates' and node A's settling
RAMP_STEP_S = 0.5e-9
STEP_BITS   = [0] * 5 + [1] * 8 + [0] * 8
RISE_BIT    = 5
FALL_BIT    = 13
TRAN_STEP_S = 4e-12         # largest step of the transient runs, as in the corner bench
AC_BAND     = (1e7, 1e11)
LASER_FIT   = (1e8, 3e10)   # one-pole fit of the cathode
NODE_BAND   = (5e9, 2e10)   # node A capacitance, around the edges' own frequencies
CHARGE_BAND = (1e9, 5e9)    # drain charge, below the held nodes' own poles
DIVIDER_BAND = (3e7, 1e10)  # tail gate against node A, above the mirror loop
GATE_PUSH_A = 10e-6         # forced into TG for the tail's gate transconductance
NOISE_BAND  = (1.5e6, 1e10) # bit rate / 1667 up to 4 bit rates
ANODE_SHIFT = 0.1           # second switch sweep, for the drain conductance
DAC_BITS    = 5
CHECKED_RESISTORS = ("r.xdut.xroff.rsky130_fd_pr__res_generic_po",
                     "r.xdut.xpre.xrlp.rsky130_fd_pr__res_generic_po")

# long PRBS7 record
EYE_REPEATS = 100
EYE_LEAD    = 8
EYE_SEED    = 7
EYE_PHASES  = 40
EYE_TRACES  = 200


# ---------------------------------------------------------------- decks

def circuit(header, netlist, code=CODE, anode_shift=0.0):
    """Driver, laser and supplies with TRIM and TEST held by sources."""
    anode = "{vlaser}" if anode_shift == 0 else f"{{vlaser+{anode_shift:g}}}"
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'sortail.spice'}",
        f".include {ROOT / 'benches' / 'laser.spice'}",
        "VDD    vdd   0  {vdd}",
        f"VLAS   anode 0  {anode}",
        "IREF   vdd   iref  500u",
        "IBIAS  vdd   ibias 100u",
        "VTEST  test  0  0",
    ]
    for bit in range(DAC_BITS):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"VTRIM{bit} trim{bit} 0  {level}")
    lines += [
        "XDUT   vdd 0 dinp dinn iref ibias out atest trim0 trim1 trim2 trim3 trim4 test sortail",
        "XLAS   out anode 0 laser_load",
    ]
    return lines


def held_data():
    """Data held by a swept source, x = DINP - DINN before the 50 ohm."""
    return [
        "VX     x 0  0",
        f"BDP    vdd data_p  v = {SWEEP_V / 2} - v(x)/2",
        f"BDN    vdd data_n  v = {SWEEP_V / 2} + v(x)/2",
        "RDP    data_p dinp 50",
        "RDN    data_n dinn 50",
    ]


def deck(title, lines, control):
    return "\n".join([f"* {title}"] + lines + [".control", "set wr_singlescale", "set wr_vecnames",
                                               "set numdgt=12"] + control + [".endc", ".end"]) + "\n"


def transient_deck(header, netlist, stream, title):
    data, _ = stream_source(stream)
    return deck(title, circuit(header, netlist) + data, [
        "save i(v.xlas.vlsense) v(xdut.gp) v(xdut.gn) v(xdut.xcore.a)",
        f"tran 2p {stream.stop_s:.6g} 0 {TRAN_STEP_S:.6g}",
        "let i_laser = i(v.xlas.vlsense)",
        "let v_gp = v(xdut.gp)",
        "let v_gn = v(xdut.gn)",
        "let v_a = v(xdut.xcore.a)",
        "wrdata wave.txt i_laser v_gp v_gn v_a",
    ])


def sweep_deck(header, netlist, anode_shift=0.0):
    """The input ramped up and back down, a quasi-static sweep.

    A DC sweep falls back to gmin stepping at every point on this circuit
    and took 7 to 14 minutes a run, so the input is ramped slowly instead
    and the two directions are averaged (ramp_table), which cancels their lag.
    """
    reach = SWEEP_V + SWEEP_OVER
    ramp = f"pwl(0 {-reach:g} {RAMP_S:.6g} {reach:g} {2 * RAMP_S:.6g} {-reach:g})"
    lines = circuit(header, netlist, anode_shift=anode_shift) + held_data()
    lines[lines.index("VX     x 0  0")] = f"VX     x 0  {ramp}"
    return deck("sortail model: switch and tail against the input", lines, [
        "save v(x) i(v.xlas.vlsense) v(xdut.gp) v(xdut.gn) v(xdut.xcore.a) v(out) "
        "@r.xdut.xroff.rsky130_fd_pr__res_generic_po[i]",
        f"tran 0.1n {2 * RAMP_S:.6g} 0 {RAMP_STEP_S:.6g}",
        "let v_x = v(x)",
        "let i_laser = i(v.xlas.vlsense)",
        "let i_off = @r.xdut.xroff.rsky130_fd_pr__res_generic_po[i]",
        "let v_gp = v(xdut.gp)",
        "let v_gn = v(xdut.gn)",
        "let v_a = v(xdut.xcore.a)",
        "let v_out = v(out)",
        "wrdata sweep.txt v_x v_gp v_gn v_a v_out i_laser i_off",
    ])


def ramp_table(table, columns):
    """Each column on the sweep's grid, the mean of the rising and falling ramps."""
    x = table["v_x"]
    turn = int(np.argmax(x))
    if not (x[0] <= -SWEEP_V and x[turn] >= SWEEP_V and x[-1] <= -SWEEP_V):
        raise BenchError("the input ramp does not span the sweep both ways")
    rising, falling = slice(0, turn + 1), slice(turn, None)
    if np.any(np.diff(x[rising]) < 0) or np.any(np.diff(x[falling]) > 0):
        raise BenchError("the input ramp is not monotonic each way")
    grid = np.linspace(-SWEEP_V, SWEEP_V, int(round(2 * SWEEP_V / SWEEP_STEP)) + 1)
    result = {"v_x": grid}
    for name in columns:
        up = np.interp(grid, x[rising], table[name][rising])
        down = np.interp(grid, x[falling][::-1], table[name][falling][::-1])
        result[name] = (up + down) / 2
    return result


def small_signal_deck(header, netlist):
    """Cathode and node A admittances and output noise, at the balanced input."""
    lines = circuit(header, netlist) + held_data() + [
        # KLU gives wrong .noise results, so the sparse solver is chosen
        ".options sparse",
        "IOUT   out 0  dc 0 ac 0",
        "INODE  0 xdut.xcore.a  dc 0 ac 0",
        "VNOISE noise_in 0  dc 0 ac 1",
    ]
    checks = [f"let resistor{index} = onoise_total_{name}_thermal"
              for index, name in enumerate(CHECKED_RESISTORS)]
    checks += [f"echo \"{MARK} resistor{index}_v = $&resistor{index}\""
               for index in range(len(CHECKED_RESISTORS))]
    return deck("sortail model: small signal at the crossing", lines, [
        # noise first, so that its plots keep the names noise1 and noise2
        f"noise v(xlas.jr) VNOISE dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1",
        "setplot noise2",
        *checks,
        "setplot noise1",
        "let density = onoise_spectrum",
        "wrdata noise.txt density",
        "alter IOUT acmag=1",
        f"ac dec 20 {AC_BAND[0]:g} {AC_BAND[1]:g}",
        "let h = i(v.xlas.vlsense)",
        "wrdata cathode.txt real(h) imag(h)",
        "alter IOUT acmag=0",
        "alter INODE acmag=1",
        f"ac dec 20 {AC_BAND[0]:g} {AC_BAND[1]:g}",
        "let z = v(xdut.xcore.a)",
        "wrdata node.txt real(z) imag(z)",
        "let share = v(xdut.xcore.tg) / v(xdut.xcore.a)",
        "wrdata share.txt real(share) imag(share)",
    ])


def charge_deck(header, netlist):
    """The laser-side drain's current for a gate moved against a held node A and cathode.

    One farad holds each node at AC and leaves its operating point alone. The
    drain takes its current through VHOLD, so i(VHOLD) is its negative.
    """
    lines = circuit(header, netlist) + held_data() + [
        "CHOLDA xdut.xcore.a 0  1",
        "CHOLDO out hold  1",
        "VHOLD  hold 0  0",
        "IGATE  0 xdut.gp  dc 0 ac 1",
    ]
    return deck("sortail model: drain charge at the crossing", lines, [
        f"ac dec 10 {CHARGE_BAND[0]:g} {CHARGE_BAND[1]:g}",
        "let y = -i(vhold) / v(xdut.gp)",
        "wrdata charge.txt real(y) imag(y)",
    ])


def tail_gate_deck(header, netlist):
    """Tail gate, node A and both switch currents at the crossing, then with a current forced into TG."""
    names = ("tg", "a", "laser", "off")
    probes = ("v(xdut.xcore.tg)", "v(xdut.xcore.a)", "i(v.xlas.vlsense)",
              "@r.xdut.xroff.rsky130_fd_pr__res_generic_po[i]")
    control = ["save " + " ".join(probes)]
    for step, current in (("before", 0.0), ("after", GATE_PUSH_A)):
        control += [f"alter ITG dc = {current:g}", "op"]
        for name, probe in zip(names, probes):
            control += [f"let {name}_{step} = {probe}", f"echo \"{MARK} {name}_{step} = $&{name}_{step}\""]
    lines = circuit(header, netlist) + held_data() + ["ITG    0 xdut.xcore.tg  dc 0"]
    return deck("sortail model: tail gate pushed at the crossing", lines, control)


def dac_deck(header, netlist, vdd):
    """Laser current with the data held high and low, at code 0 and each bit alone."""
    control = ["save i(v.xlas.vlsense)"]
    codes = [0] + [1 << bit for bit in range(DAC_BITS)]
    for code in codes:
        for bit in range(DAC_BITS):
            control.append(f"alter VTRIM{bit} dc = {vdd if code >> bit & 1 else 0}")
        for level, value in (("high", SWEEP_V), ("low", -SWEEP_V)):
            control += [f"alter VX dc = {value}", "op",
                        f"let i_{level}_{code} = i(v.xlas.vlsense)",
                        f"echo \"{MARK} i_{level}_{code} = $&i_{level}_{code}\""]
    return deck("sortail model: DAC bits", circuit(header, netlist, code=0) + held_data(), control), codes


# ---------------------------------------------------------------- readers

def read_table(path, names):
    """An ngspice wrdata table with a header row, checked for its columns."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file") from None
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two rows")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path}: missing column(s) {', '.join(missing)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path}: a row is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: rows do not match the header, or hold a non-finite value")
    return {name: table[:, header.index(name)] for name in header}


def complex_column(table, prefix):
    """real(x) and imag(x) columns, written by wrdata under the name of x."""
    real = [name for name in table if name.startswith("real")]
    imag = [name for name in table if name.startswith("imag")]
    if len(real) != 1 or len(imag) != 1:
        raise BenchError(f"{prefix}: expected one real and one imaginary column")
    return table[real[0]] + 1j * table[imag[0]]


def laser_value(name, path=ROOT / "benches" / "laser.spice"):
    """The value of one two-terminal element of the bench's laser model."""
    found = re.findall(rf"^{name}\s+\S+\s+\S+\s+(\S+)\s*$", Path(path).read_text(), re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"{path}: expected one {name} line, found {len(found)}")
    return spice_number(found[0])


def laser_bias(path=ROOT / "benches" / "laser.spice"):
    """The bench's bias sink through the laser."""
    return laser_value("IBSINK", path)


def laser_ohm(path=ROOT / "benches" / "laser.spice"):
    """The laser's series resistance, in which the laser current is read."""
    return laser_value("RLAS", path)


# ---------------------------------------------------------------- parameters

def gate_parameters(wave, stream):
    """Each gate's levels and its measured rise and fall, from the step run."""
    rise_at = stream.start(RISE_BIT)
    fall_at = stream.start(FALL_BIT)
    gates = {}
    for column, inverted in (("v_gp", False), ("v_gn", True)):
        values = wave[column]
        before = wave.mean(column, rise_at - 0.6e-9, rise_at - 0.2e-9)
        between = wave.mean(column, fall_at - 0.6e-9, fall_at - 0.2e-9)
        low, high = min(before, between), max(before, between)
        first = model.edge_response(wave.time, values, rise_at, low, high, rising=not inverted)
        second = model.edge_response(wave.time, values, fall_at, low, high, rising=inverted)
        rise, fall = (second, first) if inverted else (first, second)
        gates[column] = model.Gate(low, high, rise, fall)
    return gates["v_gp"], gates["v_gn"]


def fit(folder, header, netlist):
    """Run the block simulations and return the model's parameters and a record of them."""
    step_stream = make_stream(STEP_BITS, repeats=1, lead=0, trail=0, name="step")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise BenchError("SIGNOFF_VDD is not a positive number")
    dac_text, codes = dac_deck(header, netlist, vdd)
    runs = {
        "step":  transient_deck(header, netlist, step_stream, "sortail model: one rise and one fall"),
        "sweep": sweep_deck(header, netlist),
        "drain": sweep_deck(header, netlist, ANODE_SHIFT),
        "charge": charge_deck(header, netlist),
        "gate":  tail_gate_deck(header, netlist),
        "small": small_signal_deck(header, netlist),
        "dac":   dac_text,
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_ngspice, folder / name, "run", text) for name, text in runs.items()}
        logs = {name: future.result() for name, future in futures.items()}

    # gates
    step = read_waveform(folder / "step" / "wave.txt", required=(LASER, "v_gp", "v_gn"))
    gate_p, gate_n = gate_parameters(step, step_stream)

    # switches and tail
    columns = ("v_gp", "v_gn", "v_a", "v_out", "i_laser", "i_off")
    sweep = ramp_table(read_table(folder / "sweep" / "sweep.txt", ("v_x",) + columns), columns)
    shifted = ramp_table(read_table(folder / "drain" / "sweep.txt", ("v_x",) + columns), columns)
    bias = laser_bias()
    laser_side = sweep["i_laser"] - bias
    switch_p = model.switch_table(sweep["v_gp"] - sweep["v_a"], laser_side)
    drain = model.drain_table(sweep["v_gp"] - sweep["v_a"], laser_side, sweep["v_out"],
                              shifted["v_gp"] - shifted["v_a"], shifted["i_laser"] - bias, shifted["v_out"])
    switch_n = model.switch_table(sweep["v_gn"] - sweep["v_a"], sweep["i_off"])
    tail = model.tail_line(sweep["v_a"], laser_side + sweep["i_off"])

    # cathode pole and node A
    cathode = read_table(folder / "small" / "cathode.txt", ("frequency",))
    response = complex_column(cathode, "cathode")
    inside = (cathode["frequency"] >= LASER_FIT[0]) & (cathode["frequency"] <= LASER_FIT[1])
    laser_gain, laser_tau = model.fit_pole(cathode["frequency"][inside], np.abs(response[inside]))
    node = read_table(folder / "small" / "node.txt", ("frequency",))

    # the tail gate's share of node A, at DC and at the crossover
    divider_table = read_table(folder / "small" / "share.txt", ("frequency",))
    shares = model.fit_divider(divider_table["frequency"], complex_column(divider_table, "share"),
                               DIVIDER_BAND)
    pushed = parse_marked(logs["gate"], [f"{name}_{step}" for name in ("tg", "a", "laser", "off")
                                         for step in ("before", "after")])
    step_of = {name: pushed[f"{name}_after"] - pushed[f"{name}_before"] for name in ("tg", "a", "laser", "off")}
    gate_gm = model.tail_gate_gm(step_of["tg"], step_of["a"], step_of["laser"] + step_of["off"], tail,
                                 shares.share_dc)
    divider = model.Divider(shares.share_dc, shares.share_ac, shares.tau_s, gate_gm)

    # the drain's current leads the gate by its share of the charge
    charge = read_table(folder / "charge" / "charge.txt", ("frequency",))
    drain_charge = model.drain_charge(charge["frequency"], complex_column(charge, "charge"), CHARGE_BAND)

    # INODE drives 1 A into node A, so the admittance is the inverse of its voltage
    admittance = 1 / complex_column(node, "node")
    node_f = model.node_capacitance(node["frequency"], admittance, NODE_BAND)

    # output noise, on the sparse solver, and the poly resistors' own share of it
    if "Using SPARSE" not in logs["small"]:
        raise BenchError("the small-signal run does not report the sparse solver, and KLU gives wrong .noise results")
    checks = parse_marked(logs["small"], [f"resistor{index}_v" for index in range(len(CHECKED_RESISTORS))])
    for index, name in enumerate(CHECKED_RESISTORS):
        if not checks[f"resistor{index}_v"] > 0:
            raise BenchError(f".noise gives no thermal noise for {name}, so the noise figures are void")
    noise = read_table(folder / "small" / "noise.txt", ("frequency", "density"))
    resistance = laser_ohm()
    noise_a = model.noise_rms(noise["frequency"], noise["density"], NOISE_BAND) / resistance

    # DAC
    names = [f"i_{level}_{code}" for code in codes for level in ("high", "low")]
    currents = parse_marked(logs["dac"], names)
    step_of = {code: currents[f"i_high_{code}"] - currents[f"i_low_{code}"] for code in codes}
    dac = model.Dac(step_of[0], tuple(step_of[0] - step_of[1 << bit] for bit in range(DAC_BITS)))

    params = model.Parameters(gate_p, gate_n, switch_p, switch_n, tail, node_f, laser_tau, bias,
                              drain, resistance, drain_charge, divider)
    record = {
        "gate_rise_ps":   1e12 * (gate_p.rise.crossing(0.9) - gate_p.rise.crossing(0.1)),
        "gate_fall_ps":   1e12 * (gate_p.fall.crossing(0.9) - gate_p.fall.crossing(0.1)),
        "gate_swing_mv":  1e3 * (gate_p.high_v - gate_p.low_v),
        "switch_gm_ms":   1e3 * switch_p.top_slope,
        "switch_gds_ms":  1e3 * float(drain.at(switch_p.vgs_v[-1])),
        "tail_ma":        1e3 * tail.current_a,
        "tail_gm_ms":     1e3 * tail.conductance_s,
        "node_pf":        1e12 * node_f,
        "drain_charge_pf": 1e12 * drain_charge,
        "divider_share_dc": divider.share_dc,
        "divider_share_ac": divider.share_ac,
        "divider_tau_ps": 1e12 * divider.tau_s,
        "tail_gate_gm_ms": 1e3 * divider.gate_s,
        "laser_tau_ps":   1e12 * laser_tau,
        "laser_gain":     laser_gain,
        "noise_ua":       1e6 * noise_a,
        "dac_zero_ma":    1e3 * dac.zero_a,
        "dac_imod_ma":    1e3 * dac.current(CODE),
        "dac_step_max_pct": 100 * max(dac.steps()),
        "dac_step_min_pct": 100 * min(dac.steps()),
    }
    return params, noise_a, dac, record


# ---------------------------------------------------------------- comparison and eye

def model_wave(params, stream, offsets=None):
    times, current = model.simulate(params, [stream.driven], stream.ui_s, offsets=offsets)
    return Waveform(["time", LASER], np.column_stack([times + stream.t0_s, current[:, 0]]), "model")


def edges(wave, stream):
    levels = measure_levels(wave, stream)
    rise, fall = edge_times_ps(wave, stream, levels)
    return levels, rise, fall, overshoot_pct(wave, stream, levels)


def eye(params, rj, folder):
    """PRBS7 records side by side: the first without jitter gives DJ, the rest carry RJ."""
    stream = make_stream(prbs7(), repeats=1, lead=EYE_LEAD, name="prbs7")
    bits = stream.driven
    random = np.random.default_rng(EYE_SEED)

    # Record 0 has no jitter and gives the levels, the latency and DJ. The
    # others carry random edge offsets of the RJ estimate.
    shifts = np.zeros((EYE_REPEATS + 1, len(bits)))
    shifts[1:] = random.normal(0.0, rj, size=(EYE_REPEATS, len(bits)))
    times, current = model.simulate(params, [bits] * (EYE_REPEATS + 1), stream.ui_s, offsets=shifts)
    clean = Waveform(["time", LASER], np.column_stack([times, current[:, 0]]), "model")
    levels = measure_levels(clean, stream)
    boundaries = [stream.start(index) + levels.latency_s
                  for index in range(stream.judged_first, stream.judged_first + stream.judged_count + 1)]
    start, stop = boundaries[0] - stream.ui_s / 2, boundaries[-1] - stream.ui_s / 2
    inside = (times >= start) & (times <= stop)
    offsets, _ = model.crossing_offsets(times[inside], current[inside, 0], levels.middle,
                                        boundaries, stream.ui_s)
    dj = model.deterministic_jitter(offsets)
    current = current[:, 1:]

    judged = np.arange(stream.judged_first, stream.judged_first + stream.judged_count)
    ones = np.array(bits)[judged] == 1
    best = None
    for phase in np.arange(EYE_PHASES) / EYE_PHASES:
        when = stream.start(judged) + levels.latency_s + phase * stream.ui_s
        samples = np.array([np.interp(when, times, current[:, column]) for column in range(EYE_REPEATS)])
        height = model.eye_height(samples, np.tile(ones, (EYE_REPEATS, 1)))
        if best is None or height > best[0]:
            best = (height, phase)

    spread = []
    for column in range(EYE_REPEATS):
        found, _ = model.crossing_offsets(times[inside], current[inside, column], levels.middle,
                                          boundaries, stream.ui_s)
        spread.append(found)
    spread = np.concatenate(spread)
    tj = model.total_jitter(dj, rj)

    # a few traces for the eye plot, two UI each
    first = stream.start(stream.judged_first) + levels.latency_s - stream.ui_s / 2
    step = times[1] - times[0]
    width = int(round(2 * stream.ui_s / step))
    traces = []
    for column in range(min(EYE_TRACES // stream.judged_count + 1, EYE_REPEATS)):
        for index in range(stream.judged_count - 1):
            begin = int(round((first + index * stream.ui_s) / step))
            traces.append(current[begin:begin + width, column])
    np.savez_compressed(folder / "eye.npz", time=np.arange(width) * step, traces=np.array(traces[:EYE_TRACES * 5]),
                        low=levels.low, high=levels.high, ui=stream.ui_s)

    return {
        "dj_ps":           1e12 * dj,
        "rj_ps":           1e12 * rj,
        "tj_ps":           1e12 * tj,
        "eye_height_ma":   1e3 * best[0],
        "eye_height_pct":  100 * best[0] / levels.step,
        "eye_width_ps":    1e12 * (stream.ui_s - (spread.max() - spread.min())),
        "eye_width_tj_ps": 1e12 * (stream.ui_s - tj),
        "eye_phase_ui":    best[1],
    }


# ---------------------------------------------------------------- bench

def procedure(header, netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    pattern = read_stream(PATTERN_DIR / "corner32.json")
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistors = pool.submit(run_ngspice, folder / "pattern", "run",
                                  transient_deck(header, netlist, pattern, "sortail model: transistors, 32-bit pattern"))
        params, noise_a, dac, record = fit(folder, header, netlist)
        transistors.result()

    wave = read_waveform(folder / "pattern" / "wave.txt", required=(LASER,))
    _, rise_tr, fall_tr, over_tr = edges(wave, pattern)
    modelled = model_wave(params, pattern)
    levels, rise, fall, over = edges(modelled, pattern)

    # RJ: output noise at the crossing over the slower edge's slope there
    span = (pattern.start(pattern.judged_first), pattern.start(pattern.judged_first + pattern.judged_count))
    inside = (modelled.time >= span[0]) & (modelled.time <= span[1])
    _, slopes = model.crossing_offsets(modelled.time[inside], modelled[LASER][inside], levels.middle,
                                       [span[0]], pattern.ui_s)
    rj = model.random_jitter(noise_a, float(np.min(np.abs(slopes))))

    # the model's pattern and DAC, for the datasheet's plots
    np.savetxt(folder / "model_wave.txt", np.column_stack([modelled.time, modelled[LASER]]),
               header="time i_laser", comments="")
    (folder / "dac.json").write_text(json.dumps(
        {"code": list(range(32)), "imod_a": [dac.current(code) for code in range(32)]}) + "\n")

    found = {
        "rise_err_pct":             100 * abs(rise / rise_tr - 1),
        "rise_ps":                  rise,
        "fall_ps":                  fall,
        "overshoot_pct":            over,
        "imod_ma":                  1e3 * levels.step,
        "rise_transistors_ps":      rise_tr,
        "fall_transistors_ps":      fall_tr,
        "overshoot_transistors_pct": over_tr,
    }
    found.update(eye(params, rj, folder))
    found.update(record)
    return found


def main():
    return command_main("sortail.modelbench", procedure, (BenchError, KitError, model.ModelError, PatternError, WaveformError), needs_rtl=False)


if __name__ == "__main__":
    sys.exit(main())
