# ------------------------------------------------------------------
# tables.py : Liberty tables from a session's readings
# ------------------------------------------------------------------

import itertools

from itty_carry.char import CharError
from itty_carry.spice import MIDDLE, state_text


def sense(found, pin, output):
    pairs = {(p.event.edge, p.swing) for p in found if p.event.pin == pin and p.output == output}
    if pairs <= {("rise", "rise"), ("fall", "fall")}:
        return "positive_unate"
    if pairs <= {("rise", "fall"), ("fall", "rise")}:
        return "negative_unate"
    return "non_unate"


def share(found, table, i, j, k):
    """Energy of probe k at one point that its output's power table takes, in J.

    An event that switches n outputs leaves each of their tables its energy
    less (n - 1)/n of the event's energy at the least load, so a tool that
    adds the n arcs counts the event once.
    """
    shared = len(found[k].event.swings)
    return table[i, j, k].energy - (shared - 1) / shared * table[i, 0, k].energy


def arcs(cell, found, table, grid):
    """Each arc's delay and transition tables, each keeping the slowest probe
    at every point, and its power tables.

    Where more than one state of the arc's side inputs sensitises it, the
    power tables are given for each state under a when condition, because
    the states switch different inner nodes, and in itc_pgn_1 a shared event
    must not be read from a lone one's table. Otherwise one pair of power
    tables keeps the slowest probe.
    """
    slews, loads = grid
    points = [(i, j) for i in range(len(slews)) for j in range(len(loads))]

    def grid_of(pick, value):
        rows = [[None] * len(loads) for _ in slews]
        for i, j in points:
            rows[i][j] = value(i, j, pick(i, j))
        return rows

    result = []
    for pin in cell.inputs:
        for output in cell.outputs:
            candidates = [k for k, p in enumerate(found) if p.event.pin == pin and p.output == output]
            if not candidates:
                continue
            arc = {"pin": pin, "output": output, "sense": sense(found, pin, output)}
            slowest = {}
            for swing in ("rise", "fall"):
                chosen = [k for k in candidates if found[k].swing == swing]
                if not chosen:
                    raise CharError(f"{cell.name} {pin}->{output} has no {swing} event")
                slowest[swing] = lambda i, j, chosen=chosen: max(chosen, key=lambda c: table[i, j, c].delay)
                slowest_edge = lambda i, j, chosen=chosen: max(chosen, key=lambda c: table[i, j, c].transition)
                arc[swing] = {
                    "delay": grid_of(slowest[swing], lambda i, j, k: table[i, j, k].delay * 1e9),
                    "transition": grid_of(slowest_edge, lambda i, j, k: table[i, j, k].transition * 1e9),
                    "state": grid_of(slowest[swing], lambda i, j, k: found[k].event.label(cell.inputs)),
                }

            def energy(pick):
                return grid_of(pick, lambda i, j, k: share(found, table, i, j, k) * 1e12)

            sides = [p for p in cell.support(output) if p != pin]
            side_states = {tuple(dict(found[k].event.state)[p] for p in sides) for k in candidates}
            if len(side_states) == 1:
                arc["power"] = [{"when": "", "rise": energy(slowest["rise"]), "fall": energy(slowest["fall"])}]
            else:
                arc["power"] = []
                for bits in itertools.product((0, 1), repeat=len(sides)):
                    state = dict(zip(sides, bits))
                    group = {"when": state_text(state)}
                    for swing in ("rise", "fall"):
                        matching = [k for k in candidates if found[k].swing == swing
                                    and all(dict(found[k].event.state)[p] == v for p, v in state.items())]
                        if not matching:
                            break
                        group[swing] = energy(lambda i, j, matching=matching:
                                              max(matching, key=lambda c: table[i, j, c].delay))
                    else:
                        arc["power"].append(group)
            result.append(arc)
    return result


def capacitances(cell, found, table, vdd, point=(MIDDLE, MIDDLE)):
    """Largest input charge over the swing, for each pin and edge, in pF."""
    pins = {}
    for pin in cell.inputs:
        entry = {}
        for edge in ("rise", "fall"):
            charges = [table[point + (k,)].charge for k, p in enumerate(found)
                       if p.event.pin == pin and p.event.edge == edge]
            if not charges:
                raise CharError(f"{cell.name}: no {edge} event on {pin}")
            entry[edge] = max(charges) / vdd * 1e12
        pins[pin] = entry
    return pins
