# ------------------------------------------------------------------
# kitchar.py : the project's characterisation of kit cells
# ------------------------------------------------------------------

import argparse
import functools
import json
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from itty_carry import area, catalog, liberty, spice
from itty_carry.char.session import (characterise, characteriser_sha256, netlist_sha256, raw_path, side_by_side,
                                     workers)

GENERATOR = "python -m itty_carry.kitchar"
CONFIG    = "signoff/itc.toml"
EXTRACTED = Path("build/extracted")
SUPPLIES  = ["VGND", "VNB", "VPB", "VPWR"]

CELLS = (
    "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__a21oi_2",
    "sky130_fd_sc_hd__o21ai_1", "sky130_fd_sc_hd__o21ai_2",
    "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand2_2",
    "sky130_fd_sc_hd__nor2_1",  "sky130_fd_sc_hd__nor2_2",
    "sky130_fd_sc_hd__maj3_1",  "sky130_fd_sc_hd__maj3_2",
    "sky130_fd_sc_hd__xor2_1",  "sky130_fd_sc_hd__ha_1",
    "sky130_fd_sc_hd__inv_1",   "sky130_fd_sc_hd__buf_2",
)


class KitError(ValueError):
    pass


# ------------------------------------------------------------------
# kit Liberty
# ------------------------------------------------------------------

@dataclass
class KitPins:
    inputs: list                 # in the Liberty's order
    functions: dict              # output to its function text
    area: float                  # um2


def kit_liberty():
    return Path(os.environ.get("PDK_ROOT", "")) / area.KIT_LIBERTY


def kit_library(path, name):
    """A library group holding one cell of the kit's Liberty, sliced out by text."""
    try:
        return liberty.read(f'library ("{Path(path).stem}") {{\n{area.kit_group(path, name)}\n}}\n')
    except (area.AreaError, liberty.LibertyError) as error:
        raise KitError(f"{name}: {error}") from None


# The kit's Liberty is 12.8 MB, and the adder and its tests ask for the same
# cells many times, so each cell is read once a process.
@functools.lru_cache(maxsize=None)
def kit_pins(path, name):
    """Pins, directions, output functions and area of one cell of the kit's Liberty."""
    try:
        group = kit_library(path, name).one("cell", name)
        cell_area = area.kit_area(path, name)
    except (area.AreaError, liberty.LibertyError) as error:
        raise KitError(f"{name}: {error}") from None

    # directions and functions
    inputs, functions = [], {}
    for pin in group.find("pin"):
        direction = pin.attributes.get("direction")
        if direction == "input":
            inputs.append(pin.name)
        elif direction == "output":
            functions[pin.name] = kit_function(name, pin)
        else:
            raise KitError(f"{name}: pin {pin.name} has direction {direction!r}, not input or output")
    if not inputs or not functions:
        raise KitError(f"{name}: the kit's Liberty gives it no input or no output pin")
    return KitPins(inputs, functions, cell_area)


def kit_outputs(kind):
    """The output pins of a kit cell, from the kit's tt Liberty."""
    return set(kit_pins(kit_liberty(), kind).functions)


def kit_function(name, pin):
    """The output's function, which must read as the catalogue's expressions do."""
    text = pin.attributes.get("function")
    if not isinstance(text, str):
        raise KitError(f"{name}: output {pin.name} has no function")
    try:
        catalog.parse(text)
    except catalog.CatalogError as error:
        raise KitError(f"{name}: output {pin.name}: {error}") from None
    return text


def drive(name):
    match = re.fullmatch(r".*_(\d+)", name)
    if not match or int(match.group(1)) not in spice.LOADS:
        raise KitError(f"{name}: no load index for the drive that its name ends in")
    return int(match.group(1))


# ------------------------------------------------------------------
# extracted netlists
# ------------------------------------------------------------------

