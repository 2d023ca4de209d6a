import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "picture.py"

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("navbuf")
    shapes = [
        ((31, 0), (-1, -1, 6, 3)),
        ((1, 0), (0, 0, 5, 2)),
        ((14, 0), (-0.2, -0.2, 1.2, 2.2)),
        ((5, 0), (2, -0.5, 2.5, 2.5)),
        ((8, 0), (3, 0, 3.5, 8)),
        ((10, 0), (0, 7, 8, 7.5)),
        ((134, 0), (0, 10, 10, 16)),
    ]
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(gds, png):
    command = [sys.executable, str(SCRIPT), str(gds), str(png)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_small_cell(tmp_path):
    png = tmp_path / "doc" / "layout.png"
    result = run(draw(tmp_path / "navbuf.gds"), png)
    assert result.returncode == 0, result.stderr
    data = png.read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    assert 0 < len(data) < 200_000


def test_missing_file(tmp_path, assert_fails):
    png = tmp_path / "layout.png"
    assert_fails(run(tmp_path / "none.gds", png), "no such file")
    assert not png.exists()


def test_garbage_file(tmp_path, assert_fails):
    gds = tmp_path / "navbuf.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    png = tmp_path / "layout.png"
    assert_fails(run(gds, png), "cannot read layout")
    assert not png.exists()
