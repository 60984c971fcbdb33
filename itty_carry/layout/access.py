# ------------------------------------------------------------------
# access.py : pin access and met1 of drawn cells
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import gdstk

LI1, LI1_LABEL, MET1 = (67, 20), (67, 5), (68, 20)
TRACK, OFFSET, HALF = 0.34, 0.17, 0.085
RAILS = ((-0.24, 0.24), (2.48, 2.96))
CROSSINGS = 2
PRECISION = 1e-4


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


def crossings(polygon):
    """Track crossings whose 0.17 um square lies wholly on the polygon."""
    (x0, y0), (x1, y1) = polygon.bounding_box()
    found = []
    column = round((x0 - OFFSET) / TRACK)
    while OFFSET + column * TRACK <= x1:
        x = OFFSET + column * TRACK
        row = round((y0 - OFFSET) / TRACK)
        while OFFSET + row * TRACK <= y1:
            y = OFFSET + row * TRACK
            square = gdstk.rectangle((x - HALF, y - HALF), (x + HALF, y + HALF))
            if not gdstk.boolean(square, polygon, "not", precision=PRECISION):
                found.append((round(x, 3), round(y, 3)))
            row += 1
        column += 1
    return found


def pins(cell):
    """Each li1 pin label with the track crossings of the shape under it."""
    li1 = _merged(cell, LI1)
    found = {}
    for label in cell.labels:
        if (label.layer, label.texttype) != LI1_LABEL:
            continue
        under = [p for p in li1 if gdstk.inside([label.origin], p)[0]]
        found[label.text] = crossings(under[0]) if under else None
    return found


def problems(path):
    cell = top_cell(path)
    faults = []
    found = pins(cell)
    if not found:
        faults.append("no pin label on li1")
    for name, points in sorted(found.items()):
        if points is None:
            faults.append(f"pin {name}: its label lies on no li1")
        elif len(points) < CROSSINGS:
            faults.append(f"pin {name}: {len(points)} met1 track crossing, fewer than {CROSSINGS}")
    for polygon in _merged(cell, MET1):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if not any(low - PRECISION <= y0 and y1 <= high + PRECISION for low, high in RAILS):
            faults.append(f"met1 off the rails at ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
    return faults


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
                  f"met1 on the rails only")
        failed |= bool(faults)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
