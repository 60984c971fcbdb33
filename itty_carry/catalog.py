# ------------------------------------------------------------------
# catalog.py : cell catalogue reader and logic model
# ------------------------------------------------------------------

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CATALOG = ROOT / "cells" / "catalog.toml"


class CatalogError(ValueError):
    pass


# ------------------------------------------------------------------
# expressions
# ------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


@dataclass(frozen=True)
class Node:
    op: str                      # var, not, and, or, xor
    args: tuple = ()
    name: str = ""

    def names(self):
        if self.op == "var":
            return {self.name}
        return set().union(*(arg.names() for arg in self.args))

    def value(self, env):
        if self.op == "var":
            return env[self.name]
        values = [arg.value(env) for arg in self.args]
        if self.op == "not":
            return 1 - values[0]
        if self.op == "and":
            return int(all(values))
        if self.op == "or":
            return int(any(values))
        return values[0] ^ values[1]


def parse(text):
    tokens = []
    for match in TOKEN.finditer(text):
        name, symbol = match.groups()
        if name:
            tokens.append(("var", name))
        elif symbol and not symbol.isspace():
            if symbol not in "!&|^()":
                raise CatalogError(f"unknown symbol {symbol!r} in {text!r}")
            tokens.append((symbol, symbol))
    tokens.append(("end", ""))
    position = 0

    def peek():
        return tokens[position][0]

    def take(kind):
        nonlocal position
        if tokens[position][0] != kind:
            wanted = {"var": "a name", "end": "the end"}.get(kind, repr(kind))
            raise CatalogError(f"expected {wanted} in {text!r}")
        position += 1
        return tokens[position - 1]

    def binary(kind, op, lower):
        def rule():
            items = [lower()]
            while peek() == kind:
                take(kind)
                items.append(lower())
            return items[0] if len(items) == 1 else Node(op, tuple(items))
        return rule

    def unary():
        if peek() == "!":
            take("!")
            return Node("not", (unary(),))
        if peek() == "(":
            take("(")
            inner = expression()
            take(")")
            return inner
        return Node("var", name=take("var")[1])

    conjunction = binary("&", "and", unary)
    exclusive = binary("^", "xor", conjunction)
    expression = binary("|", "or", exclusive)

    tree = expression()
    take("end")
    return tree


TEXT = {"and": " & ", "or": " | ", "xor": " ^ "}


def render(tree, negation, operators):
    """An expression as text, every binary group in parentheses."""
    if tree.op == "var":
        return tree.name
    if tree.op == "not":
        return negation + render(tree.args[0], negation, operators)
    inner = operators[tree.op].join(render(arg, negation, operators) for arg in tree.args)
    return f"({inner})"


# ------------------------------------------------------------------
# transistor networks
# ------------------------------------------------------------------

@dataclass
class Device:
    kind: str                    # n or p
    gate: str
    drain: str
    source: str
    width: float
    fingers: int
    name: str = ""


def dual(tree):
    if tree.op == "var":
        return tree
    if tree.op == "and":
        return Node("or", tuple(dual(arg) for arg in tree.args))
    if tree.op == "or":
        return Node("and", tuple(dual(arg) for arg in tree.args))
    raise CatalogError(f"a stage network holds only & and |, not {tree.op}")


def network(tree, top, bottom, new_node):
    """Devices of a series-parallel network between two nets, top first."""
    if tree.op == "var":
        return [(tree.name, top, bottom)]
    if tree.op == "or":
        return [d for arg in tree.args for d in network(arg, top, bottom, new_node)]
    if tree.op == "and":
        devices = []
        upper = top
        for index, arg in enumerate(tree.args):
            lower = bottom if index == len(tree.args) - 1 else new_node()
            devices += network(arg, upper, lower, new_node)
            upper = lower
        return devices
    raise CatalogError(f"a stage network holds only & and |, not {tree.op}")


# ------------------------------------------------------------------
# cells
# ------------------------------------------------------------------

