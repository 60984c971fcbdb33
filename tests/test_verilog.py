# ------------------------------------------------------------------
# test_verilog.py : cell models and their specify delays
# ------------------------------------------------------------------

import re
import subprocess

import pytest

from itty_carry import catalog, liberty, verilog

CELLS = catalog.load()
SIZED = [name for name, cell in CELLS.items() if cell.sized]


def arcs(cell):
    return [(pin, output) for output in cell.outputs for pin in cell.inputs
            if pin in cell.support(output)]


@pytest.mark.parametrize("name", SIZED)
@pytest.mark.parametrize("delays", [None, "mid"])
def test_model_matches_function(name, delays, tmp_path):
    cell = CELLS[name]
    if delays:
        delays = {arc: (0.2, 0.1) for arc in arcs(cell)}
    model = tmp_path / f"{name}.v"
    model.write_text(verilog.model(cell, delays))
    inputs = ", ".join(cell.inputs)
    outputs = ", ".join(cell.outputs)
    bench = tmp_path / "bench.v"
    bench.write_text(
        "module bench;\n"
        f"  reg {inputs};\n  wire {outputs};\n  integer vector;\n"
        f"  {name} dut ({', '.join(f'.{p}({p})' for p in cell.inputs + cell.outputs)});\n"
        f"  initial begin\n    for (vector = 0; vector < {2 ** len(cell.inputs)}; vector = vector + 1) begin\n"
        f"      {{{inputs}}} = vector;\n      #5 $display(\"%b %b\", {{{inputs}}}, {{{outputs}}});\n"
        "    end\n  end\nendmodule\n")
    subprocess.run(["iverilog", "-o", tmp_path / "sim", bench, model], check=True)
    lines = subprocess.run(["vvp", "-n", tmp_path / "sim"], check=True, capture_output=True,
                           text=True).stdout.split("\n")
    table = dict(line.split() for line in lines if re.fullmatch(r"[01]+ [01]+", line))
    assert len(table) == 2 ** len(cell.inputs)
    for vector in cell.vectors():
        key = "".join(str(vector[p]) for p in cell.inputs)
        want = "".join(str(cell.function[p].value(vector)) for p in cell.outputs)
        assert table[key] == want, key


# ------------------------------------------------------------------
# specify delays
# ------------------------------------------------------------------

def seven_by_seven(cell):
    from test_liberty import raw_tables
    raw = raw_tables(cell)
    raw["slews"], raw["loads"] = [0.01 * (n + 1) for n in range(7)], [0.001 * (n + 1) for n in range(7)]
    for number, arc in enumerate(raw["arcs"]):
        for edge, offset in (("rise", 0.0), ("fall", 0.5)):
            arc[edge]["delay"] = [[offset + number + 0.01 * i + 0.001 * j for j in range(7)] for i in range(7)]
            arc[edge]["transition"] = [[0.1] * 7 for _ in range(7)]
        arc["power"] = [{"when": "", "rise": [[0.0] * 7] * 7, "fall": [[0.0] * 7] * 7}]
    return raw


def test_specify_takes_the_fourth_point_of_each_arc():
    cell = CELLS["itc_gryi_1"]
    library = liberty.read(liberty.write(cell, seven_by_seven(cell), 15.0144, "raw.json"))
    delays = verilog.mid_delays(library, cell)
    assert delays[("GI", "GN")] == pytest.approx((0.033, 0.533))
    assert delays[("GJ", "GN")] == pytest.approx((2.033, 2.533))
    text = verilog.model(cell, delays)
    assert "    (GI => GN) = (0.033, 0.533);" in text


@pytest.mark.parametrize("value, text", [(0.1234, "0.123"), (0.1236, "0.124"), (1.0, "1.000")])
def test_delays_are_rounded_to_a_picosecond(value, text):
    assert verilog.picoseconds(value) == text


def test_small_table_has_no_mid_point():
    from test_liberty import raw_tables
    cell = CELLS["itc_gryi_1"]
    library = liberty.read(liberty.write(cell, raw_tables(cell), 15.0144, "raw.json"))
    with pytest.raises(liberty.LibertyError, match="no mid-table point"):
        verilog.mid_delays(library, cell)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SystemExit) as exit:
        verilog.main(["itc_gryi_1", "--liberty", str(tmp_path), "--build", str(tmp_path / "v")])
    assert "cannot read" in str(exit.value.code)
