# ------------------------------------------------------------------
# test_lclayout.py : lclayout repeatability and layout record
# ------------------------------------------------------------------

import json
import os
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import networkx as nx
import pytest
from lclayout.graphrouter import hv_router

from itty_carry import catalog, netlist
from itty_carry.layout import launch, trial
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
# Route order
# ------------------------------------------------------------------

# a small routing graph: two li1 wires at a corner, a via and a met1 wire
EDGES = [
    (("li", (0, 0)), ("li", (1, 0)), {"orientation": "h", "weight": 1}),
    (("li", (1, 0)), ("li", (1, 1)), {"orientation": "v", "weight": 1}),
    (("li", (1, 1)), ("met", (1, 1)), {"weight": 2}),
    (("met", (1, 1)), ("met", (2, 1)), {"orientation": "h", "weight": 1}),
]

HASHES = f"""
import networkx as nx
from lclayout.data_types import ChannelType, Transistor
from itty_carry.layout import launch
transistor = Transistor(ChannelType.NMOS, "VGND", "GI", "GN", 420.0, name="MN0")
split, _, _ = launch.corner_graph(nx.Graph({EDGES!r}))
print(id(None), hash(transistor), launch.transistor_hash(transistor), list(set(split.nodes)))
"""


def hashes(stack):
    def limit():
        resource.setrlimit(resource.RLIMIT_STACK, (stack, resource.getrlimit(resource.RLIMIT_STACK)[1]))
    result = subprocess.run([sys.executable, "-c", HASHES], env=dict(os.environ, PYTHONHASHSEED="1"),
                            preexec_fn=limit, capture_output=True, text=True, check=True)
    return result.stdout.split(" ", 3)


# A stack limit at the hard limit moves where libpython, and None in it,
# is loaded, which ASLR alone may not do on every host.
def test_route_order_is_free_of_the_address_of_none():
    first = hashes(8 << 20)
    second = hashes(resource.getrlimit(resource.RLIMIT_STACK)[1])
    assert first[0] != second[0], "None lay at one address in both runs, so nothing was shown"
    assert first[1] != second[1], "lclayout's own transistor hash no longer follows the address of None"
    assert first[2:] == second[2:]


def test_corner_graph_is_lclayouts_with_a_string_for_none():
    graph = nx.Graph(EDGES)
    ours, mapping, reverse = launch.corner_graph(graph, 7)
    theirs, their_mapping, their_reverse = hv_router._build_hv_routing_graph(graph, 7)

    def label(node):
        return launch.orientation_label(node[0]), node[1]

    assert all(node[0] is not None for node in ours)
    assert set(ours.nodes) == {label(node) for node in theirs.nodes}
    assert ({(frozenset((a, b)), tuple(sorted(data.items()))) for a, b, data in ours.edges(data=True)}
            == {(frozenset((label(a), label(b))), tuple(sorted(data.items())))
                for a, b, data in theirs.edges(data=True)})
    assert mapping == {node: {o: label(copy) for o, copy in copies.items()} for node, copies in their_mapping.items()}
    assert reverse == {label(copy): node for copy, node in their_reverse.items()}
    assert list(mapping[("li", (1, 0))]) == [None, "h", "v"]


def test_disconnected_graph_is_refused():
    graph = nx.Graph([(("li", (0, 0)), ("li", (1, 0))), (("li", (5, 5)), ("li", (6, 5)))])
    with pytest.raises(ValueError, match="not connected"):
        launch.corner_graph(graph)


# ------------------------------------------------------------------
# Trial from two folders
# ------------------------------------------------------------------

LEFT_OUT = shutil.ignore_patterns(".venv", "build", ".git", "__pycache__", "*.egg-info")


def trial_in(folder):
    shutil.copytree(ROOT, folder, ignore=LEFT_OUT)
    environment = dict(os.environ, PYTHONPATH=str(folder))
    for module in ("itty_carry.netlist", "itty_carry.layout.trial"):
        subprocess.run([sys.executable, "-m", module, CELL], cwd=folder, env=environment,
                       capture_output=True, text=True, check=True)
    return (folder / "build" / "records" / f"{CELL}.json").read_text()


def test_trial_record_is_the_same_from_two_folders(tmp_path):
    folders = [tmp_path / "t", tmp_path / "ci" / "a-longer-checkout-folder"]
    with ThreadPoolExecutor(len(folders)) as pool:
        records = list(pool.map(trial_in, folders))
    committed = (ROOT / "layout" / "records" / f"{CELL}.json").read_text()
    for folder, text in zip(folders, records):
        assert text == committed, f"the trial in {folder} wrote another record"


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
