# ------------------------------------------------------------------
# trim.py : finger trim after the sizing search
# ------------------------------------------------------------------

from itty_carry import bench
from itty_carry.size.rules import fingers, grid_steps, stage_paths, variable_names, variables, width_text

# The finger trim keeps every ratio within MARGIN, because the band must
# still hold after RC extraction and at ss, which this schematic run at tt
# does not see.
MARGIN      = (0.90, 1.10)
TRIM_RUNS   = 20
ROUND_UP    = 1.10               # widest step up to full fingers, as a factor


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
        kept = all(bench.in_band(arc.ratio, MARGIN) for arc in result)
        log(f"{cell.name} trim {count}: {names[v]} {width_text(widths[v])} to {width_text(width)} "
            f"{'kept' if kept else 'restored'}, "
            + " ".join(f"{arc.name} {arc.ratio:.3f}" for arc in result))

        if kept:
            widths, table = trial, result
        else:
            rejected.add((v, width))
