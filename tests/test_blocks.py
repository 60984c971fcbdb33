# ------------------------------------------------------------------
# test_blocks.py : routed blocks side by side
# ------------------------------------------------------------------

import json

import pytest

from itty_carry import arrivals, blocks

WORST = arrivals.Arrival("s[11]", "rise", 2.6910, "a[0]", "rise")


def report(tmp_path, arrival_s, endpoint="s[11]"):
    path = tmp_path / "checks.json"
    path.write_text(json.dumps({"checks": [{"endpoint": endpoint, "data_arrival_time": arrival_s}]}))
    return path


@pytest.mark.parametrize("arrival, passes", [(2.6910e-9, True), (2.6919e-9, True), (2.6921e-9, False),
                                             (2.6899e-9, False), (5.382e-9, False)])
def test_critical_beside_openstas_report(tmp_path, arrival, passes):
    if passes:
        assert blocks.checked(WORST, report(tmp_path, arrival)) == pytest.approx(arrival * 1e9)
    else:
        with pytest.raises(blocks.BlockError, match="OpenSTA's latest path"):
            blocks.checked(WORST, report(tmp_path, arrival))


@pytest.mark.parametrize("text", ["", "{}", '{"checks": []}', '{"checks": [{"endpoint": "s[1]"}]}',
                                  '{"checks": [{"endpoint": "s[1]", "data_arrival_time": "late"}]}'])
def test_garbled_report_fails(tmp_path, text):
    (tmp_path / "checks.json").write_text(text)
    with pytest.raises(blocks.BlockError, match="cannot read OpenSTA's report"):
        blocks.checked(WORST, tmp_path / "checks.json")


def test_missing_report_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="cannot read OpenSTA's report"):
        blocks.checked(WORST, tmp_path / "checks.json")


def test_physical_cells_are_left_out_of_the_count(tmp_path):
    netlist = tmp_path / "6_final.v"
    netlist.write_text("module ks16 (a, y);\n  input a;\n  output y;\n"
                       "  sky130_fd_sc_hd__inv_1 inv_cout (.A(a), .Y(y));\n"
                       "  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();\nendmodule\n")
    count, total = blocks.cells(netlist, tmp_path)
    assert count == 1
    assert total == pytest.approx(3.7536)


@pytest.mark.parametrize("text", ["", "block,corner\nks16,tt\n", ",".join(blocks.HEADER) + "\nks16,tt,2.6\n"])
def test_garbled_committed_rows_fail(tmp_path, text):
    (tmp_path / "rows.csv").write_text(text)
    with pytest.raises(blocks.BlockError, match="not a table"):
        blocks.read_committed(tmp_path / "rows.csv")


def test_committed_behavioural_rows_read():
    root = blocks.Path(__file__).resolve().parent.parent
    rows = blocks.read_committed(root / "reports" / "block" / "behavioural.csv")
    assert [entry[:2] for entry in rows] == [["behavioural", "tt"], ["behavioural", "ss"]]
