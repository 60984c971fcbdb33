# ------------------------------------------------------------------
# size.py : P/N sizing bench for equal rise and fall
# ------------------------------------------------------------------

import argparse
import itertools
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from itty_carry import catalog, netlist

GENERATOR = "python -m itty_carry.size"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
REPORT = catalog.ROOT / "reports" / "sizing.csv"
HEADER = "cell,arc,rise_ps,fall_ps,ratio,rise_state,fall_state"

# ------------------------------------------------------------------
# corner, table point and limits
# ------------------------------------------------------------------

SUPPLY      = 1.80
TEMPERATURE = 25
TRANSITION  = 0.122474e-9        # 20% to 80%, mid-table index_1
LOAD        = 0.0060896510e-12   # sky130_fd_sc_hd__a21oi_1 index_2, fourth point
EDGE_START  = 0.1e-9
WINDOW      = 3e-9
TIME_STEP   = 1e-12

BAND        = (0.85, 1.15)
AIM         = (0.97, 1.03)
RUNS        = 60
PFET_MAX    = 4.00               # four fingers
CARRY_START = 3.0                # pfet width over nfet width, per series device
SCALE_RUNS  = 4
PROBE       = 1.25
LONGEST     = math.log(2)
DAMPING     = 0.01

# The finger trim keeps every ratio within MARGIN, because BAND must still hold
# after RC extraction and at ss, which this schematic run at tt does not see.
MARGIN      = (0.90, 1.10)
TRIM_RUNS   = 20
ROUND_UP    = 1.10               # widest step up to full fingers, as a factor


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------
# arcs and sensitising states
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Event:
    pin: str
    output: str
    state: tuple                 # (pin, value) of each side input
    edge: str                    # input edge
    swing: str                   # output edge

    @property
    def arc(self):
        return f"{self.pin}->{self.output}"

    def label(self, inputs):
        values = dict(self.state) | {self.pin: self.edge}
        return " ".join(f"{pin}={values[pin]}" for pin in inputs if pin in values)


@dataclass
class Arc:
    name: str
    rise: float
    rise_event: Event
    fall: float
    fall_event: Event

    @property
    def ratio(self):
        return self.rise / self.fall


def events(cell):
    found = []
    for output in cell.outputs:
        tree = catalog.parse(cell.function[output])
        support = [pin for pin in cell.inputs if pin in tree.names()]
        for pin in support:
            sides = [side for side in support if side != pin]
            for bits in itertools.product((0, 1), repeat=len(sides)):
                state = tuple(zip(sides, bits))
                low = tree.value(dict(state) | {pin: 0})
                high = tree.value(dict(state) | {pin: 1})
                if low == high:
                    continue
                for edge, final in (("rise", high), ("fall", low)):
                    found.append(Event(pin, output, state, edge, "rise" if final else "fall"))
    return found


def in_band(ratio, band=BAND):
    return band[0] <= ratio <= band[1]


# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

def models():
    path = Path(os.environ.get("PDK_ROOT", "")) / MODELS
    if not os.environ.get("PDK_ROOT") or not path.is_file():
        raise BenchError(f"no combined models at $PDK_ROOT/{MODELS}")
    return path


def subcircuit(cell):
    # The kit's fets are subcircuits, so every device line becomes an X instance.
    return [("X" + line if line.startswith("M") else line)
            for line in netlist.schematic(cell).splitlines()]


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


TT = Corner("tt", "tt", SUPPLY, TEMPERATURE)


def deck(cell, found, model_path, load=LOAD, transition=TRANSITION, window=WINDOW,
         corner=TT, circuit=None):
    ramp = transition / 0.6
    stop = EDGE_START + ramp + window
    supply = corner.vdd
    half = supply / 2
    lines = [f"* {cell.name} sizing bench, written by {GENERATOR}",
             f".lib {model_path} {corner.process}",
             f".temp {corner.temp}",
             ""]
    lines += circuit if circuit is not None else subcircuit(cell)
    lines += ["", f"Vdd vdd 0 {supply}"]

    # one instance an event
    for index, event in enumerate(found):
        nets = {pin: "0" for pin in cell.inputs}
        nets |= {pin: ("vdd" if value else "0") for pin, value in event.state}
        nets[event.pin] = f"in{index}"
        outputs = [f"out{index}_{pin}" for pin in cell.outputs]
        first, last = (0, supply) if event.edge == "rise" else (supply, 0)
        lines.append(f"X{index} {' '.join(nets[p] for p in cell.inputs)} 0 0 vdd vdd "
                     f"{' '.join(outputs)} {cell.name}")
        lines.append(f"V{index} in{index} 0 PWL(0 {first} {EDGE_START:.6g} {first} "
                     f"{EDGE_START + ramp:.6g} {last})")
        lines += [f"C{index}_{pin} {net} 0 {load:.10g}" for pin, net in zip(cell.outputs, outputs)]

    lines += ["", ".control", "set num_threads=1", f"tran {TIME_STEP:.6g} {stop:.6g} 0 {TIME_STEP:.6g}"]
    for index, event in enumerate(found):
        lines.append(f"meas tran d{index} trig v(in{index}) val={half} {event.edge}=1 "
                     f"targ v(out{index}_{event.output}) val={half} {event.swing}=last")
    lines += [f'echo "delay {index} $&d{index}"' for index in range(len(found))]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------

