# ----------------------------------------------------------------------------
# sortail/supply.py
# Modulation current across a core supply step
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .waveform import LASER, WaveformError

# ---------------------------------------------------------------- bench columns

SUPPLY_LEVEL = "v_vdd"      # V, core supply
DATA         = "v_data"     # V, DINP less DINN

# ---------------------------------------------------------------- definitions

GUARD      = 0.5e-9         # s, kept clear of the data edge and of each step
LEVEL_SPAN = 5e-9           # s, mean taken as a settled level
AFTER      = 20e-9          # s, from the step to its after_20ns figure
MIN_STEP_V = 10e-3          # V, smallest supply step taken as a step


@dataclass(frozen=True)
class StepResponse:
    step_pct:    float
    after_pct:   float
    settled_pct: float
    imod_a:      float


def _single_crossing(wave, column, level, direction, what):
    found = wave.crossings(column, level, wave.time[0], wave.end, direction)
    if found.size != 1:
        raise WaveformError(f"{wave.source}: {what} found {found.size} times, expected once")
    return float(found[0])


def supply_steps(wave):
    """Times at which the supply crosses the middle of its step up and back."""
    supply = wave[SUPPLY_LEVEL]
    low, high = float(supply.min()), float(supply.max())
    if high - low < MIN_STEP_V:
        raise WaveformError(f"{wave.source}: {SUPPLY_LEVEL} spans {1e3 * (high - low):.3g} mV, "
                            f"no step of at least {1e3 * MIN_STEP_V:.3g} mV")
    middle = (low + high) / 2
    up = _single_crossing(wave, SUPPLY_LEVEL, middle, +1, "a supply step up")
    back = _single_crossing(wave, SUPPLY_LEVEL, middle, -1, "a supply step back")
    if not back > up:
        raise WaveformError(f"{wave.source}: the supply steps back at {back * 1e9:.4f} ns, "
                            f"before its step up at {up * 1e9:.4f} ns")
    return up, back


def data_edge(wave):
    """The one rising data edge, after which the data must stay high."""
    edge = _single_crossing(wave, DATA, 0.0, +1, "a rising data edge")
    falls = wave.crossings(DATA, 0.0, edge, wave.end, -1)
    if falls.size:
        raise WaveformError(f"{wave.source}: the data falls again at {falls[0] * 1e9:.4f} ns")
    return edge


def level_before(wave, time, column=LASER):
    return wave.mean(column, time - GUARD - LEVEL_SPAN, time - GUARD)


def step_response(wave, step, hold_end, low):
    """Departures after one step, in % of the modulation current before it.

    The modulation current is the laser current before the step less its
    level with the data low. The largest departure is sought from the step to
    the end of its hold, and the settled one is the mean over the hold's last
    LEVEL_SPAN.
    """
    if hold_end - step < AFTER + LEVEL_SPAN + GUARD:
        raise WaveformError(f"{wave.source}: the supply is held {1e9 * (hold_end - step):.4g} ns "
                            f"after the step at {step * 1e9:.4f} ns, too short to settle")
    before = level_before(wave, step)
    modulation = before - low
    if not modulation > 0:
        raise WaveformError(f"{wave.source}: {LASER} is {before:.6g} A before the step at "
                            f"{step * 1e9:.4f} ns and {low:.6g} A with the data low, "
                            f"no modulation current")

    _, values = wave.segment(LASER, step, hold_end)
    departures = values - before
    largest = float(departures[int(np.argmax(np.abs(departures)))])
    after = float(wave.at(LASER, step + AFTER)[0]) - before
    settled = level_before(wave, hold_end + GUARD) - before
    scale = 100 / modulation
    return StepResponse(largest * scale, after * scale, settled * scale, modulation)


def larger(first, second):
    """The signed value of larger magnitude, the first on a tie."""
    return second if abs(second) > abs(first) else first


def supply_figures(wave):
    wave.require(SUPPLY_LEVEL, DATA, LASER)
    edge = data_edge(wave)
    up, back = supply_steps(wave)
    if up - GUARD - LEVEL_SPAN < edge + GUARD:
        raise WaveformError(f"{wave.source}: the supply steps at {up * 1e9:.4f} ns, before the "
                            f"laser current has settled after the data edge at {edge * 1e9:.4f} ns")
    if edge - GUARD - LEVEL_SPAN < wave.time[0]:
        raise WaveformError(f"{wave.source}: the data rises at {edge * 1e9:.4f} ns, too early "
                            f"for a low level")

    low = level_before(wave, edge)
    rising = step_response(wave, up, back - GUARD, low)
    falling = step_response(wave, back, wave.end, low)
    return {
        "step_pct":       larger(rising.step_pct, falling.step_pct),
        "after_20ns_pct": larger(rising.after_pct, falling.after_pct),
        "settled_pct":    larger(rising.settled_pct, falling.settled_pct),
        "imod_ma":        rising.imod_a * 1e3,
    }
