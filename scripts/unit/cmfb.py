#!/usr/bin/env python3
"""Common-mode loop of the OTA unit, as a loss unit on a node capacitor."""

import argparse
import importlib.util
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from leapfrog import measure  # noqa: E402

spec = importlib.util.spec_from_file_location("budget", HERE / "budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)

DIFFERENTIAL_V = 0.5


def injection_lines(suffix):
    """Voltage, then current injection at cmo, each written to its own record."""
    return f"""alter @vinj[acmag]=1
ac dec 20 1k 3g
let v1 = v(cmo)
wrdata v1{suffix}.txt v1
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1k 3g
let i2 = -i(vinj)
wrdata i2{suffix}.txt i2"""


def deck(corner, i1, capacitance):
    vcm = budget.CORNERS[corner][4]
    return f"""cmfb loop of ota_unit at {corner}
{budget.header(corner)}
.include {budget.UNIT}
Vdd vdd 0 {{vdd}}

{budget.bias(i1, cmfb=True)}
Vcm vcm 0 {vcm}

* loss unit on its node, the cmfb line opened
XU outn outp outp outn cmo cmi vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd 0 ota_unit
VINJ cmi cmo dc 0 ac 0
IINJ 0 cmo dc 0 ac 0
Cp outp 0 {capacitance}
Cn outn 0 {capacitance}

* differential level of the outputs
* Bspread holds a differential level only, so it neither loads nor drives the common mode.
Vspread target 0 dc 0
Bspread outn outp i=1*(v(target)-v(outp)+v(outn))

.control
op
let offset = (v(outp)+v(outn))/2 - v(vcm)
echo "offset $&offset"
set wr_singlescale
set wr_vecnames
{injection_lines('')}

* spread the outputs, the common mode left free
alter @iinj[acmag]=0
alter @vspread[dc]={DIFFERENTIAL_V}
op
let spread = v(outp)-v(outn)
let shift = (v(outp)+v(outn))/2 - v(vcm)
echo "swing $&spread $&shift"
{injection_lines('s')}
.endc
.end
"""


def loop(corner, i1, out, capacitance):
    folder = out / f"{corner}_{capacitance * 1e15:.0f}f"
    print(f"{corner}: cmfb loop on {capacitance * 1e15:.0f} fF", file=sys.stderr, flush=True)
    log = budget.run(folder, "cmfb", deck(corner, i1, capacitance))
    (offset,) = budget.numbers(log, "offset")
    frequency, gain = injection(folder, "v1.txt", "i2.txt")
    spread, level = budget.numbers(log, "swing")
    shift = level - offset
    if abs(spread - DIFFERENTIAL_V) > 0.01:
        raise RuntimeError(f"{corner}: outputs spread by {spread:.3f} V, not {DIFFERENTIAL_V} V")
    _, swung = injection(folder, "v1s.txt", "i2s.txt")
    return {"corner": corner, "cap_ff": capacitance * 1e15, "i1_ua": 1e6 * i1,
            "offset_mv": 1e3 * offset,
            "dc_loop_db": float(20 * np.log10(abs(gain[0]))),
            "pm_deg": measure.pm_deg(frequency, gain),
            "unity_mhz": 1e-6 * crossover(corner, frequency, gain),
            "shift_mv": 1e3 * shift,
            "swing_loop_db": float(20 * np.log10(abs(swung[0]))),
            "swing_pm_deg": measure.pm_deg(frequency, swung)}


def crossover(corner, frequency, gain):
    magnitude = np.abs(gain)
    crossing = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not crossing.size:
        raise RuntimeError(f"{corner}: the cmfb loop has no unity crossing")

    # interpolate on log scales between the points either side
    at = crossing[0]
    share = np.log(magnitude[at]) / (np.log(magnitude[at]) - np.log(magnitude[at + 1]))
    return float(frequency[at] * (frequency[at + 1] / frequency[at]) ** share)


def injection(folder, voltage_file, current_file):
    voltage = measure.read_wrdata(folder / voltage_file)
    current = measure.read_wrdata(folder / current_file)
    if not np.array_equal(voltage.scale, current.scale):
        raise RuntimeError(f"{folder.name}: the two injection runs have different frequencies")
    return voltage.scale, measure.injection_loop(voltage.vector("v1"), current.vector("i2"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/unit_budget/cmfb")
    parser.add_argument("--corner", nargs="+", choices=list(budget.CORNERS), default=list(budget.CORNERS))
    parser.add_argument("--capacitance", type=float, nargs="+", default=[300e-15, 100e-15])
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    args = parser.parse_args()
    if args.jobs > 2:
        parser.error("at most two ngspice runs at a time")
    out = args.out.resolve()

    # set I1 on the ideal bias, then close each loop
    with ThreadPoolExecutor(args.jobs) as pool:
        currents = dict(zip(args.corner, pool.map(
            lambda corner: budget.calibrate(corner, out / "bias" / corner), args.corner)))
        jobs = [(corner, capacitance) for corner in args.corner for capacitance in args.capacitance]
        results = list(pool.map(lambda job: loop(job[0], currents[job[0]], out, job[1]), jobs))
    budget.print_rows(results, out / "cmfb.txt")
    print(f"ngspice took {budget.cpu_seconds():.0f} CPU seconds in all", file=sys.stderr, flush=True)


if __name__ == "__main__":
    main()
