# ------------------------------------------------------------------
# budget.py : CI step times beside their budgets
# ------------------------------------------------------------------

import argparse
import csv
import re
import sys
from pathlib import Path

# idle budgets on 2 cores, in seconds; a group's time is the sum of its steps
BUDGETS = {
    "setup_unit": (180, ["setup_unit"]),
    "cells":      (120, ["trials", "cells"]),
    "char":       (600, ["char"]),
    "block":      (420, ["block"]),
    "sim":        (180, ["sim"]),
    "signoff":    (300, ["signoff"]),
}
TOTAL           = 1800
TOTAL_ROW       = "total"
REFERENCE_CORES = 2
STEP            = re.compile(r"\$\(call timed,(\w+),")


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
            if row["step"] in times:
                raise ValueError("a step twice")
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


def timed_steps(makefile):
    """The steps that make test times, in order."""
    try:
        steps = STEP.findall(Path(makefile).read_text())
    except OSError as error:
        raise BudgetError(f"cannot read {makefile}: {error}") from error
    if not steps:
        raise BudgetError(f"{makefile} times no step")
    unknown = [step for step in steps if not any(step in group for _, group in BUDGETS.values())]
    if unknown:
        raise BudgetError(f"{makefile} times steps with no budget: {', '.join(unknown)}")
    return steps


# ------------------------------------------------------------------
# one run's times
# ------------------------------------------------------------------

def table(times, cores):
    """Each group's time beside its budget; never a verdict."""
    lines = [f"{'group':<12}{'seconds':>9}{'budget':>9}  steps, on {cores} cores"]
    for group, (budget, steps) in BUDGETS.items():
        ran = [step for step in steps if step in times]
        if not ran:
            lines.append(f"{group:<12}{'-':>9}{budget:>9}  not run")
            continue
        seconds = sum(times[step] for step in ran)
        over = "  over" if seconds > budget else ""
        parts = ", ".join(f"{step} {times[step]} s" for step in ran)
        lines.append(f"{group:<12}{seconds:>9}{budget:>9}  {parts}{over}")
    total = sum(times.values())
    lines.append(f"{TOTAL_ROW:<12}{total:>9}{TOTAL:>9}{'  over' if total > TOTAL else ''}")
    return lines


# ------------------------------------------------------------------
# the reference run against signoff/pending
# ------------------------------------------------------------------

def hold(times, cores, rows, steps):
    """Faults of the pending rows against the reference run."""
    faults = []
    if cores != REFERENCE_CORES:
        faults.append(f"the reference ran on {cores} cores, not {REFERENCE_CORES}")
    # A step new since the reference stands on the list until the next reference run times it.
    known, awaiting = set(), set()
    for group, (budget, group_steps) in BUDGETS.items():
        if not set(group_steps) & set(steps):
            continue
        known.add(group)
        missing = [step for step in group_steps if step in steps and step not in times]
        if missing:
            awaiting.add(group)
            if group not in rows:
                faults.append(f"the reference has no time for {', '.join(missing)}, "
                              f"and itty:budget:{group} does not list it")
            continue
        seconds = sum(times.get(step, 0) for step in group_steps)
        faults += _listed(group, seconds, budget, group in rows)
    known.add(TOTAL_ROW)
    if not awaiting:
        faults += _listed(TOTAL_ROW, sum(times.values()), TOTAL, TOTAL_ROW in rows)
    for row in sorted(rows - known):
        faults.append(f"itty:budget:{row} names no step that make test runs")
    return faults


def _listed(group, seconds, budget, listed):
    if seconds > budget and not listed:
        return [f"{group}: {seconds} s of {budget} s in the reference, over budget and not in signoff/pending"]
    if seconds <= budget and listed:
        return [f"{group}: {seconds} s of {budget} s in the reference, within budget but listed"]
    return []


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itty_carry.budget",
                                     description="CI step times beside their budgets.")
    commands = parser.add_subparsers(dest="command", required=True)
    show = commands.add_parser("print", help="print one run's times beside the budgets")
    show.add_argument("times")
    check = commands.add_parser("hold", help="hold signoff/pending to the reference run")
    check.add_argument("reference")
    check.add_argument("pending")
    check.add_argument("--makefile", default="Makefile")
    args = parser.parse_args(argv)

    try:
        if args.command == "print":
            for line in table(*read_times(args.times)):
                print(f"budget: {line}")
            print("budget: these are benchmark figures, not a gate")
            return 0
        times, cores = read_times(args.reference)
        faults = hold(times, cores, read_rows(args.pending), timed_steps(args.makefile))
    except BudgetError as error:
        sys.exit(f"budget: {error}")
    for line in faults:
        print(f"budget: FAIL {line}")
    if faults:
        sys.exit(1)
    print(f"budget: signoff/pending agrees with the reference run {args.reference}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
