#!/usr/bin/env python3
"""Replica output-conductance bench: the search's cut-off shift with the replica
unit's output conductance doubled and halved (design review R6).

cal_sar's code comes from a calibration on the calibration path. One ngspice run
on the same path (the top with its filter core replaced by the core's line
loads) then reads the output conductance of a test unit hung on the path's bias
lines at that code, and runs one bit at that code three times: as drawn, with a
conductance across the replica's outputs equal to the unit's own (doubled), and
with minus half of it (halved). The search sees the core only through its bias
lines, so the path serves it as the whole top did, at a fraction of the time.
The swing of the replica from integ's rising edge to the comparator's latch
clock, which fires a few ns after strobe ends the window, sets the g at which
the search stops, so each swing gives the cut-off shift the search would make.
The hold between the window's end and the latch counts, because the unit's
output conductance discharges C_R through it.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import system  # noqa: E402
from leapfrog import bench, measure  # noqa: E402

# output drive for the conductance read, each side
DRIVE_V = 0.5
# the perturbing element's gain, in units of the unit's side conductance: a
# transconductance G from outp to outn adds 2 G to each side
CASES = {"drawn": 0.0, "doubled": 0.5, "halved": -0.25}
NUMBER = r"(\S+)"
CONDUCTANCE = re.compile(rf"^output currents {NUMBER} {NUMBER}$", re.M)
SWING = re.compile(rf"^swing (\w+) {NUMBER} {NUMBER}$", re.M)


def perturbed_replica(folder):
    """A copy of the replica with a controlled conductance across its outputs, zero as drawn."""
    text = (bench.ROOT / "ip/replica.spice").read_text()
    if text.count(".ends replica") != 1:
        raise bench.BenchError("ip/replica.spice: no single end of the replica subcircuit")
    text = text.replace(".ends replica", "GPERT outp outn outp outn 0\n.ends replica")
    path = folder / "replica_perturbed.spice"
    path.write_text(text)
    return path


def deck(corner, folder, code):
    replica = perturbed_replica(folder)
    path = folder / system.PATH_LINES_FILE
    if not path.exists():
        raise bench.BenchError(f"gout: {path} is missing; the calibration path was not written")
    includes = bench.includes(corner, parents=()) + f"\n.include {replica}\n.include {path}"
    half = corner["vdd"] / 2
    start = bench.bit_start(0)
    trials = []
    for case, gain in CASES.items():
        trials.append(f"""let const.gpert = {gain}*const.gside
alter @g.xtop.xrep.gpert[gain] = $&const.gpert
tran 0.2n {start + bench.BIT_DECIDE:.6g} 0 {bench.TRIAL_STEP}
let vrep = v(xtop.rep_p)-v(xtop.rep_n)
meas tran t_open when v(xtop.integ_hv)={half} rise=1 td={start:.6g}
meas tran t_close when v(xtop.xcmp.clk)={half} rise=1 td={start + bench.BIT_PRE:.6g}
meas tran v_open find vrep at=$&t_open
meas tran v_close find vrep at=$&t_close
echo "swing {case} $&v_open $&v_close\"""")
    body = "\n".join(trials)
    return f"""replica output conductance at {corner['corner']}
{includes}
Vdd vdd 0 {{vdd}}
Vdig vdd_dig 0 {{vdd_dig}}
{bench.search_sources(bits=1, code=code)}
{system.path_instance(lines=True)}

* a test unit on the path's bias lines, inputs at vcm, outputs held around vcm
XTEST tinp tinp toutp toutn tcm tcm vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vdd 0 ota_unit
Eci tinp 0 vcm 0 1
Eco tco 0 vcm 0 1
Vop toutp tco dc 0 ac {DRIVE_V} 0
Von toutn tco dc 0 ac {DRIVE_V} 180

.control
* made in the const plot, before any analysis, so that every analysis sees them
let gside = 0
let gpert = 0

* the unit's output conductance at the code
ac lin 1 1k 1k
let ipos = real(i(vop))
let ineg = real(i(von))
echo "output currents $&ipos $&ineg"
let const.gside = -(ipos-ineg)/2/{DRIVE_V}

* one bit at the code for each case, each in a transient from the start
* A transient resumed a second time after a stop failed at once with
* 'timestep too small' (ff_cold), so no case resumes another's.
{body}
.endc
.end
"""


def run_gout():
    corner = bench.environment()
    folder = corner["dir"]
    code = system.path_code(corner, folder, "gout")
    log = bench.run(deck(corner, folder, code), folder, "gout", presolve=True)
    found = CONDUCTANCE.search(log)
    if not found:
        raise bench.BenchError("gout: no output currents in the log")
    gside = measure.side_conductance(float(found.group(1)), float(found.group(2)), DRIVE_V)
    swings = {}
    for case, opened, closed in SWING.findall(log):
        swings[case] = float(closed) - float(opened)
    if set(swings) != set(CASES):
        raise bench.BenchError(f"gout: swings of {sorted(swings)} in the log, not of {sorted(CASES)}")
    shifts = {case: measure.search_shift_pct(swings["drawn"], swings[case]) for case in ("doubled", "halved")}
    bench.figure("code", code)
    bench.figure("gout_side_us", gside * 1e6)
    bench.figure("swing_mv", swings["drawn"] * 1e3)
    bench.figure("fc_shift_doubled_pct", shifts["doubled"])
    bench.figure("fc_shift_halved_pct", shifts["halved"])
    bench.figure("fc_shift_pct", abs(measure.worst_abs(shifts.values())))


if __name__ == "__main__":
    argparse.ArgumentParser(description=__doc__).parse_args()
    bench.main(run_gout)