def delays(output, count):
    found = {}
    for match in re.finditer(r"^delay (\d+)(.*)$", output, re.M):
        found[int(match.group(1))] = match.group(2).strip()
    values = []
    for index in range(count):
        if index not in found:
            raise BenchError(f"delay {index} is missing from the ngspice output")
        try:
            value = float(found[index])
        except ValueError:
            raise BenchError(f"delay {index} reads {found[index]!r}, not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"delay {index} is {value}, not a positive time")
        values.append(value)
    return values


def arcs(found, values):
    if len(found) != len(values):
        raise BenchError(f"{len(values)} delays for {len(found)} events")
    slowest = {}
    for event, value in zip(found, values):
        edges = slowest.setdefault(event.arc, {})
        if event.swing not in edges or value > edges[event.swing][0]:
            edges[event.swing] = (value, event)
    table = []
    for name, edges in slowest.items():
        if set(edges) != {"rise", "fall"}:
            raise BenchError(f"arc {name} has no {'rise' if 'rise' not in edges else 'fall'} event")
        table.append(Arc(name, *edges["rise"], *edges["fall"]))
    return table


def simulate(cell, folder, load=LOAD, transition=TRANSITION, window=WINDOW, corner=TT, circuit=None):
    found = events(cell)
    text = deck(cell, found, models(), load, transition, window, corner, circuit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "bench.sp").write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run ngspice: {error}") from error
    log = folder / "bench.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"ngspice stopped with code {run.returncode}, see {log}")
    try:
        return arcs(found, delays(run.stdout, len(found)))
    except BenchError as error:
        raise BenchError(f"{error}, see {log}") from None


# ------------------------------------------------------------------
# device rules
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
        raise BenchError(f"{cell.name}: cannot read path {cell.path!r} for outputs {cell.outputs}")
    return paths


def stage_paths(cell):
    paths = output_paths(cell)

    def fed(net):
        if net in paths:
            return {paths[net]}
        readers = [s.output for s in cell.stages if net in catalog.parse(s.logic).names()]
        if not readers:
            raise BenchError(f"{cell.name}: inner node {net} feeds no stage")
        return set().union(*(fed(reader) for reader in readers))

    # an inner stage that feeds both paths is sized with the carry path
    return ["carry" if "carry" in fed(stage.output) else "sum" for stage in cell.stages]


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
        raise BenchError("; ".join(faults))


# ------------------------------------------------------------------
# search
# ------------------------------------------------------------------

def deviation(table):
    return max(abs(math.log(arc.ratio)) for arc in table)


def solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for entry in range(column, size + 1):
                rows[row][entry] -= factor * rows[column][entry]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][entry] * result[entry] for entry in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def newton_step(jacobian, errors, free):
    normal = [[sum(line[i] * line[j] for line in jacobian) + (DAMPING if i == j else 0) for j in free]
              for i in free]
    right = [-sum(line[i] * error for line, error in zip(jacobian, errors)) for i in free]
    return dict(zip(free, solve(normal, right)))


def next_widths(cell, widths, jacobian, errors):
    low = cell.library["min_finger"]
    free = list(range(len(widths)))
    while free:
        move = newton_step(jacobian, errors, free)
        blocked = [v for v in free if (widths[v] <= low and move[v] < 0)
                   or (widths[v] >= PFET_MAX and move[v] > 0)]
        if not blocked:
            break
        free = [v for v in free if v not in blocked]
    else:
        return list(widths)
    longest = max(abs(value) for value in move.values())
    scale = min(1.0, LONGEST / longest) if longest else 0.0
    return [snap(cell, width * math.exp(scale * move.get(v, 0.0))) for v, width in enumerate(widths)]


