# ------------------------------------------------------------------
# __main__.py : characterisation command
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from itty_carry import catalog, spice
from itty_carry.char import GENERATOR, CharError
from itty_carry.char.session import (characterise, characteriser_sha256, halving, netlist_sha256, raw_path,
                                     side_by_side, up_to_date, workers)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Characterise extracted cells with ngspice.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"],
                        help="the specification's corner names, or 'rest' for every other kit corner")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--build", default="build/char")
    parser.add_argument("--jobs", type=int, default=workers())
    parser.add_argument("--halving", action="store_true",
                        help="only measure how far mid-table delays move when the time step halves")
    parser.add_argument("--force", action="store_true",
                        help="rerun every session, whatever the raw files hold")
    args = parser.parse_args(argv)

    try:
        cells = catalog.load()
        chosen = spice.named_corners(args.corners)
        missing = [name for name in args.cells if name not in cells]
        if missing:
            raise CharError(f"not in the catalogue: {' '.join(missing)}")
        characteriser = characteriser_sha256()
    except (spice.SimulationError, catalog.CatalogError) as error:
        sys.exit(f"char: {error}")

    command = [GENERATOR] + (argv if argv is not None else sys.argv[1:])
    jobs = [(cells[name], corner) for corner in chosen for name in args.cells]

    def netlist(cell):
        return Path(args.extracted) / f"{cell.name}.spice"

    def work(cell, corner):
        if args.halving:
            move, arc = halving(cell, corner, netlist(cell), args.build)
            print(f"{cell.name} {corner.name}: halving the time step moves a mid-table delay "
                  f"by at most {move * 1e3:.3f} ps ({arc})", flush=True)
            return
        netlist_hash = netlist_sha256(netlist(cell))
        if not args.force and up_to_date(raw_path(args.build, cell, corner), netlist_hash, characteriser):
            print(f"{cell.name} {corner.name}: up to date, extracted netlist unchanged", flush=True)
            return
        path, seconds = characterise(cell, corner, netlist(cell), netlist_hash, args.build, command, characteriser)
        print(f"{cell.name} {corner.name}: {path}, {seconds:.0f} s", flush=True)

    failures = side_by_side(jobs, work, args.jobs, netlist)
    if failures:
        sys.exit("char: " + "\nchar: ".join(failures))

if __name__ == "__main__":
    main()
