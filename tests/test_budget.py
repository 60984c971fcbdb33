# ------------------------------------------------------------------
# test_budget.py : CI step times and the reference run
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from itty_carry import budget

ROOT = Path(__file__).resolve().parent.parent
STEPS = ["setup_unit", "trials", "cells", "char", "block", "sim", "signoff"]
BASE = [("setup_unit", 100), ("trials", 50), ("cells", 50), ("char", 500), ("block", 100), ("sim", 100),
        ("signoff", 200)]


def write_times(tmp_path, rows, cores=2):
    path = tmp_path / "times.csv"
    path.write_text("# CI step times, written by make test\nstep,seconds,cores\n"
                    + "".join(f"{step},{seconds},{cores}\n" for step, seconds in rows))
    return path


def replaced(step, seconds):
    return [(name, seconds if name == step else value) for name, value in BASE]


def held(tmp_path, rows, listed=(), cores=2, steps=STEPS):
    times, found = budget.read_times(write_times(tmp_path, rows, cores))
    return budget.hold(times, found, set(listed), steps)


# ------------------------------------------------------------------
# the committed reference run
# ------------------------------------------------------------------

def test_committed_reference_and_pending_agree():
    times, cores = budget.read_times(ROOT / "reports" / "ci_times.csv")
    rows = budget.read_rows(ROOT / "signoff" / "pending")
    steps = budget.timed_steps(ROOT / "Makefile")
    assert budget.hold(times, cores, rows, steps) == []


def test_budgets_sum_to_the_whole_run():
    assert sum(seconds for seconds, _ in budget.BUDGETS.values()) == budget.TOTAL == 1800


def test_make_test_times_its_steps():
    assert budget.timed_steps(ROOT / "Makefile") == STEPS


# ------------------------------------------------------------------
# holding the list to the reference
# ------------------------------------------------------------------

def test_within_budget_and_unlisted_passes(tmp_path):
    assert held(tmp_path, BASE) == []


@pytest.mark.parametrize("seconds, faults", [(180, 0), (181, 1)])
def test_limit_of_a_single_step(tmp_path, seconds, faults):
    assert len(held(tmp_path, replaced("setup_unit", seconds))) == faults


@pytest.mark.parametrize("trials, cells, faults", [(60, 60, 0), (60, 61, 1), (61, 60, 1)])
def test_group_sums_its_steps(tmp_path, trials, cells, faults):
    rows = [(name, {"trials": trials, "cells": cells}.get(name, value)) for name, value in BASE]
    found = held(tmp_path, rows)
    assert len(found) == faults
    assert all(line.startswith(f"cells: {trials + cells} s") for line in found)


def test_step_over_budget_without_its_row_fails(tmp_path):
    found = held(tmp_path, replaced("char", 700))
    assert found == ["char: 700 s of 600 s in the reference, over budget and not in signoff/pending"]


def test_step_over_budget_with_its_row_passes(tmp_path):
    assert held(tmp_path, replaced("char", 700), ["char"]) == []


def test_row_for_a_step_within_budget_fails(tmp_path):
    found = held(tmp_path, BASE, ["signoff"])
    assert found == ["signoff: 200 s of 300 s in the reference, within budget but listed"]


@pytest.mark.parametrize("char, over", [(1200, False), (1201, True)])
def test_total_over_the_half_hour_needs_its_row(tmp_path, char, over):
    # 600 s outside char, so 1200 s brings the whole run to exactly 1800 s
    rows = replaced("char", char)
    assert len(held(tmp_path, rows, ["char"])) == int(over)
    assert len(held(tmp_path, rows, ["char", "total"])) == int(not over)


def test_row_for_a_step_that_does_not_run_fails(tmp_path):
    steps = [step for step in STEPS if step != "block"]
    rows = [row for row in BASE if row[0] != "block"]
    assert held(tmp_path, rows, ["block"], steps=steps) == ["itty:budget:block names no step that make test runs"]
    assert held(tmp_path, BASE, ["nokit"]) == ["itty:budget:nokit names no step that make test runs"]


def test_reference_missing_a_step_fails(tmp_path):
    found = held(tmp_path, [row for row in BASE if row[0] != "trials"])
    assert found == ["the reference has no time for trials, and itty:budget:cells does not list it"]


def test_step_new_since_the_reference_stands_on_the_list(tmp_path):
    assert held(tmp_path, [row for row in BASE if row[0] != "trials"], ["cells"]) == []


def test_reference_on_other_cores_fails(tmp_path):
    assert held(tmp_path, BASE, cores=8) == ["the reference ran on 8 cores, not 2"]


# ------------------------------------------------------------------
# one run's times are printed, never judged
# ------------------------------------------------------------------

def test_wall_time_over_budget_does_not_fail(tmp_path, capsys):
    path = write_times(tmp_path, [(name, 5000) for name, _ in BASE if name != "block"])
    assert budget.main(["print", str(path)]) == 0
    out = capsys.readouterr().out
    assert "over" in out and "not a gate" in out
    assert "block" in out and "not run" in out


def test_table_shows_each_group_beside_its_budget():
    lines = budget.table(dict(BASE), 2)
    cells = next(line for line in lines if line.startswith("cells"))
    assert cells.split()[:3] == ["cells", "100", "120"]
    assert lines[-1].split()[:3] == ["total", "1100", "1800"]


# ------------------------------------------------------------------
# unreadable inputs
# ------------------------------------------------------------------

@pytest.mark.parametrize("text", ["", "step,seconds,cores\nsetup_unit,ten,2\n",
                                  "step,seconds,cores\nsetup_unit,10,2\ncells,10,8\n",
                                  "step,seconds,cores\ncells,10,2\ncells,12,2\n"])
def test_garbled_times_fail(tmp_path, text):
    path = tmp_path / "times.csv"
    path.write_text(text)
    with pytest.raises(budget.BudgetError):
        budget.read_times(path)
    with pytest.raises(SystemExit):
        budget.main(["print", str(path)])


def test_missing_files_fail(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_times(tmp_path / "none.csv")
    with pytest.raises(budget.BudgetError):
        budget.read_rows(tmp_path / "none")
    with pytest.raises(budget.BudgetError):
        budget.timed_steps(tmp_path / "Makefile")


def test_makefile_with_an_unbudgeted_step_fails(tmp_path):
    path = tmp_path / "Makefile"
    path.write_text("test:\n\t@$(call timed,setup_unit,$(MAKE) unit)\n\t@$(call timed,nokit,$(MAKE) x)\n")
    with pytest.raises(budget.BudgetError, match="nokit"):
        budget.timed_steps(path)
    path.write_text("test:\n\techo none\n")
    with pytest.raises(budget.BudgetError, match="times no step"):
        budget.timed_steps(path)
