# ------------------------------------------------------------------
# test_record.py : recorded arrangements against the catalogue
# ------------------------------------------------------------------

import copy
import subprocess
import tomllib
from pathlib import Path

import pytest

from itty_carry import catalog, netlist
from itty_carry.layout import draw, record, route, search
from itty_carry.layout.read import read_netlist

ROOT = Path(__file__).resolve().parent.parent
RECORDS = sorted((ROOT / "layout" / "records").glob("*.json"))
CELL = "itc_gryi_1"


def layout_netlist(tmp_path, cell):
    path = tmp_path / f"{cell.name}.sp"
    path.write_text(netlist.layout_netlist(cell))
    return read_netlist(path, cell.name)


def committed(name):
    return record.read(ROOT / "layout" / "records" / f"{name}.json")


def catalogue_with(tmp_path, old, new):
    text = catalog.CATALOG.read_text()
    assert text.count(old) == 1
    path = tmp_path / "catalog.toml"
    path.write_text(text.replace(old, new))
    return catalog.load(path)


# ------------------------------------------------------------------
# committed records
# ------------------------------------------------------------------

def test_every_library_cell_has_a_record():
    config = tomllib.loads((ROOT / "signoff" / "itc.toml").read_text())
    assert sorted(p.stem for p in RECORDS) == sorted(config["library"]["cells"])


@pytest.mark.parametrize("path", RECORDS, ids=lambda p: p.stem)
def test_committed_record_matches_the_catalogue(tmp_path, path):
    data = record.read(path)
    assert data["engine"] == "gdstk"
    cell = catalog.load()[path.stem]
    found = layout_netlist(tmp_path, cell)
    placement, width, _ = record.recorded(data, found, path)
    assert width == data["arrangement"]["sites"] * 460
    assert data["arrangement"]["fingers"] == record.finger_counts(found)
    assert data["trial"]["widths"] and len(data["trial"]["widths"]) == 3


def test_a_changed_finger_count_is_stale(tmp_path):
    cells = catalogue_with(tmp_path, "GJ = { w = 2.505, nf = 3 } } },\n]", "GJ = { w = 2.505, nf = 4 } } },\n]")
    found = layout_netlist(tmp_path, cells[CELL])
    assert record.finger_counts(found)["p"] == 10
    with pytest.raises(record.RecordError, match=record.STALE):
        record.recorded(committed(CELL), found, CELL)


def test_a_changed_width_is_stale(tmp_path):
    cells = catalogue_with(tmp_path, "GJ = { w = 2.505, nf = 3 } } },\n]", "GJ = { w = 2.5, nf = 3 } } },\n]")
    with pytest.raises(record.RecordError, match=record.STALE):
        record.recorded(committed(CELL), layout_netlist(tmp_path, cells[CELL]), CELL)


def test_swapped_gates_keep_the_fingerprint(tmp_path):
    text = netlist.layout_netlist(catalog.load()[CELL])
    swapped = []
    for line in text.splitlines():
        words = line.split()
        if line.startswith("M"):
            words[2] = {"PI": "GJ", "GJ": "PI"}.get(words[2], words[2])
        swapped.append(" ".join(words))
    path = tmp_path / "swapped.sp"
    path.write_text("\n".join(swapped) + "\n")
    found = read_netlist(path, CELL)
    assert {f.gate for f in found.fingers if f.name == "MN1"} == {"GJ"}
    record.recorded(committed(CELL), found, CELL)


# ------------------------------------------------------------------
# garbled records
# ------------------------------------------------------------------

def broken(change):
    data = copy.deepcopy(committed(CELL))
    change(data["arrangement"])
    return data


