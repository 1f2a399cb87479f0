"""System bench: reading the calibration record."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from leapfrog.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("system_bench", ROOT / "benches" / "system.py")
system = importlib.util.module_from_spec(spec)
spec.loader.exec_module(system)

NAMES = ["time", "code0", "code1", "code2", "code3", "code4", "code5", "vrep", "v(en_b)", "v(l_done)",
         "v(l_cal_err)", "power"]
VDD_DIG = 1.2


def record(path, code=19, enable_at=0.6e-6, done_at=3.6e-6, end=3.85e-6, cal_err=0, power=(25e-3, 27e-3)):
    """A calibration record: en and done step at the given times, the code's bits
    settle with done, and the power ramps linearly over the record's last 200 ns."""
    time = np.linspace(0, end, 3851)
    columns = {"time": time}
    for bit in range(6):
        columns[f"code{bit}"] = np.where(time >= done_at, VDD_DIG * ((code >> bit) & 1), 0.0)
    columns["vrep"] = np.zeros_like(time)
    columns["v(en_b)"] = np.where(time >= enable_at, VDD_DIG, 0.0)
    columns["v(l_done)"] = np.where(time >= done_at, VDD_DIG, 0.0)
    columns["v(l_cal_err)"] = np.where(time >= done_at, VDD_DIG * cal_err, 0.0)
    start = end - system.POWER_WINDOW
    columns["power"] = np.where(time >= start, power[0] + (power[1] - power[0]) * (time - start) / (end - start),
                                power[0])
    lines = [" ".join(NAMES)]
    lines += [" ".join(f"{columns[name][i]:.9e}" for name in NAMES) for i in range(len(time))]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_answers(tmp_path):
    found = system.read_calibration(record(tmp_path / "cal.txt"), VDD_DIG)
    assert found["cal_time_us"] == pytest.approx(3.0, abs=2e-3)
    assert found["code"] == 19
    assert found["cal_err"] == 0
    # the mean of a linear ramp from 25 to 27 mW
    assert found["power_mw"] == pytest.approx(26.0, rel=1e-3)


@pytest.mark.parametrize("code", [1, 32, 62])
def test_code_bits_in_order(tmp_path, code):
    assert system.read_calibration(record(tmp_path / "cal.txt", code=code), VDD_DIG)["code"] == code


def test_cal_err_is_read(tmp_path):
    assert system.read_calibration(record(tmp_path / "cal.txt", code=63, cal_err=1), VDD_DIG)["cal_err"] == 1


def test_late_done_fails_only_where_power_is_read(tmp_path):
    path = record(tmp_path / "cal.txt", done_at=3.75e-6)
    with pytest.raises(system.bench.BenchError):
        system.read_calibration(path, VDD_DIG)
    found = system.read_calibration(path, VDD_DIG, power=False)
    assert "power_mw" not in found
    assert found["cal_time_us"] == pytest.approx(3.15, abs=2e-3)


def test_no_done_fails(tmp_path):
    with pytest.raises(system.bench.BenchError):
        system.read_calibration(record(tmp_path / "cal.txt", done_at=9e-6), VDD_DIG)


def test_garbled_record_fails(tmp_path):
    path = record(tmp_path / "cal.txt")
    path.write_text(path.read_text().replace("v(l_done)", "v(l_dune)"))
    with pytest.raises(MeasureError):
        system.read_calibration(path, VDD_DIG)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        system.read_calibration(tmp_path / "none.txt", VDD_DIG)


def test_calibration_deck_puts_the_top_before_the_logic():
    corner = {"corner": "tt", "header": "/h.spice", "netlist": "/n.spice", "vdd": 3.3, "vdd_dig": 1.2}
    text = system.calibration_deck(corner, draw=True)
    assert text.index("XTOP ") < text.index("XBUF_") < text.index(".control")
    assert "echo \"draw " in text
    assert "echo \"draw " not in system.calibration_deck(corner)


def write_precharge_record(path, errors, falls=6):
    time = np.linspace(0, 3e-6, 3001)
    pre = np.zeros_like(time)
    vref = np.full_like(time, 0.2)
    vrep = np.full_like(time, -0.2)
    for index in range(falls):
        start, end = 0.2e-6 + index * 0.45e-6, 0.5e-6 + index * 0.45e-6
        pre[(time >= start) & (time < end)] = 1.2
        if index < len(errors):
            vrep[(time >= start) & (time < end)] = -0.2 * (1 - errors[index] / 100)
    data = np.column_stack([time, pre, vrep, vref])
    np.savetxt(path, data, header="time v(l_pre) vrep vref", comments="")


def test_precharge_errors_are_read_before_each_window(tmp_path):
    errors = [0.1, -0.3, 0.05, 0.2, -0.02, 0.6]
    write_precharge_record(tmp_path / "calibration.txt", errors)
    found = system.precharge_errors(tmp_path / "calibration.txt", 1.2)
    assert found == pytest.approx(errors, abs=1e-9)


def test_precharge_errors_need_six_windows(tmp_path):
    write_precharge_record(tmp_path / "calibration.txt", [0.1] * 5, falls=5)
    with pytest.raises(system.bench.BenchError):
        system.precharge_errors(tmp_path / "calibration.txt", 1.2)
