# ------------------------------------------------------------------
# test_liberty.py : Liberty writer, reader and committed tables
# ------------------------------------------------------------------

import csv
import re
from pathlib import Path

import pytest

from itty_carry import catalog, liberty, spice

ROOT = Path(__file__).resolve().parent.parent
CELLS = catalog.load()
LIBRARY = ["itc_pgn_1", "itc_blki_1", "itc_blkn_1", "itc_gryi_1", "itc_sumx_1"]
EXCHANGE = ROOT / "tests" / "faults" / "rise_fall_exchange.patch"


def raw_tables(cell):
    """Raw tables of a 2 by 2 grid, each entry telling its arc, edge and point."""
    grid = [[0.1, 0.2], [0.3, 0.4]]

    def table(offset):
        return [[value + offset for value in row] for row in grid]

    arcs = []
    for output in cell.outputs:
        for number, pin in enumerate(cell.support(output)):
            arcs.append({
                "pin": pin, "output": output, "sense": "negative_unate",
                "rise": {"delay": table(number), "transition": table(number + 10), "state": grid},
                "fall": {"delay": table(number + 20), "transition": table(number + 30), "state": grid},
                "power": [{"when": "", "rise": table(number + 40), "fall": table(number + 50)}],
            })
    return {
        "cell": cell.name,
        "corner": {"name": "tt", "liberty": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25},
        "slews": [0.01, 0.1], "loads": [0.0005, 0.01],
        "arcs": arcs,
        "capacitance": {pin: {"rise": 0.002, "fall": 0.004} for pin in cell.inputs},
        "leakage": [{"when": spice.state_text(state), "nw": 0.01 * (n + 1)}
                    for n, state in enumerate(spice.states(cell))],
    }


# ------------------------------------------------------------------
# writer and reader
# ------------------------------------------------------------------

def test_written_library_reads_back():
    cell = CELLS["itc_gryi_1"]
    library = liberty.read(liberty.write(cell, raw_tables(cell), 15.0144, "raw.json"))
    assert library.name == "itc_gryi_1__tt_025C_1v80"
    body = library.one("cell", "itc_gryi_1")
    assert float(body.attributes["area"]) == pytest.approx(15.0144)
    assert float(body.attributes["cell_leakage_power"]) == pytest.approx(0.045)
    pins = {pin.name: pin for pin in body.find("pin")}
    assert float(pins["GI"].attributes["capacitance"]) == pytest.approx(0.003)
    assert pins["GN"].attributes["function"] == "!(GI|(PI&GJ))"
    tables = liberty.arc_tables(library, "itc_gryi_1", "PI", "GN")
    assert tables["cell_rise"] == [[1.1, 1.2], [1.3, 1.4]]
    assert tables["cell_fall"] == [[21.1, 21.2], [21.3, 21.4]]
    assert tables["fall_transition"][1][0] == pytest.approx(31.3)


def test_power_groups_keep_their_condition():
    cell = CELLS["itc_pgn_1"]
    raw = raw_tables(cell)
    arc = next(a for a in raw["arcs"] if (a["pin"], a["output"]) == ("A", "PN"))
    arc["power"] = [{"when": "!B", "rise": [[1, 2], [3, 4]], "fall": [[5, 6], [7, 8]]},
                    {"when": "B", "rise": [[9, 10], [11, 12]], "fall": [[13, 14], [15, 16]]}]
    library = liberty.read(liberty.write(cell, raw, 18.768, "raw.json"))
    pin = library.one("cell", "itc_pgn_1").one("pin", "PN")
    groups = [g for g in pin.find("internal_power") if g.attributes["related_pin"] == "A"]
    assert [(g.attributes["when"], liberty.values(g.one("rise_power"))[1][1]) for g in groups] == [
        ("!B", 4.0), ("B", 12.0)]


