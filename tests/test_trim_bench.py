"""Pump trim bench measurements."""

import numpy as np
import pytest

from makfrac import trim_bench

UNIT = 2e-6
IDEAL = UNIT * (12 + np.arange(16))


def swapped(currents, first, second):
    """Currents of a pump whose trim bits first and second are exchanged."""
    codes = np.arange(16)
    moved = codes & ~((1 << first) | (1 << second))
    moved |= ((codes >> first) & 1) << second
    moved |= ((codes >> second) & 1) << first
    return currents[moved]


def test_ideal_ladder_has_no_step_error():
    print("ideal pump of 12 fixed units")
    errors, fixed = trim_bench.step_errors(IDEAL)
    assert np.max(np.abs(errors)) < 1e-9
    assert fixed == pytest.approx(12, abs=1e-9)


def test_swapped_bits_give_a_large_step():
    print("trim bits 1 and 3 exchanged")
    errors, _ = trim_bench.step_errors(swapped(IDEAL, 1, 3))
    assert errors[1] == pytest.approx(6, abs=1e-9)
    assert np.max(np.abs(errors)) > 5


def test_doubled_bit_is_seen():
    print("bit 2 carries 8 units instead of 4")
    codes = np.arange(16)
    currents = UNIT * (12 + codes + 4 * ((codes >> 2) & 1))
    error, _, code = trim_bench.worst_step({"up": currents})
    assert abs(error) > 2
    assert code in (4, 8, 12)


def test_one_short_step_measures_its_size():
    print("code 9 is a quarter unit short")
    currents = IDEAL.copy()
    currents[9:] -= 0.25 * UNIT
    errors, _ = trim_bench.step_errors(currents)
    assert errors[8] == pytest.approx(-0.25, abs=0.02)


def test_worst_ladder_in_either_order():
    print("worst of two ladders, both orders")
    good = IDEAL.copy()
    bad = IDEAL.copy()
    bad[5:] += 0.3 * UNIT
    for ladders in ({"up": good, "down": bad}, {"down": bad, "up": good}):
        error, label, code = trim_bench.worst_step(ladders)
        assert (label, code) == ("down", 5)
        assert error == pytest.approx(0.3, abs=0.05)


@pytest.mark.parametrize("currents", [IDEAL[:15], np.r_[IDEAL[:15], np.nan], -IDEAL, IDEAL[::-1]])
def test_missing_or_garbled_currents_fail(currents):
    print("a ladder that is short, not a number, negative or falling")
    with pytest.raises(ValueError):
        trim_bench.step_errors(currents)


def test_no_ladder_fails():
    with pytest.raises(ValueError):
        trim_bench.worst_step({})
