# ------------------------------------------------------------------
# char.py : ngspice characteriser of extracted cells
# ------------------------------------------------------------------

import argparse
import hashlib
import itertools
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from itty_carry import catalog, ratios, size

GENERATOR   = "python -m itty_carry.char"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
PACKAGE     = Path(__file__).resolve().parent

# modules that shape a session's result
CHARACTERISER = ("char.py", "size.py", "catalog.py", "ratios.py")

# ------------------------------------------------------------------
# grids and thresholds
# ------------------------------------------------------------------

SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)          # ns
LOADS = {
    1: (0.0005, 0.00115039, 0.00264678, 0.00608965, 0.0140109, 0.032236, 0.0741677),  # pF
    2: (0.0005, 0.00126022, 0.00317632, 0.00800574, 0.0201780, 0.0508576, 0.128184),
}
MIDDLE      = 3                  # fourth point of each index
DELAY_SHARE = 0.5
SLEW_LOW    = 0.2
SLEW_HIGH   = 0.8

# ------------------------------------------------------------------
# transient
# ------------------------------------------------------------------

# The ramp starts after EDGE. Two transients drive the fastest ramp into the
# least and the largest load, each for CALIBRATION_TIME plus
# CALIBRATION_RATE for each pF past the ramp's end, and find the latest time
# after the ramp's start at which an output comes within SETTLED / 2 of its
# rail. Each table point then runs SETTLE_TIME plus SETTLE_MARGIN times that
# settling time, taken on a straight line through the two loads, past its
# own ramp's end, and every output must lie within SETTLED of its rail at
# the stop, or the session fails. The largest time step is STEP_SHARE of
# the ramp plus STEP_RATE for each pF, so that it follows the output's edge.
EDGE             = 0.02          # ns
CALIBRATION_TIME = 5.0           # ns
CALIBRATION_RATE = 300.0         # ns/pF
SETTLE_TIME      = 0.1           # ns
SETTLE_MARGIN    = 1.25
SETTLED          = 0.02          # share of the swing
STEP_SHARE       = 0.03
STEP_RATE        = 20.0          # ns/pF
STEP_LEAST       = 0.001         # ns
STEP_MOST        = 0.02          # ns


class CharError(RuntimeError):
    pass


# ------------------------------------------------------------------
# cell under test
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Subject:
    name: str
    inputs: tuple
    outputs: tuple
    function: dict               # output to expression, in the catalogue's syntax
    ports: tuple
    drive: int = 1

    @classmethod
    def of(cls, cell):
        return cls(cell.name, tuple(cell.inputs), tuple(cell.outputs), dict(cell.function),
                   tuple(cell.ports), cell.drive)


SUPPLIES = {"VPWR": "supply", "VPB": "supply", "VGND": "0", "VNB": "0"}


@dataclass(frozen=True)
class Corner:
    name: str                    # folder name: tt, ss, or the Liberty corner
    process: str
    vdd: float
    temp: float

    @property
    def liberty(self):
        temp = f"n{-round(self.temp):02d}" if self.temp < 0 else f"{round(self.temp):03d}"
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"{self.process}_{temp}C_{volts}"


def specified_corners(path=ratios.LIMITS):
    return [Corner(c.name, c.process, c.vdd, c.temp) for c in ratios.corners(path)]


def kit_corners():
    """Every corner of the kit's hd Liberty, named as the kit names it."""
    folder = Path(os.environ.get("PDK_ROOT", "")) / KIT_LIBERTY
    found = []
    for path in sorted(folder.glob("sky130_fd_sc_hd__*.lib")):
        match = re.fullmatch(r"sky130_fd_sc_hd__(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)\.lib", path.name)
        if match:
            process, minus, temp, volts, hundredths = match.groups()
            found.append(Corner(path.stem.split("__")[1], process, int(volts) + int(hundredths) / 100,
                                -int(temp) if minus else int(temp)))
    if not found:
        raise CharError(f"no hd Liberty under $PDK_ROOT/{KIT_LIBERTY}")
    return found


