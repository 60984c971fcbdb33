# ------------------------------------------------------------------
# test_route.py : li1 grid rules and routed cells
# ------------------------------------------------------------------

import pytest

from itty_carry.layout import draw, route
from itty_carry.layout.read import read_netlist
from itty_carry.layout.template import BAND_ROW, ROWS

from test_draw import BLKI, GRYI, write


# ------------------------------------------------------------------
# grid
# ------------------------------------------------------------------

def test_a_cell_beside_another_net_is_not_free():
    grid = route.Grid(20)
    grid.take([(10, 8)], "A")
    for cell in ((11, 8), (9, 9), (10, 7), (11, 9)):
        assert not grid.free(cell, "B"), cell
        assert grid.free(cell, "A"), cell


def test_a_cell_one_cell_away_is_free():
    grid = route.Grid(20)
    grid.take([(10, 8)], "A")
    for cell in ((12, 8), (8, 8), (10, 10), (12, 10), (10, 6)):
        assert grid.free(cell, "B"), cell


def test_rails_and_edges_bound_the_grid():
    grid = route.Grid(20)
    assert not grid.free((5, 1), "A") and grid.free((5, 1), "VGND")
    assert not grid.free((5, ROWS - 1), "A") and grid.free((5, ROWS - 1), "VPWR")
    assert grid.free((1, 8), "A") and grid.free((20, 8), "A")
    assert not grid.free((0, 8), "A") and not grid.free((21, 8), "A")


def test_columns_keep_85_nm_from_the_right_edge():
    last = route.columns_for(3680)
    assert 170 * last + 85 + 85 <= 3680
    assert 170 * (last + 1) + 85 + 85 > 3680


def test_crossings_are_odd_cells():
    assert route.crossings({(1, 1), (2, 1), (3, 7), (3, 8), (4, 4)}) == [(1, 1), (3, 7)]


# ------------------------------------------------------------------
# routed cells
# ------------------------------------------------------------------

def connected(cells):
    cells = set(cells)
    if not cells:
        return False
    seen, todo = set(), [min(cells)]
    while todo:
        i, j = todo.pop()
        if (i, j) in seen:
            continue
        seen.add((i, j))
        todo += [(i + di, j + dj) for di, dj in ((0, 1), (0, -1), (1, 0), (-1, 0))
                 if (i + di, j + dj) in cells]
    return seen == cells


@pytest.fixture(scope="module", params=[(GRYI, "itc_gryi_1"), (BLKI, "itc_blki_1")])
def layout(request, tmp_path_factory):
    text, name = request.param
    netlist = read_netlist(write(tmp_path_factory.mktemp("route"), text), name)
    return draw.arrange(netlist)


def test_nets_keep_one_cell_apart(layout):
    owner = {cell: net for net, cells in layout.routing.cells.items() for cell in cells}
    for (i, j), net in owner.items():
        for di in (-1, 0, 1):
            for dj in (-1, 0, 1):
                other = owner.get((i + di, j + dj))
                assert other in (None, net), ((i, j), net, other)


def test_each_signal_net_is_one_piece(layout):
    for net, cells in layout.routing.cells.items():
        if net not in ("VGND", "VPWR"):
            assert connected(cells), net


def test_each_licon_has_li1_past_two_opposite_sides(layout):
    cells = layout.routing.cells
    for net, i, j in layout.routing.licons:
        mine = cells[net] | ({(k, 0) for k in range(-1, 300)} if net == "VGND" else set()) \
            | ({(k, ROWS) for k in range(-1, 300)} if net == "VPWR" else set())
        assert ((i, j - 1) in mine and (i, j + 1) in mine) or \
            (j != BAND_ROW and (i - 1, j) in mine and (i + 1, j) in mine), (net, i, j)


def test_poly_pads_keep_poly_spacing(layout):
    pads = sorted(layout.routing.pads.values())
    assert all(b - a >= route.PAD_SPACING for a, b in zip(pads, pads[1:]))


def test_every_pin_reaches_two_crossings(layout):
    for net in layout.placement.netlist.signals:
        assert len(route.crossings(layout.routing.cells[net])) >= route.PIN_CROSSINGS, net


def test_one_round_too_few_gives_none(layout):
    assert route.route(layout.placement, route.columns_for(layout.width),
                       rounds=layout.routing.rounds - 1) is None
