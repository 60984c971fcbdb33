# ------------------------------------------------------------------
# route.py : li1 routing of a placed cell on the 170 nm grid
# ------------------------------------------------------------------

import heapq
from collections import Counter, defaultdict
from dataclasses import dataclass

from itty_carry.layout.template import BAND_ROW, GRID, RAIL, ROWS, contact_rows

# ------------------------------------------------------------------
# negotiation settings
# ------------------------------------------------------------------

ROUNDS        = 24       # rip-up and reroute rounds for one placement
PRESENT_START = 0.5
PRESENT_GROWTH = 1.6
HISTORY_STEP  = 1.0
BAND_COST     = 1.0
PIN_CROSSINGS = 2
PAD_SPACING   = 3        # poly pads of two groups, in cells (poly.2)
STEPS = ((0, 1), (0, -1), (1, 0), (-1, 0))
AROUND = tuple((di, dj) for di in (-1, 0, 1) for dj in (-1, 0, 1))


@dataclass(frozen=True)
class Routing:
    cells: dict          # net -> frozenset of li1 cells
    licons: tuple        # (net, i, j) of every licon
    pads: dict           # group index -> licon column of its poly contact
    labels: dict         # signal port -> its label cell, on a track crossing
    rounds: int          # negotiation rounds it took


class NoRoom(Exception):
    """Two placed contacts leave no room for each other."""


class Grid:
    """Owners of li1 cells. Two nets keep one empty cell between them
    on every side and corner, which is li.3's 0.17 um."""

    def __init__(self, columns):
        self.columns = columns
        self.owner = {}
        for i in range(columns + 2):
            self.owner[i, 0] = RAIL["n"]
            self.owner[i, ROWS] = RAIL["p"]

    def inside(self, cell):
        return 1 <= cell[0] <= self.columns and 1 <= cell[1] <= ROWS - 1

    def free(self, cell, net):
        if not self.inside(cell):
            return False
        for di, dj in AROUND:
            owner = self.owner.get((cell[0] + di, cell[1] + dj))
            if owner is not None and owner != net:
                return False
        return True

    def take(self, cells, net):
        for cell in cells:
            self.owner[cell] = net


# ------------------------------------------------------------------
# terminals
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Terminal:
    net: str
    kind: str            # contact or pad
    options: tuple       # licon cells to choose among
    group: int = -1      # pads: the poly group
    row: str = ""        # contacts: n or p

    def cells(self, option):
        """The licon cell and the li1 around it that li.5 asks for."""
        i, j = option
        if self.kind == "pad":
            return [(i, j - 1), (i, j), (i, j + 1)]
        if self.net == RAIL[self.row]:
            span = range(1, j + 2) if self.row == "n" else range(j - 1, ROWS)
        else:
            span = range(j - 1, j + 2)
        return [(i, row) for row in span]


def terminals(placement):
    found = []
    for node in placement.nodes:
        if node.contacts:
            rows = contact_rows(node.kind, node.height)
            if node.net in RAIL.values():
                rows = rows[:1]
            options = tuple((i, row) for row in rows for i in node.contacts)
            found.append(Terminal(node.net, "contact", options, row=node.kind))
    for index, group in enumerate(placement.groups):
        found.append(Terminal(group.net, "pad", tuple((i, BAND_ROW) for i in group.pads), index))
    return found


# ------------------------------------------------------------------
# negotiated routing
# ------------------------------------------------------------------

