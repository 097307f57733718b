# ----------------------------------------------------------------------------
# tests/test_trim.py
# Trim code search
# ----------------------------------------------------------------------------

import math

import pytest

from sortail.trim import RESET_CODE, TrimError, search

UA = 1e-6

IDEAL = {code: (500 - 5.5 * code) * UA for code in range(32)}

# uneven steps and a wide one at the 15 to 16 carry, as a real DAC reads
UNEVEN_UA = [502.0, 496.9, 491.0, 485.7, 479.7, 474.5, 468.8, 463.4,
             457.6, 452.6, 446.5, 441.0, 435.4, 430.1, 424.2, 419.0,
             411.0, 405.6, 400.0, 395.1, 388.9, 383.4, 378.1, 372.3,
             367.2, 361.6, 355.7, 350.5, 345.1, 339.4, 333.9, 328.6]
UNEVEN = {code: current * UA for code, current in enumerate(UNEVEN_UA)}


class Readings:
    def __init__(self, table):
        self.table = table
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.table.get(code)


def nearest(table, target):
    return min(table, key=lambda code: abs(table[code] - target))


# ---------------------------------------------------------------- answers

def test_ideal_table_trims_to_reset_code():
    tester = Readings(IDEAL)
    result = search(tester, 400 * UA)
    assert result.code == RESET_CODE == 18
    assert result.current_a == pytest.approx(401 * UA)
    assert result.residual_pct == pytest.approx(0.25)
    assert tester.codes == [16, 24, 20, 18, 19]
    assert [code for code, _ in result.measured] == tester.codes


@pytest.mark.parametrize("target_ua, end, code, residual", [
    (391.0, 19, 20, -0.537084),     # nearer code above the search's end
    (398.5, 19, 18,  0.376411),     # nearer code below the search's end
    (396.5, 19, 19, -0.353090),     # the end itself is nearer
    (400.0, 17, 18,  0.0),
    (420.0, 15, 15, -0.238095),
])
def test_uneven_table(target_ua, end, code, residual):
    tester = Readings(UNEVEN)
    result = search(tester, target_ua * UA)
    assert result.measured[4][0] == end
    assert result.code == code == nearest(UNEVEN, target_ua * UA)
    assert result.current_a == UNEVEN[code]
    assert result.residual_pct == pytest.approx(residual, abs=1e-5)
    assert len(tester.codes) == len(result.measured) == 5
    assert len(set(tester.codes)) == len(tester.codes)


def test_target_above_range_returns_code_zero():
    tester = Readings(UNEVEN)
    result = search(tester, 600 * UA)
    assert result.code == 0
    assert result.residual_pct == pytest.approx(100 * (502 / 600 - 1))
    assert tester.codes == [16, 8, 4, 2, 1, 0]


def test_target_below_range_returns_code_31():
    tester = Readings(UNEVEN)
    result = search(tester, 300 * UA)
    assert result.code == 31
    assert result.residual_pct == pytest.approx(100 * (328.6 / 300 - 1))
    assert tester.codes == [16, 24, 28, 30, 31]


# ---------------------------------------------------------------- bad readings

@pytest.mark.parametrize("reading", [None, math.nan, math.inf, "401e-6", -1 * UA, 0.0, True])
def test_bad_reading_raises(reading):
    table = dict(IDEAL)
    table[20] = reading
    with pytest.raises(TrimError, match="code 20"):
        search(Readings(table), 400 * UA)


def test_missing_code_raises():
    table = dict(IDEAL)
    del table[18]
    with pytest.raises(TrimError, match="code 18: no reading"):
        search(Readings(table), 400 * UA)


@pytest.mark.parametrize("target", [0.0, -400 * UA, math.nan, "400u", None])
def test_bad_target_raises(target):
    with pytest.raises(TrimError):
        search(Readings(IDEAL), target)
