"""Common-mode loop bench: deck and log reading tests."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("cmfb_bench", ROOT / "benches" / "cmfb.py")
cmfb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cmfb)

CORNER = {"corner": "tt", "header": "/h.spice", "netlist": "/n.spice", "vdd": 3.3, "vdd_dig": 1.2}


def log_of(values):
    return "Circuit: cmfb\n" + "".join(f"common mode {line} {value}\n" for line, value in values.items())


def test_deck_reads_every_line_once_before_the_injections(tmp_path):
    text = cmfb.deck(CORNER, tmp_path, 18)
    for line in cmfb.NODES:
        assert text.count(f'echo "common mode {line} ') == 1
    assert "let cm_cm4 = (v(xtop.xcore.n4p)+v(xtop.xcore.n4n))/2-v(vcm)" in text
    assert "let cm_cmo = (v(outp)+v(outn))/2-v(vcm)" in text
    assert text.index("\nop\n") < text.index("ac dec 20 1 3g")


def test_common_modes_are_read_with_their_sign():
    values = {line: 0.001 * index for index, line in enumerate(cmfb.NODES)}
    values["cm7"] = -0.0123
    found = cmfb.common_modes(log_of(values))
    assert found["cm7"] == pytest.approx(-0.0123)
    assert found["cmo"] == pytest.approx(0.007)


def test_a_missing_line_fails():
    values = {line: 0.001 for line in cmfb.NODES if line != "cm3"}
    with pytest.raises(cmfb.bench.BenchError, match="cm3"):
        cmfb.common_modes(log_of(values))


def test_a_garbled_or_repeated_line_fails():
    values = {line: 0.001 for line in cmfb.NODES}
    with pytest.raises(cmfb.bench.BenchError):
        cmfb.common_modes(log_of(values).replace("common mode cm2 0.001", "common mode cm2 0.0x1"))
    with pytest.raises(cmfb.bench.BenchError):
        cmfb.common_modes(log_of(values) + "common mode cm2 0.002\n")
    with pytest.raises(cmfb.bench.BenchError):
        cmfb.common_modes(log_of(values).replace("common mode cm5 0.001", "common mode cm5 nan"))
