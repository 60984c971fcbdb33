# ------------------------------------------------------------------
# test_draw.py : gdstk layout generator
# ------------------------------------------------------------------

import gdstk
import pytest

from itty_carry.layout import draw

GRYI = """\
* itc_gryi_1 layout netlist, one device a finger, stacks from output to rail
.subckt itc_gryi_1 GI PI GJ VGND VNB VPB VPWR GN
MN0 GN GI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42u l=0.15u
MN1 GN PI n1 VNB sky130_fd_pr__nfet_01v8 w=0.65u l=0.15u
MN2 n1 GJ VGND VNB sky130_fd_pr__nfet_01v8 w=0.65u l=0.15u
MP0 GN GI p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u
MP1 GN GI p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u
MP2 p1 PI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u
MP3 p1 PI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u
MP4 p1 GJ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u
MP5 p1 GJ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cell.sp"
    path.write_text(text)
    return path


def built(tmp_path, text=GRYI):
    out = tmp_path / "cell.gds"
    netlist, plan, found = draw.build(write(tmp_path, text), "itc_gryi_1", out)
    return plan, found, gdstk.read_gds(str(out)).cells[0]


def polygons(cell, layer, datatype):
    return [p for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]


# ------------------------------------------------------------------
# netlist checks
# ------------------------------------------------------------------

def test_garbled_line_fails(tmp_path):
    text = GRYI.replace("MN2 n1 GJ VGND VNB", "MN2 n1 GJ VGND")
    with pytest.raises(draw.LayoutError, match=r"cell.sp:5: cannot read device line"):
        draw.read_netlist(write(tmp_path, text), "itc_gryi_1")


@pytest.mark.parametrize("old, new", [
    ("w=0.42u", "w=0.36u"),
    ("MP5 p1 GJ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1u",
     "MP5 p1 GJ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.2u"),
])
def test_finger_outside_bounds_fails(tmp_path, old, new):
    with pytest.raises(draw.LayoutError, match="outside"):
        draw.read_netlist(write(tmp_path, GRYI.replace(old, new)), "itc_gryi_1")


@pytest.mark.parametrize("old, new, message", [
    (".ends\n", "", "no complete .subckt"),
    ("VGND VNB VPB VPWR GN", "VGND VPB VNB VPWR GN", "VGND VNB VPB VPWR"),
    ("MN0 GN GI VGND", "MN0 GN GI VPWR", "wrong rail"),
    ("sky130_fd_pr__nfet_01v8 w=0.42u", "nokit_nfet w=0.42u", "unknown model"),
])
def test_bad_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(draw.LayoutError, match=message):
        draw.read_netlist(write(tmp_path, GRYI.replace(old, new)), "itc_gryi_1")


# ------------------------------------------------------------------
# drawn cell
# ------------------------------------------------------------------

def test_width_is_whole_sites(tmp_path):
    _, found, cell = built(tmp_path)
    (x0, y0), (x1, y1) = polygons(cell, 235, 4)[0].bounding_box()
    assert (x0, y0, round(y1, 3)) == (0, 0, 2.72)
    sites = x1 / 0.46
    assert abs(sites - round(sites)) < 1e-6
    assert round(x1 * 1000) == found.width


def test_every_finger_is_drawn_from_its_netlist_line(tmp_path):
    swapped = (GRYI.replace("MN1 GN PI n1", "MN1 GN GJ n1")
                   .replace("MN2 n1 GJ VGND", "MN2 n1 PI VGND"))
    for text in (GRYI, swapped):
        netlist = draw.read_netlist(write(tmp_path, text), "itc_gryi_1")
        plan, _ = draw.place(netlist)
        for kind in "np":
            for node in plan.nodes[kind]:
                for column in (node.left, node.right):
                    if column is not None:
                        finger = plan.gates[kind][column]
                        assert node.net in (finger.drain, finger.source)
            drawn = sorted((f.name, f.gate) for f in plan.gates[kind].values())
            assert drawn == sorted((f.name, f.gate) for f in netlist.fingers if f.kind == kind)


def test_pins_cover_two_track_crossings(tmp_path):
    _, _, cell = built(tmp_path)
    li1 = polygons(cell, 67, 20)
    labels = [label for label in cell.labels if (label.layer, label.texttype) == (67, 5)]
    assert sorted(label.text for label in labels) == ["GI", "GJ", "GN", "PI"]
    for label in labels:
        x, y = label.origin
        for track in (x, x + 0.34):
            corners = [(track - 0.085, y - 0.085), (track + 0.085, y + 0.085)]
            assert any(all(gdstk.inside(corners, p)) for p in li1), (label.text, track)


def test_rails_and_markers_span_the_cell(tmp_path):
    _, found, cell = built(tmp_path)
    width = found.width / 1000
    met1 = [p.bounding_box() for p in polygons(cell, 68, 20)]
    for y in (0, 2.72):
        assert any(abs(b[0][0]) < 1e-9 and abs(b[1][0] - width) < 1e-9
                   and abs(b[0][1] - (y - 0.24)) < 1e-9 for b in met1)
    for layer in ((81, 4), (93, 44), (94, 20), (78, 44)):
        (x0, _), (x1, _) = polygons(cell, *layer)[0].bounding_box()
        assert (x0, round(x1, 3)) == (0, round(width, 3))


def test_two_builds_are_equal(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    first.mkdir()
    second.mkdir()
    built(first)
    built(second)
    assert (first / "cell.gds").read_bytes() == (second / "cell.gds").read_bytes()
