# ------------------------------------------------------------------
# test_size.py : sizing bench measurement and writers
# ------------------------------------------------------------------

import dataclasses
import os
import re
import subprocess
from pathlib import Path

import pytest

from itty_carry import catalog, size

CASES = Path(__file__).parent / "cases"
MODELS = Path(os.environ.get("PDK_ROOT", "")) / size.MODELS
CELLS = catalog.load()

LOAD       = 100e-15
TRANSITION = 0.01e-9


def inverter():
    devices = {"A": {"w": 0.42, "nf": 1}}
    stage = catalog.Stage("Y", "!(A)", False, dict(devices), dict(devices))
    return catalog.Cell("inv", ["A"], ["Y"], {"Y": "!A"}, [stage], 1, "carry", [],
                        1, CELLS["itc_gryi_1"].library)


def event(pin="GI", swing="rise", state=(("PI", 0), ("GJ", 0))):
    return size.Event(pin, "GN", state, "fall" if swing == "rise" else "rise", swing)


# ------------------------------------------------------------------
# ratio judgement
# ------------------------------------------------------------------

@pytest.mark.parametrize("ratio, passes", [
    (0.85, True), (1.15, True), (1.0, True), (0.8499, False), (1.1501, False),
])
def test_band_limits(ratio, passes):
    assert size.in_band(ratio) is passes


def test_ratio_is_rise_over_fall():
    arc = size.Arc("GI->GN", 115e-12, event(), 100e-12, event(swing="fall"))
    assert arc.ratio == pytest.approx(1.15)
    assert not size.in_band(size.Arc("GI->GN", 100e-12, event(), 117.7e-12, event()).ratio)


# ------------------------------------------------------------------
# slowest state
# ------------------------------------------------------------------

@pytest.mark.parametrize("values", [(80e-12, 95e-12), (95e-12, 80e-12)])
def test_slowest_state_is_kept(values):
    found = [event(state=(("PI", 0), ("GJ", 0))), event(state=(("PI", 1), ("GJ", 0))),
             event(swing="fall")]
    (arc,) = size.arcs(found, list(values) + [100e-12])
    assert arc.rise == 95e-12
    assert arc.rise_event == found[values.index(95e-12)]
    assert arc.ratio == pytest.approx(0.95)


def test_arc_without_one_edge_fails():
    with pytest.raises(size.BenchError):
        size.arcs([event()], [90e-12])


def test_sensitising_states():
    counts = {}
    for found in size.events(CELLS["itc_gryi_1"]):
        counts[found.arc] = counts.get(found.arc, 0) + 1
    assert counts == {"GI->GN": 6, "PI->GN": 2, "GJ->GN": 2}

    # non-unate: A rising gives a PN rise with B = 1 and a PN fall with B = 0
    swings = {(dict(e.state)["B"], e.edge): e.swing for e in size.events(CELLS["itc_pgn_1"])
              if e.arc == "A->PN"}
    assert swings == {(1, "rise"): "rise", (1, "fall"): "fall", (0, "rise"): "fall", (0, "fall"): "rise"}


# ------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------

GOOD = "d0 = 8.0e-11\ndelay 0 8.02857E-11\ndelay 1 1.77084E-10\n"


def test_delays_read():
    assert size.delays(GOOD, 2) == [8.02857e-11, 1.77084e-10]


@pytest.mark.parametrize("output", [
    GOOD.replace("delay 1 1.77084E-10\n", ""),
    GOOD.replace("1.77084E-10", ""),
    GOOD.replace("1.77084E-10", "failed"),
    GOOD.replace("1.77084E-10", "$&d1"),
    GOOD.replace("1.77084E-10", "0"),
    GOOD.replace("1.77084E-10", "-1.2E-11"),
])
def test_missing_or_garbled_delay_fails(output):
    with pytest.raises(size.BenchError):
        size.delays(output, 2)


# ------------------------------------------------------------------
# delay beside a hand calculation
# ------------------------------------------------------------------