def search(cell, folder, log=print):
    nfets = nfet_widths(cell)
    runs = []

    def evaluate(widths):
        if len(runs) >= RUNS:
            raise BenchError(f"{cell.name}: {RUNS} ngspice runs used")
        apply(cell, nfets, widths)
        table = simulate(cell, folder)
        runs.append((list(widths), table))
        log(f"{cell.name} run {len(runs)}: "
            + " ".join(f"{arc.name} {arc.ratio:.3f}" for arc in table))
        return table

    def errors(table):
        return [math.log(arc.ratio) for arc in table]

    # start, carry stages scaled until rise is faster than fall
    # A stage-wide scale moves the ratio only about as the square root of
    # the width, so the widths are scaled by the worst ratio cubed.
    widths = pfet_start(cell, nfets)
    table = evaluate(widths)
    carry = {pin for pin, path in output_paths(cell).items() if path == "carry"}
    scaled = [index for index, path in enumerate(stage_paths(cell)) if path == "carry"]
    for _ in range(SCALE_RUNS):
        slow = max([arc.ratio for arc in table if arc.rise_event.output in carry], default=1.0)
        if slow <= 1.0:
            break
        widths = [snap(cell, width * slow ** 3) if index in scaled else width
                  for (index, _), width in zip(variables(cell), widths)]
        table = evaluate(widths)
    base = errors(table)
    start = len(runs) - 1

    # sensitivities, one probe run a width
    # The log ratio of every arc is taken as linear in the log widths. The
    # slopes are measured once, at the start, and every later run is a
    # Newton step that moves all widths together.
    columns = []
    for v, width in enumerate(widths):
        probe = list(widths)
        probe[v] = snap(cell, width * PROBE)
        if probe[v] == width:
            probe[v] = snap(cell, width / PROBE)
        shift = math.log(probe[v] / width)
        columns.append([(after - before) / shift
                        for before, after in zip(base, errors(evaluate(probe)))])
    jacobian = [list(row) for row in zip(*columns)]

    # Newton steps from the start
    table = runs[start][1]
    while not all(in_band(arc.ratio, AIM) for arc in table) and len(runs) < RUNS:
        widths = next_widths(cell, widths, jacobian, errors(table))
        if any(widths == tried for tried, _ in runs):
            break
        table = evaluate(widths)

    # finger trim from the best run
    best, table = min(runs, key=lambda run: deviation(run[1]))
    log(f"{cell.name} searched: {widths_text(cell, best)}")

    def trial(widths):
        apply(cell, nfets, widths)
        return simulate(cell, folder)

    widths, table, trims = trim(cell, best, table, trial, log)
    apply(cell, nfets, widths)
    log(f"{cell.name} trimmed: {widths_text(cell, widths)}")
    return table, len(runs), trims


# ------------------------------------------------------------------
# finger trim
# ------------------------------------------------------------------

def trim_order(cell, widths):
    """Pfets that can lose a finger, least width above whole fingers first."""
    per_finger = grid_steps(cell, cell.library["pfet_height"])
    low = grid_steps(cell, cell.library["min_finger"])
    order = []
    for v, width in enumerate(widths):
        steps, count = grid_steps(cell, width), fingers(cell, width)
        trimmed = max((count - 1) * per_finger, low)
        if count < 2 or trimmed >= steps:
            continue
        order.append((steps - (count - 1) * per_finger, v, round(trimmed * cell.library["grid"], 3)))
    return [(v, trimmed) for _, v, trimmed in sorted(order)]


def round_up_order(cell, widths):
    """Carry-path pfets a little under full fingers, smallest step first."""
    per_finger = grid_steps(cell, cell.library["pfet_height"])
    paths = stage_paths(cell)
    order = []
    for v, ((index, _), width) in enumerate(zip(variables(cell), widths)):
        steps = grid_steps(cell, width)
        full = fingers(cell, width) * per_finger
        if paths[index] == "carry" and steps < full <= steps * ROUND_UP:
            order.append((full / steps, v, round(full * cell.library["grid"], 3)))
    return [(v, full) for _, v, full in sorted(order)]


def trim(cell, widths, table, evaluate, log=print):
    widths, rejected, count = list(widths), set(), 0
    names = variable_names(cell)

    # trims first, then round-ups
    # A restored width is not tried again, which bounds the trim at one run
    # for each candidate width.
    while True:
        pending = [(v, width) for v, width in trim_order(cell, widths) + round_up_order(cell, widths)
                   if (v, width) not in rejected]
        if not pending:
            return widths, table, count
        if count >= TRIM_RUNS:
            log(f"{cell.name} trim stopped at {TRIM_RUNS} ngspice runs with {len(pending)} widths untried")
            return widths, table, count

        v, width = pending[0]
        trial = list(widths)
        trial[v] = width
        result = evaluate(trial)
        count += 1
        kept = all(in_band(arc.ratio, MARGIN) for arc in result)
        log(f"{cell.name} trim {count}: {names[v]} {width_text(widths[v])} to {width_text(width)} "
            f"{'kept' if kept else 'restored'}, "
            + " ".join(f"{arc.name} {arc.ratio:.3f}" for arc in result))

        if kept:
            widths, table = trial, result
        else:
            rejected.add((v, width))


# ------------------------------------------------------------------
# catalogue and report writers
# ------------------------------------------------------------------

