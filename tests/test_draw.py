# ------------------------------------------------------------------
# test_draw.py : gdstk layout generator, netlist to GDS
# ------------------------------------------------------------------

import gdstk
import pytest

from itty_carry.layout import access, draw, record, route
from itty_carry.layout.read import read_netlist
from itty_carry.layout.template import LayoutError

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
MP4 p1 GJ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835u l=0.15u
MP5 p1 GJ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835u l=0.15u
.ends
"""

# two stages that share PI, as in itc_blki_1
BLKI = """\
* itc_blki_1 layout netlist
.subckt itc_blki_1 GI PI GJ PJ VGND VNB VPB VPWR GN PN
MN0 GN GI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42u l=0.15u
MN1 GN PI n1 VNB sky130_fd_pr__nfet_01v8 w=0.65u l=0.15u
MN2 n1 GJ VGND VNB sky130_fd_pr__nfet_01v8 w=0.65u l=0.15u
MN3 PN PI n2 VNB sky130_fd_pr__nfet_01v8 w=0.65u l=0.15u
MN4 n2 PJ VGND VNB sky130_fd_pr__nfet_01v8 w=0.65u l=0.15u
MP0 GN GI p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u
MP1 GN GI p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u
MP2 p1 PI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u
MP3 p1 GJ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u
MP4 PN PI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u
MP5 PN PJ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u
.ends
"""

# two stages, the inner net N a gate of the second, as in itc_sumx_1
SUMX = """\
* itc_sumx_1 layout netlist
.subckt itc_sumx_1 P C VGND VNB VPB VPWR S
MN0 N P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42u l=0.15u
MN1 N C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42u l=0.15u
MN2 S N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42u l=0.15u
MN3 S P n1 VNB sky130_fd_pr__nfet_01v8 w=0.42u l=0.15u
MN4 n1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42u l=0.15u
MP0 N P p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42u l=0.15u
MP1 p1 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42u l=0.15u
MP2 S N p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u
MP3 p2 P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.53u l=0.15u
MP4 p2 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.54u l=0.15u
.ends
"""


def write(tmp_path, text, name="cell.sp"):
    path = tmp_path / name
    path.write_text(text)
    return path


def recorded(tmp_path, text, cell):
    """A record holding the search result of the netlist."""
    netlist = read_netlist(write(tmp_path, text), cell)
    data = {"engine": "gdstk", "arrangement": record.arrangement(draw.arrange(netlist), draw.search_bounds())}
    path = tmp_path / f"{cell}.json"
    record.write(data, path)
    return path


def built(tmp_path, text=GRYI, cell="itc_gryi_1"):
    out = tmp_path / "cell.gds"
    _, layout = draw.build(write(tmp_path, text), cell, out, recorded(tmp_path, text, cell))
    return layout, gdstk.read_gds(str(out)).cells[0]


def polygons(cell, layer, datatype):
    return [p for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]


# ------------------------------------------------------------------
# layout netlist
# ------------------------------------------------------------------

def test_garbled_line_fails(tmp_path):
    text = GRYI.replace("MN2 n1 GJ VGND VNB", "MN2 n1 GJ VGND")
    with pytest.raises(LayoutError, match=r"cell.sp:5: cannot read device line"):
        read_netlist(write(tmp_path, text), "itc_gryi_1")


@pytest.mark.parametrize("old, new", [
    ("w=0.42u", "w=0.415u"),
    ("MP5 p1 GJ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835u",
     "MP5 p1 GJ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.005u"),
    ("MN1 GN PI n1 VNB sky130_fd_pr__nfet_01v8 w=0.65u",
     "MN1 GN PI n1 VNB sky130_fd_pr__nfet_01v8 w=0.655u"),
])
def test_finger_just_outside_bounds_fails(tmp_path, old, new):
    with pytest.raises(LayoutError, match="outside"):
        read_netlist(write(tmp_path, GRYI.replace(old, new)), "itc_gryi_1")


@pytest.mark.parametrize("old, new, message", [
    (".ends\n", "", "no complete .subckt"),
    ("VGND VNB VPB VPWR GN", "VGND VPB VNB VPWR GN", "VGND VNB VPB VPWR"),
    ("MN0 GN GI VGND", "MN0 GN GI VPWR", "wrong rail"),
    ("sky130_fd_pr__nfet_01v8 w=0.42u", "nokit_nfet w=0.42u", "unknown model"),
    ("w=0.42u l=0.15u", "w=0.42u l=0.18u", "not 0.15u"),
    ("w=0.42u", "w=0.4225u", "off the 5 nm grid"),
])
def test_bad_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(LayoutError, match=message):
        read_netlist(write(tmp_path, GRYI.replace(old, new)), "itc_gryi_1")


def test_missing_netlist_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_netlist(tmp_path / "absent.sp", "itc_gryi_1")


# ------------------------------------------------------------------
# drawn cell
# ------------------------------------------------------------------

def test_width_is_whole_sites(tmp_path):
    layout, cell = built(tmp_path)
    (x0, y0), (x1, y1) = polygons(cell, 235, 4)[0].bounding_box()
    assert (x0, y0, round(y1, 3)) == (0, 0, 2.72)
    sites = x1 / 0.46
    assert abs(sites - round(sites)) < 1e-6
    assert round(x1 * 1000) == layout.width


def test_every_finger_is_drawn_once(tmp_path):
    netlist = read_netlist(write(tmp_path, BLKI), "itc_blki_1")
    layout = draw.arrange(netlist)
    drawn = sorted(f.name for column in layout.placement.columns for f in (column.n, column.p) if f)
    assert drawn == sorted(f.name for f in netlist.fingers)


def test_pins_cover_two_track_crossings(tmp_path):
    for text, name in ((GRYI, "itc_gryi_1"), (BLKI, "itc_blki_1")):
        layout, _ = built(tmp_path, text, name)
        found = access.pins(access.top_cell(tmp_path / "cell.gds"))
        assert sorted(found) == sorted(layout.placement.netlist.signals)
        for net, points in found.items():
            assert points is not None and len(points) >= 2, net


def test_met1_is_kept_to_the_rails(tmp_path):
    for text, name in ((GRYI, "itc_gryi_1"), (BLKI, "itc_blki_1")):
        built(tmp_path, text, name)
        assert access.problems(tmp_path / "cell.gds") == []


def test_rails_and_markers_span_the_cell(tmp_path):
    layout, cell = built(tmp_path)
    width = layout.width / 1000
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


def test_no_arrangement_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(route, "route", lambda placement, columns, rounds=0, jumpers=False: None)
    netlist = read_netlist(write(tmp_path, GRYI), "itc_gryi_1")
    with pytest.raises(LayoutError, match="no placement"):
        draw.arrange(netlist, limit=3)


def test_jumpers_are_tried_only_after_li1_and_only_with_inner_nets(tmp_path, monkeypatch):
    tried = []
    monkeypatch.setattr(route, "route", lambda placement, columns, rounds=0, jumpers=False:
                        tried.append(jumpers))
    for text, name in ((GRYI, "itc_gryi_1"), (SUMX, "itc_sumx_1")):
        tried.clear()
        with pytest.raises(LayoutError, match="nor with met1 jumpers"):
            draw.arrange(read_netlist(write(tmp_path, text), name), limit=2, per_width=1)
        assert tried[0] is False
        assert (True in tried) == (name == "itc_sumx_1")
