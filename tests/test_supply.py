# ----------------------------------------------------------------------------
# tests/test_supply.py
# Supply-step figures and the supply bench's post command
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from sortail import post
from sortail.supply import larger, supply_figures
from sortail.waveform import Waveform, WaveformError

NS = 1e-9
LOW = 2e-3
MODULATION = 8e-3
DATA_EDGE = 20 * NS
STEP_UP = 70 * NS
STEP_BACK = 150 * NS
STOP = 230 * NS
SUPPLY = 1.8


# ---------------------------------------------------------------- synthetic runs

def times(step=25e-12):
    return np.arange(0, STOP + step / 2, step)


def supply(grid, up=STEP_UP, back=STEP_BACK, height=0.05):
    return np.interp(grid, [0, up, up + 0.1 * NS, back, back + 0.1 * NS, STOP],
                     [SUPPLY, SUPPLY, SUPPLY + height, SUPPLY + height, SUPPLY, SUPPLY])


def data(grid, edge=DATA_EDGE):
    return np.interp(grid, [0, edge, edge + 0.075 * NS, STOP], [-0.4, -0.4, 0.4, 0.4])


def response(grid, start, peak, tau, settled):
    """Fraction of the modulation current after a step at start."""
    after = np.clip(grid - start, 0, None)
    kick = peak * (after / (0.5 * NS)) * np.exp(1 - after / (0.5 * NS))
    shift = settled * (1 - np.exp(-after / tau))
    return np.where(grid >= start, kick + shift, 0.0)


def laser(grid, up=(0.3, 4 * NS, 0.005), back=(-0.25, 4 * NS, -0.005)):
    """Laser current with the data low to DATA_EDGE and a response to each step."""
    fraction = 1 + response(grid, STEP_UP, *up) + response(grid, STEP_BACK, *back)
    return np.where(grid < DATA_EDGE, LOW, LOW + MODULATION * fraction)


def wave_of(grid, **columns):
    names = ["time"] + list(columns)
    return Waveform(names, np.column_stack([grid] + list(columns.values())), source="synthetic")


def bench_wave(grid=None, **changes):
    grid = times() if grid is None else grid
    columns = {"v_vdd": supply(grid), "v_data": data(grid), "i_laser": laser(grid)}
    columns.update(changes)
    return wave_of(grid, **columns)


# ---------------------------------------------------------------- figures

def test_known_responses():
    grid = times()
    # up: +30% peak, +0.5% settled; back: -25% peak, -0.5% of the raised level
    found = supply_figures(bench_wave(grid))
    assert found["imod_ma"] == pytest.approx(8.0, rel=1e-4)
    assert found["step_pct"] == pytest.approx(30.07, abs=0.05)
    # at 20 ns the shift has reached 1 - exp(-5) of its settled value
    assert found["after_20ns_pct"] == pytest.approx(0.5 * (1 - np.exp(-5)), abs=0.01)
    assert found["settled_pct"] == pytest.approx(0.5, abs=0.01)


def test_departure_is_relative_to_modulation_not_laser_current():
    grid = times()
    found = supply_figures(bench_wave(grid, i_laser=laser(grid, up=(0.1, NS, 0.0),
                                                          back=(0.0, NS, 0.0))))
    # 10% of 8 mA, not of the 10 mA that flows with the bias sink
    assert found["step_pct"] == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("up_first", [True, False])
def test_larger_step_is_taken_with_its_sign(up_first):
    grid = times()
    small, big = (0.12, NS, 0.0), (-0.2, NS, 0.0)
    up, back = (big, small) if up_first else (small, big)
    found = supply_figures(bench_wave(grid, i_laser=laser(grid, up=up, back=back)))
    assert found["step_pct"] == pytest.approx(-20.0, abs=0.1)


@pytest.mark.parametrize("up_first", [True, False])
def test_larger_settled_and_late_departure_are_taken(up_first):
    grid = times()
    slow, fast = (0.0, 30 * NS, -0.03), (0.0, 2 * NS, 0.004)
    up, back = (slow, fast) if up_first else (fast, slow)
    found = supply_figures(bench_wave(grid, i_laser=laser(grid, up=up, back=back)))
    assert found["after_20ns_pct"] == pytest.approx(-3 * (1 - np.exp(-20 / 30)), rel=0.02)
    assert found["settled_pct"] == pytest.approx(-3 * (1 - np.exp(-75 / 30)), rel=0.03)


def test_rising_and_falling_steps_are_not_swapped():
    grid = times()
    found = supply_figures(bench_wave(grid, i_laser=laser(grid, up=(0.0, NS, 0.006),
                                                          back=(0.0, NS, -0.002))))
    assert found["settled_pct"] == pytest.approx(0.6, abs=0.01)


