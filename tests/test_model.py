# ----------------------------------------------------------------------------
# tests/test_model.py
# Behavioural model and its fitting functions
# ----------------------------------------------------------------------------

import math
from dataclasses import replace
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sortail import model                                              # noqa: E402
from sortail.bench import BenchError                                   # noqa: E402
from sortail.modelbench import edges, laser_bias, laser_ohm, model_wave, read_table   # noqa: E402
from sortail.patterns import CORNER32, UI_S, make_stream               # noqa: E402

CASES  = ROOT / "tests" / "cases"
BIAS_A = 2e-3


# ---------------------------------------------------------------- a model with a known answer

def sharp_parameters(laser_tau_s=20e-12, tail_a=8e-3):
    """Gates that step in 1 ps and a switch that is off below 0.4 V and carries the tail above 0.5 V.

    Node A then follows the higher gate, the laser-side drain current steps,
    and the laser current is one pole: 10 to 90% in tau ln 9.
    """
    edge = model.Edge(np.linspace(-1e-12, 1e-12, 21), np.linspace(0.0, 1.0, 21))
    gate = model.Gate(0.5, 1.5, edge, edge)
    switch = model.Switch([0.0, 0.4, 0.5, 0.6], [0.0, 0.0, tail_a, tail_a])
    tail = model.Tail(tail_a, 0.5, 1e-9)
    return model.Parameters(gate, gate, switch, switch, tail, node_f=0.05e-12, laser_tau_s=laser_tau_s,
                            bias_a=BIAS_A)


def rise_of(params):
    stream = make_stream(CORNER32, repeats=2, lead=4, name="corner32")
    _, rise, fall, overshoot = edges(model_wave(params, stream), stream)
    return rise, fall, overshoot


def test_single_pole_edge_known_answer():
    rise, fall, overshoot = rise_of(sharp_parameters(20e-12))
    expected = 20 * math.log(9)
    assert rise == pytest.approx(expected, rel=0.03)
    assert fall == pytest.approx(expected, rel=0.03)
    assert overshoot < 0.5


def test_single_pole_edge_catches_a_factor_of_two():
    short, _, _ = rise_of(sharp_parameters(20e-12))
    long, _, _ = rise_of(sharp_parameters(40e-12))
    assert long / short == pytest.approx(2.0, rel=0.05)


def test_step_is_the_tail_current():
    stream = make_stream(CORNER32, repeats=2, lead=4, name="corner32")
    wave = model_wave(sharp_parameters(tail_a=8e-3), stream)
    levels = edges(wave, stream)[0]
    assert levels.step == pytest.approx(8e-3, rel=1e-3)
    assert levels.low == pytest.approx(BIAS_A, rel=1e-3)


# ---------------------------------------------------------------- DAC

def test_linear_dac_known_answer():
    dac = model.Dac(10e-3, tuple(0.2e-3 * 2 ** bit for bit in range(5)))
    assert dac.current(0) == pytest.approx(10e-3)
    assert dac.current(18) == pytest.approx(10e-3 - 18 * 0.2e-3)
    assert dac.current(31) == pytest.approx(10e-3 - 31 * 0.2e-3)
    steps = dac.steps()
    assert len(steps) == 31
    assert steps[0] == pytest.approx(0.2e-3 / 10e-3)
    assert steps[-1] == pytest.approx(0.2e-3 / (10e-3 - 30 * 0.2e-3))


def test_dac_catches_a_doubled_bit():
    good = model.Dac(10e-3, tuple(0.2e-3 * 2 ** bit for bit in range(5)))
    doubled = model.Dac(10e-3, (0.2e-3, 0.8e-3, 0.8e-3, 1.6e-3, 3.2e-3))
    assert doubled.current(2) - good.current(2) == pytest.approx(-0.4e-3)
    assert min(doubled.steps()) < 0 < min(good.steps())


@pytest.mark.parametrize("code", [-1, 32, 1.0, True])
def test_dac_refuses_a_bad_code(code):
    with pytest.raises(model.ModelError):
        model.Dac(10e-3, (1e-3,) * 5).current(code)


# ---------------------------------------------------------------- fits

def test_pole_fit_known_answer():
    frequency = np.logspace(8, 10.5, 40)
    magnitude = 0.9 / np.sqrt(1 + (2 * math.pi * frequency * 17e-12) ** 2)
    gain, tau = model.fit_pole(frequency, magnitude)
    assert gain == pytest.approx(0.9, rel=1e-6)
    assert tau == pytest.approx(17e-12, rel=1e-6)


