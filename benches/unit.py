#!/usr/bin/env python3
"""Unit bench: linearity and headroom of one OTA unit at the code cal_sar finds on the calibration path."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import system  # noqa: E402
from leapfrog import bench, measure  # noqa: E402

# ngspice names a flattened inner net instance.net, so a top-level net called xtop.vbn is the
# top's own vbn. A wrong name would make a new floating net instead, so the names are checked
# against the netlist and XTEST's tail current is compared with a filter unit's.
BIAS_LINES = ("vbp", "vbn", "vbs", "vbx", "vbnc", "vbpc", "vbpr", "vbrn")
SWEEP_V = 0.205
SWEEP_STEP_V = 0.005
HD3_PEAK_V = 0.2
SWING_V = 0.25
INPUT_SWING_V = 0.25
SIGNS = {"high": 1, "low": -1}
CASES = {f"in_{name_in}_out_{name_out}": (sign_in, sign_out)
         for name_in, sign_in in SIGNS.items() for name_out, sign_out in SIGNS.items()}

# MR and the lower devices of its reference chain work in triode by design, so they are read and printed
# but kept out of the minimum.
TRIODE = ("xmr1a", "xmr1b", "xmr2a", "xmr2b", "xmrdb", "xmrdc", "xmrdd", "xmrde", "xmrdf")

CORE_TAIL = "xtop.xcore.xu1i.xmt1"
CORE_TAIL_TOLERANCE = 0.1

NUMBER = r"(\S+)"
TAIL = re.compile(rf"^tail {NUMBER} {NUMBER} {NUMBER}$", re.M)
GM = re.compile(rf"^transconductance {NUMBER}$", re.M)
DEVICE = re.compile(rf"^device (\w+) (\w+) {NUMBER} {NUMBER}$", re.M)


def transistors(text, name="ota_unit"):
    """Instance names and models of every MOS device in a subcircuit."""
    _, body = bench.subckt(text, name)
    found = []
    for line in body:
        fields = line.lower().split()
        if fields[0].startswith("x") and len(fields) > 5 and re.fullmatch(r"sg13_\w+_[np]mos", fields[5]):
            found.append((fields[0], fields[5]))
    if not found:
        raise ValueError(f"{name} holds no transistor")
    return found


def inner_nets(text, name, nets):
    """Fail unless every net is internal to the subcircuit, so that xtop.<net> names it."""
    ports, body = bench.subckt(text, name)
    used = {net for line in body for net in line.lower().split()[1:]}
    for net in nets:
        if net in ports or net not in used:
            raise ValueError(f"{net} is not an inner net of {name}")


def device_lines(case, devices):
    lines = []
    for device, model in devices:
        path = f"@n.xtest.{device}.n{model}"
        lines += [f"let vds = {path}[vds]", f"let vdss = {path}[vdss]",
                  f'echo "device {case} {device} $&vds $&vdss"']
    return "\n".join(lines)


def deck(corner, devices, code):
    bias = " ".join(f"xtop.{line}" for line in BIAS_LINES)
    cases = []
    for case, (sign_in, sign_out) in CASES.items():
        cases.append(f"""alter vop dc = {sign_out * SWING_V}
alter von dc = {-sign_out * SWING_V}
alter vd dc = {2 * sign_in * INPUT_SWING_V}
op
{device_lines(case, devices)}""")
    body = "\n".join(cases)
    return f"""unit linearity and headroom at {corner['corner']}
{bench.includes(corner)}
Vdd vdd 0 {{vdd}}
Vdig vdd_dig 0 {{vdd_dig}}
{bench.held_sources(code)}
{bench.top_instance("Vsig sig 0 dc 0")}

* hang the test unit on the top's bias lines
XTEST tinp tinn toutp toutn tcm tcm {bias} vcm vdd 0 ota_unit

* drive the inputs around vcm
Vd vd 0 dc 0 ac 1
Eci tci 0 vcm 0 1
Eip tinp tci vd 0 0.5
Ein tinn tci vd 0 -0.5

* hold the outputs around vcm
* The held outputs return their current to ground through Eco, to keep it off the vcm line.
Eco tco 0 vcm 0 1
Vop toutp tco dc 0
Von toutn tco dc 0

.control
set wr_singlescale
set wr_vecnames

