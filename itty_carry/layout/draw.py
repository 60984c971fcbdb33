# ------------------------------------------------------------------
# draw.py : gdstk layout generator for static CMOS cells
# ------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass

from itty_carry.layout import place, record, route
from itty_carry.layout.read import read_netlist
from itty_carry.layout.template import (BAND_LICON, DIFF_PAST, END_CAP, GATE_HALF, GRID, HVTP,
                                        MCON_HALF, MCON_PAD, N_BOTTOM, NPC, NSDM, NWELL, P_TOP, POLY_BAR,
                                        POLY_PAD_X, POLY_PAD_Y, PSDM, RAIL, RAIL_LI, RAIL_MET1,
                                        ROW_HEIGHT, ROW_Y, SITE, WELL_PAST, LayoutError, square)
from itty_carry.layout.write import Shapes, write_gds

PLACEMENT_LIMIT = 400
PER_WIDTH       = 16     # placements of one width given to the router
EXTRA_SITES     = 2      # room the router may add on the right


@dataclass(frozen=True)
class Layout:
    placement: place.Placement
    routing: route.Routing
    width: int
    jumpers: bool

    @property
    def sites(self):
        return self.width // SITE


# ------------------------------------------------------------------
# search
# ------------------------------------------------------------------

def arrange(netlist, limit=PLACEMENT_LIMIT, per_width=PER_WIDTH):
    """The narrowest placement that routes. Placements of one width are
    tried in the order place gives, the fewest split gate nets first,
    and only the first few of each width: first on li1 alone, then with
    met1 jumpers on inner nets."""
    candidates = place.placements(netlist)[:limit]
    widths = sorted({p.width for p in candidates})
    inner = {f.gate for f in netlist.fingers} - set(netlist.ports)
    tried = 0
    for extra in range(EXTRA_SITES + 1):
        for width in widths:
            for jumpers in (False, True) if inner else (False,):
                for placement in [p for p in candidates if p.width == width][:per_width]:
                    tried += 1
                    total = width + extra * SITE
                    found = route.route(placement, route.columns_for(total), jumpers=jumpers)
                    if found is not None:
                        return Layout(placement, found, total, jumpers)
    raise LayoutError(f"{netlist.cell}: no placement of {len(candidates)} routes on li1, "
                      f"nor with met1 jumpers on inner nets "
                      f"({tried} routings tried, up to {EXTRA_SITES} extra sites)")


def search_bounds():
    return {"placements": PLACEMENT_LIMIT, "per_width": PER_WIDTH, "extra_sites": EXTRA_SITES}


def recorded(netlist, data, where):
    """The layout of the arrangement that the record holds, routed again."""
    placement, width, jumpers = record.recorded(data, netlist, where)
    found = route.route(placement, route.columns_for(width), jumpers=jumpers)
    if found is None:
        raise record.RecordError(f"{where}: the recorded arrangement of {netlist.cell} does not route "
                                 f"at {width // SITE} sites; {record.STALE}")
    return Layout(placement, found, width, jumpers)


# ------------------------------------------------------------------
# geometry
# ------------------------------------------------------------------

def _diffusion(shapes, placement):
    for column in placement.columns:
        for finger in (column.n, column.p):
            if finger is None:
                continue
            y0, y1 = place.finger_span(finger.kind, finger.width)
            reach = GATE_HALF + DIFF_PAST
            shapes.add("diff", column.x - reach, y0, column.x + reach, y1)
    for node in placement.nodes:
        if node.kind == "n":
            y0, y1 = N_BOTTOM, N_BOTTOM + node.height
        else:
            y0, y1 = P_TOP - node.height, P_TOP
        shapes.add("diff", node.x[0], y0, node.x[1], y1)


