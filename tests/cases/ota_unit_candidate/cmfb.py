#!/usr/bin/env python3
"""Common-mode loop of the unit candidate with its cmfb, as a loss unit on a node capacitor."""

import argparse
import importlib.util
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from leapfrog import measure  # noqa: E402

spec = importlib.util.spec_from_file_location("budget", HERE / "budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)

NODE_CAPACITANCE = 300e-15
RHIGH_OHM_PER_UM = 2750


def deck(corner, i1, degeneration):
    vcm = budget.CORNERS[corner][4]
    length = degeneration / RHIGH_OHM_PER_UM
    return f"""cmfb loop of the unit candidate at {corner}
{budget.header(corner)}
.param degeneration={length:.3f}u
.include {HERE / "cell.spice"}
.include {HERE / "cell_cmfb.spice"}
Vdd vdd 0 {{vdd}}

{budget.bias(i1, cmfb=True)}
Vcm vcm 0 {vcm}

* loss unit on its node, the cmfb line opened
XU outn outp outp outn cmo cmi vbp vbn vbs vbnc vbpc vbpr vbrn vcm vdd 0 ota_candidate_cmfb
VINJ cmi cmo dc 0 ac 0
IINJ 0 cmo dc 0 ac 0
Cp outp 0 {NODE_CAPACITANCE}
Cn outn 0 {NODE_CAPACITANCE}

.control
op
let offset = (v(outp)+v(outn))/2 - v(vcm)
echo "offset $&offset"
set wr_singlescale
set wr_vecnames
alter @vinj[acmag]=1
ac dec 20 1k 3g
let v1 = v(cmo)
wrdata v1.txt v1
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1k 3g
let i2 = -i(vinj)
wrdata i2.txt i2
.endc
.end
"""


def loop(corner, i1, degeneration, out):
    folder = out / f"{corner}_{degeneration / 1e3:.0f}k"
    log = budget.run(folder, "cmfb", deck(corner, i1, degeneration))
    (offset,) = budget.numbers(log, "offset")
    voltage = measure.read_wrdata(folder / "v1.txt")
    current = measure.read_wrdata(folder / "i2.txt")
    if not np.array_equal(voltage.scale, current.scale):
        raise RuntimeError(f"{corner}: the two injection runs have different frequencies")
    gain = measure.injection_loop(voltage.vector("v1"), current.vector("i2"))
    return {"corner": corner, "degeneration_kohm": degeneration / 1e3, "offset_mv": 1e3 * offset,
            "dc_loop_db": float(20 * np.log10(abs(gain[0]))),
            "pm_deg": measure.pm_deg(voltage.scale, gain)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=HERE.parents[2] / "build/ota_unit_candidate_cmfb")
    parser.add_argument("--degeneration", type=float, nargs="+", default=[40e3, 10e3])
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    with ThreadPoolExecutor(args.jobs) as pool:
        currents = dict(zip(budget.CORNERS, pool.map(
            lambda corner: budget.characterise(corner, args.out / "bias")["i1_ua"] * 1e-6, budget.CORNERS)))
        jobs = [(corner, degeneration) for corner in budget.CORNERS for degeneration in args.degeneration]
        results = list(pool.map(lambda job: loop(job[0], currents[job[0]], job[1], args.out), jobs))
    budget.print_rows(results)


if __name__ == "__main__":
    main()
