# ------------------------------------------------------------------
# draw.py : gdstk layout generator for static CMOS cells
# ------------------------------------------------------------------

import argparse
import itertools
import math
import re
import sys
from collections import Counter
from datetime import datetime
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

# ------------------------------------------------------------------
# template, in nanometres
# ------------------------------------------------------------------

ROW_HEIGHT   = 2720
SITE         = 460
PITCH        = 480      # gate to gate
GATE_HALF    = 75
OVERHANG     = 250      # diffusion past a gate edge
END_CONTACT  = 215      # gate centre to the contact at the end of a strip
ENDCAP       = 130
CONTACT      = 170
CONTACT_STEP = 340
ENCLOSURE    = 60       # diffusion past a licon, across the strip
TRACK        = 340
TRACK_OFFSET = 170

N_BOTTOM     = 235      # nfets stand on this line
P_TOP        = 2485     # pfets hang from this line
WIDTH_MIN    = 420
WIDTH_MAX    = {"n": 650, "p": 1000}

BAND         = (995, 1325)     # poly pads and the li1 of every pin
BAND_CONTACT = (1075, 1245)
PIN_Y        = 1190            # the met1 track that crosses the band
BAR          = {"n": (655, 825), "p": (1495, 1665)}
MCON_Y       = {"n": (425, 595), "p": (2125, 2295)}
MET1_Y       = {"n": (395, 625), "p": (2095, 2325)}
RAIL_LI      = 85
RAIL_MET1    = 240

# limits on licon stacks, set by the rails, the band and the bars
N_RAIL_TOP       = 745
N_SIGNAL_BOTTOM  = 335
N_SIGNAL_TOP     = 745
P_RAIL_BOTTOM    = 1575
P_SIGNAL_BOTTOM  = 1575
P_SIGNAL_TOP     = 2385
P_UNDER_BAR      = 1915

# distance from the cell edge, half the spacing of each layer
EDGE = {"diff": 135, "poly": 105, "li1": 85, "met1": 70}

LAYERS = {
    "nwell":     (64, 20),
    "diff":      (65, 20),
    "poly":      (66, 20),
    "licon":     (66, 44),
    "li1":       (67, 20),
    "mcon":      (67, 44),
    "met1":      (68, 20),
    "hvtp":      (78, 44),
    "standardc": (81, 4),
    "nsdm":      (93, 44),
    "psdm":      (94, 20),
    "npc":       (95, 20),
    "boundary":  (235, 4),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "nwell": (64, 5), "pwell": (64, 59)}

MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8_hvt": "p"}
BULK   = {"n": "VNB", "p": "VPB"}
RAIL   = {"n": "VGND", "p": "VPWR"}
SUPPLY = ["VGND", "VNB", "VPB", "VPWR"]

# search bounds
COVER_LIMIT     = 2000
COVER_KEEP      = 12
STAGE_LIMIT     = 3
ALIGNMENT_LIMIT = 4
ALIGNMENT_TRIES = 200
SPACER_LIMIT    = 1
PUSH_LIMIT      = 40
ROUTE_LIMIT     = 400


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------
# layout netlist
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Finger:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: int


@dataclass
class Netlist:
    cell: str
    ports: list
    fingers: list


DEVICE = re.compile(
    r"^(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+"
    r"w=([0-9.]+)u\s+l=([0-9.]+)u\s*$", re.IGNORECASE)


def _nanometres(text, where):
    value = float(text) * 1000
    if abs(value - round(value / 5) * 5) > 1e-6:
        raise LayoutError(f"{where}: {text}u is off the 5 nm grid")
    return int(round(value))


