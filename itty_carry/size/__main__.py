# ------------------------------------------------------------------
# __main__.py : P/N sizing command for equal rise and fall
# ------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

from itty_carry import bench, catalog, spice
from itty_carry.size.search import search
from itty_carry.size.write import GENERATOR, REPORT, write_catalog, write_report


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Size the pfets of catalogue cells for equal rise and fall.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--catalog", default=str(catalog.CATALOG))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--build", default="build/size")
    args = parser.parse_args(argv)

    try:
        cells = catalog.load(args.catalog)
    except catalog.CatalogError as error:
        sys.exit(f"size: {error}")
    for name in args.cells:
        if name not in cells:
            sys.exit(f"size: {name} is not in the catalogue")
        if cells[name].drive != 1:
            sys.exit(f"size: {name} doubles its drive-1 cell, so size that one")

    missed = []
    for name in args.cells:
        cell = cells[name]
        began = time.monotonic()
        try:
            table, count, trims = search(cell, Path(args.build) / name)
            write_catalog(args.catalog, cell)
            write_report(args.report, cell, table, list(cells))
        except (spice.SimulationError, catalog.CatalogError) as error:
            sys.exit(f"size: {name}: {error}")
        seconds = time.monotonic() - began
        outside = [arc for arc in table if not bench.in_band(arc.ratio)]
        print(f"{name}: {count} ngspice runs in the search, {trims} in the trim, {seconds:.0f} s")
        for arc in table:
            print(f"  {arc.name:<8} rise {arc.rise * 1e12:6.1f} ps  fall {arc.fall * 1e12:6.1f} ps  "
                  f"ratio {arc.ratio:.3f}")
        low, high = bench.BAND
        missed += [f"size: {name} {arc.name} ratio {arc.ratio:.3f} is outside {low} to {high}" for arc in outside]
    if missed:
        sys.exit("\n".join(missed))


if __name__ == "__main__":
    main()