@pytest.mark.parametrize("change, words", [
    (lambda a: a["columns"].__setitem__(0, "MN9 MP0"), "unreadable"),
    (lambda a: a["columns"].__setitem__(0, "MP0 MN0"), "unreadable"),
    (lambda a: a["columns"].__setitem__(0, 7), "unreadable"),
    (lambda a: a["columns"].pop(), "every finger once"),
    (lambda a: a["strips"]["n"].__setitem__(0, "VGND MN0 GN MN1 VGND MN2 n1"), "unreadable"),
    (lambda a: a.__setitem__("sites", "twelve"), "unreadable"),
    (lambda a: a.__setitem__("sites", 11), "more than the 11 recorded"),
    (lambda a: a.pop("strips"), "unreadable"),
])
def test_garbled_arrangement_fails(tmp_path, change, words):
    found = layout_netlist(tmp_path, catalog.load()[CELL])
    with pytest.raises(record.RecordError, match=words):
        record.recorded(broken(change), found, CELL)


def test_record_without_arrangement_is_stale(tmp_path):
    data = committed(CELL)
    del data["arrangement"]
    with pytest.raises(record.RecordError, match=record.STALE):
        record.recorded(data, layout_netlist(tmp_path, catalog.load()[CELL]), CELL)


def test_missing_and_unreadable_records_fail(tmp_path):
    with pytest.raises(record.RecordError, match="no layout record"):
        record.read(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text('{"engine": ')
    with pytest.raises(record.RecordError, match="not readable"):
        record.read(tmp_path / "bad.json")
    (tmp_path / "bare.json").write_text("{}")
    with pytest.raises(record.RecordError, match="no engine"):
        record.read(tmp_path / "bare.json")


# ------------------------------------------------------------------
# make cell and make search
# ------------------------------------------------------------------

def netlist_in_build(tmp_path, cell):
    folder = tmp_path / "build" / "layout" / cell.name
    folder.mkdir(parents=True)
    (folder / f"{cell.name}.sp").write_text(netlist.layout_netlist(cell))
    return folder / f"{cell.name}.sp"


def test_draw_stops_on_a_stale_record(tmp_path, capsys):
    cells = catalogue_with(tmp_path, "GJ = { w = 2.505, nf = 3 } } },\n]", "GJ = { w = 2.505, nf = 4 } } },\n]")
    source = netlist_in_build(tmp_path, cells[CELL])
    path = ROOT / "layout" / "records" / f"{CELL}.json"
    assert draw.main([str(source), CELL, str(tmp_path / "out.gds"), "--record", str(path)]) == 1
    assert "stale layout record, run make search" in capsys.readouterr().err
    assert not (tmp_path / "out.gds").exists()


def test_draw_stops_where_the_recorded_placement_no_longer_routes(tmp_path, monkeypatch):
    monkeypatch.setattr(route, "route", lambda placement, columns, rounds=0, jumpers=False: None)
    found = layout_netlist(tmp_path, catalog.load()[CELL])
    with pytest.raises(record.RecordError, match=f"does not route at 12 sites; {record.STALE}"):
        draw.recorded(found, committed(CELL), CELL)


def test_search_writes_the_committed_and_the_built_record(tmp_path):
    cell = catalog.load()[CELL]
    netlist_in_build(tmp_path, cell)
    folders = {name: tmp_path / name for name in ("committed", "built")}
    base = committed(CELL)
    stale = copy.deepcopy(base)
    stale["arrangement"]["sites"] = 30
    for name, folder in folders.items():
        record.write(base if name == "committed" else stale, folder / f"{CELL}.json")

    search.search(CELL, tmp_path / "build", folders["committed"], folders["built"])
    for folder in folders.values():
        assert record.read(folder / f"{CELL}.json") == base


def test_search_needs_a_record(tmp_path):
    netlist_in_build(tmp_path, catalog.load()[CELL])
    with pytest.raises(record.RecordError, match="run make trial"):
        search.search(CELL, tmp_path / "build", tmp_path / "committed", tmp_path / "built")


def test_a_failed_cell_leaves_no_build_files():
    # itc_gryi_2 has widths but no layout record, so make cell fails after its netlists are written
    result = subprocess.run(["make", "--no-print-directory", "cell", "CELL=itc_gryi_2"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no layout record" in result.stderr
    for path in ("build/cells/itc_gryi_2.cdl", "build/layout/itc_gryi_2", "build/gds/itc_gryi_2.gds",
                 "build/lef/itc_gryi_2.lef", "build/mag/itc_gryi_2.mag"):
        assert not (ROOT / path).exists(), path
