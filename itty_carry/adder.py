# ------------------------------------------------------------------
# adder.py : two-rail hybrid adder generator
# ------------------------------------------------------------------

import argparse
import os
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from itty_carry import catalog, kitchar, stages, structural

GENERATOR = "python -m itty_carry.adder"
CONFIG    = "signoff/itc.toml"
INVERTER  = "sky130_fd_sc_hd__inv_1"

# Stand-ins for catalogue cells that are not drawn yet, with the kit pin of
# each catalogue pin. maj3 does not invert, which the ripple takes into account.
STAND_INS = {
    "itc_majn": ({"A": "A", "B": "B", "CI": "C", "CON": "X"}, False),
    "itc_gryn": ({"GI_N": "B1", "PI_N": "A1", "GJ_N": "A2", "G": "Y"}, True),
}


RAILS = {"t": "true", "c": "complement"}

# prefix cells by whether their inputs are negative: gray, black, and the
# pins GI, PI, GJ, PJ, G and P under each cell's own names
PREFIX = {
    True:  ("itc_gryn", "itc_blkn", ("GI_N", "PI_N", "GJ_N", "PJ_N", "G", "P")),
    False: ("itc_gryi", "itc_blki", ("GI", "PI", "GJ", "PJ", "GN", "PN")),
}


class AdderError(ValueError):
    pass


# ------------------------------------------------------------------
# prefix graphs over the tree's positions, ripple carry at position 0
# ------------------------------------------------------------------

def kogge_stone(count):
    levels, distance = [], 1
    while distance < count:
        levels.append([(node, node - distance) for node in range(distance, count)])
        distance *= 2
    return levels


def brent_kung(count):
    levels, distance = [], 1
    while distance < count:
        levels.append([(node, node - distance) for node in range(2 * distance - 1, count, 2 * distance)])
        distance *= 2
    distance //= 2
    while distance >= 1:
        levels.append([(node, node - distance) for node in range(3 * distance - 1, count, 2 * distance)])
        distance //= 2
    return [level for level in levels if level]


GRAPHS = {"kogge_stone": kogge_stone, "brent_kung": brent_kung}


# ------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------

@dataclass
class Cell:
    name: str                    # instance name
    kind: str                    # library cell, or a kit cell
    pins: dict                   # the kind's pin to net
    place: str = ""              # what the cell does in the block
    base: str = ""               # catalogue cell without its drive, for a carry-path cell


@dataclass
class Netlist:
    width: int
    cells: list = field(default_factory=list)
    reads: list = field(default_factory=list)       # (reader, level, needs, taken from)
    inverters: list = field(default_factory=list)   # (instance, place)

    def add(self, name, kind, pins, place="", base=""):
        self.cells.append(Cell(name, kind, pins, place, base))

    def fanout(self, outputs_of):
        """Cell inputs that each net drives."""
        count = {}
        for cell in self.cells:
            outputs = outputs_of(cell.kind)
            for pin, net in cell.pins.items():
                if pin not in outputs:
                    count.setdefault(net, []).append(f"{cell.name}.{pin}")
        return count


@dataclass(frozen=True)
class Signal:
    net: str
    sense: str                   # + a true carry or group, - its inverse, '' a complement black node


def negative(level):
    return level % 2 == 0


