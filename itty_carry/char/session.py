# ------------------------------------------------------------------
# session.py : one ngspice session a cell and corner
# ------------------------------------------------------------------

import hashlib
import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from itty_carry import catalog, spice
from itty_carry.char import GENERATOR, CharError
from itty_carry.char.deck import deck, time_step
from itty_carry.char.read import leakages, measures, settling
from itty_carry.char.tables import arcs, capacitances
from itty_carry.spice import LOADS, MIDDLE, SLEWS, state_text, states

PACKAGE = Path(__file__).resolve().parent.parent

# modules that shape a session's result
CHARACTERISER = ("char/__init__.py", "char/deck.py", "char/read.py", "char/tables.py", "char/session.py",
                 "spice.py", "catalog.py")


# ------------------------------------------------------------------
# session
# ------------------------------------------------------------------

def netlist_lines(path, cell):
    try:
        return spice.extracted(path, cell)
    except spice.SimulationError as error:
        raise CharError(str(error)) from None


def session(cell, corner, circuit, folder, grid=None, scale=1.0, model_path=None):
    """One ngspice run over every table point of one cell and corner."""
    grid = grid or (SLEWS, LOADS[cell.drive])
    model_path = model_path or spice.models()
    text, found = deck(cell, corner, circuit, model_path, grid, scale)
    try:
        result = spice.run(folder, "char.sp", text)
    except spice.SimulationError as error:
        raise CharError(f"{cell.name} {corner.name}: {error}") from None
    log = result.log
    try:
        settled = settling(result.output, len(found))
        table = measures(result.output, cell, corner, found, grid)
        leaks = leakages(result.output, len(states(cell)), corner.vdd)
        return {
            "cell": cell.name,
            "corner": {"name": corner.name, "liberty": corner.liberty, "process": corner.process,
                       "vdd": corner.vdd, "temp": corner.temp},
            "slews": list(grid[0]),
            "loads": list(grid[1]),
            "step_ns": [[time_step(slew, load, scale) for load in grid[1]] for slew in grid[0]],
            "settled_ns": {name: value * 1e9 for name, value in settled.items()},
            "seconds": round(result.seconds, 1),
            "arcs": arcs(cell, found, table, grid),
            "capacitance": capacitances(cell, found, table, corner.vdd,
                                        (min(MIDDLE, len(grid[0]) - 1), min(MIDDLE, len(grid[1]) - 1))),
            "leakage": [{"when": state_text(state), "nw": value}
                        for state, value in zip(states(cell), leaks)],
        }
    except spice.SimulationError as error:
        raise CharError(f"{cell.name} {corner.name}: {error}, see {log}") from None


def characterise(cell, corner, netlist, netlist_hash, build, command, characteriser):
    circuit = netlist_lines(netlist, cell)
    raw = session(cell, corner, circuit, Path(build) / corner.name / cell.name)
    raw["netlist"] = str(netlist)
    raw["netlist_sha256"] = netlist_hash
    raw["characteriser_sha256"] = characteriser
    raw["command"] = command
    raw["generator"] = GENERATOR
    path = raw_path(build, cell, corner)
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


def halving(cell, corner, netlist, build, model_path=None, circuit=None):
    """Largest move of a mid-table delay, in ns, when every time step halves."""
    circuit = circuit or netlist_lines(netlist, cell)
    loads = LOADS[cell.drive]
    grid = ((SLEWS[MIDDLE],), (loads[0], loads[MIDDLE]))
    runs = [session(cell, corner, circuit, Path(build) / "halving" / corner.name / cell.name / str(scale),
                    grid=grid, scale=scale, model_path=model_path)["arcs"] for scale in (1.0, 0.5)]
    return largest_move(*runs)


# ------------------------------------------------------------------
# sessions side by side
# ------------------------------------------------------------------

def workers():
    return len(os.sched_getaffinity(0))


def cost(cell, netlist):
    """Rough length of a session, to start the longest first."""
    try:
        devices = sum(1 for line in Path(netlist).read_text().splitlines() if line[:1] in "XxMm")
    except OSError:
        devices = 0
    return len(spice.probes(cell)) * devices


def side_by_side(jobs, work, count, netlist):
    """work(cell, corner) for every job, longest first, on count workers.
    Returns each failure as one line that names the cell and corner."""
    failures = []

    def run(job):
        cell, corner = job
        try:
            work(cell, corner)
        except (spice.SimulationError, OSError, ValueError, KeyError, TypeError) as error:
            message = str(error)
            failures.append(message if cell.name in message else f"{cell.name} {corner.name}: {message}")

    ordered = sorted(jobs, key=lambda job: -cost(job[0], netlist(job[0])))
    with ThreadPoolExecutor(max_workers=max(1, count)) as pool:
        list(pool.map(run, ordered))
    return sorted(failures)


# ------------------------------------------------------------------
# raw files
# ------------------------------------------------------------------

def raw_path(build, cell, corner):
    return Path(build) / corner.name / f"{cell.name}.json"


def netlist_sha256(netlist):
    try:
        return hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    except OSError as error:
        raise CharError(f"cannot read {netlist}: {error}") from None


def characteriser_sha256():
    """One hash of the characteriser's modules, the catalogue and the corners."""
    digest = hashlib.sha256()
    sources = [(name, PACKAGE / name) for name in CHARACTERISER]
    sources += [("catalogue", catalog.CATALOG), ("corners", catalog.ROOT / spice.LIMITS)]
    for name, path in sources:
        try:
            text = path.read_bytes()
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