@dataclass
class Stage:
    output: str
    logic: Node                  # parsed once, when the catalogue is read
    mirror: bool
    nfet: dict = field(default_factory=dict)
    pfet: dict = field(default_factory=dict)

    @property
    def pulldown(self):
        if self.logic.op != "not":
            raise CatalogError(f"stage {self.output} is not inverting: {render(self.logic, '!', TEXT)}")
        return self.logic.args[0]

    @property
    def pullup(self):
        return self.pulldown if self.mirror else dual(self.pulldown)


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    function: dict               # output to its parsed expression
    stages: list
    drive: int
    path: str
    kit: list
    release: int
    library: dict

    @property
    def inner(self):
        return [s.output for s in self.stages if s.output not in self.outputs]

    @property
    def ports(self):
        return self.inputs + ["VGND", "VNB", "VPB", "VPWR"] + self.outputs

    def support(self, output):
        """The inputs that the output's function reads, in pin order."""
        names = self.function[output].names()
        return [pin for pin in self.inputs if pin in names]

    @property
    def sized(self):
        return all(s.nfet and s.pfet for s in self.stages)

    def vectors(self):
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def evaluate_stages(self, env):
        nets = dict(env)
        pending = list(self.stages)
        while pending:
            ready = [s for s in pending if s.logic.names() <= nets.keys()]
            if not ready:
                raise CatalogError(f"{self.name}: stages form a loop or read an unknown net")
            for stage in ready:
                nets[stage.output] = stage.logic.value(nets)
                pending.remove(stage)
        return nets

    def devices(self):
        """Every device of the cell, stage by stage, pull-down first."""
        counter = {"n": 0, "p": 0}

        def new_node(kind):
            def make():
                counter[kind] += 1
                return f"{kind}{counter[kind]}"
            return make

        devices = []
        for stage in self.stages:
            for kind, tree, rail, sizes in (("n", stage.pulldown, "VGND", stage.nfet),
                                             ("p", stage.pullup, "VPWR", stage.pfet)):
                for gate, top, bottom in network(tree, stage.output, rail, new_node(kind)):
                    if gate not in sizes:
                        raise CatalogError(f"{self.name}: no {kind}fet size for {gate} in stage {stage.output}")
                    size = sizes[gate]
                    devices.append(Device(kind, gate, top, bottom, size["w"], size["nf"]))
        for index, device in enumerate(d for d in devices if d.kind == "n"):
            device.name = f"MN{index}"
        for index, device in enumerate(d for d in devices if d.kind == "p"):
            device.name = f"MP{index}"
        return devices

    def fingers(self, device):
        grid = self.library["grid"]
        steps = round(device.width / grid)
        if abs(steps * grid - device.width) > 1e-9:
            raise CatalogError(f"{self.name} {device.name}: width {device.width} is off the {grid} um grid")
        base, extra = divmod(steps, device.fingers)
        return [round((base + (1 if i < extra else 0)) * grid, 3) for i in range(device.fingers)]


def logic_cell(name, inputs, outputs, functions, drive=1):
    """A cell known by its pins and functions alone, such as a kit cell."""
    parsed = {output: parse(text) for output, text in functions.items()}
    return Cell(name, list(inputs), list(outputs), parsed, [], drive, "", [], 0, {})


def _sizes(table, scale):
    return {pin: {"w": round(v["w"] * scale, 3), "nf": v["nf"] * scale} for pin, v in table.items()}


# ------------------------------------------------------------------
# catalogue checks
# ------------------------------------------------------------------

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _positive(value):
    return _number(value) and value > 0


def _integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _count(value):
    return _integer(value) and value > 0


def _table(value):
    return isinstance(value, dict)


def _list(value):
    return isinstance(value, list) and bool(value)


def _text(value):
    return isinstance(value, str)


def _texts(value):
    return isinstance(value, list) and all(map(_text, value))


def _names(value):
    return isinstance(value, list) and bool(value) and all(_text(v) and NAME.fullmatch(v) for v in value)


LIBRARY = {
    "length":      (_positive, "not a length above 0"),
    "nfet":        (_text,     "not a model name"),
    "pfet":        (_text,     "not a model name"),
    "grid":        (_positive, "not a grid above 0"),
    "min_finger":  (_positive, "not a width above 0"),
    "nfet_height": (_positive, "not a width above 0"),
    "pfet_height": (_positive, "not a width above 0"),
}

FULL = {
    "inputs":   (_names,   "not a list of pin names"),
    "outputs":  (_names,   "not a list of pin names"),
    "function": (_table,   "not a table"),
    "drive":    (_count,   "not a positive integer"),
    "path":     (_text,    "not text"),
    "kit":      (_texts,   "not a list of cell names"),
    "release":  (_integer, "not an integer"),
    "stages":   (_list,    "not a list of stages"),
}

STAGE_KEYS = ("output", "logic", "network", "nfet", "pfet")

DERIVED = {
    "base":     (_text,    "not a cell name"),
    "drive":    (_count,   "not a positive integer"),
    "kit":      (_texts,   "not a list of cell names"),
    "release":  (_integer, "not an integer"),
}


def _fail(owner, key, problem):
    raise CatalogError(f"{owner}: {key}: {problem}")


def _require(owner, table, rules):
    for key, (test, problem) in rules.items():
        if key not in table:
            _fail(owner, key, "missing")
        if not test(table[key]):
            _fail(owner, key, problem)


def _parses(owner, key, expression):
    if not _text(expression):
        _fail(owner, key, "not text")
    try:
        parse(expression)
    except CatalogError as error:
        _fail(owner, key, error)


def _check_sizes(owner, key, table, grid):
    if not _table(table):
        _fail(owner, key, "not a table")
    for gate, size in table.items():
        where = f"{key}.{gate}"
        if not _table(size):
            _fail(owner, where, "not a table")
        _unknown(owner, where, size, ("w", "nf"))
        if "w" not in size:
            _fail(owner, f"{where}.w", "missing")
        if "nf" not in size:
            _fail(owner, f"{where}.nf", "missing")

        width = size["w"]
        if not _positive(width):
            _fail(owner, f"{where}.w", f"{width!r} is not a width above 0")
        if abs(round(width / grid) * grid - width) > 1e-9:
            _fail(owner, f"{where}.w", f"{width} um is off the {grid} um grid")

        count = size["nf"]
        if not _count(count):
            _fail(owner, f"{where}.nf", f"{count!r} is not a finger count of 1 or more")