* read the tail current at zero input
op
let tail1 = @n.xtest.xmt1.nsg13_hv_nmos[ids]
let tail2 = @n.xtest.xmt2.nsg13_hv_nmos[ids]
let tailcore = @n.{CORE_TAIL}.nsg13_hv_nmos[ids]
echo "tail $&tail1 $&tail2 $&tailcore"

* measure g at zero input
ac lin 1 1k 1k
let gdiff = real(i(vop)-i(von))/2
echo "transconductance $&gdiff"

* sweep the differential input
dc vd {-SWEEP_V} {SWEEP_V} {SWEEP_STEP_V}
let iout = (i(vop)-i(von))/2
wrdata transfer.txt iout

* read the headroom at full swing
{body}
.endc
.end
"""


def number(pattern, log, what):
    found = pattern.search(log)
    if not found:
        raise bench.BenchError(f"unit: no {what} in the log")
    values = [float(value) for value in found.groups()]
    if not np.all(np.isfinite(values)):
        raise bench.BenchError(f"unit: {what} is not finite")
    return values


def run_unit():
    corner = bench.environment()
    folder = corner["dir"]
    devices = transistors(Path(corner["netlist"]).read_text())
    inner_nets((bench.ROOT / "ip/molar_leapfrog.spice").read_text(), "molar_leapfrog", BIAS_LINES)
    print(f"unit: headroom read on {', '.join(name for name, _ in devices)}", file=sys.stderr)

    code = system.path_code(corner, folder, "unit")
    log = bench.run(deck(corner, devices, code), folder, "unit", presolve=True)

    # compare the tail current with the filter's
    tail1, tail2, tail_core = number(TAIL, log, "tail current")
    tail = (tail1 + tail2) / 2
    print(f"unit: code {code}, I1 {1e6 * tail1:.2f} and {1e6 * tail2:.2f} uA, filter unit {1e6 * tail_core:.2f} uA",
          file=sys.stderr)
    if tail <= 0 or tail_core <= 0 or abs(tail / tail_core - 1) > CORE_TAIL_TOLERANCE:
        raise bench.BenchError("unit: XTEST's tail current does not follow the filter's")

    # read g and the peak current
    (g,) = number(GM, log, "transconductance")
    record = measure.read_wrdata(folder / "transfer.txt")
    current = record.vector("iout")
    ends = np.isclose(np.abs(record.scale), SWEEP_V)
    if np.count_nonzero(ends) != 2:
        raise bench.BenchError(f"unit: the sweep does not reach +-{SWEEP_V} V")
    if np.any(np.diff(current) <= 0):
        print("unit: output current is not monotonic over the sweep", file=sys.stderr)
    for voltage, value in zip(record.scale[ends], current[ends]):
        print(f"unit: {1e3 * voltage:+.0f} mV gives {1e6 * value:+.2f} uA, {value / tail:+.3f} of I1", file=sys.stderr)

    # read the headroom of every device in both cases
    readings = DEVICE.findall(log)
    expected = {(case, name) for case in CASES for name, _ in devices}
    if {(case, name) for case, name, _, _ in readings} != expected or len(readings) != len(expected):
        raise bench.BenchError(f"unit: {len(readings)} device readings, expected {len(expected)}")
    headroom = {}
    for case, name, vds, vdss in readings:
        vds, vdss = float(vds), float(vdss)
        if not np.isfinite(vds) or not np.isfinite(vdss):
            raise bench.BenchError(f"unit: {name} has no operating point in case {case}")
        headroom[(case, name)] = abs(vds) - abs(vdss)
        print(f"unit: {case} {name} vds {abs(vds):.3f} vdsat {abs(vdss):.3f} headroom {headroom[(case, name)]:+.3f} V",
              file=sys.stderr)
    saturated = {key: value for key, value in headroom.items() if key[1] not in TRIODE}
    if not saturated:
        raise bench.BenchError("unit: no device left for the headroom minimum")
    worst = min(saturated, key=saturated.get)
    print(f"unit: least headroom on {worst[1]} in case {worst[0]}", file=sys.stderr)

    bench.figure("code", code)
    bench.figure("g_us", 1e6 * g)
    bench.figure("hd3_dbc", measure.static_hd3_dbc(record.scale, current, HD3_PEAK_V))
    bench.figure("headroom_min_v", headroom[worst])
    bench.figure("headroom_device", [name for name, _ in devices].index(worst[1]))


if __name__ == "__main__":
    argparse.ArgumentParser(description=__doc__).parse_args()
    bench.main(run_unit)
