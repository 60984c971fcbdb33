# ------------------------------------------------------------------
# rules.py : device rules and widths of the sizing search
# ------------------------------------------------------------------

from itty_carry import catalog, spice

PFET_MAX    = 4.00               # four fingers
CARRY_START = 3.0                # pfet width over nfet width, per series device


class SizingError(spice.SimulationError):
    pass


# ------------------------------------------------------------------
# series chains and paths
# ------------------------------------------------------------------

def chain(tree):
    if tree.op == "var":
        return 1
    lengths = [chain(arg) for arg in tree.args]
    return sum(lengths) if tree.op == "and" else max(lengths)


def depths(tree, outside=0):
    """Longest series chain through each gate's devices, counted in devices."""
    if tree.op == "var":
        return {tree.name: outside + 1}
    lengths = [chain(arg) for arg in tree.args]
    result = {}
    for index, arg in enumerate(tree.args):
        extra = sum(lengths) - lengths[index] if tree.op == "and" else 0
        for gate, depth in depths(arg, outside + extra).items():
            result[gate] = max(result.get(gate, 0), depth)
    return result


def output_paths(cell):
    words = [part.split() for part in cell.path.split(",")]
    if len(words) == 1 and len(words[0]) == 1:
        paths = {pin: words[0][0] for pin in cell.outputs}
    else:
        paths = {part[0]: part[1] for part in words if len(part) == 2}
    if set(paths) != set(cell.outputs) or not set(paths.values()) <= {"carry", "sum"}:
        raise SizingError(f"{cell.name}: cannot read path {cell.path!r} for outputs {cell.outputs}")
    return paths


def stage_paths(cell):
    paths = output_paths(cell)

    def fed(net):
        if net in paths:
            return {paths[net]}
        readers = [s.output for s in cell.stages if net in s.logic.names()]
        if not readers:
            raise SizingError(f"{cell.name}: inner node {net} feeds no stage")
        return set().union(*(fed(reader) for reader in readers))

    # an inner stage that feeds both paths is sized with the carry path
    return ["carry" if "carry" in fed(stage.output) else "sum" for stage in cell.stages]


# ------------------------------------------------------------------
# widths
# ------------------------------------------------------------------

def grid_steps(cell, width):
    return round(width / cell.library["grid"])


def snap(cell, width):
    low = cell.library["min_finger"]
    return round(min(max(grid_steps(cell, width), grid_steps(cell, low)),
                     grid_steps(cell, PFET_MAX)) * cell.library["grid"], 3)


def nfet_widths(cell):
    low, high = cell.library["min_finger"], cell.library["nfet_height"]
    widths = []
    for stage, path in zip(cell.stages, stage_paths(cell)):
        widths.append({gate: (high if path == "carry" and depth >= 2 else low)
                       for gate, depth in depths(stage.pulldown).items()})
    return widths


def pfet_start(cell, nfets):
    start = []
    for stage, path, ntable in zip(cell.stages, stage_paths(cell), nfets):
        if path == "sum":
            start += [cell.library["min_finger"] for _ in depths(stage.pullup)]
            continue
        down = depths(stage.pulldown)
        unit = min(ntable[gate] / depth for gate, depth in down.items())
        start += [snap(cell, CARRY_START * depth * unit) for depth in depths(stage.pullup).values()]
    return start


def variables(cell):
    return [(index, gate) for index, stage in enumerate(cell.stages) for gate in depths(stage.pullup)]


def variable_names(cell):
    return [f"{cell.stages[index].output}.{gate}" for index, gate in variables(cell)]


def fingers(cell, width):
    per_finger = grid_steps(cell, cell.library["pfet_height"])
    return -(-grid_steps(cell, width) // per_finger)


def apply(cell, nfets, pfets):
    for stage, ntable in zip(cell.stages, nfets):
        stage.nfet = {gate: {"w": width, "nf": 1} for gate, width in ntable.items()}
        stage.pfet = {}
    for (index, gate), width in zip(variables(cell), pfets):
        cell.stages[index].pfet[gate] = {"w": width, "nf": fingers(cell, width)}
    faults = catalog.check_fingers(cell)
    if faults:
        raise SizingError("; ".join(faults))


# ------------------------------------------------------------------
# width text
# ------------------------------------------------------------------

def width_text(width):
    text = f"{width:.3f}"
    return text[:-1] if text.endswith("0") else text


def widths_text(cell, widths):
    return " ".join(f"{name} {width_text(width)}/{fingers(cell, width)}"
                    for name, width in zip(variable_names(cell), widths))
