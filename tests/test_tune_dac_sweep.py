"""DAC sweep script: reading and arithmetic."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# load the sweep script as a module
spec = importlib.util.spec_from_file_location("sweep", ROOT / "tests/cases/tune_dac/sweep.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)


def test_bits_are_least_significant_first():
    assert sweep.bits(1) == [1, 0, 0, 0, 0, 0]
    assert sweep.bits(32) == [0, 0, 0, 0, 0, 1]
    assert sweep.bits(43) == [1, 1, 0, 1, 0, 1]


def test_linearity_of_a_known_curve():
    current = 30e-6 + 2e-6 * np.arange(64)
    current[32:] += 1e-6  # half an LSB jump at the major carry
    lsb, inl, dnl = sweep.linearity(current)
    assert lsb == pytest.approx(2e-6 + 1e-6 / 63)
    assert dnl[31] == pytest.approx(3e-6 / lsb - 1)
    assert dnl[31] > 0.4 and abs(dnl[0]) < 0.02
    assert inl[0] == pytest.approx(0) and inl[63] == pytest.approx(0)


def test_code_at_interpolates_and_extrapolates_both_ends():
    current = 30e-6 + 2e-6 * np.arange(64)
    assert sweep.code_at(current, 70e-6) == pytest.approx(20)
    assert sweep.code_at(current, 71e-6) == pytest.approx(20.5)
    assert sweep.code_at(current, 26e-6) == pytest.approx(-2)
    assert sweep.code_at(current, 160e-6) == pytest.approx(65)


def test_points_read_every_line_and_fail_on_garbage():
    log = "point 1.0 0 5 4.1e-05 0.8 1.2\npoint 0.95 1 6 4.3e-05 0.81 1.1\n"
    table = sweep.points(log)
    assert table[(1.0, 0, 5)] == [4.1e-05, 0.8, 1.2]
    assert table[(0.95, 1, 6)][0] == 4.3e-05
    with pytest.raises(ValueError):
        sweep.points("point 1.0 0 5 4.1e-05 garbled\n")
    with pytest.raises(RuntimeError):
        sweep.points("point 1.0 0 5 nan 0.8\n")


def test_on_cells_name_the_fixed_source_half_and_set_bits():
    assert sweep.on_cells(0, 0) == [0]
    assert sweep.on_cells(1, 0) == [0, 1]
    assert [sweep.CELLS[cell] for cell in sweep.on_cells(0, 33)] == ["xmmin", "xmb0", "xmb5"]