def test_pole_fit_catches_a_factor_of_two():
    frequency = np.logspace(8, 10.5, 40)
    magnitude = 1 / np.sqrt(1 + (2 * math.pi * frequency * 34e-12) ** 2)
    _, tau = model.fit_pole(frequency, magnitude)
    assert tau == pytest.approx(34e-12, rel=1e-6)


def test_pole_fit_refuses_a_rising_response():
    frequency = np.logspace(8, 10, 10)
    with pytest.raises(model.ModelError):
        model.fit_pole(frequency, 1 + frequency / 1e10)


def test_node_capacitance_known_answer():
    frequency = np.logspace(9, 11, 41)
    admittance = 0.1 + 2j * math.pi * frequency * 1.5e-12
    assert model.node_capacitance(frequency, admittance, (5e9, 2e10)) == pytest.approx(1.5e-12)


def test_node_capacitance_needs_points_in_band():
    frequency = np.logspace(9, 9.5, 5)
    with pytest.raises(model.ModelError):
        model.node_capacitance(frequency, 1j * frequency, (5e9, 2e10))


def test_tail_line_known_answer():
    node = np.linspace(0.38, 0.44, 13)
    tail = model.tail_line(node, 8e-3 + 0.03 * (node - 0.41))
    assert tail.current(0.41) == pytest.approx(8e-3)
    assert tail.conductance_s == pytest.approx(0.03)


def test_switch_table_sorts_and_merges():
    switch = model.switch_table([0.6, 0.4, 0.5, 0.5, 0.7], [3e-3, 0.0, 1e-3, 1e-3, 6e-3])
    assert list(switch.vgs_v) == [0.4, 0.5, 0.6, 0.7]
    assert switch.current(0.55) == pytest.approx(2e-3)
    assert switch.current(0.8) == pytest.approx(9e-3)


@pytest.mark.parametrize("vgs, current", [
    ([0.4, 0.5], [0.0, 1e-3]),
    ([0.4, 0.5, float("nan")], [0.0, 1e-3, 2e-3]),
    ([0.4, 0.5, 0.6], [0.0, 2e-3, 1e-3]),
])
def test_switch_refuses_a_bad_table(vgs, current):
    with pytest.raises(model.ModelError):
        model.Switch(vgs, current)


def test_edge_response_known_answer():
    time = np.arange(0, 4e-9, 1e-12)
    start = 1e-9
    value = 0.9 + 0.25 * (1 - np.exp(-np.maximum(time - start, 0) / 30e-12))
    edge = model.edge_response(time, value, start, 0.9, 1.15, rising=True)
    assert edge.crossing(0.5) == pytest.approx(30e-12 * math.log(2), abs=1.5e-12)
    falling = model.edge_response(time, 2.05 - value, start, 0.9, 1.15, rising=False)
    assert falling.crossing(0.5) == pytest.approx(30e-12 * math.log(2), abs=1.5e-12)


def test_edge_response_refuses_an_edge_that_does_not_settle():
    time = np.arange(0, 4e-9, 1e-12)
    value = 0.9 + 0.25 * np.clip((time - 1e-9) / 3e-9, 0, 1)
    with pytest.raises(model.ModelError):
        model.edge_response(time, value, 1e-9, 0.9, 1.15, rising=True)


# ---------------------------------------------------------------- noise and jitter

def test_noise_of_a_flat_density():
    frequency = np.logspace(6, 10, 401)
    rms = model.noise_rms(frequency, np.full(frequency.shape, 100e-12), (1e6, 1e10))
    assert rms == pytest.approx(100e-12 * math.sqrt(1e10 - 1e6), rel=1e-3)


def test_noise_refuses_a_negative_density():
    frequency = np.logspace(6, 10, 5)
    with pytest.raises(model.ModelError):
        model.noise_rms(frequency, np.array([1, 1, -1, 1, 1.0]), (1e6, 1e10))


def test_random_and_total_jitter():
    rj = model.random_jitter(10e-6, 0.1e-3 / 1e-12)
    assert rj == pytest.approx(0.1e-12)
    assert model.total_jitter(20e-12, rj) == pytest.approx(20e-12 + 2 * 7.034 * 0.1e-12)
    with pytest.raises(model.ModelError):
        model.random_jitter(10e-6, 0.0)


