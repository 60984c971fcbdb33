# ------------------------------------------------------------------
# ratios.py : rise/fall ratios of extracted cells at each corner
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from itty_carry import bench, catalog, spice

GENERATOR = "python -m itty_carry.ratios"
REPORT    = "reports/ratios_extracted.csv"
HEADER    = "cell,corner,arc,rise_ps,fall_ps,ratio,within"


def rows(cell, corner, table):
    return [f"{cell.name},{corner.name},{arc.name},{arc.rise * 1e12:.1f},{arc.fall * 1e12:.1f},"
            f"{arc.ratio:.3f},{'yes' if bench.in_band(arc.ratio) else 'no'}" for arc in table]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Rise/fall ratios of extracted cells at mid-table.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--limits", default=spice.LIMITS)
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--build", default="build/ratios")
    args = parser.parse_args(argv)

    lines = [f"# extracted rise/fall ratios at mid-table, written by {GENERATOR}", HEADER]
    try:
        cells = catalog.load()
        for name in args.cells:
            if name not in cells:
                raise bench.BenchError(f"{name} is not in the catalogue")
            cell = cells[name]
            circuit = spice.extracted(Path(args.extracted) / f"{name}.spice", cell)
            for corner in spice.specified_corners(args.limits):
                table = bench.simulate(cell, Path(args.build) / corner.name / name,
                                       corner=corner, circuit=circuit)
                lines += rows(cell, corner, table)
                for arc in table:
                    print(f"{name} {corner.name} {arc.name:<8} rise {arc.rise * 1e12:6.1f} ps  "
                          f"fall {arc.fall * 1e12:6.1f} ps  ratio {arc.ratio:.3f}")
    except (spice.SimulationError, catalog.CatalogError) as error:
        sys.exit(f"ratios: {error}")
    Path(args.report).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
