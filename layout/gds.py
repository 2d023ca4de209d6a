"""Reading a drawn cell for the project's own layout scripts."""

from pathlib import Path

import klayout.db as db


class LayoutError(Exception):
    """A layout file that cannot be used."""


def read(path):
    """The layout in PATH, which must be a readable file with at least one cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: file is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutError(f"{path}: cannot read layout ({str(error).splitlines()[0]})") from None
    if layout.cells() == 0:
        raise LayoutError(f"{path}: layout contains no cells")
    return layout
