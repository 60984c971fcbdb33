# ------------------------------------------------------------------
# test_targets.py : restoring stages and the polarity target
# ------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from itty_carry import adder, catalog, kitchar, stages, structural, targets

ROOT  = Path(__file__).resolve().parent.parent
CDL   = Path(os.environ.get("PDK_ROOT", "")) / stages.KIT_CDL
CELLS = catalog.load()
PORTS = "module t (a, b, c, y);\n  input a, b, c;\n  output y;\n"


def count(body):
    module = structural.read(PORTS + body + "endmodule\n")
    kits = sorted({i.cell for i in module.instances if i.cell not in CELLS})
    depths = stages.kit_stages(kits, CDL)
    carry = stages.carry_kinds(CELLS, adder.STAND_INS)
    found = stages.between(module, carry, depths.__getitem__, CELLS, kitchar.kit_outputs)
    return sum(value for value, _ in found.values()), found


CLEAN = """  itc_gryi_1 first (.GI(a), .PI(b), .GJ(c), .GN(g));
  itc_gryi_1 second (.GI(g), .PI(b), .GJ(c), .GN(y));
"""
INVERTED = """  itc_gryi_1 first (.GI(a), .PI(b), .GJ(c), .GN(g));
  sky130_fd_sc_hd__inv_1 between (.A(g), .Y(gp));
  itc_gryi_1 second (.GI(gp), .PI(b), .GJ(c), .GN(y));
"""
STAND_IN = """  sky130_fd_sc_hd__maj3_1 first (.A(a), .B(b), .C(c), .X(k));
  sky130_fd_sc_hd__maj3_1 second (.A(a), .B(b), .C(k), .X(y));
"""
INPUTS = """  sky130_fd_sc_hd__inv_1 operand (.A(a), .Y(an));
  itc_gryi_1 first (.GI(an), .PI(b), .GJ(c), .GN(y));
"""


@pytest.mark.parametrize("body, expected", [(CLEAN, 0), (INVERTED, 1), (STAND_IN, 1), (INPUTS, 0)])
def test_stages_between_carry_cells(body, expected):
    assert count(body)[0] == expected


def test_stand_in_names_its_inner_inverter():
    _, found = count(STAND_IN)
    assert list(found) == ["first"]
    assert "holds 1 inner restoring stage before second" in found["first"][1]


def test_kit_stages_from_the_cdl():
    kinds = ["sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__o21ai_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_2"]
    depths = stages.kit_stages(kinds, CDL)
    assert depths == {"sky130_fd_sc_hd__maj3_1": 2, "sky130_fd_sc_hd__o21ai_1": 1,
                      "sky130_fd_sc_hd__inv_1": 1, "sky130_fd_sc_hd__buf_2": 2}


def test_committed_rtl_counts_the_eight_stand_ins():
    found = adder.restoring(structural.load(ROOT / "rtl" / "ks16.v"), CELLS, CDL)
    assert [text.split()[0] for _, text in found] == [f"{rail}_rip{bit}" for rail in "ct" for bit in range(4)]
    assert sum(value for value, _ in found) == 8


# ------------------------------------------------------------------
# the pending row
# ------------------------------------------------------------------

KEY = "itty:target:polarity/ks16"


@pytest.mark.parametrize("expected, rows, faults", [
    (0, {}, 0),
    (8, {KEY: "8 restoring stages between carry cells"}, 0),
    (8, {}, 1),
    (0, {KEY: "8 restoring stages between carry cells"}, 1),
    (8, {KEY: "7 restoring stages between carry cells"}, 1),
    (7, {KEY: "8 restoring stages between carry cells"}, 1),
    (8, {KEY: "stages between carry cells"}, 1),
])
def test_row_held_to_the_count(expected, rows, faults):
    assert len(targets.judge(expected, rows, "ks16")) == faults


def test_committed_row_holds():
    targets.main(["--rtl", str(ROOT / "rtl" / "ks16.v"), "--pending", str(ROOT / "signoff" / "pending")])


# ------------------------------------------------------------------
# unreadable inputs
# ------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "module t (a); input a; sky130_fd_sc_hd__inv_1 x (.A(a) .Y(b)); endmodule\n",
    "module t (a, y); input a; output y; itc_gryi_1 x (.GI(a), .GI(a)); endmodule\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "ks16.v"
    path.write_text(text)
    with pytest.raises(SystemExit) as stop:
        targets.main(["--rtl", str(path), "--pending", str(ROOT / "signoff" / "pending")])
    assert str(stop.value.code).startswith("targets: ")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        targets.main(["--rtl", str(tmp_path / "absent.v"), "--pending", str(ROOT / "signoff" / "pending")])
    assert "cannot read" in str(stop.value.code)


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(stages.StageError, match="cannot read the kit's CDL"):
        stages.kit_stages(["sky130_fd_sc_hd__inv_1"], tmp_path / "absent.cdl")


def test_cell_missing_from_the_cdl_fails():
    with pytest.raises(stages.StageError, match="no single .SUBCKT sky130_fd_sc_hd__nokit_1"):
        stages.kit_stages(["sky130_fd_sc_hd__nokit_1"], CDL)
