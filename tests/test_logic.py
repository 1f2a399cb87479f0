"""Calibration logic: d_cosim smoke run and logic bench."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SMOKE_DECK = ROOT / "tests" / "cases" / "cosim_smoke.cir"
LIBRARY = ROOT / "build" / "cosim" / "cal_sar_cosim.so"

PERIOD_NS = 25.0
CLOCK_EDGE_NS = 0.25
EN_EDGE_NS = 115.25
DONE_EDGE = 152  # two synchroniser edges, 48 cycles of bias-up and six bits of 17
SMOKE_CODE = 45

FIGURE = re.compile(r"^(\w+) = (\S*)\s*$")


def parse_figures(text, names):
    """Return the named figures printed as 'name = number', raising on a missing or garbled one."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"figures missing from the output: {', '.join(missing)}")
    return found


def clock_edge_after(time_ns, count):
    """Time of the count-th rising clock edge after time_ns."""
    first = CLOCK_EDGE_NS + PERIOD_NS * (int((time_ns - CLOCK_EDGE_NS) // PERIOD_NS) + 1)
    return first + PERIOD_NS * (count - 1)


def run_smoke(folder, root):
    env = dict(os.environ, ROOT=str(root))
    result = subprocess.run(
        ["ngspice", "-b", str(SMOKE_DECK)],
        cwd=folder, env=env, capture_output=True, text=True, timeout=600,
    )
    (folder / "smoke.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.fixture(scope="module")
def cosim_library():
    print("building the d_cosim library")
    subprocess.run(["make", "-f", "mk/logic.mk", "cosim"], cwd=ROOT, check=True, timeout=900)
    assert LIBRARY.is_file()
    return LIBRARY


def test_parse_figures_reads_values():
    text = "noise\ncode = 45\ndone_ns = 3100.8\n"
    assert parse_figures(text, ["code", "done_ns"]) == {"code": 45.0, "done_ns": 3100.8}


def test_parse_figures_rejects_missing_and_garbled():
    with pytest.raises(ValueError):
        parse_figures("code = 45\n", ["code", "done_ns"])
    with pytest.raises(ValueError):
        parse_figures("code = 45\ndone_ns = \n", ["code", "done_ns"])
    with pytest.raises(ValueError):
        parse_figures("code = 4x5\ndone_ns = 3100\n", ["code", "done_ns"])


def test_clock_edge_count():
    assert clock_edge_after(115.25, 1) == pytest.approx(125.25)
    assert clock_edge_after(115.25, 120) == pytest.approx(3100.25)
    assert clock_edge_after(125.25, 1) == pytest.approx(150.25)


def test_cosim_smoke(cosim_library, tmp_path):
    print("running the d_cosim smoke deck")
    figures = parse_figures(
        run_smoke(tmp_path, ROOT), ["code", "cal_err", "half", "done_ns", "bias_on_ns"]
    )
    print(f"code {figures['code']:.0f}, done at {figures['done_ns']:.2f} ns")
    assert figures["code"] == SMOKE_CODE
    assert figures["cal_err"] == 0
    assert figures["half"] == 1

    # Bridge and model delays add under 2 ns, far less than a clock period
    done_edge = clock_edge_after(EN_EDGE_NS, DONE_EDGE)
    assert done_edge < figures["done_ns"] < done_edge + 2.0
    bias_edge = clock_edge_after(EN_EDGE_NS, 2)
    assert bias_edge < figures["bias_on_ns"] < bias_edge + 2.0


def test_cosim_smoke_without_library_fails(cosim_library, tmp_path):
    print("running the d_cosim smoke deck with no library")
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(ValueError):
        parse_figures(run_smoke(tmp_path, empty), ["code", "done_ns"])


def test_logic_bench():
    print("running the logic bench")
    result = subprocess.run(
        ["bash", "benches/logic/run.sh"], cwd=ROOT, capture_output=True, text=True, timeout=1800
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