class Builder:
    def __init__(self, graph, width, ripple, library, cells):
        if not 1 <= ripple < width:
            raise AdderError(f"{ripple} ripple bits do not fit a width of {width}")
        self.width, self.ripple = width, ripple
        self.count = width - ripple + 1
        self.levels = graph(self.count)
        self.library, self.cells = library, cells
        self.netlist = Netlist(width)
        self.done = {}
        self.inverted = {}
        self.black = []
        self.schedule()

    # --------------------------------------------------------------
    # schedule: when each node is computed, and its span
    # --------------------------------------------------------------

    def schedule(self):
        self.lower = [{} for _ in self.levels]
        self.low = {(node, 0): node for node in range(self.count)}
        for index, level in enumerate(self.levels, 1):
            for node, other in level:
                if node in self.lower[index - 1] or not 0 <= other < node:
                    raise AdderError(f"level {index} combines node {self.position(node)} wrongly")
                self.lower[index - 1][node] = other
            for node, other in level:
                self.low[node, index] = self.low[other, self.last(other, index - 1)]

    def last(self, node, level):
        return max(k for k in range(level + 1) if k == 0 or node in self.lower[k - 1])

    def finished(self, node, level):
        return self.low[node, level] == 0

    def position(self, node):
        return node + self.ripple - 1

    # --------------------------------------------------------------
    # cells
    # --------------------------------------------------------------

    def kind(self, base):
        """The library cell of a catalogue base name, or its stand-in."""
        name = f"{base}_1"
        if name in self.library:
            return name, None
        if base not in STAND_INS or name not in self.cells:
            raise AdderError(f"{name} is neither in the library list nor given a stand-in")
        return self.cells[name].kit[0], STAND_INS[base]

    def place(self, name, base, pins, place):
        kind, stand_in = self.kind(base)
        if stand_in:
            mapping, _ = stand_in
            pins = {mapping[pin]: net for pin, net in pins.items()}
        self.netlist.add(name, kind, pins, place, base)

    def invert(self, net, name, place):
        if net not in self.inverted:
            output = f"{net.replace('[', '').replace(']', '')}_n"
            self.netlist.add(name, INVERTER, {"A": net, "Y": output}, place)
            self.netlist.inverters.append((name, place))
            self.inverted[net] = output
        return self.inverted[net]

    def operand(self, name, bit, inverted):
        net = f"{name}[{bit}]"
        if not inverted:
            return net
        return self.invert(net, f"inv_{name}{bit}", f"operand {name}[{bit}], at the block's input")

    # --------------------------------------------------------------
    # ripple slice
    # --------------------------------------------------------------

    def ripple_carry(self, rail, bit):
        """The carry into bit (bit 0 takes cin) on one rail, as a Signal."""
        key = (rail, "ripple", bit)
        if key in self.done:
            return self.done[key]
        if bit == 0:
            if rail == "t":
                signal = Signal(self.invert("cin", "inv_cin", "cin, at the block's input"), "-")
            else:
                signal = Signal("cin", "+")
        else:
            carry_in = self.ripple_carry(rail, bit - 1)
            _, stand_in = self.kind("itc_majn")
            inverts = stand_in[1] if stand_in else True
            flip = carry_in.sense == "-"
            sense = "-" if flip != inverts else "+"
            net = f"{rail}_c{bit}{'n' if sense == '-' else ''}"
            self.place(f"{rail}_rip{bit - 1}", "itc_majn",
                       {"A": self.operand("a", bit - 1, flip), "B": self.operand("b", bit - 1, flip),
                        "CI": carry_in.net, "CON": net},
                       f"{RAILS[rail]} ripple, bit {bit - 1}")
            signal = Signal(net, sense)
        self.done[key] = signal
        return signal

    # --------------------------------------------------------------
    # prefix nodes
    # --------------------------------------------------------------

    def read(self, rail, node, level, reader):
        """Node as of the level before the reader's, in the reader's polarity."""
        found = self.last(node, level - 1)
        if (level - 1 - found) % 2 == 0:
            return self.node(rail, node, found)
        if not self.finished(node, found):
            # Every such read is gathered before the graph is refused, so the
            # message names them all; the same rail's node stands in meanwhile.
            self.black.append(f"{RAILS[rail]} node {reader} reads black node "
                              f"{self.position(node)} of level {found} at level {level}")
            return self.node(rail, node, found)
        other = "c" if rail == "t" else "t"
        signal = self.node(other, node, found)
        needs = f"c{self.position(node) + 1}{'n' if negative(level - 1) == (rail == 't') else ''}"
        source = RAILS[other]
        source += " ripple" if node == 0 and found == 0 else f" node {self.position(node)}, level {found}"
        self.netlist.reads.append((f"{RAILS[rail]} node {reader}", level, needs,
                                   f"{source}, {needs}" if node == 0 and found == 0 else source))
        return signal

    def node(self, rail, node, level):
        """(G, P) Signals of a node computed at a level; P is None once finished."""
        key = (rail, node, level)
        if key in self.done:
            return self.done[key]
        position = self.position(node)
        sense = ("-" if negative(level) else "+") if rail == "t" else ("+" if negative(level) else "-")
        if level == 0 and node == 0:
            result = (self.ripple_carry(rail, self.ripple), None)
            if result[0].sense != ("-" if rail == "t" else "+"):
                raise AdderError(f"the {RAILS[rail]} ripple's last carry "
                                 "has the wrong polarity for level 0")
        elif level == 0:
            flip = rail == "c"
            names = (f"{rail}_gn{position}", f"{rail}_pn{position}")
            self.place(f"{rail}_pg{position}", "itc_pgn",
                       {"A": self.operand("a", position, flip), "B": self.operand("b", position, flip),
                        "GN": names[0], "PN": names[1]},
                       f"{RAILS[rail]} level 0, bit {position}")
            black = "-" if rail == "t" else ""
            result = (Signal(names[0], black), Signal(names[1], black))
        else:
            other = self.lower[level - 1][node]
            upper_g, upper_p = self.read(rail, node, level, position)
            lower_g, lower_p = self.read(rail, other, level, position)
            gray = lower_p is None
            suffix = "n" if negative(level) else ""
            g = f"{rail}_g{position}_l{level}{suffix}"
            p = f"{rail}_p{position}_l{level}{suffix}"
            place = f"{RAILS[rail]} node {position}, level {level}"
            name = f"{rail}_n{position}_l{level}"
            gray_kind, black_kind, (gi, pi, gj, pj, go, po) = PREFIX[level % 2 == 1]
            pins = {gi: upper_g.net, pi: upper_p.net, gj: lower_g.net}
            if gray:
                self.place(name, gray_kind, pins | {go: g}, place)
            else:
                self.place(name, black_kind, pins | {pj: lower_p.net, go: g, po: p}, place)
            finished = self.finished(node, level)
            result = (Signal(g, sense if finished or rail == "t" else ""),
                      None if gray else Signal(p, sense if rail == "t" else ""))
        self.done[key] = result
        return result

    # --------------------------------------------------------------
    # block
    # --------------------------------------------------------------

    def carries(self, bit):
        """Every Signal of the carry into a bit that either rail already holds."""
        found = []
        if bit <= self.ripple:
            keys = [(rail, "ripple", bit) for rail in ("t", "c")]
        else:
            node = bit - self.ripple
            level = self.last(node, len(self.levels))
            if not self.finished(node, level):
                raise AdderError(f"node {self.position(node)} is never finished")
            keys = [(rail, node, level) for rail in ("t", "c")]
        for key in keys:
            if key in self.done:
                value = self.done[key]
                found.append(value if isinstance(value, Signal) else value[0])
        return found

    def build(self):
        # the true rail's every node, and through its reads the complement's
        for level in range(len(self.levels) + 1):
            for node in range(self.count):
                if level == 0 or node in self.lower[level - 1]:
                    self.node("t", node, level)
        for bit in range(self.ripple + 1):
            self.ripple_carry("t", bit)
        if self.black:
            raise AdderError("a cross-rail read of a black node has no complement: " + "; ".join(self.black))

        # sums: the negative carry with PN where one exists, else P through a kit inverter
        for bit in range(self.width):
            carries = self.carries(bit)
            pn = self.pn(bit)
            minus = [signal for signal in carries if signal.sense == "-"]
            plus = [signal for signal in carries if signal.sense == "+"]
            if minus:
                pins = {"P": pn, "C": minus[0].net}
            elif plus:
                p = self.invert(pn, f"inv_pn{bit}", f"PN of bit {bit}, before its sum cell, off the carry path")
                pins = {"P": p, "C": plus[0].net}
            else:
                raise AdderError(f"no carry into bit {bit}")
            self.place(f"sum{bit}", "itc_sumx", pins | {"S": f"s[{bit}]"}, f"sum, bit {bit}")

        # cout through one kit inverter, which drives the port
        last = self.carries(self.width)
        minus = [signal for signal in last if signal.sense == "-"]
        if not minus:
            raise AdderError("the last carry is positive, so cout would need a buffer")
        place = "cout, after the last carry cell"
        self.netlist.add("inv_cout", INVERTER, {"A": minus[0].net, "Y": "cout"}, place)
        self.netlist.inverters.append(("inv_cout", place))
        return self.netlist

    def pn(self, bit):
        if bit >= self.ripple:
            _, p = self.node("t", bit - self.ripple + 1, 0)
            return p.net
        net = f"t_pn{bit}"
        if ("pn", bit) not in self.done:
            self.place(f"t_pg{bit}", "itc_pgn",
                       {"A": f"a[{bit}]", "B": f"b[{bit}]", "GN": f"t_gn{bit}", "PN": net},
                       f"PN of bit {bit}, for its sum")
            self.done["pn", bit] = net
        return net


