# ------------------------------------------------------------------
# compare.py : first-release cells beside their kit cells
# ------------------------------------------------------------------

import argparse
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from itty_carry import catalog, kitchar, liberty, spice

GENERATOR = "python -m itty_carry.compare"
REPORT    = "reports/kit_comparison.csv"
KITCHAR   = "reports/kitchar"
CORNERS   = ("tt", "ss")
HEADER    = ("cell,corner,beside,area_um2,worst_edge_ps,worst_arc,ratios,pin_cap_ff,leakage_nw,energy_fj,"
             "kit_liberty_worst_edge_ps")


class CompareError(ValueError):
    pass


# ------------------------------------------------------------------
# figures of one cell
# ------------------------------------------------------------------

@dataclass
class Figures:
    area: float                  # um2
    worst: float                 # ns, the slower edge of the slowest arc
    worst_arc: str
    ratios: list                 # (arc, cell_rise / cell_fall)
    capacitance: float           # pF, mean over input pins
    leakage: float               # nW, mean over input states
    energy: float                # pJ, mean over arcs, edges and states


def number(group, name):
    try:
        return float(group.attributes[name])
    except (KeyError, TypeError, ValueError):
        raise CompareError(f"{group.kind} {group.name!r} has no readable {name}") from None


def middle(group, kind):
    """The mid-table entry of one table group, at the fourth point of each index."""
    try:
        rows = liberty.values(group.one(kind))
        return rows[spice.MIDDLE][spice.MIDDLE]
    except (liberty.LibertyError, IndexError) as error:
        raise CompareError(f"{group.kind} {group.name!r}: no mid-table {kind} ({error})") from None


def worst_edge(arcs):
    """The slower edge of the slowest arc, from arcs given as (name, rise, fall)."""
    if not arcs:
        raise CompareError("no timing arc")
    return max((delay, f"{name} {edge}") for name, rise, fall in arcs
               for delay, edge in ((rise, "rise"), (fall, "fall")))


def figures(library, name):
    cell = library.one("cell", name)
    arcs, energies = [], []
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            arc = f"{timing.attributes.get('related_pin')}->{pin.name}"
            arcs.append((arc, middle(timing, "cell_rise"), middle(timing, "cell_fall")))
        for power in pin.find("internal_power"):
            energies += [middle(power, "rise_power"), middle(power, "fall_power")]
    inputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "input"]
    if not inputs or not energies:
        raise CompareError(f"cell {name!r} has no input pins or no internal_power tables")
    worst, worst_arc = worst_edge(arcs)
    return Figures(number(cell, "area"), worst, worst_arc,
                   [(arc, rise / fall) for arc, rise, fall in arcs],
                   sum(number(pin, "capacitance") for pin in inputs) / len(inputs),
                   number(cell, "cell_leakage_power"), sum(energies) / len(energies))


# ------------------------------------------------------------------
# the kit's published tables
# ------------------------------------------------------------------

def interpolate(points, values, at):
    """Straight-line value at one point of an ascending index, inside its range."""
    if len(points) != len(values) or len(points) < 2:
        raise CompareError("an index and its row differ in length")
    if not points[0] <= at <= points[-1]:
        raise CompareError(f"{at:g} lies outside the index {points[0]:g} to {points[-1]:g}")
    for (low, first), (high, second) in zip(zip(points, values), zip(points[1:], values[1:])):
        if low <= at <= high:
            return first + (second - first) * (at - low) / (high - low)
    raise CompareError("the index is not ascending")


def bilinear(slews, loads, rows, slew, load):
    """A table's value between its points, as a timing tool reads it."""
    if len(rows) != len(slews):
        raise CompareError("a table and its index_1 differ in length")
    return interpolate(slews, [interpolate(loads, row, load) for row in rows], slew)


def published_worst(cell, load):
    """The kit's own worst edge at the mid-table slew and the given load, in ns.

    The kit gives each cell its own load index, and at ss some cells their
    own slew index too, so every table is read between its points.
    """
    arcs = []
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            edges = []
            for kind in ("cell_rise", "cell_fall"):
                try:
                    table = timing.one(kind)
                    edges.append(bilinear(liberty.indices(table, "index_1"), liberty.indices(table, "index_2"),
                                          liberty.values(table), spice.SLEWS[spice.MIDDLE], load))
                except (liberty.LibertyError, CompareError) as error:
                    raise CompareError(f"{cell.name} {pin.name} {kind}: {error}") from None
            arcs.append((f"{timing.attributes.get('related_pin')}->{pin.name}", *edges))
    return worst_edge(arcs)


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

def row(name, corner, beside, found, published=""):
    ratios = " ".join(f"{arc} {ratio:.3f}" for arc, ratio in found.ratios)
    return (f"{name},{corner},{beside},{found.area:.4f},{found.worst * 1e3:.1f},{found.worst_arc},{ratios},"
            f"{found.capacitance * 1e3:.2f},{found.leakage:.4f},{found.energy * 1e3:.2f},{published}")


def read_cell(path, name):
    try:
        return figures(liberty.load(path), name)
    except liberty.LibertyError as error:
        raise CompareError(str(error)) from None


def rows(cells, own, kitchar, kit_liberty, corners=CORNERS):
    """Each cell, then each of its kit cells, at each corner."""
    lines = []
    for corner in corners:
        for cell in cells:
            lines.append(row(cell.name, corner, " ".join(cell.kit),
                             read_cell(Path(own) / corner / f"{cell.name}.lib", cell.name)))
            for kit in cell.kit:
                found = read_cell(Path(kitchar) / corner / f"{kit}.lib", kit)
                published = kit_liberty(corner, kit)
                drive = int(kit.rsplit("_", 1)[1])
                worst, _ = published_worst(published, spice.LOADS[drive][spice.MIDDLE])
                lines.append(row(kit, corner, cell.name, found, f"{worst * 1e3:.1f}"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Set the first-release cells beside their kit cells.")
    parser.add_argument("--config", default="signoff/itc.toml")
    parser.add_argument("--liberty", default="lib")
    parser.add_argument("--kitchar", default=KITCHAR)
    parser.add_argument("--report", default=REPORT)
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("PDK_ROOT", "")) / spice.KIT_LIBERTY
    groups = {}

    def kit_liberty(corner, name):
        if (corner, name) not in groups:
            path = folder / f"sky130_fd_sc_hd__{kit_corners[corner].liberty}.lib"
            groups[corner, name] = kitchar.kit_library(path, name).one("cell", name)
        return groups[corner, name]

    try:
        kit_corners = {corner.name: corner for corner in spice.named_corners(CORNERS)}
        names = tomllib.loads(Path(args.config).read_text())["library"]["cells"]
        cells = catalog.load()
        lines = rows([cells[name] for name in names], args.liberty, args.kitchar, kit_liberty)
    except (OSError, KeyError, tomllib.TOMLDecodeError, catalog.CatalogError, spice.SimulationError,
            liberty.LibertyError, CompareError, kitchar.KitError) as error:
        sys.exit(f"compare: {error}")
    comment = (f"# mid-table figures from the project's own characterisation, and the kit's published worst edge, "
               f"written by {GENERATOR}")
    Path(args.report).write_text("\n".join([comment, HEADER] + lines) + "\n")
    print(args.report)


if __name__ == "__main__":
    main()
