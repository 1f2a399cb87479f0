#!/usr/bin/env python3
"""System bench: power-up, calibration by cal_sar, then the filter at the found code."""

import argparse
import multiprocessing
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leapfrog import bench, measure  # noqa: E402

RAMP = 0.5e-6
ENABLE_AT = 0.6e-6  # 0.1 us after vdd has reached its corner value, as the port rule asks
CAL_END = 4.65e-6   # done comes 3.8 us after en; power is read over the last 200 ns
POWER_WINDOW = 200e-9
TONE = 5e6
TONE_END = 2.0e-6
TONE_PERIODS = 4    # read at the end, after the filter and its loops have settled

# Ramp case of the design review (R8): vdd rises over 10 us with en high from
# time 0, so cal_sar leaves reset on bias_ok alone. The digital supply rises as
# in the normal run. At tt bias_ok tripped near 2.1 V, about 6.4 us in, and
# done comes 3.8 us later. At ss_cold it trips near 2.5 V, at 8.4 us, too late
# for the search to end by SLOW_END. The row is at tt alone. Note that bias_ok was also high early, from
# 0.31 to 2.15 us at tt with vdd under 0.71 V, and the search it started then
# was reset when it fell.
SLOW_RAMP = 10e-6
SLOW_END = 10.8e-6

# calibration path of the ramp case
CORE_LINES = ("vbp", "vbn", "vbs", "vbx", "vbnc", "vbpc", "vbpr", "vbrn", "vcm")
CORE_UNITS = 24
LOAD_FREQUENCY = 1e6
LOAD_CODE = 32


def logic_drivers(enable_at):
    """cal_sar through d_cosim, with the kit's buffers between the bridges and the analog top.

    With enable_at None, en is high from time 0.
    """
    outputs = ["az", "cal_err", "done"] + ["bias_on", "strobe", "integ", "pre", "half"] + [f"code{bit}" for bit in range(5, -1, -1)]
    digital = " ".join("d_" + name for name in outputs)
    buffers = "\n".join(f"XBUF_{name} {name} l_{name} vdd_dig 0 sg13g2_buf_1"
                        for name in outputs if name not in ("cal_err", "done"))
    if enable_at is None:
        enable = "dc {vdd_dig}"
    else:
        enable = f"pwl(0 0 {enable_at} 0 {enable_at + 1e-9} {{vdd_dig}})"
    return f"""
* calibration logic, co-simulated
.model sar d_cosim simulation="{bench.COSIM_LIBRARY}" delay=0.2n
.model sample adc_bridge in_low={{vdd_dig/2}} in_high={{vdd_dig/2}} rise_delay=0.1n fall_delay=0.1n
.model drive dac_bridge out_low=0 out_high={{vdd_dig}} t_rise=0.2n t_fall=0.2n
ain [clk_b en_b bias_ok comp] [d_clk d_en d_bias_ok d_comp] sample
asar [d_comp d_bias_ok d_en d_clk] [{digital}] sar
aout [{digital}] [{' '.join('l_' + name for name in outputs)}] drive
{buffers}
Rdone l_done done 1k
Cdone done 0 5f
Rerr l_cal_err cal_err 1k
Cerr cal_err 0 5f

* clock and enable, each from a 50 Ohm source into a kit buffer
Vclk clk_s 0 pulse(0 {{vdd_dig}} 0 0.5n 0.5n 12n 25n)
Rclk clk_s clk_r 50
XCLK clk_b clk_r vdd_dig 0 sg13g2_buf_1
Ven en_s 0 {enable}
Ren en_s en_r 50
XEN en_b en_r vdd_dig 0 sg13g2_buf_1
"""


