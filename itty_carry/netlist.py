# ------------------------------------------------------------------
# netlist.py : schematic and layout netlist writer
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from itty_carry import catalog

GENERATOR = "python -m itty_carry.netlist"
MODEL = {"n": "nfet", "p": "pfet"}
BULK = {"n": "VNB", "p": "VPB"}


def _number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def _models(cell):
    return {"n": cell.library["nfet"], "p": cell.library["pfet"]}


# ------------------------------------------------------------------
# schematic
# ------------------------------------------------------------------

def schematic(cell):
    models = _models(cell)
    length = _number(cell.library["length"])
    directions = [f"{p}:I" for p in cell.inputs + ["VGND", "VNB", "VPB", "VPWR"]]
    directions += [f"{p}:O" for p in cell.outputs]
    lines = [
        f"* {cell.name} schematic, written by {GENERATOR} from cells/catalog.toml",
        f".SUBCKT {cell.name} {' '.join(cell.ports)}",
        f"*.PININFO {' '.join(directions)}",
    ]
    for device in cell.devices():
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {BULK[device.kind]} "
                     f"{models[device.kind]} w={_number(device.width)} l={length}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# layout netlist
# ------------------------------------------------------------------

def layout_devices(cell):
    """One entry a finger: (name, drain, gate, source, bulk, kind, width)."""
    entries = []
    for kind in ("n", "p"):
        index = 0
        for device in (d for d in cell.devices() if d.kind == kind):
            for width in cell.fingers(device):
                entries.append([f"M{kind.upper()}{index}", device.drain, device.gate,
                                device.source, BULK[kind], kind, width])
                index += 1
    return entries


def layout_netlist(cell):
    models = _models(cell)
    length = _number(cell.library["length"])
    lines = [
        f"* {cell.name} layout netlist, written by {GENERATOR} from cells/catalog.toml",
        f".subckt {cell.name} {' '.join(cell.ports)}",
    ]
    for name, drain, gate, source, bulk, kind, width in layout_devices(cell):
        lines.append(f"{name} {drain} {gate} {source} {bulk} {models[kind]} "
                     f"w={_number(width)}u l={length}u")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

def write(cell, build):
    build = Path(build)
    targets = {
        build / "cells" / f"{cell.name}.cdl": schematic(cell),
        build / "layout" / cell.name / f"{cell.name}.sp": layout_netlist(cell),
    }
    for path, text in targets.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return list(targets)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the netlists of a catalogue cell.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build")
    parser.add_argument("--catalog", default=str(catalog.CATALOG))
    args = parser.parse_args(argv)

    try:
        cells = catalog.load(args.catalog)
        for name in args.cells:
            if name not in cells:
                sys.exit(f"netlist: {name} is not in the catalogue")
            if not cells[name].sized:
                sys.exit(f"netlist: {name} has no device widths in the catalogue")
            for path in write(cells[name], args.build):
                print(path)
    except catalog.CatalogError as error:
        sys.exit(f"netlist: {error}")


if __name__ == "__main__":
    main()
