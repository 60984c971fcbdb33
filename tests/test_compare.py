# ------------------------------------------------------------------
# test_compare.py : first-release cells beside their kit cells
# ------------------------------------------------------------------

import pytest

from itty_carry import compare, liberty

GRID = ", ".join(["0.1"] * 7)


def table(kind, value, rows=7):
    body = ", ".join(f'"{", ".join([str(value)] * 7)}"' for _ in range(rows))
    return f'{kind} ("del_1_7_7") {{ index_1("{GRID}"); index_2("{GRID}"); values({body}); }}'


def cell_text(rise=0.2, fall=0.1, drop=None, rows=7):
    groups = {"cell_rise": table("cell_rise", rise, rows), "cell_fall": table("cell_fall", fall, rows),
              "rise_power": table("rise_power", 0.004, rows), "fall_power": table("fall_power", 0.002, rows)}
    groups.pop(drop, None)
    timing = " ".join(groups[k] for k in ("cell_rise", "cell_fall") if k in groups)
    power = " ".join(groups[k] for k in ("rise_power", "fall_power") if k in groups)
    return f'''library ("test") {{
      cell ("itc_test") {{
        area : 5.0; cell_leakage_power : 0.5;
        pin ("A") {{ direction : "input"; capacitance : 0.002; }}
        pin ("B") {{ direction : "input"; capacitance : 0.004; }}
        pin ("Y") {{ direction : "output";
          timing () {{ related_pin : "A"; {timing} }}
          internal_power () {{ related_pin : "A"; {power} }}
        }}
      }}
    }}'''


# ------------------------------------------------------------------
# worst edge
# ------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall, edge", [(0.2, 0.1, "A->Y rise"), (0.1, 0.2, "A->Y fall")])
def test_worst_edge_takes_the_slower_edge_in_either_order(rise, fall, edge):
    found = compare.figures(liberty.read(cell_text(rise, fall)), "itc_test")
    assert (found.worst, found.worst_arc) == (0.2, edge)
    assert found.ratios == [("A->Y", pytest.approx(rise / fall))]


@pytest.mark.parametrize("arcs, worst", [
    ([("A->Y", 0.1, 0.3), ("B->Y", 0.25, 0.2)], (0.3, "A->Y fall")),
    ([("B->Y", 0.25, 0.2), ("A->Y", 0.1, 0.3)], (0.3, "A->Y fall")),
    ([("A->Y", 0.3, 0.1), ("B->Y", 0.2, 0.29)], (0.3, "A->Y rise")),
])
def test_worst_edge_over_arcs(arcs, worst):
    assert compare.worst_edge(arcs) == worst


def test_means_of_pins_and_energy():
    found = compare.figures(liberty.read(cell_text()), "itc_test")
    assert found.capacitance == pytest.approx(0.003)
    assert found.energy == pytest.approx(0.003)
    assert (found.area, found.leakage) == (5.0, 0.5)


# ------------------------------------------------------------------
# missing and garbled tables
# ------------------------------------------------------------------

@pytest.mark.parametrize("drop", ["cell_rise", "cell_fall", "rise_power"])
def test_missing_table_fails(drop):
    with pytest.raises((compare.CompareError, liberty.LibertyError)):
        compare.figures(liberty.read(cell_text(drop=drop)), "itc_test")


def test_short_table_fails():
    with pytest.raises(compare.CompareError, match="mid-table"):
        compare.figures(liberty.read(cell_text(rows=3)), "itc_test")


def test_garbled_table_fails():
    text = cell_text().replace('"0.2, 0.2', '"0.2x, 0.2', 1)
    with pytest.raises((compare.CompareError, liberty.LibertyError)):
        compare.figures(liberty.read(text), "itc_test")


def test_no_arc_fails():
    with pytest.raises(compare.CompareError, match="no timing arc"):
        compare.worst_edge([])


# ------------------------------------------------------------------
# the kit's own index
# ------------------------------------------------------------------

@pytest.mark.parametrize("at, value", [(0.001, 10.0), (0.002, 15.0), (0.003, 20.0)])
def test_interpolation_between_points(at, value):
    assert compare.interpolate([0.001, 0.003, 0.005], [10.0, 20.0, 40.0], at) == pytest.approx(value)


@pytest.mark.parametrize("at", [0.0009, 0.0051])
def test_point_outside_the_index_fails(at):
    with pytest.raises(compare.CompareError, match="outside"):
        compare.interpolate([0.001, 0.003, 0.005], [10.0, 20.0, 40.0], at)


def test_bilinear_reads_between_rows_and_columns():
    rows = [[1.0, 3.0], [5.0, 7.0]]
    assert compare.bilinear([0.1, 0.3], [0.01, 0.03], rows, 0.2, 0.02) == pytest.approx(4.0)
    assert compare.bilinear([0.1, 0.3], [0.01, 0.03], rows, 0.1, 0.03) == pytest.approx(3.0)
    with pytest.raises(compare.CompareError, match="outside"):
        compare.bilinear([0.1, 0.3], [0.01, 0.03], rows, 0.31, 0.02)
    with pytest.raises(compare.CompareError, match="differ in length"):
        compare.bilinear([0.1, 0.3, 0.5], [0.01, 0.03], rows, 0.2, 0.02)
