"""Shared pieces of the command benches."""

import math
import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PARENTS = ("ip/filter_core.spice", "ip/replica.spice", "ip/molar_leapfrog.spice")
LOGIC_PINS = ("bias_on", "code0", "code1", "code2", "code3", "code4", "code5", "half", "pre", "integ", "strobe", "az")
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


# ngspice's notes when the DC operating point is not found
# After gmin and source stepping fail, ngspice takes the end of a short
# transient as the operating point without an error. That point need not be a
# DC solution and can leave a latch metastable, so the run is stopped instead.
LOST_OPERATING_POINT = ("gmin stepping failed", "source stepping failed", "transient op started")


def lost_operating_point(text):
    """The lines of an ngspice log that say the DC operating point was lost."""
    return [line.strip() for line in text.splitlines()
            if any(note in line.lower() for note in LOST_OPERATING_POINT)]


def _read(stream, lines, process, lost):
    for line in stream:
        lines.append(line)
        if not lost and lost_operating_point(line):
            lost.append(line.strip())
            process.kill()


def _ngspice(deck_text, folder, name):
    """Run one deck with ngspice in folder and return its log; any error raises."""
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(deck_text)
    print(f"{name}: running ngspice", file=sys.stderr, flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # read both streams while ngspice runs
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    out, err, lost = [], [], []
    readers = [threading.Thread(target=_read, args=(stream, lines, process, lost))
               for stream, lines in ((process.stdout, out), (process.stderr, err))]
    for reader in readers:
        reader.start()
    for reader in readers:
        reader.join()
    returncode = process.wait()

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"{name}: ngspice took {seconds:.0f} CPU seconds", file=sys.stderr, flush=True)
    text = "".join(out) + "".join(err)
    log.write_text(text)
    if lost:
        raise BenchError(f"{name}: ngspice lost the DC operating point ({lost[0]}), stopped; see {log}")
    bad = [line for line in text.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or line.rstrip().endswith("failed!")]

    # A stop condition interrupts a transient on purpose, with its note first;
    # any other interruption is a failure.
    stops = sum("condition met: stop" in line for line in text.splitlines())
    interrupts = [line for line in text.splitlines() if "simulation interrupted" in line.lower()]
    if len(interrupts) > stops:
        bad += interrupts[stops:]
    if returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {returncode}): {'; '.join(bad[:3])}; see {log}")
    return text


# The operating point is first approached the way the circuit reaches it: a
# transient from 0 V with the supplies ramped and every other source held at
# its value at time zero. Its end state seeds the solve below, and the deck's
# own Newton solution must then converge with no failed stepping. From node
# guesses alone the whole top lost the point (the filter deck at tt and
# ff_cold, the unit bench at tt with its test unit, the cmfb deck with KLU as
# well), while the start-ups from 0 V always reach it.
PRESOLVE_RAMP = 0.1e-6
PRESOLVE_END = 2.0e-6
PRESOLVE_KEEP = 4e-9
PRESOLVE_MAX_STEP = 2e-9
SUPPLIES = (("Vdd", "vdd"), ("Vdig", "vdd_dig"))
PRESOLVE_CONTROL = """.control
set filetype=ascii
tran {step:g} {end:g} {keep:g} {step:g}
write {raw} all
.endc
.end
"""

# The end of that start still holds nets that settle only through leakage (the
# replica and comparator when powered down), and from it both solvers lost the
# point (the unit, cmfb and filter decks at tt and ff_cold). With a shunt on
# every net the point is found: 1e8 Ohm served most decks, the response
# bench's filter on one draw needed 1e7 Ohm and the cmfb deck at ff_cold
# 1e6 Ohm. At 1e6 Ohm the point can be another one, though (the cmfb deck at
# ss_cold: the filter's nodes at 2.95 V), from which no weaker shunt
# converged. So the shunts are tried from 1e8 Ohm down until one gives a
# point, and then each weaker one up to 1e9 Ohm from the point before (a step
# that loses it is passed over). The deck itself, at the configuration's
# 1e10 Ohm, converges from there at once (unit deck at tt, filter deck at
# ss_hot, cmfb deck at ss_cold: 6 to 12 s a step). At each shunt the default
# solver is tried first and then KLU, whose pivoting takes another path
# through the PSP devices' singular inner nodes; KLU ran about ten times
# slower in a transient, so it only ever finds the point.
SOLVE_SHUNTS = (1e8, 1e7, 1e6)
RAISE_SHUNTS = (1e7, 1e8, 1e9)
SOLVERS = (("sparse", ""), ("klu", ".option klu\n"))
SOLVE_CONTROL = """{option}.control
set filetype=ascii
op
write {raw} all
.endc
.end
"""


