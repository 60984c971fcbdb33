# ------------------------------------------------------------------
# liberty.py : Liberty writer and reader
# ------------------------------------------------------------------

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from itty_carry import area, catalog, spice

GENERATOR = "python -m itty_carry.liberty"

TIMING = (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "transition"),
          ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "transition"))
POWER  = (("rise_power", "rise"), ("fall_power", "fall"))


class LibertyError(ValueError):
    pass


# ------------------------------------------------------------------
# writer
# ------------------------------------------------------------------

def expression(tree):
    return catalog.render(tree, "!", {"and": "&", "or": "|", "xor": "^"})


def number(value):
    return f"{value:.10f}"


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(name, template, slews, loads, rows, indent):
    pad = " " * indent
    body = [f"{pad}{name} (\"{template}\") {{",
            f"{pad}    index_1({index(slews)});",
            f"{pad}    index_2({index(loads)});"]
    lines = [f'"{", ".join(number(value) for value in row)}"' for row in rows]
    body.append(f"{pad}    values({(', ' + chr(92) + chr(10) + pad + '        ').join(lines)});")
    body.append(f"{pad}}}")
    return body


def header(library, corner):
    vdd, temp = corner["vdd"], corner["temp"]
    return [
        f'library ("{library}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    pulling_resistance_unit : "1kohm";',
        '    leakage_power_unit : "1nW";',
        '    capacitive_load_unit (1.0000000000, "pf");',
        '    default_max_transition : 1.5000000000;',
        f'    default_operating_conditions : "{corner["liberty"]}";',
        f'    operating_conditions ("{corner["liberty"]}") {{',
        f"        process : 1.0000000000;",
        f"        temperature : {number(temp)};",
        f"        voltage : {number(vdd)};",
        '        tree_type : "balanced_tree";',
        "    }",
        "    nom_process : 1.0000000000;",
        f"    nom_temperature : {number(temp)};",
        f"    nom_voltage : {number(vdd)};",
        f'    voltage_map ("VPWR", {number(vdd)});',
        f'    voltage_map ("VPB", {number(vdd)});',
        '    voltage_map ("VGND", 0.0000000000);',
        '    voltage_map ("VNB", 0.0000000000);',
        "    input_threshold_pct_rise : 50.0000000000;",
        "    input_threshold_pct_fall : 50.0000000000;",
        "    output_threshold_pct_rise : 50.0000000000;",
        "    output_threshold_pct_fall : 50.0000000000;",
        "    slew_lower_threshold_pct_rise : 20.0000000000;",
        "    slew_lower_threshold_pct_fall : 20.0000000000;",
        "    slew_upper_threshold_pct_rise : 80.0000000000;",
        "    slew_upper_threshold_pct_fall : 80.0000000000;",
        "    slew_derate_from_library : 1.0000000000;",
        '    lu_table_template ("del_1_7_7") {',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1 ("1, 2, 3, 4, 5, 6, 7");',
        '        index_2 ("1, 2, 3, 4, 5, 6, 7");',
        "    }",
        '    power_lut_template ("power_outputs_1") {',
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1 ("1, 2, 3, 4, 5, 6, 7");',
        '        index_2 ("1, 2, 3, 4, 5, 6, 7");',
        "    }",
    ]


PG_PINS = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
           ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB"))


def cell_group(cell, raw, cell_area):
    slews, loads = raw["slews"], raw["loads"]
    leakage = raw["leakage"]
    lines = [f'    cell ("{cell.name}") {{',
             f"        area : {number(cell_area)};",
             f"        cell_leakage_power : {number(sum(s['nw'] for s in leakage) / len(leakage))};"]
    for state in leakage:
        lines += ["        leakage_power () {",
                  f'            when : "{state["when"]}";',
                  f"            value : {number(state['nw'])};",
                  "        }"]
    for name, kind, bias in PG_PINS:
        lines += [f'        pg_pin ("{name}") {{',
                  f'            pg_type : "{kind}";',
                  f'            voltage_name : "{name}";']
        lines += [f'            related_bias_pin : "{bias}";'] if bias else \
                 ['            physical_connection : "device_layer";']
        lines.append("        }")

    # inputs
    for pin in cell.inputs:
        capacity = raw["capacitance"][pin]
        lines += [f'        pin ("{pin}") {{',
                  '            direction : "input";',
                  f"            capacitance : {number((capacity['rise'] + capacity['fall']) / 2)};",
                  f"            rise_capacitance : {number(capacity['rise'])};",
                  f"            fall_capacitance : {number(capacity['fall'])};",
                  f"            max_transition : {number(slews[-1])};",
                  '            related_power_pin : "VPWR";',
                  '            related_ground_pin : "VGND";',
                  "        }"]

    # outputs, with their arcs
    for output in cell.outputs:
        lines += [f'        pin ("{output}") {{',
                  '            direction : "output";',
                  f'            function : "{expression(cell.function[output])}";',
                  f"            max_capacitance : {number(loads[-1])};",
                  '            related_power_pin : "VPWR";',
                  '            related_ground_pin : "VGND";']
        for arc in (a for a in raw["arcs"] if a["output"] == output):
            lines += ["            timing () {",
                      f'                related_pin : "{arc["pin"]}";',
                      f'                timing_sense : "{arc["sense"]}";',
                      '                timing_type : "combinational";']
            for group, edge, kind in TIMING:
                lines += table(group, "del_1_7_7", slews, loads, arc[edge][kind], 16)
            lines.append("            }")
        for arc in (a for a in raw["arcs"] if a["output"] == output):
            for power in arc["power"]:
                lines += ["            internal_power () {",
                          f'                related_pin : "{arc["pin"]}";']
                if power["when"]:
                    lines.append(f'                when : "{power["when"]}";')
                for group, edge in POWER:
                    lines += table(group, "power_outputs_1", slews, loads, power[edge], 16)
                lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


