#!/usr/bin/env python3
"""Start-up bench: bias and common-mode loops from 0 V, from the rail and after a re-enable."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leapfrog import bench, measure  # noqa: E402

BIAS_ON = 0.2e-6
END = 2.2e-6
EDGE = 0.5e-9
# re-enable: bias_on low for 200 ns once the first start-up has settled
REENABLE_OFF = 1.3e-6
REENABLE_ON = 1.5e-6
REENABLE_END = REENABLE_ON + END - BIAS_ON
STARTS = ("zero", "rail", "reenable")
CODE = 32          # the code cal_sar holds during bias-up
TOLERANCE = 0.005  # volts around the final value

# lines of every bias and common-mode loop
SIGNALS = {
    "vcm": "v(vcm)",
    "vbn": "v(xtop.vbn)",
    "vbp": "v(xtop.vbp)",
    "vbs": "v(xtop.vbs)",
    "vbx": "v(xtop.vbx)",
    "vbpr": "v(xtop.vbpr)",
    "vbrn": "v(xtop.vbrn)",
    "vbnc": "v(xtop.vbnc)",
    "vbpc": "v(xtop.vbpc)",
    "vr": "v(xtop.vrp2)-v(xtop.vrm2)",
    "cm_node1": "(v(xtop.xcore.n1p)+v(xtop.xcore.n1n))/2",
    "cm_node4": "(v(xtop.xcore.n4p)+v(xtop.xcore.n4n))/2",
    "cm_node7": "(v(xtop.xcore.n7p)+v(xtop.xcore.n7n))/2",
    "cm_out": "(v(outp)+v(outn))/2",
    "replica": "v(xtop.rep_p)-v(xtop.rep_n)",
    "replica_cm": "(v(xtop.rep_p)+v(xtop.rep_n))/2",
}
NODES = ["n1p", "n1n", "n2p", "n2n", "n3p", "n3n", "n4p", "n4n", "n5p", "n5n", "n6p", "n6n", "n7p", "n7n"]


def bias_on_wave(start):
    """The bias_on source's pwl for one start, with its last rising edge."""
    points = [(0, "0"), (BIAS_ON, "0"), (BIAS_ON + EDGE, "{vdd_dig}")]
    rise = BIAS_ON
    if start == "reenable":
        points += [(REENABLE_OFF, "{vdd_dig}"), (REENABLE_OFF + EDGE, "0"),
                   (REENABLE_ON, "0"), (REENABLE_ON + EDGE, "{vdd_dig}")]
        rise = REENABLE_ON
    return "pwl(" + " ".join(f"{time:g} {level}" for time, level in points) + ")", rise


def record_end(start):
    return REENABLE_END if start == "reenable" else END


def deck(corner, start):
    waves = bench.held_levels(CODE, half=0, pre=1, integ=0, strobe=0, az=1)
    waves["bias_on"], _ = bias_on_wave(start)
    if start in ("zero", "reenable"):
        supplies = "Vdd vdd 0 pwl(0 0 0.1u {vdd})\nVdig vdd_dig 0 pwl(0 0 0.1u {vdd_dig})"
        initial = ""
    else:
        supplies = "Vdd vdd 0 {vdd}\nVdig vdd_dig 0 {vdd_dig}"
        nodes = [f"v(xtop.xcore.{node})={{vdd}}" for node in NODES] + ["v(outp)={vdd}", "v(outn)={vdd}"]
        initial = ".ic " + " ".join(nodes)
    let_lines = "\n".join(f"let {name} = {expression}" for name, expression in SIGNALS.items())
    return f"""startup from {start} at {corner['corner']}
{bench.includes(corner)}
{supplies}
{bench.logic_sources(waves)}
{bench.top_instance("Vsig sig 0 dc 0")}
{initial}
.control
set wr_singlescale
set wr_vecnames
tran 0.5n {record_end(start):g} 0 1n
{let_lines}
wrdata startup_{start}.txt {" ".join(SIGNALS)}
.endc
.end
"""


def settle_times(record, rise):
    """Settling time of every signal after the rising edge of bias_on at rise, in us."""
    return {name: measure.settle_us(record.scale, record.vector(name), rise, TOLERANCE) for name in SIGNALS}


def run_startup():
    corner = bench.environment()
    folder = corner["dir"]
    worst = {}
    for start in STARTS:
        bench.run(deck(corner, start), folder, f"startup_{start}")
        record = measure.read_wrdata(folder / f"startup_{start}.txt")
        _, rise = bias_on_wave(start)
        for name, settle in settle_times(record, rise).items():
            worst[name] = max(settle, worst.get(name, 0.0))
            print(f"startup: from {start}, {name} settles {settle:.3f} us after bias on", file=sys.stderr)
    for name, value in worst.items():
        bench.figure(f"settle_{name}_us", value)
    bench.figure("settle_us", max(worst.values()))


if __name__ == "__main__":
    argparse.ArgumentParser(description=__doc__).parse_args()
    bench.main(run_startup)
