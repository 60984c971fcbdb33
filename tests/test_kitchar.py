# ------------------------------------------------------------------
# test_kitchar.py : kit cells read from the kit's Liberty
# ------------------------------------------------------------------

import itertools
import os
import subprocess
from pathlib import Path

import pytest

from itty_carry import area, kitchar, liberty, spice

ROOT     = Path(__file__).resolve().parent.parent
KIT      = Path(os.environ.get("PDK_ROOT", "")) / area.KIT_LIBERTY
OWN      = ROOT / "reports" / "kitchar" / "tt" / "sky130_fd_sc_hd__a21oi_1.lib"
SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]


def ports(name):
    pins = kitchar.kit_pins(KIT, name)
    return pins, pins.inputs + SUPPLIES + list(pins.functions)


# ------------------------------------------------------------------
# pins and functions
# ------------------------------------------------------------------

KIT_CELLS = {
    "sky130_fd_sc_hd__a21oi_1": (["A1", "A2", "B1"], {"Y": "(!A1&!B1) | (!A2&!B1)"}, 5.0048,
                                 {"Y": lambda a1, a2, b1: not ((a1 and a2) or b1)}),
    "sky130_fd_sc_hd__ha_1":    (["A", "B"], {"COUT": "(A&B)", "SUM": "(A&!B) | (!A&B)"}, 12.512,
                                 {"COUT": lambda a, b: a and b, "SUM": lambda a, b: a != b}),
    "sky130_fd_sc_hd__maj3_1":  (["A", "B", "C"], {"X": "(A&B) | (A&C) | (B&C)"}, 10.0096,
                                 {"X": lambda a, b, c: a + b + c >= 2}),
}


@pytest.mark.parametrize("name", KIT_CELLS)
def test_kit_pins_read_by_hand(name):
    inputs, functions, cell_area, truth = KIT_CELLS[name]
    pins, order = ports(name)
    assert pins.inputs == inputs
    assert pins.functions == functions
    assert pins.area == cell_area

    cell = kitchar.kit_cell(name, pins, order)
    assert cell.ports == inputs + SUPPLIES + list(functions)
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        for output, rule in truth.items():
            assert cell.function[output].value(dict(zip(inputs, bits))) == int(rule(*bits)), (output, bits)


def test_cell_list_is_the_carry_set_in_order():
    short = [name.removeprefix("sky130_fd_sc_hd__") for name in kitchar.CELLS]
    assert short == ["a21oi_1", "a21oi_2", "o21ai_1", "o21ai_2", "nand2_1", "nand2_2", "nor2_1", "nor2_2",
                     "maj3_1", "maj3_2", "xor2_1", "ha_1", "inv_1", "buf_2"]


# ------------------------------------------------------------------
# unreadable kit
# ------------------------------------------------------------------

def test_missing_cell_fails():
    with pytest.raises(kitchar.KitError, match="sky130_fd_sc_hd__nokit_1: .*no cell"):
        kitchar.kit_pins(KIT, "sky130_fd_sc_hd__nokit_1")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(kitchar.KitError, match="sky130_fd_sc_hd__a21oi_1: cannot read"):
        kitchar.kit_pins(tmp_path / "none.lib", "sky130_fd_sc_hd__a21oi_1")


