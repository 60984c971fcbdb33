# ------------------------------------------------------------------
# test_lclayout.py : lclayout repeatability and layout record
# ------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from itty_carry import catalog, netlist
from itty_carry.layout import trial
from itty_carry.layout.read import read_netlist

ROOT = Path(__file__).resolve().parent.parent
CELL = "itc_gryi_1"
WIDTHS = [10, 11, 12]


# ------------------------------------------------------------------
# Repeatability
# ------------------------------------------------------------------


def test_lclayout_builds_are_byte_identical(tmp_path):
    cell = catalog.load()[CELL]
    netlist.write(cell, tmp_path / "build")
    source = tmp_path / "build" / "layout" / CELL / f"{CELL}.sp"
    widths = trial.committed(CELL)["trial"]["widths"]

    outputs = []
    for run in ("first", "second"):
        ok, reason, _ = trial.run_lclayout(CELL, source, tmp_path / run, widths)
        assert ok, f"lclayout made no layout: {reason}"
        outputs.append(tmp_path / run)

    for suffix in ("gds", "lef"):
        first, second = (folder / f"{CELL}.{suffix}" for folder in outputs)
        assert first.read_bytes() == second.read_bytes(), f"{suffix} differs between builds"


# ------------------------------------------------------------------
# Trial widths
# ------------------------------------------------------------------


def test_widths_centre_on_the_recorded_sites(tmp_path):
    cell = catalog.load()[CELL]
    netlist.write(cell, tmp_path)
    found = read_netlist(tmp_path / "layout" / CELL / f"{CELL}.sp", CELL)
    assert trial.trial_widths(found, 12) == [10, 11, 12]
    assert trial.trial_widths(found, 13) == [11, 12, 13]


def test_widths_never_fall_below_the_larger_row(tmp_path):
    cell = catalog.load()[CELL]
    netlist.write(cell, tmp_path)
    found = read_netlist(tmp_path / "layout" / CELL / f"{CELL}.sp", CELL)
    assert max(sum(1 for f in found.fingers if f.kind == kind) for kind in "np") == 9
    assert trial.trial_widths(found, 11) == [9, 10, 11]
    assert trial.trial_widths(found, 10) == [9, 10, 11]
    assert trial.trial_widths(found, None) == [9, 10, 11]


def test_committed_records_name_the_trial_widths():
    for name in ("itc_gryi_1", "itc_pgn_1", "itc_sumx_1"):
        data = trial.committed(name)
        sites = data["arrangement"]["sites"]
        assert data["trial"]["widths"] == list(range(sites - 2, sites + 1)), name


# ------------------------------------------------------------------
# Record writer
# ------------------------------------------------------------------


def report(drc="pass", lvs="pass"):
    return {
        "version": "1.6c",
        "name": "itc-trial",
        "verdict": "FAIL",
        "checks": {
            "drc": {"status": drc, "items": [
                {"name": CELL, "status": drc, "text": "difftap.3 at (1.61, 0.56)" if drc != "pass" else ""},
            ]},
            "lvs": {"status": lvs, "items": [
                {"name": CELL, "status": lvs, "text": "net GN differs\nmore" if lvs != "pass" else "6 devices match"},
                {"name": f"{CELL}/port_order", "status": "pass", "text": ""},
            ]},
        },
    }


def write(path, data):
    path.write_text(json.dumps(data))
    return path


def test_missing_report_fails(tmp_path):
    with pytest.raises(trial.TrialError, match="no report"):
        trial.record_from_report(CELL, tmp_path / "report.json", WIDTHS)


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"drc": ')
    with pytest.raises(trial.TrialError, match="not readable"):
        trial.record_from_report(CELL, path, WIDTHS)


def test_report_without_lvs_fails(tmp_path):
    data = report()
    del data["checks"]["lvs"]
    with pytest.raises(trial.TrialError, match="lvs"):
        trial.record_from_report(CELL, write(tmp_path / "report.json", data), WIDTHS)


def test_report_silent_on_cell_fails(tmp_path):
    data = report()
    data["checks"]["drc"]["items"] = [{"name": "itc_pgn_1", "status": "pass", "text": ""}]
    with pytest.raises(trial.TrialError, match="says nothing"):
        trial.record_from_report(CELL, write(tmp_path / "report.json", data), WIDTHS)


def test_arrangement_is_carried(tmp_path):
    arrangement = {"sites": 12}
    data = trial.record_from_report(CELL, write(tmp_path / "report.json", report(drc="fail")), WIDTHS, arrangement)
    assert data["engine"] == "gdstk" and list(data)[-1] == "arrangement"
    assert data["arrangement"] is arrangement


def test_lvs_failure_falls_back_to_gdstk(tmp_path):
    data = trial.record_from_report(CELL, write(tmp_path / "report.json", report(lvs="fail")), WIDTHS)
    assert data["engine"] == "gdstk"
    assert data["trial"]["outcome"] == "failed signoff"
    assert data["trial"]["failed"] == [{"item": f"lvs:{CELL}", "reason": "net GN differs"}]


def test_clean_trial_keeps_lclayout(tmp_path):
    data = trial.record_from_report(CELL, write(tmp_path / "report.json", report()), WIDTHS)
    assert data["engine"] == "lclayout"
    assert data["trial"] == {"outcome": "clean", "widths": WIDTHS, "failed": []}
    assert "arrangement" not in data
    assert list(data)[0] == "generator"
    assert data["seed"] == trial.SEED
    assert data["effort"]["route_max_iter"] == trial.ROUTE_ITERATIONS


# ------------------------------------------------------------------
# Failure reasons
# ------------------------------------------------------------------


class Finished:
    def __init__(self, stderr, returncode=1):
        self.stderr, self.returncode = stderr, returncode


def test_placer_bound_is_named_with_its_widths(tmp_path):
    (tmp_path / "lclayout.log").write_text(
        "smt_placer INFO: Try cell width 13\nsmt_placer INFO: Try cell width 14\n"
        "standalone ERROR: failed to create layout: Out of placement candidates.\n")
    reason = trial.lclayout_failure(tmp_path, Finished("Exception: Out of placement candidates.\n"))
    assert reason == ("no placement at cell widths 13 to 14 within the SMT placer's "
                      f"resource limit of {trial.PLACE_RLIMIT:,}")


def test_other_errors_keep_lclayout_words(tmp_path):
    (tmp_path / "lclayout.log").write_text("drc_cleaner ERROR: UNSAT: Constraints not satisfiable.\n")
    reason = trial.lclayout_failure(tmp_path, Finished("Exception: LVS check failed!\n"))
    assert reason == "UNSAT: Constraints not satisfiable."


def test_no_log_gives_the_last_line_or_the_exit(tmp_path):
    assert trial.lclayout_failure(tmp_path, Finished("a\nLVS check failed!\n")) == "LVS check failed!"
    assert trial.lclayout_failure(tmp_path, Finished("", 3)) == "lclayout exited with 3 and wrote no GDS"
