# ------------------------------------------------------------------
# record.py : layout record and its recorded arrangement
# ------------------------------------------------------------------

import hashlib
import json
from pathlib import Path

from itty_carry.layout import place
from itty_carry.layout.template import SITE, LayoutError

COMMITTED = Path("layout/records")
BUILT     = Path("build/records")
STALE     = "stale layout record, run make search"
EMPTY     = "-"          # no finger in that row of a column


class RecordError(LayoutError):
    pass


def read(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise RecordError(f"no layout record at {path} ({error.strerror})") from None
    except ValueError as error:
        raise RecordError(f"{path} is not readable JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("engine"), str):
        raise RecordError(f"{path} names no engine")
    return data


def write(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2) + "\n")


# ------------------------------------------------------------------
# fingerprint of the layout netlist
# ------------------------------------------------------------------

def fingerprint(netlist):
    """Hash of every finger's name, kind, width and diffusion nets.

    Gate nets stay out, so a planted swap of two gates still draws from
    the recorded arrangement and reaches LVS.
    """
    lines = sorted(f"{f.name} {f.kind} {f.width} {f.drain} {f.source}" for f in netlist.fingers)
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def finger_counts(netlist):
    return {kind: sum(1 for f in netlist.fingers if f.kind == kind) for kind in "np"}


# ------------------------------------------------------------------
# arrangement
# ------------------------------------------------------------------

def _name(finger):
    return finger.name if finger else EMPTY


def arrangement(layout, bounds):
    """The search result of a drawn layout, as the record holds it."""
    netlist = layout.placement.netlist
    columns = [f"{_name(c.n)} {_name(c.p)}" for c in layout.placement.columns]
    strips = {kind: [" ".join(item if isinstance(item, str) else item.name for item in strip)
                     for strip in layout.placement.covers[kind]] for kind in "np"}
    return {
        "generator":   "python -m itty_carry.layout.search",
        "fingerprint": fingerprint(netlist),
        "fingers":     finger_counts(netlist),
        "sites":       layout.sites,
        "jumpers":     layout.jumpers,
        "columns":     columns,
        "strips":      strips,
        "search":      bounds,
    }


def recorded(data, netlist, where):
    """The placement, width in nm and jumper setting that a record holds
    for this netlist."""
    entry = data.get("arrangement")
    if not isinstance(entry, dict):
        raise RecordError(f"{where} holds no arrangement; {STALE}")
    if entry.get("fingerprint") != fingerprint(netlist):
        raise RecordError(f"{where}: the layout netlist of {netlist.cell} has other fingers; {STALE}")
    try:
        sites, jumpers = entry["sites"], entry["jumpers"]
        columns, strips = entry["columns"], entry["strips"]
        if not isinstance(sites, int) or sites < 1 or not isinstance(jumpers, bool):
            raise TypeError("sites or jumpers")
        fingers = {f.name: f for f in netlist.fingers}
        pairs = [(_finger(fingers, n, "n"), _finger(fingers, p, "p"))
                 for n, p in (column.split() for column in columns)]
        covers = {kind: [_strip(fingers, strip, kind) for strip in strips[kind]] for kind in "np"}
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        raise RecordError(f"{where}: unreadable arrangement ({error})") from None

    placed = [f.name for pair in pairs for f in pair if f]
    stripped = [f.name for kind in "np" for strip in covers[kind] for f in strip[1::2]]
    if sorted(placed) != sorted(fingers) or sorted(stripped) != sorted(fingers):
        raise RecordError(f"{where}: the arrangement does not place every finger once; {STALE}")
    placement = place.make_placement(netlist, pairs, covers)
    if placement.width > sites * SITE:
        raise RecordError(f"{where}: the placement needs {placement.width // SITE} sites, "
                          f"more than the {sites} recorded")
    return placement, sites * SITE, jumpers


def _finger(fingers, name, kind):
    if name == EMPTY:
        return None
    finger = fingers[name]
    if finger.kind != kind:
        raise ValueError(f"{name} is not a {kind}fet")
    return finger


def _strip(fingers, strip, kind):
    """'net finger net ...', each finger between its own two nets."""
    items = strip.split()
    if len(items) < 3 or len(items) % 2 == 0:
        raise ValueError(f"strip {strip!r}")
    for k in range(1, len(items), 2):
        finger = _finger(fingers, items[k], kind)
        if {items[k - 1], items[k + 1]} != {finger.drain, finger.source}:
            raise ValueError(f"{finger.name} does not join {items[k - 1]} and {items[k + 1]}")
        items[k] = finger
    return items