@pytest.mark.parametrize("text, message", [
    ('library ("x") {\n  cell ("y") {\n    area : 1;\n', "ends inside"),
    ('library ("x") {\n}\n}\n', "text follows"),
    ('cell ("x") {\n}\n', "not library"),
    ('library ("x") {\n  area ; 1;\n}\n', "expected"),
])
def test_broken_liberty_fails(text, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.read(text)


def test_missing_arc_fails():
    cell = CELLS["itc_gryi_1"]
    library = liberty.read(liberty.write(cell, raw_tables(cell), 15.0144, "raw.json"))
    with pytest.raises(liberty.LibertyError, match="0 timing groups"):
        liberty.arc_tables(library, "itc_gryi_1", "PJ", "GN")


def test_missing_raw_tables_fail(tmp_path):
    with pytest.raises(SystemExit) as exit:
        liberty.main(["itc_gryi_1", "--char", str(tmp_path), "--build", str(tmp_path / "lib")])
    assert "cannot read" in str(exit.value.code)


# ------------------------------------------------------------------
# exchange margin
# ------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall, margin", [
    ([[0.100]], [[0.111]], 0.111 - 0.100),
    ([[0.111]], [[0.100]], 0.111 - 0.100),
    ([[0.020]], [[0.030]], 0.010),
])
def test_exchange_margin_in_either_order(rise, fall, margin):
    band = max(0.05 * max(rise[0][0], fall[0][0]), 0.002)
    assert liberty.exchange_margin(rise, fall) == pytest.approx(margin / (2 * band))


@pytest.mark.parametrize("fall, above", [(0.11112, True), (0.11110, False)])
def test_exchange_margin_at_its_limit(fall, above):
    assert (liberty.exchange_margin([[0.1, 0.2]], [[fall, 0.3]]) > 1) is above


def test_exchange_margin_takes_the_least_point():
    assert liberty.exchange_margin([[0.1, 0.2]], [[0.2, 0.201]]) < 0.1
    assert liberty.exchange_margin([[0.2, 0.1]], [[0.201, 0.2]]) < 0.1


@pytest.mark.parametrize("rise, fall", [([], []), ([[0.1]], [[0.1, 0.2]]), ([[0.1], [0.2]], [[0.1]])])
def test_exchange_margin_of_unequal_tables_fails(rise, fall):
    with pytest.raises(liberty.LibertyError):
        liberty.exchange_margin(rise, fall)


# ------------------------------------------------------------------
# committed Liberty
# ------------------------------------------------------------------

def committed(corner, cell):
    return liberty.load(ROOT / "lib" / corner / f"{cell}.lib")


def exchanged_arc():
    match = re.search(r'== \("(\w+)", "(\w+)", "(\w+)"\)', EXCHANGE.read_text())
    assert match, f"{EXCHANGE} names no arc"
    return match.groups()


def test_exchanged_arc_differs_at_every_point_of_one_corner():
    # delay or transition pair, whichever differs the more
    cell, pin, output = exchanged_arc()
    margins = {}
    for corner in ("tt", "ss"):
        tables = liberty.arc_tables(committed(corner, cell), cell, pin, output)
        margins[corner] = max(liberty.exchange_margin(tables["cell_rise"], tables["cell_fall"]),
                              liberty.exchange_margin(tables["rise_transition"], tables["fall_transition"]))
    assert max(margins.values()) > 1, margins


def test_mid_table_ratio_by_hand_matches_the_ratio_bench():
    # two entries of the committed tt Liberty, at the fourth slew and load
    tables = liberty.arc_tables(committed("tt", "itc_gryi_1"), "itc_gryi_1", "PI", "GN")
    by_hand = tables["cell_rise"][3][3] / tables["cell_fall"][3][3]
    with open(ROOT / "reports" / "ratios_extracted.csv") as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                if (row["cell"], row["corner"], row["arc"]) == ("itc_gryi_1", "tt", "PI->GN")]
    assert len(rows) == 1
    assert by_hand == pytest.approx(float(rows[0]["ratio"]), rel=0.02)
    assert abs(by_hand - 1 / float(rows[0]["ratio"])) > 0.02
