#!/usr/bin/env python3
"""Budget of the OTA unit at the four corners, on ideal bias or on bias_gen."""

import argparse
import os
import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from leapfrog import bench, measure  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
CORNERS = {
    "tt": ("tt", "typ", 27, 3.3, 1.75),
    "ss_cold": ("ss", "wcs", -40, 3.0, 1.85),
    "ss_hot": ("ss", "wcs", 125, 3.0, 1.75),
    "ff_cold": ("ff", "bcs", -40, 3.6, 1.70),
}

# Calibration holds g/C, and the cap corners move cap_cmim by 10%.
G_NOMINAL = 120e-6
CAP_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
# 74 uA, so that with iref 5% low the PMOS cascode still keeps about 4 uA at ss_hot
# when the unit delivers 66 uA (132 uS times 0.5 V)
FOLD_CURRENT = 74e-6
FIXED_PMOS_CURRENT = 20e-6
REFERENCE_RATIO = 0.1
SINK_OFFSET_V = 0.6
CASCODE_OFFSET_V = 0.55
SWING_V = 0.25
HD3_PEAK_V = 0.2
# MR and every diode of the chain below its top one run in triode by design
TRIODE = ("xmr1a", "xmr1b", "xmr2a", "xmr2b", "xmrdb", "xmrdc", "xmrdd", "xmrde", "xmrdf")
FREQUENCY = 25e6
MISMATCH_SEED = 1000
INIT = ROOT / "build/unit_budget_init"
UNIT = ROOT / "ip/ota_unit.spice"
BIAS_GEN = ROOT / "ip/bias_gen.spice"
DEVICES = {f"x{name.lower()}": kind for name, kind in
           re.findall(r"^X(\S+) .*?sg13_hv_([np])mos", UNIT.read_text(), re.M)}
IREF = 20e-6
VDD_DIG = 1.2
# every port of bias_gen by name; the block's supply has its own branch, to read its current
BIAS_GEN_NETS = {port: port for port in ("iref", "en", "vbn", "vbp", "vbs", "vbx", "vbpr", "vbrn", "vcm", "vbnc",
                                         "vbpc", "vrp2", "vrp1", "vrm1", "vrm2", "iref_dac", "bias_ok", "vdd_dig")}
BIAS_GEN_NETS.update(pd="0", vdd="vddr", vss="0")
BENCH_LOAD_A = 10e-6
LOADS = {"": 0.0, "sink": BENCH_LOAD_A, "source": -BENCH_LOAD_A}
STABILITY_LOADS_F = (10e-12, 1e-12)
SETTINGS = {"bias": "ideal", "vdd": {}, "probe": False, "iref": 1.0}


def supply_voltage(corner):
    return SETTINGS["vdd"].get(corner, CORNERS[corner][3])


def replica_devices():
    """Name and type of every transistor in bias_gen, read from its file."""
    found = re.findall(r"^X(\S+) .*?sg13_hv_([np])mos", BIAS_GEN.read_text(), re.M)
    return {f"x{name.lower()}": kind for name, kind in found}


def bias_gen_instance(path=BIAS_GEN):
    """The bias_gen instance, its ports connected by name from the subcircuit line."""
    found = re.search(r"^\.subckt bias_gen (.*)$", path.read_text(), re.M | re.I)
    if not found:
        raise RuntimeError(f"no subcircuit bias_gen in {path}")
    ports = found.group(1).split()
    unknown = [port for port in ports if port not in BIAS_GEN_NETS]
    if unknown:
        raise RuntimeError(f"bias_gen ports {unknown} have no net in the budget deck")
    return "XB " + " ".join(BIAS_GEN_NETS[port] for port in ports) + " bias_gen"


