# ------------------------------------------------------------------
# verilog.py : cell models with specify delays
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from itty_carry import catalog, liberty

GENERATOR = "python -m itty_carry.verilog"
MIDDLE    = 3                    # fourth point of each index


def expression(tree):
    return catalog.render(tree, "~", catalog.TEXT)


def mid_delays(library, cell):
    """Mid-table cell_rise and cell_fall of every arc, in ns."""
    delays = {}
    for output in cell.outputs:
        for pin in cell.support(output):
            tables = liberty.arc_tables(library, cell.name, pin, output)
            try:
                delays[pin, output] = (tables["cell_rise"][MIDDLE][MIDDLE],
                                       tables["cell_fall"][MIDDLE][MIDDLE])
            except IndexError:
                raise liberty.LibertyError(f"{cell.name} {pin}->{output} has no mid-table point") from None
    return delays


def picoseconds(value):
    return f"{round(value * 1000) / 1000:.3f}"


def model(cell, delays=None, source="cells/catalog.toml"):
    lines = [
        f"// {cell.name} model, written by {GENERATOR} from {source}",
        "`timescale 1ns / 1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(cell.inputs + cell.outputs)});",
    ]
    lines += [f"  input  {pin};" for pin in cell.inputs]
    lines += [f"  output {pin};" for pin in cell.outputs]
    lines.append("")
    for pin in cell.outputs:
        lines.append(f"  assign {pin} = {expression(cell.function[pin])};")
    if delays:
        lines += ["", "  // tt, mid-table", "  specify"]
        lines += [f"    ({pin} => {output}) = ({picoseconds(rise)}, {picoseconds(fall)});"
                  for (pin, output), (rise, fall) in delays.items()]
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write cell models with tt delays.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--liberty", default="build/lib/tt")
    parser.add_argument("--build", default="build/cells")
    args = parser.parse_args(argv)

    try:
        cells = catalog.load()
        for name in args.cells:
            if name not in cells:
                raise liberty.LibertyError(f"{name} is not in the catalogue")
            source = Path(args.liberty) / f"{name}.lib"
            delays = mid_delays(liberty.load(source), cells[name])
            target = Path(args.build) / f"{name}.v"
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(model(cells[name], delays, f"cells/catalog.toml and {source}"))
            print(target)
    except (liberty.LibertyError, catalog.CatalogError) as error:
        sys.exit(f"verilog: {error}")


if __name__ == "__main__":
    main()
