"""Shared pieces of the command benches."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PARENTS = ("ip/filter_core.spice", "ip/replica.spice", "ip/molar_leapfrog.spice")
LOGIC_PINS = ("bias_on", "code0", "code1", "code2", "code3", "code4", "code5", "half", "pre", "integ", "strobe")
COSIM_LIBRARY = ROOT / "build/cosim/cal_sar_cosim.so"


class BenchError(RuntimeError):
    pass


def environment():
    """The corner as signoff sets it, or fail."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDD_DIG")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    corner = {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}
    corner["vdd"] = float(corner["vdd"])
    corner["vdd_dig"] = float(corner["vdd_dig"])
    corner["dir"] = Path(corner["dir"])
    return corner


def includes(corner, parents=PARENTS, stdcells=True):
    lines = [f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".include {ROOT / parent}" for parent in parents]
    if stdcells:
        lines.append(f".include {STDCELLS}")
    return "\n".join(lines)


def run(deck_text, folder, name, minutes=12):
    """Run one deck with ngspice in folder and return its log; any error raises."""
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(deck_text)
    print(f"{name}: running ngspice", file=sys.stderr, flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice took over {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in done.stdout.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation interrupted" in line.lower()]
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}): {'; '.join(bad[:3])}; see {log}")
    return done.stdout


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(body):
    """Run a bench body and turn any failure into a message and exit code 1."""
    from leapfrog.measure import MeasureError

    try:
        body()
    except (BenchError, MeasureError, ValueError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
