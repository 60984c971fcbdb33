# ------------------------------------------------------------------
# write.py : drawn shapes to GDS
# ------------------------------------------------------------------

from datetime import datetime
from pathlib import Path

import gdstk

from itty_carry.layout.template import LABELS, LAYERS


class Shapes:
    def __init__(self):
        self.rects = {name: [] for name in LAYERS}
        self.labels = []

    def add(self, layer, x0, y0, x1, y1):
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        self.rects[layer].append((x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))


def write_gds(shapes, cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell)
    for name, rects in shapes.rects.items():
        if not rects:
            continue
        layer, datatype = LAYERS[name]
        polygons = [gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000))
                    for x0, y0, x1, y1 in sorted(rects)]
        for polygon in gdstk.boolean(polygons, [], "or", precision=1e-4,
                                     layer=layer, datatype=datatype):
            top.add(polygon)
    for name, text, x, y in shapes.labels:
        layer, texttype = LABELS[name]
        top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer, texttype=texttype))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    # a fixed stamp keeps two builds of one netlist byte for byte equal
    library.write_gds(path, timestamp=datetime(1970, 1, 1))