def read_netlist(path, cell):
    ports, fingers, inside, ended = None, [], False, False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        where = f"{path}:{number}"
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if words[1] != cell:
                continue
            ports, inside = words[2:], True
        elif not inside:
            continue
        elif head == ".ends":
            inside, ended = False, True
        elif text[0] in "Mm":
            match = DEVICE.match(text)
            if not match:
                raise LayoutError(f"{where}: cannot read device line '{text}'")
            name, drain, gate, source, bulk, model, width, length = match.groups()
            if model not in MODELS:
                raise LayoutError(f"{where}: unknown model {model}")
            kind = MODELS[model]
            if bulk != BULK[kind]:
                raise LayoutError(f"{where}: {name} has bulk {bulk}, not {BULK[kind]}")
            if _nanometres(length, where) != 150:
                raise LayoutError(f"{where}: {name} has l={length}u, not 0.15u")
            width = _nanometres(width, where)
            if not WIDTH_MIN <= width <= WIDTH_MAX[kind]:
                raise LayoutError(f"{where}: finger {name} of {width / 1000}u lies outside "
                                  f"{WIDTH_MIN / 1000}u to {WIDTH_MAX[kind] / 1000}u")
            fingers.append(Finger(name, kind, drain, gate, source, width))
        else:
            raise LayoutError(f"{where}: cannot read line '{text}'")
    if ports is None or not ended:
        raise LayoutError(f"{path}: no complete .subckt {cell}")
    start = next((i for i, port in enumerate(ports) if port == "VGND"), None)
    if start is None or ports[start:start + 4] != SUPPLY:
        raise LayoutError(f"{path}: ports of {cell} must hold VGND VNB VPB VPWR in that order")
    if not fingers or {f.kind for f in fingers} != {"n", "p"}:
        raise LayoutError(f"{path}: {cell} needs nfets and pfets")
    for finger in fingers:
        if {finger.drain, finger.source} & {RAIL["n" if finger.kind == "p" else "p"]}:
            raise LayoutError(f"{path}: {finger.name} reaches the wrong rail")
    return Netlist(cell, ports, fingers)


