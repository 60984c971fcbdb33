# ------------------------------------------------------------------
# structural.py : structural Verilog reader and logic evaluation
# ------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict                   # pin to net


@dataclass
class Module:
    name: str
    inputs: list = field(default_factory=list)       # bit names, a[0] for a bus bit
    outputs: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def drivers(self, outputs_of):
        """Net to (instance, pin) of its one driver, from each cell's output pins."""
        found = {}
        for instance in self.instances:
            for pin in outputs_of(instance.cell):
                if pin not in instance.pins:
                    continue
                net = instance.pins[pin]
                if net in found or net in self.inputs:
                    raise NetlistError(f"net {net} has more than one driver")
                found[net] = (instance, pin)
        return found


# ------------------------------------------------------------------
# reader
# ------------------------------------------------------------------

COMMENT  = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
MODULE   = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", re.S)
DECLARED = re.compile(r"^\s*(input|output|wire)\s+(?:\[(\d+):(\d+)\]\s*)?([\w\s,]+);\s*$")
INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\)\s*;\s*$", re.S)
PIN      = re.compile(r"^\.(\w+)\s*\(\s*([\w\[\]]*)\s*\)$")


def bits(kind, high, low, names):
    if high is None:
        return list(names)
    high, low = int(high), int(low)
    step = -1 if high >= low else 1
    return [f"{name}[{index}]" for name in names for index in range(high, low + step, step)]


def read(text):
    """The one module of a structural netlist: ports by bit, and cell instances."""
    text = COMMENT.sub("", text)
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise NetlistError(f"the netlist holds {len(modules)} modules, not one")
    name, _, body = modules[0]
    module = Module(name)
    for statement in (part.strip() for part in body.split(";")):
        if not statement:
            continue
        declared = DECLARED.match(statement + ";")
        if declared:
            kind, high, low, names = declared.groups()
            found = bits(kind, high, low, [n.strip() for n in names.split(",") if n.strip()])
            if kind == "input":
                module.inputs += found
            elif kind == "output":
                module.outputs += found
            continue
        instance = INSTANCE.match(statement + ";")
        if not instance:
            raise NetlistError(f"cannot read the statement {statement[:60]!r}")
        cell, label, connections = instance.groups()
        pins = {}
        for part in (p.strip() for p in connections.split(",")):
            pin = PIN.match(part)
            if not pin:
                raise NetlistError(f"{label}: cannot read the connection {part!r}")
            if pin.group(1) in pins:
                raise NetlistError(f"{label}: pin {pin.group(1)} is connected twice")
            pins[pin.group(1)] = pin.group(2)
        module.instances.append(Instance(cell, label, pins))
    if not module.inputs or not module.outputs:
        raise NetlistError(f"module {name} declares no inputs or no outputs")
    return module


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    try:
        return read(text)
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None


# ------------------------------------------------------------------
# evaluation
# ------------------------------------------------------------------

def ordered(module, functions):
    """The instances in an order that evaluates each after its drivers.
    functions maps a cell name to {output pin: parsed expression over its input pins}."""
    known = set(module.inputs)
    pending, order = list(module.instances), []
    while pending:
        ready = []
        for instance in pending:
            outputs = functions.get(instance.cell)
            if outputs is None:
                raise NetlistError(f"{instance.name}: no function for cell {instance.cell}")
            inputs = {pin: net for pin, net in instance.pins.items() if pin not in outputs}
            if all(net in known for net in inputs.values()):
                ready.append((instance, outputs, inputs))
        if not ready:
            names = " ".join(instance.name for instance in pending[:5])
            raise NetlistError(f"instances wait on nets that nothing drives, or form a loop: {names}")
        for instance, outputs, inputs in ready:
            known |= {instance.pins[pin] for pin in outputs if pin in instance.pins}
            pending.remove(instance)
        order += ready
    return order


def evaluate(order, values):
    """Every net's value for one input vector, over an order from ordered()."""
    nets = dict(values)
    for instance, outputs, inputs in order:
        environment = {pin: nets[net] for pin, net in inputs.items()}
        for pin, tree in outputs.items():
            if pin in instance.pins:
                nets[instance.pins[pin]] = tree.value(environment)
    return nets


def value_bits(tree, environment, mask):
    """A parsed expression over nets that each hold one bit for each of many vectors."""
    if tree.op == "var":
        return environment[tree.name]
    values = [value_bits(arg, environment, mask) for arg in tree.args]
    if tree.op == "not":
        return ~values[0] & mask
    result = values[0]
    for value in values[1:]:
        if tree.op == "and":
            result &= value
        elif tree.op == "or":
            result |= value
        else:
            result ^= value
    return result


def evaluate_bits(order, values, count):
    """Every net for count vectors at once: bit k of each net is vector k's value."""
    mask = (1 << count) - 1
    nets = dict(values)
    for instance, outputs, inputs in order:
        environment = {pin: nets[net] for pin, net in inputs.items()}
        for pin, tree in outputs.items():
            if pin in instance.pins:
                nets[instance.pins[pin]] = value_bits(tree, environment, mask)
    return nets
