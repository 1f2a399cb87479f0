#!/usr/bin/env python3
"""Response bench: cal_sar's calibration on mismatch, then AC and offset at the found code.

cal_sar calibrates the calibration path (the top without its filter core, which
the search sees only through its line loads), and the whole top is then
measured at the found code. Both decks put the top first, so the path's
devices get the same mismatch draw in both; the bench checks this on the
drawn sizes of a few devices.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import system  # noqa: E402
from leapfrog import bench, measure  # noqa: E402


def filter_deck(corner, code):
    """The filter at the found code, held as after done."""
    return f"""response at code {code}, {corner['corner']}
{bench.includes(corner)}
{bench.top_instance()}
Vdd vdd 0 {{vdd}}
Vdig vdd_dig 0 {{vdd_dig}}
{bench.held_sources(code)}
.control
set wr_singlescale
set wr_vecnames
op
let offset = 1000*(v(outp)-v(outn))
echo "offset_mv_raw $&offset"
{bench.draw_control()}
ac lin 600 0.05meg 60meg
let h = v(outp)-v(outn)
wrdata response.txt h
.endc
.end
"""


def run_response():
    corner = bench.environment()
    folder = corner["dir"]
    code, drawn = system.path_code(corner, folder, "response", draw=True)
    log = bench.run(filter_deck(corner, code), folder, "filter", presolve=True)
    if bench.read_draw(log, "filter") != drawn:
        raise bench.BenchError("the calibration path and the filter got different mismatch draws")
    offset = re.search(r"^offset_mv_raw (\S+)$", log, re.M)
    if not offset:
        raise bench.BenchError("filter: no offset in the log")

    frequency, response = measure.ac_response(measure.read_wrdata(folder / "response.txt"))
    figures = {"code": code}
    figures.update(measure.measure_ac(frequency, response))
    figures["offset_mv"] = float(offset.group(1))
    errors = system.precharge_errors(folder / "calibration.txt", corner["vdd_dig"])
    print("response: precharge errors " + ", ".join(f"{error:+.3f}%" for error in errors), file=sys.stderr)
    figures["precharge_error_pct"] = abs(measure.worst_abs(errors))
    for name, value in figures.items():
        bench.figure(name, value)


if __name__ == "__main__":
    argparse.ArgumentParser(description=__doc__).parse_args()
    bench.main(run_response)