@pytest.mark.parametrize("offsets", [[-3e-12, 5e-12, 1e-12], [5e-12, 1e-12, -3e-12]])
def test_deterministic_jitter_in_both_orders(offsets):
    assert model.deterministic_jitter(offsets) == pytest.approx(8e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_eye_height_in_both_orders(order):
    samples = np.array([9.5e-3, 2.4e-3, 10.1e-3, 2.0e-3])[::order]
    bits = np.array([1, 0, 1, 0])[::order]
    assert model.eye_height(samples, bits) == pytest.approx(9.5e-3 - 2.4e-3)


def test_eye_height_needs_both_levels():
    with pytest.raises(model.ModelError):
        model.eye_height([1.0, 2.0], [1, 1])


def test_crossing_offsets_known_answer():
    time = np.arange(0, 1e-9, 1e-12)
    current = np.where(time < 0.4e-9, 0.0, np.minimum((time - 0.4e-9) / 100e-12, 1.0)) * 8e-3
    offsets, slopes = model.crossing_offsets(time, current, 4e-3, [0.0, 0.4e-9, 0.8e-9])
    assert offsets == pytest.approx([50e-12], abs=1e-13)
    assert slopes == pytest.approx([8e-3 / 100e-12], rel=1e-6)


@pytest.mark.parametrize("direction", [1, -1])
def test_crossing_offsets_sample_on_the_level(direction):
    # whole picoseconds, so the sample at 450 ps is exactly 4 mA
    step = np.arange(1000)
    time = step * 1e-12
    ramp = np.clip(step - 400, 0, 100) / 100 * 8e-3
    current = ramp if direction > 0 else 8e-3 - ramp
    assert np.count_nonzero(current == 4e-3) == 1
    offsets, slopes = model.crossing_offsets(time, current, 4e-3, [0.0, 0.4e-9, 0.8e-9])
    assert offsets == pytest.approx([50e-12], abs=1e-13)
    assert np.sign(slopes).tolist() == [direction]


# ---------------------------------------------------------------- inputs

# ---------------------------------------------------------------- drain terms

@pytest.mark.parametrize("laser, expected", [(9e-3, 8e-3 + 0.003 * 20 * 1e-3), (11e-3, 8e-3 - 0.003 * 20 * 1e-3)])
def test_drain_current_known_answer(laser, expected):
    # 8 mA in the table, 3 mS of drain conductance and 20 ohm: the cathode
    # 1 mA behind its settled current adds 60 uA, 1 mA ahead takes it away.
    switch = model.Switch([0.0, 0.5, 1.0], [0.0, 8e-3, 8e-3])
    params = replace(sharp_parameters(), switch_p=switch, drain=model.Drain([0.0, 1.0, 2.0], [0.003] * 3))
    channel, drain = model.drain_current(params, 0.8, 0.8, laser, 1e-12)
    assert channel == pytest.approx(expected)
    assert drain == channel


def test_drain_current_charge_term_known_answer():
    params = replace(sharp_parameters(), drain_charge_f=0.3e-12)
    channel, rising = model.drain_current(params, 0.55, 0.54, 10e-3, 1e-12)
    _, falling = model.drain_current(params, 0.54, 0.55, 10e-3, 1e-12)
    assert channel - rising == pytest.approx(0.3e-12 * 0.01 / 1e-12)
    assert falling - params.switch_p.current(0.54) == pytest.approx(0.3e-12 * 0.01 / 1e-12)


def test_drain_conductance_leaves_settled_levels():
    stream = make_stream(CORNER32, repeats=2, lead=4, name="corner32")
    plain = sharp_parameters()
    drain = replace(plain, drain=model.Drain([-2.0, 0.0, 2.0], [0.01, 0.02, 0.03]))
    assert edges(model_wave(drain, stream), stream)[0].step == pytest.approx(
        edges(model_wave(plain, stream), stream)[0].step, rel=1e-4)


def test_drain_charge_moves_the_gate_swing_known_answer():
    # The laser current loses C times the swing of vgs on a rise and gains
    # it back on a fall, through the pole's unit gain.
    plain = sharp_parameters()
    charged = replace(plain, drain_charge_f=0.2e-12)
    bits = [0] * 6 + [1] * 6 + [0] * 6
    times, base = model.simulate(plain, [bits])
    _, moved = model.simulate(charged, [bits])
    high = float(model.settled_node(plain, np.array([1.5]), np.array([0.5]))[0])
    low = float(model.settled_node(plain, np.array([0.5]), np.array([1.5]))[0])
    swing = (1.5 - high) - (0.5 - low)
    step = times[1] - times[0]
    rise = (times > 3 * UI_S) & (times < 9 * UI_S)
    fall = (times > 9 * UI_S) & (times < 15 * UI_S)
    lost = np.sum(moved[rise, 0] - base[rise, 0]) * step
    gained = np.sum(moved[fall, 0] - base[fall, 0]) * step
    assert lost == pytest.approx(-0.2e-12 * swing, rel=0.03)
    assert gained == pytest.approx(0.2e-12 * swing, rel=0.03)


def test_drain_table_known_answer():
    vgs = np.linspace(0.2, 0.7, 11)
    first = model.drain_table(vgs, 1e-2 * vgs + 3e-3 * 1.40, np.full(11, 1.40),
                              vgs[::-1], (1e-2 * vgs + 3e-3 * 1.50)[::-1], np.full(11, 1.50))
    assert first.at(0.45) == pytest.approx(3e-3)
    assert np.all(first.conductance_s == pytest.approx(3e-3))


def test_drain_table_clips_noise_below_zero():
    vgs = np.linspace(0.2, 0.7, 11)
    noise = np.where(vgs < 0.3, -1e-9, 0.0)
    found = model.drain_table(vgs, 1e-2 * vgs, np.full(11, 1.4), vgs, 1e-2 * vgs + noise, np.full(11, 1.5))
    assert found.at(0.2) == 0.0


@pytest.mark.parametrize("shifted_cathode", [1.4, float("nan")])
def test_drain_table_refuses_garbled_sweeps(shifted_cathode):
    vgs = np.linspace(0.2, 0.7, 11)
    with pytest.raises(model.ModelError):
        model.drain_table(vgs, 1e-2 * vgs, np.full(11, 1.4), vgs, 1e-2 * vgs, np.full(11, shifted_cathode))


def test_drain_table_refuses_sweeps_that_do_not_overlap():
    vgs = np.linspace(0.2, 0.4, 5)
    with pytest.raises(model.ModelError):
        model.drain_table(vgs, vgs, np.full(5, 1.4), vgs + 0.3, vgs, np.full(5, 1.5))


def test_drain_charge_known_answer():
    frequency = np.logspace(9, 10, 11)
    admittance = 0.08 - 2j * math.pi * frequency * 0.3e-12
    assert model.drain_charge(frequency, admittance, (1e9, 5e9)) == pytest.approx(0.3e-12)


@pytest.mark.parametrize("admittance", [
    lambda f: 0.08 + 2j * math.pi * f * 0.3e-12,
    lambda f: -0.08 - 2j * math.pi * f * 0.3e-12,
    lambda f: np.full(f.shape, np.nan + 0j),
])
def test_drain_charge_refuses_a_wrong_sign_or_garbled_input(admittance):
    frequency = np.logspace(9, 10, 11)
    with pytest.raises(model.ModelError):
        model.drain_charge(frequency, admittance(frequency), (1e9, 5e9))


def test_drain_charge_needs_points_in_band():
    frequency = np.logspace(10, 11, 5)
    with pytest.raises(model.ModelError):
        model.drain_charge(frequency, 0.08 - 1j * frequency * 1e-12, (1e9, 5e9))


def test_parameters_refuse_a_negative_drain_charge():
    with pytest.raises(model.ModelError):
        replace(sharp_parameters(), drain_charge_f=-1e-13)


# ---------------------------------------------------------------- divider

def test_divider_fit_known_answer():
    frequency = np.logspace(7, 10.5, 50)
    divider = model.Divider(0.10, 0.36, 1.2e-9)
    found = model.fit_divider(frequency, divider.share(frequency), (3e7, 1e10))
    assert found.share_dc == pytest.approx(0.10, rel=0.01)
    assert found.share_ac == pytest.approx(0.36, rel=0.01)
    assert found.tau_s == pytest.approx(1.2e-9, rel=0.03)


def test_divider_fit_catches_a_factor_of_two():
    frequency = np.logspace(7, 10.5, 50)
    found = model.fit_divider(frequency, model.Divider(0.10, 0.36, 2.4e-9).share(frequency), (3e7, 1e10))
    assert found.tau_s == pytest.approx(2.4e-9, rel=0.03)


@pytest.mark.parametrize("frequency, share", [
    (np.logspace(7, 10.5, 50), np.full(50, np.nan + 0j)),
    (np.logspace(7, 10.5, 50), np.full(49, 0.25 + 0j)),
    (np.logspace(10.1, 10.5, 5), np.full(5, 0.25 + 0j)),
])
def test_divider_fit_refuses_garbled_input(frequency, share):
    with pytest.raises(model.ModelError):
        model.fit_divider(frequency, share, (3e7, 1e10))


def test_divider_fit_takes_a_compensated_divider():
    frequency = np.logspace(7, 10.5, 50)
    found = model.fit_divider(frequency, np.full(50, 0.25 + 0j), (3e7, 1e10))
    assert found.share_dc == pytest.approx(0.25)
    assert found.share_ac == pytest.approx(0.25)


def test_divider_at_once_then_settled():
    # A step of node A held by a huge capacitance moves the tail by share_ac
    # over share_dc of the DC line at once, and back to the DC line after
    # many time constants.
    divider = model.Divider(0.1, 0.3, 100e-12)
    assert divider.share(0.0) == pytest.approx(0.1)
    assert abs(divider.share(1e13)) == pytest.approx(0.3, rel=1e-3)


def test_divider_keeps_settled_levels():
    stream = make_stream(CORNER32, repeats=2, lead=4, name="corner32")
    plain = sharp_parameters()
    divided = replace(plain, divider=model.Divider(0.1, 0.3, 100e-12, gate_s=5e-9))
    assert edges(model_wave(divided, stream), stream)[0].step == pytest.approx(
        edges(model_wave(plain, stream), stream)[0].step, rel=1e-4)


def test_tail_gate_gm_known_answer():
    # gm 0.12 S through a 0.1 share, g_ds 5 mS, so the DC line is 17 mS.
    tail = model.Tail(8e-3, 0.4, 0.017)
    gate, node = 2e-3, -0.5e-3
    found = model.tail_gate_gm(gate, node, 0.12 * gate + 0.005 * node, tail, 0.1)
    assert found == pytest.approx(0.12)


@pytest.mark.parametrize("steps", [(float("nan"), 0.0, 1e-4), (1e-6, 1e-5, 1e-4), (2e-3, 0.0, -1e-4)])
def test_tail_gate_gm_refuses_garbled_steps(steps):
    with pytest.raises(model.ModelError):
        model.tail_gate_gm(*steps, model.Tail(8e-3, 0.4, 0.017), 0.1)


def test_tail_through_gate_and_drain_keeps_settled_levels():
    stream = make_stream(CORNER32, repeats=2, lead=4, name="corner32")
    plain = sharp_parameters()
    divided = replace(plain, divider=model.Divider(0.1, 0.3, 100e-12, gate_s=5e-9))
    assert edges(model_wave(divided, stream), stream)[0].step == pytest.approx(
        edges(model_wave(plain, stream), stream)[0].step, rel=1e-4)


def test_laser_resistance_from_the_laser_model():
    assert laser_ohm() == pytest.approx(20.0)


def test_simulate_refuses_bad_records():
    params = sharp_parameters()
    with pytest.raises(model.ModelError):
        model.simulate(params, [[0, 1, 2]])
    with pytest.raises(model.ModelError):
        model.simulate(params, [[0, 1, 1], [0, 1]])


def test_parameters_refuse_a_negative_capacitance():
    good = sharp_parameters()
    with pytest.raises(model.ModelError):
        model.Parameters(good.gate_p, good.gate_n, good.switch_p, good.switch_n, good.tail,
                         node_f=-1e-12, laser_tau_s=20e-12, bias_a=BIAS_A)


def test_table_reader(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" frequency  density\n 1e6  1e-9\n 1e7  2e-9\n")
    table = read_table(path, ("frequency", "density"))
    assert list(table["density"]) == [1e-9, 2e-9]


@pytest.mark.parametrize("text", [
    "",
    " frequency  density\n 1e6  1e-9\n",
    " frequency  density\n 1e6  1e-9\n 1e7  nan\n",
    " frequency  density\n 1e6  1e-9\n 1e7\n",
    " frequency  density\n 1e6  1e-9\n 1e7  x\n",
    " frequency  other\n 1e6  1e-9\n 1e7  2e-9\n",
])
def test_table_reader_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_table(path, ("frequency", "density"))


def test_table_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(BenchError):
        read_table(tmp_path / "missing.txt", ("frequency",))


def test_laser_bias_from_the_laser_model(tmp_path):
    assert laser_bias() == pytest.approx(2e-3)
    path = tmp_path / "laser.spice"
    path.write_text("IBSINK CATHODE VSS 2m\nIBSINK CATHODE VSS 3m\n")
    with pytest.raises(BenchError):
        laser_bias(path)
