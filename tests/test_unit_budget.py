"""Unit budget scripts: decks and log reading."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# load the budget script as a module
spec = importlib.util.spec_from_file_location("budget", ROOT / "scripts/unit/budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)


@pytest.fixture
def replica():
    budget.SETTINGS["bias"] = "replica"
    yield
    budget.SETTINGS["bias"] = "ideal"


def test_numbers_reads_one_line():
    log = "g 1.2e-4\nfast 1e-4 -2e-7 1.7e-14\n"
    assert budget.numbers(log, "g") == [1.2e-4]
    assert budget.numbers(log, "fast") == [1e-4, -2e-7, 1.7e-14]


@pytest.mark.parametrize("log", ["", "gain 1\n", "g nan\n", "g 1.2e-4 garbled\n"])
def test_numbers_fails_on_missing_or_garbled_lines(log):
    with pytest.raises((RuntimeError, ValueError)):
        budget.numbers(log, "g")


def test_devices_are_the_product_unit():
    assert budget.UNIT == ROOT / "ip/ota_unit.spice" and budget.BIAS_GEN == ROOT / "ip/bias_gen.spice"
    assert budget.DEVICES["xmpc1"] == "p" and budget.DEVICES["xmns1"] == "n"
    # the DDA is part of the unit
    assert budget.DEVICES["xma1"] == "n" and budget.DEVICES["xmd"] == "p"
    assert set(budget.TRIODE) <= set(budget.DEVICES)


def test_full_deck_reads_every_device_in_five_cases():
    text = budget.deck("ss_hot", 100e-6, True)
    assert text.count('echo "device ') == 5 * len(budget.DEVICES)
    assert "cornerMOShv.lib mos_ss" in text and ".temp 125" in text and "cap_wcs" in text and "res_wcs" in text
    assert f".include {ROOT / 'ip/ota_unit.spice'}" in text
    assert "XU inp inn outp outn cmo cmi vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vddu 0 ota_unit" in text
    # the fold current is fixed, whatever I1
    assert "Ibs vdd vbs 7.4e-05" in text and "Ibs vdd vbs 7.4e-05" in budget.deck("ff_cold", 50e-6, False)


def test_cmo_has_a_net_of_its_own():
    text = budget.deck("tt", 75e-6, False)
    lines = [line for line in text.splitlines() if re.search(r"\bcmo\b", line) and not line.startswith("*")]
    assert len(lines) == 1 and lines[0].startswith("XU ")
    assert "Icmi cmi 0 7.4e-05" in text


def test_iref_scales_the_fixed_lines_only():
    budget.SETTINGS["iref"] = 0.95
    try:
        text = budget.deck("ss_hot", 100e-6, False)
    finally:
        budget.SETTINGS["iref"] = 1.0
    assert "Ibs vdd vbs 7.03e-05" in text and "Icmi cmi 0 7.03e-05" in text and "Ibx vbx 0 1.9e-05" in text
    # I1 and its tenth are not from iref's fixed lines
    assert "Ibn vdd vbn 0.0001" in text and "Ibr vbpr 0 1e-05" in text


def test_targets_follow_the_cap_corner():
    scales = {corner: budget.CAP_SCALE[values[1]] for corner, values in budget.CORNERS.items()}
    assert scales == {"tt": 1.0, "ss_cold": 1.1, "ss_hot": 1.1, "ff_cold": 0.9}


def test_mismatch_deck_draws_the_unit_only():
    text = budget.deck("tt", 75e-6, False, 1000)
    assert "cornerMOShv.lib mos_tt_mismatch" in text and ".option seed=1000 " in text
    bias = [line for line in text.splitlines() if line.startswith(("XDN", "XDS", "XDX", "XDR", "XDRN", "XDP", "XDC"))]
    assert len(bias) == 7 and all(line.endswith("mm_ok=0") for line in bias)
    assert "mm_ok=0" not in text.split("XU ")[1]


def test_mismatch_deck_follows_its_corner():
    text = budget.deck("ff_cold", 48e-6, False, 1003)
    assert "cornerMOShv.lib mos_ff_mismatch" in text and ".option seed=1003 " in text and ".temp -40" in text
    assert "cornerMOShv.lib mos_tt" not in text


def test_only_draws_the_named_devices(tmp_path):
    path = budget.unit_netlist(tmp_path, ["XMRDA", "xmpr"])
    assert path.parent == tmp_path
    lines = [line for line in path.read_text().splitlines() if "sg13_hv_" in line and line.startswith("X")]
    drawn = [line.split()[0] for line in lines if "mm_ok=0" not in line]
    assert sorted(drawn) == ["XMPR", "XMRDA"]
    assert len(lines) == len(budget.DEVICES)
    assert budget.unit_netlist(tmp_path, None) == budget.UNIT
    with pytest.raises(ValueError):
        budget.unit_netlist(tmp_path, ["xnone"])


def test_replica_bias_runs_on_bias_gen(replica):
    text = budget.deck("ss_hot", 120e-6, True)
    assert f".include {ROOT / 'ip/bias_gen.spice'}" in text
    assert "XB iref en 0 vbn vbp vbs vbx vbpr vbrn vcm vbnc vbpc vrp2 vrp1 vrm1 vrm2 iref_dac bias_ok vddr vdd_dig 0 bias_gen" in text
    assert "Iref vdd iref 2e-05" in text and "Ven en 0 {vdd}" in text and "Vdig vdd_dig 0 1.2" in text
    # vbn from an ideal I1 into one tail's diode, the DAC's master
    assert "Ibn vdd vbn 0.00012" in text and "XDN vbn vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16" in text
    assert "Ebpc" not in text and "Ibs " not in text and "Vcm vcm" not in text and "Iload vcm 0" in text
    # each swing case runs unloaded and with 10 uA either way on vcm
    assert text.count('echo "device ') == (1 + 4 * len(budget.LOADS)) * len(budget.DEVICES)


def test_bias_gen_ports_are_connected_by_name(tmp_path):
    path = tmp_path / "bias_gen.spice"
    path.write_text(".subckt bias_gen vss vcm vdd en\n.ends bias_gen\n")
    assert budget.bias_gen_instance(path) == "XB 0 vcm vddr en bias_gen"
    path.write_text(".subckt bias_gen vss vcm vdd trim\n.ends bias_gen\n")
    with pytest.raises(RuntimeError):
        budget.bias_gen_instance(path)


def test_replica_devices_are_read_from_bias_gen():
    devices = budget.replica_devices()
    assert devices["xbf"] == "n" and devices["xbo"] == "p" and "xmap" in devices


def test_loop_copy_breaks_xbf_only(tmp_path):
    copy = budget.loop_copy(tmp_path / "loop_bias_gen.spice")
    text = copy.read_text()
    assert re.search(r"^XBF \S+ loop ", text, re.M)
    assert "Vloop loop vcm dc 0 ac 1\n.ends bias_gen" in text
    # the product netlist itself is untouched
    assert "Vloop" not in budget.BIAS_GEN.read_text()
    assert text.replace("Vloop loop vcm dc 0 ac 1\n", "").replace(" loop ", " vcm ", 1) == budget.BIAS_GEN.read_text()


# cmfb loop deck
cmfb_spec = importlib.util.spec_from_file_location("cmfb", ROOT / "scripts/unit/cmfb.py")
cmfb = importlib.util.module_from_spec(cmfb_spec)
cmfb_spec.loader.exec_module(cmfb)


def test_cmfb_deck_closes_the_product_unit_through_the_injection():
    text = cmfb.deck("tt", 73e-6, 300e-15)
    assert f".include {ROOT / 'ip/ota_unit.spice'}" in text and "degeneration" not in text
    assert "XU outn outp outp outn cmo cmi vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd 0 ota_unit" in text
    assert "Cp outp 0 3e-13" in text and "Vcm vcm 0 1.75" in text
    assert "VINJ cmi cmo dc 0 ac 0" in text and "IINJ 0 cmo dc 0 ac 0" in text
    assert "Icmi" not in text


def test_cmfb_crossover_reads_the_first_unity_crossing():
    frequency = [1e6, 1e7, 1e8]
    assert cmfb.crossover("tt", frequency, [10, 2, 0.5]) == pytest.approx(10 ** 7.5)
    assert cmfb.crossover("tt", frequency, [10, 0.1, 0.05]) == pytest.approx(1e6 * 10 ** 0.5)
    with pytest.raises(RuntimeError):
        cmfb.crossover("tt", frequency, [0.9, 0.5, 0.2])