def _check_stage(owner, index, stage, grid):
    if not _table(stage):
        _fail(owner, f"stages[{index}]", "not a table")
    output = stage.get("output")
    if not (_text(output) and NAME.fullmatch(output)):
        _fail(owner, f"stages[{index}].output", "missing" if output is None else "not a net name")

    key = f"stages.{output}"
    if "logic" not in stage:
        _fail(owner, f"{key}.logic", "missing")
    _parses(owner, f"{key}.logic", stage["logic"])
    if stage.get("network", "mirror") != "mirror":
        _fail(owner, f"{key}.network", f"{stage['network']!r} is not \"mirror\"")

    # sizes, absent while unsized, and then one for each gate of the logic
    gates = parse(stage["logic"]).names()
    for kind in ("nfet", "pfet"):
        if kind in stage:
            _check_sizes(owner, f"{key}.{kind}", stage[kind], grid)
            for gate in sorted(gates ^ stage[kind].keys()):
                _fail(owner, f"{key}.{kind}.{gate}", "missing" if gate in gates else "not a gate of the logic")
    _unknown(owner, key, stage, STAGE_KEYS)


def _unknown(owner, key, table, known):
    for name in table:
        if name not in known:
            _fail(owner, f"{key}.{name}" if key else name, "unknown key")


def _check_entry(name, entry, grid):
    if not _table(entry):
        raise CatalogError(f"{name}: not a table")
    if "base" in entry:
        _require(name, entry, DERIVED)
        _unknown(name, "", entry, DERIVED)
        return

    _require(name, entry, FULL)
    _unknown(name, "", entry, FULL)
    for output, expression in entry["function"].items():
        if output not in entry["outputs"]:
            _fail(name, f"function.{output}", "not an output")
        _parses(name, f"function.{output}", expression)
    for output in entry["outputs"]:
        if output not in entry["function"]:
            _fail(name, f"function.{output}", "missing")
    for index, stage in enumerate(entry["stages"]):
        _check_stage(name, index, stage, grid)


def _source(name, entry, entries):
    if "base" not in entry:
        return entry, 1
    base = entry["base"]
    if base not in entries:
        _fail(name, "base", f"unknown cell {base}")
    source = entries[base]
    if "base" in source:
        _fail(name, "base", f"{base} takes its stages from a base of its own")
    if entry["drive"] % source["drive"]:
        _fail(name, "drive", f"{entry['drive']} is not a multiple of the {base} drive {source['drive']}")
    return source, entry["drive"] // source["drive"]


def _check_bounds(cell):
    low, high = finger_bounds(cell)
    for stage in cell.stages:
        for kind, table in (("n", stage.nfet), ("p", stage.pfet)):
            for gate, size in table.items():
                for width in cell.fingers(Device(kind, gate, "", "", size["w"], size["nf"])):
                    if not low - 1e-9 <= width <= high[kind] + 1e-9:
                        _fail(cell.name, f"stages.{stage.output}.{kind}fet.{gate}.w",
                              f"finger {width} um lies outside {low} to {high[kind]} um")


def load(path=CATALOG):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CatalogError(f"cannot read {path}: {error}") from error

    library = data.get("library")
    if not _table(library):
        raise CatalogError(f"{path}: no [library] table")
    _require("library", library, LIBRARY)
    _unknown("library", "", library, LIBRARY)
    entries = data.get("cell")
    if not _table(entries) or not entries:
        raise CatalogError(f"{path}: no [cell.*] tables")

    # Check every entry before building any cell, since a drive-2 entry
    # takes its stages from a base that may come later in the file.
    for name, entry in entries.items():
        _check_entry(name, entry, library["grid"])

    cells = {}
    for name, entry in entries.items():
        source, scale = _source(name, entry, entries)
        stages = [Stage(s["output"], parse(s["logic"]), s.get("network") == "mirror",
                        _sizes(s.get("nfet", {}), scale), _sizes(s.get("pfet", {}), scale))
                  for s in source["stages"]]
        function = {output: parse(text) for output, text in source["function"].items()}
        cells[name] = Cell(name, list(source["inputs"]), list(source["outputs"]),
                           function, stages, entry["drive"],
                           source["path"], list(entry["kit"]), entry["release"], library)
        _check_bounds(cells[name])
    return cells


def finger_bounds(cell):
    low = cell.library["min_finger"]
    high = {"n": cell.library["nfet_height"], "p": cell.library["pfet_height"]}
    return low, high


def check_fingers(cell):
    low, high = finger_bounds(cell)
    faults = []
    for device in cell.devices():
        for width in cell.fingers(device):
            if not (low - 1e-9 <= width <= high[device.kind] + 1e-9):
                faults.append(f"{cell.name} {device.name} finger {width} um outside {low} to {high[device.kind]} um")
    return faults