def test_cut_short_group_fails(tmp_path):
    group = area.kit_group(KIT, "sky130_fd_sc_hd__a21oi_1")
    liberty_file = tmp_path / "kit.lib"
    liberty_file.write_text('library ("kit") {\n' + group[:len(group) // 2])
    with pytest.raises(kitchar.KitError, match="sky130_fd_sc_hd__a21oi_1: .*cut short"):
        kitchar.kit_pins(liberty_file, "sky130_fd_sc_hd__a21oi_1")


@pytest.mark.parametrize("function", ["(!A1 !B1) | (!A2&!B1)", "(A1'B1') + (A2'B1')", "(!A1&!B1) |", ""])
def test_unreadable_function_fails(tmp_path, function):
    group = area.kit_group(KIT, "sky130_fd_sc_hd__a21oi_1")
    kit_text = '"(!A1&!B1) | (!A2&!B1)"'
    assert group.count(kit_text) == 1
    liberty_file = tmp_path / "kit.lib"
    liberty_file.write_text('library ("kit") {\n' + group.replace(kit_text, f'"{function}"') + "\n}\n")
    with pytest.raises(kitchar.KitError, match="sky130_fd_sc_hd__a21oi_1: output Y"):
        kitchar.kit_pins(liberty_file, "sky130_fd_sc_hd__a21oi_1")


# ------------------------------------------------------------------
# port order
# ------------------------------------------------------------------

def test_port_order_follows_the_netlist(tmp_path):
    netlist = tmp_path / "a21oi_1.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__a21oi_1 B1 A2 A1 VGND VNB VPB VPWR Y\n.ends\n")
    pins, _ = ports("sky130_fd_sc_hd__a21oi_1")
    found = kitchar.subckt_ports(netlist, "sky130_fd_sc_hd__a21oi_1")
    assert kitchar.kit_cell("sky130_fd_sc_hd__a21oi_1", pins, found).inputs == ["B1", "A2", "A1"]


@pytest.mark.parametrize("order", [
    "VGND VNB VPB VPWR A1 A2 B1 Y",
    "A1 A2 B1 VGND VNB VPWR VPB Y",
    "Y A1 A2 B1 VGND VNB VPB VPWR",
    "A1 A2 VGND VNB VPB VPWR B1 Y",
    "A1 A2 B1 VGND VNB VPB VPWR",
])
def test_port_order_out_of_place_fails(tmp_path, order):
    netlist = tmp_path / "a21oi_1.spice"
    netlist.write_text(f".subckt sky130_fd_sc_hd__a21oi_1 {order}\n.ends\n")
    pins, _ = ports("sky130_fd_sc_hd__a21oi_1")
    found = kitchar.subckt_ports(netlist, "sky130_fd_sc_hd__a21oi_1")
    with pytest.raises(kitchar.KitError, match="sky130_fd_sc_hd__a21oi_1: the .subckt ports"):
        kitchar.kit_cell("sky130_fd_sc_hd__a21oi_1", pins, found)


def test_netlist_of_another_cell_fails(tmp_path):
    netlist = tmp_path / "a21oi_1.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__nokit_1 A1 A2 B1 VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(kitchar.KitError, match="no single .subckt sky130_fd_sc_hd__a21oi_1"):
        kitchar.subckt_ports(netlist, "sky130_fd_sc_hd__a21oi_1")


def test_failed_extraction_names_the_cell(monkeypatch):
    printed = "FAIL  sky130_fd_sc_hd__nokit_1: the schematic has no .subckt sky130_fd_sc_hd__nokit_1\n"
    monkeypatch.setattr(kitchar.subprocess, "run",
                        lambda command, **options: subprocess.CompletedProcess(command, 1, printed, ""))
    with pytest.raises(kitchar.KitError, match="^signoff extract: sky130_fd_sc_hd__nokit_1: the schematic"):
        kitchar.extract(["sky130_fd_sc_hd__nokit_1"], 1)


def test_netlist_older_than_the_extraction_fails(monkeypatch):
    monkeypatch.setattr(kitchar.subprocess, "run",
                        lambda command, **options: subprocess.CompletedProcess(command, 0, "", ""))
    with pytest.raises(kitchar.KitError, match="sky130_fd_sc_hd__a21oi_1: signoff extract wrote no"):
        kitchar.extract(["sky130_fd_sc_hd__a21oi_1"], 1)


# ------------------------------------------------------------------
# drive and grid
# ------------------------------------------------------------------

# Every cell of one drive takes the load index of a21oi of that drive, as the
# project's own cells do, though the kit gives nand2 and the rest their own.
@pytest.mark.parametrize("name, drive", [("sky130_fd_sc_hd__nand2_1", 1), ("sky130_fd_sc_hd__nand2_2", 2)])
def test_drive_picks_the_load_index(name, drive):
    pins, order = ports(name)
    cell = kitchar.kit_cell(name, pins, order)
    assert cell.drive == drive
    index = f"sky130_fd_sc_hd__a21oi_{drive}"
    timing = kitchar.kit_library(KIT, index).one("cell", index).one("pin", "Y").find("timing")[0]
    assert list(spice.LOADS[cell.drive]) == pytest.approx(liberty.indices(timing.one("cell_rise"), "index_2"),
                                                          rel=1e-5)


def test_drive_without_a_load_index_fails():
    with pytest.raises(kitchar.KitError, match="sky130_fd_sc_hd__nand2_4: no load index"):
        kitchar.drive("sky130_fd_sc_hd__nand2_4")


# ------------------------------------------------------------------
# beside the kit's own tables
# ------------------------------------------------------------------

def test_a21oi_1_mid_table_rise_is_slower_than_the_kits():
    name, point = "sky130_fd_sc_hd__a21oi_1", (3, 3)
    kit_library = kitchar.kit_library(KIT, name)
    timing = [t for t in kit_library.one("cell", name).one("pin", "Y").find("timing")
              if t.attributes.get("related_pin") == "A1"]
    rise = timing[0].one("cell_rise")
    assert liberty.indices(rise, "index_1")[point[0]] == 0.122474
    assert liberty.indices(rise, "index_2")[point[1]] == 0.00608965

    kit = liberty.arc_tables(kit_library, name, "A1", "Y")["cell_rise"][point[0]][point[1]]
    own = liberty.arc_tables(liberty.load(OWN), name, "A1", "Y")["cell_rise"][point[0]][point[1]]
    difference = own / kit - 1
    assert 0.05 <= difference <= 0.25, \
        f"A1->Y cell_rise at {point}: own {own:.4f} ns, kit {kit:.4f} ns, own slower by {difference:+.1%}"


# ------------------------------------------------------------------
# command
# ------------------------------------------------------------------

def test_missing_cell_stops_the_command_in_one_line():
    with pytest.raises(SystemExit) as stop:
        kitchar.main(["sky130_fd_sc_hd__nokit_1", "--corners", "tt", "--jobs", "1"])
    message = str(stop.value.code)
    assert message.startswith("kitchar: sky130_fd_sc_hd__nokit_1: ") and "\n" not in message


def test_failed_session_stops_the_command_naming_the_cell(tmp_path, monkeypatch):
    def failing(*arguments):
        raise spice.SimulationError("ngspice stopped with code 1")

    # an extracted netlist of the right ports, so that the session is reached
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "sky130_fd_sc_hd__a21oi_1.spice").write_text(
        ".subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setattr(kitchar, "EXTRACTED", extracted)
    monkeypatch.setattr(kitchar, "extract", lambda names, jobs: None)
    monkeypatch.setattr(kitchar, "characterise", failing)
    with pytest.raises(SystemExit) as stop:
        kitchar.main(["sky130_fd_sc_hd__a21oi_1", "--corners", "tt", "--jobs", "1", "--build", str(tmp_path / "kitchar")])
    assert str(stop.value.code) == "kitchar: sky130_fd_sc_hd__a21oi_1 tt: ngspice stopped with code 1"


def test_committed_liberty_names_its_generator():
    # CI's spot check runs another command line, so the line names the generator alone
    first = (ROOT / "reports" / "kitchar" / "ss" / "sky130_fd_sc_hd__a21oi_1.lib").read_text().splitlines()[0]
    assert first == ("/* sky130_fd_sc_hd__a21oi_1__ss_100C_1v60, written by python -m itty_carry.kitchar "
                     "from build/kitchar/ss/sky130_fd_sc_hd__a21oi_1.json */")
