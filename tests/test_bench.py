"""Shared bench pieces: the search log and the corner environment."""

import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from leapfrog import bench

ROOT = Path(__file__).resolve().parent.parent

SEARCH_LOG = """trial 32 precharge -0.2144 threshold 0.2140 comp 1.2
trial 16 precharge -0.2143 threshold 0.2141 comp 6.7E-08
trial 24 precharge -0.2142 threshold 0.2141 comp 1.2
trial 20 precharge -0.2141 threshold 0.2140 comp 1.2
trial 18 precharge -0.2145 threshold 0.2139 comp 6.7E-08
trial 19 precharge -0.2144 threshold 0.2140 comp 6.7E-08
search ended on code 19
"""


def test_search_sources_start_at_code_32_with_half_high():
    text = bench.search_sources()
    assert "V_code5 s_code5 0 dc {vdd_dig*1}" in text and "V_code4 s_code4 0 dc {vdd_dig*0}" in text
    assert "V_half s_half 0 pwl(0 {vdd_dig} 1e-09 {vdd_dig} 1.5e-09 0)" in text


def test_search_sources_open_each_window_fourteen_cycles_into_its_bit():
    integ = next(line for line in bench.search_sources().splitlines() if line.startswith("V_integ"))
    rises = [bench.bit_start(index) + bench.BIT_PRE for index in range(bench.SEARCH_BITS)]
    for rise in rises:
        assert f"{rise:.6g} 0 {rise + bench.EDGE:.6g} {{vdd_dig}}" in integ
    assert abs(rises[1] - rises[0] - 17 * bench.PERIOD) < 1e-15


def test_search_sources_hold_the_comparator_latch():
    text = bench.search_sources()
    assert not [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert text.splitlines().count(".ic v(xtop.xcmp.q1)=0 v(xtop.xcmp.qb)={vdd}") == 1


def test_environment_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()


def durations(path):
    return subprocess.run([sys.executable, str(ROOT / "scripts/durations.py"), str(path)],
                          capture_output=True, text=True)


def test_durations_lists_checks(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"name": "leapfrog", "verdict": "OPEN", "checks": {
        "lock": {"status": "pass", "seconds": 0.5}, "spec": {"status": "open", "seconds": 362.0}}}))
    done = durations(report)
    assert done.returncode == 0
    assert "spec" in done.stdout and "362.0 s" in done.stdout and "362.5 s" in done.stdout


@pytest.mark.parametrize("text", ["", "{", json.dumps({"verdict": "OPEN", "checks": {}}), json.dumps({"checks": {}})])
def test_durations_fails_on_a_bad_report(tmp_path, text):
    report = tmp_path / "report.json"
    report.write_text(text)
    assert durations(report).returncode == 1


def test_durations_fails_on_a_missing_report(tmp_path):
    assert durations(tmp_path / "none.json").returncode == 1


# ngspice 45's notes as it loses the operating point, each on its own line
LOST = [
    "Warning: Dynamic gmin stepping failed",
    "Warning: True gmin stepping failed",
    "Warning: source stepping failed",
    "Note: Transient op started",
]
CLEAN_LOG = """Note: Starting dynamic gmin stepping
trial 32 precharge -0.2144 threshold 0.2140 comp 1.2
Note: Starting true gmin stepping
"""


@pytest.mark.parametrize("line", LOST)
def test_lost_operating_point_finds_each_note(line):
    assert bench.lost_operating_point(CLEAN_LOG + line + "\n") == [line]


def test_lost_operating_point_passes_a_clean_log():
    assert bench.lost_operating_point(CLEAN_LOG) == []


def fake_ngspice(folder, monkeypatch, log, returncode=0):
    """An ngspice on PATH that prints log to stderr and exits."""
    program = folder / "bin/ngspice"
    program.parent.mkdir()
    (folder / "log.txt").write_text(log)
    program.write_text(f"#!/bin/sh\ncat {folder / 'log.txt'} >&2\nexit {returncode}\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}:{os.environ['PATH']}")


@pytest.mark.parametrize("line", LOST)
def test_run_fails_on_a_lost_operating_point(tmp_path, monkeypatch, line):
    fake_ngspice(tmp_path, monkeypatch, CLEAN_LOG + line + "\nNote: Transient op finished successfully\n")
    with pytest.raises(bench.BenchError, match="operating point"):
        bench.run("deck\n.end\n", tmp_path, "deck", presolve=False)
    assert line in (tmp_path / "deck.log").read_text()