def calibration_deck(corner, ramp=RAMP, enable_at=ENABLE_AT, end=CAL_END, record="calibration.txt", path=None,
                     draw=False):
    """A calibration of the whole top, or with path (a file of calibration_path) of the calibration path alone.

    The top comes before the bench's logic, so that with mismatch its devices
    get the same draw as in any other deck that puts the top first. With draw
    the log gets the sizes of bench.DRAW_PROBES.
    """
    if path is None:
        circuit = bench.includes(corner)
        top = "* filter top, input held at vcm\n" + bench.top_instance("Vsig sig 0 dc 0")
    else:
        circuit = bench.includes(corner, parents=("ip/replica.spice",)) + f"\n.include {path}"
        top = "* calibration path, the filter core replaced by its line loads\n" + path_instance()

    # reltol 3e-4 against 1e-4 moved the replica's voltage at the deciding strobes
    # by 0.5 mV or less at tt, ss_cold and ff_cold, about 7 mV a code, and saved a
    # fifth of the time
    return f"""system calibration at {corner['corner']}, vdd ramp {ramp * 1e6:g} us
{circuit}
.option method=gear reltol=3e-4

* supplies ramp from zero
Vdd vdd 0 pwl(0 0 {ramp} {{vdd}})
Vdig vdd_dig 0 pwl(0 0 {RAMP} {{vdd_dig}})

{top}
{logic_drivers(enable_at)}
.control
* With the d_cosim and bridge devices in the circuit ngspice lowers trtol from
* its default 7 to 1, which took 2.5 times the time steps for the same result:
* the replica's voltage at each strobe moved by 0.25 mV or less at tt, against
* about 7 mV a code. xtrtol keeps the default of the other benches.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(en_b) v(l_done) v(l_code0) v(l_code1) v(l_code2) v(l_code3) v(l_code4) v(l_code5) v(l_cal_err)
+ v(xtop.rep_p) v(xtop.rep_n) v(xtop.vrp2) v(xtop.vrm2) v(l_pre) v(l_integ) v(l_strobe) v(comp) v(bias_ok) v(vdd) v(vdd_dig) i(vdd) i(vdig)
* The largest step stays at 0.5 ns. On the calibration path at tt, 1 and 2 ns
* took the same CPU time (154 and 158 s against 160 s), because the clock's
* edges set the steps, and at 2 ns the ramp run stopped on 'timestep too small'.
tran 0.1n {end} 0 0.5n
let vrep = v(xtop.rep_p)-v(xtop.rep_n)
let vref = v(xtop.vrp2)-v(xtop.vrm2)
let power = -(v(vdd)*i(vdd)+v(vdd_dig)*i(vdig))
let code0 = v(l_code0)
let code1 = v(l_code1)
let code2 = v(l_code2)
let code3 = v(l_code3)
let code4 = v(l_code4)
let code5 = v(l_code5)
wrdata {record} code0 code1 code2 code3 code4 code5 vrep vref v(en_b) v(l_done) v(l_cal_err) power v(l_pre) v(l_integ) v(l_strobe) v(comp) v(bias_ok)
{bench.draw_control() if draw else ""}
.endc
.end
"""


def calibration_path(loads=None, lines=False):
    """The analog top of ip/molar_leapfrog.spice as subcircuit calibration_path, without its filter core.

    loads maps each bias line of the core to its capacitance to vss and to vdd,
    which take the core's place. With loads None, or with lines, the lines
    become ports as well.
    """
    source = bench.ROOT / "ip/molar_leapfrog.spice"
    text = source.read_text()
    header = re.search(r"^\.subckt molar_leapfrog\b(.*(?:\n\+.*)*)", text, re.M | re.I)
    core = re.search(r"^xcore\b(.*(?:\n\+.*)*)\n", text, re.M | re.I)
    ends = re.search(r"^\.ends molar_leapfrog\b.*$", text, re.M | re.I)
    if not (header and core and ends):
        raise bench.BenchError(f"{source}: no molar_leapfrog subcircuit with an XCORE instance")
    ports = header.group(1).replace("\n+", " ").split()
    nodes = core.group(1).replace("\n+", " ").split()
    if len(nodes) != 16 or nodes[-1].lower() != "filter_core" or tuple(nodes[4:13]) != CORE_LINES:
        raise bench.BenchError(f"{source}: XCORE is not filter_core on the lines {' '.join(CORE_LINES)}")

    # drop the filter's signal ports, which nothing else may use
    body = text[header.end():core.start()] + text[core.end():ends.start()]
    signals = nodes[:4]
    used = [node for node in signals if re.search(rf"(?<![\w.]){node}(?![\w.])", body, re.I)]
    if used or not all(node in ports for node in signals):
        raise bench.BenchError(f"{source}: the core's signal nodes are not top ports alone ({' '.join(used)})")
    ports = [port for port in ports if port not in signals]

    if loads is None or lines:
        ports += [line for line in CORE_LINES if line not in ports]
    if loads is None:
        replacement = "* bias lines brought out in place of the filter core\n"
    else:
        replacement = f"""* filter core left out
* The core's {CORE_UNITS} units are replaced by the capacitance each bias line sees
* into them, to vss and to vdd, from a {LOAD_FREQUENCY / 1e6:g} MHz AC run of one unit
* at this corner's operating point (code {LOAD_CODE}). The core's signal path and
* its supply current are left out, because the calibration sees the core only
* through these lines. The coupling between lines inside the units is left out
* as well, and the loads are those of biased devices, so they overstate the gate
* charge while vdd ramps and the devices are still off. At tt the path calibrated
* to code 18 as the whole top did, the replica's voltage at each strobe within
* 1.9 mV. At ss_cold both ended on code 20, and the strobes agreed within 1.8 mV
* but the first, which read 38 mV low (81 mV above the threshold) because the
* fixed loads slow the lines as they first rise.
"""
        for line in CORE_LINES:
            to_vss, to_vdd = loads[line]
            replacement += f"CL_{line} {line} vss {to_vss:.4g}\nCLD_{line} {line} vdd {to_vdd:.4g}\n"

    return (f"* calibration path, written from {source.name} by benches/system.py\n"
            f".subckt calibration_path {' '.join(ports)}"
            + text[header.end():core.start()] + replacement + text[core.end():ends.start()]
            + ".ends calibration_path\n")