STAGE = re.compile(r'^(\s*\{ output = "(\w+)",\s*logic = "[^"]*"(?:, network = "\w+")?)(?:,.*)? \},(\s*)$')


def width_text(width):
    text = f"{width:.3f}"
    return text[:-1] if text.endswith("0") else text


def widths_text(cell, widths):
    return " ".join(f"{name} {width_text(width)}/{fingers(cell, width)}"
                    for name, width in zip(variable_names(cell), widths))


def size_table(sizes):
    items = ", ".join(f"{gate} = {{ w = {width_text(size['w'])}, nf = {size['nf']} }}"
                      for gate, size in sizes.items())
    return f"{{ {items} }}"


def write_catalog(path, cell):
    lines = Path(path).read_text().splitlines(keepends=True)
    try:
        start = lines.index(f"[cell.{cell.name}]\n")
    except ValueError:
        raise BenchError(f"{path}: no [cell.{cell.name}]") from None
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("[")), len(lines))
    opening = [i for i in range(start, end) if re.match(r"stages\s*=\s*\[\s*$", lines[i])]
    if len(opening) != 1:
        raise BenchError(f"{path}: {cell.name} has no single 'stages = [' line")
    first = opening[0] + 1
    if len(lines) <= first + len(cell.stages) or lines[first + len(cell.stages)].strip() != "]":
        raise BenchError(f"{path}: {cell.name} stages are not one line a stage")

    for offset, stage in enumerate(cell.stages):
        match = STAGE.match(lines[first + offset])
        if not match or match.group(2) != stage.output:
            raise BenchError(f"{path}:{first + offset + 1}: cannot read the stage line of {stage.output}")
        lines[first + offset] = (f"{match.group(1)}, nfet = {size_table(stage.nfet)}, "
                                 f"pfet = {size_table(stage.pfet)} }},{match.group(3)}")
    Path(path).write_text("".join(lines))

    written = catalog.load(path)[cell.name]
    if [(s.nfet, s.pfet) for s in written.stages] != [(s.nfet, s.pfet) for s in cell.stages]:
        raise BenchError(f"{path}: {cell.name} reads back with other widths")


def report_rows(cell, table):
    rows = []
    for arc in table:
        rows.append(f"{cell.name},{arc.name},{arc.rise * 1e12:.1f},{arc.fall * 1e12:.1f},"
                    f"{arc.ratio:.3f},{arc.rise_event.label(cell.inputs)},"
                    f"{arc.fall_event.label(cell.inputs)}")
    return rows


def write_report(path, cell, table, order):
    path = Path(path)
    comment = f"# rise/fall ratios at tt and mid-table, written by {GENERATOR}"
    groups = {}
    if path.exists():
        lines = path.read_text().splitlines()
        if lines[:2] != [comment, HEADER]:
            raise BenchError(f"{path}: the first lines are not the sizing comment and header")
        for line in lines[2:]:
            groups.setdefault(line.split(",")[0], []).append(line)
    groups[cell.name] = report_rows(cell, table)
    rank = {name: index for index, name in enumerate(order)}
    names = sorted(groups, key=lambda name: rank.get(name, len(rank)))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([comment, HEADER] + [row for n in names for row in groups[n]]) + "\n")


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the pfets of catalogue cells for equal rise and fall.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--catalog", default=str(catalog.CATALOG))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--build", default="build/size")
    args = parser.parse_args(argv)

    try:
        cells = catalog.load(args.catalog)
    except catalog.CatalogError as error:
        sys.exit(f"size: {error}")
    for name in args.cells:
        if name not in cells:
            sys.exit(f"size: {name} is not in the catalogue")
        if cells[name].drive != 1:
            sys.exit(f"size: {name} doubles its drive-1 cell, so size that one")

    missed = []
    for name in args.cells:
        cell = cells[name]
        began = time.monotonic()
        try:
            table, count, trims = search(cell, Path(args.build) / name)
            write_catalog(args.catalog, cell)
            write_report(args.report, cell, table, list(cells))
        except (BenchError, catalog.CatalogError) as error:
            sys.exit(f"size: {name}: {error}")
        seconds = time.monotonic() - began
        outside = [arc for arc in table if not in_band(arc.ratio)]
        print(f"{name}: {count} ngspice runs in the search, {trims} in the trim, {seconds:.0f} s")
        for arc in table:
            print(f"  {arc.name:<8} rise {arc.rise * 1e12:6.1f} ps  fall {arc.fall * 1e12:6.1f} ps  "
                  f"ratio {arc.ratio:.3f}")
        missed += [f"size: {name} {arc.name} ratio {arc.ratio:.3f} is outside {BAND[0]} to {BAND[1]}"
                   for arc in outside]
    if missed:
        sys.exit("\n".join(missed))


if __name__ == "__main__":
    main()
