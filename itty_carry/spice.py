# ------------------------------------------------------------------
# spice.py : corners, models, ngspice runner and events
# ------------------------------------------------------------------

import itertools
import math
import os
import re
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

MODELS      = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
LIMITS      = "signoff/itc.limits.toml"
SPICEINIT   = "set ngbehavior=hsa\nset ng_nomodcheck\n"

# the kit's table grids, mid-table at the fourth point of each
SLEWS       = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)      # ns
LOADS       = {
    1: (0.0005, 0.00115039, 0.00264678, 0.00608965, 0.0140109, 0.032236, 0.0741677),  # pF
    2: (0.0005, 0.00126022, 0.00317632, 0.00800574, 0.0201780, 0.0508576, 0.128184),
}
MIDDLE      = 3


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------
# corners
# ------------------------------------------------------------------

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


def specified_corners(path=LIMITS):
    """The specification's corners, from the locked limits."""
    try:
        data = tomllib.loads(Path(path).read_text())
        found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
                 for c in data["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"cannot read the corners of {path}: {error}") from error
    if not found:
        raise SimulationError(f"{path} names no corner")
    return found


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
        raise SimulationError(f"no hd Liberty under $PDK_ROOT/{KIT_LIBERTY}")
    return found


def named_corners(names, path=LIMITS):
    """The specification's corners by name, or with 'rest' every other kit corner."""
    specified = {corner.name: corner for corner in specified_corners(path)}
    if list(names) == ["rest"]:
        done = {corner.liberty for corner in specified.values()}
        return [corner for corner in kit_corners() if corner.name not in done]
    unknown = [name for name in names if name not in specified]
    if unknown:
        raise SimulationError(f"unknown corner {' '.join(unknown)}; the specification names "
                              f"{' '.join(specified)}, and 'rest' names every other kit corner")
    return [specified[name] for name in names]


# ------------------------------------------------------------------
# models and netlists
# ------------------------------------------------------------------

def models():
    path = Path(os.environ.get("PDK_ROOT", "")) / MODELS
    if not os.environ.get("PDK_ROOT") or not path.is_file():
        raise SimulationError(f"no combined models at $PDK_ROOT/{MODELS}")
    return path


def extracted(path, cell):
    """The extracted subcircuit of one cell, as deck lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1 or heads[0][1] != cell.name or heads[0][2:] != list(cell.ports):
        raise SimulationError(f"{path}: no single .subckt {cell.name} with the catalogue's ports")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise SimulationError(f"{path}: .subckt {cell.name} has no .ends")
    return [line for line in lines if not line.startswith("*")]


# ------------------------------------------------------------------
# runner
# ------------------------------------------------------------------

@dataclass
class Run:
    output: str                  # ngspice's standard output
    log: Path
    seconds: float


def run(folder, deck, text):
    """One batch ngspice run of a deck in its own folder, on one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / deck).write_text(text)
    began = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"cannot run ngspice: {error}") from error
    seconds = time.monotonic() - began
    log = folder / (Path(deck).stem + ".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice stopped with code {result.returncode}, see {log}")
    return Run(result.stdout, log, seconds)


def printed(output, label, count, what=None):
    """The texts that a deck echoes as 'LABEL INDEX TEXT', in index order."""
    found = {}
    for match in re.finditer(rf"^{re.escape(label)} (\d+)(.*)$", output, re.M):
        found[int(match.group(1))] = match.group(2).strip()
    for index in range(count):
        if index not in found:
            raise SimulationError(f"{what or label} {index} is missing from the ngspice output")
    return [found[index] for index in range(count)]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{what} is {value}")
    return value


# ------------------------------------------------------------------
# events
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
    output: str                  # the output that is measured and loaded

    @property
    def swing(self):
        return dict(self.event.swings)[self.output]

    @property
    def arc(self):
        return f"{self.event.pin}->{self.output}"


def events(cell):
    """Every input edge that switches an output, once for each sensitising
    state of that output's own inputs. An input outside the output's function
    takes the first value that keeps the other outputs still, where one does.
    """
    functions = cell.function
    found = []
    for output in cell.outputs:
        tree = functions[output]
        support = cell.support(output)
        for pin in support:
            sides = [side for side in support if side != pin]
            rest = [other for other in cell.inputs if other not in support]
            for bits in itertools.product((0, 1), repeat=len(sides)):
                for edge, first, last in (("rise", 0, 1), ("fall", 1, 0)):
                    state = dict(zip(sides, bits))
                    if tree.value(state | {pin: first}) == tree.value(state | {pin: last}):
                        continue
                    options = []
                    for held in itertools.product((0, 1), repeat=len(rest)):
                        full = state | dict(zip(rest, held))
                        swings = tuple((o, "rise" if functions[o].value(full | {pin: last}) else "fall")
                                       for o in cell.outputs
                                       if functions[o].value(full | {pin: first})
                                       != functions[o].value(full | {pin: last}))
                        options.append((len(swings), full, swings))
                    _, full, swings = min(options, key=lambda option: option[0])
                    event = Event(pin, edge, tuple((p, full[p]) for p in cell.inputs if p != pin), swings)
                    if event not in found:
                        found.append(event)
    return found


def probes(cell):
    return [Probe(event, output) for event in events(cell) for output, _ in event.swings]


def states(cell):
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


def state_text(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())
