# ------------------------------------------------------------------
# decks.py : signoff's rise/fall ratio benches, from the catalogue
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from itty_carry import bench, catalog, spice

GENERATOR = "python -m itty_carry.decks"
CONFIG    = "itc.ratio.toml"
BAND      = bench.BAND


def label(arc):
    return arc.replace("->", "_")


def arc_probes(found):
    """The probe numbers of every arc's rising and falling output, arcs in probe order."""
    table = {}
    for index, probe in enumerate(found):
        table.setdefault(probe.arc, {"rise": [], "fall": []})[probe.swing].append(index)
    for arc, edges in table.items():
        for edge, indices in edges.items():
            if not indices:
                raise bench.BenchError(f"arc {arc} has no {edge} probe")
    return table


def slowest(name, indices):
    lines = [f"let {name} = d{indices[0]}"]
    for index in indices[1:]:
        lines += [f"if d{index} gt {name}", f"  let {name} = d{index}", "end"]
    return lines


def ratio_deck(cell):
    """A deck for signoff's own runs: signoff supplies the models, the
    corner, vdd and the extracted cell, and judges every printed ratio."""
    found = bench.probes(cell)
    load = spice.LOADS[cell.drive][spice.MIDDLE]
    lines = [f"* ratio_{cell.name}.sp : rise/fall ratio of each {cell.name} arc at mid-table",
             f"* written by {GENERATOR} from cells/catalog.toml",
             "",
             f".param load = {load:g}p",
             "",
             "Vdd vdd 0 {vdd}"]
    lines += bench.stimulus(cell, found, "{vdd}", "{load}")
    lines += ["", ".control"] + bench.transient(found)

    # slowest sensitising state of each edge
    for arc, edges in arc_probes(found).items():
        lines += ["", f"* {arc}"]
        lines += slowest("slow_rise", edges["rise"]) + slowest("slow_fall", edges["fall"])
        lines += [f"let ratio_{label(arc)} = slow_rise / slow_fall", f"print ratio_{label(arc)}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ratio_config(cells, folder="benches"):
    """One [[bench]] a cell and one binding [[spec]] row an arc."""
    lines = ["# ------------------------------------------------------------------",
             f"# {CONFIG} : rise/fall ratio benches, written by {GENERATOR}",
             "# ------------------------------------------------------------------"]
    for cell in cells:
        name = f"ratio_{cell.name}"
        lines += ["", "[[bench]]", f'name = "{name}"', f'deck = "{folder}/{name}.sp"']
        for arc in arc_probes(bench.probes(cell)):
            lines += ["", "[[spec]]",
                      f'name   = "{name}_{label(arc)}"',
                      f'figure = "{name}.ratio_{label(arc)}"',
                      f"min    = {BAND[0]}",
                      f"max    = {BAND[1]}",
                      f'cell   = "{cell.name}"',
                      f'about  = "rise/fall delay ratio of {arc.replace("->", " to ")} at mid-table, '
                      f'slowest sensitising state of each edge"']
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Write signoff's rise/fall ratio benches from the catalogue.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--catalog", default=str(catalog.CATALOG))
    parser.add_argument("--build", default="build/benches")
    args = parser.parse_args(argv)

    try:
        cells = catalog.load(args.catalog)
        missing = [name for name in args.cells if name not in cells]
        if missing:
            raise bench.BenchError(f"not in the catalogue: {' '.join(missing)}")
        chosen = [cells[name] for name in args.cells]
        texts = {f"ratio_{cell.name}.sp": ratio_deck(cell) for cell in chosen}
        texts[CONFIG] = ratio_config(chosen)
    except (spice.SimulationError, catalog.CatalogError) as error:
        sys.exit(f"decks: {error}")

    folder = Path(args.build)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / name).write_text(text)
        print(folder / name)


if __name__ == "__main__":
    main()
