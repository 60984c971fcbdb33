# ------------------------------------------------------------------
# test_area.py : cell area against signoff and the kit
# ------------------------------------------------------------------

import json
import os
from pathlib import Path

import pytest

from itty_carry import area, catalog

CELL = catalog.load()["itc_gryi_1"]
LIBERTY = Path(os.environ.get("PDK_ROOT", "")) / area.KIT_LIBERTY


def files(tmp_path, width="3.680", figure=10.0096):
    lef = tmp_path / "lef"
    lef.mkdir()
    (lef / "itc_gryi_1.lef").write_text(
        f"MACRO itc_gryi_1\n  CLASS CORE ;\n  SIZE {width} BY 2.720 ;\nEND itc_gryi_1\n")
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"itc_gryi_1.area_um2": figure}}))
    return lef, report


def test_area_by_hand(tmp_path):
    lef, report = files(tmp_path)
    (row,) = area.table([CELL], lef, report, LIBERTY)
    assert row[:3] == ("itc_gryi_1", 8, 10.0096)


def test_kit_area_read_by_hand():
    # sky130_fd_sc_hd__a21oi_1: area 5.0048 in the kit's tt Liberty, 4 sites;
    # a21oi_2 writes two spaces after its colon: 8.7584, 7 sites
    assert area.kit_area(LIBERTY, "sky130_fd_sc_hd__a21oi_1") == 5.0048
    assert area.kit_area(LIBERTY, "sky130_fd_sc_hd__a21oi_2") == 8.7584


def test_kit_area_stays_in_its_own_cell(tmp_path):
    liberty = tmp_path / "kit.lib"
    liberty.write_text('cell ("a_1") {\n  pin (A) { }\n}\ncell ("b_1") {\n  area : 2.5;\n}\n')
    with pytest.raises(area.AreaError, match="no area for a_1"):
        area.kit_area(liberty, "a_1")
    assert area.kit_area(liberty, "b_1") == 2.5


@pytest.mark.parametrize("width", ["3.690", "3.670"])
def test_width_off_the_site_grid_fails(tmp_path, width):
    lef, report = files(tmp_path, width=width)
    with pytest.raises(area.AreaError):
        area.table([CELL], lef, report, LIBERTY)


@pytest.mark.parametrize("figure", [10.0107, 10.0085])
def test_signoff_area_just_apart_fails(tmp_path, figure):
    lef, report = files(tmp_path, figure=figure)
    with pytest.raises(area.AreaError):
        area.table([CELL], lef, report, LIBERTY)


@pytest.mark.parametrize("figure", [10.0105, 10.0087])
def test_signoff_area_just_within_passes(tmp_path, figure):
    lef, report = files(tmp_path, figure=figure)
    assert area.table([CELL], lef, report, LIBERTY)[0][1] == 8


def test_missing_and_garbled_inputs_fail(tmp_path):
    lef, report = files(tmp_path)
    report.write_text("{")
    with pytest.raises(area.AreaError):
        area.table([CELL], lef, report, LIBERTY)
    with pytest.raises(area.AreaError):
        area.table([CELL], tmp_path / "none", report, LIBERTY)
    (lef / "itc_gryi_1.lef").write_text("MACRO itc_gryi_1\n  SIZE 3.68 BY ;\nEND itc_gryi_1\n")
    with pytest.raises(area.AreaError):
        area.lef_size(lef / "itc_gryi_1.lef", "itc_gryi_1")
    with pytest.raises(area.AreaError):
        area.kit_area(LIBERTY, "sky130_fd_sc_hd__nokit_1")


def test_drive_two_kit_cells_stand_beside(tmp_path):
    cells = catalog.load()
    lef, report = files(tmp_path)
    double = area.drive_two(cells, CELL)
    assert double.name == "itc_gryi_2"
    (row,) = area.table([CELL], lef, report, LIBERTY, {CELL.name: double})
    assert row[4] == [("sky130_fd_sc_hd__a21oi_2", 8.7584)]
    assert area.drive_two(cells, double) is None
