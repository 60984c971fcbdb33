# ------------------------------------------------------------------
# route.py : li1 routing of a placed cell on the row grid of template
# ------------------------------------------------------------------

import heapq
from collections import Counter, defaultdict
from dataclasses import dataclass

from itty_carry.layout.template import (BAND_ROW, CROSSING_ROWS, GRID, LI_PAST, LICON_HALF, MET1_ROWS, RAIL,
                                        MCON_PAD, ROW_Y, TOP, VIA_PITCH, VIA_Y, contact_rows,
                                        near_rows)

# ------------------------------------------------------------------
# negotiation settings
# ------------------------------------------------------------------

ROUNDS        = 24       # rip-up and reroute rounds for one placement
PRESENT_START = 0.5
PRESENT_GROWTH = 1.6
HISTORY_STEP  = 1.0
BAND_COST     = 1.0
PIN_CROSSINGS = 2
PAD_SPACING   = 3        # poly pads of two groups, in columns (poly.2)
WIDE_NODE     = 5        # licon columns of a supply node that gets two licons
METAL_COST    = 6.0      # a met1 cell, against 1 for li1
VIA_COST      = 12.0
STEPS = ((0, 1), (0, -1), (1, 0), (-1, 0))
NEAR = tuple(near_rows(r) for r in range(TOP + 1))
# rows whose li1 a met1 cell in row r, or its via pad, would cover
OVER = tuple(tuple(k for k, y in enumerate(ROW_Y) if abs(y - ROW_Y[r]) < GRID + MCON_PAD[1] - GRID // 2)
             for r in range(TOP + 1))

# A li1 cell is (column, row); a met1 cell is (column, row, METAL).
METAL = 1


@dataclass(frozen=True)
class Routing:
    cells: dict          # net -> frozenset of li1 and met1 cells
    licons: tuple        # (net, column, row) of every licon
    vias: tuple          # (net, column, row) of every mcon of a met1 jumper
    pads: dict           # group index -> licon column of its poly contact
    labels: dict         # signal port -> its label cell, on a track crossing
    rounds: int          # negotiation rounds it took


class NoRoom(Exception):
    """Two placed contacts leave no room for each other."""


def neighbourhood(cell):
    """Cells of the same layer whose squares come within li.3 of this
    one's, which also keeps met1.2 for met1."""
    i, r = cell[:2]
    return [(i + di, k) + cell[2:] for di in (-1, 0, 1) for k in NEAR[r]]


def is_metal(cell):
    return len(cell) == 3


def other_layer(cell):
    return cell[:2] if is_metal(cell) else cell + (METAL,)


def across(cell):
    """Cells of the other layer that overlap this one."""
    i, r = cell[:2]
    return [(i, k) if is_metal(cell) else (i, k, METAL) for k in OVER[r]]


class Grid:
    """Owners of li1 and met1 cells. Cells of two nets keep li.3's
    0.17 um apart, and no met1 jumper passes over a pin."""

    def __init__(self, columns, pins=()):
        self.columns = columns
        self.pins = set(pins)
        self.owner = {}
        for i in range(columns + 2):
            self.owner[i, 0] = RAIL["n"]
            self.owner[i, TOP] = RAIL["p"]

    def inside(self, cell):
        if not 1 <= cell[0] <= self.columns:
            return False
        if is_metal(cell):
            return MET1_ROWS[0] <= ROW_Y[cell[1]] <= MET1_ROWS[1]
        return 1 <= cell[1] <= TOP - 1

    def free(self, cell, net):
        if not self.inside(cell):
            return False
        for near in neighbourhood(cell):
            owner = self.owner.get(near)
            if owner is not None and owner != net:
                return False
        for near in across(cell):
            owner = self.owner.get(near)
            if owner is not None and owner != net and (owner in self.pins if is_metal(cell)
                                                       else net in self.pins):
                return False
        return True

    def take(self, cells, net):
        for cell in cells:
            self.owner[cell] = net


def _column(i, low, high):
    """Cells of column i whose rows lie from low to high nm."""
    return [(i, r) for r, y in enumerate(ROW_Y) if low <= y <= high]


def _encloses(cells, r):
    """Whether the cells of one column give li1 li.5's reach above and
    below a licon in row r."""
    y = ROW_Y[r]
    spans = sorted((ROW_Y[k] - GRID // 2, ROW_Y[k] + GRID // 2) for _, k in cells)
    reach = y - LICON_HALF - LI_PAST
    for low, high in spans:
        if low > reach:
            return False
        reach = max(reach, high)
    return reach >= y + LICON_HALF + LI_PAST


# ------------------------------------------------------------------
# terminals
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Terminal:
    net: str
    kind: str            # contact or pad
    options: tuple       # (column, row, shape) to choose among
    group: int = -1      # pads: the poly group
    row: str = ""        # contacts: n or p

    def cells(self, option):
        """The licon cell and the li1 around it that li.5 asks for: the
        columns either side (shape h) or the rows above and below
        (shape v); a rail contact also reaches its rail."""
        i, r, shape = option
        y = ROW_Y[r]
        if self.kind == "contact" and self.net == RAIL[self.row]:
            if shape == "h":
                tooth = _column(i, 1, y) if self.row == "n" else _column(i, y, ROW_Y[TOP] - 1)
                return tooth + [(i - 1, r), (i + 1, r)]
            reach = GRID
            return (_column(i, 1, y + reach) if self.row == "n"
                    else _column(i, y - reach, ROW_Y[TOP] - 1))
        if shape == "h":
            return [(i - 1, r), (i, r), (i + 1, r)]
        return _column(i, y - GRID, y + GRID)


def _shapes(net, kind, r, rail):
    """The li1 shapes a licon in row r can take: a signal's must keep
    li.3 from both rails."""
    shapes = []
    for shape in ("h", "v"):
        cells = Terminal(net, kind, (), row=rail).cells((0, r, shape))
        clear = net in RAIL.values() or all(2 * GRID <= ROW_Y[k] <= ROW_Y[TOP] - 2 * GRID for _, k in cells)
        if clear and (shape == "h" or _encloses([c for c in cells if c[0] == 0], r)):
            shapes.append(shape)
    return shapes


def terminals(placement):
    found = []
    for node in placement.nodes:
        if node.contacts:
            rows = contact_rows(node.kind, node.height)
            if node.net in RAIL.values():
                rows = rows[:1]
            # A wide supply node takes a licon at each end, so that the fingers on
            # either side do not share one path through diffusion to the rail.
            ends = [node.contacts]
            if node.net in RAIL.values() and len(node.contacts) >= WIDE_NODE:
                ends = [node.contacts, node.contacts[::-1]]
            for columns in ends:
                options = tuple((i, r, shape) for r in rows
                                for shape in _shapes(node.net, "contact", r, node.kind)
                                for i in columns)
                found.append(Terminal(node.net, "contact", options, row=node.kind))
    pad_shapes = _shapes("", "pad", BAND_ROW, "")
    for index, group in enumerate(placement.groups):
        options = tuple((i, BAND_ROW, shape) for shape in pad_shapes for i in group.pads)
        found.append(Terminal(group.net, "pad", options, index))
    return found


# ------------------------------------------------------------------
# negotiated routing
# ------------------------------------------------------------------

class Negotiation:
    """Every net is routed on its own each round, paying for cells that
    crowd another net; cells that stay crowded grow dearer, until no two
    nets come within li.3 of each other."""

    def __init__(self, placement, columns, jumpers=False):
        self.placement = placement
        self.pins = list(placement.netlist.signals)
        self.grid = Grid(columns, self.pins)
        self.history = defaultdict(float)
        self.present = PRESENT_START
        self.near = defaultdict(Counter)       # cell -> nets with a cell near it
        self.routes = {}                       # net -> set of cells
        self.chosen = {}                       # net -> [(terminal, option)]
        self.open = defaultdict(list)          # net -> terminals it must reach
        self.start = {}                        # net -> cells placed before routing
        self.vias = defaultdict(set)           # net -> (column, row) of its mcons
        self.over = defaultdict(Counter)       # (column, row) -> nets on either layer there

        for terminal in terminals(placement):
            rail = terminal.net in RAIL.values()
            if rail or len(terminal.options) == 1:
                option = self._fixed_option(terminal)
                if option is None:
                    raise NoRoom(f"{terminal.net}: no room for its contact")
                self.grid.take(terminal.cells(option), terminal.net)
                if not rail:
                    self.start.setdefault(terminal.net, set()).update(terminal.cells(option))
                self.chosen.setdefault(terminal.net, []).append((terminal, option))
            else:
                self.open[terminal.net].append(terminal)
        self.fixed_chosen = {net: list(pairs) for net, pairs in self.chosen.items()}
        nets = set(self.open) | set(self.start) | set(self.pins)
        self.nets = sorted(nets - set(RAIL.values()),
                           key=lambda net: (-len(self.open[net]) - len(self.start.get(net, ())), net))
        # only inner nets may jump on met1, never a pin
        self.jumpers = set(self.nets) - set(self.pins) if jumpers else set()

    def _fixed_option(self, terminal):
        for option in terminal.options:
            if all(self.grid.free(cell, terminal.net) for cell in terminal.cells(option)):
                return option
        return None

    # occupancy of other nets

    def _mark(self, net, cells, step):
        for cell in cells:
            for counter in [self.near[near] for near in neighbourhood(cell)] + [self.over[cell]]:
                counter[net] += step
                if counter[net] == 0:
                    del counter[net]

    def _crowd(self, cell, net):
        crowd = sum(1 for other in self.near.get(cell, ()) if other != net)
        others = {other for near in across(cell) for other in self.over.get(near, ()) if other != net}
        if is_metal(cell):
            return crowd + sum(1 for other in others if other in self.pins)
        return crowd + (len(others) if net in self.pins else 0)

    def cost(self, cell, net):
        band = abs(ROW_Y[cell[1]] - ROW_Y[BAND_ROW]) <= GRID
        base = (METAL_COST if is_metal(cell) else 1.0) + self.history[cell] + (BAND_COST if band else 0.0)
        return base * (1.0 + self.present * self._crowd(cell, net))

    def wings(self, cell):
        """The met1 cells either side of a via, which hold its pad."""
        i, r = cell[:2]
        return [(i - 1, r, METAL), (i + 1, r, METAL)]

    def moves(self, cell, net):
        for di, dr in STEPS:
            yield (cell[0] + di, cell[1] + dr) + cell[2:], 0.0
        if net in self.jumpers and cell[0] % VIA_PITCH == 0 and ROW_Y[cell[1]] in VIA_Y:
            if all(self.usable(wing, net) for wing in self.wings(cell)):
                yield other_layer(cell), VIA_COST

    def usable(self, cell, net):
        return self.grid.free(cell, net)

    def pad_clash(self, terminal, option):
        """Whether a poly pad here would come within poly.2 of another."""
        for pairs in self.chosen.values():
            for placed, where in pairs:
                if (placed.kind == "pad" and placed.group != terminal.group
                        and abs(where[0] - option[0]) < PAD_SPACING):
                    return True
        return False

    # one net

    def search(self, net, tree, targets):
        """Cheapest path from the tree to a target cell; targets maps a
        cell to what reaching it gives."""
        best = {cell: 0.0 for cell in tree}
        parent = {cell: None for cell in tree}
        heap = [(0.0, cell) for cell in sorted(tree)]
        while heap:
            cost, cell = heapq.heappop(heap)
            if cost > best[cell]:
                continue
            if cell in targets and cell not in tree:
                path = []
                while cell is not None and cell not in tree:
                    path.append(cell)
                    cell = parent[cell]
                return path + [cell], targets[path[0]]
            for step, extra in self.moves(cell, net):
                if not self.usable(step, net):
                    continue
                total = cost + extra + self.cost(step, net)
                if total < best.get(step, float("inf")):
                    best[step] = total
                    parent[step] = cell
                    heapq.heappush(heap, (total, step))
        return None

    def _targets(self, net, waiting):
        """Every cell of every usable option of the waiting terminals."""
        targets = {}
        for terminal in waiting:
            for option in terminal.options:
                cells = terminal.cells(option)
                if not all(self.usable(c, net) for c in cells):
                    continue
                if terminal.kind == "pad" and self.pad_clash(terminal, option):
                    continue
                for cell in cells:
                    targets.setdefault(cell, (terminal, option))
        return targets

    def route_net(self, net):
        if net in self.routes:
            self._mark(net, self.routes[net], -1)
        self.chosen[net] = list(self.fixed_chosen.get(net, []))
        self.vias[net] = set()
        waiting = list(self.open[net])
        pieces = _pieces(self.start.get(net, set()))
        if pieces:
            tree = pieces.pop(0)
        else:
            if not waiting:
                return False
            first = waiting.pop(0)
            options = [o for o in first.options
                       if all(self.usable(c, net) for c in first.cells(o))
                       and not (first.kind == "pad" and self.pad_clash(first, o))]
            if not options:
                return False
            option = min(options, key=lambda o: sum(self.cost(c, net) for c in first.cells(o)))
            tree = set(first.cells(option))
            self.chosen[net].append((first, option))

        while waiting or pieces:
            targets = self._targets(net, waiting)
            for index, piece in enumerate(pieces):
                for cell in piece:
                    targets[cell] = ("piece", index)
            found = self.search(net, tree, targets)
            if found is None:
                return False
            path, (terminal, option) = found
            tree |= self._joined(net, path)
            if terminal == "piece":
                tree |= pieces.pop(option)
            else:
                tree |= set(terminal.cells(option))
                self.chosen[net].append((terminal, option))
                waiting.remove(terminal)

        if net in self.pins:
            while len(crossings(tree)) < PIN_CROSSINGS:
                targets = {(i, r): ("track", None) for i in range(1, self.grid.columns + 1, 2)
                           for r in CROSSING_ROWS if (i, r) not in tree}
                found = self.search(net, tree, targets)
                if found is None:
                    return False
                tree |= self._joined(net, found[0])
        self.routes[net] = tree
        self._mark(net, tree, +1)
        return True

    def _joined(self, net, path):
        """A found path with the pads of its vias."""
        cells = set(path)
        for a, b in zip(path, path[1:]):
            if a[:2] == b[:2] and is_metal(a) != is_metal(b):
                self.vias[net].add(a[:2])
                cells.update(self.wings(a))
        return cells

    # rounds

    def conflicts(self):
        crowded = set()
        for net, cells in self.routes.items():
            for cell in cells:
                if self._crowd(cell, net) or not self.grid.free(cell, net):
                    crowded.add(cell)
        pads = [(terminal.group, option[0]) for pairs in self.chosen.values()
                for terminal, option in pairs if terminal.kind == "pad"]
        for group, column in pads:
            for other, other_column in pads:
                if other != group and abs(column - other_column) < PAD_SPACING:
                    crowded.add((column, BAND_ROW))
        return crowded

    def run(self, rounds=ROUNDS):
        for count in range(1, rounds + 1):
            for net in self.nets:
                if not self.route_net(net):
                    return None
            crowded = self.conflicts()
            if not crowded:
                return count
            for cell in crowded:
                self.history[cell] += HISTORY_STEP
            self.present *= PRESENT_GROWTH
        return None


def _touch(a, b):
    """Whether two cells share an edge of positive length."""
    (i, r), (k, s) = a[:2], b[:2]
    if i == k:
        return abs(ROW_Y[r] - ROW_Y[s]) <= GRID
    return abs(i - k) == 1 and abs(ROW_Y[r] - ROW_Y[s]) < GRID


def _pieces(cells):
    """Cells split into groups joined edge to edge."""
    left, pieces = set(cells), []
    while left:
        seed = min(left)
        piece, todo = {seed}, [seed]
        while todo:
            cell = todo.pop()
            for near in neighbourhood(cell):
                if near in left and near not in piece and _touch(cell, near):
                    piece.add(near)
                    todo.append(near)
        left -= piece
        pieces.append(piece)
    return pieces


def crossings(cells):
    return sorted(c for c in cells if not is_metal(c) and c[0] % 2 and c[1] in CROSSING_ROWS)


# ------------------------------------------------------------------
# finishing: no jogs or notches, and second licons
# ------------------------------------------------------------------

def _tidy(grid):
    """Cells of one net that come within li.3 of each other without
    sharing a whole edge are joined: a gap in one column is filled, and
    cells in neighbouring columns at different rows get the corner cell
    that makes an L of them. False where a corner has no room."""
    owner = grid.owner
    changed = True
    while changed:
        changed = False
        for cell, net in sorted(owner.items()):
            if not grid.inside(cell):
                continue
            (i, r), layer = cell[:2], cell[2:]
            for near in neighbourhood(cell):
                (k, s) = near[:2]
                if near == cell or owner.get(near) != net or s == r:
                    continue
                if k == i:
                    low, high = sorted((r, s))
                    fill = [(i, t) + layer for t in range(low + 1, high) if owner.get((i, t) + layer) != net]
                    if fill and ROW_Y[high] - ROW_Y[low] > GRID:
                        if not all(grid.free(c, net) for c in fill):
                            return False
                        grid.take(fill, net)
                        changed = True
                    continue
                if owner.get((i, s) + layer) == net or owner.get((k, r) + layer) == net:
                    continue
                for corner in ((i, s) + layer, (k, r) + layer):
                    if grid.free(corner, net):
                        grid.take([corner], net)
                        changed = True
                        break
                else:
                    return False
    return True


def _second_licons(grid, placement, licons):
    """A second licon beside a pfet contact, 0.34 um away in the same
    column, where the diffusion is tall enough and li1 has room."""
    heights = {}
    for node in placement.nodes:
        if node.kind == "p":
            for i in node.contacts:
                heights[i] = max(heights.get(i, 0), node.height)
    added = []
    for net, (i, r), kind in licons:
        if kind != "p":
            continue
        rows = contact_rows("p", heights[i])
        for y in (ROW_Y[r] - 2 * GRID, ROW_Y[r] + 2 * GRID):
            second = next((k for k in rows if ROW_Y[k] == y), None)
            if second is None:
                continue
            low, high = sorted((ROW_Y[r], y))
            cells = _column(i, low, high) + _column(i, y - GRID, y + GRID)
            if all(grid.owner.get(c) == net or grid.free(c, net) for c in cells):
                grid.take(cells, net)
                added.append((net, (i, second), kind))
                break
    return added


def route(placement, columns, rounds=ROUNDS, jumpers=False):
    """A legal routing of the placement, on li1 alone or with met1
    jumpers on inner nets, or None."""
    try:
        negotiation = Negotiation(placement, columns, jumpers)
    except NoRoom:
        return None
    count = negotiation.run(rounds)
    if count is None:
        return None

    grid = negotiation.grid
    for net, cells in negotiation.routes.items():
        if not all(grid.free(cell, net) for cell in cells):
            return None
        grid.take(cells, net)

    licons, pads = [], {}
    for net, pairs in sorted(negotiation.chosen.items()):
        for terminal, option in pairs:
            licons.append((net, option[:2], terminal.row if terminal.kind == "contact" else "poly"))
            if terminal.kind == "pad":
                pads[terminal.group] = option[0]
    licons += _second_licons(grid, placement, licons)
    if not _tidy(grid):
        return None

    cells = {}
    for cell, net in grid.owner.items():
        if 1 <= cell[1] <= TOP - 1:
            cells.setdefault(net, set()).add(cell)
    labels = {net: crossings(cells[net])[0] for net in negotiation.pins}
    vias = tuple((net, i, r) for net in sorted(negotiation.vias) for i, r in sorted(negotiation.vias[net]))
    return Routing({net: frozenset(c) for net, c in cells.items()},
                   tuple((net, i, r) for net, (i, r), _ in licons), vias, pads, labels, count)


def columns_for(width):
    """The last li1 column that keeps 85 nm from the right edge."""
    return (width - GRID) // GRID
