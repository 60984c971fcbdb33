# ------------------------------------------------------------------
# test_budget.py : CI step budgets
# ------------------------------------------------------------------

import pytest

from itty_carry import budget


def write_times(tmp_path, rows, cores=2):
    path = tmp_path / "times.csv"
    path.write_text("# CI step times, written by make test\nstep,seconds,cores\n" + "".join(f"{s},{t},{cores}\n" for s, t in rows))
    return path


BASE = [("setup_unit", 100), ("trials", 100), ("cells", 100), ("char", 600), ("signoff", 500)]


def test_within_budget_passes(tmp_path):
    times, cores = budget.read_times(write_times(tmp_path, BASE))
    assert budget.judge(times, cores, set())[0] == []


@pytest.mark.parametrize("seconds, faults", [(240, 0), (241, 1)])
def test_limit_of_first_step(tmp_path, seconds, faults):
    rows = [("setup_unit", seconds)] + BASE[1:]
    times, cores = budget.read_times(write_times(tmp_path, rows))
    assert len(budget.judge(times, cores, set())[0]) == faults


def test_group_sums_its_steps(tmp_path):
    rows = [BASE[0], ("trials", 240), ("cells", 241)] + BASE[3:]
    times, cores = budget.read_times(write_times(tmp_path, rows))
    faults, _ = budget.judge(times, cores, set())
    assert len(faults) == 1 and faults[0].startswith("cells: 481 s")


def test_listed_miss_passes_and_stale_row_fails(tmp_path):
    rows = [("setup_unit", 300)] + BASE[1:]
    times, cores = budget.read_times(write_times(tmp_path, rows))
    assert budget.judge(times, cores, {"setup_unit"})[0] == []
    times, cores = budget.read_times(write_times(tmp_path, BASE))
    assert len(budget.judge(times, cores, {"setup_unit"})[0]) == 1


def test_stale_row_on_more_cores_is_a_note(tmp_path):
    times, cores = budget.read_times(write_times(tmp_path, BASE, cores=8))
    faults, notes = budget.judge(times, cores, {"setup_unit"})
    assert faults == [] and any("listed" in n for n in notes)


def test_unknown_budget_row_fails(tmp_path):
    times, cores = budget.read_times(write_times(tmp_path, BASE))
    assert len(budget.judge(times, cores, {"nokit"})[0]) == 1


@pytest.mark.parametrize("dropped", ["trials", "char", "signoff"])
def test_missing_step_fails(tmp_path, dropped):
    times, cores = budget.read_times(write_times(tmp_path, [row for row in BASE if row[0] != dropped]))
    assert len(budget.judge(times, cores, set())[0]) == 1


@pytest.mark.parametrize("seconds, faults", [(840, 0), (841, 1)])
def test_limit_of_characterisation(tmp_path, seconds, faults):
    rows = [row if row[0] != "char" else ("char", seconds) for row in BASE]
    times, cores = budget.read_times(write_times(tmp_path, rows))
    assert len(budget.judge(times, cores, set())[0]) == faults


@pytest.mark.parametrize("text", ["", "step,seconds,cores\nsetup_unit,ten,2\n",
                                  "step,seconds,cores\nsetup_unit,10,2\ncells,10,8\n"])
def test_garbled_times_fail(tmp_path, text):
    path = tmp_path / "times.csv"
    path.write_text(text)
    with pytest.raises(budget.BudgetError):
        budget.read_times(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_times(tmp_path / "none.csv")
    with pytest.raises(budget.BudgetError):
        budget.read_rows(tmp_path / "none")