def extract(names, jobs):
    """Extract every cell with signoff from the project root, and fail by cell."""
    began = time.time()
    try:
        result = subprocess.run(["signoff", "extract", CONFIG, *names, "-j", str(jobs)],
                                cwd=catalog.ROOT, capture_output=True, text=True)
    except OSError as error:
        raise KitError(f"cannot run signoff extract for {' '.join(names)}: {error}") from None
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        failed = [line.removeprefix("FAIL").strip() for line in lines if line.startswith("FAIL")]
        last = lines[-1] if lines else f"stopped with code {result.returncode}"
        raise KitError("\n".join(f"signoff extract: {line}" for line in failed or [f"{' '.join(names)}: {last}"]))

    # Check each netlist's time as well, since a cell that signoff passed over
    # would otherwise run on an earlier extraction.
    for name in names:
        path = catalog.ROOT / netlist(name)
        if not path.is_file() or path.stat().st_mtime < began:
            raise KitError(f"{name}: signoff extract wrote no {netlist(name)}")


def netlist(name):
    return EXTRACTED / f"{name}.spice"


def subckt_ports(path, name):
    try:
        lines = (catalog.ROOT / path).read_text().splitlines()
    except OSError as error:
        raise KitError(f"{name}: cannot read {path}: {error}") from None
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1 or heads[0][1:2] != [name]:
        raise KitError(f"{name}: {path} holds no single .subckt {name}")
    return heads[0][2:]


def kit_cell(name, pins, ports):
    """A logic cell whose pin order follows the extracted .subckt line."""
    count = len(pins.inputs)
    inputs, supplies, outputs = ports[:count], ports[count:count + len(SUPPLIES)], ports[count + len(SUPPLIES):]
    if sorted(inputs) != sorted(pins.inputs) or supplies != SUPPLIES or sorted(outputs) != sorted(pins.functions):
        raise KitError(f"{name}: the .subckt ports {' '.join(ports)} are not the inputs "
                       f"{' '.join(sorted(pins.inputs))}, then {' '.join(SUPPLIES)}, "
                       f"then the outputs {' '.join(sorted(pins.functions))}")
    return catalog.logic_cell(name, inputs, outputs, {output: pins.functions[output] for output in outputs},
                              drive(name))


# ------------------------------------------------------------------
# sessions
# ------------------------------------------------------------------

def characterise_kit(cell, cell_area, corner, build, command, characteriser):
    path = Path(os.path.relpath(catalog.ROOT / netlist(cell.name)))

    # Remove the last run's tables first, so that a failed session leaves no
    # Liberty behind to be copied into the reports.
    for stale in ("json", "lib"):
        raw_path(build, cell, corner).with_suffix(f".{stale}").unlink(missing_ok=True)

    raw_file, seconds = characterise(cell, corner, path, netlist_sha256(path), build, command, characteriser)
    raw = json.loads(raw_file.read_text())
    text = liberty.write(cell, raw, cell_area, raw_file, generator=GENERATOR)
    liberty.read(text)
    target = raw_file.with_suffix(".lib")
    target.write_text(text)
    return target, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Characterise kit cells as the project's own.")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--build", default="build/kitchar")
    parser.add_argument("--jobs", type=int, default=workers())
    args = parser.parse_args(argv)

    command = [GENERATOR] + (argv if argv is not None else sys.argv[1:])

    # kit pins, netlists and cells
    try:
        corners = spice.named_corners(args.corners)
        spice.models()
        path = kit_liberty()
        pins = {name: kit_pins(path, name) for name in args.cells}
        extract(args.cells, max(1, args.jobs))
        cells = {name: kit_cell(name, pins[name], subckt_ports(netlist(name), name)) for name in args.cells}
        characteriser = characteriser_sha256()
    except (KitError, spice.SimulationError, catalog.CatalogError) as error:
        sys.exit("kitchar: " + str(error).replace("\n", "\nkitchar: "))

    # one session a cell and corner
    def work(cell, corner):
        target, seconds = characterise_kit(cell, pins[cell.name].area, corner, args.build, command, characteriser)
        print(f"{cell.name} {corner.name}: {target}, {seconds:.1f} s", flush=True)

    jobs = [(cells[name], corner) for corner in corners for name in args.cells]
    failures = side_by_side(jobs, work, args.jobs, lambda cell: catalog.ROOT / netlist(cell.name))
    if failures:
        sys.exit("kitchar: " + "\nkitchar: ".join(failures))

if __name__ == "__main__":
    main()
