# ------------------------------------------------------------------
# place.py : diffusion strips and gate columns of a cell
# ------------------------------------------------------------------

import itertools
import math
from collections import Counter
from dataclasses import dataclass

from itty_carry.layout.read import Finger, Netlist
from itty_carry.layout.template import (BREAK_CELLS, DIFF_END, DIFF_PAST, EDGE, GATE_CELLS,
                                        GATE_HALF, GRID, LICON_HALF, N_BOTTOM, P_TOP, POLY_PAD_X,
                                        RAIL, SITE)

# ------------------------------------------------------------------
# search bounds
# ------------------------------------------------------------------

COVER_LIMIT     = 2000
COVER_KEEP      = 12
STAGE_LIMIT     = 3
STAGE_KEEP      = 2      # orders kept for each pair of end gates
STAGE_COVERS    = 40
ALIGNMENT_LIMIT = 4
ALIGNMENT_TRIES = 200
SPACER_LIMIT    = 1
FIRST_GATE      = 3      # leaves the first contact two cells from the edge


@dataclass(frozen=True)
class Column:
    gate: int            # the gate is centred on 170 gate + 85 nm
    n: Finger
    p: Finger

    @property
    def net(self):
        finger = self.n or self.p
        return finger.gate if finger else None

    @property
    def x(self):
        return GRID * self.gate + GRID // 2


@dataclass(frozen=True)
class Node:
    kind: str
    net: str
    left: int            # column of the finger on its left, or None
    right: int
    x: tuple             # diffusion extent
    height: int
    contacts: tuple      # candidate licon columns; empty where none is needed


@dataclass(frozen=True)
class Group:
    net: str
    first: int
    last: int
    pads: tuple          # candidate licon columns of the poly contact


@dataclass(frozen=True)
class Placement:
    netlist: Netlist
    columns: tuple
    nodes: tuple
    groups: tuple
    width: int
    covers: dict         # each row's strips, [net, finger, net, ...]


# ------------------------------------------------------------------
# Euler trails of each row
# ------------------------------------------------------------------

def trail_covers(fingers, limit=COVER_LIMIT, keep=COVER_KEEP):
    """Covers of one row by diffusion strips, the fewest cuts first.

    A strip is [node, finger, node, finger, ..., node]. Besides the
    covers of the whole row, each stage is covered on its own and the
    stages are set side by side, which keeps a shared input at the seam.
    """
    found = _euler_covers(fingers, limit)
    stages = _stages(fingers)
    if 1 < len(stages) <= STAGE_LIMIT:
        each = [sorted(_euler_covers(stage, limit), key=_runs)[:keep] for stage in stages]
        for order in itertools.permutations(range(len(stages))):
            for covers in itertools.product(*(each[k] for k in order)):
                found.append(_join(covers))
    unique = {}
    for cover in found:
        unique.setdefault(_signature(cover), cover)
    return sorted(unique.values(), key=_runs)[:keep]


def _signature(cover):
    return tuple(tuple(x if isinstance(x, str) else x.name for x in strip) for strip in cover)


def _disjoint_sets():
    parent = {}

    def root(n):
        while parent.setdefault(n, n) != n:
            n = parent[n]
        return n

    def join(a, b):
        parent[root(a)] = root(b)

    return root, join


def _stages(fingers):
    """Fingers joined through diffusion other than a rail."""
    root, join = _disjoint_sets()
    rails = set(RAIL.values())
    for f in fingers:
        ends = [n for n in (f.drain, f.source) if n not in rails]
        for n in ends[1:]:
            join(n, ends[0])
    parts = {}
    for f in fingers:
        ends = [n for n in (f.drain, f.source) if n not in rails]
        parts.setdefault(root(ends[0]) if ends else f.name, []).append(f)
    return list(parts.values())


def _join(covers):
    strips = []
    for cover in covers:
        for strip in cover:
            if strips and strips[-1][-1] == strip[0]:
                strips[-1] = strips[-1] + strip[1:]
            else:
                strips.append(list(strip))
    return strips


