import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def draw(path, shapes, name="navbuf"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, top="navbuf"):
    command = [sys.executable, str(SCRIPT), str(path), top]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def counts(result):
    lines = result.stdout.splitlines()
    table = dict(line.split(": ") for line in lines if line.count(": ") == 1 and " at " not in line)
    return {rule: int(value) for rule, value in table.items()}


def check(path, top="navbuf"):
    result = run(path, top)
    found = counts(result)
    assert "total" in found, result.stdout + result.stderr
    assert found["total"] == sum(value for rule, value in found.items() if rule != "total")
    assert result.returncode == (1 if found["total"] else 0), result.stderr
    return found, result


def violations(found):
    return {rule: value for rule, value in found.items() if value and rule != "total"}


# latch-up

def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def nmos_area(x, y, length=2.0):
    return [(ACTIV, (x, y, x + length, y + 2))]


def test_latchup_within_reach(tmp_path):
    shapes = tie(0, 0) + nmos_area(17, 0)
    found, _ = check(draw(tmp_path / "cell.gds", shapes))
    assert violations(found) == {}


def test_latchup_beyond_reach(tmp_path):
    shapes = tie(0, 0) + nmos_area(21.5, 0)
    found, result = check(draw(tmp_path / "cell.gds", shapes))
    assert violations(found) == {"LU.b": 1}
    assert "LU.b at (21.500, 0.000) to (23.500, 2.000) um" in result.stdout


def test_latchup_far_portion(tmp_path):
    # the near end of the area is tied, the far end is not
    shapes = tie(0, 0) + nmos_area(3, 0, length=30)
    found, result = check(draw(tmp_path / "cell.gds", shapes))
    assert violations(found) == {"LU.b": 1}
    assert "to (33.000, 2.000) um" in result.stdout


def test_latchup_without_tie(tmp_path):
    found, _ = check(draw(tmp_path / "cell.gds", nmos_area(0, 0)))
    assert violations(found) == {"LU.b": 1}


def test_latchup_ignores_pmos_in_nwell(tmp_path):
    shapes = tie(0, 0) + [(NWELL, (40, -2, 50, 4)), (ACTIV, (42, 0, 44, 2)), (PSD, (41.8, -0.2, 44.2, 2.2))]
    found, _ = check(draw(tmp_path / "cell.gds", shapes))
    assert violations(found) == {}


# wide-metal spacing

def pair(layer, width, space, run, neighbour=0.2):
    return [(layer, (0, 0, width, run)), (layer, (width + space, 0, width + space + neighbour, run))]


@pytest.mark.parametrize("space, run, expected", [
    (0.22, 5, {}),
    (0.20, 5, {"M1.e": 1}),
    (0.20, 1.0, {}),
])
def test_metal1(tmp_path, space, run, expected):
    found, _ = check(draw(tmp_path / "cell.gds", pair(METAL1, 0.5, space, run)))
    assert violations(found) == expected


def test_metal1_narrow_lines(tmp_path):
    found, _ = check(draw(tmp_path / "cell.gds", pair(METAL1, 0.3, 0.20, 5)))
    assert violations(found) == {}


def test_metal1_two_wide_lines(tmp_path):
    found, result = check(draw(tmp_path / "cell.gds", pair(METAL1, 1.0, 0.20, 5, neighbour=1.0)))
    assert violations(found) == {"M1.e": 1}
    assert "M1.e at (1.000, 0.000) to (1.200, 5.000) um" in result.stdout


def test_place_in_top_cell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("navbuf")
    child = layout.create_cell("wire")
    for layer, box in pair(METAL1, 0.5, 0.20, 5):
        child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(100, 50))))
    path = tmp_path / "cell.gds"
    layout.write(str(path))
    found, result = check(path)
    assert violations(found) == {"M1.e": 1}
    assert "M1.e at (100.500, 50.000) to (100.700, 55.000) um" in result.stdout


@pytest.mark.parametrize("space, expected", [(0.24, {}), (0.22, {"M3.e": 1})])
def test_metal3(tmp_path, space, expected):
    found, _ = check(draw(tmp_path / "cell.gds", pair(METAL3, 0.5, space, 5)))
    assert violations(found) == expected


@pytest.mark.parametrize("space, run, expected", [
    (0.6, 12, {}),
    (0.5, 12, {"M1.f": 1}),
    (0.5, 9, {}),
])
def test_metal1_very_wide(tmp_path, space, run, expected):
    found, _ = check(draw(tmp_path / "cell.gds", pair(METAL1, 11, space, run)))
    assert violations(found) == expected


@pytest.mark.parametrize("space, run, expected", [
    (5.0, 60, {}),
    (4.0, 60, {"TM2.bR": 1}),
    (4.0, 50, {}),
])
def test_topmetal2(tmp_path, space, run, expected):
    found, _ = check(draw(tmp_path / "cell.gds", pair(TOPMETAL2, 6, space, run, neighbour=2)))
    assert violations(found) == expected


# unusable input

def test_missing_file(tmp_path, assert_fails):
    assert_fails(run(tmp_path / "none.gds"), "no such file")


def test_garbage_file(tmp_path, assert_fails):
    path = tmp_path / "cell.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert_fails(run(path), "cannot read layout")


def test_empty_file(tmp_path, assert_fails):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"")
    assert_fails(run(path), "file is empty")


def test_missing_top_cell(tmp_path, assert_fails):
    path = draw(tmp_path / "cell.gds", pair(METAL1, 0.5, 0.22, 5), name="other")
    assert_fails(run(path), "top cell navbuf not found")


def test_cell_without_shapes(tmp_path, assert_fails):
    path = draw(tmp_path / "cell.gds", [((63, 0), (0, 0, 1, 1))])
    assert_fails(run(path), "nothing can be checked")