_WAVE = re.compile(r"\b(pwl|sin|pulse)\s*\(\s*([^)]*)\)", re.I)


def _held(line):
    """A source line with its wave replaced by the wave's value at time zero."""
    found = _WAVE.search(line)
    if not found:
        return line
    values = found.group(2).replace(",", " ").split()
    kind = found.group(1).lower()
    if kind == "pwl":
        if len(values) < 2 or values[0] not in ("0", "0.0"):
            raise BenchError(f"a pwl that does not start at time 0: {line}")
        start = values[1]
    else:
        if not values:
            raise BenchError(f"an empty {kind}: {line}")
        start = values[0]
    before, after = line[:found.start()], line[found.end():]
    if re.search(r"\bdc\b", before, re.I):
        # the operating point takes the dc value where one is given
        return (before + after).rstrip()
    return before + f"dc {start}" + after


def presolve_deck(deck_text, raw):
    """The deck's circuit started from 0 V and held at its time-zero sources, writing its end state."""
    at = deck_text.lower().find("\n.control")
    if at < 0:
        raise BenchError("deck has no .control section")
    lines, ramped = [], set()
    for line in deck_text[:at].splitlines():
        lower = line.strip().lower()
        if lower.startswith((".nodeset", ".ic")):
            continue
        fields = line.split()
        supply = next((name for name, net in SUPPLIES
                       if len(fields) == 4 and fields[:3] == [name, net, "0"]), None)
        if supply:
            if _WAVE.search(line):
                raise BenchError(f"supply {supply} is not a constant: {line}")
            level = fields[3]
            lines.append(f"{supply} {fields[1]} 0 pwl(0 0 {PRESOLVE_RAMP:g} {level})")
            ramped.add(supply)
        elif lower[:1] in ("v", "i"):
            lines.append(_held(line))
        else:
            lines.append(line)
    missing = [name for name, _ in SUPPLIES if name not in ramped]
    if missing:
        raise BenchError(f"deck has no constant supply {', '.join(missing)} to ramp")
    control = PRESOLVE_CONTROL.format(step=PRESOLVE_MAX_STEP, end=PRESOLVE_END,
                                      keep=PRESOLVE_END - PRESOLVE_KEEP, raw=raw)
    return "\n".join(lines) + "\n" + control


def read_end_state(path):
    """Node voltages at the last point of an ngspice ascii raw file, without device-inner nets."""
    try:
        lines = Path(path).read_text().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split()[-1])
        names = lines.index("Variables:")
        values = lines.index("Values:")
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: not an ngspice ascii raw file ({error})") from error
    if points < 1 or count < 2:
        raise BenchError(f"{path}: {points} points of {count} variables")
    if values < names + 1 + count:
        raise BenchError(f"{path}: fewer variable lines than its {count} variables")
    variables = [lines[names + 1 + index].split() for index in range(count)]
    tokens = " ".join(lines[values + 1:]).split()
    if len(tokens) != points * (count + 1) or any(len(variable) != 3 for variable in variables):
        raise BenchError(f"{path}: garbled variable or value lines")
    last = tokens[-(count + 1):]
    if last[0] != str(points - 1):
        raise BenchError(f"{path}: the last point is numbered {last[0]}, not {points - 1}")
    numbers = last[1:]
    voltages = {}
    for (_, name, kind), number in zip(variables, numbers):
        if kind == "voltage" and name.startswith("v(") and "#" not in name:
            try:
                voltages[name[2:-1]] = float(number)
            except ValueError as error:
                raise BenchError(f"{path}: {name} has no number ({error})") from error
    if not voltages or not all(map(math.isfinite, voltages.values())):
        raise BenchError(f"{path}: no finite node voltage")
    return voltages


def exact_nodeset(deck_text, voltages):
    """The deck with its .nodeset lines replaced by one .nodeset of every node at the given point."""
    kept = [line for line in deck_text.splitlines() if not line.lower().startswith(".nodeset")]
    at = next((index for index, line in enumerate(kept) if line.strip().lower() == ".control"), None)
    if at is None:
        raise BenchError("deck has no .control section")
    line = ".nodeset " + " ".join(f"v({net})={value:.9g}" for net, value in voltages.items())
    return "\n".join(kept[:at] + [line] + kept[at:]) + "\n"


