"""Shared bench pieces: the search log and the corner environment."""

import json
import subprocess
import sys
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


def test_search_sources_take_the_code_from_parameters():
    text = bench.search_sources()
    assert ".param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0" in text
    assert "V_code4 s_code4 0 {vdd_dig*c4}" in text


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
    text = bench.search_sources()
    nodeset = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert len(nodeset) == 1
    assert "v(xtop.xcmp.q1)=0" in nodeset[0] and "v(xtop.xcmp.qb)={vdd}" in nodeset[0]
    assert "v(xtop.rep_p)={vdd/2}" in nodeset[0]