def path_instance(lines=False):
    """calibration_path as XTOP with its reference, and with lines its bias lines on top-level nodes."""
    extra = "".join(" " + line for line in CORE_LINES if line != "vcm") if lines else ""
    return f"""XTOP vcm iref {" ".join("l_" + name for name in bench.LOGIC_PINS)}
+ comp bias_ok vdd vdd_dig 0{extra} calibration_path
Iref vdd iref 20u"""


def load_deck(corner):
    """One unit, wired as a loss unit, on buffered copies of the calibration path's bias lines.

    Each line's source gets the AC stimulus in turn, then the unit's supply;
    the log gets a 'load LINE self|vdd FARAD' line for each.
    """
    probes = "\n".join(f"E_{line} b_{line} 0 {line} 0 1\nV_{line} u_{line} b_{line} dc 0 ac 0"
                       for line in CORE_LINES)
    names = " ".join(CORE_LINES)
    omega = f"(2*pi*{LOAD_FREQUENCY:g})"
    return f"""bias line loads of one filter unit at {corner['corner']}
{bench.includes(corner, parents=("ip/replica.spice",))}
.option method=gear reltol=1e-4
{calibration_path()}
Vdd vdd 0 {{vdd}}
Vdig vdd_dig 0 {{vdd_dig}}

* logic held at mid code, replica idle
{bench.logic_sources(bench.held_levels(LOAD_CODE, bias_on=1, half=0, pre=0, integ=0, strobe=0, az=1))}
{path_instance(lines=True)}
{bench.LATCH_HOLD}

* unit as in the core's loss position
{probes}
Vunit vdd_unit 0 dc {{vdd}} ac 0
XUNIT b a a b cm cm {" ".join("u_" + line for line in CORE_LINES)} vdd_unit 0 ota_unit

.control
foreach line {names}
  alter v_$line ac = 1
  ac lin 1 {LOAD_FREQUENCY:g} {LOAD_FREQUENCY:g}
  let load = -imag(i(v_$line))/{omega}
  echo "load $line self $&load"
  alter v_$line ac = 0
end
alter vunit ac = 1
ac lin 1 {LOAD_FREQUENCY:g} {LOAD_FREQUENCY:g}
foreach line {names}
  let load = imag(i(v_$line))/{omega}
  echo "load $line vdd $&load"
end
.endc
.end
"""


LOAD = re.compile(r"^load (\w+) (self|vdd) (\S+)$", re.M)


def read_loads(log):
    """Each core line's capacitance to vss and to vdd for all the core's units, from a log of load_deck."""
    found = {(line, kind): float(value) for line, kind, value in LOAD.findall(log)}
    if len(found) != 2 * len(CORE_LINES) or any((line, kind) not in found
                                                 for line in CORE_LINES for kind in ("self", "vdd")):
        raise bench.BenchError(f"line loads: {len(found)} of {2 * len(CORE_LINES)} values in the log")
    loads = {}
    for line in CORE_LINES:
        total = found[(line, "self")]
        to_vdd = found[(line, "vdd")]
        if not (0 < total < 10e-12 and -0.25 * total < to_vdd < 1.25 * total):
            raise bench.BenchError(f"line loads: {line} reads {total:.3g} F in all and {to_vdd:.3g} F to vdd")

        # cap the vdd share at the line's own load
        # The vdd coupling of vbx and vcm, whose gates see moving drains, read up to
        # 12% above their own load (under 1 fF a unit). The cap keeps the total.
        to_vdd = min(max(to_vdd, 0.0), total)
        loads[line] = (CORE_UNITS * (total - to_vdd), CORE_UNITS * to_vdd)
    return loads


