"""Picture of a drawn SG13G2 cell in the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from gds import LayoutError, read

LIMIT = 200_000
SIDES = (1200, 900, 700, 500)


class PictureError(LayoutError):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise PictureError(f"{path}: no such file")
    return path


def top_cell(layout, path):
    tops = layout.top_cells()
    if len(tops) == 1:
        return tops[0]
    for cell in tops:
        if cell.name == path.stem:
            return cell
    names = ", ".join(sorted(cell.name for cell in tops))
    raise PictureError(f"{path}: {len(tops)} top cells and none named {path.stem} ({names})")


def check_layout(path):
    layout = read(path)
    top = top_cell(layout, path)
    if top.bbox().empty():
        raise PictureError(f"{path}: cell {top.name} contains no shapes")
    return top.name, top.dbbox()


def render(gds, png):
    gds, png = Path(gds), Path(png)
    name, box = check_layout(gds)
    lyp = layer_properties()

    view = lay.LayoutView()
    view.set_config("drawing-workers", "1")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.cellview(index).set_cell_name(name)
    view.max_hier()
    view.zoom_fit()

    png.parent.mkdir(parents=True, exist_ok=True)

    # hatched layers compress poorly, so a dense cell is drawn smaller until the file fits
    for side in SIDES:
        scale = side / max(box.width(), box.height())
        width = max(int(box.width() * scale), 100)
        height = max(int(box.height() * scale), 100)
        view.save_image(str(png), width, height)
        size = png.stat().st_size
        if size < LIMIT:
            return width, height, size
    png.unlink()
    raise PictureError(f"{png}: picture is {size} bytes even at {SIDES[-1]} pixels, over the {LIMIT} byte limit")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 layout/picture.py GDS PNG", file=sys.stderr)
        return 2
    try:
        width, height, size = render(argv[1], argv[2])
    except LayoutError as error:
        print(f"picture.py: {error}", file=sys.stderr)
        return 2
    print(f"{argv[2]}: {width} x {height} pixels, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
