#!/usr/bin/env python3
"""System bench: power-up, calibration by cal_sar, then the filter at the found code."""

import argparse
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
# in the normal run. At tt bias_ok tripped near 2.1 V and done came at 9.5 us.
SLOW_RAMP = 10e-6
SLOW_END = 9.8e-6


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


def calibration_deck(corner, ramp=RAMP, enable_at=ENABLE_AT, end=CAL_END, record="calibration.txt"):
    # reltol 3e-4 against 1e-4 moved the replica's voltage at the deciding strobes
    # by 0.5 mV or less at tt, ss_cold and ff_cold, about 7 mV a code, and saved a
    # fifth of the time
    return f"""system calibration at {corner['corner']}, vdd ramp {ramp * 1e6:g} us
{bench.includes(corner)}
.option method=gear reltol=3e-4

* supplies ramp from zero
Vdd vdd 0 pwl(0 0 {ramp} {{vdd}})
Vdig vdd_dig 0 pwl(0 0 {RAMP} {{vdd_dig}})
{logic_drivers(enable_at)}

* filter top, input held at vcm
{bench.top_instance("Vsig sig 0 dc 0")}
.control
* With the d_cosim and bridge devices in the circuit ngspice lowers trtol from
* its default 7 to 1, which took 2.5 times the time steps for the same result:
* the replica's voltage at each strobe moved by 0.25 mV or less at tt, against
* about 7 mV a code. xtrtol keeps the default of the other benches.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(en_b) v(l_done) v(l_code0) v(l_code1) v(l_code2) v(l_code3) v(l_code4) v(l_code5) v(l_cal_err)
+ v(xtop.rep_p) v(xtop.rep_n) v(l_pre) v(l_integ) v(l_strobe) v(comp) v(vdd) v(vdd_dig) i(vdd) i(vdig)
tran 0.1n {end} 0 0.5n
let vrep = v(xtop.rep_p)-v(xtop.rep_n)
let power = -(v(vdd)*i(vdd)+v(vdd_dig)*i(vdig))
let code0 = v(l_code0)
let code1 = v(l_code1)
let code2 = v(l_code2)
let code3 = v(l_code3)
let code4 = v(l_code4)
let code5 = v(l_code5)
wrdata {record} code0 code1 code2 code3 code4 code5 vrep v(en_b) v(l_done) v(l_cal_err) power v(l_pre) v(l_integ) v(l_strobe) v(comp)
.endc
.end
"""


def filter_deck(corner, code):
    sources = bench.logic_sources(bench.held_levels(code, bias_on=1, half=1, pre=0, integ=0, strobe=0, az=1))
    return f"""system filter at code {code}, {corner['corner']}
{bench.includes(corner)}
.option method=gear reltol=1e-4
Vdd vdd 0 {{vdd}}
Vdig vdd_dig 0 {{vdd_dig}}

* logic held at the calibrated code
{sources}
{bench.nodeset(corner)}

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

    bench.run(filter_deck(corner, found["code"]), folder, "filter")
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


def run_ramp_case():
    """The normal calibration and the ramp case, each in its own run; their codes and difference."""
    corner = bench.environment()
    folder = corner["dir"]
    normal = calibrate(corner)
    bench.run(calibration_deck(corner, ramp=SLOW_RAMP, enable_at=None, end=SLOW_END, record="ramp.txt"),
              folder, "calibration_ramp")
    ramp = read_calibration(folder / "ramp.txt", corner["vdd_dig"], power=False)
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
