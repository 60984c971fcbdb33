# ------------------------------------------------------------------
# __main__.py : characterisation command
# ------------------------------------------------------------------

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from itty_carry import catalog, spice
from itty_carry.char import GENERATOR, CharError
from itty_carry.char.session import (characterise, characteriser_sha256, halving, netlist_sha256, raw_path,
                                     up_to_date)


def workers():
    return len(os.sched_getaffinity(0))


def cost(cell, netlist):
    """Rough length of a session, to start the longest first."""
    try:
        devices = sum(1 for line in Path(netlist).read_text().splitlines() if line[:1] in "XxMm")
    except OSError:
        devices = 0
    return len(spice.probes(cell)) * devices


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
    jobs.sort(key=lambda job: -cost(job[0], Path(args.extracted) / f"{job[0].name}.spice"))
    failures = []

    def run(job):
        cell, corner = job
        netlist = Path(args.extracted) / f"{cell.name}.spice"
        try:
            if args.halving:
                move, arc = halving(cell, corner, netlist, args.build)
                print(f"{cell.name} {corner.name}: halving the time step moves a mid-table delay "
                      f"by at most {move * 1e3:.3f} ps ({arc})", flush=True)
                return
            netlist_hash = netlist_sha256(netlist)
            if not args.force and up_to_date(raw_path(args.build, cell, corner), netlist_hash, characteriser):
                print(f"{cell.name} {corner.name}: up to date, extracted netlist unchanged", flush=True)
            else:
                path, seconds = characterise(cell, corner, netlist, netlist_hash, args.build, command,
                                             characteriser)
                print(f"{cell.name} {corner.name}: {path}, {seconds:.0f} s", flush=True)
        except spice.SimulationError as error:
            failures.append(str(error))

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        list(pool.map(run, jobs))
    if failures:
        sys.exit("char: " + "\nchar: ".join(sorted(failures)))


if __name__ == "__main__":
    main()