def named_corners(names):
    """The specification's corners by name, or with 'rest' every other kit corner."""
    specified = {corner.name: corner for corner in specified_corners()}
    if list(names) == ["rest"]:
        done = {corner.liberty for corner in specified.values()}
        return [corner for corner in kit_corners() if corner.name not in done]
    unknown = [name for name in names if name not in specified]
    if unknown:
        raise CharError(f"unknown corner {' '.join(unknown)}; the specification names "
                        f"{' '.join(specified)}, and 'rest' names every other kit corner")
    return [specified[name] for name in names]


# ------------------------------------------------------------------
# events and probes
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Event:
    pin: str
    edge: str                    # input edge
    state: tuple                 # (pin, value) of every other input
    swings: tuple                # (output, edge) of every output that switches

    def start(self):
        return dict(self.state) | {self.pin: 0 if self.edge == "rise" else 1}

    def label(self, inputs):
        values = dict(self.state) | {self.pin: "R" if self.edge == "rise" else "F"}
        return " ".join(f"{pin}={values[pin]}" for pin in inputs)


@dataclass(frozen=True)
class Probe:
    event: Event
    output: str                  # the output whose load is swept

    @property
    def swing(self):
        return dict(self.event.swings)[self.output]


def events(subject):
    """Every input edge that switches an output, once for each sensitising
    state of that output's own inputs. An input outside the output's function
    takes the first value that keeps the other outputs still, where one does.
    """
    trees = {output: catalog.parse(subject.function[output]) for output in subject.outputs}
    found = []
    for output, tree in trees.items():
        support = [pin for pin in subject.inputs if pin in tree.names()]
        for pin in support:
            sides = [side for side in support if side != pin]
            rest = [other for other in subject.inputs if other not in support]
            for bits in itertools.product((0, 1), repeat=len(sides)):
                for edge, first, last in (("rise", 0, 1), ("fall", 1, 0)):
                    state = dict(zip(sides, bits))
                    if tree.value(state | {pin: first}) == tree.value(state | {pin: last}):
                        continue
                    options = []
                    for held in itertools.product((0, 1), repeat=len(rest)):
                        full = state | dict(zip(rest, held))
                        swings = tuple((o, "rise" if t.value(full | {pin: last}) else "fall")
                                       for o, t in trees.items()
                                       if t.value(full | {pin: first}) != t.value(full | {pin: last}))
                        options.append((len(swings), full, swings))
                    _, full, swings = min(options, key=lambda option: option[0])
                    event = Event(pin, edge, tuple((p, full[p]) for p in subject.inputs if p != pin), swings)
                    if event not in found:
                        found.append(event)
    return found


def probes(subject):
    return [Probe(event, output) for event in events(subject) for output, _ in event.swings]


def states(subject):
    return [dict(zip(subject.inputs, bits))
            for bits in itertools.product((0, 1), repeat=len(subject.inputs))]


