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
CORNER = {"corner": "ff_cold"}

SEARCH_LOG = """trial 32 precharge -0.2144 threshold 0.2140 comp 1.2
trial 16 precharge -0.2143 threshold 0.2141 comp 6.7E-08
trial 24 precharge -0.2142 threshold 0.2141 comp 1.2
trial 20 precharge -0.2141 threshold 0.2140 comp 1.2
trial 18 precharge -0.2145 threshold 0.2139 comp 6.7E-08
trial 19 precharge -0.2144 threshold 0.2140 comp 6.7E-08
search ended on code 19
"""


def test_search_result_reads_trials_and_code():
    trials, code = bench.search_result(SEARCH_LOG)
    assert code == 19
    assert [trial[0] for trial in trials] == [32, 16, 24, 20, 18, 19]
    assert trials[0][1] == pytest.approx(-0.2144)
    assert trials[4][3] < 0.6 < trials[0][3]


@pytest.mark.parametrize("log", [
    SEARCH_LOG.replace("search ended on code 19\n", ""),
    SEARCH_LOG.replace("trial 24 precharge -0.2142 threshold 0.2141 comp 1.2\n", ""),
    SEARCH_LOG.replace("trial 32 precharge -0.2144", "trial 32 precharge "),
    "",
])
def test_search_result_rejects_incomplete_logs(log):
    with pytest.raises(bench.BenchError):
        bench.search_result(log)


def test_set_code_drives_each_bit():
    lines = bench.set_code("code").splitlines()
    assert len(lines) == 19
    assert "floor(const.code/32) - 2*floor(const.code/64)" in lines[15]
    assert lines[17] == "alterparam c5 = $level"
    assert lines[-1] == "reset"


def test_trial_sources_take_the_code_from_parameters():
    text = bench.trial_sources(CORNER)
    assert ".param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0" in text
    assert "V_code4 s_code4 0 {vdd_dig*c4}" in text


def test_search_sources_start_at_code_32_with_half_high():
    text = bench.search_sources(CORNER)
    assert "V_code5 s_code5 0 dc {vdd_dig*1}" in text and "V_code4 s_code4 0 dc {vdd_dig*0}" in text
    assert "V_half s_half 0 pwl(0 {vdd_dig} 1e-09 {vdd_dig} 1.5e-09 0)" in text


def test_search_sources_open_each_window_fourteen_cycles_into_its_bit():
    integ = next(line for line in bench.search_sources(CORNER).splitlines() if line.startswith("V_integ"))
    rises = [bench.bit_start(index) + bench.BIT_PRE for index in range(bench.SEARCH_BITS)]
    for rise in rises:
        assert f"{rise:.6g} 0 {rise + bench.EDGE:.6g} {{vdd_dig}}" in integ
    assert abs(rises[1] - rises[0] - 17 * bench.PERIOD) < 1e-15


def test_alter_code_sets_each_bit_in_volts():
    lines = bench.alter_code("test", 1.2).splitlines()
    assert len(lines) == 12
    assert lines[10] == "let const.level = 1.2*(floor(const.test/32) - 2*floor(const.test/64))"
    assert lines[11] == "alter v_code5 dc = $&const.level"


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


def test_search_sources_set_the_comparator_latch_and_replica():
    text = bench.search_sources(CORNER)
    nodeset = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert len(nodeset) == 1
    assert "v(xtop.xcmp.q1)=0" in nodeset[0] and "v(xtop.xcmp.qb)={vdd}" in nodeset[0]
    assert f"v(xtop.rep_p)={bench.VCM['ff_cold']:g}" in nodeset[0]


def test_nodeset_holds_every_filter_node_at_vcm():
    line, held = bench.nodeset({"corner": "ss_cold"}).splitlines()
    assert held == ".ic v(xtop.xcmp.q1)=0 v(xtop.xcmp.qb)={vdd}"
    values = dict(item.split("=") for item in line.split()[1:])
    core = [net for net in values if net.startswith("v(xtop.xcore.")]
    assert len(core) == 14 and len(values) == 35
    assert values["v(xtop.vbn)"] == "0.975" and values["v(xtop.vrp2)"] == "1.812"
    for net in core + ["v(outp)", "v(outn)", "v(xtop.rep_p)", "v(xtop.rep_n)"]:
        assert float(values[net]) == bench.VCM["ss_cold"]


def test_nodeset_names_inner_nets_of_the_filter():
    text = (ROOT / "ip/filter_core.spice").read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt filter_core"))
    nets = {net for line in text.splitlines() if line.startswith("X") for net in line.split()[1:]}
    for net in bench.SIGNAL_NETS:
        if net.startswith("xtop.xcore."):
            name = net.split(".")[-1]
            assert name in nets and name not in header.split()


def test_nodeset_needs_a_known_corner():
    with pytest.raises(bench.BenchError):
        bench.nodeset({"corner": "sf_hot"})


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
        bench.run("deck\n.end\n", tmp_path, "deck")
    assert line in (tmp_path / "deck.log").read_text()


def test_run_passes_a_clean_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, CLEAN_LOG)
    assert "trial 32" in bench.run("deck\n.end\n", tmp_path, "deck")


def test_run_fails_on_an_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, CLEAN_LOG + "Error: no such vector\n")
    with pytest.raises(bench.BenchError, match="no such vector"):
        bench.run("deck\n.end\n", tmp_path, "deck")


def test_run_stops_ngspice_at_a_lost_operating_point(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, LOST[2] + "\n")
    program = tmp_path / "bin/ngspice"
    program.write_text(program.read_text().replace("exit 0", "exec sleep 60"))
    started = time.monotonic()
    with pytest.raises(bench.BenchError, match="source stepping failed"):
        bench.run("deck\n.end\n", tmp_path, "deck")
    assert time.monotonic() - started < 30


def test_run_passes_the_search_stops(tmp_path, monkeypatch):
    stops = "".join(f"{index} : condition met: stop  when time > 1e-06\nsimulation interrupted\n" for index in (1, 2))
    fake_ngspice(tmp_path, monkeypatch, CLEAN_LOG + stops)
    assert "condition met" in bench.run("* deck\n", tmp_path, "deck")


def test_run_fails_on_an_interruption_without_a_stop(tmp_path, monkeypatch):
    stops = "1 : condition met: stop  when time > 1e-06\nsimulation interrupted\nsimulation interrupted\n"
    fake_ngspice(tmp_path, monkeypatch, CLEAN_LOG + stops)
    with pytest.raises(bench.BenchError):
        bench.run("* deck\n", tmp_path, "deck")
