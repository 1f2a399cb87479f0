"""Calibration search replay tests."""

import numpy as np
import pytest

from leapfrog import search
from leapfrog.search import CODES, calibrate, g_error_steps, transconductance

# The square-root law puts the half-LSB point 0.42% of a step above the midpoint at code 0.
HALF_STEP = 0.505


def test_dac_range():
    assert search.tail_current(CODES - 1) / search.tail_current(0) == pytest.approx(5.3, abs=0.05)
    assert transconductance(CODES - 1) / transconductance(0) == pytest.approx(2.3, abs=0.02)
    assert transconductance(1) / transconductance(0) - 1 == pytest.approx(0.034, abs=0.001)
    assert transconductance(0, half=True) > transconductance(0)


def test_search_is_msb_first():
    trials = []

    def decide(code):
        trials.append(code)
        return transconductance(code) > transconductance(37.4)

    assert search.search(decide) == 37
    assert trials == [32, 48, 40, 36, 38, 37]


def test_search_keeps_highest_code_not_too_high():
    for code in range(CODES):
        assert calibrate(transconductance(code)) == code
        if code:
            assert calibrate(transconductance(code) * (1 - 1e-9)) == code - 1


@pytest.mark.parametrize("decision, expected", [(1, 0), (0, CODES - 1)])
def test_search_polarity(decision, expected):
    assert search.search(lambda code: decision) == expected


@pytest.mark.parametrize("low, high", [(0, 1), (CODES - 2, CODES - 1), (0, CODES - 1)])
def test_g_error_within_half_step(low, high):
    targets = np.linspace(transconductance(low), transconductance(high), 2001)
    errors = np.array([g_error_steps(target) for target in targets])
    print(f"codes {low} to {high}: error {errors.min():+.4f} to {errors.max():+.4f} steps")
    assert errors.max() <= HALF_STEP
    assert errors.min() >= -HALF_STEP
    assert errors.max() > 0.45
    assert errors.min() < -0.45


@pytest.mark.parametrize("target, expected", [(0.9, 0), (2.4, CODES - 1)])
def test_out_of_range_sets_cal_err(target, expected):
    code = calibrate(target)
    assert code == expected
    assert search.cal_err(code)


def test_in_range_clears_cal_err():
    assert not search.cal_err(calibrate(transconductance(31.5)))
