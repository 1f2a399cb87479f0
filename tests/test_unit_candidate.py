"""Budget runs of the unit candidate: deck and log reading."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# load the budget script as a module
spec = importlib.util.spec_from_file_location("budget", ROOT / "tests/cases/ota_unit_candidate/budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)


def test_numbers_reads_one_line():
    log = "g 1.2e-4\nfast 1e-4 -2e-7 1.7e-14\n"
    assert budget.numbers(log, "g") == [1.2e-4]
    assert budget.numbers(log, "fast") == [1e-4, -2e-7, 1.7e-14]


@pytest.mark.parametrize("log", ["", "gain 1\n", "g nan\n", "g 1.2e-4 garbled\n"])
def test_numbers_fails_on_missing_or_garbled_lines(log):
    with pytest.raises((RuntimeError, ValueError)):
        budget.numbers(log, "g")


def test_full_deck_reads_every_device_in_five_cases():
    text = budget.deck("ss_hot", 100e-6, True)
    assert text.count('echo "device ') == 5 * len(budget.DEVICES)
    assert "cornerMOShv.lib mos_ss" in text and ".temp 125" in text and "cap_wcs" in text
    # the fold current is fixed, whatever I1
    assert "Ibs vdd vbs 7.4e-05" in text and "Ibs vdd vbs 7.4e-05" in budget.deck("ff_cold", 50e-6, False)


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


# cmfb loop deck
cmfb_spec = importlib.util.spec_from_file_location("cmfb", ROOT / "tests/cases/ota_unit_candidate/cmfb.py")
cmfb = importlib.util.module_from_spec(cmfb_spec)
cmfb_spec.loader.exec_module(cmfb)


def test_cmfb_deck_opens_the_line_and_sizes_the_degeneration():
    text = cmfb.deck("tt", 73e-6, 55e3, 300e-15)
    assert ".param degeneration=20.000u" in text
    assert "XU outn outp outp outn cmo cmi " in text and "Cp outp 0 3e-13" in text
    assert "VINJ cmi cmo dc 0 ac 0" in text and "IINJ 0 cmo dc 0 ac 0" in text


def test_mismatch_deck_draws_the_cell_only():
    text = budget.deck("tt", 75e-6, False, 1000)
    assert "cornerMOShv.lib mos_tt_mismatch" in text and ".option seed=1000 " in text
    bias = [line for line in text.splitlines() if line.startswith(("XDN", "XDS", "XDR", "XDRN", "XDP", "XDC"))]
    assert len(bias) == 6 and all(line.endswith("mm_ok=0") for line in bias)
    assert "mm_ok=0" not in text.split("XU ")[1]


def test_mismatch_deck_follows_its_corner():
    text = budget.deck("ff_cold", 48e-6, False, 1003)
    assert "cornerMOShv.lib mos_ff_mismatch" in text and ".option seed=1003 " in text and ".temp -40" in text
    assert "cornerMOShv.lib mos_tt" not in text


def test_only_draws_the_named_devices(tmp_path):
    path = budget.cell(tmp_path, ["XMRDA", "xmpr"])
    lines = [line for line in path.read_text().splitlines() if "sg13_hv_" in line and line.startswith("X")]
    drawn = [line.split()[0] for line in lines if "mm_ok=0" not in line]
    assert sorted(drawn) == ["XMPR", "XMRDA"]
    assert len(lines) == len(budget.DEVICES)
    with pytest.raises(ValueError):
        budget.cell(tmp_path, ["xnone"])


def test_replica_bias_replaces_the_fixed_offsets():
    budget.SETTINGS["bias"] = "replica"
    try:
        text = budget.deck("ss_hot", 120e-6, True)
    finally:
        budget.SETTINGS["bias"] = "ideal"
    assert "XB vbn vbp vbs vbx vcm vbpc vbnc vddr 0 bias_replica" in text
    assert "Ebpc" not in text and "Vcm vcm" not in text and "Iload vcm 0" in text
    # each swing case runs unloaded and with 10 uA either way on vcm
    assert text.count('echo "device ') == (1 + 4 * len(budget.LOADS)) * len(budget.DEVICES)


def test_replica_devices_are_read_from_its_file():
    devices = budget.replica_devices()
    assert devices["xbf"] == "n" and devices["xbo"] == "p" and "xmap" in devices
