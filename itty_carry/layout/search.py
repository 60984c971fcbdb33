# ------------------------------------------------------------------
# search.py : generator search, written into the layout record
# ------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

from itty_carry.layout import draw, record
from itty_carry.layout.read import read_netlist
from itty_carry.layout.template import LayoutError


def base_record(cell, committed, built):
    """The record to take the arrangement: the committed one, or a new
    cell's first trial record."""
    for folder in (committed, built):
        path = Path(folder) / f"{cell}.json"
        if path.is_file():
            return record.read(path)
    raise record.RecordError(f"no layout record of {cell} in {committed} or {built}; run make trial CELL={cell}")


def search(cell, build="build", committed=record.COMMITTED, built=record.BUILT):
    netlist = read_netlist(Path(build) / "layout" / cell / f"{cell}.sp", cell)
    data = base_record(cell, committed, built)
    layout = draw.arrange(netlist)
    data["arrangement"] = record.arrangement(layout, draw.search_bounds())

    # a trial record already built keeps the new arrangement too, so that
    # make views does not bring back the old one
    written = [Path(committed) / f"{cell}.json"]
    if (Path(built) / f"{cell}.json").is_file():
        trial = record.read(Path(built) / f"{cell}.json")
        trial["arrangement"] = data["arrangement"]
        record.write(trial, Path(built) / f"{cell}.json")
        written.append(Path(built) / f"{cell}.json")
    record.write(data, written[0])
    return layout, written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itty_carry.layout.search",
                                     description="Search a cell's arrangement and record it.")
    parser.add_argument("cell")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        layout, written = search(args.cell, args.build)
    except LayoutError as error:
        print(f"search: {error}", file=sys.stderr)
        return 1
    print(draw.describe(layout))
    print(f"search: {time.monotonic() - began:.0f} s, written to {', '.join(map(str, written))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