def state_text(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

def time_step(slew, load, scale=1.0):
    """Largest time step of one table point, in ns."""
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    return scale * min(STEP_MOST, max(STEP_LEAST, STEP_SHARE * (ramp + STEP_RATE * load)))


def window(slew):
    """Ramp length, input midpoint and the stop time without settling, in ns."""
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    return ramp, EDGE + ramp / 2, EDGE + ramp + SETTLE_TIME


def ramp_points(edge, vdd, slew):
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    first, last = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    return f"0 {first:g} {EDGE:g}n {first:g} {EDGE + ramp:.6g}n {last:g}"


def instance(subject, name, supply, nets):
    mapped = []
    for port in subject.ports:
        if port in nets:
            mapped.append(nets[port])
        elif port in SUPPLIES:
            mapped.append(supply if SUPPLIES[port] == "supply" else "0")
        else:
            raise CharError(f"{subject.name}: port {port} is neither a pin nor a supply")
    return f"X{name} {' '.join(mapped)} {subject.name}"


def level(vdd, value):
    return f"0 {vdd if value else 0:g} 1n {vdd if value else 0:g}"


def deck(subject, corner, circuit, model_path, grid, scale=1.0):
    found = probes(subject)
    slews, loads = grid
    vdd = corner.vdd
    lines = [f"* {subject.name} characterisation at {corner.liberty}, written by {GENERATOR}",
             f".lib {model_path} {corner.process}",
             f".temp {corner.temp:g}",
             ".options klu",
             ""]
    lines += circuit
    lines.append("")

    # one instance a probe, with its own supply and a source on every input
    for k, probe in enumerate(found):
        event = probe.event
        lines.append(f"* probe {k}: {event.label(subject.inputs)}, load on {probe.output}")
        nets = {pin: f"i{k}_{pin}" for pin in subject.inputs}
        nets |= {output: f"o{k}_{output}" for output in subject.outputs}
        lines.append(f"Vs{k} s{k} 0 {vdd:g}")
        lines.append(instance(subject, k, f"s{k}", nets))
        lines.append(f"Vi{k} i{k}_{event.pin} 0 PWL({ramp_points(event.edge, vdd, slews[0])})")
        lines += [f"Vp{k}_{pin} i{k}_{pin} 0 PWL({level(vdd, value)})" for pin, value in event.state]
        lines += [f"C{k}_{output} o{k}_{output} 0 {loads[0]:g}p" for output in subject.outputs]
    lines += ["", ".control", "set num_threads=1"]

    # leakage of every input state, as many states an operating point as there are probes
    def source(k, pin):
        return f"vi{k}" if pin == found[k].event.pin else f"vp{k}_{pin}"

    every = states(subject)
    for first in range(0, len(every), len(found)):
        for k, state in enumerate(every[first:first + len(found)]):
            lines += [f"alter @{source(k, pin)}[pwl] = [ {level(vdd, value)} ]" for pin, value in state.items()]
        lines.append("op")
        lines += [f'echo "leak {first + k} $&vs{k}#branch"'
                  for k in range(len(every[first:first + len(found)]))]
    for k, probe in enumerate(found):
        lines += [f"alter @vp{k}_{pin}[pwl] = [ {level(vdd, value)} ]" for pin, value in probe.event.state]

    # settling time, from the fastest ramp into the least and the largest load
    half, low, high = DELAY_SHARE * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    ramp, _, _ = window(slews[0])
    # The settling time needs no fine step, so these two runs take the largest.
    step = STEP_MOST * scale
    for name, load in (("least", loads[0]), ("largest", loads[-1])):
        lines.append(f"* settling: slew {slews[0]:g} ns, load {load:g} pF")
        for k, probe in enumerate(found):
            lines.append(f"alter @vi{k}[pwl] = [ {ramp_points(probe.event.edge, vdd, slews[0])} ]")
            lines.append(f"alter c{k}_{probe.output} = {load * 1e-12:.6g}")
        stop = EDGE + ramp + CALIBRATION_TIME + CALIBRATION_RATE * load
        lines.append(f"tran {step:g}n {stop:.6g}n 0 {step:g}n")
        for k, probe in enumerate(found):
            level_ = (1 - SETTLED / 2) * vdd if probe.swing == "rise" else SETTLED / 2 * vdd
            lines.append(f"meas tran t{k} when v(o{k}_{probe.output})={level_:g} {probe.swing}=last")
            lines.append(f'echo "settling {name} {k} $&t{k}"')
        lines.append("compose settled values " + " ".join(f"$&t{k}" for k in range(len(found))))
        lines.append(f"let latest = vecmax(settled) - {EDGE * 1e-9:.6g}")
        lines.append(f'set {name} = "$&latest"')
        lines.append(f'echo "settled {name} ${name}"')
    spread = loads[-1] - loads[0]
    lines.append(f"let rate = ($largest - $least) / {spread:.6g}" if spread > 0 else "let rate = 0")
    lines.append('set rate = "$&rate"')

    # one transient a table point
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            ramp, middle, base = window(slew)
            step = time_step(slew, load, scale)
            lines.append(f"* point {i} {j}: slew {slew:g} ns, load {load:g} pF")
            for k, probe in enumerate(found):
                lines.append(f"alter @vi{k}[pwl] = [ {ramp_points(probe.event.edge, vdd, slew)} ]")
                lines.append(f"alter c{k}_{probe.output} = {load * 1e-12:.6g}")
            lines.append(f"let stop = {base * 1e-9:.6g} + {SETTLE_MARGIN:g} * ($least + $rate * {load - loads[0]:.6g})")
            lines.append(f'echo "stop {i} {j} $&stop"')
            lines.append(f"tran {step:g}n $&stop 0 {step:g}n")
            for k, probe in enumerate(found):
                event, out = probe.event, f"o{k}_{probe.output}"
                lines += [
                    f"meas tran d{k} trig v(i{k}_{event.pin}) val={half:g} {event.edge}=1 "
                    f"targ v({out}) val={half:g} {probe.swing}=last",
                    f"meas tran a{k} when v({out})={low:g} {probe.swing}=last",
                    f"meas tran b{k} when v({out})={high:g} {probe.swing}=last",
                    f"meas tran q{k} integ i(vs{k}) from=0",
                    f"meas tran c{k} integ i(vi{k}) from=0",
                    f"meas tran e{k} find i(vs{k}) at={EDGE:g}n",
                    f"let f{k} = i(vs{k})[length(i(vs{k})) - 1]",
                ]
                lines += [f"let v{k}_{output} = v(o{k}_{output})[length(v(o{k}_{output})) - 1]"
                          for output in subject.outputs]
                values = " ".join([f"$&{name}{k}" for name in "dabqcef"]
                                  + [f"$&v{k}_{output}" for output in subject.outputs])
                lines.append(f'echo "point {i} {j} {k} {values}"')
            for k, probe in enumerate(found):
                lines.append(f"alter c{k}_{probe.output} = {loads[0] * 1e-12:.6g}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", found


# ------------------------------------------------------------------
# reading the session
# ------------------------------------------------------------------

FIELDS = ("delay", "low", "high", "supply", "input", "before", "after")


@dataclass
class Measure:
    delay: float                 # s
    transition: float            # s
    energy: float                # J, from the supply, less leakage and the load's charge
    charge: float                # C, into the input
    finals: dict                 # output to V at the stop


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CharError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise CharError(f"{what} is {value}")
    return value


def leakages(output, count, vdd):
    found = {}
    for match in re.finditer(r"^leak (\d+) (.*)$", output, re.M):
        found[int(match.group(1))] = match.group(2).strip()
    values = []
    for index in range(count):
        if index not in found:
            raise CharError(f"leakage {index} is missing from the ngspice output")
        current = -number(found[index], f"leakage {index}")
        if current < -1e-15:
            raise CharError(f"leakage {index} flows back into the supply ({current:g} A)")
        values.append(current * vdd * 1e9)
    return values


def measures(output, subject, corner, found, grid):
    slews, loads = grid
    vdd = corner.vdd
    rows, stops = {}, {}
    width = len(FIELDS) + len(subject.outputs)
    for match in re.finditer(r"^point (\d+) (\d+) (\d+)(.*)$", output, re.M):
        key = tuple(int(group) for group in match.groups()[:3])
        if key in rows:
            raise CharError(f"point {key} is printed twice")
        rows[key] = match.group(4).split()
    for match in re.finditer(r"^stop (\d+) (\d+)(.*)$", output, re.M):
        key = (int(match.group(1)), int(match.group(2)))
        if key in stops:
            raise CharError(f"the stop of point {key} is printed twice")
        stops[key] = match.group(3).strip()

    table = {}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            ramp, middle, _ = window(slew)
            if (i, j) not in stops:
                raise CharError(f"the stop of point {i} {j} is missing from the ngspice output")
            stop = number(stops[i, j], f"the stop of point {i} {j}")
            for k, probe in enumerate(found):
                what = f"probe {k} at point {i} {j}"
                if (i, j, k) not in rows:
                    raise CharError(f"{what} is missing from the ngspice output")
                if len(rows[i, j, k]) != width:
                    raise CharError(f"{what} has {len(rows[i, j, k])} values, not {width}")
                values = [number(text, f"{what} value {n}") for n, text in enumerate(rows[i, j, k])]
                fields = dict(zip(FIELDS, values))
                finals = dict(zip(subject.outputs, values[len(FIELDS):]))
                table[i, j, k] = measure(subject, probe, fields, finals, vdd, load, loads[0],
                                         middle * 1e-9, stop, what)
    return table


def settling(output, count):
    """Settling times of the session at the least and the largest load, in s."""
    times = {}
    for name in ("least", "largest"):
        found = {}
        for match in re.finditer(rf"^settling {name} (\d+)(.*)$", output, re.M):
            found[int(match.group(1))] = match.group(2).strip()
        for k in range(count):
            if k not in found:
                raise CharError(f"probe {k} has no settling time at the {name} load in the ngspice output")
            number(found[k], f"probe {k} does not settle at the {name} load; its settling time")
        latest = re.search(rf"^settled {name} (.*)$", output, re.M)
        if not latest:
            raise CharError(f"the settling time at the {name} load is missing from the ngspice output")
        times[name] = number(latest.group(1).strip(), f"the settling time at the {name} load")
        if times[name] <= 0:
            raise CharError(f"the settling time at the {name} load is {times[name]:g} s")
    return times


def measure(subject, probe, fields, finals, vdd, load, rest, middle, stop, what):
    event = probe.event
    start = {output: catalog.parse(subject.function[output]).value(event.start())
             for output in subject.outputs}
    swings = dict(event.swings)

    # every output ends within SETTLED of its rail
    for output, final in finals.items():
        rail = vdd if (swings.get(output) == "rise" or (output not in swings and start[output])) else 0.0
        if abs(final - rail) > SETTLED * vdd:
            raise CharError(f"{what}: {output} ends at {final:.4g} V, not within "
                            f"{SETTLED:.0%} of {rail:g} V")

    if fields["delay"] <= 0:
        raise CharError(f"{what}: delay {fields['delay']:g} s is not positive")
    transition = (fields["high"] - fields["low"]) * (1 if probe.swing == "rise" else -1)
    if transition <= 0:
        raise CharError(f"{what}: the output crosses {SLEW_LOW:.0%} and {SLEW_HIGH:.0%} out of order")

    # supply energy, less leakage and the charge that the supply puts on rising loads
    leak = -fields["before"] * middle - fields["after"] * (stop - middle)
    energy = vdd * (-fields["supply"] - leak)
    for output, edge in swings.items():
        if edge == "rise":
            capacity = (load if output == probe.output else rest) * 1e-12
            energy -= vdd * capacity * finals[output]
    return Measure(fields["delay"], transition, energy, abs(fields["input"]), finals)


# ------------------------------------------------------------------
# tables
# ------------------------------------------------------------------

def sense(found, pin, output):
    pairs = {(p.event.edge, p.swing) for p in found if p.event.pin == pin and p.output == output}
    if pairs <= {("rise", "rise"), ("fall", "fall")}:
        return "positive_unate"
    if pairs <= {("rise", "fall"), ("fall", "rise")}:
        return "negative_unate"
    return "non_unate"


def share(found, table, i, j, k):
    """Energy of probe k at one point that its output's power table takes, in J.

    An event that switches n outputs leaves each of their tables its energy
    less (n - 1)/n of the event's energy at the least load, so a tool that
    adds the n arcs counts the event once.
    """
    shared = len(found[k].event.swings)
    return table[i, j, k].energy - (shared - 1) / shared * table[i, 0, k].energy


def arcs(subject, found, table, grid):
    """Each arc's delay and transition tables, each keeping the slowest probe
    at every point, and its power tables.

    Where more than one state of the arc's side inputs sensitises it, the
    power tables are given for each state under a when condition, because
    the states switch different inner nodes, and in itc_pgn_1 a shared event
    must not be read from a lone one's table. Otherwise one pair of power
    tables keeps the slowest probe.
    """
    slews, loads = grid
    points = [(i, j) for i in range(len(slews)) for j in range(len(loads))]

    def grid_of(pick, value):
        rows = [[None] * len(loads) for _ in slews]
        for i, j in points:
            rows[i][j] = value(i, j, pick(i, j))
        return rows

    result = []
    for pin in subject.inputs:
        for output in subject.outputs:
            candidates = [k for k, p in enumerate(found) if p.event.pin == pin and p.output == output]
            if not candidates:
                continue
            arc = {"pin": pin, "output": output, "sense": sense(found, pin, output)}
            slowest = {}
            for swing in ("rise", "fall"):
                chosen = [k for k in candidates if found[k].swing == swing]
                if not chosen:
                    raise CharError(f"{subject.name} {pin}->{output} has no {swing} event")
                slowest[swing] = lambda i, j, chosen=chosen: max(chosen, key=lambda c: table[i, j, c].delay)
                slowest_edge = lambda i, j, chosen=chosen: max(chosen, key=lambda c: table[i, j, c].transition)
                arc[swing] = {
                    "delay": grid_of(slowest[swing], lambda i, j, k: table[i, j, k].delay * 1e9),
                    "transition": grid_of(slowest_edge, lambda i, j, k: table[i, j, k].transition * 1e9),
                    "state": grid_of(slowest[swing], lambda i, j, k: found[k].event.label(subject.inputs)),
                }

            def energy(pick):
                return grid_of(pick, lambda i, j, k: share(found, table, i, j, k) * 1e12)

            support = catalog.parse(subject.function[output]).names()
            sides = [p for p in subject.inputs if p != pin and p in support]
            side_states = {tuple(dict(found[k].event.state)[p] for p in sides) for k in candidates}
            if len(side_states) == 1:
                arc["power"] = [{"when": "", "rise": energy(slowest["rise"]), "fall": energy(slowest["fall"])}]
            else:
                arc["power"] = []
                for bits in itertools.product((0, 1), repeat=len(sides)):
                    state = dict(zip(sides, bits))
                    group = {"when": state_text(state)}
                    for swing in ("rise", "fall"):
                        matching = [k for k in candidates if found[k].swing == swing
                                    and all(dict(found[k].event.state)[p] == v for p, v in state.items())]
                        if not matching:
                            break
                        group[swing] = energy(lambda i, j, matching=matching:
                                              max(matching, key=lambda c: table[i, j, c].delay))
                    else:
                        arc["power"].append(group)
            result.append(arc)
    return result


def capacitances(subject, found, table, vdd, point=(MIDDLE, MIDDLE)):
    """Largest input charge over the swing, for each pin and edge, in pF."""
    pins = {}
    for pin in subject.inputs:
        entry = {}
        for edge in ("rise", "fall"):
            charges = [table[point + (k,)].charge for k, p in enumerate(found)
                       if p.event.pin == pin and p.event.edge == edge]
            if not charges:
                raise CharError(f"{subject.name}: no {edge} event on {pin}")
            entry[edge] = max(charges) / vdd * 1e12
        pins[pin] = entry
    return pins


# ------------------------------------------------------------------
# session
# ------------------------------------------------------------------

def netlist_lines(path, subject):
    try:
        return ratios.circuit(path, subject)
    except size.BenchError as error:
        raise CharError(str(error)) from None


def session(subject, corner, circuit, folder, grid=None, scale=1.0, model_path=None):
    """One ngspice run over every table point of one cell and corner."""
    grid = grid or (SLEWS, LOADS[subject.drive])
    model_path = model_path or size.models()
    text, found = deck(subject, corner, circuit, model_path, grid, scale)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "char.sp").write_text(text)
    began = time.monotonic()
    try:
        run = subprocess.run(["ngspice", "-b", "char.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise CharError(f"cannot run ngspice: {error}") from error
    seconds = time.monotonic() - began
    log = folder / "char.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise CharError(f"{subject.name} {corner.name}: ngspice stopped with code {run.returncode}, see {log}")
    try:
        settled = settling(run.stdout, len(found))
        table = measures(run.stdout, subject, corner, found, grid)
        leaks = leakages(run.stdout, len(states(subject)), corner.vdd)
        return {
            "cell": subject.name,
            "corner": {"name": corner.name, "liberty": corner.liberty, "process": corner.process,
                       "vdd": corner.vdd, "temp": corner.temp},
            "slews": list(grid[0]),
            "loads": list(grid[1]),
            "step_ns": [[time_step(slew, load, scale) for load in grid[1]] for slew in grid[0]],
            "settled_ns": {name: value * 1e9 for name, value in settled.items()},
            "seconds": round(seconds, 1),
            "arcs": arcs(subject, found, table, grid),
            "capacitance": capacitances(subject, found, table, corner.vdd,
                                        (min(MIDDLE, len(grid[0]) - 1), min(MIDDLE, len(grid[1]) - 1))),
            "leakage": [{"when": state_text(state), "nw": value}
                        for state, value in zip(states(subject), leaks)],
        }
    except CharError as error:
        raise CharError(f"{subject.name} {corner.name}: {error}, see {log}") from None


def characterise(subject, corner, netlist, build, command, characteriser):
    circuit = netlist_lines(netlist, subject)
    netlist_hash = netlist_sha256(netlist)
    raw = session(subject, corner, circuit, Path(build) / corner.name / subject.name)
    raw["netlist"] = str(netlist)
    raw["netlist_sha256"] = netlist_hash
    raw["characteriser_sha256"] = characteriser
    raw["command"] = command
    raw["generator"] = GENERATOR
    path = raw_path(build, subject, corner)
    path.write_text(json.dumps(raw, indent=1) + "\n")
    return path, raw["seconds"]


def largest_move(whole, half, point=(0, 1)):
    """Largest change of a delay at one point between two runs' arcs, in ns."""
    moves = []
    for first, second in zip(whole, half, strict=True):
        if (first["pin"], first["output"]) != (second["pin"], second["output"]):
            raise CharError("the two runs hold different arcs")
        for edge in ("rise", "fall"):
            i, j = point
            moves.append((abs(first[edge]["delay"][i][j] - second[edge]["delay"][i][j]),
                          f"{first['pin']}->{first['output']} {edge}"))
    if not moves:
        raise CharError("the runs hold no arc")
    return max(moves)


def halving(subject, corner, netlist, build, model_path=None, circuit=None):
    """Largest move of a mid-table delay, in ns, when every time step halves."""
    circuit = circuit or netlist_lines(netlist, subject)
    loads = LOADS[subject.drive]
    grid = ((SLEWS[MIDDLE],), (loads[0], loads[MIDDLE]))
    runs = [session(subject, corner, circuit, Path(build) / "halving" / corner.name / subject.name / str(scale),
                    grid=grid, scale=scale, model_path=model_path)["arcs"] for scale in (1.0, 0.5)]
    return largest_move(*runs)


# ------------------------------------------------------------------
# raw files
# ------------------------------------------------------------------

def raw_path(build, subject, corner):
    return Path(build) / corner.name / f"{subject.name}.json"


def netlist_sha256(netlist):
    try:
        return hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    except OSError as error:
        raise CharError(f"cannot read {netlist}: {error}") from None


def characteriser_sha256():
    digest = hashlib.sha256()
    for name in CHARACTERISER:
        try:
            text = (PACKAGE / name).read_bytes()
        except OSError as error:
            raise CharError(f"cannot read the characteriser: {error}") from None
        digest.update(f"{name} {hashlib.sha256(text).hexdigest()}\n".encode())
    return digest.hexdigest()


def up_to_date(path, netlist_hash, characteriser_hash):
    """Whether the raw file holds tables of this netlist from this characteriser.

    A raw file that cannot be read fails rather than reruns, so that a file
    written by hand or cut short is looked at before it is thrown away.
    """
    try:
        raw = json.loads(Path(path).read_text())
    except FileNotFoundError:
        return False
    except (OSError, ValueError) as error:
        raise CharError(f"cannot read {path} ({error}); delete it or run with --force") from None
    keys = ("netlist_sha256", "characteriser_sha256")
    missing = [key for key in keys if not isinstance(raw, dict) or not isinstance(raw.get(key), str)]
    if missing:
        raise CharError(f"{path} has no {' or '.join(missing)}; delete it or run with --force")
    return (raw["netlist_sha256"], raw["characteriser_sha256"]) == (netlist_hash, characteriser_hash)


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

def workers():
    return len(os.sched_getaffinity(0))


def cost(subject, netlist):
    """Rough length of a session, to start the longest first."""
    try:
        devices = sum(1 for line in Path(netlist).read_text().splitlines() if line[:1] in "XxMm")
    except OSError:
        devices = 0
    return len(probes(subject)) * devices


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Characterise extracted cells with ngspice.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"],
                        help="the specification's corner names, or 'rest' for every other kit corner")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--build", default="build/char")
    parser.add_argument("--jobs", type=int, default=workers())
    parser.add_argument("--halving", action="store_true",
                        help="only measure how far mid-table delays move when the time step halves")
    parser.add_argument("--force", action="store_true",
                        help="rerun every session, whatever the raw files hold")
    args = parser.parse_args(argv)

    try:
        cells = catalog.load()
        chosen = named_corners(args.corners)
        missing = [name for name in args.cells if name not in cells]
        if missing:
            raise CharError(f"not in the catalogue: {' '.join(missing)}")
        characteriser = characteriser_sha256()
    except (CharError, size.BenchError, catalog.CatalogError) as error:
        sys.exit(f"char: {error}")

    command = [GENERATOR] + (argv if argv is not None else sys.argv[1:])
    jobs = [(Subject.of(cells[name]), corner) for corner in chosen for name in args.cells]
    jobs.sort(key=lambda job: -cost(job[0], Path(args.extracted) / f"{job[0].name}.spice"))
    failures = []

    def run(job):
        subject, corner = job
        netlist = Path(args.extracted) / f"{subject.name}.spice"
        try:
            if args.halving:
                move, arc = halving(subject, corner, netlist, args.build)
                print(f"{subject.name} {corner.name}: halving the time step moves a mid-table delay "
                      f"by at most {move * 1e3:.3f} ps ({arc})", flush=True)
            elif not args.force and up_to_date(raw_path(args.build, subject, corner),
                                                netlist_sha256(netlist), characteriser):
                print(f"{subject.name} {corner.name}: up to date, extracted netlist unchanged", flush=True)
            else:
                path, seconds = characterise(subject, corner, netlist, args.build, command, characteriser)
                print(f"{subject.name} {corner.name}: {path}, {seconds:.0f} s", flush=True)
        except (CharError, size.BenchError) as error:
            failures.append(str(error))

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        list(pool.map(run, jobs))
    if failures:
        sys.exit("char: " + "\nchar: ".join(sorted(failures)))


if __name__ == "__main__":
    main()