def write(cell, raw, cell_area, source, generator=GENERATOR):
    corner = raw["corner"]
    library = f"{cell.name}__{corner['liberty']}"
    lines = [f"/* {library}, written by {generator} from {source} */"]
    lines += header(library, corner)
    lines += cell_group(cell, raw, cell_area)
    lines.append("}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# reader
# ------------------------------------------------------------------

@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name!r} has {len(found)} {kind} groups"
                               + (f" named {name!r}" if name else ""))
        return found[0]


LEXEME = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([A-Za-z0-9_.+\-!&|^]+)|(.))', re.S)


def tokens(text):
    position = 0
    while position < len(text):
        match = LEXEME.match(text, position)
        if not match or match.end() == position:
            break
        position = match.end()
        comment, string, joined, word, symbol = match.groups()
        if comment or joined:
            continue
        if string:
            yield string[1:-1]
        elif word:
            yield word
        elif symbol and not symbol.isspace():
            yield symbol


def read(text):
    """The groups and attributes of a Liberty file, as Group trees."""
    stream = list(tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise LibertyError(f"the file ends inside a group{f', expecting {expected!r}' if expected else ''}")
        token = stream[position]
        if expected is not None and token != expected:
            raise LibertyError(f"expected {expected!r}, found {token!r}")
        position += 1
        return token

    def body(group):
        while True:
            word = take()
            if word == "}":
                return group
            if stream[position:position + 1] == [":"]:
                take(":")
                value = take()
                take(";")
                group.attributes[word] = value
                continue
            take("(")
            args = []
            while stream[position] != ")":
                token = take()
                if token != ",":
                    args.append(token)
            take(")")
            if stream[position:position + 1] == ["{"]:
                take("{")
                group.groups.append(body(Group(word, args[0] if args else "")))
            else:
                if stream[position:position + 1] == [";"]:
                    take(";")
                group.attributes[word] = args

    word = take()
    take("(")
    name = take()
    take(")")
    take("{")
    library = body(Group(word, name))
    if position != len(stream):
        raise LibertyError("text follows the library group")
    if library.kind != "library":
        raise LibertyError(f"the file opens with {library.kind}, not library")
    return library


def values(group):
    """The rows of a table group as lists of floats."""
    try:
        return [[float(item) for item in row.split(",")] for row in group.attributes["values"]]
    except (KeyError, ValueError) as error:
        raise LibertyError(f"{group.kind} has no readable values ({error})") from None


def indices(group, name):
    try:
        return [float(item) for item in group.attributes[name][0].split(",")]
    except (KeyError, IndexError, ValueError) as error:
        raise LibertyError(f"{group.kind} has no readable {name} ({error})") from None


def arc_tables(library, cell, pin, output):
    """cell_rise, cell_fall, rise_transition and fall_transition of one arc."""
    timings = [t for t in library.one("cell", cell).one("pin", output).find("timing")
               if t.attributes.get("related_pin") == pin]
    if len(timings) != 1:
        raise LibertyError(f"{cell} has {len(timings)} timing groups from {pin} to {output}")
    return {name: values(timings[0].one(name)) for name, _, _ in TIMING}


# ------------------------------------------------------------------
# exchanged arcs
# ------------------------------------------------------------------

BAND_SHARE = 0.05
BAND_FLOOR = 0.002               # ns


def exchange_margin(rise, fall):
    """Least ratio, over the grid, of |rise - fall| to twice the arcs band
    (5% of the larger value or 2 ps). Above 1, an exchange of the two tables
    shows at every point."""
    if not rise or len(rise) != len(fall) or any(len(a) != len(b) or not a for a, b in zip(rise, fall)):
        raise LibertyError("the rise and fall tables are empty or of different shapes")
    margins = []
    for row_rise, row_fall in zip(rise, fall):
        for up, down in zip(row_rise, row_fall):
            band = max(BAND_SHARE * max(up, down), BAND_FLOOR)
            margins.append(abs(up - down) / (2 * band))
    return min(margins)


def load(path):
    try:
        return read(Path(path).read_text())
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error}") from error
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write Liberty from raw tables.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--build", default="build/lib")
    args = parser.parse_args(argv)

    try:
        cells = catalog.load()
        for corner in (c.name for c in spice.named_corners(args.corners)):
            for name in args.cells:
                if name not in cells:
                    raise LibertyError(f"{name} is not in the catalogue")
                source = Path(args.char) / corner / f"{name}.json"
                try:
                    raw = json.loads(source.read_text())
                except (OSError, ValueError) as error:
                    raise LibertyError(f"cannot read {source}: {error}") from error
                width, height = area.lef_size(Path(args.lef) / f"{name}.lef", name)
                text = write(cells[name], raw, width * height, source)
                read(text)
                target = Path(args.build) / corner / f"{name}.lib"
                target.parent.mkdir(parents=True, exist_ok=True)
                target.write_text(text)
                print(target)
    except (LibertyError, area.AreaError, catalog.CatalogError, spice.SimulationError,
            KeyError, TypeError) as error:
        sys.exit(f"liberty: {error!r}" if isinstance(error, (KeyError, TypeError)) else f"liberty: {error}")


if __name__ == "__main__":
    main()