def _poly(shapes, placement, routing):
    for column in placement.columns:
        if column.net is None:
            continue
        bottom = N_BOTTOM - END_CAP if column.n else POLY_BAR[0]
        top = P_TOP + END_CAP if column.p else POLY_BAR[1]
        shapes.add("poly", column.x - GATE_HALF, bottom, column.x + GATE_HALF, top)
    for index, group in enumerate(placement.groups):
        first, last = placement.columns[group.first], placement.columns[group.last]
        if group.last > group.first:
            shapes.add("poly", first.x - GATE_HALF, POLY_BAR[0], last.x + GATE_HALF, POLY_BAR[1])
        x = GRID * routing.pads[index]
        shapes.add("poly", x - POLY_PAD_X, BAND_LICON[0] - POLY_PAD_Y,
                   x + POLY_PAD_X, BAND_LICON[1] + POLY_PAD_Y)


def _rails(shapes, width):
    for y, net in ((0, RAIL["n"]), (ROW_HEIGHT, RAIL["p"])):
        shapes.add("li1", 0, y - RAIL_LI, width, y + RAIL_LI)
        shapes.add("met1", 0, y - RAIL_MET1, width, y + RAIL_MET1)
        for k in range(width // SITE):
            x = SITE // 2 + k * SITE
            shapes.add("mcon", x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)
        shapes.label("met1", net, SITE // 2, y)


def _wells(shapes, placement, width):
    shapes.add("nwell", -WELL_PAST, NWELL[0], width + WELL_PAST, NWELL[1])
    shapes.add("nsdm", 0, NSDM[0], width, NSDM[1])
    shapes.add("psdm", 0, PSDM[0], width, PSDM[1])
    shapes.add("hvtp", 0, HVTP[0], width, HVTP[1])
    shapes.add("npc", 0, NPC[0], width, NPC[1])
    shapes.add("standardc", 0, 0, width, ROW_HEIGHT)
    shapes.add("boundary", 0, 0, width, ROW_HEIGHT)
    shapes.label("nwell", "VPB", width - SITE // 2, ROW_HEIGHT)
    first = min((node for node in placement.nodes if node.kind == "n"), key=lambda n: n.x)
    shapes.label("pwell", "VNB", (first.x[0] + first.x[1]) // 2, N_BOTTOM + 20)


def draw(layout):
    placement, routing, width = layout.placement, layout.routing, layout.width
    shapes = Shapes()
    _diffusion(shapes, placement)
    _poly(shapes, placement, routing)
    for _, i, r in routing.licons:
        shapes.add("licon", *square(i, r))
    for net, cells in sorted(routing.cells.items()):
        for cell in sorted(cells):
            shapes.add("met1" if route.is_metal(cell) else "li1", *square(*cell[:2]))
    for _, i, r in routing.vias:
        x0, y0, x1, y1 = square(i, r)
        shapes.add("mcon", x0, y0, x1, y1)
        x, y = GRID * i, ROW_Y[r]
        shapes.add("met1", x - MCON_PAD[0], y - MCON_PAD[1], x + MCON_PAD[0], y + MCON_PAD[1])
    for net, (i, r) in sorted(routing.labels.items()):
        shapes.label("li1", net, GRID * i, ROW_Y[r])
    _rails(shapes, width)
    _wells(shapes, placement, width)
    return shapes


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

def build(netlist_path, cell, out, record_path):
    netlist = read_netlist(netlist_path, cell)
    layout = recorded(netlist, record.read(record_path), record_path)
    write_gds(draw(layout), cell, out)
    return netlist, layout


def describe(layout):
    order = " ".join((c.n.gate if c.n else "-") + "/" + (c.p.gate if c.p else "-")
                     for c in layout.placement.columns)
    return f"{layout.placement.netlist.cell}: {layout.sites} sites, columns {order}, {jumpers(layout.routing)}"


def jumpers(routing):
    nets = sorted({net for net, _, _ in routing.vias})
    if not nets:
        return "met1 none"
    return "met1 jumpers on " + ", ".join(nets)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itty_carry.layout.draw",
                                     description="Draw a cell from its layout netlist and recorded arrangement.")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--record", help="layout record (default layout/records/CELL.json)")
    args = parser.parse_args(argv)
    record_path = args.record or record.COMMITTED / f"{args.cell}.json"
    try:
        _, layout = build(args.netlist, args.cell, args.out, record_path)
    except LayoutError as error:
        print(f"draw: {error}", file=sys.stderr)
        return 1
    print(describe(layout))
    return 0


if __name__ == "__main__":
    sys.exit(main())
