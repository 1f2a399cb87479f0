#!/usr/bin/env python3
"""Common-mode loop gain of every node at the code cal_sar finds, by voltage and current injection.

A series source alone reads the loop wrongly above a few MHz, where the load
gates on cmi are no longer a far higher impedance than the diode on cmo. With
a voltage run (v1 at the cmo side) and a current run into cmo (I2 through the
series source towards cmi), the loop gain is T = -(v1 + I2)/(1 + v1 + I2).

The replica's own loop is not opened here: outside precharge its integrator has
no DC operating point, so an AC run has nothing to linearise around.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import system  # noqa: E402
from leapfrog import bench, measure  # noqa: E402

NODES = ("cm1", "cm2", "cm3", "cm4", "cm5", "cm6", "cm7", "cmo")
# each line's signal nets, as the bench sees them
SIGNALS = {**{f"cm{node}": (f"xtop.xcore.n{node}p", f"xtop.xcore.n{node}n") for node in range(1, 8)},
           "cmo": ("outp", "outn")}
COMMON_MODE = re.compile(r"^common mode (\w+) (\S+)$", re.M)

# Below about 100 kHz a node's common mode also couples through its neighbours'
# inputs; with its own line open that slower loop can carry the phase to -180.
# The margin is read on the node's own loop, from 1 MHz on.
LOCAL_FROM = 1e6


def opened(path, lines, instance):
    """Copy a parent with each named line split into a driven side and a sensed side."""
    text = (bench.ROOT / path).read_text()
    sources = []
    for line in lines:
        text, count = re.subn(rf"^(X\S+ .*) {line} {line} (vbp vbn .*ota_unit)$", rf"\1 {line} {line}_i \2",
                              text, flags=re.M)
        if count == 0:
            raise bench.BenchError(f"{path}: no unit on line {line}")
        sources.append(f"VINJ_{line} {line}_i {line} dc 0 ac 0")
        sources.append(f"IINJ_{line} 0 {line} dc 0 ac 0")
    return text.replace(f".ends {instance}", "\n".join(sources) + f"\n.ends {instance}")


def deck(corner, folder, code):
    core = folder / "filter_core_open.spice"
    core.write_text(opened("ip/filter_core.spice", NODES, "filter_core"))
    includes = bench.includes(corner, parents=("ip/replica.spice",)) + f"\n.include {core}\n" \
        + f".include {bench.ROOT / 'ip/molar_leapfrog.spice'}"
    where = "xtop.xcore"
    runs = []
    for line in NODES:
        runs.append(f"""alter @v.{where}.vinj_{line}[acmag]=1
ac dec 20 1 3g
let v1 = v({where}.{line})
wrdata v1_{line}.txt v1
alter @v.{where}.vinj_{line}[acmag]=0
alter @i.{where}.iinj_{line}[acmag]=1
ac dec 20 1 3g
let i2 = -i(v.{where}.vinj_{line})
wrdata i2_{line}.txt i2
alter @i.{where}.iinj_{line}[acmag]=0""")
    body = "\n".join(runs)
    levels = "\n".join(f"let cm_{line} = (v({positive})+v({negative}))/2-v(vcm)\n"
                       f'echo "common mode {line} $&cm_{line}"'
                       for line, (positive, negative) in SIGNALS.items())
    return f"""cmfb loops at {corner['corner']}
{includes}
Vdd vdd 0 {{vdd}}
Vdig vdd_dig 0 {{vdd_dig}}
{bench.held_sources(code)}
{bench.top_instance("Vsig sig 0 dc 0")}
.control
set wr_singlescale
set wr_vecnames

* every node's common mode against vcm, with the loops closed
op
{levels}

{body}
.endc
.end
"""


def line_name(line):
    return "out" if line == "cmo" else "node" + line[2:]


def common_modes(log):
    """Each line's common mode less vcm, in volts, from the deck's log, or fail."""
    found = {}
    for line, value in COMMON_MODE.findall(log):
        if line in found:
            raise bench.BenchError(f"cmfb: two common modes of {line} in the log")
        try:
            found[line] = float(value)
        except ValueError as error:
            raise bench.BenchError(f"cmfb: common mode of {line} unreadable ({error})") from error
    missing = [line for line in NODES if line not in found]
    if missing or not all(np.isfinite(value) for value in found.values()):
        raise bench.BenchError(f"cmfb: no finite common mode of {', '.join(missing) or 'every line'} in the log")
    return found


def run_cmfb():
    corner = bench.environment()
    folder = corner["dir"]
    code = system.path_code(corner, folder, "cmfb")
    log = bench.run(deck(corner, folder, code), folder, "cmfb", presolve=True)
    print(f"cmfb: loops opened at code {code}", file=sys.stderr)
    levels = common_modes(log)
    margins = {}
    for line in NODES:
        frequency, v1 = measure.ac_response(measure.read_wrdata(folder / f"v1_{line}.txt"))
        check, i2 = measure.ac_response(measure.read_wrdata(folder / f"i2_{line}.txt"))
        if not np.array_equal(frequency, check):
            raise bench.BenchError(f"{line}: the two injection runs have different sweeps")
        margins[line] = measure.pm_deg(frequency, measure.injection_loop(v1, i2), start=LOCAL_FROM)
    for line, margin in margins.items():
        bench.figure(f"pm_{line_name(line)}_deg", margin)
    for line, level in levels.items():
        bench.figure(f"cm_{line_name(line)}_mv", 1e3 * level)
    bench.figure("code", code)
    bench.figure("pm_min_deg", min(margins.values()))
    bench.figure("cm_error_max_mv", 1e3 * max(abs(level) for level in levels.values()))


if __name__ == "__main__":
    argparse.ArgumentParser(description=__doc__).parse_args()
    bench.main(run_cmfb)
