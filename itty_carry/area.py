# ------------------------------------------------------------------
# area.py : cell area from the LEF, beside signoff and the kit
# ------------------------------------------------------------------

import argparse
import json
import os
import re
import sys
import tomllib
from pathlib import Path

from itty_carry import catalog

SITE_WIDTH = 0.46
ROW_HEIGHT = 2.72
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


class AreaError(ValueError):
    pass


def lef_size(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error}") from error
    macro = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}", text, re.M | re.S)
    size = macro and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise AreaError(f"{path}: no SIZE for MACRO {cell}")
    return float(size.group(1)), float(size.group(2))


def sites(width, height):
    count = round(width / SITE_WIDTH)
    if abs(count * SITE_WIDTH - width) > 1e-6 or abs(height - ROW_HEIGHT) > 1e-6:
        raise AreaError(f"{width} by {height} um is not a whole number of unithd sites")
    return count


def signoff_area(report, cell):
    try:
        figures = json.loads(Path(report).read_text())["figures"]
        return float(figures[f"{cell}.area_um2"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise AreaError(f"{report}: no area_um2 figure for {cell} ({error})") from error


BRACE = re.compile(r"[{}]")


def kit_group(liberty, cell):
    """The text of one cell group of a Liberty file, to its closing brace."""
    try:
        text = Path(liberty).read_text()
    except OSError as error:
        raise AreaError(f"cannot read {liberty}: {error}") from error
    start = re.search(rf'\bcell \("{cell}"\) \{{', text)
    if not start:
        raise AreaError(f"{liberty}: no cell {cell}")
    following = re.compile(r'\bcell \("').search(text, start.end())
    depth = 1
    for brace in BRACE.finditer(text, start.end(), following.start() if following else len(text)):
        depth += 1 if brace.group() == "{" else -1
        if depth == 0:
            return text[start.start():brace.end()]
    raise AreaError(f"{liberty}: the group of cell {cell} is cut short")


def kit_area(liberty, cell):
    block = kit_group(liberty, cell)
    found = re.search(r"^\s*area\s*:\s*([\d.]+)\s*;", block, re.M)
    if not found:
        raise AreaError(f"{liberty}: no area for {cell}")
    return float(found.group(1))


def drive_two(cells, cell):
    """The drive-2 cell built on a drive-1 cell, if the catalogue has one."""
    name = cell.name.rsplit("_", 1)[0] + "_2"
    return cells.get(name) if cell.drive == 1 else None


def table(cells, lef_folder, report, liberty, doubles=None):
    rows = []
    for cell in cells:
        width, height = lef_size(Path(lef_folder) / f"{cell.name}.lef", cell.name)
        count = sites(width, height)
        area = round(count * SITE_WIDTH * ROW_HEIGHT, 4)
        measured = signoff_area(report, cell.name)
        if abs(measured - area) > 1e-3:
            raise AreaError(f"{cell.name}: signoff gives {measured} um2, the LEF {area} um2")
        kit = [(name, kit_area(liberty, name)) for name in cell.kit]
        double = (doubles or {}).get(cell.name)
        kit_two = [(name, kit_area(liberty, name)) for name in double.kit] if double else []
        rows.append((cell.name, count, area, kit, kit_two))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cell areas beside signoff's and the kit's.")
    parser.add_argument("report")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--config", default="signoff/itc.toml")
    args = parser.parse_args(argv)

    names = tomllib.loads(Path(args.config).read_text())["library"]["cells"]
    cells = catalog.load()
    liberty = Path(os.environ.get("PDK_ROOT", "")) / KIT_LIBERTY
    doubles = {name: drive_two(cells, cells[name]) for name in names}
    try:
        rows = table([cells[name] for name in names], args.lef, args.report, liberty, doubles)
    except AreaError as error:
        sys.exit(f"area: {error}")
    print(f"{'cell':<12} {'sites':>5} {'area um2':>9}  kit cells, drive 1 then drive 2 (area um2)")
    for name, count, area, kit, kit_two in rows:
        beside = ", ".join(f"{kit_name} ({kit_value:.4f})" for kit_name, kit_value in kit + kit_two)
        print(f"{name:<12} {count:>5} {area:>9.4f}  {beside}")


if __name__ == "__main__":
    main()