def drain_currents(folder):
    assert MODELS.is_file(), f"no combined models at {MODELS}"
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    text = (CASES / "inv_drive.sp").read_text().replace("{models}", str(MODELS))
    (folder / "inv_drive.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "inv_drive.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    rows = dict((kind, (float(full), float(half))) for kind, full, half in
                re.findall(r"^current (\w+) (\S+) (\S+)$", run.stdout, re.M))
    assert set(rows) == {"nfet", "pfet"}, run.stdout[-2000:]
    return rows


def test_inverter_delay_by_hand(tmp_path):
    (arc,) = size.simulate(inverter(), tmp_path / "bench", load=LOAD, transition=TRANSITION,
                           window=8e-9)

    # C times half the swing over the mean current from Vds = VDD to VDD/2
    currents = drain_currents(tmp_path)
    fall = LOAD * size.SUPPLY / 2 / (sum(currents["nfet"]) / 2)
    rise = LOAD * size.SUPPLY / 2 / (sum(currents["pfet"]) / 2)
    assert arc.fall == pytest.approx(fall, rel=0.05)
    assert arc.rise == pytest.approx(rise, rel=0.05)


# ------------------------------------------------------------------
# device rules
# ------------------------------------------------------------------

def test_nfet_rule():
    assert size.nfet_widths(CELLS["itc_gryi_1"]) == [{"GI": 0.42, "PI": 0.65, "GJ": 0.65}]
    assert size.nfet_widths(CELLS["itc_blkn_1"]) == [{"GIN": 0.65, "PIN": 0.65, "GJN": 0.65},
                                                     {"PIN": 0.42, "PJN": 0.42}]
    assert size.stage_paths(CELLS["itc_pgn_1"]) == ["carry", "sum", "sum"]
    assert size.nfet_widths(CELLS["itc_pgn_1"]) == [{"A": 0.65, "B": 0.65}, {"A": 0.42, "B": 0.42},
                                                    {"A": 0.42, "B": 0.42, "X": 0.42}]
    assert size.nfet_widths(CELLS["itc_sumx_1"]) == [{"P": 0.42, "C": 0.42},
                                                     {"P": 0.42, "C": 0.42, "N": 0.42}]


@pytest.mark.parametrize("width, fingers", [(0.42, 1), (1.00, 1), (1.005, 2), (2.00, 2), (2.505, 3)])
def test_pfet_fingers(width, fingers):
    assert size.fingers(CELLS["itc_gryi_1"], width) == fingers


# ------------------------------------------------------------------
# finger trim
# ------------------------------------------------------------------

def ratios(*values):
    return [size.Arc(f"A{index}->Y", value * 100e-12, event(), 100e-12, event(swing="fall"))
            for index, value in enumerate(values)]


def bench(answer):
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
    evaluate, calls = bench(lambda widths: (1.0, ratio) if widths == [1.00, 2.00, 1.00] else (1.0, 1.2))
    widths, table, count = size.trim(CELLS["itc_gryi_1"], start, ratios(1.0, 1.0), evaluate, quiet)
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
    assert size.trim_order(cell, start) == [(first, 2.00), (second, 2.00)]

    evaluate, calls = bench(lambda widths: (1.2,))
    widths, _, count = size.trim(cell, start, ratios(1.0), evaluate, quiet)
    assert [call.index(2.00) for call in calls] == [first, second]
    assert widths == start
    assert count == 2


def test_full_fingers_are_trimmed_last():
    assert size.trim_order(CELLS["itc_gryi_1"], [4.00, 2.04, 1.005]) == [(2, 1.00), (1, 2.00), (0, 3.00)]


def test_trim_stops_at_one_finger():
    cell = CELLS["itc_gryi_1"]
    assert size.trim_order(cell, [1.00, 0.42, 0.97]) == []

    evaluate, calls = bench(lambda widths: (1.0,))
    widths, _, count = size.trim(cell, [4.00, 2.04, 2.505], ratios(1.0), evaluate, quiet)
    assert widths == [1.00, 1.00, 1.00]
    assert count == len(calls) == 7
    assert min(min(call) for call in calls) == 1.00


def test_trim_stops_at_min_finger():
    # a diffusion height under min_finger is the only way the floor binds
    base = CELLS["itc_gryi_1"]
    cell = dataclasses.replace(base, library=dict(base.library, pfet_height=0.40))
    assert size.trim_order(cell, [0.80, 0.42, 0.60]) == [(2, 0.42), (0, 0.42)]


def test_round_up_to_full_fingers():
    assert size.round_up_order(CELLS["itc_gryi_1"], [1.895, 0.97, 1.80]) == [(1, 1.00), (0, 2.00)]
    assert size.round_up_order(CELLS["itc_pgn_1"], [1.895, 2.27] + [0.97] * 5) == [(0, 2.00)]
    assert size.round_up_order(CELLS["itc_sumx_1"], [0.97] * 5) == []


def test_round_up_after_rejected_trim():
    evaluate, calls = bench(lambda widths: (1.2,) if widths[1] == 1.00 else (1.0,))
    widths, _, count = size.trim(CELLS["itc_gryi_1"], [1.00, 1.90, 1.00], ratios(1.0), evaluate, quiet)
    assert calls == [[1.00, 1.00, 1.00], [1.00, 2.00, 1.00]]
    assert widths == [1.00, 2.00, 1.00]
    assert count == 2


def test_trim_run_limit():
    lines = []
    evaluate, calls = bench(lambda widths: (1.0,))
    widths, _, count = size.trim(CELLS["itc_pgn_1"], [4.00] * 7, ratios(1.0), evaluate, lines.append)
    assert count == len(calls) == size.TRIM_RUNS
    assert sum(size.fingers(CELLS["itc_pgn_1"], width) for width in widths) == 7 * 4 - size.TRIM_RUNS
    assert f"stopped at {size.TRIM_RUNS} ngspice runs" in lines[-1]


# ------------------------------------------------------------------
# catalogue and report writers
# ------------------------------------------------------------------

def test_catalogue_round_trip(tmp_path):
    path = tmp_path / "catalog.toml"
    original = catalog.CATALOG.read_text()
    path.write_text(original)
    cell = catalog.load(path)["itc_gryi_1"]
    kept = [(s.nfet, s.pfet) for s in cell.stages]

    size.apply(cell, size.nfet_widths(cell), [1.005, 2.34, 0.42])
    size.write_catalog(path, cell)
    changed = [i for i, (a, b) in enumerate(zip(original.splitlines(), path.read_text().splitlines()))
               if a != b]
    assert len(path.read_text().splitlines()) == len(original.splitlines())
    assert [original.splitlines()[i].split(",")[0] for i in changed] == ['  { output = "GN"']
    assert catalog.load(path)["itc_gryi_1"].stages[0].pfet["GI"] == {"w": 1.005, "nf": 2}

    for stage, (nfet, pfet) in zip(cell.stages, kept):
        stage.nfet, stage.pfet = nfet, pfet
    size.write_catalog(path, cell)
    assert path.read_text() == original


def test_catalogue_mirror_stage_keeps_network(tmp_path):
    path = tmp_path / "catalog.toml"
    path.write_text(catalog.CATALOG.read_text())
    cell = catalog.load(path)["itc_majn_1"]
    size.apply(cell, size.nfet_widths(cell), [2.0] * len(size.variables(cell)))
    size.write_catalog(path, cell)
    line = next(line for line in path.read_text().splitlines() if 'output = "CON"' in line)
    assert line.startswith('  { output = "CON", logic = "!(A & B | CI & (A | B))", network = "mirror", ')
    assert "nfet = " in line
    assert catalog.load(path)["itc_majn_1"].sized


def test_report_keeps_other_cells(tmp_path):
    path = tmp_path / "sizing.csv"
    order = list(CELLS)
    arc = size.Arc("GI->GN", 100e-12, event(), 100e-12, event(swing="fall"))
    size.write_report(path, CELLS["itc_gryi_1"], [arc], order)
    arc = size.Arc("A->GN", 90e-12, event(), 100e-12, event())
    size.write_report(path, CELLS["itc_pgn_1"], [arc], order)
    arc = size.Arc("GI->GN", 99e-12, event(), 100e-12, event())
    size.write_report(path, CELLS["itc_gryi_1"], [arc], order)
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
        size.main(["itc_gryi_2", "--catalog", str(path), "--report", str(tmp_path / "sizing.csv"),
                   "--build", str(tmp_path)])
    assert exit.value.code != 0
