"""Levels script tests."""

import importlib.util
from pathlib import Path

import pytest

from leapfrog import measure

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("levels_script", ROOT / "scripts" / "levels.py")
levels = importlib.util.module_from_spec(spec)
spec.loader.exec_module(levels)

NAMES = ["lv_vcm", "lv_vr", *(f"lv_{line}" for line in levels.LINES), "lu_cm", "lu_f1", "lu_s1"]


def write(path, rows, names=NAMES):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def rows(last):
    return [[1e-9 * index] + [0.0] * len(NAMES) for index in range(20)] + [[2e-6] + last]


def test_the_last_row_gives_the_levels(tmp_path):
    last = [1.8, 0.2, 0.9, 2.19, 0.84, 2.3, 2.0, 0.93, 1.62, 1.63, 2.3, 2.73, 0.81]
    write(tmp_path / "levels_zero.txt", rows(last))
    found = levels.corner_levels(tmp_path / "levels_zero.txt")
    assert found["vcm"] == 1.8 and found["vr"] == 0.2
    assert found["lines"]["vbn"] == 0.9 and found["lines"]["vbp"] == 2.19 and found["lines"]["vbpc"] == 1.63
    assert found["unit"] == {"cm": 2.3, "f1": 2.73, "s1": 0.81}


def test_a_missing_line_fails(tmp_path):
    names = [name for name in NAMES if name != "lv_vbp"]
    write(tmp_path / "levels_zero.txt", [row[:-1] for row in rows([1.0] * len(NAMES))], names)
    with pytest.raises(measure.MeasureError):
        levels.corner_levels(tmp_path / "levels_zero.txt")


def test_a_missing_corner_fails(tmp_path):
    last = [1.0] * len(NAMES)
    for corner in levels.CORNERS[:-1]:
        write(tmp_path / "spec/startup" / corner / "levels_zero.txt", rows(last))
    with pytest.raises(measure.MeasureError):
        levels.levels_text(tmp_path)


def test_the_written_table_reads_back(tmp_path):
    for number, corner in enumerate(levels.CORNERS):
        write(tmp_path / "spec/startup" / corner / "levels_zero.txt", rows([1.0 + number] * len(NAMES)))
    scope = {}
    exec(levels.levels_text(tmp_path), scope)
    assert list(scope["LEVELS"]) == list(levels.CORNERS)
    assert scope["LEVELS"]["ss_hot"]["lines"]["vbn"] == 3.0