def header(corner):
    mos, passive, temp, _, _ = CORNERS[corner]
    vdd = supply_voltage(corner)
    return "\n".join([f".lib {MODELS}/cornerMOSlv.lib mos_{mos}", f".lib {MODELS}/cornerMOShv.lib mos_{mos}",
                      f".lib {MODELS}/cornerRES.lib res_{passive}", f".lib {MODELS}/cornerCAP.lib cap_{passive}",
                      ".option method=gear rshunt=1e10", f".temp {temp}", f".param vdd={vdd}"])


def bias(i1, cmfb, netlist=BIAS_GEN):
    """Bias lines of the unit from ideal currents or from bias_gen; without the cmfb, a diode holds cmi."""
    lines = f"""* vbn from an ideal I1, as the DAC's master
Ibn vdd vbn {i1}
XDN vbn vbn 0 0 sg13_hv_nmos w=72u l=3u ng=16"""
    if SETTINGS["bias"] == "replica":
        lines += f"""

* bias_gen on its own supply branch
Iref vdd iref {SETTINGS["iref"] * IREF:.6g}
Ven en 0 {{vdd}}
Vdig vdd_dig 0 {VDD_DIG}
XDAC iref_dac iref_dac vdd vdd sg13_hv_pmos w=34u l=4u ng=17
Vbias vddr vdd 0
{bias_gen_instance(netlist)}"""
    else:
        lines += f"""

* other lines from ideal currents
Ibs vdd vbs {SETTINGS["iref"] * FOLD_CURRENT:.6g}
XDS vbs vbs 0 0 sg13_hv_nmos w=28u l=1u ng=4
Ibx vbx 0 {SETTINGS["iref"] * FIXED_PMOS_CURRENT:.6g}
XDX vbx vbx vdd vdd sg13_hv_pmos w=4.34u l=0.5u
Ibr vbpr 0 {REFERENCE_RATIO * i1}
XDR vbpr vbpr vdd vdd sg13_hv_pmos w=16u l=8u ng=4
Ibrn vdd vbrn {REFERENCE_RATIO * i1}
XDRN vbrn vbrn 0 0 sg13_hv_nmos w=24u l=12u ng=4
Ibp vbp 0 {i1}
XDP vbp vbp vdd vdd sg13_hv_pmos w=33.7u l=1u ng=4
Vsink sink 0 {SINK_OFFSET_V}
Ebnc vbnc sink vbs 0 1
Vcasc casc 0 {-CASCODE_OFFSET_V}
Ebpc vbpc casc vbp 0 1"""
    if not cmfb:
        lines += f"""
Icmi cmi 0 {SETTINGS["iref"] * FOLD_CURRENT:.6g}
XDC cmi cmi vdd vdd sg13_hv_pmos w=15.2u l=0.5u ng=2"""
    return lines


def device_lines(tag):
    lines = []
    for device, kind in DEVICES.items():
        path = f"@n.xu.{device}.nsg13_hv_{kind}mos"
        lines += [f"let vds = {path}[vds]", f"let vdss = {path}[vdss]", f"let ids = {path}[ids]",
                  f'echo "device {tag} {device} $&vds $&vdss $&ids"']
    return "\n".join(lines)


def unit_netlist(folder, only):
    """The unit; with a set of device names, a copy in folder where the others are drawn without mismatch."""
    if only is None:
        return UNIT
    text = UNIT.read_text()
    names = {device.lower() for device in only}
    unknown = names - set(DEVICES)
    if unknown:
        raise ValueError(f"no device {sorted(unknown)} in the unit")
    text = re.sub(r"^(X(\S+) .*?sg13_hv_[np]mos [^;]*?)(\s*;.*)?$",
                  lambda m: m.group(0) if m.group(2).lower() in {n[1:] for n in names}
                  else f"{m.group(1)} mm_ok=0{m.group(3) or ''}", text, flags=re.M)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ota_unit.spice"
    path.write_text(text)
    return path


def common_mode(corner):
    """The vcm line: a fixed source, or bias_gen's buffer, which the deck only loads."""
    if SETTINGS["bias"] == "replica":
        return "* vcm from bias_gen's buffer\nIload vcm 0 dc 0 ac 0"
    return f"Vcm vcm 0 {CORNERS[corner][4]}"