def filter_deck(corner, code):
    return f"""system filter at code {code}, {corner['corner']}
{bench.includes(corner)}
.option method=gear reltol=1e-4
Vdd vdd 0 {{vdd}}
Vdig vdd_dig 0 {{vdd_dig}}

* logic held at the calibrated code
{bench.held_sources(code)}

* differential input, 200 mV peak
{bench.top_instance(f"Vsig sig 0 dc 0 ac 1 sin(0 0.2 {TONE})")}

.control
set wr_singlescale
set wr_vecnames
op
ac lin 600 0.05meg 60meg
let h = v(outp)-v(outn)
wrdata response.txt h
alter clp c=1e-18
alter cln c=1e-18
ac lin 600 0.05meg 60meg
let h = v(outp)-v(outn)
wrdata response_noload.txt h
alter clp c=1p
alter cln c=1p
tran 0.2n {TONE_END} 0 0.5n
let vout = v(outp)-v(outn)
wrdata tone.txt vout
.endc
.end
"""


def read_calibration(path, vdd_dig, power=True):
    """Calibration time, code and cal_err from a calibration record, and with power
    the mean supply power over its last 200 ns, which must follow done."""
    record = measure.read_wrdata(path)
    time = record.scale
    high = vdd_dig / 2

    column = record.vector
    enable = column("v(en_b)")
    done = column("v(l_done)")
    if not np.any(enable > high):
        raise bench.BenchError("enable never rose")
    if not np.any(done > high):
        raise bench.BenchError("done never rose: calibration did not finish")
    t_enable = time[np.argmax(enable > high)]
    t_done = time[np.argmax(done > high)]
    bits = [column(f"code{bit}")[-1] > high for bit in range(6)]
    found = {
        "cal_time_us": (t_done - t_enable) * 1e6,
        "code": sum(1 << bit for bit, on in enumerate(bits) if on),
        "cal_err": int(column("v(l_cal_err)")[-1] > high),
    }
    if power:
        end = time[-1]
        if t_done > end - POWER_WINDOW:
            raise bench.BenchError(f"done came at {t_done * 1e6:.3f} us, too late to read the power after it")
        window = time >= end - POWER_WINDOW
        mean = np.trapezoid(column("power")[window], time[window]) / (time[window][-1] - time[window][0])
        found["power_mw"] = mean * 1e3
    return found


PRECHARGE_READ = 1e-9  # before pre falls and the window opens


def precharge_errors(path, vdd_dig):
    """The replica's precharge error against -2 V_R at each of the search's six windows, in %, or fail."""
    record = measure.read_wrdata(path)
    time, pre = record.scale, record.vector("v(l_pre)")
    vrep, vref = record.vector("vrep"), record.vector("vref")
    high = vdd_dig / 2
    falls = np.nonzero((pre[:-1] > high) & (pre[1:] <= high))[0]
    if len(falls) != 6:
        raise bench.BenchError(f"{path}: pre falls {len(falls)} times, not once a bit")
    errors = []
    for fall in falls:
        at = time[fall] - PRECHARGE_READ
        precharge, threshold = np.interp(at, time, vrep), np.interp(at, time, vref)
        if threshold <= 0:
            raise bench.BenchError(f"{path}: V_R span {threshold:.4g} V at {at * 1e6:.3f} us")
        errors.append(100 * (precharge + threshold) / threshold)
    return errors


def calibrate(corner):
    """The normal calibration at the corner, run and read."""
    if not bench.COSIM_LIBRARY.exists():
        raise bench.BenchError(f"{bench.COSIM_LIBRARY} is missing; run make cosim")
    bench.run(calibration_deck(corner), corner["dir"], "calibration")
    return read_calibration(corner["dir"] / "calibration.txt", corner["vdd_dig"])


def run_system():
    corner = bench.environment()
    folder = corner["dir"]
    found = calibrate(corner)
    print(f"system: calibrated to code {found['code']}", file=sys.stderr, flush=True)

    bench.run(filter_deck(corner, found["code"]), folder, "filter", presolve=True)
    frequency, response = measure.ac_response(measure.read_wrdata(folder / "response.txt"))
    figures = dict(found)
    figures.update(measure.measure_ac(frequency, response))
    frequency, response = measure.ac_response(measure.read_wrdata(folder / "response_noload.txt"))
    figures["fc_error_noload_pct"] = measure.measure_ac(frequency, response)["fc_error_pct"]
    time, value = measure.transient_signal(measure.read_wrdata(folder / "tone.txt"))
    settled = time >= TONE_END - TONE_PERIODS / TONE - 1e-9
    figures["thd_dbc"] = measure.thd_dbc(time[settled], value[settled], TONE)

    for name, value in figures.items():
        bench.figure(name, value)