def _euler_covers(fingers, limit):
    found, seen = [], set()
    fewest = _fewest_strips(fingers)

    def other(finger, node):
        return finger.source if finger.drain == node else finger.drain

    def walk(strips, unused):
        if len(found) >= limit:
            return
        if not unused:
            key = tuple(tuple(x if isinstance(x, str) else (x.gate, x.width) for x in s)
                        for s in strips)
            if key not in seen:
                seen.add(key)
                found.append([list(s) for s in strips])
            return
        node = strips[-1][-1] if strips else None
        steps = [f for f in unused if node in (f.drain, f.source)]
        if steps:
            tried = set()
            for finger in steps:
                after = other(finger, node)
                if (finger.gate, finger.width, after) in tried:
                    continue
                tried.add((finger.gate, finger.width, after))
                strips[-1] += [finger, after]
                walk(strips, [f for f in unused if f is not finger])
                del strips[-1][-2:]
            return
        if len(strips) == fewest:
            return
        degree = Counter(n for f in unused for n in (f.drain, f.source))
        starts = sorted(n for n in degree if degree[n] % 2) or sorted(degree)
        for node in starts:
            walk(strips + [[node]], unused)

    walk([], list(fingers))
    return found


def _runs(cover):
    """Gate nets cut into separate runs, and nets met at more than one
    place; each costs a poly contact or a wire."""
    gates = [f.gate if f else None for f in _items(cover)]
    runs = sum(1 for k, g in enumerate(gates) if g and (k == 0 or gates[k - 1] != g))
    places = Counter(n for strip in cover for n in strip[0::2] if n not in RAIL.values())
    return runs + sum(count - 1 for count in places.values()) + len(cover)


