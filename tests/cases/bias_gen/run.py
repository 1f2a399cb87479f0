#!/usr/bin/env python3
"""Lines, start-up and vcm loop of bias_gen on the load of 25 folded units at four corners."""

import argparse
import importlib.util
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from leapfrog import measure  # noqa: E402

spec = importlib.util.spec_from_file_location("budget", ROOT / "scripts/unit/budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)

BLOCK = ROOT / "ip/bias_gen.spice"
UNIT = ROOT / "ip/ota_unit.spice"
I1 = {"tt": 75e-6, "ss_cold": 77e-6, "ss_hot": 137e-6, "ff_cold": 48e-6}
IREF = 20e-6
VDD_DIG = 1.2
LINES = ("vbp", "vbs", "vbx", "vbpr", "vbrn", "vcm", "vbpc", "vbnc")
RECORDED = ("vbn", *LINES, "vrp2", "vrm2")
NMOS_LINES = ("vbn", "vbs", "vbrn", "vbnc")
SETTLE_V = 5e-3
SETTLE_LIMIT_S = 0.7e-6
DRIFT_LIMIT_V = 1e-3
RECORD_S = 2.5e-6
DRIFT_WINDOW_S = 0.5e-6
LOOP_LOADS_F = (10e-12, 1e-12)
PHASE_MARGIN_DEG = 45
PORTS = "iref en pd vbn vbp vbs vbx vbpr vbrn vcm vbnc vbpc vrp2 vrp1 vrm1 vrm2 iref_dac bias_ok vddb vdd_dig 0"
REPLICA_PORTS = "vbn vbp vbs vbx vcm vbpc vbnc vdd vss"
OFF_NETS = {"en", "enb", "pd", "pdb"}


def replica_text(text):
    """The cascode lines, the vcm window and its buffer of bias_gen, without their off switches, as bias_replica."""
    found = re.search(r"^\* vbpc,.*?(?=^\* vcm slew assist)", text, re.M | re.S)
    if not found:
        raise RuntimeError("no section from vbpc to the vcm slew assist in bias_gen")
    body = [line for line in found.group(0).splitlines() if not line.startswith("XOFF")]
    for line in body:
        if line.startswith("X") and OFF_NETS & set(line.split(";")[0].split()[1:]):
            raise RuntimeError(f"bias_replica would leave a control net open: {line}")
    return "\n".join(["* bias_gen replica cut from the block", "", f".subckt bias_replica {REPLICA_PORTS}",
                      *body, ".ends bias_replica", ""])


def write_replica(folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "bias_replica.spice"
    path.write_text(replica_text(BLOCK.read_text()))
    return path


# every saturated device of the replica (its tail copy XMAT runs in triode), and of the block's own mirrors and followers
REPLICA = [name.lower() for name in re.findall(r"^X(M\S+|B[TFALOS]\S*) ", replica_text(BLOCK.read_text()), re.M)
           if name != "MAT"]
OWN = ("mn1", "mn2", "mn3", "mn5", "mp3", "mp4", "mtp", "mtr", "mrd", "mrb", "msf", "msd", "msb", "vf", "vd", "wt", "wa")


def device_kind(text, name):
    found = re.search(rf"^X{name} .*?sg13_hv_([np])mos", text, re.M | re.I)
    return found.group(1)


def header(corner, i1):
    return "\n".join([budget.header(corner), f".param i1={i1} iref={IREF}"])


def includes(folder, block=BLOCK, units=True):
    """The block, and with units the 25 loads and the replica, both written into folder."""
    files = [block]
    if units:
        files = [UNIT, block, write_replica(folder), write_loads(folder)]
    return "\n".join(f".include {path}" for path in files)


def supplies(enable):
    return f"""Vdd vdd 0 {{vdd}}
Vdig vdd_dig 0 {VDD_DIG}
Ven en 0 {enable}
Vpd pd 0 0
Vsense vddb vdd 0
XBIAS {PORTS} bias_gen"""


def headroom_lines():
    text = BLOCK.read_text()
    lines = []
    for name in (*REPLICA, *OWN):
        path = f"@n.xbias.x{name}.nsg13_hv_{device_kind(text, name)}mos"
        lines += [f"let vds = {path}[vds]", f"let vdss = {path}[vdss]", f'echo "headroom x{name} $&vds $&vdss"']
    for name, kind in budget.DEVICES.items():
        if name not in budget.TRIODE:
            path = f"@n.xl1.xu.{name}.nsg13_hv_{kind}mos"
            lines += [f"let vds = {path}[vds]", f"let vdss = {path}[vdss]", f'echo "unit {name} $&vds $&vdss"']
    return "\n".join(lines)


def dc_deck(corner, i1, folder):
    unit = "@n.xl1.xu"
    return f"""bias_gen lines at {corner}
{header(corner, i1)}
{includes(folder)}
{supplies("{vdd}")}

* ideal masters and bias_gen's own replica section on them, for comparison
Ibp vbp_m 0 {{i1}}
XDP vbp_m vbp_m vdd vdd sg13_hv_pmos w=33.7u l=1u ng=4
Ibs vdd vbs_m {budget.FOLD_CURRENT}
XDS vbs_m vbs_m 0 0 sg13_hv_nmos w=28u l=1u ng=4
Ibx vbx_m 0 {budget.FIXED_PMOS_CURRENT}
XDX vbx_m vbx_m vdd vdd sg13_hv_pmos w=4.34u l=0.5u
Ibr vbpr_m 0 {{i1/10}}
XDR vbpr_m vbpr_m vdd vdd sg13_hv_pmos w=16u l=8u ng=4
Ibrn vdd vbrn_m {{i1/10}}
XDRN vbrn_m vbrn_m 0 0 sg13_hv_nmos w=24u l=12u ng=4
XREF vbn vbp_m vbs_m vbx_m vcm_m vbpc_m vbnc_m vdd 0 bias_replica

.control
op
let supply = -i(vsense)
let dac = i(vsense_dac)
echo "supply $&supply $&dac"
echo "lines {' '.join(f'$&v({line})' for line in LINES)}"
echo "masters {' '.join(f'$&v({line}_m)' for line in LINES)}"
echo "taps $&v(vrp2) $&v(vrp1) $&v(vrm1) $&v(vrm2) $&v(xbias.wm) $&v(vbn) $&v(bias_ok)"
let ff = {unit}.xmff1.nsg13_hv_pmos[ids]
let ns = {unit}.xmns1.nsg13_hv_nmos[ids]
let pr = {unit}.xmpr.nsg13_hv_pmos[ids]
let rs = {unit}.xmrs.nsg13_hv_nmos[ids]
let tail = {unit}.xmt1.nsg13_hv_nmos[ids]
let top = @n.xbias.xmp3.nsg13_hv_pmos[ids]
let bottom = @n.xbias.xmn5.nsg13_hv_nmos[ids]
echo "currents $&ff $&ns $&pr $&rs $&tail $&top $&bottom"
{headroom_lines()}
alter vpd dc = {budget.supply_voltage(corner)}
op
let supply = -i(vsense)
echo "done $&supply"
alter vpd dc = 0
alter ven dc = 0
op
let supply = -i(vsense)
echo "off $&supply"
echo "offlines {' '.join(f'$&v({line})' for line in ('vbn', *LINES))} $&v(bias_ok)"
.endc
.end
"""


def dac_sense(text):
    """Put a sense source between the DAC stand-in's diode and the iref_dac port."""
    text, count = re.subn(r"^XMREF iref_dac iref_dac ", "Vsense_dac dacd iref_dac 0\nXMREF dacd dacd ", text, flags=re.M)
    if count != 1:
        raise RuntimeError("no DAC stand-in diode XMREF on iref_dac to sense")
    return text


def loads_text():
    return dac_sense((HERE / "loads.spice").read_text())


def startup_deck(corner, i1, rail, folder):
    start = ""
    if rail:
        start = "* lines precharged to the far rail\n.ic " + " ".join(
            f"v({line})={budget.supply_voltage(corner) if line in NMOS_LINES else 0}" for line in RECORDED if line not in ("vrp2", "vrm2"))
    name = "rail" if rail else "zero"
    return f"""bias_gen start-up from {"the far rail" if rail else "power-down"} at {corner}
{header(corner, i1)}
{includes(folder)}
{supplies("pwl(0 0 2n {vdd})")}
{start}

.control
save {' '.join(f'v({line})' for line in RECORDED)}
tran 2n {RECORD_S} 0 5n
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {' '.join(RECORDED)}
.endc
.end
"""


def loop_deck(corner, i1, load, folder):
    """The buffer loop broken at XBF's gate inside a copy of the block; XBF draws no current."""
    text = BLOCK.read_text()
    text, count = re.subn(r"^(XBF \S+) vcm ", r"\1 loop ", text, flags=re.M)
    if count != 1:
        raise RuntimeError("no feedback device XBF gated by vcm in bias_gen")
    text = text.replace(".ends bias_gen", "Vloop loop vcm dc 0 ac 1\n.ends bias_gen")
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "bias_gen_loop.spice"
    copy.write_text(text)
    name = f"loop_{1e12 * load:.0f}pf"
    stand_in = loads_text().split("* unit inputs")[0]
    return name, f"""vcm buffer loop of bias_gen at {corner}
{header(corner, i1)}
{includes(folder, copy, units=False)}
{supplies("{vdd}")}
{stand_in}
Cload vcm 0 {load}

.control
op
ac dec 40 1k 10g
let loop = -v(vcm)/v(xbias.loop)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt loop
.endc
.end
"""


def numbers(log, key):
    return budget.numbers(log, key)


def dc(corner, folder):
    i1 = I1[corner]
    log = budget.run(folder, "dc", dc_deck(corner, i1, folder))
    lines, masters = numbers(log, "lines"), numbers(log, "masters")
    if len(lines) != len(LINES) or len(masters) != len(LINES):
        raise RuntimeError(f"{corner}: {len(lines)} lines and {len(masters)} masters read, expected {len(LINES)}")
    lines, masters = dict(zip(LINES, lines)), dict(zip(LINES, masters))
    vrp2, vrp1, vrm1, vrm2, wm, vbn, bias_ok = numbers(log, "taps")
    ff, ns, pr, rs, tail, top, bottom = np.abs(numbers(log, "currents"))
    supply, dac = numbers(log, "supply")
    (off,) = numbers(log, "off")
    (done,) = numbers(log, "done")
    replica = [(abs(float(vds)) - abs(float(vdss)), name) for name, vds, vdss in
               re.findall(r"^headroom (\S+) (\S+) (\S+)$", log, re.M)]
    unit = [(abs(float(vds)) - abs(float(vdss)), name) for name, vds, vdss in
            re.findall(r"^unit (\S+) (\S+) (\S+)$", log, re.M)]
    result = {"corner": corner, "i1_ua": 1e6 * i1, "supply_ua": 1e6 * supply,
              "power_mw": 1e3 * supply * budget.supply_voltage(corner), "off_ua": 1e6 * off, "done_ua": 1e6 * done, "iref_dac_ua": 1e6 * dac}
    for line in LINES:
        result[line] = lines[line]
        result[f"{line}_err_mv"] = 1e3 * (lines[line] - masters[line])
    result.update(vcm_minus_wm_mv=1e3 * (lines["vcm"] - wm), vr_top_mv=1e3 * (vrp2 - lines["vcm"]) / 2,
                  vr_bottom_mv=1e3 * (lines["vcm"] - vrm2) / 2, string_excess_ua=1e6 * (top - bottom),
                  mff_over_i1=ff / i1, mns_over_fold=ns / budget.FOLD_CURRENT, mpr_over_ir=pr / (i1 / 10),
                  mrs_over_ir=rs / (i1 / 10), tail_over_i1=tail / i1, vbn=vbn, bias_ok=bias_ok)
    least = min(replica)
    result["bias_headroom_v"], result["bias_headroom_device"] = least
    least = min(unit)
    result["unit_headroom_v"], result["unit_headroom_device"] = least
    return result


def write_loads(folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "loads.spice"
    path.write_text(loads_text())
    return path


def startup(corner, rail, folder, final):
    name = "rail" if rail else "zero"
    budget.run(folder, name, startup_deck(corner, I1[corner], rail, folder))
    record = measure.read_wrdata(folder / f"{name}.txt")
    time = record.scale
    if time[-1] < RECORD_S * 0.999:
        raise RuntimeError(f"{corner}: {name} record ends at {time[-1]:.3g} s")
    worst = (0.0, "")
    result = {}
    for line in RECORDED:
        wave = record.vector(line)
        end = wave[-1]
        outside = np.nonzero(np.abs(wave - end) > SETTLE_V)[0]
        settle = time[outside[-1] + 1] if outside.size else 0.0
        drift = abs(end - np.interp(time[-1] - DRIFT_WINDOW_S, time, wave))
        if line in final:
            drift = max(drift, abs(end - final[line]))
        result[line] = (settle, drift)
        if settle > worst[0]:
            worst = (settle, line)
    return result, worst


def loop(corner, load, folder):
    name, text = loop_deck(corner, I1[corner], load, folder)
    budget.run(folder, name, text)
    record = measure.read_wrdata(folder / f"{name}.txt")
    gain = record.vector("loop")
    return measure.pm_deg(record.scale, gain), 1e-6 * measure.first_crossing_hz(record.scale, gain)


def characterise(corner, out, parts):
    folder = out / corner
    result = {"corner": corner}
    final = {}
    if "dc" in parts:
        print(f"{corner}: operating point", file=sys.stderr, flush=True)
        result.update(dc(corner, folder))
        final = {line: result[line] for line in LINES}
    if "startup" in parts:
        for rail in (False, True):
            print(f"{corner}: start-up from {'the far rail' if rail else 'power-down'}", file=sys.stderr, flush=True)
            lines, (settle, line) = startup(corner, rail, folder, final)
            tag = "rail" if rail else "zero"
            result[f"{tag}_settle_us"] = 1e6 * settle
            result[f"{tag}_last"] = line
            result[f"{tag}_drift_mv"] = 1e3 * max(drift for _, drift in lines.values())
            (folder / f"{tag}_settle.txt").write_text(
                "".join(f"{name} {1e6 * s:.3f} us {1e3 * d:.2f} mV\n" for name, (s, d) in lines.items()))
    if "loop" in parts:
        for load in LOOP_LOADS_F:
            print(f"{corner}: vcm loop with {1e12 * load:.0f} pF", file=sys.stderr, flush=True)
            margin, unity = loop(corner, load, folder)
            result[f"pm_{1e12 * load:.0f}pf_deg"] = margin
            result[f"unity_{1e12 * load:.0f}pf_mhz"] = unity
    return result


def verdict(result):
    failures = [f"{key} is not finite" for key, value in result.items()
                if isinstance(value, float) and not np.isfinite(value)]
    for tag in ("zero", "rail"):
        if f"{tag}_settle_us" in result:
            if result[f"{tag}_settle_us"] > 1e6 * SETTLE_LIMIT_S:
                failures.append(f"{tag} start-up {result[f'{tag}_settle_us']:.2f} us ({result[f'{tag}_last']})")
            if result[f"{tag}_drift_mv"] > 1e3 * DRIFT_LIMIT_V:
                failures.append(f"{tag} record still moving ({result[f'{tag}_drift_mv']:.1f} mV)")
    for load in LOOP_LOADS_F:
        key = f"pm_{1e12 * load:.0f}pf_deg"
        if key in result and result[key] < PHASE_MARGIN_DEG:
            failures.append(f"{key} {result[key]:.1f}")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/bias_gen")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--corner", nargs="+", choices=list(I1), default=list(I1))
    parser.add_argument("--parts", nargs="+", choices=("dc", "startup", "loop"), default=["dc", "startup", "loop"])
    args = parser.parse_args()
    if args.jobs > 2:
        parser.error("at most two ngspice runs at a time")
    out = args.out.resolve()
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda corner: characterise(corner, out, args.parts), args.corner))
    budget.print_rows(results)
    failed = False
    for result in results:
        for failure in verdict(result):
            print(f"{result['corner']}: FAIL {failure}")
            failed = True
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
