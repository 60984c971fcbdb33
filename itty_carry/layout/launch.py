# ------------------------------------------------------------------
# launch.py : lclayout run with bounded placement and fixed order
# ------------------------------------------------------------------

import sys
from itertools import combinations, product

import networkx as nx
import z3
from lclayout import data_types
from lclayout.data_types import ChannelType
from lclayout.graphrouter import hv_router
from lclayout.place import smt_placer

# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------

# lclayout's SMT placer runs Z3 to its optimum at every cell width from
# the fewest columns up to twice that, which took minutes on the
# two-stage cells. The trial gives it a fixed few widths instead, and
# Z3's resource limit bounds each width by a count of solver steps, so a
# trial ends the same way on any machine. Z3 answers unknown at the
# limit, and lclayout takes that as no placement at that width.


def placements(widths):
    def place(self, transistors):
        transistors = list(transistors)
        nmos = [t for t in transistors if t.channel_type == ChannelType.NMOS]
        pmos = [t for t in transistors if t.channel_type == ChannelType.PMOS]
        for width in widths:
            smt_placer.logger.info(f"Try cell width {width}")
            cells = self._place(nmos, pmos, width, 1)
            if not cells:
                smt_placer.logger.info(f"Placement of width {width} is impossible")
            yield from cells
    return place


# ------------------------------------------------------------------
# Order
# ------------------------------------------------------------------

# CPython 3.11 hashes None by its address in libpython, so any hash that
# takes None in orders its set by where the library was loaded. Two such
# hashes order lclayout's route: a transistor's (its threshold_voltage is
# always None), which orders the set of placed transistors and with it
# the routing graph, and the corner-avoiding graph's nodes, (None, node)
# for every node with one orientation. Both are replaced here by hashes
# of names and numbers, which PYTHONHASHSEED alone fixes.

UNSPLIT = "-"


def transistor_hash(self):
    return hash((self.name, self.channel_type.name, self.source_net, self.gate_net,
                 self.drain_net, self.channel_width, repr(self.threshold_voltage)))


def orientation_label(orientation):
    return UNSPLIT if orientation is None else orientation


def corner_graph(graph, orientation_change_penalty=1):
    """lclayout's _build_hv_routing_graph with a string in place of None in
    every node, and the orientations of a node in a fixed order."""
    if not nx.is_connected(graph):
        raise ValueError("routing graph is not connected")
    split = nx.Graph()
    mapping = {}

    # one node an orientation, joined at the orientation change cost
    for node in graph:
        orientations = {data.get("orientation") for _, _, data in graph.edges(node, data=True)}
        orientations.add(None)
        nodes = {o: (orientation_label(o), node) for o in sorted(orientations, key=orientation_label)}
        mapping[node] = nodes
        if len(nodes) > 1:
            for a, b in combinations(nodes.values(), 2):
                split.add_edge(a, b, weight=orientation_change_penalty)
        else:
            split.add_node(nodes[None])

    # each edge between the nodes of its own orientation
    for a, b, data in graph.edges(data=True):
        orientation = data.get("orientation")
        if orientation in mapping[a] and orientation in mapping[b]:
            split.add_edge(mapping[a][orientation], mapping[b][orientation], **data)
        else:
            for a2, b2 in product(mapping[a].values(), mapping[b].values()):
                split.add_edge(a2, b2, **data)

    reverse = {copy: node for node, copies in mapping.items() for copy in copies.values()}
    return split, mapping, reverse


def main(argv):
    z3.set_param("rlimit", int(argv[0]))
    widths = [int(width) for width in argv[1].split(",")]
    smt_placer.SMTPlacer.place = placements(widths)
    data_types.Transistor.__hash__ = transistor_hash
    hv_router._build_hv_routing_graph = corner_graph

    from lclayout.standalone import main as lclayout
    sys.argv = ["lclayout"] + argv[2:]
    lclayout()


if __name__ == "__main__":
    main(sys.argv[1:])