# ------------------------------------------------------------------
# drive
# ------------------------------------------------------------------

FANOUT = 2                       # cell inputs a drive-1 output may take


def drive_two(base, library, cells):
    """The drive-2 cell of a catalogue base: its own where it is drawn, else its stand-in."""
    name = f"{base}_2"
    if name in library:
        return name, name
    if base in STAND_INS and name in cells:
        return name, cells[name].kit[0]
    return None, None


def outputs_of(kind, cells, kit_outputs):
    if kind in cells:
        return set(cells[kind].outputs)
    return kit_outputs(kind)


def fanout_step(netlist, library, cells, kit_outputs):
    """Drive 2 for every carry-path cell whose output drives more than FANOUT cell inputs."""
    loads = netlist.fanout(lambda kind: outputs_of(kind, cells, kit_outputs))
    chosen, kept = [], []
    for cell in netlist.cells:
        outputs = outputs_of(cell.kind, cells, kit_outputs)
        heavy = {net: loads.get(net, []) for pin, net in cell.pins.items() if pin in outputs}
        heavy = {net: readers for net, readers in heavy.items() if len(readers) > FANOUT}
        if not heavy or not cell.base:
            continue
        reason = "; ".join(f"{net} drives {len(readers)} cell inputs ({', '.join(readers)})"
                           for net, readers in heavy.items())
        name, kind = drive_two(cell.base, library, cells)
        if name:
            chosen.append({"instance": cell.name, "cell": name, "kind": kind, "reason": reason})
        else:
            kept.append({"instance": cell.name, "cell": f"{cell.base}_1",
                         "reason": f"{reason}, and {cell.base}_2 is neither drawn nor given a stand-in"})
    return chosen, kept