def bias_readings():
    lines = ['echo "levels $&v(vcm) $&v(vbpc) $&v(vbnc) $&v(vbp) $&v(vbs) $&v(vbn) $&v(vbx)"']
    if SETTINGS["bias"] == "replica":
        lines += ["let bias_supply = -i(vbias)", 'echo "bias_gen $&bias_supply"']
    if SETTINGS["probe"]:
        for name, kind in replica_devices().items():
            path = f"@n.xb.{name}.nsg13_hv_{kind}mos"
            lines += [f'echo "current {name} $&{path}[ids] $&{path}[vds] $&{path}[vdss]"']
    return lines


def output_resistance():
    """vcm under the bench load either way, and the buffer's small-signal output resistance at 1 kHz."""
    lines = []
    for name, load in LOADS.items():
        if name:
            lines += [f"alter iload dc = {load}", "op", f'echo "buffer {name} $&v(vcm)"']
    lines += ["alter iload dc = 0", "op", "alter vd ac = 0", "alter iload ac = 1", "ac lin 1 1k 1k",
              "let rout = mag(v(vcm))", 'echo "rout $&rout"', "alter iload ac = 0", "alter vd ac = 1"]
    return "\n".join(lines)


def deck(corner, i1, full, seed=None, unit_path=UNIT):
    control = ["op", "let supply = -i(vunit)", 'echo "supply $&supply"', *bias_readings(), "ac lin 1 1k 1k",
               "let g = real(i(vop)-i(von))/2", 'echo "g $&g"']
    if full:
        control += [device_lines("balance"),
                    f"ac lin 1 {FREQUENCY} {FREQUENCY}", "let gf = (i(vop)-i(von))/2",
                    "let gr = real(gf)", "let gi = imag(gf)", f"let cin = imag(i(viip))/(2*pi*{FREQUENCY}*0.5)",
                    'echo "fast $&gr $&gi $&cin"',
                    "alter vd ac = 0", "alter vos ac = 1", "ac lin 1 1k 1k", "let gout = real(i(vop))",
                    'echo "conductance $&gout"', f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                    f"let cout = -imag(i(vop))/(2*pi*{FREQUENCY})", 'echo "capacitance $&cout"',
                    "alter vos ac = 0", "alter vd ac = 1"]
        if SETTINGS["bias"] == "replica":
            control += [output_resistance()]
        for name, shift in (("low", -0.1), ("high", 0.1)):
            control += [f"alter vic dc = {shift}", "op", "ac lin 1 1k 1k", "let g = real(i(vop)-i(von))/2",
                        f'echo "common {name} $&g"']
        control += ["alter vic dc = 0", f"dc vd {-1.5 * HD3_PEAK_V} {1.5 * HD3_PEAK_V} 0.005",
                    "let iout = (i(vop)-i(von))/2", "set wr_singlescale", "set wr_vecnames", "wrdata transfer.txt iout"]
        loads = LOADS if SETTINGS["bias"] == "replica" else {"": 0.0}
        for name, load in loads.items():
            if name:
                control += [f"alter iload dc = {load}"]
            for sign_in in (1, -1):
                for sign_out in (1, -1):
                    control += [f"alter vd dc = {2 * SWING_V * sign_in}", f"alter vos dc = {SWING_V * sign_out}", "op",
                                device_lines(f"swing{sign_in:+d}{sign_out:+d}{name}")]
    body = "\n".join(control)
    text = f"""ota_unit budget at {corner}
{header(corner)}
{f".include {BIAS_GEN}" if SETTINGS["bias"] == "replica" else ""}
.include {unit_path}
Vdd vdd 0 {{vdd}}

{bias(i1, cmfb=False)}

* the unit on its own supply branch, to read its current
* cmo has a net of its own and cmi is held by the diode, so the unit runs with its cmfb open.
Vunit vddu vdd 0
XU inp inn outp outn cmo cmi vbp vbn vbs vbx vbnc vbpc vbpr vbrn vcm vddu 0 ota_unit

* inputs around vcm
{common_mode(corner)}
Vic vic 0 0
Vd vd 0 dc 0 ac 1
Eci ci 0 vcm vic 1
Eip inpx ci vd 0 0.5
Ein innx ci vd 0 -0.5
Viip inpx inp 0
Viin innx inn 0

* outputs held around vcm
Vos vos 0 0
Eco co 0 vcm 0 1
Eop po co vos 0 1
Eon pn co vos 0 -1
Vop outp po 0
Von outn pn 0

.control
{body}
.endc
.end
"""
    if seed is not None:
        # draw the unit's devices only, so the spread is its own
        text = text.replace(f"cornerMOShv.lib mos_{CORNERS[corner][0]}", f"cornerMOShv.lib mos_{CORNERS[corner][0]}_mismatch")
        text = text.replace(".option method=gear", f".option seed={seed} method=gear")
        text = re.sub(r"^(X(DN|DS|DX|DR|DRN|DP|DC) .*)$", r"\1 mm_ok=0", text, flags=re.M)
    return text


