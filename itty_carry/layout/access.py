# ------------------------------------------------------------------
# access.py : pin access and met1 of drawn cells
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import gdstk

from itty_carry.layout import template

LI1       = template.LAYERS["li1"]
LI1_LABEL = template.LABELS["li1"]
MCON      = template.LAYERS["mcon"]
MET1      = template.LAYERS["met1"]

# met1 tracks and rails, in um
TRACK     = template.TRACK / 1000
OFFSET    = template.GRID / 1000
HALF      = template.GRID / 2 / 1000
RAILS     = tuple(((y - template.RAIL_MET1) / 1000, (y + template.RAIL_MET1) / 1000)
                  for y in (0, template.ROW_HEIGHT))

CROSSINGS = 2
PRECISION = 1e-4
TOUCH     = 1e-3         # grows shapes so that abutting ones join
AREA      = 1e-6         # um2; shapes that only abut overlap by less


class AccessError(ValueError):
    pass


def top_cell(path):
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise AccessError(f"cannot read {path}: {error}") from error
    tops = library.top_level()
    if len(tops) != 1:
        raise AccessError(f"{path}: {len(tops)} top cells, not one")
    return tops[0]


def _merged(cell, layer):
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
    return gdstk.boolean(shapes, [], "or", precision=PRECISION)


def _pieces(cell, layer):
    """Shapes of one layer joined where they touch or overlap."""
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
    return gdstk.offset(shapes, TOUCH, join="miter", use_union=True, precision=PRECISION)


def crossings(piece, li1, blocked=()):
    """Track crossings whose 0.17 um square lies wholly on li1 within
    the piece, with no met1 jumper over it."""
    (x0, y0), (x1, y1) = piece.bounding_box()
    found = []
    column = round((x0 - OFFSET) / TRACK)
    while OFFSET + column * TRACK <= x1:
        x = OFFSET + column * TRACK
        row = round((y0 - OFFSET) / TRACK)
        while OFFSET + row * TRACK <= y1:
            y = OFFSET + row * TRACK
            square = gdstk.rectangle((x - HALF, y - HALF), (x + HALF, y + HALF))
            if (not gdstk.boolean(square, li1, "not", precision=PRECISION)
                    and not gdstk.boolean(square, piece, "not", precision=PRECISION)
                    and not gdstk.boolean(square, list(blocked), "and", precision=PRECISION)):
                found.append((round(x, 3), round(y, 3)))
            row += 1
        column += 1
    return found


def _labelled(cell):
    """Each li1 pin label with the joined li1 piece under it, or None."""
    pieces = _pieces(cell, LI1)
    found = {}
    for label in cell.labels:
        if (label.layer, label.texttype) == LI1_LABEL:
            under = [p for p in pieces if gdstk.inside([label.origin], p)[0]]
            found[label.text] = under[0] if under else None
    return found


def pins(cell, blocked=(), labelled=None):
    """Each li1 pin label with the track crossings of the shape under it."""
    li1 = _merged(cell, LI1)
    labelled = _labelled(cell) if labelled is None else labelled
    return {name: crossings(piece, li1, blocked) if piece is not None else None
            for name, piece in labelled.items()}


def jumpers(cell):
    """met1 off the rails: each shape with the mcons under it."""
    mcons = [p for p in cell.polygons if (p.layer, p.datatype) == MCON]
    found = []
    for polygon in _merged(cell, MET1):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if any(low - PRECISION <= y0 and y1 <= high + PRECISION for low, high in RAILS):
            continue
        count = sum(1 for m in mcons if gdstk.boolean(m, polygon, "and", precision=PRECISION))
        found.append((polygon, count))
    return found


def _where(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return f"({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})"


def problems(path):
    cell = top_cell(path)
    faults = []
    found_jumpers = jumpers(cell)
    blocked = [polygon for polygon, _ in found_jumpers]
    labelled = _labelled(cell)
    found = pins(cell, blocked, labelled)
    if not found:
        faults.append("no pin label on li1")
    for name, points in sorted(found.items()):
        if points is None:
            faults.append(f"pin {name}: its label lies on no li1")
        elif len(points) < CROSSINGS:
            faults.append(f"pin {name}: {len(points)} met1 track crossing, fewer than {CROSSINGS}")

    # a jumper joins two mcons away from every pin
    li1 = _merged(cell, LI1)
    pin_li1 = {name: gdstk.boolean(li1, piece, "and", precision=PRECISION)
               for name, piece in labelled.items() if piece is not None}
    for polygon, count in found_jumpers:
        if count < 2:
            faults.append(f"met1 off the rails at {_where(polygon)} is no jumper ({count} mcon)")
        for name, shapes in sorted(pin_li1.items()):
            overlap = gdstk.boolean(polygon, shapes, "and", precision=PRECISION)
            if sum(piece.area() for piece in overlap) > AREA:
                faults.append(f"met1 jumper at {_where(polygon)} lies over pin {name}")
    return faults


def summary(path):
    cell = top_cell(path)
    found = jumpers(cell)
    if not found:
        return "met1 on the rails only"
    return "met1 jumpers at " + ", ".join(_where(polygon) for polygon, _ in found) + ", clear of the pins"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itty_carry.layout.access",
                                     description="Pin access and met1 of drawn cells.")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            faults = problems(Path(path))
        except AccessError as error:
            faults = [str(error)]
        for fault in faults:
            print(f"access: FAIL {Path(path).stem}: {fault}")
        if not faults:
            print(f"access: {Path(path).stem}: every pin covers {CROSSINGS} or more track crossings, "
                  f"{summary(Path(path))}")
        failed |= bool(faults)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
