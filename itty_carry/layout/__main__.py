# ------------------------------------------------------------------
# __main__.py : draw a cell with its recorded engine
# ------------------------------------------------------------------

import argparse
import json
import subprocess
import sys
from pathlib import Path

RECORDS = Path("layout/records")


def engine(cell, records=RECORDS):
    path = Path(records) / f"{cell}.json"
    try:
        record = json.loads(path.read_text())
        name = record["engine"]
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"layout: no readable layout record for {cell} ({error}); run make trial CELL={cell}")
    if name not in ("gdstk", "lclayout"):
        raise SystemExit(f"layout: {path} names an unknown engine {name!r}")
    return name


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the raw layout of a cell with its recorded engine.")
    parser.add_argument("cell")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)

    folder = Path(args.build) / "layout" / args.cell
    netlist = folder / f"{args.cell}.sp"
    raw = folder / f"{args.cell}.gds"
    if engine(args.cell) == "gdstk":
        command = [sys.executable, "-m", "itty_carry.layout.draw", str(netlist), args.cell, str(raw)]
    else:
        command = [sys.executable, "-m", "itty_carry.layout.trial", args.cell, "--draw", str(raw)]
    subprocess.run(command, check=True)


if __name__ == "__main__":
    main()