def run(folder, name, text):
    """Run a deck through the benches' runner, with a start-up file that loads the kit's models."""
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {path}" for path in sorted((PDK / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    INIT.mkdir(parents=True, exist_ok=True)
    wanted = "\n".join(init) + "\n"
    path = INIT / ".spiceinit"
    if not path.exists() or path.read_text() != wanted:
        # written aside and moved in, so that a parallel run never reads it half written
        scratch = INIT / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        scratch.write_text(wanted)
        os.replace(scratch, path)
    os.environ["SPICE_USERINIT_DIR"] = str(INIT)
    return bench.run(text, folder, name)


def numbers(log, key):
    found = re.search(rf"^{key} (.*)$", log, re.M)
    if not found:
        raise RuntimeError(f"no '{key}' line in the log")
    values = [float(token) for token in found.group(1).split()]
    if not np.all(np.isfinite(values)):
        raise RuntimeError(f"'{key}' is not finite")
    return values


def transconductance(folder, corner, i1):
    return numbers(run(folder, f"g_{1e6 * i1:.2f}", deck(corner, i1, False)), "g")[0]


def loop_copy(path):
    """Write a copy of bias_gen with XBF's gate on a node of its own, driven from vcm by Vloop."""
    text = BIAS_GEN.read_text()
    text, count = re.subn(r"^(XBF \S+) vcm ", r"\1 loop ", text, flags=re.M)
    if count != 1:
        raise RuntimeError("no feedback device XBF gated by vcm in bias_gen")
    text, count = re.subn(r"^\.ends bias_gen", "Vloop loop vcm dc 0 ac 1\n.ends bias_gen", text, flags=re.M)
    if count != 1:
        raise RuntimeError("no end of the subcircuit bias_gen")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def stability(corner, i1, load, folder):
    """Phase margin and unity frequency of the vcm buffer loop with load on vcm.

    The loop is broken at the feedback gate (XBF) of a copy of bias_gen, where a
    series source injects; the gate draws no current, so -v(vcm)/v(loop) is the loop gain."""
    name = f"loop_{1e12 * load:.0f}pf"
    copy = loop_copy(folder / f"{name}_bias_gen.spice")
    deck_text = f"""vcm buffer loop at {corner}
{header(corner)}
.include {copy}
Vdd vdd 0 {{vdd}}

{bias(i1, cmfb=False, netlist=copy)}

* gate load of the units
Cload vcm 0 {load}
Iload vcm 0 0

.control
op
ac dec 40 1k 10g
let loop = -v(vcm)/v(xb.loop)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt loop
.endc
.end
"""
    run(folder, name, deck_text)
    record = measure.read_wrdata(folder / f"{name}.txt")
    loop = record.vector("loop")
    return measure.pm_deg(record.scale, loop), 1e-6 * measure.first_crossing_hz(record.scale, loop)


