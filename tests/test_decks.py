# ------------------------------------------------------------------
# test_decks.py : signoff's rise/fall ratio decks
# ------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from itty_carry import bench, catalog, decks, kitchar, liberty, spice

ROOT = Path(__file__).resolve().parent.parent
CELLS = catalog.load()
LIBRARY = tomllib.loads((ROOT / "signoff" / "itc.toml").read_text())["library"]["cells"]


def printed(text):
    return re.findall(r"^print (\S+)$", text, re.M)


# ------------------------------------------------------------------
# decks and rows
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", LIBRARY)
def test_one_ratio_an_arc_of_the_liberty(name):
    cell = CELLS[name]
    library = liberty.load(ROOT / "lib" / "tt" / f"{name}.lib")
    arcs = {f"ratio_{timing.attributes['related_pin']}_{pin.name}"
            for pin in library.one("cell", name).find("pin") for timing in pin.find("timing")}
    assert set(printed(decks.ratio_deck(cell))) == arcs


def test_committed_rows_name_every_printed_ratio():
    config = tomllib.loads((ROOT / "signoff" / decks.CONFIG).read_text())
    benches = {entry["name"]: ROOT / entry["deck"] for entry in config["bench"]}
    assert set(benches) == {f"ratio_{name}" for name in LIBRARY}
    figures = {row["figure"] for row in config["spec"]}
    assert figures == {f"{bench_name}.{figure}" for bench_name, path in benches.items()
                       for figure in printed(path.read_text())}
    assert all((row["min"], row["max"]) == (0.85, 1.15) for row in config["spec"])
    assert not any("corners" in row or "stretch" in row for row in config["spec"])


def test_slowest_state_of_each_edge_sets_the_ratio():
    found = bench.probes(CELLS["itc_gryi_1"])
    table = decks.arc_probes(found)
    assert table["GI->GN"] == {"rise": [1, 3, 5], "fall": [0, 2, 4]}
    lines = decks.slowest("slow_rise", table["GI->GN"]["rise"])
    assert lines == ["let slow_rise = d1", "if d3 gt slow_rise", "  let slow_rise = d3", "end",
                     "if d5 gt slow_rise", "  let slow_rise = d5", "end"]


def test_deck_uses_the_drive_two_load():
    assert ".param load = 0.00800574p" in decks.ratio_deck(CELLS["itc_gryi_2"])
    assert ".param load = 0.00608965p" in decks.ratio_deck(CELLS["itc_gryi_1"])


def test_arc_without_one_edge_fails():
    probe = spice.Probe(spice.Event("A", "rise", (), (("Y", "fall"),)), "Y")
    with pytest.raises(bench.BenchError, match="no rise probe"):
        decks.arc_probes([probe])


# ------------------------------------------------------------------
# catalogue entries
# ------------------------------------------------------------------

def test_missing_catalogue_entry_fails(tmp_path):
    with pytest.raises(SystemExit) as exit:
        decks.main(["itc_gryi_1", "itc_nokit_1", "--build", str(tmp_path)])
    assert "itc_nokit_1" in str(exit.value.code)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("old, new", [
    ('GN = "!(GI | PI & GJ)"', 'GN = "!(GI | PI & )"'),
    ('inputs   = ["GI", "PI", "GJ"]', 'inputs   = "GI"'),
])
def test_garbled_catalogue_entry_fails(tmp_path, old, new):
    text = catalog.CATALOG.read_text()
    assert old in text
    path = tmp_path / "catalog.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SystemExit) as exit:
        decks.main(["itc_gryi_1", "--catalog", str(path), "--build", str(tmp_path / "decks")])
    assert "decks: " in str(exit.value.code)
    assert not (tmp_path / "decks").exists()


# ------------------------------------------------------------------
# a plain inverter beside its Liberty
# ------------------------------------------------------------------

INVERTER = "sky130_fd_sc_hd__inv_1"


def test_inverter_ratio_beside_its_liberty(tmp_path):
    kit = kitchar.kit_liberty()
    kitchar.extract([INVERTER], 1)
    netlist = ROOT / kitchar.netlist(INVERTER)
    cell = kitchar.kit_cell(INVERTER, kitchar.kit_pins(kit, INVERTER), kitchar.subckt_ports(netlist, INVERTER))
    corner = bench.typical()
    wrapper = [f"* {INVERTER} ratio at {corner.name}", f".lib {spice.models()} {corner.process}",
               f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f".include {netlist}",
               ".include deck.sp", ".end"]
    (tmp_path / "deck.sp").write_text(decks.ratio_deck(cell))
    result = spice.run(tmp_path, "run.sp", "\n".join(wrapper) + "\n")
    (ratio,) = [float(value) for value in re.findall(r"^ratio_a_y = (\S+)$", result.output, re.M | re.I)]

    # the mid-table entries of the project's own Liberty of the same cell
    tables = liberty.arc_tables(liberty.load(ROOT / "reports" / "kitchar" / "tt" / f"{INVERTER}.lib"),
                                INVERTER, "A", "Y")
    middle = spice.MIDDLE
    expected = tables["cell_rise"][middle][middle] / tables["cell_fall"][middle][middle]
    assert ratio == pytest.approx(expected, rel=0.02), (ratio, expected)
    assert abs(ratio - 1) > 0.1, "an inverter this unbalanced shows an exchanged edge"
