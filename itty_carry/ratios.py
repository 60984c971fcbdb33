# ------------------------------------------------------------------
# ratios.py : rise/fall ratios of extracted cells at each corner
# ------------------------------------------------------------------

import argparse
import sys
import tomllib
from pathlib import Path

from itty_carry import catalog, size

GENERATOR = "python -m itty_carry.ratios"
LIMITS = "signoff/itc.limits.toml"
REPORT = "reports/ratios_extracted.csv"
HEADER = "cell,corner,arc,rise_ps,fall_ps,ratio,within"


def corners(path=LIMITS):
    """The specification's corners, from the locked limits."""
    try:
        data = tomllib.loads(Path(path).read_text())
        found = [size.Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
                 for c in data["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise size.BenchError(f"cannot read the corners of {path}: {error}") from error
    if not found:
        raise size.BenchError(f"{path} names no corner")
    return found


def circuit(path, cell):
    """The extracted subcircuit of one cell, as deck lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise size.BenchError(f"cannot read {path}: {error}") from error
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1 or heads[0][1] != cell.name or heads[0][2:] != list(cell.ports):
        raise size.BenchError(f"{path}: no single .subckt {cell.name} with the catalogue's ports")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise size.BenchError(f"{path}: .subckt {cell.name} has no .ends")
    return [line for line in lines if not line.startswith("*")]


def rows(cell, corner, table):
    return [f"{cell.name},{corner.name},{arc.name},{arc.rise * 1e12:.1f},{arc.fall * 1e12:.1f},"
            f"{arc.ratio:.3f},{'yes' if size.in_band(arc.ratio) else 'no'}" for arc in table]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Rise/fall ratios of extracted cells at mid-table.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--build", default="build/ratios")
    args = parser.parse_args(argv)

    lines = [f"# extracted rise/fall ratios at mid-table, written by {GENERATOR}", HEADER]
    try:
        cells = catalog.load()
        for name in args.cells:
            if name not in cells:
                raise size.BenchError(f"{name} is not in the catalogue")
            cell = cells[name]
            lines_of_cell = circuit(Path(args.extracted) / f"{name}.spice", cell)
            for corner in corners(args.limits):
                table = size.simulate(cell, Path(args.build) / corner.name / name,
                                      corner=corner, circuit=lines_of_cell)
                lines += rows(cell, corner, table)
                for arc in table:
                    print(f"{name} {corner.name} {arc.name:<8} rise {arc.rise * 1e12:6.1f} ps  "
                          f"fall {arc.fall * 1e12:6.1f} ps  ratio {arc.ratio:.3f}")
    except (size.BenchError, catalog.CatalogError) as error:
        sys.exit(f"ratios: {error}")
    Path(args.report).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