PATH_FILE = "calibration_path.spice"
PATH_LINES_FILE = "calibration_path_lines.spice"


def path_with_loads(corner, folder, name):
    """The calibration path written into folder, with the line loads of the core read from one unit.

    A second file, PATH_LINES_FILE, holds the same path with its bias lines
    brought out as ports as well, for a bench that hangs a test unit on them.
    """
    loads = read_loads(bench.run(load_deck(corner), folder, "loads", presolve=True))
    for line, (to_vss, to_vdd) in loads.items():
        print(f"{name}: {line} loaded with {to_vss * 1e12:.3f} pF to vss and {to_vdd * 1e12:.3f} pF to vdd",
              file=sys.stderr, flush=True)
    (folder / PATH_LINES_FILE).write_text(calibration_path(loads, lines=True))
    path = folder / PATH_FILE
    path.write_text(calibration_path(loads))
    return path


def path_code(corner, folder, name, draw=False):
    """The code cal_sar finds in a normal calibration on the calibration path, or fail on cal_err.

    With draw, the drawn sizes of bench.DRAW_PROBES are returned as well.
    """
    if not bench.COSIM_LIBRARY.exists():
        raise bench.BenchError(f"{bench.COSIM_LIBRARY} is missing; run make cosim")
    path = path_with_loads(corner, folder, name)
    log = bench.run(calibration_deck(corner, path=path, draw=draw), folder, "calibration")
    found = read_calibration(folder / "calibration.txt", corner["vdd_dig"], power=False)
    if found["cal_err"]:
        raise bench.BenchError(f"{name}: cal_err on the calibration path, code {found['code']}")
    print(f"{name}: cal_sar found code {found['code']} on the calibration path", file=sys.stderr, flush=True)
    if draw:
        return found["code"], bench.read_draw(log, name)
    return found["code"]


def _run_one(job):
    deck, folder, name = job
    return bench.run(deck, folder, name)


def run_ramp_case():
    """The normal calibration and the ramp case, on the calibration path, in two parallel runs.

    Each run has its own folder under the bench's. Their codes and difference are printed.
    """
    corner = bench.environment()
    folder = corner["dir"]
    if not bench.COSIM_LIBRARY.exists():
        raise bench.BenchError(f"{bench.COSIM_LIBRARY} is missing; run make cosim")

    path = path_with_loads(corner, folder, "ramp")

    # run both calibrations at once
    jobs = [
        (calibration_deck(corner, path=path), folder / "normal", "calibration"),
        (calibration_deck(corner, ramp=SLOW_RAMP, enable_at=None, end=SLOW_END, record="ramp.txt",
                          path=path), folder / "ramp", "calibration_ramp"),
    ]
    for _, run_folder, _ in jobs:
        run_folder.mkdir(exist_ok=True)
    with multiprocessing.get_context("fork").Pool(len(jobs)) as pool:
        results = [pool.apply_async(_run_one, (job,)) for job in jobs]
        errors = []
        for result in results:
            try:
                result.get()
            except bench.BenchError as error:
                errors.append(str(error))
    if errors:
        raise bench.BenchError("; ".join(errors))

    try:
        normal = read_calibration(folder / "normal" / "calibration.txt", corner["vdd_dig"])
    except bench.BenchError as error:
        raise bench.BenchError(f"normal run: {error}") from error
    try:
        ramp = read_calibration(folder / "ramp" / "ramp.txt", corner["vdd_dig"], power=False)
    except bench.BenchError as error:
        raise bench.BenchError(f"ramp run: {error}") from error
    print(f"ramp: normal run done {normal['cal_time_us']:.3f} us after en, ramp run"
          f" {ramp['cal_time_us']:.3f} us after en", file=sys.stderr, flush=True)
    bench.figure("code", normal["code"])
    bench.figure("code_ramp", ramp["code"])
    bench.figure("cal_err_ramp", ramp["cal_err"])
    bench.figure("code_difference", abs(ramp["code"] - normal["code"]))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramp-case", action="store_true",
                        help="the normal calibration against one with a 10 us vdd ramp and en high from time 0")
    arguments = parser.parse_args()
    bench.main(run_ramp_case if arguments.ramp_case else run_system)
