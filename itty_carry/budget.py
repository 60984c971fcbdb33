# ------------------------------------------------------------------
# budget.py : CI step times against their budgets
# ------------------------------------------------------------------

import argparse
import csv
import sys
from pathlib import Path

# budgets on 2 cores, seconds; a group's time is the sum of its steps
BUDGETS = {
    "setup_unit": (240, ["setup_unit"]),
    "cells":      (480, ["trials", "cells"]),
    "char":       (840, ["char"]),
    "signoff":    (960, ["signoff"]),
}
BUDGET_CORES = 2


class BudgetError(ValueError):
    pass


def read_times(path):
    try:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
        rows = list(csv.DictReader(lines))
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from error
    times, cores = {}, set()
    for row in rows:
        try:
            times[row["step"]] = int(row["seconds"])
            cores.add(int(row["cores"]))
        except (KeyError, TypeError, ValueError) as error:
            raise BudgetError(f"{path}: unreadable row {row}") from error
    if not times or len(cores) != 1:
        raise BudgetError(f"{path}: no steps, or steps on different core counts")
    return times, cores.pop()


def read_rows(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from error
    prefix = "itty:budget:"
    return {line.split()[0][len(prefix):] for line in lines if line.startswith(prefix)}


def judge(times, cores, rows):
    faults, notes = [], []
    for group, (budget, steps) in BUDGETS.items():
        missing = [step for step in steps if step not in times]
        if missing:
            faults.append(f"{group}: no time for {', '.join(missing)}")
            continue
        seconds = sum(times[step] for step in steps)
        line = f"{group}: {seconds} s of {budget} s on {cores} cores"
        if seconds > budget and group not in rows:
            faults.append(f"{line}, over budget and not in signoff/pending")
        elif seconds <= budget and group in rows:
            (faults if cores <= BUDGET_CORES else notes).append(f"{line}, within budget but listed")
        else:
            notes.append(line)
    for group in rows - BUDGETS.keys():
        faults.append(f"itty:budget:{group} names no step")
    return faults, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold CI step times to their budgets.")
    parser.add_argument("times")
    parser.add_argument("pending")
    args = parser.parse_args(argv)
    try:
        times, cores = read_times(args.times)
        faults, notes = judge(times, cores, read_rows(args.pending))
    except BudgetError as error:
        sys.exit(f"budget: {error}")
    for line in notes:
        print(f"budget: {line}")
    for line in faults:
        print(f"budget: FAIL {line}")
    if faults:
        sys.exit(1)


if __name__ == "__main__":
    main()