def test_larger_prefers_magnitude_and_keeps_sign():
    assert larger(3.0, -4.0) == -4.0
    assert larger(-4.0, 3.0) == -4.0
    assert larger(2.0, -2.0) == 2.0


# ---------------------------------------------------------------- broken runs

def test_missing_column_raises():
    grid = times()
    wave = wave_of(grid, v_vdd=supply(grid), i_laser=laser(grid))
    with pytest.raises(WaveformError, match="v_data"):
        supply_figures(wave)


def test_flat_supply_raises():
    grid = times()
    with pytest.raises(WaveformError, match="no step"):
        supply_figures(bench_wave(grid, v_vdd=np.full(grid.size, SUPPLY)))


def test_supply_that_never_steps_back_raises():
    grid = times()
    raised = np.interp(grid, [0, STEP_UP, STEP_UP + 0.1 * NS, STOP],
                       [SUPPLY, SUPPLY, SUPPLY + 0.05, SUPPLY + 0.05])
    with pytest.raises(WaveformError, match="step back"):
        supply_figures(bench_wave(grid, v_vdd=raised))


def test_data_that_falls_again_raises():
    grid = times()
    falling = np.interp(grid, [0, DATA_EDGE, DATA_EDGE + 0.075 * NS, 100 * NS, 100.075 * NS, STOP],
                        [-0.4, -0.4, 0.4, 0.4, -0.4, -0.4])
    with pytest.raises(WaveformError, match="falls again"):
        supply_figures(bench_wave(grid, v_data=falling))


def test_data_held_low_raises():
    grid = times()
    with pytest.raises(WaveformError, match="rising data edge"):
        supply_figures(bench_wave(grid, v_data=np.full(grid.size, -0.4)))


def test_step_before_data_edge_raises():
    grid = times()
    with pytest.raises(WaveformError, match="before the laser current has settled"):
        supply_figures(bench_wave(grid, v_data=data(grid, edge=68 * NS)))


def test_short_hold_raises():
    grid = times()
    with pytest.raises(WaveformError, match="too short"):
        supply_figures(bench_wave(grid, v_vdd=supply(grid, back=85 * NS)))


def test_no_modulation_raises():
    grid = times()
    with pytest.raises(WaveformError, match="no modulation current"):
        supply_figures(bench_wave(grid, i_laser=np.full(grid.size, LOW)))


# ---------------------------------------------------------------- post command

def register_columns(grid, code=18):
    bits = [0] + [(code >> index) & 1 for index in reversed(range(5))]
    names = ["v_test", "v_trim4", "v_trim3", "v_trim2", "v_trim1", "v_trim0"]
    return {name: np.full(grid.size, SUPPLY * bit) for name, bit in zip(names, bits)}


def write_wave(folder, grid, columns):
    table = np.column_stack([grid] + list(columns.values()))
    header = " ".join(["time"] + list(columns))
    np.savetxt(folder / "wave.txt", table, fmt="%.12e", header=header, comments=" ")


def test_post_supply(tmp_path, monkeypatch, capsys):
    grid = times()
    columns = {"v_vdd": supply(grid), "v_data": data(grid), "i_laser": laser(grid),
               **register_columns(grid)}
    write_wave(tmp_path, grid, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["supply"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(lines) == ["step_pct", "after_20ns_pct", "settled_pct", "imod_ma"]
    assert float(lines["step_pct"]) == pytest.approx(30.07, abs=0.05)


def test_post_supply_fails_on_wrong_code(tmp_path, monkeypatch, capsys):
    grid = times()
    columns = {"v_vdd": supply(grid), "v_data": data(grid), "i_laser": laser(grid),
               **register_columns(grid, code=17)}
    write_wave(tmp_path, grid, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["supply"]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "test register" in captured.err


def test_post_supply_fails_on_missing_data_column(tmp_path, monkeypatch, capsys):
    grid = times()
    columns = {"v_vdd": supply(grid), "i_laser": laser(grid), **register_columns(grid)}
    write_wave(tmp_path, grid, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["supply"]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "v_data" in captured.err


def test_post_supply_fails_on_garbled_row(tmp_path, monkeypatch, capsys):
    grid = times()
    columns = {"v_vdd": supply(grid), "v_data": data(grid), "i_laser": laser(grid),
               **register_columns(grid)}
    write_wave(tmp_path, grid, columns)
    path = tmp_path / "wave.txt"
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["supply"]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "wave.txt" in captured.err
