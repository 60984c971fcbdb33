# ------------------------------------------------------------------
# test_catalog.py : catalogue logic and finger bounds
# ------------------------------------------------------------------

import itertools

import pytest

from itty_carry import catalog

CELLS = catalog.load()

TWELVE = ["itc_pgn_1", "itc_blki_1", "itc_blki_2", "itc_blkn_1", "itc_blkn_2", "itc_gryi_1",
          "itc_gryi_2", "itc_gryn_1", "itc_gryn_2", "itc_sumx_1", "itc_majn_1", "itc_majn_2"]


def connected(devices, start, end, on):
    reached = {start}
    grown = True
    while grown:
        grown = False
        for gate, top, bottom in devices:
            if on(gate) and (top in reached) != (bottom in reached):
                reached |= {top, bottom}
                grown = True
    return end in reached


def switch_level(stage, nets):
    counter = itertools.count(1)
    down = catalog.network(stage.pulldown, "OUT", "VGND", lambda: f"n{next(counter)}")
    up = catalog.network(stage.pullup, "OUT", "VPWR", lambda: f"p{next(counter)}")
    return (connected(down, "OUT", "VGND", lambda gate: nets[gate] == 1),
            connected(up, "OUT", "VPWR", lambda gate: nets[gate] == 0))


# ------------------------------------------------------------------
# logic
# ------------------------------------------------------------------

def test_twelve_cells():
    assert sorted(CELLS) == sorted(TWELVE)


@pytest.mark.parametrize("name", TWELVE)
def test_stages_compose_to_function(name):
    cell = CELLS[name]
    for vector in cell.vectors():
        nets = cell.evaluate_stages(vector)
        for pin, equation in cell.function.items():
            assert nets[pin] == equation.value(vector), (pin, vector)


@pytest.mark.parametrize("name", TWELVE)
def test_transistor_networks_drive_every_stage(name):
    cell = CELLS[name]
    for vector in cell.vectors():
        nets = cell.evaluate_stages(vector)
        for stage in cell.stages:
            down, up = switch_level(stage, nets)
            assert down != up, (stage.output, vector)
            assert nets[stage.output] == int(up), (stage.output, vector)


def test_drive_two_doubles_widths():
    for name in ("itc_gryi_2",):
        one = CELLS[name.replace("_2", "_1")].devices()
        two = CELLS[name].devices()
        assert [(d.width * 2, d.fingers * 2) for d in one] == [(d.width, d.fingers) for d in two]


# ------------------------------------------------------------------
# finger bounds
# ------------------------------------------------------------------

def test_first_cell_is_sized():
    assert CELLS["itc_gryi_1"].sized


@pytest.mark.parametrize("name", [n for n in TWELVE if CELLS[n].sized])
def test_fingers_within_bounds(name):
    assert catalog.check_fingers(CELLS[name]) == []


def resized(kind, width, fingers=1):
    cell = catalog.load()["itc_gryi_1"]
    table = cell.stages[0].nfet if kind == "n" else cell.stages[0].pfet
    table["GI"] = {"w": width, "nf": fingers}
    return cell


@pytest.mark.parametrize("kind, width, fingers, faults", [
    ("n", 0.42, 1, 0), ("n", 0.415, 1, 1), ("n", 0.65, 1, 0), ("n", 0.655, 1, 1),
    ("p", 1.00, 1, 0), ("p", 1.005, 1, 1), ("p", 0.415, 1, 1),
    ("n", 0.845, 2, 0), ("n", 0.835, 2, 1), ("n", 1.305, 2, 1),
])
def test_finger_limits(kind, width, fingers, faults):
    assert len(catalog.check_fingers(resized(kind, width, fingers))) == faults


def test_unequal_fold_on_grid():
    cell = resized("n", 0.845, 2)
    device = next(d for d in cell.devices() if d.gate == "GI" and d.kind == "n")
    assert cell.fingers(device) == [0.425, 0.42]


def test_width_off_grid_fails():
    cell = resized("n", 0.4321)
    with pytest.raises(catalog.CatalogError):
        catalog.check_fingers(cell)


# ------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------

def variant(tmp_path, table, old, new):
    text = catalog.CATALOG.read_text()
    start = text.index(f"[{table}]")
    assert old in text[start:]
    path = tmp_path / "catalog.toml"
    path.write_text(text[:start] + text[start:].replace(old, new, 1))
    return path


def refused(path):
    with pytest.raises(catalog.CatalogError) as error:
        catalog.load(path)
    message = str(error.value)
    assert "\n" not in message
    return message


def test_missing_catalogue_fails(tmp_path):
    assert refused(tmp_path / "none.toml").startswith("cannot read")


def test_garbled_catalogue_fails(tmp_path):
    path = tmp_path / "catalog.toml"
    path.write_text(catalog.CATALOG.read_text().replace("[cell.itc_gryi_1]", "[cell.itc_gryi_1"))
    assert refused(path).startswith("cannot read")


def test_library_key_missing_fails(tmp_path):
    path = variant(tmp_path, "library", "min_finger  = 0.42\n", "")
    assert refused(path) == "library: min_finger: missing"


