"""Output-node delay folded into the node capacitors (delta).

The output node's pole, 6 g / C_out per side with the ADC load, delays the
response outside every loop, and the cut-off fit reads the delay as a lower
cut-off. Every node capacitor is therefore made smaller by (1 - delta), so
that the filter with the pole fits the cut-off that it would fit without it.
Run as a module, it prints delta for the estimates in ip/filter_core.spice.
"""

import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from leapfrog import target
from leapfrog.measure import MeasureError, fit_cutoff

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 25e-9      # calibration clock
STEPS = 4           # k: the replica swings k/2 V_R each way in one period
ADC_LOAD = 1e-12    # per side
SWEEP = np.linspace(0.002, 2.4, 1200) * target.FC_NOMINAL


def response(frequency, scale=1.0, pole=None):
    """The filter's own response with its natural frequency scaled, and an output pole in units of fc."""
    s = 1j * frequency / (scale * target.FC_NOMINAL)
    value = target.ht(s, target.ALPHA5_UNITS, target.ALPHA7_UNITS)
    if pole is not None:
        value = value / (1 + 1j * frequency / (pole * target.FC_NOMINAL))
    return value


def fitted(scale=1.0, pole=None):
    return fit_cutoff(SWEEP, response(SWEEP, scale, pole))[0]


def delta_for_pole(pole):
    """delta that brings the fitted cut-off with the pole back to the one without it."""
    if not pole > 1:
        raise MeasureError(f"output pole at {pole} fc: below the cut-off, no delta can fold it in")
    aim = fitted()
    scale = brentq(lambda trial: fitted(trial, pole) - aim, 1.0, 1.5, xtol=1e-7)
    return 1 - 1 / scale


def pole_over_fc(g, c_out):
    """Output pole 6 g / C_out per side, in units of the nominal cut-off."""
    return 6 * g / (2 * np.pi * target.FC_NOMINAL * c_out)


def parameters(text, names):
    """The named .param values of a netlist, in farads, or fail."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}
    found = {}
    for name, number, suffix in re.findall(r"\b(\w+)\s*=\s*([0-9.]+(?:e-?\d+)?)([fpnu]?)\b", text):
        if name in names and name not in found:
            found[name] = float(number) * scales[suffix]
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("no value for " + ", ".join(missing))
    return found


def output_node_units(text):
    """Units whose outputs and whose inputs sit on the output node, counted from the netlist."""
    outputs = inputs = 0
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or words[-1] != "ota_unit":
            continue
        outputs += {words[3], words[4]} == {"outp", "outn"}
        inputs += {words[1], words[2]} == {"outp", "outn"}
    if not outputs:
        raise MeasureError("no unit drives the output node")
    return outputs, inputs


def filter_core_delta(path=ROOT / "ip/filter_core.spice"):
    """delta for the estimates in the filter core, and the delta it holds."""
    text = Path(path).read_text()
    values = parameters(text, ("cr", "delta", "cunit_out", "cunit_in", "cwo"))
    outputs, inputs = output_node_units(text)
    g = STEPS * values["cr"] / (2 * PERIOD)
    c_out = ADC_LOAD + values["cwo"] + outputs * values["cunit_out"] + inputs * values["cunit_in"]
    pole = pole_over_fc(g, c_out)
    return delta_for_pole(pole), values["delta"], pole


if __name__ == "__main__":
    wanted, held, pole = filter_core_delta(*sys.argv[1:2])
    print(f"output pole {pole:.3f} fc, delta {wanted:.4f} (the netlist holds {held:.4f})")
