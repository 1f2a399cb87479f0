"""Replica output-conductance bench: deck and log reading tests."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("gout_bench", ROOT / "benches" / "gout.py")
gout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gout)

CORNER = {"corner": "tt", "header": "/h.spice", "netlist": "/n.spice", "vdd": 3.3, "vdd_dig": 1.2}


def test_replica_copy_has_one_perturbing_element(tmp_path):
    text = gout.perturbed_replica(tmp_path).read_text()
    assert text.count("GPERT outp outn outp outn 0") == 1
    assert text.index("GPERT") < text.index(".ends replica")


def test_deck_without_the_calibration_path_fails(tmp_path):
    with pytest.raises(gout.bench.BenchError, match="calibration_path_lines.spice is missing"):
        gout.deck(CORNER, tmp_path, 18)


def test_deck_runs_each_case_once(tmp_path):
    (tmp_path / gout.system.PATH_LINES_FILE).write_text("* path\n")
    text = gout.deck(CORNER, tmp_path, 18)
    assert text.count("alter @g.xtop.xrep.gpert[gain]") == len(gout.CASES)
    # the code pins are held at the given code, and no search runs
    assert "V_code1 s_code1 0 dc {vdd_dig*1}" in text and "V_code4 s_code4 0 dc {vdd_dig*1}" in text
    assert "V_code0 s_code0 0 dc {vdd_dig*0}" in text and "search ended" not in text
    for case in gout.CASES:
        assert text.count(f'echo "swing {case} ') == 1
    # the copy with the element stands in for the replica
    assert "ip/replica.spice" not in text
    assert str(tmp_path / "replica_perturbed.spice") in text
    # the calibration path with its lines brought out stands in for the top
    assert f".include {tmp_path / 'calibration_path_lines.spice'}" in text
    assert "filter_core" not in text and "molar_leapfrog" not in text
    assert "vbnc vbpc vbpr vbrn calibration_path" in text
    assert "vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd 0 ota_unit" in text


def test_cases_double_and_halve():
    # a gain G from outp to outn adds 2 G to each side's conductance
    assert 1 + 2 * gout.CASES["doubled"] == 2
    assert 1 + 2 * gout.CASES["halved"] == 0.5
    assert gout.CASES["drawn"] == 0


def test_swing_lines_are_read():
    log = "swing drawn -0.2 0.26\nswing doubled -0.19 0.25\nswing halved -2.1E-01 2.6E-01\n"
    found = gout.SWING.findall(log)
    assert [case for case, _, _ in found] == ["drawn", "doubled", "halved"]
    assert float(found[2][1]) == pytest.approx(-0.21)
