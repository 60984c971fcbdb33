# ------------------------------------------------------------------
# arrivals.py : output arrivals of a routed block, and their figures
# ------------------------------------------------------------------

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

HEADER = ["output", "edge", "arrival_ns", "start", "start_edge"]
EDGES  = ("rise", "fall")
SUM    = re.compile(r"^s\[(\d+)\]$")


class ArrivalError(ValueError):
    pass


@dataclass(frozen=True)
class Arrival:
    output: str
    edge: str                    # the output's edge
    time: float                  # ns
    start: str
    start_edge: str


def table(path):
    """The rows of a CSV file, its comment lines left out."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise ArrivalError(f"cannot read {path}: {error}") from error
    return list(csv.reader(lines))


def read(path):
    """Every output's latest rise and fall arrival, as flow/sta.tcl writes them."""
    rows = table(path)
    if not rows or rows[0] != HEADER:
        raise ArrivalError(f"{path}: the header is not {','.join(HEADER)}")
    found = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(HEADER):
            raise ArrivalError(f"{path}:{number}: {len(row)} fields, not {len(HEADER)}")
        output, edge, time, start, start_edge = row
        try:
            value = float(time)
        except ValueError:
            raise ArrivalError(f"{path}:{number}: arrival {time!r} is not a number") from None
        if not math.isfinite(value) or edge not in EDGES or start_edge not in EDGES or not start:
            raise ArrivalError(f"{path}:{number}: cannot read {','.join(row)}")
        if (output, edge) in found:
            raise ArrivalError(f"{path}:{number}: {output} {edge} stands twice")
        found[output, edge] = Arrival(output, edge, value, start, start_edge)
    outputs = {output for output, _ in found}
    missing = [f"{output} {edge}" for output in sorted(outputs) for edge in EDGES if (output, edge) not in found]
    if missing or not outputs:
        raise ArrivalError(f"{path}: no arrival for {', '.join(missing) or 'any output'}")
    return found


def critical(found):
    """The latest arrival of the block, with its path."""
    return max(found.values(), key=lambda arrival: (arrival.time, arrival.output, arrival.edge))


def spread(found):
    """Latest less earliest of the sum bits' latest arrivals, in ns."""
    latest = {}
    for (output, _), arrival in found.items():
        if SUM.match(output):
            latest[output] = max(latest.get(output, -math.inf), arrival.time)
    if len(latest) < 2:
        raise ArrivalError("fewer than two sum bits arrive")
    return max(latest.values()) - min(latest.values())