def test_run_passes_a_clean_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, CLEAN_LOG)
    assert "trial 32" in bench.run("deck\n.end\n", tmp_path, "deck", presolve=False)


def test_run_fails_on_an_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, CLEAN_LOG + "Error: no such vector\n")
    with pytest.raises(bench.BenchError, match="no such vector"):
        bench.run("deck\n.end\n", tmp_path, "deck", presolve=False)


def test_run_stops_ngspice_at_a_lost_operating_point(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, LOST[2] + "\n")
    program = tmp_path / "bin/ngspice"
    program.write_text(program.read_text().replace("exit 0", "exec sleep 60"))
    started = time.monotonic()
    with pytest.raises(bench.BenchError, match="source stepping failed"):
        bench.run("deck\n.end\n", tmp_path, "deck", presolve=False)
    assert time.monotonic() - started < 30


def test_run_passes_the_search_stops(tmp_path, monkeypatch):
    stops = "".join(f"{index} : condition met: stop  when time > 1e-06\nsimulation interrupted\n" for index in (1, 2))
    fake_ngspice(tmp_path, monkeypatch, CLEAN_LOG + stops)
    assert "condition met" in bench.run("* deck\n", tmp_path, "deck", presolve=False)


def test_run_fails_on_an_interruption_without_a_stop(tmp_path, monkeypatch):
    stops = "1 : condition met: stop  when time > 1e-06\nsimulation interrupted\nsimulation interrupted\n"
    fake_ngspice(tmp_path, monkeypatch, CLEAN_LOG + stops)
    with pytest.raises(bench.BenchError):
        bench.run("* deck\n", tmp_path, "deck", presolve=False)



RAW = """Title: a deck
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xtop.vbn)\tvoltage
\t2\ti(vdd)\tcurrent
\t3\tv(n.xtop.xm1.nsg13_hv_nmos#si)\tvoltage
\t4\tv(outp)\tvoltage
Values:
 0\t1.996e-06
\t0.8
\t-0.0123
\t0.5
\t-1.5
 1\t2e-06
\t0.9004605
\t-0.0123
\t0.5
\t-1.75
"""


OP_RAW = """Title: a deck
Plotname: Operating Point
No. Variables: 2
No. Points: 1
Variables:
\t0\tv(xtop.vbn)\tvoltage
\t1\tv(outp)\tvoltage
Values:
 0\t0.9
\t1.8
"""


def test_solve_deck_finds_the_point_by_klu():
    text = bench.solve_deck(DECK, "deck_op.raw", ".option klu\n")
    assert ".option klu\n.control\nset filetype=ascii\nop\nwrite deck_op.raw all\n" in text
    assert "tran" not in text and ".nodeset v(a)=1" in text
    with pytest.raises(bench.BenchError):
        bench.solve_deck("title\nR1 a 0 1\n.end\n", "x.raw")


