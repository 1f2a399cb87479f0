#!/usr/bin/env python3
"""Response bench: the calibration search replayed, then AC and offset at the found code.

The search runs in one transient, and the filter at the found code in a second
run of the same devices, so both see one mismatch draw.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leapfrog import bench, measure  # noqa: E402


def deck(corner, control, initial="", sources=bench.search_sources):
    return f"""response search at {corner['corner']}
{bench.includes(corner)}
Vdd vdd 0 {{vdd}}
Vdig vdd_dig 0 {{vdd_dig}}
{sources(corner)}
{bench.top_instance()}
{initial}
.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def search_deck(corner):
    return deck(corner, bench.search_control(corner["vdd_dig"], settle=False))


def filter_deck(corner, code):
    """The filter at the found code, held as after done.

    It has the search deck's devices in the same order, so the same seed gives
    it the same mismatch draw.
    """
    return deck(corner, """op
let offset = 1000*(v(outp)-v(outn))
echo "offset_mv_raw $&offset"
ac lin 600 0.05meg 60meg
let h = v(outp)-v(outn)
wrdata response.txt h""", sources=lambda corner: bench.held_sources(corner, code))


def rail_deck(corner):
    """First trial's precharge with the replica outputs started at the rails."""
    return deck(corner, f"""let test = 32
let level = 0
{bench.set_code("test")}
tran 0.2n {bench.PRE_END} 0 0.5n
let vrep = v(xtop.rep_p)-v(xtop.rep_n)
let vref = v(xtop.vrp2)-v(xtop.vrm2)
wrdata precharge_rail.txt vrep vref""", initial=".ic v(xtop.rep_p)={vdd} v(xtop.rep_n)=0",
                sources=bench.trial_sources)


def run_response():
    corner = bench.environment()
    folder = corner["dir"]
    trials, code = bench.search_result(bench.run(search_deck(corner), folder, "search", presolve=True))
    log = bench.run(filter_deck(corner, code), folder, "filter", presolve=True)
    offset = re.search(r"^offset_mv_raw (\S+)$", log, re.M)
    if not offset:
        raise bench.BenchError("filter: no offset in the log")

    # precharge error of each trial, against -2 V_R
    worst_precharge = 0.0
    for trial, precharge, threshold, comp in trials:
        error = 100 * (precharge + threshold) / threshold
        worst_precharge = max(worst_precharge, abs(error))
        print(f"response: trial {trial}, precharge error {error:+.3f}%, comp {comp:.2f} V", file=sys.stderr)

    # precharge from a rail
    bench.run(rail_deck(corner), folder, "precharge_rail")
    record = measure.read_wrdata(folder / "precharge_rail.txt")
    vrep, vref = record.vector("vrep")[-1], record.vector("vref")[-1]

    frequency, response = measure.ac_response(measure.read_wrdata(folder / "response.txt"))
    figures = {"code": code}
    figures.update(measure.measure_ac(frequency, response))
    figures["offset_mv"] = float(offset.group(1))
    figures["precharge_error_pct"] = worst_precharge
    figures["precharge_rail_error_pct"] = abs(100 * (vrep + vref) / vref)
    for name, value in figures.items():
        bench.figure(name, value)


if __name__ == "__main__":
    argparse.ArgumentParser(description=__doc__).parse_args()
    bench.main(run_response)
