# ------------------------------------------------------------------
# test_route.py : li1 and met1 grid rules and routed cells
# ------------------------------------------------------------------

import itertools

import pytest

from itty_carry.layout import draw, route
from itty_carry.layout.read import read_netlist
from itty_carry.layout.template import BAND_ROW, GRID, LICON_HALF, MCON_PAD, ROW, ROW_Y, TOP

from test_draw import BLKI, GRYI, SUMX, write

METAL = route.METAL


def rectangle(cell):
    """A cell's square in nm."""
    x, y = GRID * cell[0], ROW_Y[cell[1]]
    return (x - GRID // 2, y - GRID // 2, x + GRID // 2, y + GRID // 2)


def gap(a, b):
    """Chebyshev gap between two rectangles, 0 where they touch."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return max(dx, dy)


# ------------------------------------------------------------------
# grid
# ------------------------------------------------------------------

def test_a_cell_beside_another_net_is_not_free():
    grid = route.Grid(20)
    grid.take([(10, ROW[1190])], "A")
    for cell in ((11, ROW[1190]), (9, ROW[1360]), (10, ROW[1020]), (11, ROW[1500])):
        assert not grid.free(cell, "B"), cell
        assert grid.free(cell, "A"), cell


def test_li3_holds_at_exactly_170_nm_and_not_20_nm_closer():
    grid = route.Grid(20)
    grid.take([(10, ROW[1020])], "A")
    assert grid.free((10, ROW[1360]), "B")           # 170 nm apart
    assert not grid.free((10, ROW[1330]), "B")       # 140 nm apart
    assert grid.free((10, ROW[680]), "B")
    assert not grid.free((10, ROW[700]), "B")
    assert grid.free((12, ROW[1020]), "B")           # one empty column


def test_rails_and_edges_bound_the_grid():
    grid = route.Grid(20)
    assert not grid.free((5, ROW[170]), "A") and grid.free((5, ROW[170]), "VGND")
    assert not grid.free((5, ROW[2550]), "A") and grid.free((5, ROW[2550]), "VPWR")
    assert grid.free((5, ROW[360]), "A") and grid.free((5, ROW[2360]), "A")
    assert grid.free((1, BAND_ROW), "A") and grid.free((20, BAND_ROW), "A")
    assert not grid.free((0, BAND_ROW), "A") and not grid.free((21, BAND_ROW), "A")


def test_rows_join_edge_to_edge():
    assert ROW_Y[0] == 0 and ROW_Y[TOP] == 2720
    assert all(0 < b - a <= GRID for a, b in zip(ROW_Y, ROW_Y[1:]))


def test_met1_keeps_to_its_rows():
    grid = route.Grid(20)
    assert grid.free((5, ROW[510], METAL), "X") and grid.free((5, ROW[2210], METAL), "X")
    assert not grid.free((5, ROW[360], METAL), "X") and not grid.free((5, ROW[2360], METAL), "X")


def test_met1_never_passes_over_a_pin():
    grid = route.Grid(20, pins=["A"])
    grid.take([(10, ROW[1020])], "A")
    grid.take([(14, ROW[1020])], "n1")
    assert not grid.free((10, ROW[1020], METAL), "X")
    assert not grid.free((10, ROW[850], METAL), "X")   # a via pad would reach it
    assert grid.free((10, ROW[680], METAL), "X")
    assert grid.free((14, ROW[1020], METAL), "X")      # over an inner net
    grid.take([(6, ROW[1020], METAL)], "X")
    assert not grid.free((6, ROW[1020]), "A") and grid.free((6, ROW[1020]), "n1")


def test_columns_keep_85_nm_from_the_right_edge():
    last = route.columns_for(3680)
    assert 170 * last + 85 + 85 <= 3680
    assert 170 * (last + 1) + 85 + 85 > 3680


def test_crossings_are_odd_columns_on_track_rows_of_li1():
    cells = {(1, ROW[170]), (2, ROW[170]), (3, ROW[1190]), (3, ROW[1160]), (4, ROW[510]),
             (5, ROW[510], METAL)}
    assert route.crossings(cells) == [(1, ROW[170]), (3, ROW[1190])]


def test_contacts_near_the_rail_take_li1_across():
    terminal = route.Terminal("n1", "contact", (), row="n")
    assert route._shapes("n1", "contact", ROW[360], "n") == ["h"]
    assert route._shapes("n1", "contact", ROW[530], "n") == ["h", "v"]
    assert terminal.cells((4, ROW[360], "h")) == [(3, ROW[360]), (4, ROW[360]), (5, ROW[360])]


@pytest.fixture(scope="module")
def sumx_placement(tmp_path_factory):
    netlist = read_netlist(write(tmp_path_factory.mktemp("sumx"), SUMX), "itc_sumx_1")
    return draw.place.placements(netlist)[0]


def test_vias_stand_on_their_sites_for_inner_nets_only(sumx_placement):
    negotiation = route.Negotiation(sumx_placement, 30, jumpers=True)
    assert negotiation.jumpers == {"N", "p2"}
    site, off = (6, ROW[1020]), (7, ROW[1020])
    assert (site + (METAL,), route.VIA_COST) in list(negotiation.moves(site, "N"))
    assert all(step[0] != site + (METAL,) for step in negotiation.moves(site, "S"))
    assert all(len(step[0]) == 2 for step in negotiation.moves(off, "N"))


def test_a_via_brings_its_pad(sumx_placement):
    negotiation = route.Negotiation(sumx_placement, 30, jumpers=True)
    path = [(6, ROW[1020], METAL), (6, ROW[1020]), (6, ROW[1160])]
    cells = negotiation._joined("N", path)
    assert {(5, ROW[1020], METAL), (7, ROW[1020], METAL)} <= cells
    assert negotiation.vias["N"] == {(6, ROW[1020])}


# ------------------------------------------------------------------
# routed cells
# ------------------------------------------------------------------

def connected(cells):
    cells = set(cells)
    if not cells:
        return False
    seen, todo = set(), [min(cells)]
    while todo:
        cell = todo.pop()
        if cell in seen:
            continue
        seen.add(cell)
        todo += [near for near in cells if near not in seen and route._touch(cell, near)
                 and len(near) == len(cell)]
        todo += [route.other_layer(cell)] if route.other_layer(cell) in cells else []
    return seen == cells


@pytest.fixture(scope="module", params=[(GRYI, "itc_gryi_1"), (BLKI, "itc_blki_1"), (SUMX, "itc_sumx_1")])
def layout(request, tmp_path_factory):
    text, name = request.param
    netlist = read_netlist(write(tmp_path_factory.mktemp("route"), text), name)
    return draw.arrange(netlist)


def test_nets_keep_li3_apart(layout):
    owned = [(net, cell) for net, cells in layout.routing.cells.items() for cell in cells]
    for (net, a), (other, b) in itertools.combinations(owned, 2):
        if net != other and len(a) == len(b):
            assert gap(rectangle(a), rectangle(b)) >= 170, (net, a, other, b)


def test_each_signal_net_is_one_piece(layout):
    for net, cells in layout.routing.cells.items():
        if net not in ("VGND", "VPWR"):
            assert connected(cells), net


def test_each_licon_has_li1_past_two_opposite_sides(layout):
    cells = layout.routing.cells
    for net, i, r in layout.routing.licons:
        mine = [rectangle(c) for c in cells[net] if len(c) == 2]
        if net == "VGND":
            mine.append((-1000, -85, 10 ** 6, 85))
        if net == "VPWR":
            mine.append((-1000, 2635, 10 ** 6, 2805))
        x, y = GRID * i, ROW_Y[r]

        def covered(x0, y0, x1, y1):
            return any(a[0] <= x0 and a[1] <= y0 and x1 <= a[2] and y1 <= a[3] for a in mine) or \
                all(any(a[0] <= px <= a[2] and a[1] <= py <= a[3] for a in mine)
                    for px in range(x0, x1 + 1, 5) for py in range(y0, y1 + 1, 5))

        reach, half = 80, LICON_HALF
        across = covered(x - half - reach, y - half, x + half + reach, y + half)
        along = covered(x - half, y - half - reach, x + half, y + half + reach)
        assert across or along, (net, i, r)


def test_poly_pads_keep_poly_spacing(layout):
    pads = sorted(layout.routing.pads.values())
    assert all(b - a >= route.PAD_SPACING for a, b in zip(pads, pads[1:]))


def test_every_pin_reaches_two_crossings(layout):
    for net in layout.placement.netlist.signals:
        assert len(route.crossings(layout.routing.cells[net])) >= route.PIN_CROSSINGS, net


def test_li1_alone_where_it_completes_the_cell(layout):
    assert layout.routing.vias == ()
    assert not any(len(c) == 3 for cells in layout.routing.cells.values() for c in cells)


def test_one_round_too_few_gives_none(layout):
    assert route.route(layout.placement, route.columns_for(layout.width),
                       rounds=layout.routing.rounds - 1) is None


def test_via_pads_keep_to_their_wings():
    # the pad reaches 60 nm past the mcon across and 30 nm along
    assert MCON_PAD[0] <= GRID // 2 + GRID and MCON_PAD[1] - GRID // 2 == 30


def test_a_wide_supply_node_takes_a_licon_at_each_end(layout):
    licons = {(net, i) for net, i, _ in layout.routing.licons}
    wide = [node for node in layout.placement.nodes
            if node.net in ("VGND", "VPWR") and len(node.contacts) >= route.WIDE_NODE]
    for node in wide:
        inside = sorted(i for net, i in licons if net == node.net and i in node.contacts)
        assert len(inside) >= 2 and inside[-1] - inside[0] >= 2, node


def test_a_narrow_supply_node_takes_one_terminal(sumx_placement):
    nodes = [n for n in sumx_placement.nodes if n.net in ("VGND", "VPWR") and n.contacts]
    terminals = [t for t in route.terminals(sumx_placement) if t.kind == "contact" and t.net in ("VGND", "VPWR")]
    expected = sum(2 if len(n.contacts) >= route.WIDE_NODE else 1 for n in nodes)
    assert len(terminals) == expected
