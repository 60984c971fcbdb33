# ------------------------------------------------------------------
# __main__.py : draw a cell with its recorded engine
# ------------------------------------------------------------------

import argparse
import subprocess
import sys
from pathlib import Path

from itty_carry.layout import record


def engine(cell, records=record.COMMITTED):
    path = Path(records) / f"{cell}.json"
    try:
        name = record.read(path)["engine"]
    except record.RecordError as error:
        raise SystemExit(f"layout: {error}; run make trial CELL={cell}") from None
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
        command = [sys.executable, "-m", "itty_carry.layout.draw", str(netlist), args.cell, str(raw),
                   "--record", str(record.COMMITTED / f"{args.cell}.json")]
    else:
        command = [sys.executable, "-m", "itty_carry.layout.trial", args.cell, "--draw", str(raw)]
    if subprocess.run(command).returncode != 0:
        sys.exit(1)


if __name__ == "__main__":
    main()