class Negotiation:
    """Every net is routed on its own each round, paying for cells that
    crowd another net; cells that stay crowded grow dearer, until no two
    nets come within one cell of each other."""

    def __init__(self, placement, columns):
        self.placement = placement
        self.grid = Grid(columns)
        self.pins = list(placement.netlist.signals)
        self.history = defaultdict(float)
        self.present = PRESENT_START
        self.near = defaultdict(Counter)       # cell -> nets with a cell beside it
        self.routes = {}                       # net -> set of cells
        self.chosen = {}                       # net -> [(terminal, option)]
        self.open = defaultdict(list)          # net -> terminals it must reach
        self.start = {}                        # net -> cells placed before routing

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

    def _fixed_option(self, terminal):
        for option in terminal.options:
            if all(self.grid.free(cell, terminal.net) for cell in terminal.cells(option)):
                return option
        return None

    # occupancy of other nets

    def _mark(self, net, cells, step):
        for i, j in cells:
            for di, dj in AROUND:
                counter = self.near[i + di, j + dj]
                counter[net] += step
                if counter[net] == 0:
                    del counter[net]

    def _crowd(self, cell, net):
        return sum(1 for other in self.near.get(cell, ()) if other != net)

    def cost(self, cell, net):
        base = 1.0 + self.history[cell] + (BAND_COST if abs(cell[1] - BAND_ROW) <= 1 else 0.0)
        return base * (1.0 + self.present * self._crowd(cell, net))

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
                return path, targets[path[0]]
            for di, dj in STEPS:
                step = (cell[0] + di, cell[1] + dj)
                if not self.usable(step, net):
                    continue
                total = cost + self.cost(step, net)
                if total < best.get(step, float("inf")):
                    best[step] = total
                    parent[step] = cell
                    heapq.heappush(heap, (total, step))
        return None

    def _targets(self, net, waiting):
        targets = {}
        for terminal in waiting:
            for option in terminal.options:
                cells = terminal.cells(option)
                if not all(self.usable(c, net) for c in cells):
                    continue
                if terminal.kind == "pad" and self.pad_clash(terminal, option):
                    continue
                targets.setdefault(option, (terminal, option))
        return targets

    def route_net(self, net):
        if net in self.routes:
            self._mark(net, self.routes[net], -1)
        self.chosen[net] = list(self.fixed_chosen.get(net, []))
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
            tree |= set(path)
            if terminal == "piece":
                tree |= pieces.pop(option)
            else:
                tree |= set(terminal.cells(option))
                self.chosen[net].append((terminal, option))
                waiting.remove(terminal)

        if net in self.pins:
            while len(crossings(tree)) < PIN_CROSSINGS:
                targets = {(i, j): ("track", None) for i in range(1, self.grid.columns + 1, 2)
                           for j in range(1, ROWS, 2) if (i, j) not in tree}
                found = self.search(net, tree, targets)
                if found is None:
                    return False
                tree |= set(found[0])
        self.routes[net] = tree
        self._mark(net, tree, +1)
        return True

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


def _pieces(cells):
    """Cells split into groups joined side to side."""
    left, pieces = set(cells), []
    while left:
        seed = min(left)
        piece, todo = {seed}, [seed]
        while todo:
            i, j = todo.pop()
            for di, dj in STEPS:
                step = (i + di, j + dj)
                if step in left and step not in piece:
                    piece.add(step)
                    todo.append(step)
        left -= piece
        pieces.append(piece)
    return pieces


def crossings(cells):
    return sorted(c for c in cells if c[0] % 2 and c[1] % 2)


# ------------------------------------------------------------------
# finishing: corners and second licons
# ------------------------------------------------------------------

def _corners(grid):
    """Fills a corner where two cells of one net meet only at a point."""
    owner = grid.owner
    for (i, j), net in sorted(owner.items()):
        for di in (-1, 1):
            a, b, d = (i + di, j), (i, j + 1), (i + di, j + 1)
            if owner.get(d) == net and owner.get(a) != net and owner.get(b) != net:
                for corner in (a, b):
                    if grid.free(corner, net):
                        grid.take([corner], net)
                        break
                else:
                    return False
    return True


def _second_licons(grid, placement, licons):
    """A second licon beside a pfet contact, where the diffusion is
    tall enough and li1 has room."""
    heights = {}
    for node in placement.nodes:
        if node.kind == "p":
            for i in node.contacts:
                heights[i] = max(heights.get(i, 0), node.height)
    added = []
    for net, (i, j), kind in licons:
        if kind != "p":
            continue
        rows = contact_rows("p", heights[i])
        for row in (j - 2, j + 2):
            cells = [(i, row - 1), (i, row), (i, row + 1)]
            if row in rows and all(grid.owner.get(c) == net or grid.free(c, net) for c in cells):
                grid.take(cells, net)
                added.append((net, (i, row), kind))
                break
    return added


def route(placement, columns, rounds=ROUNDS):
    """A legal li1 routing of the placement, or None."""
    try:
        negotiation = Negotiation(placement, columns)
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
    if not _corners(grid):
        return None

    licons, pads = [], {}
    for net, pairs in sorted(negotiation.chosen.items()):
        for terminal, option in pairs:
            licons.append((net, option, terminal.row if terminal.kind == "contact" else "poly"))
            if terminal.kind == "pad":
                pads[terminal.group] = option[0]
    licons += _second_licons(grid, placement, licons)

    cells = {}
    for cell, net in grid.owner.items():
        if 1 <= cell[1] <= ROWS - 1:
            cells.setdefault(net, set()).add(cell)
    labels = {net: crossings(cells[net])[0] for net in negotiation.pins}
    return Routing({net: frozenset(c) for net, c in cells.items()},
                   tuple((net, i, j) for net, (i, j), _ in licons), pads, labels, count)


def columns_for(width):
    """The last li1 column that keeps 85 nm from the right edge."""
    return (width - GRID) // GRID
