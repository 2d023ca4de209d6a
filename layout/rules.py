"""Latch-up (LU.b) and wide-metal spacing check of a drawn SG13G2 cell."""

import math
import sys
from pathlib import Path

import klayout.db as db

from gds import LayoutError, read

# gds layer and datatype, from the kit's layer map
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b: max. space from any portion of N+Activ inside PWell to a pSD-PWell tie, um
LU_B = 20.0

# wide-metal spacing: rule, layer, least space, width above which a line is wide, parallel run above which the rule applies (um)
WIDE_METAL = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

CIRCLE_POINTS = 64


class CheckError(LayoutError):
    pass


def load(path, top_name):
    layout = read(path)
    top = layout.cell(top_name)
    if top is None:
        names = ", ".join(sorted(cell.name for cell in layout.top_cells()))
        raise CheckError(f"{path}: top cell {top_name} not found (top cells: {names})")
    return layout, top


class Flat:
    """Shapes of the top cell and everything below it, flattened per layer."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.regions = {}

    def region(self, spec):
        if spec not in self.regions:
            index = self.layout.find_layer(*spec)
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            region.merge()
            self.regions[spec] = region
        return self.regions[spec].dup()

    def um(self, value):
        return int(round(value / self.layout.dbu))


def circle(radius):
    # The vertices lie on the circle, so the reach falls up to 0.03 um short of LU_B between them.
    # Areas on the limit are flagged rather than passed.
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def latchup(flat):
    activ = flat.region(ACTIV)
    psd = flat.region(PSD)
    nwell = flat.region(NWELL)
    extent = db.Region(flat.top.bbox())

    # pwell, nactiv, pactiv, ptap and nact_fet as the kit derives them
    digisub = flat.region(DIGISUB)
    digisub_gap = digisub - digisub.sized(-flat.um(0.001))
    pwell = extent - flat.region(PWELL_BLOCK) - nwell - digisub_gap
    nactiv = activ - (psd + flat.region(NSD_BLOCK))
    ptap = activ & psd & pwell
    nact_fet = nactiv & pwell

    # The kit's deck flags only areas with no part in reach of a tie. The rule covers any portion
    # of the area, so the part beyond reach is flagged here even when the rest is tied.
    if ptap.is_empty():
        far = nact_fet
    else:
        reach = ptap.minkowski_sum(circle(flat.um(LU_B)))
        reach.merge()
        far = nact_fet - reach

    text = f"N+ active in PWell farther than {LU_B:g} um from a pSD-PWell tie"
    found = [("LU.b", text, polygon.bbox()) for polygon in far.each()]
    return found, nact_fet.count()


class EdgeIndex:
    """Edges bucketed on a coarse grid, for coincidence look-ups."""

    def __init__(self, edges, pitch):
        self.pitch = pitch
        self.buckets = {}
        for edge in edges.each():
            for key in self.keys(edge.bbox()):
                self.buckets.setdefault(key, []).append(edge)

    def keys(self, box):
        for i in range(box.left // self.pitch, box.right // self.pitch + 1):
            for j in range(box.bottom // self.pitch, box.top // self.pitch + 1):
                yield i, j

    def touches(self, edge):
        return any(other.coincident(edge)
                   for key in self.keys(edge.bbox())
                   for other in self.buckets.get(key, ()))


def wide_metal(flat, rule, layer, space, width, run, metal):
    checked = metal
    if rule == "TM2.bR":
        # the kit does not check TM2.bR inside inductor regions
        checked = metal - flat.region(IND)

    half = flat.um(width / 2)
    wide = checked.sized(-half).sized(half)
    wide.merge()
    if wide.is_empty():
        return []

    # A two-layer check of the metal against its wide part lets the wide line's own edge shield it from
    # its neighbour, so two wide lines would never be compared. Every close pair of the metal is taken
    # instead and kept when one of its edges lies on a wide line.
    index = EdgeIndex(wide.edges() & metal.edges(), flat.um(10.0))
    # the least projection is inclusive, so one grid step is added for a run above the limit
    pairs = metal.space_check(flat.um(space), False, db.Region.Euclidian, None, flat.um(run) + 1, None)

    found = []
    for pair in pairs.each():
        if not (index.touches(pair.first) or index.touches(pair.second)):
            continue
        distance = pair.distance() * flat.layout.dbu
        found.append((
            rule,
            f"{layer} space {distance:.3f} um < {space:g} um beside a line wider than {width:g} um over a run above {run:g} um",
            pair.bbox(),
        ))
    return found


def place(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def check(path, top_name):
    layout, top = load(path, top_name)
    flat = Flat(layout, top)

    read = [ACTIV, PSD, NWELL, *METALS.values()]
    if all(flat.region(spec).is_empty() for spec in read):
        raise CheckError(f"{path}: top cell {top_name} holds no active area and no metal, so nothing can be checked")

    violations, areas = latchup(flat)
    counts = {"LU.b": len(violations)}

    for rule, layer, space, width, run in WIDE_METAL:
        found = wide_metal(flat, rule, layer, space, width, run, flat.region(METALS[layer]))
        counts[rule] = len(found)
        violations += found

    return layout.dbu, violations, counts, areas


def main(argv):
    if len(argv) != 3:
        print("usage: python3 layout/rules.py GDS TOPCELL", file=sys.stderr)
        return 2
    try:
        dbu, violations, counts, areas = check(argv[1], argv[2])
    except LayoutError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    for rule, text, box in violations:
        print(f"{rule} at {place(box, dbu)}: {text}")
    print(f"checked {argv[2]} in {argv[1]} ({areas} N+ active areas in PWell)")
    for rule, count in counts.items():
        print(f"{rule}: {count}")
    total = sum(counts.values())
    print(f"total: {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
