# ------------------------------------------------------------------
# blocks.py : routed adder blocks side by side
# ------------------------------------------------------------------

import argparse
import functools
import json
import os
import sys
from pathlib import Path

from itty_carry import area, arrivals, netcompare

GENERATOR = "python -m itty_carry.blocks"
HEADER    = ["block", "corner", "critical_ns", "critical_path", "spread_ns", "cell_area_um2", "cell_count"]


class BlockError(ValueError):
    pass


@functools.lru_cache(maxsize=None)
def kit_area(name):
    return area.kit_area(Path(os.environ.get("PDK_ROOT", "")) / area.KIT_LIBERTY, name)


def cell_area(kind, own):
    """A cell's area from the library's own Liberty folder, else the kit's."""
    path = Path(own) / f"{kind}.lib"
    try:
        return area.kit_area(path, kind) if path.is_file() else kit_area(kind)
    except area.AreaError as error:
        raise BlockError(str(error)) from None


def cells(netlist, own):
    """Logic cell count and area of a final netlist, physical cells set apart."""
    try:
        found = netcompare.read(netlist)
    except netcompare.CompareError as error:
        raise BlockError(str(error)) from None
    logic = [kind for kind in found.values() if not netcompare.PHYSICAL.match(kind)]
    return len(logic), sum(cell_area(kind, own) for kind in logic)


TOLERANCE = 0.001                # ns, the arrivals' rounding


def checked(worst, path):
    """The critical arrival beside OpenSTA's own report of the latest path."""
    try:
        report = json.loads(Path(path).read_text())
        check = report["checks"][0]
        arrival, endpoint = float(check["data_arrival_time"]) * 1e9, check["endpoint"]
    except (OSError, ValueError, KeyError, IndexError, TypeError) as error:
        raise BlockError(f"cannot read OpenSTA's report {path}: {error!r}") from None
    if abs(arrival - worst.time) > TOLERANCE:
        raise BlockError(f"{path}: OpenSTA's latest path ends at {endpoint} at {arrival:.4f} ns, "
                         f"the arrivals' at {worst.output} at {worst.time:.4f} ns")
    return arrival


def row(block, corner, folder, netlist, own):
    """One block at one corner, from its STA folder (arrivals.csv and checks.json)."""
    try:
        found = arrivals.read(Path(folder) / "arrivals.csv")
        worst, spread = arrivals.critical(found), arrivals.spread(found)
    except arrivals.ArrivalError as error:
        raise BlockError(str(error)) from None
    checked(worst, Path(folder) / "checks.json")
    count, total = cells(netlist, own)
    path = f"{worst.start} {worst.start_edge} to {worst.output} {worst.edge}"
    return [block, corner, f"{worst.time:.3f}", path, f"{spread:.3f}", f"{total:.2f}", str(count)]


def read_committed(path):
    """Rows of a block whose figures are committed rather than rerun."""
    try:
        rows = arrivals.table(path)
    except arrivals.ArrivalError as error:
        raise BlockError(str(error)) from None
    if not rows or rows[0] != HEADER or any(len(entry) != len(HEADER) for entry in rows[1:]):
        raise BlockError(f"{path}: not a table of {','.join(HEADER)}")
    return rows[1:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Set the routed adder blocks side by side.")
    parser.add_argument("--block", nargs=4, action="append", metavar=("NAME", "CORNER", "FOLDER", "NETLIST"),
                        required=True, help="one routed block at one corner")
    parser.add_argument("--committed", action="append", default=[], help="committed rows of a block")
    parser.add_argument("--liberty", default="lib/tt")
    parser.add_argument("--report", default="build/reports/block_summary.csv")
    args = parser.parse_args(argv)

    try:
        rows = [row(name, corner, found, netlist, args.liberty) for name, corner, found, netlist in args.block]
        for path in args.committed:
            rows += read_committed(path)
    except BlockError as error:
        sys.exit(f"blocks: {error}")
    command = " ".join([GENERATOR] + (argv if argv is not None else sys.argv[1:]))
    lines = [f"# routed adder blocks side by side, written by {command}", ",".join(HEADER)]
    lines += [",".join(entry) for entry in rows]
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text("\n".join(lines) + "\n")
    print(args.report)


if __name__ == "__main__":
    main()