def _fewest_strips(fingers):
    """Half the odd nodes of each connected part, and at least one."""
    root, join = _disjoint_sets()
    for f in fingers:
        join(f.drain, f.source)
    degree = Counter(n for f in fingers for n in (f.drain, f.source))
    odd = Counter(root(n) for n in degree if degree[n] % 2)
    return sum(max(1, odd[part] // 2) for part in {root(n) for n in degree})


def _items(cover):
    items = []
    for strip in cover:
        if items:
            items.append(None)
        items += strip[1::2]
    return items


# ------------------------------------------------------------------
# columns: both rows merged so that a column carries one gate net
# ------------------------------------------------------------------

def alignments(cover_n, cover_p, limit=ALIGNMENT_LIMIT, tries=ALIGNMENT_TRIES):
    """Merge the gate sequences of both rows into columns.

    A shared column needs the same gate net in both rows. A break
    between strips takes a column of its own row.
    """
    a, b = _items(cover_n), _items(cover_p)
    memo = {}

    def moves(i, j):
        out = []
        x = a[i] if i < len(a) else "end"
        y = b[j] if j < len(b) else "end"
        if x not in ("end", None) and y not in ("end", None) and x.gate == y.gate:
            out.append(((x, y), 1, 1))
        if x != "end":
            if y is None:
                out.append(((x, None), 1, 1))
            out.append(((x, None), 1, 0))
        if y != "end":
            if x is None:
                out.append(((None, y), 1, 1))
            out.append(((None, y), 0, 1))
        return out

    def cost(i, j):
        if (i, j) not in memo:
            options = [1 + cost(i + di, j + dj) for _, di, dj in moves(i, j)]
            memo[i, j] = min(options) if options else 0
        return memo[i, j]

    found = []

    def walk(i, j, columns):
        if len(found) >= tries:
            return
        if i == len(a) and j == len(b):
            found.append(list(columns))
            return
        for column, di, dj in moves(i, j):
            if 1 + cost(i + di, j + dj) == cost(i, j):
                columns.append(column)
                walk(i + di, j + dj, columns)
                columns.pop()

    walk(0, 0, [])
    return sorted(found, key=_splits)[:limit]


def _splits(columns):
    """Gate nets cut into more than one poly group."""
    nets = [(n or p).gate if (n or p) else None for n, p in columns]
    runs = [g for k, g in enumerate(nets) if g and (k == 0 or nets[k - 1] != g)]
    return len(runs) - len(set(runs))


def with_spacers(columns, count):
    """Every way to add count empty columns between gates."""
    if count == 0:
        yield columns
        return
    for where in range(1, len(columns)):
        more = columns[:where] + [(None, None)] + columns[where:]
        yield from with_spacers(more, count - 1)


# ------------------------------------------------------------------
# placement in nanometres
# ------------------------------------------------------------------

def finger_span(kind, width):
    return (N_BOTTOM, N_BOTTOM + width) if kind == "n" else (P_TOP - width, P_TOP)


def _strip_columns(columns, covers):
    """Each row's strips, as lists of (net, column of the finger after it)."""
    where = {}
    for c, pair in enumerate(columns):
        for finger in pair:
            if finger is not None:
                where[id(finger)] = c
    rows = {}
    for kind in "np":
        strips = []
        for strip in covers[kind]:
            fingers = strip[1::2]
            nets = strip[0::2]
            strips.append((nets, [where[id(f)] for f in fingers], fingers))
        rows[kind] = strips
    return rows


def _gates(columns, rows):
    """Gate lines, three cells apart, wider where a row breaks."""
    ends = {}
    for kind, strips in rows.items():
        for before, after in zip(strips, strips[1:]):
            if before[0][-1] != after[0][0]:
                ends.setdefault(after[1][0], []).append(before[1][-1])
    gates = []
    for c in range(len(columns)):
        k = FIRST_GATE if c == 0 else gates[-1] + GATE_CELLS
        for left in ends.get(c, []):
            k = max(k, gates[left] + BREAK_CELLS)
        gates.append(k)
    return gates


def _nodes(netlist, rows, gates):
    count = Counter(net for strips in rows.values() for nets, _, _ in strips for net in nets)
    gate_nets = {f.gate for f in netlist.fingers}
    ports = set(netlist.ports)
    nodes = []
    for kind, strips in rows.items():
        merged = []
        for nets, cols, fingers in strips:
            if merged and merged[-1][0][-1] == nets[0]:
                merged[-1] = (merged[-1][0] + nets[1:], merged[-1][1] + cols, merged[-1][2] + fingers)
            else:
                merged.append((list(nets), list(cols), list(fingers)))
        for nets, cols, fingers in merged:
            for k, net in enumerate(nets):
                left = cols[k - 1] if k > 0 else None
                right = cols[k] if k < len(cols) else None
                sides = ([fingers[k - 1]] if k > 0 else []) + ([fingers[k]] if k < len(cols) else [])
                height = min(f.width for f in sides)
                if left is None:
                    first = last = gates[right] - 1
                elif right is None:
                    first = last = gates[left] + 2
                else:
                    first, last = gates[left] + 2, gates[right] - 1
                lo = (GRID * gates[left] + GRID // 2 + GATE_HALF if left is not None
                      else GRID * first - LICON_HALF - DIFF_END)
                hi = (GRID * gates[right] + GRID // 2 - GATE_HALF if right is not None
                      else GRID * last + LICON_HALF + DIFF_END)
                needed = (net == RAIL[kind] or net in ports or net in gate_nets or count[net] > 1)
                contacts = tuple(range(first, last + 1)) if needed else ()
                nodes.append(Node(kind, net, left, right, (lo, hi), height, contacts))
    return nodes


def _groups(columns, gates):
    groups = []
    for c, (nf, pf) in enumerate(columns):
        finger = nf or pf
        if finger is None:
            continue
        if groups and groups[-1][0] == finger.gate and groups[-1][2] == c - 1:
            groups[-1][2] = c
        else:
            groups.append([finger.gate, c, c])
    return [Group(net, first, last, tuple(sorted({i for c in range(first, last + 1)
                                                  for i in (gates[c], gates[c] + 1)})))
            for net, first, last in groups]


def _width(columns, nodes, gates):
    right = 0
    for node in nodes:
        right = max(right, node.x[1] + EDGE["diff"])
        for i in node.contacts:
            right = max(right, GRID * i + GRID // 2 + EDGE["li1"])
    for k in gates:
        right = max(right, GRID * k + GRID // 2 + GATE_HALF + DIFF_PAST + EDGE["diff"],
                    GRID * (k + 1) + POLY_PAD_X + EDGE["poly"])
    return math.ceil(right / SITE) * SITE


def make_placement(netlist, columns, covers):
    rows = _strip_columns(columns, covers)
    gates = _gates(columns, rows)
    nodes = _nodes(netlist, rows, gates)
    placed = tuple(Column(k, n, p) for k, (n, p) in zip(gates, columns))
    return Placement(netlist, placed, tuple(nodes), tuple(_groups(columns, gates)),
                     _width(columns, nodes, gates), covers)


def _flipped(columns, covers):
    return (columns[::-1],
            {kind: [strip[::-1] for strip in strips[::-1]] for kind, strips in covers.items()})


def stage_options(fingers, keep=STAGE_KEEP):
    """Column orders of one stage on its own, either way round, the best
    few for each pair of gate nets at its two ends."""
    rows = {kind: [f for f in fingers if f.kind == kind] for kind in "np"}
    covers = {kind: trail_covers(rows[kind], keep=STAGE_COVERS) for kind in "np"}
    ranked = []
    for cover_n in covers["n"]:
        for cover_p in covers["p"]:
            for columns in alignments(cover_n, cover_p):
                for flip in (False, True):
                    option = _flipped(columns, {"n": cover_n, "p": cover_p}) if flip \
                        else (columns, {"n": cover_n, "p": cover_p})
                    ranked.append((_splits(columns), len(columns), len(ranked), option))
    ranked.sort(key=lambda entry: entry[:3])
    chosen, count = [], Counter()
    for *_, option in ranked:
        ends = (_net(option[0][0]), _net(option[0][-1]))
        if count[ends] < keep:
            count[ends] += 1
            chosen.append(option)
    return chosen


def _net(column):
    finger = column[0] or column[1]
    return finger.gate if finger else None


def stage_blocks(netlist):
    """Stages side by side, each in one of its own orders, so that an
    input shared by two stages can meet at the seam."""
    stages = sorted(_stages(netlist.fingers), key=lambda part: min(f.name for f in part))
    if not 1 < len(stages) <= STAGE_LIMIT:
        return
    options = [stage_options(stage) for stage in stages]
    for order in itertools.permutations(range(len(stages))):
        for picks in itertools.product(*(options[k] for k in order)):
            columns, covers = [], {"n": [], "p": []}
            for part_columns, part_covers in picks:
                columns += part_columns
                for kind in "np":
                    covers[kind] = _join([covers[kind], part_covers[kind]])
            yield columns, covers


def whole_rows(netlist):
    """Both rows covered whole, then merged into columns."""
    rows = {kind: [f for f in netlist.fingers if f.kind == kind] for kind in "np"}
    covers = {kind: trail_covers(rows[kind]) for kind in "np"}
    for cover_n in covers["n"]:
        for cover_p in covers["p"]:
            for columns in alignments(cover_n, cover_p):
                yield columns, {"n": cover_n, "p": cover_p}


def placements(netlist, spacers=SPACER_LIMIT):
    """Every placement the search considers: fewest split gate nets
    first, then narrowest."""
    found, seen = [], set()
    for columns, covers in itertools.chain(stage_blocks(netlist), whole_rows(netlist)):
        key = tuple((n.name if n else "", p.name if p else "") for n, p in columns)
        if key in seen:
            continue
        seen.add(key)
        for count in range(spacers + 1):
            for spaced in with_spacers(columns, count):
                placement = make_placement(netlist, spaced, covers)
                found.append((_splits(spaced), placement.width, count, len(found), placement))
    found.sort(key=lambda entry: entry[:4])
    return [entry[-1] for entry in found]
