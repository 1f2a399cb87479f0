"""Unit bench netlist reading tests."""

import importlib.util
from pathlib import Path

import pytest

from leapfrog import bench

ROOT = Path(__file__).resolve().parents[1]

# load the bench as a module
spec = importlib.util.spec_from_file_location("unit_bench", ROOT / "benches" / "unit.py")
unit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(unit)

DECK = """* two cells
.subckt pair a b vdd vss
XN1 a b vss vss sg13_hv_nmos w=1u l=1u ; note
+ ng=2
* XN9 a b vss vss sg13_hv_nmos w=1u l=1u
XP1 a b vdd vdd sg13_hv_pmos w=1u l=1u
XR1 a b vss rhigh w=0.5u l=4u
n1 a b vdd
.ends pair
.subckt other x
XN1 x x 0 0 sg13_lv_nmos w=1u l=1u
.ends other
"""


def test_every_unit_transistor_is_read():
    devices = unit.transistors((ROOT / "ip" / "ota_unit.spice").read_text())
    names = [name for name, _ in devices]
    assert len(names) == 37
    assert len(set(names)) == 37
    assert {"xmr1a", "xmr2b", "xmrdf", "xmpr", "xmrs", "xmt1", "xmd", "xmns2"} <= set(names)
    assert set(unit.TRIODE) <= set(names)


def test_transistors_skip_comments_and_other_elements():
    assert unit.transistors(DECK, "pair") == [("xn1", "sg13_hv_nmos"), ("xp1", "sg13_hv_pmos")]
    assert unit.transistors(DECK, "other") == [("xn1", "sg13_lv_nmos")]


def test_subckt_joins_continuations():
    ports, body = bench.subckt(DECK, "pair")
    assert ports == ["a", "b", "vdd", "vss"]
    assert body[0].endswith("ng=2")


BAD = [(DECK, "missing"), (DECK + DECK, "pair"), (".subckt open a\nr1 a 0 1\n", "open")]


@pytest.mark.parametrize("text, name", BAD)
def test_subckt_fails_on_bad_netlists(text, name):
    with pytest.raises(ValueError):
        bench.subckt(text, name)


def test_bias_lines_are_inner_nets_of_the_top():
    unit.inner_nets((ROOT / "ip" / "molar_leapfrog.spice").read_text(), "molar_leapfrog", unit.BIAS_LINES)
    with pytest.raises(ValueError):
        unit.inner_nets(DECK, "pair", ("vdd",))
    with pytest.raises(ValueError):
        unit.inner_nets(DECK, "pair", ("vbn",))


def test_deck_holds_the_code_without_a_search():
    corner = {"corner": "ss_hot", "header": "/h.spice", "netlist": "/n.spice", "vdd": 3.0, "vdd_dig": 1.08}
    text = unit.deck(corner, [("xm1", "sg13_hv_nmos")], 41)
    assert "V_code0 s_code0 0 {vdd_dig*1}" in text and "V_code3 s_code3 0 {vdd_dig*1}" in text
    assert "V_code1 s_code1 0 {vdd_dig*0}" in text and "V_code5 s_code5 0 {vdd_dig*1}" in text
    assert not [line for line in text.splitlines() if line.startswith(("tran", "stop"))]
