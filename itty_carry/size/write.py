# ------------------------------------------------------------------
# write.py : catalogue widths and sizing report writers
# ------------------------------------------------------------------

import re
from pathlib import Path

from itty_carry import bench, catalog
from itty_carry.size.rules import SizingError, width_text

GENERATOR = "python -m itty_carry.size"
REPORT    = catalog.ROOT / "reports" / "sizing.csv"
HEADER    = "cell,arc,rise_ps,fall_ps,ratio,rise_state,fall_state"
STAGE     = re.compile(r'^(\s*\{ output = "(\w+)",\s*logic = "[^"]*"(?:, network = "\w+")?)(?:,.*)? \},(\s*)$')


# ------------------------------------------------------------------
# catalogue
# ------------------------------------------------------------------

def size_table(sizes):
    items = ", ".join(f"{gate} = {{ w = {width_text(size['w'])}, nf = {size['nf']} }}"
                      for gate, size in sizes.items())
    return f"{{ {items} }}"


def write_catalog(path, cell):
    lines = Path(path).read_text().splitlines(keepends=True)
    try:
        start = lines.index(f"[cell.{cell.name}]\n")
    except ValueError:
        raise SizingError(f"{path}: no [cell.{cell.name}]") from None
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("[")), len(lines))
    opening = [i for i in range(start, end) if re.match(r"stages\s*=\s*\[\s*$", lines[i])]
    if len(opening) != 1:
        raise SizingError(f"{path}: {cell.name} has no single 'stages = [' line")
    first = opening[0] + 1
    if len(lines) <= first + len(cell.stages) or lines[first + len(cell.stages)].strip() != "]":
        raise SizingError(f"{path}: {cell.name} stages are not one line a stage")

    for offset, stage in enumerate(cell.stages):
        match = STAGE.match(lines[first + offset])
        if not match or match.group(2) != stage.output:
            raise SizingError(f"{path}:{first + offset + 1}: cannot read the stage line of {stage.output}")
        lines[first + offset] = (f"{match.group(1)}, nfet = {size_table(stage.nfet)}, "
                                 f"pfet = {size_table(stage.pfet)} }},{match.group(3)}")
    Path(path).write_text("".join(lines))

    written = catalog.load(path)[cell.name]
    if [(s.nfet, s.pfet) for s in written.stages] != [(s.nfet, s.pfet) for s in cell.stages]:
        raise SizingError(f"{path}: {cell.name} reads back with other widths")


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

def report_rows(cell, table):
    rows = []
    for arc in table:
        rows.append(f"{cell.name},{arc.name},{arc.rise * 1e12:.1f},{arc.fall * 1e12:.1f},"
                    f"{arc.ratio:.3f},{bench.label(cell, arc.rise_probe)},"
                    f"{bench.label(cell, arc.fall_probe)}")
    return rows


def write_report(path, cell, table, order):
    path = Path(path)
    comment = f"# rise/fall ratios at tt and mid-table, written by {GENERATOR}"
    groups = {}
    if path.exists():
        lines = path.read_text().splitlines()
        if lines[:2] != [comment, HEADER]:
            raise SizingError(f"{path}: the first lines are not the sizing comment and header")
        for line in lines[2:]:
            groups.setdefault(line.split(",")[0], []).append(line)
    groups[cell.name] = report_rows(cell, table)
    rank = {name: index for index, name in enumerate(order)}
    names = sorted(groups, key=lambda name: rank.get(name, len(rank)))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([comment, HEADER] + [row for n in names for row in groups[n]]) + "\n")