def solve_deck(deck_text, raw, option=""):
    """The deck's circuit with a control section that finds its operating point and writes it."""
    at = deck_text.lower().find("\n.control")
    if at < 0:
        raise BenchError("deck has no .control section")
    return deck_text[:at + 1] + SOLVE_CONTROL.format(option=option, raw=raw)


def _solve_at(deck_text, folder, name, shunt):
    """The operating point with a shunt on every net, by each solver in turn, or None if all lose it."""
    for solver, option in SOLVERS:
        raw = f"{name}_{shunt:.0e}_{solver}.raw"
        try:
            _ngspice(solve_deck(deck_text, raw, f"{option}.option rshunt={shunt:g}\n"), folder, raw[:-4])
        except BenchError as error:
            if "lost the DC operating point" not in str(error):
                raise
            print(f"{name}: the {solver} solver lost the point at {shunt:g} Ohm", file=sys.stderr, flush=True)
            continue
        return read_end_state(Path(folder) / raw)
    return None


def solve(deck_text, folder, name):
    """The operating point of a deck, found with a shunt and carried up to 1e9 Ohm, or fail."""
    for shunt in SOLVE_SHUNTS:
        point = _solve_at(deck_text, folder, name, shunt)
        if point is not None:
            break
    else:
        raise BenchError(f"{name}: every solver lost the point at every shunt ({', '.join(f'{s:g}' for s in SOLVE_SHUNTS)} Ohm)")
    for weaker in [value for value in RAISE_SHUNTS if value > shunt]:
        raised = _solve_at(exact_nodeset(deck_text, point), folder, name, weaker)
        if raised is not None:
            point = raised
    return point


def run(deck_text, folder, name, presolve=False):
    """Run one deck with ngspice in folder and return its log; any error raises.

    With presolve, the deck's circuit is first started from 0 V in a run of
    its own (presolve_deck), its operating point is then solved from the end
    of that start (solve), and the deck runs from a .nodeset of every net at
    that point.
    ngspice is stopped as soon as it reports a lost operating point. No
    wall-clock limit is set here: the bench's minutes in the signoff
    configuration bound the whole command. The CPU time of each run is printed.
    """
    if presolve:
        _ngspice(presolve_deck(deck_text, f"{name}_start.raw"), folder, f"{name}_start")
        started = exact_nodeset(deck_text, read_end_state(Path(folder) / f"{name}_start.raw"))
        deck_text = exact_nodeset(deck_text, solve(started, folder, f"{name}_op"))
    return _ngspice(deck_text, folder, name)


def subckt(text, name):
    """Ports and element lines of one subcircuit in a netlist, or fail."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    starts = [number for number, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of {name}")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return lines[starts[0]].lower().split()[2:], body
        body.append(line)
    raise ValueError(f"{name} has no .ends")


# devices whose drawn sizes tell one mismatch draw from another, one of each block before the core
DRAW_PROBES = ("xtop.xbias.xmn0.nsg13_hv_nmos", "xtop.xdac.xmb5.nsg13_hv_pmos", "xtop.xrep.xu.xmt1.nsg13_hv_nmos",
               "xtop.xcmp.xy1s.nsg13_hv_nmos")
DRAW = re.compile(r"^draw (.+)$", re.M)


def draw_control():
    """Control lines that echo the drawn width and length of each probe device."""
    lines = []
    for index, probe in enumerate(DRAW_PROBES):
        lines += [f"let draw_w{index} = @n.{probe}[w]", f"let draw_l{index} = @n.{probe}[l]"]
    return "\n".join(lines + ['echo "draw ' + " ".join(f"$&draw_w{index} $&draw_l{index}"
                                                       for index in range(len(DRAW_PROBES))) + '"'])


def read_draw(log, name):
    """The probes' drawn sizes from a log of draw_control, or fail."""
    found = DRAW.findall(log)
    if len(found) != 1 or len(found[0].split()) != 2 * len(DRAW_PROBES):
        raise BenchError(f"{name}: no single line of drawn sizes in the log")
    try:
        values = [float(value) for value in found[0].split()]
    except ValueError as error:
        raise BenchError(f"{name}: drawn sizes unreadable ({error})") from error
    if not all(value > 0 and math.isfinite(value) for value in values):
        raise BenchError(f"{name}: drawn sizes not positive")
    return values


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


PERIOD = 25e-9
EDGE = 0.5e-9
PRE_FROM = 1e-9   # pre rises just after the operating point
# Largest step of a bit's transient. With 0.5 ns a trial at ff_cold stopped
# with 'timestep too small' as the comparator's latch fired after a quiet hold.
TRIAL_STEP = 0.2e-9