def apply_drive(netlist, table, library, cells):
    by_name = {cell.name: cell for cell in netlist.cells}
    for entry in table:
        cell = by_name.get(entry.get("instance"))
        if cell is None or not cell.base:
            raise AdderError(f"the drive table names {entry.get('instance')!r}, "
                             "which is no carry-path instance")
        name, kind = drive_two(cell.base, library, cells)
        if name != entry.get("cell") or kind != entry.get("kind"):
            raise AdderError(f"the drive table gives {cell.name} {entry.get('cell')} as {entry.get('kind')}, "
                             f"but drive 2 of {cell.base} is {name} as {kind}")
        cell.kind = kind


def read_drive(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise AdderError(f"cannot read {path}: {error}") from error
    table = data.get("drive", [])
    if not isinstance(table, list) or not all(isinstance(entry, dict) for entry in table):
        raise AdderError(f"{path}: [[drive]] entries are not tables")
    for entry in table:
        missing = [key for key in ("instance", "cell", "kind", "reason") if not isinstance(entry.get(key), str)]
        if missing:
            raise AdderError(f"{path}: a [[drive]] entry has no {', '.join(missing)}")
    return table


def drive_text(chosen, kept, name):
    def quoted(text):
        return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'

    lines = ["# ------------------------------------------------------------------",
             f"# {name}.drive.toml : drive-2 instances, written by {GENERATOR} --drive",
             "# ------------------------------------------------------------------"]
    for title, entries in (("drive", chosen), ("kept", kept)):
        for entry in entries:
            lines += ["", f"[[{title}]]"]
            width = max(len(key) for key in entry)
            lines += [f"{key:<{width}} = {quoted(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# writers
# ------------------------------------------------------------------

def verilog(netlist, name, graph, ripple):
    lines = [f"// {name}: {netlist.width}-bit two-rail adder, {graph} above a {ripple}-bit ripple,",
             f"// written by {GENERATOR}",
             "",
             f"module {name} (a, b, cin, s, cout);",
             f"  input  [{netlist.width - 1}:0] a;",
             f"  input  [{netlist.width - 1}:0] b;",
             "  input  cin;",
             f"  output [{netlist.width - 1}:0] s;",
             "  output cout;",
             ""]
    ports = {"cin", "cout"} | {f"{port}[{bit}]" for port in "abs" for bit in range(netlist.width)}
    wires = sorted({net for cell in netlist.cells for net in cell.pins.values() if net and net not in ports})
    lines += [f"  wire {net};" for net in wires]
    lines.append("")
    for cell in netlist.cells:
        pins = ", ".join(f".{pin}({net})" for pin, net in cell.pins.items())
        lines.append(f"  {cell.kind} {cell.name} ({pins});")
    lines += ["", "endmodule"]
    return "\n".join(lines) + "\n"


def restoring(module, cells, cdl):
    """Every restoring stage between two carry cells of a netlist, as
    (stages, description), each kit cell's stages from the kit's CDL."""
    kits = sorted({instance.cell for instance in module.instances if instance.cell not in cells})
    depths = stages.kit_stages(kits, cdl)
    found = stages.between(module, stages.carry_kinds(cells, STAND_INS), depths.__getitem__, cells,
                           kitchar.kit_outputs)
    return sorted(found.values(), key=lambda item: item[1])


def report(netlist, name, command, restoring_stages):
    counts = {}
    for cell in netlist.cells:
        counts[cell.kind] = counts.get(cell.kind, 0) + 1
    lines = [f"# {name} netlist, written by {' '.join(command)}", "", "cells"]
    lines += [f"  {kind:<28} {count:>3}" for kind, count in sorted(counts.items())]
    lines += [f"  {'total':<28} {len(netlist.cells):>3}", ""]
    lines.append("cross-rail reads (reader, level, needs, taken from)")
    lines += [f"  {reader}, level {level}, {needs}, {source}" for reader, level, needs, source in netlist.reads]
    lines += ["", "kit inverters (instance, place)"]
    lines += [f"  {instance}, {place}" for instance, place in netlist.inverters]
    count = sum(value for value, _ in restoring_stages)
    lines += ["", f"restoring stages between carry cells ({count}, each kit cell's stages from the kit's CDL)"]
    lines += [f"  {text}" for _, text in restoring_stages] or ["  none"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# cell functions
# ------------------------------------------------------------------

def functions(kinds, cells, kit_liberty):
    """Each cell's output functions: the catalogue's for its own cells, and the
    kit's Liberty for kit cells."""
    found = {}
    for kind in sorted(set(kinds)):
        if kind in cells:
            found[kind] = dict(cells[kind].function)
        else:
            pins = kitchar.kit_pins(kit_liberty, kind)
            found[kind] = {output: catalog.parse(text) for output, text in pins.functions.items()}
    return found


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

def library_list(config=CONFIG):
    try:
        return tomllib.loads(Path(config).read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise AdderError(f"cannot read the library list of {config}: {error}") from error


def generate(graph, width, ripple, drive_table, library, cells):
    builder = Builder(GRAPHS[graph], width, ripple, library, cells)
    netlist = builder.build()
    apply_drive(netlist, drive_table, library, cells)
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the two-rail hybrid adder.")
    parser.add_argument("--name", default="ks16")
    parser.add_argument("--graph", default="kogge_stone", choices=sorted(GRAPHS))
    parser.add_argument("--width", type=int, default=16)
    parser.add_argument("--ripple", type=int, default=4)
    parser.add_argument("--drive-table", default="flow/ks16.drive.toml")
    parser.add_argument("--rtl", default="build/rtl/ks16.v")
    parser.add_argument("--report", default="build/reports/ks16_netlist.txt")
    parser.add_argument("--drive", action="store_true",
                        help="write the drive table from the fanout step instead of the RTL")
    args = parser.parse_args(argv)

    command = [GENERATOR] + (argv if argv is not None else sys.argv[1:])
    try:
        library, cells = library_list(), catalog.load()
        if args.drive:
            netlist = generate(args.graph, args.width, args.ripple, [], library, cells)
            chosen, kept = fanout_step(netlist, library, cells, kitchar.kit_outputs)
            outputs = {args.drive_table: drive_text(chosen, kept, args.name)}
        else:
            table = read_drive(args.drive_table)
            netlist = generate(args.graph, args.width, args.ripple, table, library, cells)
            text = verilog(netlist, args.name, args.graph, args.ripple)
            cdl = Path(os.environ.get("PDK_ROOT", "")) / stages.KIT_CDL
            found = restoring(structural.read(text), cells, cdl)
            outputs = {args.rtl: text, args.report: report(netlist, args.name, command, found)}
    except (AdderError, catalog.CatalogError, kitchar.KitError, stages.StageError,
            structural.NetlistError) as error:
        sys.exit(f"adder: {error}")
    for path, text in outputs.items():
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
        print(path)


if __name__ == "__main__":
    main()