def calibrate(corner, folder):
    """I1 that gives this corner's target g, from a grid and two refinements."""
    target = G_NOMINAL * CAP_SCALE[CORNERS[corner][1]]
    print(f"{corner}: setting I1 for g = {1e6 * target:.0f} uS", file=sys.stderr, flush=True)
    grid = np.array([20e-6, 40e-6, 70e-6, 110e-6, 160e-6, 230e-6])
    values = np.array([transconductance(folder, corner, i1) for i1 in grid])
    if np.any(np.diff(values) <= 0) or not values[0] < target < values[-1]:
        raise RuntimeError(f"{corner}: g does not rise through the target over the I1 grid")
    i1 = float(np.interp(target, values, grid))
    for _ in range(2):
        i1 *= (target / transconductance(folder, corner, i1)) ** 2
    return i1


def characterise(corner, out):
    folder = out / corner
    i1 = calibrate(corner, folder)
    print(f"{corner}: characterising at I1 = {1e6 * i1:.1f} uA", file=sys.stderr, flush=True)
    log = run(folder, "full", deck(corner, i1, True))
    (g,) = numbers(log, "g")
    real, imag, cin = numbers(log, "fast")
    (gout,) = numbers(log, "conductance")
    (cout,) = numbers(log, "capacitance")
    (low,) = numbers(log, "common low")
    (high,) = numbers(log, "common high")
    (supply,) = numbers(log, "supply")
    record = measure.read_wrdata(folder / "transfer.txt")
    readings = re.findall(r"^device (\S+) (\S+) (\S+) (\S+) (\S+)$", log, re.M)
    cases = 1 + 4 * (len(LOADS) if SETTINGS["bias"] == "replica" else 1)
    if len(readings) != cases * len(DEVICES):
        raise RuntimeError(f"{corner}: {len(readings)} device readings, expected {cases * len(DEVICES)}")
    headroom = [(abs(float(vds)) - abs(float(vdss)), device, tag) for tag, device, vds, vdss, _ in readings
                if device not in TRIODE and tag.startswith("swing")]
    least = min(headroom)

    # write each device's least headroom, for the sizing
    table = {}
    for value, device, tag in headroom:
        if device not in table or value < table[device][0]:
            table[device] = (value, tag)
    (folder / "headroom.txt").write_text("".join(f"{device} {value:+.3f} {tag}\n" for device, (value, tag) in table.items()))
    vcm, vbpc, vbnc, *_ = numbers(log, "levels")
    extra = {"vdd": supply_voltage(corner), "vcm": vcm, "vbpc": vbpc, "vbnc": vbnc}
    if SETTINGS["bias"] == "replica":
        (bias_supply,) = numbers(log, "bias_gen")
        (vcm_sink,) = numbers(log, "buffer sink")
        (vcm_source,) = numbers(log, "buffer source")
        (rout,) = numbers(log, "rout")
        extra.update(bias_gen_ua=1e6 * bias_supply, rout_ohm=rout,
                     vcm_sink_mv=1e3 * (vcm_sink - vcm), vcm_source_mv=1e3 * (vcm_source - vcm))
        for load in STABILITY_LOADS_F:
            extra[f"pm_{1e12 * load:.0f}pf_deg"], extra[f"unity_{1e12 * load:.0f}pf_mhz"] = stability(corner, i1, load, folder)

    # the pmos cascodes carry the fold current less the signal
    cascode = {tag: abs(float(ids)) for tag, device, _, _, ids in readings if device == "xmpc1"}
    starved = min(value for tag, value in cascode.items() if tag.startswith("swing")) / cascode["balance"]
    return {
        "corner": corner, "i1_ua": 1e6 * i1, "g_us": 1e6 * g,
        "hd3_dbc": measure.static_hd3_dbc(record.scale, record.vector("iout"), HD3_PEAK_V),
        "gain_db": 20 * np.log10(2 * g / abs(gout)),
        "excess_deg": float(np.degrees(np.arctan2(imag, real))),
        "common_low_pct": 100 * (low / g - 1), "common_high_pct": 100 * (high / g - 1),
        "cin_ff": 1e15 * cin, "cout_ff": 1e15 * cout,
        "headroom_v": least[0], "headroom_device": least[1], "cascode_least_ratio": starved,
        "unit_supply_ua": 1e6 * supply, **extra,
    }


