# ------------------------------------------------------------------
# read.py : readings of one characterisation session
# ------------------------------------------------------------------

import re
from dataclasses import dataclass

from itty_carry import spice
from itty_carry.char import CharError
from itty_carry.char.deck import EDGE, SETTLED, SLEW_HIGH, SLEW_LOW, window
from itty_carry.spice import number

FIELDS = ("delay", "low", "high", "supply", "input", "before", "after")


@dataclass
class Measure:
    delay: float                 # s
    transition: float            # s
    energy: float                # J, from the supply, less leakage and the load's charge
    charge: float                # C, into the input
    finals: dict                 # output to V at the stop


def leakages(output, count, vdd):
    values = []
    for index, text in enumerate(spice.printed(output, "leak", count, "leakage")):
        current = -number(text, f"leakage {index}")
        if current < -1e-15:
            raise CharError(f"leakage {index} flows back into the supply ({current:g} A)")
        values.append(current * vdd * 1e9)
    return values


def measures(output, cell, corner, found, grid):
    slews, loads = grid
    vdd = corner.vdd
    rows, stops = {}, {}
    width = len(FIELDS) + len(cell.outputs)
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
                finals = dict(zip(cell.outputs, values[len(FIELDS):]))
                table[i, j, k] = measure(cell, probe, fields, finals, vdd, load, loads[0],
                                         middle * 1e-9, stop, what)
    return table


def settling(output, count):
    """Settling times of the session at the least and the largest load, in s."""
    times = {}
    for name in ("least", "largest"):
        texts = spice.printed(output, f"settling {name}", count, f"the settling time at the {name} load of probe")
        for k, text in enumerate(texts):
            number(text, f"probe {k} does not settle at the {name} load; its settling time")
        latest = re.search(rf"^settled {name} (.*)$", output, re.M)
        if not latest:
            raise CharError(f"the settling time at the {name} load is missing from the ngspice output")
        times[name] = number(latest.group(1).strip(), f"the settling time at the {name} load")
        if times[name] <= 0:
            raise CharError(f"the settling time at the {name} load is {times[name]:g} s")
    return times


def measure(cell, probe, fields, finals, vdd, load, rest, middle, stop, what):
    event = probe.event
    start = {output: cell.function[output].value(event.start())
             for output in cell.outputs}
    swings = dict(event.swings)

    # every output ends within SETTLED of its rail
    for output, final in finals.items():
        rail = vdd if (swings.get(output) == "rise" or (output not in swings and start[output])) else 0.0
        if abs(final - rail) > SETTLED * vdd:
            raise CharError(f"{what}: {output} ends at {final:.4g} V, not within "
                            f"{SETTLED:.0%} of {rail:g} V")

    # A slow ramp into a light load can switch the output before the input's
    # midpoint, as in the kit's own tables, but never before the ramp starts.
    if middle + fields["delay"] <= EDGE * 1e-9:
        raise CharError(f"{what}: delay {fields['delay']:g} s puts the output's midpoint before the input ramp")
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
