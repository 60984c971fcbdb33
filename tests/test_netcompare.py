# ------------------------------------------------------------------
# test_netcompare.py : final netlist against the synthesised one
# ------------------------------------------------------------------

import pytest

from itty_carry import netcompare

SYNTHESISED = """module ks16 (a, y);
  input a;
  output y;
  wire n1;
  itc_gryi_1 t_n5_l2 (.GI(a), .PI(a), .GJ(a), .GN(n1));
  sky130_fd_sc_hd__inv_1 inv_cout (.A(n1), .Y(y));
endmodule
"""
TAPS = "  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_1 ();\n  sky130_fd_sc_hd__fill_2 FILLER_0_3 ();\n"


def final(text=SYNTHESISED, extra=TAPS):
    return text.replace("endmodule", extra + "endmodule")


def faults(final_text):
    return netcompare.compare(netcompare.instances(SYNTHESISED, "synthesised"),
                              netcompare.instances(final_text, "final"))


def test_physical_cells_are_set_apart():
    assert faults(final()) == []


def test_added_buffer_fails():
    added = final(extra=TAPS + "  sky130_fd_sc_hd__buf_2 rebuffer1 (.A(n1), .X(n2));\n")
    assert faults(added) == ["added: rebuffer1 (sky130_fd_sc_hd__buf_2)"]


def test_resized_cell_fails():
    resized = final(SYNTHESISED.replace("sky130_fd_sc_hd__inv_1 inv_cout", "sky130_fd_sc_hd__inv_2 inv_cout"))
    assert faults(resized) == ["resized: inv_cout from sky130_fd_sc_hd__inv_1 to sky130_fd_sc_hd__inv_2"]


def test_removed_cell_fails():
    removed = final(SYNTHESISED.replace("  itc_gryi_1 t_n5_l2 (.GI(a), .PI(a), .GJ(a), .GN(n1));\n", ""))
    assert faults(removed) == ["removed: t_n5_l2 (itc_gryi_1)"]


def test_escaped_names_are_read():
    text = "module m (a);\n  input a;\n  sky130_fd_sc_hd__inv_1 \\x[0] (.A(a), .Y(b));\nendmodule\n"
    assert netcompare.instances(text, "final") == {"\\x[0]": "sky130_fd_sc_hd__inv_1"}


@pytest.mark.parametrize("text", ["", "module m (a);\n  input a;\n", "module m (a);\n  input a;\nendmodule\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(netcompare.CompareError):
        netcompare.instances(text, "final")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        netcompare.main([str(tmp_path / "synth.v"), str(tmp_path / "final.v")])
    assert "cannot read" in str(stop.value.code)


def test_attributes_before_instances_are_read():
    text = ('module m (a);\n  input a;\n  (* src = "ks16.v:12.3-12.40" *)\n'
            '  sky130_fd_sc_hd__inv_1 inv_a0 (.A(a), .Y(b));\nendmodule\n')
    assert netcompare.instances(text, "synthesised") == {"inv_a0": "sky130_fd_sc_hd__inv_1"}
