# ------------------------------------------------------------------
# test_ratios.py : extracted rise/fall ratios at each corner
# ------------------------------------------------------------------

import pytest

from itty_carry import catalog, ratios, size

CELL = catalog.load()["itc_gryi_1"]
EXTRACTED = """\
* itc_gryi_1, extracted
.subckt itc_gryi_1 GI PI GJ VGND VNB VPB VPWR GN
X0 GN GI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""


def test_corners_are_the_specifications():
    found = ratios.corners()
    assert [(c.name, c.process, c.vdd, c.temp) for c in found] == [
        ("tt", "tt", 1.80, 25), ("ss", "ss", 1.60, 100)]


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(size.BenchError, match="cannot read"):
        ratios.corners(tmp_path / "absent.toml")
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[corner]]\nname = \"tt\"\nvdd = \n")
    with pytest.raises(size.BenchError, match="cannot read"):
        ratios.corners(garbled)
    garbled.write_text("[[corner]]\nname = \"tt\"\n")
    with pytest.raises(size.BenchError, match="cannot read"):
        ratios.corners(garbled)


def test_extracted_subcircuit_is_read(tmp_path):
    path = tmp_path / "itc_gryi_1.spice"
    path.write_text(EXTRACTED)
    assert ratios.circuit(path, CELL)[0].startswith(".subckt itc_gryi_1 GI PI GJ")


@pytest.mark.parametrize("old, new", [
    ("GI PI GJ VGND", "PI GI GJ VGND"),
    (".subckt itc_gryi_1", ".subckt itc_gryi_2"),
    (".ends\n", ""),
])
def test_wrong_or_cut_subcircuit_fails(tmp_path, old, new):
    path = tmp_path / "itc_gryi_1.spice"
    path.write_text(EXTRACTED.replace(old, new))
    with pytest.raises(size.BenchError):
        ratios.circuit(path, CELL)


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(size.BenchError, match="cannot read"):
        ratios.circuit(tmp_path / "absent.spice", CELL)


@pytest.mark.parametrize("rise, within", [(115.0, "yes"), (115.02, "no"), (85.0, "yes"), (84.99, "no")])
def test_rows_judge_the_band_at_its_edges(rise, within):
    event = size.Event("GI", "GN", (), "fall", "rise")
    row = ratios.rows(CELL, size.TT, [size.Arc("GI->GN", rise * 1e-12, event, 100e-12, event)])
    assert row[0].endswith(f",{within}")
    assert row[0].startswith("itc_gryi_1,tt,GI->GN,")
