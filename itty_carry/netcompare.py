# ------------------------------------------------------------------
# netcompare.py : final netlist against the synthesised one
# ------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

GENERATOR = "python -m itty_carry.netcompare"

# cells of the physical flow, set apart from the logic
PHYSICAL  = re.compile(r"^sky130_fd_sc_hd__(tapvpwrvgnd|fill|decap|fakediode|diode)_\d+$")
KEYWORDS  = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1"}
STATEMENT = re.compile(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(")


class CompareError(ValueError):
    pass


def instances(text, what):
    """Instance name to cell of every cell instance in a flat netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", "", text, flags=re.S)
    if not re.search(r"\bmodule\b", text) or not re.search(r"\bendmodule\b", text):
        raise CompareError(f"{what} holds no whole module")
    found = {}
    for statement in text.split(";"):
        match = STATEMENT.match(statement)
        if not match or match.group(1) in KEYWORDS:
            continue
        cell, name = match.groups()
        if name in found:
            raise CompareError(f"{what} holds instance {name} twice")
        found[name] = cell
    if not found:
        raise CompareError(f"{what} holds no cell instance")
    return found


def compare(synthesised, final):
    """Each logic cell that the flow added, removed or resized."""
    faults = []
    for name, cell in sorted(synthesised.items()):
        if name not in final:
            faults.append(f"removed: {name} ({cell})")
        elif final[name] != cell:
            faults.append(f"resized: {name} from {cell} to {final[name]}")
    for name, cell in sorted(final.items()):
        if name not in synthesised and not PHYSICAL.match(cell):
            faults.append(f"added: {name} ({cell})")
    return faults


def read(path):
    try:
        return instances(Path(path).read_text(), path)
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Compare a final netlist with the synthesised one.")
    parser.add_argument("synthesised")
    parser.add_argument("final")
    args = parser.parse_args(argv)
    try:
        synthesised, final = read(args.synthesised), read(args.final)
    except CompareError as error:
        sys.exit(f"netcompare: {error}")
    faults = compare(synthesised, final)
    physical = sum(1 for cell in final.values() if PHYSICAL.match(cell))
    print(f"netcompare: {len(synthesised)} logic instances synthesised, "
          f"{physical} physical cells added by the flow")
    if faults:
        sys.exit("\n".join(f"netcompare: FAIL {line}" for line in faults))


if __name__ == "__main__":
    main()
