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
            raise CatalogError(f"expected {kind!r} in {text!r}")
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
    logic: str
    mirror: bool
    nfet: dict = field(default_factory=dict)
    pfet: dict = field(default_factory=dict)

    @property
    def pulldown(self):
        tree = parse(self.logic)
        if tree.op != "not":
            raise CatalogError(f"stage {self.output} is not inverting: {self.logic}")
        return tree.args[0]

    @property
    def pullup(self):
        return self.pulldown if self.mirror else dual(self.pulldown)


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    function: dict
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
            ready = [s for s in pending if parse(s.logic).names() <= nets.keys()]
            if not ready:
                raise CatalogError(f"{self.name}: stages form a loop or read an unknown net")
            for stage in ready:
                nets[stage.output] = parse(stage.logic).value(nets)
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


def _sizes(table, scale):
    return {pin: {"w": round(v["w"] * scale, 3), "nf": v["nf"] * scale} for pin, v in table.items()}


def load(path=CATALOG):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CatalogError(f"cannot read {path}: {error}") from error
    library = data.get("library")
    if not library or "cell" not in data:
        raise CatalogError(f"{path}: no [library] or no cells")
    cells = {}
    for name, entry in data["cell"].items():
        scale = 1
        source = entry
        if "base" in entry:
            if entry["base"] not in data["cell"]:
                raise CatalogError(f"{name}: unknown base {entry['base']}")
            source = data["cell"][entry["base"]]
            scale = entry["drive"] // source["drive"]
        try:
            stages = [Stage(s["output"], s["logic"], s.get("network") == "mirror",
                            _sizes(s.get("nfet", {}), scale), _sizes(s.get("pfet", {}), scale))
                      for s in source["stages"]]
            cells[name] = Cell(name, list(source["inputs"]), list(source["outputs"]),
                               dict(source["function"]), stages, entry["drive"],
                               source["path"], list(entry["kit"]), entry["release"], library)
        except KeyError as error:
            raise CatalogError(f"{name}: missing key {error}") from error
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

