#!/usr/bin/env python3
"""Code sweep, mismatch draws and code-step settling of tune_dac at the four corners."""

import argparse
import importlib.util
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from leapfrog import measure  # noqa: E402

# share the unit budget's runner, which writes the kit's start-up file
spec = importlib.util.spec_from_file_location("budget", ROOT / "scripts/unit/budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
DAC = ROOT / "ip/tune_dac.spice"
BENCH = HERE / "bench.spice"
CORNERS = {
    "tt": ("tt", 27, 3.3),
    "ss_cold": ("ss", -40, 3.0),
    "ss_hot": ("ss", 125, 3.0),
    "ff_cold": ("ff", -40, 3.6),
}
TARGETS_UA = {"tt": 75.5, "ss_cold": 77.1, "ss_hot": 137.2, "ff_cold": 48.2}
IREF = 20e-6
IREF_SCALES = (0.95, 1.0, 1.05)
MARGINS = (0.88, 1.0, 1.12)
CODE_LIMITS = (4, 59)
TAIL_DRAIN_V = 0.6
CELLS = ("xmmin", "xmhalf", "xmb0", "xmb1", "xmb2", "xmb3", "xmb4", "xmb5")
SEED = 1000
STEPS = ((0, 63), (63, 0), (0, 31), (31, 32), (32, 31))
STEP_PERIOD = 1e-6
STEP_START = 0.2e-6
EDGE = 1e-9
SETTLE_FRACTION = 0.005
SETTLE_LIMIT_NS = 200


def header(corner, seed=None):
    mos, temp, vdd = CORNERS[corner]
    library = f"mos_{mos}_mismatch" if seed is not None else f"mos_{mos}"
    option = f".option seed={seed} method=gear reltol=1e-4" if seed is not None else ".option method=gear reltol=1e-4"
    return "\n".join([f".lib {MODELS}/cornerMOShv.lib {library}", option, f".temp {temp}",
                      f".param vdd={vdd} iref={IREF} vtail={TAIL_DRAIN_V}"])


def deck(corner, control, seed=None, netlist=None):
    netlist = netlist if netlist is not None else BENCH.read_text()
    return f"""tune_dac bench at {corner}
{header(corner, seed)}
.include {DAC}
{netlist}
.control
{control}
.endc
.end
"""


def bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def sweep_control(vdd, scales, halves):
    """One operating point a code, printing I1, vbn and each cell's saturation margin."""
    lines = []
    for scale in scales:
        lines.append(f"alter iref dc = {scale * IREF:.6g}")
        for half in halves:
            lines.append(f"alter vhalf dc = {half * vdd}")
            for code in range(64):
                lines += [f"alter vc{bit} dc = {level * vdd}" for bit, level in enumerate(bits(code))]
                lines.append("op")
                lines.append("let i1 = @n.xdac.xmvbn.nsg13_hv_nmos[ids]")
                names = []
                for cell in CELLS:
                    device = f"@n.xdac.{cell}.nsg13_hv_pmos"
                    lines.append(f"let m_{cell} = abs({device}[vds]) - abs({device}[vdss])")
                    names.append(f"$&m_{cell}")
                lines.append(f'echo "point {scale} {half} {code} $&i1 $&v(vbn) {" ".join(names)}"')
    return "\n".join(lines)


def on_cells(half, code):
    """Indices into CELLS of the sources that carry current at this half and code; idle cells are off."""
    return [0] + ([1] if half else []) + [2 + bit for bit, level in enumerate(bits(code)) if level]


def points(log):
    found = re.findall(r"^point (\S+) (\S+) (\S+) (.*)$", log, re.M)
    table = {}
    for scale, half, code, values in found:
        numbers = [float(token) for token in values.split()]
        if not np.all(np.isfinite(numbers)):
            raise RuntimeError(f"non-finite reading at code {code}")
        table[(float(scale), int(float(half)), int(code))] = numbers
    return table


def curve(table, scale, half):
    return np.array([table[(scale, half, code)][0] for code in range(64)])


def linearity(current):
    """Endpoint LSB, INL and DNL in LSB."""
    lsb = (current[-1] - current[0]) / 63
    inl = (current - (current[0] + lsb * np.arange(64))) / lsb
    dnl = np.diff(current) / lsb - 1
    return lsb, inl, dnl


def code_at(current, target):
    """Fractional code at which I1 reaches target, extrapolated past either end."""
    codes = np.arange(64)
    if target <= current[0]:
        return float((target - current[0]) / (current[1] - current[0]))
    if target >= current[-1]:
        return float(63 + (target - current[-1]) / (current[-1] - current[-2]))
    return float(np.interp(target, current, codes))


def characterise(corner, out):
    vdd = CORNERS[corner][2]
    print(f"{corner}: sweeping 64 codes, half low and high, iref at {IREF_SCALES}", file=sys.stderr, flush=True)
    log = budget.run(out / corner, "sweep", deck(corner, sweep_control(vdd, IREF_SCALES, (0, 1))))
    table = points(log)
    expected = len(IREF_SCALES) * 2 * 64
    if len(table) != expected:
        raise RuntimeError(f"{corner}: {len(table)} points, expected {expected}")

    # check order with the half cell between codes
    low = curve(table, 1.0, 0)
    high = curve(table, 1.0, 1)
    interleaved = np.ravel(np.column_stack([low, high]))
    monotonic = all(np.all(np.diff(np.ravel(np.column_stack([curve(table, s, 0), curve(table, s, 1)]))) > 0)
                    for s in IREF_SCALES)
    lsb, inl, dnl = linearity(low)
    half_lsb = float(np.mean(high - low) / lsb)
    margin = min(min(values[2 + cell] for cell in on_cells(half, code)) for (_, half, code), values in table.items())
    vbn = [values[1] for values in table.values()]

    # land the targets with iref and margin at either side
    target = TARGETS_UA[corner] * 1e-6
    landing = [code_at(curve(table, scale, 0), target * factor) for scale in IREF_SCALES for factor in MARGINS]
    nominal = code_at(low, target)
    return {
        "corner": corner, "i_min_ua": 1e6 * low[0], "i_max_ua": 1e6 * interleaved[-1], "lsb_ua": 1e6 * lsb,
        "half_lsb": half_lsb, "monotonic": monotonic, "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))), "sat_margin_v": margin, "vbn_min_v": min(vbn), "vbn_max_v": max(vbn),
        "target_ua": TARGETS_UA[corner], "code_nominal": nominal, "code_low": min(landing), "code_high": max(landing),
        "lands": CODE_LIMITS[0] <= min(landing) and max(landing) <= CODE_LIMITS[1],
    }


def draw(seed, out):
    vdd = CORNERS["tt"][2]
    log = budget.run(out / "mismatch" / f"seed{seed}", "draw", deck("tt", sweep_control(vdd, (1.0,), (0,)), seed=seed))
    table = points(log)
    current = curve(table, 1.0, 0)
    lsb, inl, dnl = linearity(current)
    return {"seed": seed, "dnl_lsb": float(np.max(np.abs(dnl))), "inl_lsb": float(np.max(np.abs(inl))),
            "i1_code20_ua": 1e6 * current[20], "lsb_ua": 1e6 * lsb, "monotonic": bool(np.all(np.diff(current) > 0))}


def step_sources(vdd):
    """PWL code lines walking through STEPS, one step a period."""
    codes = [STEPS[0][0]] + [end for _, end in STEPS]
    lines = []
    for bit in range(6):
        points_text = ["0", f"{bits(codes[0])[bit] * vdd}"]
        for index, code in enumerate(codes[1:]):
            time = STEP_START + index * STEP_PERIOD
            points_text += [f"{time:.4g}", f"{bits(codes[index])[bit] * vdd}",
                            f"{time + EDGE:.4g}", f"{bits(code)[bit] * vdd}"]
        lines.append(f"Vc{bit} code{bit} 0 pwl({' '.join(points_text)})")
    return lines


def settling(corner, out):
    vdd = CORNERS[corner][2]
    netlist = BENCH.read_text()
    sources = iter(step_sources(vdd))
    netlist = re.sub(r"^Vc\d code\d 0 0$", lambda _: next(sources), netlist, flags=re.M)
    stop = STEP_START + len(STEPS) * STEP_PERIOD
    control = "\n".join([f"tran 0.5n {stop:.4g} 0 2n", "let tail = -i(vtails)/50", "set wr_singlescale",
                         "set wr_vecnames", "wrdata step.txt v(vbn) tail"])
    print(f"{corner}: code steps {STEPS}", file=sys.stderr, flush=True)
    folder = out / corner
    budget.run(folder, "step", deck(corner, control, netlist=netlist))
    record = measure.read_wrdata(folder / "step.txt")
    time = record.scale
    results = []
    for index, (start_code, end_code) in enumerate(STEPS):
        start = STEP_START + index * STEP_PERIOD
        window = (time >= start - 0.05e-6) & (time <= start + STEP_PERIOD - 1e-9)
        row = {"corner": corner, "step": f"{start_code}->{end_code}"}
        for name, vector in (("vbn", record.vector("v(vbn)")), ("tail", record.vector("tail"))):
            before = float(np.interp(start - 1e-9, time, vector))
            after = float(np.interp(start + STEP_PERIOD - 2e-9, time, vector))
            tolerance = SETTLE_FRACTION * abs(after - before)
            row[f"{name}_settle_ns"] = 1e3 * measure.settle_us(time[window], vector[window], start, tolerance, after)
        tail = record.vector("tail")
        final = float(np.interp(start + STEP_PERIOD - 2e-9, time, tail))
        row["i1_final_ua"] = 1e6 * final
        row["tail_settle_of_i1_ns"] = 1e3 * measure.settle_us(time[window], tail[window], start,
                                                             SETTLE_FRACTION * abs(final), final)
        results.append(row)
    return results


def print_rows(rows):
    for row in rows:
        print(" ".join(f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
                       for key, value in row.items()), flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/tune_dac")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--corner", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--draws", type=int, default=10, help="mismatch draws at tt, 0 to skip")
    parser.add_argument("--no-steps", action="store_true", help="skip the code-step transients")
    args = parser.parse_args()
    out = args.out.resolve()

    # sweep the codes at each corner
    with ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(lambda corner: characterise(corner, out), args.corner))
    print_rows(rows)

    # draw mismatch at tt
    if args.draws:
        with ThreadPoolExecutor(args.jobs) as pool:
            draws = list(pool.map(lambda seed: draw(seed, out), range(SEED, SEED + args.draws)))
        print_rows(draws)
        dnl = [row["dnl_lsb"] for row in draws]
        i20 = np.array([row["i1_code20_ua"] for row in draws])
        print(f"mismatch draws={len(draws)} dnl_worst_lsb={max(dnl):.4g} "
              f"i1_code20_mean_ua={i20.mean():.4g} i1_code20_sigma_pct={100 * i20.std(ddof=1) / i20.mean():.3g} "
              f"i1_code20_span_ua={i20.max() - i20.min():.3g}", flush=True)

    # step the code at each corner
    if not args.no_steps:
        with ThreadPoolExecutor(args.jobs) as pool:
            steps = [row for rows in pool.map(lambda corner: settling(corner, out), args.corner) for row in rows]
        print_rows(steps)
        slow = [row for row in steps if row["tail_settle_ns"] > SETTLE_LIMIT_NS]
        print(f"steps over {SETTLE_LIMIT_NS} ns: {len(slow)} of {len(steps)}", flush=True)


if __name__ == "__main__":
    main()
