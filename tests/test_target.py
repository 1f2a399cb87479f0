"""Leap-frog node gains."""

import numpy as np
import pytest

from leapfrog import target


def ladder_solve(s):
    """Node voltages for a unit input by solving the seven node equations directly."""
    matrix = np.zeros((7, 7), complex)
    drive = np.zeros(7, complex)
    for k in range(7):
        matrix[k, k] = s * target.TAU[k]
        if k == 0:
            matrix[k, k] += 1
            drive[k] = 1
        else:
            matrix[k, k - 1] = -1
        if k < 6:
            matrix[k, k + 1] = 1
    return np.linalg.solve(matrix, drive)


def test_node_gains_at_dc():
    assert np.allclose(target.node_gains(0.0), [1, 0, 1, 0, 1, 0, 1])


@pytest.mark.parametrize("s", [0.3j, 1j, 1.7j, 0.5 + 0.8j])
def test_node_gains_solve_the_ladder(s):
    assert np.allclose(target.node_gains(s), ladder_solve(s), rtol=1e-9)


def test_node_peaks():
    peaks, output = target.node_peaks()
    direct = np.max([np.abs(ladder_solve(1j * w)) for w in np.logspace(-2, 2, 4001)], axis=0)
    assert np.allclose(peaks, direct, rtol=1e-6)
    assert peaks[3] == pytest.approx(1.26, abs=0.005)
    assert np.argmax(peaks) == 3
    assert output == pytest.approx(1.49, abs=0.005)
