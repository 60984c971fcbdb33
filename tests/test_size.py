# ------------------------------------------------------------------
# test_size.py : sizing rules, finger trim and writers
# ------------------------------------------------------------------

import dataclasses

import pytest

from itty_carry import bench, catalog, spice
from itty_carry.size import rules, trim, write
from itty_carry.size.__main__ import main as size_main

CELLS = catalog.load()


def event(pin="GI", swing="rise", state=(("PI", 0), ("GJ", 0))):
    edge = "fall" if swing == "rise" else "rise"
    return spice.Probe(spice.Event(pin, edge, state, (("GN", swing),)), "GN")


# ------------------------------------------------------------------
# device rules
# ------------------------------------------------------------------

def test_nfet_rule():
    assert rules.nfet_widths(CELLS["itc_gryi_1"]) == [{"GI": 0.42, "PI": 0.65, "GJ": 0.65}]
    assert rules.nfet_widths(CELLS["itc_blkn_1"]) == [{"GI_N": 0.65, "PI_N": 0.65, "GJ_N": 0.65},
                                                     {"PI_N": 0.42, "PJ_N": 0.42}]
    assert rules.stage_paths(CELLS["itc_pgn_1"]) == ["carry", "sum", "sum"]
    assert rules.nfet_widths(CELLS["itc_pgn_1"]) == [{"A": 0.65, "B": 0.65}, {"A": 0.42, "B": 0.42},
                                                    {"A": 0.42, "B": 0.42, "X": 0.42}]
    assert rules.nfet_widths(CELLS["itc_sumx_1"]) == [{"P": 0.42, "C": 0.42},
                                                     {"P": 0.42, "C": 0.42, "N": 0.42}]


@pytest.mark.parametrize("width, fingers", [(0.42, 1), (1.00, 1), (1.005, 2), (2.00, 2), (2.505, 3)])
def test_pfet_fingers(width, fingers):
    assert rules.fingers(CELLS["itc_gryi_1"], width) == fingers


# ------------------------------------------------------------------
# finger trim
# ------------------------------------------------------------------

def ratios(*values):
    return [bench.Arc(f"A{index}->Y", value * 100e-12, event(), 100e-12, event(swing="fall"))
            for index, value in enumerate(values)]


def scripted(answer):
    calls = []

    def evaluate(widths):
        calls.append(list(widths))
        return ratios(*answer(widths))

    return evaluate, calls


def quiet(line):
    pass