# ------------------------------------------------------------------
# placement: Euler trails of each row, then columns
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
    place; each costs a bar or a jumper."""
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
    """Poly groups beyond one a gate net; each needs a jumper."""
    nets = [(n or p).gate if (n or p) else None for n, p in columns]
    runs = [g for k, g in enumerate(nets) if g and (k == 0 or nets[k - 1] != g)]
    return len(runs) - len(set(runs))


@dataclass
class Node:
    kind: str
    net: str
    left: int          # column of the gate on the left, or None
    right: int
    width: tuple       # diffusion y range shared by both neighbours
    x: int = 0
    contact: bool = False


@dataclass
class Plan:
    columns: list                      # (n finger, p finger) per column
    nodes: dict = field(default_factory=dict)   # kind -> [Node]
    gates: dict = field(default_factory=dict)   # kind -> {column: Finger}


def finger_range(kind, width):
    return (N_BOTTOM, N_BOTTOM + width) if kind == "n" else (P_TOP - width, P_TOP)


def make_plan(columns, covers):
    plan = Plan(columns)
    for index, kind in enumerate("np"):
        gates = {c: column[index] for c, column in enumerate(columns) if column[index]}
        plan.gates[kind] = gates
        where = {}
        for c, finger in gates.items():
            where[id(finger)] = c
        nodes = []
        for strip in covers[kind]:
            fingers = strip[1::2]
            for k, net in enumerate(strip[0::2]):
                left = where[id(fingers[k - 1])] if k > 0 else None
                right = where[id(fingers[k])] if k < len(fingers) else None
                sides = [finger_range(kind, f.width) for f in
                         ([fingers[k - 1]] if k > 0 else []) + ([fingers[k]] if k < len(fingers) else [])]
                span = (max(s[0] for s in sides), min(s[1] for s in sides))
                nodes.append(Node(kind, net, left, right, span))
        plan.nodes[kind] = nodes
    return plan


# ------------------------------------------------------------------
# routing
# ------------------------------------------------------------------

@dataclass
class Route:
    width: int
    column_x: list
    modes: dict            # (kind, net) -> "li" | "met1" | "band" | "one"
    straps: dict           # net -> [(kind, x)]
    pieces: list           # (net, lo, hi) of li1 in the band
    pads: list             # (net, x, group)
    pins: dict             # net -> x of its first pin track
    jumpers: list          # (net, layer, kind, risers)
    under_bar: set         # ids of nodes below a bar of another net


def _needs_contact(netlist, plan):
    count = Counter(n.net for kind in "np" for n in plan.nodes[kind])
    gate_nets = {f.gate for f in netlist.fingers}
    ports = set(netlist.ports)
    for kind in "np":
        for node in plan.nodes[kind]:
            node.contact = (node.net == RAIL[kind] or node.net in ports
                            or node.net in gate_nets or count[node.net] > 1)


def _groups(plan):
    """Runs of adjacent columns whose poly carries the same net."""
    groups = []
    for c, (nf, pf) in enumerate(plan.columns):
        net = (nf or pf).gate if (nf or pf) else None
        if net is None:
            continue
        if groups and groups[-1][0] == net and groups[-1][2] == c - 1:
            groups[-1][2] = c
        else:
            groups.append([net, c, c])
    return groups


def _place_nodes(plan, column_x):
    for kind in "np":
        for node in plan.nodes[kind]:
            if node.left is None:
                node.x = column_x[node.right] - END_CONTACT
            elif node.right is None:
                node.x = column_x[node.left] + END_CONTACT
            else:
                node.x = (column_x[node.left] + column_x[node.right]) // 2


def _row_options(netlist, plan):
    """Each way to join the contacts of every signal net within its row."""
    gate_nets = {f.gate for f in netlist.fingers}
    contacts = {}
    for kind in "np":
        for node in plan.nodes[kind]:
            if node.contact and node.net != RAIL[kind]:
                contacts.setdefault((kind, node.net), []).append(node)
    rows_of = Counter(net for kind, net in contacts)
    banded = {net for (kind, net) in contacts
              if rows_of[net] > 1 or net in gate_nets or net in netlist.ports}
    choices = []
    for key, nodes in sorted(contacts.items()):
        if len(nodes) == 1:
            choices.append([(key, "one")])
        else:
            modes = ["li", "met1"] + (["band"] if key[1] in banded else [])
            choices.append([(key, m) for m in modes])
    return contacts, banded, choices


def _product(choices):
    if not choices:
        yield []
        return
    for head in choices[0]:
        for tail in _product(choices[1:]):
            yield [head] + tail


def _disjoint(spans, gap):
    reach = -math.inf
    for lo, hi in sorted(spans):
        if lo - reach < gap:
            return False
        reach = max(reach, hi)
    return True


def _check_rows(plan, contacts, banded, modes):
    """Bars of one row may not meet; gives the places for half straps."""
    strap_options, under_bar = {}, set()
    for kind in "np":
        bars = {"li": [], "met1": []}
        for (k, net), nodes in contacts.items():
            if k == kind and modes[k, net] in bars:
                xs = [n.x for n in nodes]
                bars[modes[k, net]].append((net, min(xs), max(xs)))
        if not _disjoint([(lo - 85, hi + 85) for _, lo, hi in bars["li"]], 170):
            return None
        if not _disjoint([(lo - 145, hi + 145) for _, lo, hi in bars["met1"]], 140):
            return None
        for node in plan.nodes[kind]:
            for net, lo, hi in bars["li"]:
                if node.contact and net != node.net and lo - 340 < node.x < hi + 340:
                    if kind == "n" and node.net != RAIL[kind]:
                        return None
                    under_bar.add(id(node))
        for (k, net), nodes in contacts.items():
            if k != kind or net not in banded:
                continue
            free = [n for n in nodes if id(n) not in under_bar]
            if modes[k, net] == "band":
                if len(free) < len(nodes):
                    return None
                strap_options[k, net] = [free]
            elif free:
                strap_options[k, net] = [[x] for x in free]
            else:
                return None
    return strap_options, under_bar


def _pieces(groups, column_x, straps):
    """Anchors in the band, cut into runs that belong to one net."""
    anchors = [(column_x[first], net, "pad", g) for g, (net, first, _) in enumerate(groups)]
    anchors += [(node.x, net, "strap", node) for net, nodes in straps.items() for node in nodes]
    pieces = []
    for anchor in sorted(anchors, key=lambda a: (a[0], a[1])):
        if pieces and pieces[-1][0] == anchor[1]:
            pieces[-1][1].append(anchor)
        else:
            pieces.append((anchor[1], [anchor]))
    return pieces


class Push(Exception):
    """A column, and those right of it, must move right."""

    def __init__(self, column, amount):
        super().__init__(column, amount)
        self.column, self.amount = column, max(5, -(-amount // 5) * 5)


def _push_node(node, amount):
    if node.left is None:
        raise Push(node.right, amount)
    if node.right is None:
        raise Push(node.left, amount)
    raise Push(node.right, 2 * amount)


def _band_pack(netlist, plan, column_x, groups, pieces, met1, rows):
    """Places the li1 of the band from left to right, then joins the
    pieces of one net by met1 jumpers on a row track."""
    stems = [[column_x[first] - GATE_HALF, column_x[last] + GATE_HALF] for _, first, last in groups]
    ports = set(netlist.ports) - set(SUPPLY)
    split = {net for net, count in Counter(net for net, _ in pieces).items() if count > 1}
    cursor = EDGE["li1"]
    placed, pads, pin_x, risers = [], [], {}, {}
    squares = []        # (x, net) of every pin track crossing
    for net, anchors in pieces:
        lo, hi = math.inf, -math.inf
        for _, _, what, ref in anchors:
            if what == "strap":
                if ref.x - 85 < cursor:
                    _push_node(ref, cursor - ref.x + 85)
                lo, hi = min(lo, ref.x - 85), max(hi, ref.x + 85)
                continue
            g = ref
            left = stems[g - 1][1] + 210 + 135 if g > 0 else EDGE["poly"] + 135
            x = max(left, cursor + 85)
            if g + 1 < len(stems) and x > stems[g + 1][0] - 210 - 135:
                raise Push(groups[g + 1][1], x - stems[g + 1][0] + 210 + 135)
            stems[g] = [min(stems[g][0], x - 135), max(stems[g][1], x + 135)]
            pads.append((net, x, g))
            lo, hi = min(lo, x - 85), max(hi, x + 85)

        # a jumper riser keeps clear of the pin tracks of other nets
        if net in split:
            x = max([lo + 85, EDGE["met1"] + 115] + [t + 370 for t, n in squares if n != net])
            risers.setdefault(net, []).append(x)
            hi = max(hi, x + 85)
        if net in ports and net not in pin_x:
            clear = [x for n, xs in risers.items() if n != net for x in xs]
            track = TRACK_OFFSET + max(0, math.ceil((cursor + 85 - TRACK_OFFSET) / TRACK)) * TRACK
            while any(abs(t - x) < 370 for t in (track, track + TRACK) for x in clear):
                track += TRACK
            lo, hi = min(lo, track - 85), max(hi, track + TRACK + 85)
            pin_x[net] = track
            squares += [(track, net), (track + TRACK, net)]
        placed.append((net, lo, hi))
        cursor = hi + 170

    # jumpers, on a free li1 bar track first, then on met1
    everyone = sorted(x for xs in risers.values() for x in xs)
    if any(b - a < 370 for a, b in zip(everyone, everyone[1:])):
        return None
    busy = {("met1", kind): list(spans) for kind, spans in met1.items()}
    busy.update({("li", kind): list(spans) for kind, spans in rows.li.items()})
    jumpers, under = [], set()
    for net in sorted(risers):
        xs = risers[net]
        for layer, kind in (("li", "n"), ("li", "p"), ("met1", "n"), ("met1", "p")):
            if layer == "li":
                span, gap = (min(xs) - 85, max(xs) + 85), 170
                below = rows.below(kind, net, min(xs), max(xs))
                if below is None:
                    continue
            else:
                span, gap, below = (min(xs) - 115, max(xs) + 115), 140, set()
            if _disjoint(busy[layer, kind] + [span], gap):
                busy[layer, kind].append(span)
                jumpers.append((net, layer, kind, xs))
                under |= below
                break
        else:
            return None
    return placed, pads, pin_x, stems, jumpers, under


class Rows:
    """What a li1 jumper along a row bar track must keep clear of."""

    def __init__(self, plan, contacts, modes, straps):
        self.plan = plan
        self.li = {"n": [], "p": []}
        for (kind, net), nodes in contacts.items():
            if modes[kind, net] == "li":
                xs = [n.x for n in nodes]
                self.li[kind].append((min(xs) - 85, max(xs) + 85))
        self.strapped = {id(node) for nodes in straps.values() for node in nodes}

    def below(self, kind, net, lo, hi):
        """Contacts of other nets under a jumper from lo to hi, or None
        where one of them cannot move out of the way."""
        under = set()
        for node in self.plan.nodes[kind]:
            if not node.contact or node.net == net or not lo - 340 < node.x < hi + 340:
                continue
            if id(node) in self.strapped or (kind == "n" and node.net != RAIL[kind]):
                return None
            under.add(id(node))
        return under


def _right_edge(diff, pieces, stems, met1, jumpers):
    right = diff + EDGE["diff"]
    for _, _, _, risers in jumpers:
        right = max(right, max(risers) + 115 + EDGE["met1"])
    for _, lo, hi in pieces:
        right = max(right, hi + EDGE["li1"])
    for lo, hi in stems:
        right = max(right, hi + EDGE["poly"])
    for spans in met1.values():
        for lo, hi in spans:
            right = max(right, hi + EDGE["met1"])
    return right


def _least_width(columns):
    return math.ceil(((len(columns) - 1) * PITCH + 2 * (END_CONTACT + 125 + EDGE["diff"])) / SITE) * SITE


def _met1_spans(contacts, modes):
    spans = {"n": [], "p": []}
    for (kind, net), nodes in contacts.items():
        if modes[kind, net] == "met1":
            xs = [n.x for n in nodes]
            spans[kind].append((min(xs) - 145, max(xs) + 145))
    return spans


def route(netlist, plan):
    """The narrowest routing of one plan, or None."""
    _needs_contact(netlist, plan)
    groups = _groups(plan)
    relative = [c * PITCH for c in range(len(plan.columns))]
    _place_nodes(plan, relative)
    left_most = min(n.x for kind in "np" for n in plan.nodes[kind]) - 125
    contacts, banded, choices = _row_options(netlist, plan)
    floor = _least_width(plan.columns)
    best = None
    for combination in _product(choices):
        modes = dict(combination)
        _place_nodes(plan, relative)
        checked = _check_rows(plan, contacts, banded, modes)
        if checked is None:
            continue
        strap_options, under_bar = checked
        keys = sorted(strap_options)
        for picks in _product([[(k, nodes) for nodes in strap_options[k]] for k in keys]):
            straps = {}
            for (kind, net), nodes in picks:
                straps.setdefault(net, []).extend(nodes)
            for shift in range(0, TRACK, 10):
                column_x = [EDGE["diff"] - left_most + shift + x for x in relative]
                for _ in range(PUSH_LIMIT):
                    _place_nodes(plan, column_x)
                    met1 = _met1_spans(contacts, modes)
                    rows = Rows(plan, contacts, modes, straps)
                    try:
                        packed = _band_pack(netlist, plan, column_x, groups,
                                            _pieces(groups, column_x, straps), met1, rows)
                        break
                    except Push as push:
                        column_x = column_x[:push.column] + [x + push.amount for x in column_x[push.column:]]
                else:
                    packed = None
                if packed is None:
                    continue
                placed, pads, pin_x, stems, jumpers, under = packed
                diff = max(n.x for kind in "np" for n in plan.nodes[kind]) + 125
                width = math.ceil(_right_edge(diff, placed, stems, met1, jumpers) / SITE) * SITE
                score = (width, len(jumpers), sum(m == "met1" for m in modes.values()), shift)
                if best is None or score < best[0]:
                    best = (score, Route(width, column_x, dict(modes),
                                         {n: [(v.kind, v.x) for v in vs] for n, vs in straps.items()},
                                         placed, pads, pin_x, jumpers, set(under_bar) | under))
                if best[0][:2] == (floor, 0):
                    _place_nodes(plan, best[1].column_x)
                    return best[1]
    if best is None:
        return None
    result = best[1]
    _place_nodes(plan, result.column_x)
    return result


def with_spacers(columns, count):
    """Every way to add count empty columns between gates."""
    if count == 0:
        yield columns
        return
    for where in range(1, len(columns)):
        more = columns[:where] + [(None, None)] + columns[where:]
        yield from with_spacers(more, count - 1)


def place(netlist):
    rows = {kind: [f for f in netlist.fingers if f.kind == kind] for kind in "np"}
    covers = {kind: trail_covers(rows[kind]) for kind in "np"}
    routed = 0
    for spacers in range(SPACER_LIMIT + 1):
        plans = []
        for cover_n in covers["n"]:
            for cover_p in covers["p"]:
                for columns in alignments(cover_n, cover_p):
                    for spaced in with_spacers(columns, spacers):
                        plans.append((_least_width(spaced), _splits(spaced), len(plans),
                                      spaced, cover_n, cover_p))
        plans.sort(key=lambda p: p[:3])
        best = None
        for floor, _, _, columns, cover_n, cover_p in plans:
            if best and best[1].width <= floor or routed == ROUTE_LIMIT:
                break
            routed += 1
            plan = make_plan(columns, {"n": cover_n, "p": cover_p})
            found = route(netlist, plan)
            if found and (best is None or found.width < best[1].width):
                best = (plan, found)
        if best:
            return best
    raise LayoutError(f"{netlist.cell}: no arrangement found in {routed} plans "
                      f"with up to {SPACER_LIMIT} spacer columns")


# ------------------------------------------------------------------
# geometry
# ------------------------------------------------------------------

class Shapes:
    def __init__(self):
        self.rects = {name: [] for name in LAYERS}
        self.labels = []

    def add(self, layer, x0, y0, x1, y1):
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        self.rects[layer].append((x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))


def _stack(lo, hi, from_top):
    """Licons of 0.17 um at a 0.34 um pitch inside [lo, hi]."""
    count = (hi - lo - CONTACT) // CONTACT_STEP + 1 if hi - lo >= CONTACT else 0
    if from_top:
        return [(hi - CONTACT - k * CONTACT_STEP, hi - k * CONTACT_STEP) for k in range(count)]
    return [(lo + k * CONTACT_STEP, lo + CONTACT + k * CONTACT_STEP) for k in range(count)]


def _contact(shapes, node, route, strap):
    kind, x = node.kind, node.x
    low, high = node.width
    rail = node.net == RAIL[kind]
    mode = route.modes.get((kind, node.net))
    under = id(node) in route.under_bar
    wide = False
    if kind == "n":
        if rail:
            cuts = _stack(low + ENCLOSURE, min(high - ENCLOSURE, N_RAIL_TOP), False)[:1]
            wide = under
        else:
            top = high - ENCLOSURE if strap else min(high - ENCLOSURE, N_SIGNAL_TOP)
            cuts = _stack(max(low + ENCLOSURE, N_SIGNAL_BOTTOM), top, False)
    else:
        bottom = P_UNDER_BAR if under else (P_RAIL_BOTTOM if rail else P_SIGNAL_BOTTOM)
        if rail:
            cuts = _stack(max(low + ENCLOSURE, bottom), high - ENCLOSURE, True)
        else:
            if strap:
                bottom = low + ENCLOSURE
            cuts = _stack(max(low + ENCLOSURE, bottom), min(high - ENCLOSURE, P_SIGNAL_TOP), True)
    if not cuts:
        raise LayoutError(f"no room for a contact on {node.net} at x={x / 1000}")
    y_lo, y_hi = min(c[0] for c in cuts), max(c[1] for c in cuts)
    for c0, c1 in cuts:
        shapes.add("licon", x - 85, c0, x + 85, c1)
    if wide:
        pad = [y_lo, y_hi]
    else:
        pad = [y_lo - 80, y_hi + 80]
    if rail:
        if kind == "n":
            pad[0] = 0
        else:
            pad[1] = ROW_HEIGHT
    if mode == "li":
        pad = [min(pad[0], BAR[kind][0]), max(pad[1], BAR[kind][1])]
    if mode == "met1":
        pad = [min(pad[0], MCON_Y[kind][0]), max(pad[1], MCON_Y[kind][1])]
    if strap:
        pad = [min(pad[0], BAND[0]), max(pad[1], BAND[1])]
    half = 165 if wide else 85
    shapes.add("li1", x - half, pad[0], x + half, pad[1])
    if mode == "met1":
        shapes.add("mcon", x - 85, MCON_Y[kind][0], x + 85, MCON_Y[kind][1])


def draw(netlist, plan, route):
    shapes = Shapes()
    width = route.width
    column_x = route.column_x
    strap_at = {(kind, x) for net, xs in route.straps.items() for kind, x in xs}

    # diffusion
    for kind in "np":
        for c, finger in plan.gates[kind].items():
            y0, y1 = finger_range(kind, finger.width)
            x = column_x[c]
            shapes.add("diff", x - GATE_HALF - OVERHANG, y0, x + GATE_HALF + OVERHANG, y1)
        for node in plan.nodes[kind]:
            x0 = column_x[node.left] + GATE_HALF if node.left is not None else node.x - 125
            x1 = column_x[node.right] - GATE_HALF if node.right is not None else node.x + 125
            shapes.add("diff", x0, node.width[0], x1, node.width[1])

    # poly stems, band bars and pads
    groups = _groups(plan)
    bars = [[column_x[first] - GATE_HALF, column_x[last] + GATE_HALF] for _, first, last in groups]
    for net, x, g in route.pads:
        bars[g] = [min(bars[g][0], x - 135), max(bars[g][1], x + 135)]
        shapes.add("licon", x - 85, BAND_CONTACT[0], x + 85, BAND_CONTACT[1])
    for lo, hi in bars:
        shapes.add("poly", lo, BAND[0], hi, BAND[1])
    for c, (nf, pf) in enumerate(plan.columns):
        x = column_x[c]
        if nf:
            shapes.add("poly", x - GATE_HALF, N_BOTTOM - ENDCAP, x + GATE_HALF, BAND[0])
        if pf:
            shapes.add("poly", x - GATE_HALF, BAND[1], x + GATE_HALF, P_TOP + ENDCAP)

    # contacts and their li1
    for kind in "np":
        for node in plan.nodes[kind]:
            if node.contact:
                _contact(shapes, node, route, (kind, node.x) in strap_at)

    # bars joining the contacts of one net in its row
    for (kind, net), mode in route.modes.items():
        xs = [n.x for n in plan.nodes[kind] if n.net == net and n.contact]
        if mode == "li":
            shapes.add("li1", min(xs) - 85, BAR[kind][0], max(xs) + 85, BAR[kind][1])
        elif mode == "met1":
            shapes.add("met1", min(xs) - 145, MET1_Y[kind][0], max(xs) + 145, MET1_Y[kind][1])

    # band li1, and met1 jumpers between the pieces of one net
    for net, lo, hi in route.pieces:
        shapes.add("li1", lo, BAND[0], hi, BAND[1])
    for net, x in route.pins.items():
        shapes.label("li1", net, x, PIN_Y)
    for net, layer, kind, risers in route.jumpers:
        if layer == "li":
            for x in risers:
                shapes.add("li1", x - 85, min(BAR[kind][0], BAND[0]), x + 85, max(BAR[kind][1], BAND[1]))
            shapes.add("li1", min(risers) - 85, BAR[kind][0], max(risers) + 85, BAR[kind][1])
            continue
        for x in risers:
            shapes.add("mcon", x - 85, BAND_CONTACT[0], x + 85, BAND_CONTACT[1])
            if kind == "n":
                shapes.add("met1", x - 115, MET1_Y["n"][0], x + 115, BAND_CONTACT[1] + 60)
            else:
                shapes.add("met1", x - 115, BAND_CONTACT[0] - 60, x + 115, MET1_Y["p"][1])
        shapes.add("met1", min(risers) - 115, MET1_Y[kind][0], max(risers) + 115, MET1_Y[kind][1])

    # rails
    for y, net in ((0, "VGND"), (ROW_HEIGHT, "VPWR")):
        shapes.add("li1", 0, y - RAIL_LI, width, y + RAIL_LI)
        shapes.add("met1", 0, y - RAIL_MET1, width, y + RAIL_MET1)
        for k in range(width // SITE):
            x = SITE // 2 + k * SITE
            shapes.add("mcon", x - 85, y - 85, x + 85, y + 85)
        shapes.label("met1", net, SITE // 2, y)

    # wells, implants and markers
    shapes.add("nwell", -190, 1305, width + 190, ROW_HEIGHT + 190)
    shapes.add("nsdm", 0, -190, width, 1015)
    shapes.add("psdm", 0, 1355, width, ROW_HEIGHT + 190)
    shapes.add("hvtp", 0, 1250, width, ROW_HEIGHT)
    shapes.add("npc", 0, 975, width, 1345)
    shapes.add("standardc", 0, 0, width, ROW_HEIGHT)
    shapes.add("boundary", 0, 0, width, ROW_HEIGHT)
    shapes.label("nwell", "VPB", width - SITE // 2, ROW_HEIGHT)
    first_n = min(n.x for n in plan.nodes["n"])
    shapes.label("pwell", "VNB", first_n, N_BOTTOM + 20)
    return shapes


def write_gds(shapes, cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell)
    for name, rects in shapes.rects.items():
        if not rects:
            continue
        layer, datatype = LAYERS[name]
        polygons = [gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000))
                    for x0, y0, x1, y1 in rects]
        for polygon in gdstk.boolean(polygons, [], "or", precision=1e-4,
                                     layer=layer, datatype=datatype):
            top.add(polygon)
    for name, text, x, y in shapes.labels:
        layer, texttype = LABELS[name]
        top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer, texttype=texttype))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    # a fixed stamp keeps two builds of one netlist byte for byte equal
    library.write_gds(path, timestamp=datetime(1970, 1, 1))


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

def build(netlist_path, cell, out):
    netlist = read_netlist(netlist_path, cell)
    plan, found = place(netlist)
    shapes = draw(netlist, plan, found)
    write_gds(shapes, cell, out)
    return netlist, plan, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itty_carry.layout.draw",
                                     description="Draw a cell from its layout netlist.")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        netlist, plan, found = build(args.netlist, args.cell, args.out)
    except LayoutError as error:
        print(f"draw: {error}", file=sys.stderr)
        return 1
    order = " ".join((n.gate if n else "-") + "/" + (p.gate if p else "-") for n, p in plan.columns)
    print(f"{args.cell}: {found.width // SITE} sites, columns {order}, "
          f"met1 nets {sorted(k[1] for k, m in found.modes.items() if m == 'met1') or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