def test_library_key_unknown_fails(tmp_path):
    path = variant(tmp_path, "library", "min_finger  = 0.42\n", "min_finger  = 0.42\nmax_finger  = 1\n")
    assert refused(path) == "library: max_finger: unknown key"


GI_NFET = "GI = { w = 0.42, nf = 1 }"
GI_PFET = "GI = { w = 4.00, nf = 4 }"


@pytest.mark.parametrize("cell, old, new, key", [
    ("itc_blki_1", "nfet = { GI",               "nfet = 3, x = { GI",            "stages.GN.nfet"),
    ("itc_blki_1", 'logic = "!(GI | PI & GJ)"', 'logic = "!(GI | PI & )"',       "stages.GN.logic"),
    ("itc_blki_1", 'GN = "!(GI | PI & GJ)"',    'GN = "!(GI | PI & GJ"',         "function.GN"),
    ("itc_gryi_1", GI_NFET,                     "GI = { nf = 1 }",               "stages.GN.nfet.GI.w"),
    ("itc_gryi_1", GI_NFET,                     "GI = { w = 0.42 }",             "stages.GN.nfet.GI.nf"),
    ("itc_gryi_1", GI_NFET,                     "GI = { w = 0.42, nf = 1.5 }",   "stages.GN.nfet.GI.nf"),
    ("itc_gryi_1", GI_NFET,                     "GI = { w = 0.20, nf = 1 }",     "stages.GN.nfet.GI.w"),
    ("itc_gryi_1", GI_NFET,                     "GI = { w = 0.4321, nf = 1 }",   "stages.GN.nfet.GI.w"),
    ("itc_gryi_2", '"itc_gryi_1"',              '"itc_none_1"',                  "base"),
    ("itc_gryi_1", "release  = 1",              "release  = 1\nnotes = 2",      "notes"),
    ("itc_gryi_2", "release = 2",               "release = 2\nstages = []",     "stages"),
    ("itc_gryi_1", 'output = "GN",',            'output = "GN", netwrk = "x",',  "stages.GN.netwrk"),
    ("itc_gryi_1", GI_NFET,                     "GI = { w = 0.42, nf = 1, l = 1 }", "stages.GN.nfet.GI.l"),
    ("itc_gryi_1", GI_NFET,                     "GI = { w = 0.42, nf = 1 }, PJ = { w = 0.42, nf = 1 }",
     "stages.GN.nfet.PJ"),
    ("itc_gryi_1", GI_PFET + ", ",              "",                              "stages.GN.pfet.GI"),
])
def test_bad_entry_names_cell_and_key(tmp_path, cell, old, new, key):
    assert refused(variant(tmp_path, f"cell.{cell}", old, new)).startswith(f"{cell}: {key}: ")


def test_narrow_finger_message(tmp_path):
    path = variant(tmp_path, "cell.itc_gryi_1", GI_NFET, "GI = { w = 0.20, nf = 1 }")
    assert refused(path) == "itc_gryi_1: stages.GN.nfet.GI.w: finger 0.2 um lies outside 0.42 to 0.65 um"


@pytest.mark.parametrize("kind, old, width, loads", [
    ("nfet", GI_NFET, 0.42,  True),
    ("nfet", GI_NFET, 0.415, False),
    ("nfet", GI_NFET, 0.65,  True),
    ("nfet", GI_NFET, 0.655, False),
    ("pfet", GI_PFET, 1.00,  True),
    ("pfet", GI_PFET, 1.005, False),
])
def test_single_finger_limits(tmp_path, kind, old, width, loads):
    path = variant(tmp_path, "cell.itc_gryi_1", old, f"GI = {{ w = {width}, nf = 1 }}")
    if loads:
        stage = catalog.load(path)["itc_gryi_1"].stages[0]
        assert getattr(stage, kind)["GI"] == {"w": width, "nf": 1}
    else:
        assert refused(path).startswith(f"itc_gryi_1: stages.GN.{kind}.GI.w: finger {width} um lies outside")


def test_entry_without_stages_fails(tmp_path):
    path = tmp_path / "catalog.toml"
    stages = 'stages   = [\n  { output = "G", logic = "!(GI_N & (PI_N | GJ_N))" },\n]\n'
    text = catalog.CATALOG.read_text()
    assert stages in text
    path.write_text(text.replace(stages, ""))
    with pytest.raises(catalog.CatalogError):
        catalog.load(path)


@pytest.mark.parametrize("text", ["!(A & )", "!(A $ B)", "!(A & B", "A B"])
def test_garbled_equation_fails(text):
    with pytest.raises(catalog.CatalogError):
        catalog.parse(text)


def test_stage_that_does_not_invert_fails():
    stage = catalog.Stage("Y", catalog.parse("A & B"), False)
    with pytest.raises(catalog.CatalogError):
        stage.pulldown


def test_stage_loop_fails():
    cell = catalog.load()["itc_sumx_1"]
    cell.stages[0].logic = catalog.parse("!(P | S)")
    with pytest.raises(catalog.CatalogError):
        cell.evaluate_stages({"P": 0, "C": 0})


def test_unsized_gate_fails():
    cell = catalog.load()["itc_gryi_1"]
    del cell.stages[0].pfet["GJ"]
    with pytest.raises(catalog.CatalogError):
        cell.devices()
