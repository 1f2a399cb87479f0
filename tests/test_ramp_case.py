"""Ramp case: the calibration path written from the top, and the line loads read from the log."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("system_bench", ROOT / "benches" / "system.py")
system = importlib.util.module_from_spec(spec)
spec.loader.exec_module(system)

LOADS = {line: (1e-12 * (index + 1), 0.1e-12) for index, line in enumerate(system.CORE_LINES)}


def subcircuit_ports(text):
    header = [line for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert len(header) == 1
    return header[0].split()[2:]


def instance_nodes(text):
    joined = text.replace("\n+", " ")
    first = next(line for line in joined.splitlines() if line.startswith("XTOP"))
    return first.split()[1:-1]


def test_path_has_no_core_and_loads_every_line():
    text = system.calibration_path(LOADS)
    assert "filter_core" not in text.lower()
    assert "xcore" not in text.lower()
    for line in system.CORE_LINES:
        assert f"CL_{line} {line} vss " in text
        assert f"CLD_{line} {line} vdd " in text
    for signal in ("inp", "inn", "outp", "outn"):
        assert signal not in subcircuit_ports(text)


@pytest.mark.parametrize("lines", [False, True])
def test_instance_matches_ports(lines):
    text = system.calibration_path(None if lines else LOADS)
    assert len(instance_nodes(system.path_instance(lines))) == len(subcircuit_ports(text))


def test_loaded_path_with_lines_has_both():
    text = system.calibration_path(LOADS, lines=True)
    assert len(instance_nodes(system.path_instance(True))) == len(subcircuit_ports(text))
    for line in system.CORE_LINES:
        assert line in subcircuit_ports(text)
        assert f"CL_{line} {line} vss " in text


def test_path_keeps_the_rest_of_the_top():
    top = (ROOT / "ip" / "molar_leapfrog.spice").read_text()
    path = system.calibration_path(LOADS)
    for name in ("XBIAS", "XDAC", "XREP", "XCMP", "XLEN", "XLS"):
        assert next(line for line in top.splitlines() if line.startswith(name + " ")) in path


def log_of(self_farad=2e-12, vdd_farad=0.5e-12):
    lines = [f"load {line} self {self_farad:e}" for line in system.CORE_LINES]
    lines += [f"load {line} vdd {vdd_farad:e}" for line in system.CORE_LINES]
    return "Circuit: loads\n" + "\n".join(lines) + "\n"


def test_loads_scale_to_the_core():
    loads = system.read_loads(log_of())
    to_vss, to_vdd = loads["vbn"]
    assert to_vss == pytest.approx(system.CORE_UNITS * 1.5e-12)
    assert to_vdd == pytest.approx(system.CORE_UNITS * 0.5e-12)


def test_vdd_share_is_capped_at_the_total():
    loads = system.read_loads(log_of(self_farad=1e-12, vdd_farad=1.08e-12))
    assert loads["vcm"] == (0.0, pytest.approx(system.CORE_UNITS * 1e-12))


@pytest.mark.parametrize("log", [
    log_of().replace("load vbn vdd", "load vbn vss"),
    log_of(self_farad=-1e-12),
    log_of(self_farad=1e-9),
    log_of(self_farad=1e-12, vdd_farad=2e-12),
    "",
])
def test_bad_loads_fail(log):
    with pytest.raises(system.bench.BenchError):
        system.read_loads(log)
