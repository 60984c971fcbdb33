# ------------------------------------------------------------------
# read.py : layout netlist of one cell, a finger a line
# ------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from itty_carry.layout.template import BULK, MODELS, RAIL, SUPPLY, WIDTH_MAX, WIDTH_MIN, LayoutError


@dataclass(frozen=True)
class Finger:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: int


@dataclass(frozen=True)
class Netlist:
    cell: str
    ports: tuple
    fingers: tuple

    @property
    def signals(self):
        return [port for port in self.ports if port not in SUPPLY]


DEVICE = re.compile(
    r"^(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+"
    r"w=([0-9.]+)u\s+l=([0-9.]+)u\s*$", re.IGNORECASE)


def _nanometres(text, where):
    value = float(text) * 1000
    if abs(value - round(value / 5) * 5) > 1e-6:
        raise LayoutError(f"{where}: {text}u is off the 5 nm grid")
    return int(round(value))


def read_netlist(path, cell):
    ports, fingers, inside, ended = None, [], False, False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        where = f"{path}:{number}"
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if words[1] != cell:
                continue
            ports, inside = words[2:], True
        elif not inside:
            continue
        elif head == ".ends":
            inside, ended = False, True
        elif text[0] in "Mm":
            match = DEVICE.match(text)
            if not match:
                raise LayoutError(f"{where}: cannot read device line '{text}'")
            name, drain, gate, source, bulk, model, width, length = match.groups()
            if model not in MODELS:
                raise LayoutError(f"{where}: unknown model {model}")
            kind = MODELS[model]
            if bulk != BULK[kind]:
                raise LayoutError(f"{where}: {name} has bulk {bulk}, not {BULK[kind]}")
            if _nanometres(length, where) != 150:
                raise LayoutError(f"{where}: {name} has l={length}u, not 0.15u")
            width = _nanometres(width, where)
            if not WIDTH_MIN <= width <= WIDTH_MAX[kind]:
                raise LayoutError(f"{where}: finger {name} of {width / 1000}u lies outside "
                                  f"{WIDTH_MIN / 1000}u to {WIDTH_MAX[kind] / 1000}u")
            fingers.append(Finger(name, kind, drain, gate, source, width))
        else:
            raise LayoutError(f"{where}: cannot read line '{text}'")
    if ports is None or not ended:
        raise LayoutError(f"{path}: no complete .subckt {cell}")
    start = next((i for i, port in enumerate(ports) if port == "VGND"), None)
    if start is None or ports[start:start + 4] != SUPPLY:
        raise LayoutError(f"{path}: ports of {cell} must hold VGND VNB VPB VPWR in that order")
    if not fingers or {f.kind for f in fingers} != {"n", "p"}:
        raise LayoutError(f"{path}: {cell} needs nfets and pfets")
    for finger in fingers:
        if {finger.drain, finger.source} & {RAIL["n" if finger.kind == "p" else "p"]}:
            raise LayoutError(f"{path}: {finger.name} reaches the wrong rail")
    return Netlist(cell, tuple(ports), tuple(fingers))