def test_read_end_state_reads_an_operating_point(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text(OP_RAW)
    assert bench.read_end_state(raw) == {"xtop.vbn": 0.9, "outp": 1.8}


def test_read_end_state_keeps_the_last_point_of_the_nets(tmp_path):
    raw = tmp_path / "start.raw"
    raw.write_text(RAW)
    assert bench.read_end_state(raw) == {"xtop.vbn": 0.9004605, "outp": -1.75}


@pytest.mark.parametrize("text", ["", RAW.replace("No. Points: 2", "No. Points: 3"), RAW.replace("\t-1.75\n", ""),
                                  RAW.replace("0.9004605", "nan"), RAW.replace("0.9004605", "0.9x"),
                                  RAW.replace("Values:", "Numbers:"), RAW.replace(" 1\t2e-06", " 7\t2e-06")])
def test_read_end_state_fails_on_a_bad_file(tmp_path, text):
    raw = tmp_path / "start.raw"
    raw.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_end_state(raw)


def test_read_end_state_fails_on_a_missing_file(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_end_state(tmp_path / "none.raw")


DECK = """title
Vdd vdd 0 {vdd}
Vdig vdd_dig 0 {vdd_dig}
V_az s_az 0 pwl(0 {vdd_dig} 1e-06 {vdd_dig} 1.0005e-06 0)
V_code0 s_code0 0 dc {vdd_dig*1}
Vsig sig 0 dc 0 ac 1 sin(0 0.2 1meg)
Vp p 0 pulse(0.5 1 1n 1n 1n 10n 20n)
R1 a 0 1
.nodeset v(a)=1
.ic v(q)=0
.control
tran 1n 1u
.endc
.end
"""


def test_exact_nodeset_replaces_the_guesses():
    text = bench.exact_nodeset(DECK, {"a": 0.25, "xtop.vbn": 0.9004605})
    lines = text.splitlines()
    assert [line for line in lines if line.startswith(".nodeset")] == [".nodeset v(a)=0.25 v(xtop.vbn)=0.9004605"]
    assert lines.index(".nodeset v(a)=0.25 v(xtop.vbn)=0.9004605") < lines.index(".control")
    assert ".ic v(q)=0" in lines and "tran 1n 1u" in lines


def test_presolve_deck_starts_from_zero_with_the_sources_held():
    lines = bench.presolve_deck(DECK, "deck_start.raw").splitlines()
    assert "Vdd vdd 0 pwl(0 0 1e-07 {vdd})" in lines and "Vdig vdd_dig 0 pwl(0 0 1e-07 {vdd_dig})" in lines
    assert "V_az s_az 0 dc {vdd_dig}" in lines
    assert "V_code0 s_code0 0 dc {vdd_dig*1}" in lines
    assert "Vsig sig 0 dc 0 ac 1" in lines and "Vp p 0 dc 0.5" in lines
    assert not [line for line in lines if line.startswith((".nodeset", ".ic"))]
    assert "write deck_start.raw all" in lines
    assert [line for line in lines if line.startswith("tran ")] == ["tran 2e-09 2e-06 1.996e-06 2e-09"]
    assert "tran 1n 1u" not in lines


@pytest.mark.parametrize("text", ["title\nR1 a 0 1\n.end\n", DECK.replace("Vdig vdd_dig 0 {vdd_dig}", ""),
                                  DECK.replace("Vdd vdd 0 {vdd}", "Vdd vdd 0 pwl(0 0 1u {vdd})"),
                                  DECK.replace("pwl(0 {vdd_dig}", "pwl(1n {vdd_dig}")])
def test_presolve_deck_fails_on_a_deck_it_cannot_start(text):
    with pytest.raises(bench.BenchError):
        bench.presolve_deck(text, "x.raw")


def test_exact_nodeset_needs_a_control_section():
    with pytest.raises(bench.BenchError):
        bench.exact_nodeset("title\nR1 a 0 1\n.end\n", {"a": 1.0})


def fake_ngspice_cases(folder, monkeypatch, cases):
    """An ngspice that prints a clean log, and first runs the shell line of the case its deck's name matches."""
    fake_ngspice(folder, monkeypatch, CLEAN_LOG)
    program = folder / "bin/ngspice"
    lines = "".join(f"{pattern}) {action};;\n" for pattern, action in cases.items())
    program.write_text(f"#!/bin/sh\ncase $2 in\n{lines}esac\n" + program.read_text().split("\n", 1)[1])
    (folder / "raw.txt").write_text(RAW)
    (folder / "op.txt").write_text(OP_RAW)


def test_run_starts_the_deck_from_the_presolved_point(tmp_path, monkeypatch):
    fake_ngspice_cases(tmp_path, monkeypatch, {"*_start.sp": f"cp {tmp_path / 'raw.txt'} deck_start.raw",
                                               "*_op_*_sparse.sp": "cp " + str(tmp_path / "op.txt") + " ${2%.sp}.raw"})
    bench.run(DECK, tmp_path, "deck", presolve=True)
    assert "pwl(0 0 1e-07 {vdd})" in (tmp_path / "deck_start.sp").read_text()
    first = (tmp_path / "deck_op_1e+08_sparse.sp").read_text()
    assert ".nodeset v(xtop.vbn)=0.9004605 v(outp)=-1.75" in first and ".option klu" not in first
    assert ".option rshunt=1e+08" in first
    assert not (tmp_path / "deck_op_1e+07_sparse.sp").exists()
    last = (tmp_path / "deck_op_1e+09_sparse.sp").read_text()
    assert ".nodeset v(xtop.vbn)=0.9 v(outp)=1.8" in last and ".option rshunt=1e+09" in last
    ran = (tmp_path / "deck.sp").read_text()
    assert ".nodeset v(xtop.vbn)=0.9 v(outp)=1.8" in ran and "klu" not in ran


def test_run_fails_when_the_start_leaves_no_state(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, CLEAN_LOG)
    with pytest.raises(bench.BenchError):
        bench.run(DECK, tmp_path, "deck", presolve=True)


def test_held_sources_hold_the_pins_as_after_done():
    text = bench.held_sources(18)
    assert "V_code1 s_code1 0 {vdd_dig*1}" in text and "V_code0 s_code0 0 {vdd_dig*0}" in text
    assert "V_half s_half 0 {vdd_dig*1}" in text and "V_az s_az 0 {vdd_dig*1}" in text
    assert "V_pre s_pre 0 {vdd_dig*0}" in text and "V_bias_on s_bias_on 0 {vdd_dig*1}" in text
    assert "pwl" not in text and ".nodeset" not in text and text.count(".ic ") == 1


def test_solve_tries_klu_when_the_default_solver_loses_the_point(tmp_path, monkeypatch):
    fake_ngspice_cases(tmp_path, monkeypatch, {"*_sparse.sp": f"echo '{LOST[0]}' >&2; exit 0",
                                               "*_klu.sp": "cp " + str(tmp_path / "op.txt") + " ${2%.sp}.raw"})
    assert bench.solve(DECK, tmp_path, "deck_op") == {"xtop.vbn": 0.9, "outp": 1.8}
    assert ".option klu\n.option rshunt=1e+08" in (tmp_path / "deck_op_1e+08_klu.sp").read_text()
    assert ".option klu\n.option rshunt=1e+09" in (tmp_path / "deck_op_1e+09_klu.sp").read_text()
    assert not (tmp_path / "deck_op_1e+07_klu.sp").exists()


def test_solve_fails_when_every_solver_loses_the_point(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, LOST[0] + "\n")
    with pytest.raises(bench.BenchError, match="lost the point at every shunt"):
        bench.solve(DECK, tmp_path, "deck_op")
    assert (tmp_path / "deck_op_1e+06_klu.sp").exists()


def test_draw_control_echoes_every_probe():
    text = bench.draw_control()
    assert text.count("[w]") == len(bench.DRAW_PROBES) and text.count("[l]") == len(bench.DRAW_PROBES)
    assert "let draw_w2 = @n.xtop.xrep.xu.xmt1.nsg13_hv_nmos[w]" in text


def test_read_draw_reads_one_line_of_sizes():
    log = "x\ndraw " + " ".join(["3.99518E-06", "9.97371E-07"] * len(bench.DRAW_PROBES)) + "\ny\n"
    assert bench.read_draw(log, "deck") == [3.99518e-06, 9.97371e-07] * len(bench.DRAW_PROBES)


@pytest.mark.parametrize("log", ["", "draw 1e-6 2e-6\n", "draw " + "1e-6 " * 7 + "x\n",
                                 ("draw " + "1e-6 " * 8 + "\n") * 2, "draw " + "1e-6 " * 7 + "0\n"])
def test_read_draw_fails_on_a_bad_log(log):
    with pytest.raises(bench.BenchError):
        bench.read_draw(log, "deck")



def test_solve_goes_down_to_a_stronger_shunt_and_carries_the_point_up(tmp_path, monkeypatch):
    fake_ngspice_cases(tmp_path, monkeypatch, {"*_1e+08_*.sp": f"echo '{LOST[0]}' >&2; exit 0",
                                               "*_sparse.sp": "cp " + str(tmp_path / "op.txt") + " ${2%.sp}.raw"})
    assert bench.solve(DECK, tmp_path, "deck_op") == {"xtop.vbn": 0.9, "outp": 1.8}
    assert (tmp_path / "deck_op_1e+07_sparse.raw").exists() and (tmp_path / "deck_op_1e+09_sparse.raw").exists()
    assert (tmp_path / "deck_op_1e+08_klu.sp").exists() and not (tmp_path / "deck_op_1e+06_sparse.sp").exists()
