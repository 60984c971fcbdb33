# ------------------------------------------------------------------
# test_place.py : gate columns and diffusion strips
# ------------------------------------------------------------------

from itty_carry.layout import place
from itty_carry.layout.read import Finger, Netlist
from itty_carry.layout.template import BREAK_CELLS, GATE_CELLS, GATE_HALF, GRID, LICON_HALF, SITE

PORTS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")


def nand2(width_n=650, width_p=1000):
    return Netlist("nand2", PORTS, (
        Finger("MN0", "n", "Y", "A", "n1", width_n),
        Finger("MN1", "n", "n1", "B", "VGND", width_n),
        Finger("MP0", "p", "Y", "A", "VPWR", width_p),
        Finger("MP1", "p", "Y", "B", "VPWR", width_p),
    ))


def two_stages():
    """Y = !(A & B) and Z = !(B | C): B is shared."""
    ports = ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y", "Z")
    return Netlist("pair", ports, nand2().fingers + (
        Finger("MN2", "n", "Z", "B", "VGND", 420),
        Finger("MN3", "n", "Z", "C", "VGND", 420),
        Finger("MP2", "p", "Z", "B", "p2", 1000),
        Finger("MP3", "p", "p2", "C", "VPWR", 1000),
    ))


def test_every_placement_holds_each_finger_once():
    netlist = two_stages()
    for placement in place.placements(netlist)[:50]:
        drawn = sorted(f.name for c in placement.columns for f in (c.n, c.p) if f)
        assert drawn == sorted(f.name for f in netlist.fingers)
        for column in placement.columns:
            if column.n and column.p:
                assert column.n.gate == column.p.gate


def test_nodes_join_the_fingers_beside_them():
    for placement in place.placements(two_stages())[:50]:
        for node in placement.nodes:
            for side in (node.left, node.right):
                if side is not None:
                    finger = getattr(placement.columns[side], node.kind)
                    assert node.net in (finger.drain, finger.source)


def test_gates_keep_their_pitch_and_breaks_keep_difftap_spacing():
    for placement in place.placements(two_stages())[:50]:
        gates = [c.gate for c in placement.columns]
        assert all(b - a >= GATE_CELLS for a, b in zip(gates, gates[1:]))
        for kind in "np":
            nodes = [n for n in placement.nodes if n.kind == kind]
            for end in (n for n in nodes if n.right is None):
                for start in (n for n in nodes if n.left is None):
                    if end.x[1] <= start.x[0]:
                        assert start.x[0] - end.x[1] >= 270


def test_break_spacing_is_the_least_that_meets_difftap():
    def gap(cells):
        # end contact two cells past one gate, start contact one cell before the next
        return GRID * (cells - 3) - 2 * (LICON_HALF + 40)

    assert gap(BREAK_CELLS) >= 270
    assert gap(BREAK_CELLS - 1) < 270


def test_contacts_keep_clear_of_gates():
    for placement in place.placements(two_stages())[:50]:
        for node in placement.nodes:
            for i in node.contacts:
                for column in placement.columns:
                    if getattr(column, node.kind) is not None:
                        # licon.11: 0.055 um from licon to gate
                        assert abs(GRID * i - column.x) - LICON_HALF - GATE_HALF >= 55


def test_shared_input_meets_at_the_seam():
    best = place.placements(two_stages())[0]
    nets = [c.net for c in best.columns]
    runs = [net for k, net in enumerate(nets) if k == 0 or nets[k - 1] != net]
    assert len(runs) == len(set(runs)), nets


def test_width_is_whole_sites_and_covers_the_strips():
    for placement in place.placements(nand2())[:20]:
        assert placement.width % SITE == 0
        assert max(n.x[1] for n in placement.nodes) + 135 <= placement.width


def test_narrowest_first_among_equal_splits():
    placements = place.placements(nand2())
    widths = [p.width for p in placements]
    assert widths[0] == min(widths)
