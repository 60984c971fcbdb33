# ------------------------------------------------------------------
# test_netlist.py : schematic and layout netlist views
# ------------------------------------------------------------------

import re

import pytest

from itty_carry import catalog, netlist

CELLS = catalog.load()
SIZED = [name for name, cell in CELLS.items() if cell.sized]


def devices(text):
    rows = []
    for line in text.splitlines():
        if line[:1] == "M":
            name, drain, gate, source, bulk, model, width, length = line.split()
            rows.append((name, drain, gate, source, bulk, model,
                         float(re.sub(r"[wu=]", "", width)), length))
    return rows


@pytest.mark.parametrize("name", SIZED)
def test_schematic_ports_and_models(name):
    cell = CELLS[name]
    text = netlist.schematic(cell)
    assert text.splitlines()[0].startswith(f"* {name} schematic, written by python -m itty_carry.netlist")
    header = next(line for line in text.splitlines() if line.startswith(".SUBCKT"))
    assert header.split()[2:] == cell.inputs + ["VGND", "VNB", "VPB", "VPWR"] + cell.outputs
    for row in devices(text):
        assert row[5] in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
        assert row[4] == ("VNB" if row[5].endswith("nfet_01v8") else "VPB")
        assert row[7] == "l=0.15"


@pytest.mark.parametrize("name", SIZED)
def test_layout_netlist_has_one_line_a_finger(name):
    cell = CELLS[name]
    schematic = devices(netlist.schematic(cell))
    layout = devices(netlist.layout_netlist(cell))
    assert len(layout) == sum(d.fingers for d in cell.devices())
    for _, drain, gate, source, bulk, model, width, _ in schematic:
        fingers = [row[6] for row in layout if row[1:6] == (drain, gate, source, bulk, model)]
        assert sum(fingers) == pytest.approx(width)


def test_first_cell_stack_order():
    rows = devices(netlist.layout_netlist(CELLS["itc_gryi_1"]))
    stack = [(row[1], row[2], row[3]) for row in rows if row[0].startswith("MN")]
    assert stack == [("GN", "GI", "VGND"), ("GN", "PI", "n1"), ("n1", "GJ", "VGND")]


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(SystemExit) as exit:
        netlist.main(["nokit_inv_1", "--build", str(tmp_path)])
    assert exit.value.code != 0


def test_unsized_cell_fails(tmp_path):
    unsized = next(name for name, cell in CELLS.items() if not cell.sized)
    with pytest.raises(SystemExit) as exit:
        netlist.main([unsized, "--build", str(tmp_path)])
    assert exit.value.code != 0


def test_bad_catalogue_is_one_line(tmp_path):
    bad = tmp_path / "catalog.toml"
    text = catalog.CATALOG.read_text()
    start = text.index("[cell.itc_gryi_1]")
    bad.write_text(text[:start] + text[start:].replace("GI = { w = 0.42, nf = 1 }", "GI = { nf = 1 }", 1))
    with pytest.raises(SystemExit) as exit:
        netlist.main(["itc_gryi_1", "--build", str(tmp_path), "--catalog", str(bad)])
    message = str(exit.value.code)
    assert message == "netlist: itc_gryi_1: stages.GN.nfet.GI.w: missing"
    assert "\n" not in message and "Traceback" not in message