@pytest.mark.parametrize("ratio, kept", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_trim_margin(ratio, kept):
    start = [1.00, 2.04, 1.00]
    evaluate, calls = scripted(lambda widths: (1.0, ratio) if widths == [1.00, 2.00, 1.00] else (1.0, 1.2))
    widths, table, count = trim.trim(CELLS["itc_gryi_1"], start, ratios(1.0, 1.0), evaluate, quiet)
    assert calls[0] == [1.00, 2.00, 1.00]
    if kept:
        assert widths == [1.00, 2.00, 1.00]
        assert [arc.ratio for arc in table] == pytest.approx([1.0, ratio])
        assert calls[1:] == [[1.00, 1.00, 1.00]]
    else:
        assert widths == start
        assert [arc.ratio for arc in table] == pytest.approx([1.0, 1.0])
        assert len(calls) == 1
    assert count == len(calls)


@pytest.mark.parametrize("start, first", [([1.00, 2.04, 2.30], 1), ([1.00, 2.30, 2.04], 2)])
def test_trim_tries_least_width_above_whole_fingers_first(start, first):
    cell = CELLS["itc_gryi_1"]
    second = 3 - first
    assert trim.trim_order(cell, start) == [(first, 2.00), (second, 2.00)]

    evaluate, calls = scripted(lambda widths: (1.2,))
    widths, _, count = trim.trim(cell, start, ratios(1.0), evaluate, quiet)
    assert [call.index(2.00) for call in calls] == [first, second]
    assert widths == start
    assert count == 2


def test_full_fingers_are_trimmed_last():
    assert trim.trim_order(CELLS["itc_gryi_1"], [4.00, 2.04, 1.005]) == [(2, 1.00), (1, 2.00), (0, 3.00)]


def test_trim_stops_at_one_finger():
    cell = CELLS["itc_gryi_1"]
    assert trim.trim_order(cell, [1.00, 0.42, 0.97]) == []

    evaluate, calls = scripted(lambda widths: (1.0,))
    widths, _, count = trim.trim(cell, [4.00, 2.04, 2.505], ratios(1.0), evaluate, quiet)
    assert widths == [1.00, 1.00, 1.00]
    assert count == len(calls) == 7
    assert min(min(call) for call in calls) == 1.00


def test_trim_stops_at_min_finger():
    # a diffusion height under min_finger is the only way the floor binds
    base = CELLS["itc_gryi_1"]
    cell = dataclasses.replace(base, library=dict(base.library, pfet_height=0.40))
    assert trim.trim_order(cell, [0.80, 0.42, 0.60]) == [(2, 0.42), (0, 0.42)]


def test_round_up_to_full_fingers():
    assert trim.round_up_order(CELLS["itc_gryi_1"], [1.895, 0.97, 1.80]) == [(1, 1.00), (0, 2.00)]
    assert trim.round_up_order(CELLS["itc_pgn_1"], [1.895, 2.27] + [0.97] * 5) == [(0, 2.00)]
    assert trim.round_up_order(CELLS["itc_sumx_1"], [0.97] * 5) == []


def test_round_up_after_rejected_trim():
    evaluate, calls = scripted(lambda widths: (1.2,) if widths[1] == 1.00 else (1.0,))
    widths, _, count = trim.trim(CELLS["itc_gryi_1"], [1.00, 1.90, 1.00], ratios(1.0), evaluate, quiet)
    assert calls == [[1.00, 1.00, 1.00], [1.00, 2.00, 1.00]]
    assert widths == [1.00, 2.00, 1.00]
    assert count == 2


def test_trim_run_limit():
    lines = []
    evaluate, calls = scripted(lambda widths: (1.0,))
    widths, _, count = trim.trim(CELLS["itc_pgn_1"], [4.00] * 7, ratios(1.0), evaluate, lines.append)
    assert count == len(calls) == trim.TRIM_RUNS
    assert sum(rules.fingers(CELLS["itc_pgn_1"], width) for width in widths) == 7 * 4 - trim.TRIM_RUNS
    assert f"stopped at {trim.TRIM_RUNS} ngspice runs" in lines[-1]


# ------------------------------------------------------------------
# catalogue and report writers
# ------------------------------------------------------------------

def test_catalogue_round_trip(tmp_path):
    path = tmp_path / "catalog.toml"
    original = catalog.CATALOG.read_text()
    path.write_text(original)
    cell = catalog.load(path)["itc_gryi_1"]
    kept = [(s.nfet, s.pfet) for s in cell.stages]

    rules.apply(cell, rules.nfet_widths(cell), [1.005, 2.34, 0.42])
    write.write_catalog(path, cell)
    changed = [i for i, (a, b) in enumerate(zip(original.splitlines(), path.read_text().splitlines()))
               if a != b]
    assert len(path.read_text().splitlines()) == len(original.splitlines())
    assert [original.splitlines()[i].split(",")[0] for i in changed] == ['  { output = "GN"']
    assert catalog.load(path)["itc_gryi_1"].stages[0].pfet["GI"] == {"w": 1.005, "nf": 2}

    for stage, (nfet, pfet) in zip(cell.stages, kept):
        stage.nfet, stage.pfet = nfet, pfet
    write.write_catalog(path, cell)
    assert path.read_text() == original


def test_catalogue_mirror_stage_keeps_network(tmp_path):
    path = tmp_path / "catalog.toml"
    path.write_text(catalog.CATALOG.read_text())
    cell = catalog.load(path)["itc_majn_1"]
    rules.apply(cell, rules.nfet_widths(cell), [2.0] * len(rules.variables(cell)))
    write.write_catalog(path, cell)
    line = next(line for line in path.read_text().splitlines() if 'output = "CON"' in line)
    assert line.startswith('  { output = "CON", logic = "!(A & B | CI & (A | B))", network = "mirror", ')
    assert "nfet = " in line
    assert catalog.load(path)["itc_majn_1"].sized


def test_report_keeps_other_cells(tmp_path):
    path = tmp_path / "sizing.csv"
    order = list(CELLS)
    arc = bench.Arc("GI->GN", 100e-12, event(), 100e-12, event(swing="fall"))
    write.write_report(path, CELLS["itc_gryi_1"], [arc], order)
    arc = bench.Arc("A->GN", 90e-12, event(), 100e-12, event())
    write.write_report(path, CELLS["itc_pgn_1"], [arc], order)
    arc = bench.Arc("GI->GN", 99e-12, event(), 100e-12, event())
    write.write_report(path, CELLS["itc_gryi_1"], [arc], order)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# ") and "python -m itty_carry.size" in lines[0]
    assert [line.split(",")[:5] for line in lines[2:]] == [
        ["itc_pgn_1", "A->GN", "90.0", "100.0", "0.900"],
        ["itc_gryi_1", "GI->GN", "99.0", "100.0", "0.990"],
    ]


def test_drive_two_is_refused(tmp_path):
    path = tmp_path / "catalog.toml"
    path.write_text(catalog.CATALOG.read_text())
    with pytest.raises(SystemExit) as exit:
        size_main(["itc_gryi_2", "--catalog", str(path), "--report", str(tmp_path / "sizing.csv"),
                   "--build", str(tmp_path)])
    assert exit.value.code != 0