# comparator latch reset: clock low, SR latch cleared
# A transient's operating point keeps the latch in this state. gmin stepping
# clears a .nodeset, and with the latch at its balance point the search trials
# at ss_cold and ff_cold found no operating point at all.
LATCH_HOLD = ".ic v(xtop.xcmp.q1)=0 v(xtop.xcmp.qb)={vdd}"


def logic_sources(waves):
    """A bench source for each logic pin of the top, each through a kit buffer on vdd_dig."""
    return "\n".join(f"V_{pin} s_{pin} 0 {waves[pin]}\nXB_{pin} l_{pin} s_{pin} vdd_dig 0 sg13g2_buf_1"
                     for pin in LOGIC_PINS)


def held_levels(code, **levels):
    """DC waves for the logic pins: the code's bits and the named pins at 0 or 1."""
    waves = {pin: f"{{vdd_dig*{level}}}" for pin, level in levels.items()}
    waves.update({f"code{bit}": f"{{vdd_dig*{(code >> bit) & 1}}}" for bit in range(6)})
    return waves


def top_instance(source="Vsig sig 0 dc 0 ac 1"):
    """The analog top with its reference, a 100 Ohm differential source around vcm and the ADC load."""
    return f"""XTOP inp inn outp outn vcm iref {" ".join("l_" + name for name in LOGIC_PINS)}
+ comp bias_ok vdd vdd_dig 0 molar_leapfrog
Iref vdd iref 20u
{source}
Esp sp vcm sig 0 0.5
Esn sn vcm sig 0 -0.5
Rsp sp inp 100
Rsn sn inn 100
Clp outp 0 1p
Cln outn 0 1p"""


# cal_sar's bits at a held code, as the gout bench runs them
# The transient starts with half high (replica unit, comparator and V_R string
# off, as after done) and lets them start for SETTLE, as after a re-enable.
SETTLE = 30 * PERIOD
BIT = 17 * PERIOD
BIT_AZ = 10 * PERIOD        # offset storage, while the DAC step settles
BIT_PRE = 14 * PERIOD       # precharge ends and the window opens
BIT_STROBE = 15 * PERIOD    # the window ends
BIT_DONE = 16 * PERIOD
BIT_DECIDE = 16 * PERIOD + 20e-9
HALF_UNTIL = 1e-9
SEARCH_BITS = 6


def bit_start(index):
    return SETTLE + index * BIT


def _levels(edges):
    """A PWL from (time, high) pairs, starting low at time 0 unless the first pair is at 0."""
    points = []
    level = None
    for time, high in edges:
        value = "{vdd_dig}" if high else "0"
        if level is not None and high != level:
            points.append(f"{time:.6g} {'0' if high else '{vdd_dig}'}")
            time += EDGE
        points.append(f"{time:.6g} {value}")
        level = high
    return "pwl(" + " ".join(points) + ")"


def held_sources(code):
    """Logic pins held as after done at a code (bias on, half-LSB on, replica idle), with the latch held."""
    levels = held_levels(code, bias_on=1, half=1, pre=0, integ=0, strobe=0, az=1)
    return "\n".join([logic_sources(levels), LATCH_HOLD])


def search_sources(bits=SEARCH_BITS, code=32):
    """Drivers of the logic pins for the settling phase and a run of bits, through kit buffers.

    The code pins are DC sources at code.
    """
    az = [(0, True)]
    pre = [(0, False), (PRE_FROM, True)]
    integ = [(0, False)]
    strobe = [(0, False)]
    for index in range(bits):
        start = bit_start(index)
        if index:
            az.append((start, True))
            pre.append((start, True))
        az.append((start + BIT_AZ, False))
        pre.append((start + BIT_PRE, False))
        integ += [(start + BIT_PRE, True), (start + BIT_DONE, False)]
        strobe += [(start + BIT_STROBE, True), (start + BIT_DONE, False)]
    waves = {
        "bias_on": "{vdd_dig}",
        "half": _levels([(0, True), (HALF_UNTIL, False)]),
        "az": _levels(az), "pre": _levels(pre), "integ": _levels(integ), "strobe": _levels(strobe),
    }
    waves.update({f"code{bit}": f"dc {{vdd_dig*{(code >> bit) & 1}}}" for bit in range(6)})
    return "\n".join([logic_sources(waves), LATCH_HOLD])


