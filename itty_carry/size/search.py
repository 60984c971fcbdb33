# ------------------------------------------------------------------
# search.py : Newton search of the pfet widths
# ------------------------------------------------------------------

import math

from itty_carry import bench
from itty_carry.size.rules import (SizingError, apply, nfet_widths, output_paths, pfet_start, snap,
                                   stage_paths, variables, widths_text)
from itty_carry.size.trim import trim

AIM         = (0.97, 1.03)
RUNS        = 60
SCALE_RUNS  = 4
PROBE       = 1.25
LONGEST     = math.log(2)
DAMPING     = 0.01


# ------------------------------------------------------------------
# Newton step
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


# ------------------------------------------------------------------
# search
# ------------------------------------------------------------------

def search(cell, folder, log=print):
    nfets = nfet_widths(cell)
    runs = []

    def evaluate(widths):
        if len(runs) >= RUNS:
            raise SizingError(f"{cell.name}: {RUNS} ngspice runs used")
        apply(cell, nfets, widths)
        table = bench.simulate(cell, folder)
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
        slow = max([arc.ratio for arc in table if arc.rise_probe.output in carry], default=1.0)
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
    while not all(bench.in_band(arc.ratio, AIM) for arc in table) and len(runs) < RUNS:
        widths = next_widths(cell, widths, jacobian, errors(table))
        if any(widths == tried for tried, _ in runs):
            break
        table = evaluate(widths)

    # finger trim from the best run
    best, table = min(runs, key=lambda run: deviation(run[1]))
    log(f"{cell.name} searched: {widths_text(cell, best)}")

    def trial(widths):
        apply(cell, nfets, widths)
        return bench.simulate(cell, folder)

    widths, table, trims = trim(cell, best, table, trial, log)
    apply(cell, nfets, widths)
    log(f"{cell.name} trimmed: {widths_text(cell, widths)}")
    return table, len(runs), trims
