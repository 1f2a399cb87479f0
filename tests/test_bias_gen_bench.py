"""Bias generator bench: decks and readings."""

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# load the bench script as a module
spec = importlib.util.spec_from_file_location("bias_gen_bench", ROOT / "tests/cases/bias_gen/run.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def write_record(path, columns, end=bench.RECORD_S):
    time = np.linspace(0, end, 251)
    names = ["time", *columns]
    data = np.column_stack([time, *(wave(time) for wave in columns.values())])
    np.savetxt(path, data, header=" ".join(names), comments="")


def flat_lines(**waves):
    columns = {line: (lambda time: np.full_like(time, 1.0)) for line in bench.RECORDED}
    columns.update(waves)
    return columns


def step_at(edge, level=1.0, jump=0.1):
    return lambda time: np.where(time < edge - 1e-12, level + jump, level)


def test_numbers_reads_its_own_line_and_fails_on_garbage():
    log = "offlines 0.1 3.2 1\noff 2e-09\ntaps 1.9 1.8 1.6 1.5 1.75 0.9 1.2\n"
    assert bench.numbers(log, "off") == [2e-09]
    assert bench.numbers(log, "taps")[0] == 1.9 and bench.numbers(log, "taps")[-1] == 1.2
    for bad in ("", "off nan\n", "off 2e-09 garbled\n"):
        with pytest.raises((RuntimeError, ValueError)):
            bench.numbers(bad, "off")


def test_device_kind_reads_the_block():
    text = bench.BLOCK.read_text()
    assert bench.device_kind(text, "mp3") == "p" and bench.device_kind(text, "mn5") == "n"
    assert bench.device_kind(text, "msf") == "p" and bench.device_kind(text, "mtr") == "n"
    with pytest.raises((AttributeError, RuntimeError)):
        bench.device_kind(text, "mzz")


def test_dc_deck_holds_the_corner_enable_and_i1(tmp_path):
    text = bench.dc_deck("ss_hot", bench.I1["ss_hot"], tmp_path)
    assert "cornerMOShv.lib mos_ss" in text and "cap_wcs" in text and ".temp 125" in text
    assert ".param vdd=3.0" in text and ".param i1=0.000137 iref=2e-05" in text
    assert "Ven en 0 {vdd}" in text and "alter ven dc = 0" in text
    assert "Vpd pd 0 0" in text and "alter vpd dc = 3.0" in text and "XBIAS iref en pd vbn" in text
    cold = bench.dc_deck("ff_cold", bench.I1["ff_cold"], tmp_path)
    assert "cornerMOSlv.lib mos_ff" in cold and ".temp -40" in cold and ".param i1=4.8e-05" in cold


def test_dc_deck_runs_on_the_product_netlists(tmp_path):
    text = bench.dc_deck("tt", bench.I1["tt"], tmp_path)
    assert f".include {bench.ROOT / 'ip/ota_unit.spice'}" in text and f".include {bench.ROOT / 'ip/bias_gen.spice'}" in text
    assert f".include {tmp_path / 'bias_replica.spice'}" in text and f".include {tmp_path / 'loads.spice'}" in text
    assert "XREF vbn vbp_m vbs_m vbx_m vcm_m vbpc_m vbnc_m vdd 0 bias_replica" in text
    assert "@n.xl1.xu.xmff1.nsg13_hv_pmos[ids]" in text and "@n.xbias.xmns.nsg13_hv_nmos[vds]" in text
    assert "xcore" not in text and "degeneration" not in text


def test_replica_is_cut_from_bias_gen_without_its_switches():
    text = bench.replica_text(bench.BLOCK.read_text())
    assert ".subckt bias_replica vbn vbp vbs vbx vcm vbpc vbnc vdd vss" in text and text.rstrip().endswith(".ends bias_replica")
    assert re.search(r"^XMPI fx vbp ", text, re.M) and re.search(r"^XCC bz vcm ", text, re.M)
    assert "XOFF" not in text and "XWA" not in text and "strt" not in text
    assert "mns" in bench.REPLICA and "bo" in bench.REPLICA and "mat" not in bench.REPLICA and "mpi" in bench.REPLICA
    with pytest.raises(RuntimeError):
        bench.replica_text(".subckt bias_gen vcm\n* vbpc, lines\nXMPD vbpc vbpc fx vdd sg13_hv_pmos\n.ends bias_gen\n")
    with pytest.raises(RuntimeError):
        bench.replica_text("* vbpc, lines\nXMPD vbpc en fx vdd sg13_hv_pmos\n* vcm slew assist\n")


def test_loads_hold_25_units_i1_and_the_dac_sense(tmp_path):
    text = bench.loads_text()
    assert len(re.findall(r"^XL\d+ .* unit_load$", text, re.M)) == 25
    assert "XU cmx cmx cmx cmx cm cm vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd 0 ota_unit" in text
    assert "Ii1 vdd vbn {i1}" in text
    assert "Vsense_dac dacd iref_dac 0\nXMREF dacd dacd" in text
    deck = bench.startup_deck("tt", bench.I1["tt"], False, tmp_path)
    assert f".include {tmp_path / 'loads.spice'}" in deck and (tmp_path / "loads.spice").read_text() == text


def test_start_from_the_rail_precharges_each_line_to_its_far_rail(tmp_path):
    rail = bench.startup_deck("ss_cold", bench.I1["ss_cold"], True, tmp_path)
    assert "v(vbn)=3.0 v(vbp)=0 v(vbs)=3.0" in rail and "v(vbnc)=3.0" in rail and "v(vcm)=0" in rail
    zero = bench.startup_deck("ss_cold", bench.I1["ss_cold"], False, tmp_path)
    assert ".ic" not in zero and "Ven en 0 pwl(0 0 2n {vdd})" in zero
    assert "wrdata zero.txt vbn vbp" in zero and "wrdata rail.txt" in rail


def test_loop_deck_breaks_the_buffer_at_xbf(tmp_path, monkeypatch):
    name, text = bench.loop_deck("tt", bench.I1["tt"], 10e-12, tmp_path)
    copy = (tmp_path / "bias_gen_loop.spice").read_text()
    assert name == "loop_10pf" and "Cload vcm 0 1e-11" in text
    assert re.search(r"^XBF \S+ loop ", copy, re.M) and "Vloop loop vcm dc 0 ac 1\n.ends bias_gen" in copy

    # check that a block without XBF is refused
    block = tmp_path / "no_xbf.spice"
    block.write_text(".subckt bias_gen vcm\n.ends bias_gen\n")
    monkeypatch.setattr(bench, "BLOCK", block)
    with pytest.raises(RuntimeError):
        bench.loop_deck("tt", bench.I1["tt"], 10e-12, tmp_path)


@pytest.mark.parametrize("first, second", [("vbp", "vcm"), ("vcm", "vbp")])
def test_startup_reads_settling_and_drift(tmp_path, monkeypatch, first, second):
    monkeypatch.setattr(bench.budget, "run", lambda folder, name, text: "")
    ramp = {"vbs": lambda time: 1.0 + 2e-3 * time / bench.RECORD_S}
    write_record(tmp_path / "zero.txt", flat_lines(**{first: step_at(0.3e-6), second: step_at(0.5e-6)}, **ramp))
    lines, worst = bench.startup("tt", False, tmp_path, {"vbx": 1.0 - 3e-3})
    assert worst == (pytest.approx(0.5e-6), second)
    assert lines[first][0] == pytest.approx(0.3e-6) and lines["vbn"] == (0.0, 0.0)
    assert lines["vbs"] == (0.0, pytest.approx(0.4e-3))
    assert lines["vbx"][1] == pytest.approx(3e-3)


def test_startup_fails_on_a_short_or_missing_record(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.budget, "run", lambda folder, name, text: "")
    with pytest.raises(bench.measure.MeasureError):
        bench.startup("tt", True, tmp_path, {})

    # check a record cut short and one without vrm2
    write_record(tmp_path / "rail.txt", flat_lines(), end=2e-6)
    with pytest.raises(RuntimeError):
        bench.startup("tt", True, tmp_path, {})
    columns = flat_lines()
    del columns["vrm2"]
    write_record(tmp_path / "rail.txt", columns)
    with pytest.raises(bench.measure.MeasureError):
        bench.startup("tt", True, tmp_path, {})


def test_verdict_flags_each_limit_just_past_it():
    good = {"zero_settle_us": 0.69, "zero_last": "vcm", "zero_drift_mv": 0.99,
            "rail_settle_us": 0.69, "rail_last": "vbp", "rail_drift_mv": 0.99, "pm_10pf_deg": 45.5, "pm_1pf_deg": 45.5}
    assert bench.verdict(good) == []
    bad = dict(good, rail_settle_us=0.71, zero_drift_mv=1.01, pm_1pf_deg=44.5)
    failures = bench.verdict(bad)
    assert len(failures) == 3 and "rail start-up 0.71 us (vbp)" in failures
    assert any(failure.startswith("zero record still moving") for failure in failures)
    assert any(failure.startswith("pm_1pf_deg") for failure in failures)
    assert bench.verdict(dict(good, pm_10pf_deg=44.5)) == ["pm_10pf_deg 44.5"]


def test_verdict_fails_a_nan_figure():
    result = {"zero_settle_us": 0.1, "zero_last": "vcm", "zero_drift_mv": 0.1, "pm_10pf_deg": math.nan}
    assert bench.verdict(result) != []


def test_dac_sense_refuses_a_deck_without_the_stand_in():
    with pytest.raises(RuntimeError):
        bench.dac_sense("Iref vdd iref {iref}\nXDAC iref_dac vdd tune_dac\n")
