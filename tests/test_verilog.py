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
            if pin in catalog.parse(cell.function[output]).names()]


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
        want = "".join(str(catalog.parse(cell.function[p]).value(vector)) for p in cell.outputs)
        assert table[key] == want, key
