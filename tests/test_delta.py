"""Output-node delta."""

import pytest

from leapfrog import delta
from leapfrog.measure import MeasureError


def test_delta_known_poles():
    # the fit reads -3.77% for a pole at 8 fc and -7.14% at 4 fc; delta undoes the delay
    assert delta.delta_for_pole(8.0) == pytest.approx(0.0392, abs=0.002)
    assert delta.delta_for_pole(4.0) == pytest.approx(0.0769, abs=0.002)


def test_lower_pole_needs_more_delta():
    assert delta.delta_for_pole(3.5) > delta.delta_for_pole(4.0) > delta.delta_for_pole(12.6) > 0


def test_pole_below_cutoff_fails():
    with pytest.raises(MeasureError):
        delta.delta_for_pole(0.8)


def test_pole_from_g_and_load():
    # 125 uS units into 1.363 pF a side
    assert delta.pole_over_fc(125e-6, 1.363e-12) == pytest.approx(3.503, abs=0.01)
    assert delta.pole_over_fc(125e-6, 2 * 1.363e-12) == pytest.approx(3.503 / 2, abs=0.01)


def test_units_on_the_output_node_are_counted():
    text = "\n".join([
        "XA n5p n5n outn outp cm cm vbn vbnc vbpc vcm vdd vss ota_unit",
        "XB n7n n7p outn outp cm cm vbn vbnc vbpc vcm vdd vss ota_unit",
        "XL outp outn outn outp cm cm vbn vbnc vbpc vcm vdd vss ota_unit",
        "XN n1p n1n n2p n2n cm cm vbn vbnc vbpc vcm vdd vss ota_unit",
    ])
    assert delta.output_node_units(text) == (3, 1)
    with pytest.raises(MeasureError):
        delta.output_node_units("XN n1p n1n n2p n2n cm cm vbn vbnc vbpc vcm vdd vss ota_unit")


def test_missing_parameter_fails():
    with pytest.raises(MeasureError):
        delta.parameters(".param cunit_out = 21.8f", ("cunit_out", "cwo"))
    assert delta.parameters(".param cwo = 31f x=2p", ("cwo",))["cwo"] == pytest.approx(31e-15)


def test_filter_core_holds_its_delta():
    wanted, held, pole = delta.filter_core_delta()
    print(f"output pole {pole:.3f} fc, delta {wanted:.4f}, held {held:.4f}")
    assert held == pytest.approx(wanted, abs=5e-4)
