"""Guard ring rule"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .. import kit

# Distance from every deep n-well's edge to the inner edge of its p+ guard ring
CLEARANCE = 2.0

# Ask for a licon and a mcon within 1.0 um of every point of the ring, so that no stretch of it ties the substrate
# to its net through the tap alone. The guard ring primitive places a cut every 0.37 um, well inside this.
CONTACT_REACH = 1.0

# Draw the reach as a polygon of 64 corners inside its circle, which shortens it by 0.12 % at most
DISC_POINTS = 64

NO_RING = "has no closed p+ guard ring at least {:.2f} um from its edge"


class RuleError(Exception):
    pass


def where(box, dbu):
    return f"({box.left * dbu:.2f}, {box.bottom * dbu:.2f}; {box.right * dbu:.2f}, {box.top * dbu:.2f})"


def point(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.2f}, {centre.y * dbu:.2f})"


def read(path):
    """The top cell of a GDS and its layout; stop on a missing or unreadable file."""
    path = Path(path)
    if not path.is_file():
        raise RuleError("no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"klayout can't read it: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"it has {len(tops)} top cells, and the rule flattens one")
    return layout, tops[0]


def region(layout, cell, name):
    """Every shape of one layer in cell and below it, flattened and merged."""
    index = layout.find_layer(*kit.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def holes(polygon):
    for index in range(polygon.holes()):
        yield db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def check_ring(ring, layers, dbu):
    """What the ring lacks, as (what, box) pairs: contacts within CONTACT_REACH and metal over every point."""
    faults = []
    reach = round(CONTACT_REACH / dbu)
    disc = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), DISC_POINTS)
    for name in ("licon", "mcon"):
        cuts = layers[name] & ring
        for piece in (ring - cuts.minkowski_sum(disc)).each():
            faults.append((f"lacks contacts ({name})", piece.bbox()))
    for name in ("li", "met1"):
        for piece in (ring - layers[name]).each():
            faults.append((f"is not under {name}", piece.bbox()))
    return faults


def check_cell(layout, cell):
    """Violations of one flattened cell, and the number of deep n-wells in it."""
    dbu = layout.dbu
    layers = {name: region(layout, cell, name) for name in ("dnwell", "tap", "psdm", "licon", "mcon", "li", "met1")}
    taps = (layers["tap"] & layers["psdm"]).merged()
    clearance = round(CLEARANCE / dbu)
    violations = []
    wells = list(layers["dnwell"].hulls().each())
    for well in wells:
        grown = db.Region(well).sized(clearance)

        # Find every p+ polygon whose hole holds the grown deep n-well, the smallest hole first
        rings = []
        for polygon in taps.each():
            for hole in holes(polygon):
                if (grown - hole).is_empty():
                    rings.append((hole.area(), db.Region(polygon)))
        rings.sort(key=lambda item: item[0])
        if not rings:
            violations.append(f"deep n-well {where(well.bbox(), dbu)} " + NO_RING.format(CLEARANCE))
            continue

        # Take the first ring that lacks nothing, or report the innermost
        faults = [check_ring(ring, layers, dbu) for _, ring in rings]
        if all(faults):
            for what, box in faults[0]:
                violations.append(f"guard ring of deep n-well {where(well.bbox(), dbu)} {what} near {point(box, dbu)}")
    return violations, len(wells)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m concord_taps.rules.guard_ring",
                                     description="Check that every deep n-well has a closed, contacted p+ guard ring.")
    parser.add_argument("--island", action="append", default=[], metavar="CELL",
                        help="a cell that must hold a deep n-well; give it once for each cell")
    parser.add_argument("gds", nargs="+", metavar="GDS")
    args = parser.parse_args(argv)
    count, wells, seen = 0, 0, set()
    for path in args.gds:
        try:
            layout, cell = read(path)
        except RuleError as error:
            print(f"{path}: error: {error}")
            count += 1
            continue
        print(f"{path}: checking {cell.name}")
        seen.add(cell.name)
        violations, found = check_cell(layout, cell)
        wells += found
        if cell.name in args.island and not found:
            violations.append("has no deep n-well, and --island names it as an island")
        for violation in violations:
            print(f"{cell.name}: {violation}")
        count += len(violations)
    for name in args.island:
        if name not in seen:
            print(f"{name}: error: --island names a cell that is the top cell of no GDS given")
            count += 1
    files = f"{len(args.gds)} GDS file{'s' if len(args.gds) != 1 else ''}"
    if count:
        print(f"guard ring rule: FAIL, {count} failure{'s' if count != 1 else ''} in {files}")
        return 1
    print(f"guard ring rule: pass, {wells} deep n-well{'s' if wells != 1 else ''} in {files}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
