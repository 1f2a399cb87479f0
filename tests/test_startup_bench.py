"""Start-up bench: bias_on waves, deck lengths and settling after the last edge."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from leapfrog import measure

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("startup_bench", ROOT / "benches" / "startup.py")
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)


def edges(wave):
    """(time, level) points of a pwl text."""
    assert wave.startswith("pwl(") and wave.endswith(")")
    values = wave[4:-1].split()
    return [(float(values[index]), values[index + 1]) for index in range(0, len(values), 2)]


@pytest.mark.parametrize("start", ["zero", "rail"])
def test_single_start_rises_once(start):
    wave, rise = startup.bias_on_wave(start)
    points = edges(wave)
    print(f"{start}: {points}")
    assert rise == startup.BIAS_ON
    assert [level for _, level in points] == ["0", "0", "{vdd_dig}"]
    assert startup.record_end(start) == startup.END


def test_reenable_falls_and_rises_again():
    wave, rise = startup.bias_on_wave("reenable")
    points = edges(wave)
    print(f"reenable: {points}")
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert [level for _, level in points] == ["0", "0", "{vdd_dig}", "{vdd_dig}", "0", "0", "{vdd_dig}"]
    assert points[-1][0] == pytest.approx(rise + startup.EDGE)
    assert rise - startup.REENABLE_OFF == pytest.approx(200e-9)

    # the record after the second edge is as long as a single start's
    assert startup.record_end("reenable") - rise == pytest.approx(startup.END - startup.BIAS_ON)


def test_settling_counts_from_the_second_edge():
    time = np.linspace(0, startup.REENABLE_END, 4001)
    value = np.where(time < startup.REENABLE_OFF, 1.0, 0.0)
    value = np.where(time > startup.REENABLE_ON + 0.3e-6, 1.0, value)
    record = measure.Record("time", time, {name: value for name in startup.SIGNALS})
    _, rise = startup.bias_on_wave("reenable")
    settle = startup.settle_times(record, rise)
    print(f"settle after re-enable: {settle['vbn']:.3f} us")
    assert set(settle) == set(startup.SIGNALS)
    assert settle["vbn"] == pytest.approx(0.3, abs=0.01)


def test_reenable_deck_ramps_supplies_and_runs_longer(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "ip/ota_unit.spice").read_text())
    corner = {"corner": "tt", "header": str(tmp_path / "h.spice"), "netlist": str(netlist), "vdd": 3.3, "vdd_dig": 1.2}
    text = startup.deck(corner, "reenable")
    assert "Vdd vdd 0 pwl(0 0 0.1u {vdd})" in text
    assert ".ic " not in text
    assert f"tran 0.5n {startup.REENABLE_END:g} 0 1n" in text
    assert "wrdata startup_reenable.txt" in text
    assert "levels_" not in text