def spread(draws, out, jobs, only=None, corner="tt"):
    """Sigma of g over fixed-seed mismatch draws of the unit at one corner, at its calibrated I1, in percent.

    With a set of device names, only those devices are drawn."""
    i1 = calibrate(corner, out / "nominal")
    path = unit_netlist(out, only)
    print(f"{corner}: {draws} mismatch draws at I1 = {1e6 * i1:.1f} uA", file=sys.stderr, flush=True)
    with ThreadPoolExecutor(jobs) as pool:
        values = np.array(list(pool.map(
            lambda seed: numbers(run(out / f"draw{seed}", "draw", deck(corner, i1, False, seed, path)), "g")[0],
            range(MISMATCH_SEED, MISMATCH_SEED + draws))))
    return float(100 * values.std(ddof=1) / values.mean())


def print_rows(results, path=None):
    rows = [" ".join(f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
                     for key, value in result.items()) for result in results]
    for row in rows:
        print(row, flush=True)
    if path is not None:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("".join(f"{row}\n" for row in rows))


def cpu_seconds():
    """CPU time of every ngspice run of this process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/unit_budget")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--mismatch", type=int, metavar="DRAWS", help="print the sigma of g over this many draws at one corner")
    parser.add_argument("--only", nargs="+", metavar="DEVICE", help="with --mismatch, draw only these devices")
    parser.add_argument("--bias", choices=("ideal", "replica"), default="ideal",
                        help="ideal offsets and fixed vcm, or the lines of ip/bias_gen.spice")
    parser.add_argument("--probe", action="store_true", help="log bias_gen's currents and levels")
    parser.add_argument("--corner", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--vdd", type=float, help="supply for the chosen corners instead of their own")
    parser.add_argument("--iref", type=float, default=1.0,
                        help="scale of iref and of the lines taken from it (fold, vbx); I1 is set by calibration")
    args = parser.parse_args()
    if args.jobs > 2:
        parser.error("at most two ngspice runs at a time")
    args.out = args.out.resolve()
    SETTINGS["bias"] = args.bias
    SETTINGS["probe"] = args.probe
    if not 0.5 < args.iref < 1.5:
        parser.error("--iref is a scale near 1")
    SETTINGS["iref"] = args.iref
    if args.vdd is not None:
        SETTINGS["vdd"] = {corner: args.vdd for corner in args.corner}
    if args.mismatch and args.bias == "replica":
        parser.error("--mismatch runs on the ideal bias only")
    if args.only and not args.mismatch:
        parser.error("--only needs --mismatch")
    if args.mismatch:
        if args.mismatch < 2:
            parser.error("--mismatch needs two draws or more")
        if len(args.corner) != 1:
            parser.error("--mismatch runs at one corner; name it with --corner")
        (corner,) = args.corner
        sigma = spread(args.mismatch, args.out / "mismatch" / corner, args.jobs, args.only, corner)
        print_rows([{"corner": corner, "g_sigma_pct": sigma, "draws": args.mismatch}],
                   args.out / "mismatch" / corner / "sigma.txt")
        print(f"ngspice took {cpu_seconds():.0f} CPU seconds in all", file=sys.stderr, flush=True)
        return
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda corner: characterise(corner, args.out), args.corner))
    print_rows(results, args.out / f"budget_{args.bias}.txt")
    print(f"ngspice took {cpu_seconds():.0f} CPU seconds in all", file=sys.stderr, flush=True)


if __name__ == "__main__":
    main()
