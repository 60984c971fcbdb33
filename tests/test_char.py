# ------------------------------------------------------------------
# test_char.py : characteriser events, tables and readings
# ------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from itty_carry import area, catalog, spice
from itty_carry.char import __main__ as command
from itty_carry.char import read, session, tables

CELLS = catalog.load()


def subject(name):
    return CELLS[name]


def measure(delay=1e-10, transition=5e-11, energy=1e-14, charge=3e-15, finals=None):
    return read.Measure(delay, transition, energy, charge, finals or {})


# ------------------------------------------------------------------
# tables
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, pin, output, sense", [
    ("itc_gryi_1", "GI", "GN", "negative_unate"),
    ("itc_pgn_1", "A", "GN", "negative_unate"),
    ("itc_pgn_1", "A", "PN", "non_unate"),
    ("itc_sumx_1", "C", "S", "non_unate"),
])
def test_senses_follow_the_function(name, pin, output, sense):
    assert tables.sense(spice.probes(subject(name)), pin, output) == sense


def test_positive_unate_sense():
    buffer = catalog.logic_cell("itc_test", ("A",), ("Y",), {"Y": "A"})
    assert tables.sense(spice.probes(buffer), "A", "Y") == "positive_unate"


GRID = ((0.1,), (0.001, 0.01))


@pytest.mark.parametrize("slow", [0, 1])
def test_slowest_state_is_kept_in_either_order(slow):
    cell = subject("itc_gryi_1")
    found = spice.probes(cell)
    rising = [k for k, p in enumerate(found) if p.event.pin == "GI" and p.swing == "rise"]
    table = {(0, j, k): measure() for j in range(2) for k in range(len(found))}
    first, second = rising[0], rising[1]
    for j in range(2):
        table[0, j, first] = measure(delay=2e-10 if slow == 0 else 1e-10, transition=7e-11)
        table[0, j, second] = measure(delay=1e-10 if slow == 0 else 2e-10, transition=9e-11)
    arc = next(a for a in tables.arcs(cell, found, table, GRID) if a["pin"] == "GI")
    kept = first if slow == 0 else second
    assert arc["rise"]["delay"][0] == [pytest.approx(0.2)] * 2
    assert arc["rise"]["state"][0][0] == found[kept].event.label(cell.inputs)


@pytest.mark.parametrize("slow", [0, 1])
def test_slowest_transition_is_kept_in_either_order(slow):
    cell = subject("itc_gryi_1")
    found = spice.probes(cell)
    falling = [k for k, p in enumerate(found) if p.event.pin == "GI" and p.swing == "fall"]
    table = {(0, j, k): measure() for j in range(2) for k in range(len(found))}
    table[0, 0, falling[0]] = measure(delay=2e-10, transition=7e-11 if slow == 0 else 9e-11)
    table[0, 0, falling[1]] = measure(delay=1e-10, transition=9e-11 if slow == 0 else 7e-11)
    arc = next(a for a in tables.arcs(cell, found, table, GRID) if a["pin"] == "GI")
    assert arc["fall"]["delay"][0][0] == pytest.approx(0.2)
    assert arc["fall"]["transition"][0][0] == pytest.approx(0.09)


def test_shared_event_energy_is_split():
    cell = subject("itc_pgn_1")
    found = spice.probes(cell)
    table = {(0, j, k): measure(delay=1e-11) for j in range(2) for k in range(len(found))}
    shared = [k for k, p in enumerate(found) if p.event.pin == "A" and p.event.edge == "rise"
              and len(p.event.swings) == 2]
    for k in shared:
        table[0, 0, k] = measure(delay=5e-10, energy=20e-15)
        table[0, 1, k] = measure(delay=6e-10, energy=50e-15)
    arcs = {(a["pin"], a["output"]): a for a in tables.arcs(cell, found, table, GRID)}
    assert [power["when"] for power in arcs["A", "GN"]["power"]] == [""]
    assert [power["when"] for power in arcs["A", "PN"]["power"]] == ["!B", "B"]
    gn = arcs["A", "GN"]["power"][0]["fall"][0]
    pn = arcs["A", "PN"]["power"][1]["rise"][0]
    assert gn == pytest.approx([0.010, 0.040])
    assert pn == pytest.approx([0.010, 0.040])
    assert gn[0] + pn[0] == pytest.approx(0.020)
    assert arcs["A", "PN"]["power"][0]["rise"][0] == pytest.approx([0.010, 0.010])


def test_lone_event_energy_is_whole():
    cell = subject("itc_gryi_1")
    found = spice.probes(cell)
    table = {(0, j, k): measure(energy=(j + 1) * 10e-15) for j in range(2) for k in range(len(found))}
    arc = next(a for a in tables.arcs(cell, found, table, GRID) if a["pin"] == "PI")
    assert [power["when"] for power in arc["power"]] == [""]
    assert arc["power"][0]["fall"][0] == pytest.approx([0.010, 0.020])


def test_each_side_state_keeps_its_own_energy():
    cell = subject("itc_gryi_1")
    found = spice.probes(cell)
    table = {}
    for k, probe in enumerate(found):
        state = dict(probe.event.state)
        energy = (1 + 2 * state.get("PI", 0) + state.get("GJ", 0)) * 10e-15
        for j in range(2):
            table[0, j, k] = measure(energy=energy)
    arc = next(a for a in tables.arcs(cell, found, table, GRID) if a["pin"] == "GI")
    assert [(power["when"], power["rise"][0][0]) for power in arc["power"]] == [
        ("!PI&!GJ", pytest.approx(0.010)), ("!PI&GJ", pytest.approx(0.020)), ("PI&!GJ", pytest.approx(0.030))]


def test_capacitance_keeps_the_largest_charge_in_either_order():
    cell = subject("itc_gryi_1")
    found = spice.probes(cell)
    table = {(0, 0, k): measure(charge=5.4e-15) for k in range(len(found))}
    pi = [k for k, p in enumerate(found) if p.event.pin == "PI" and p.event.edge == "rise"]
    for order in ((pi[0], 9e-15), (pi[-1], 9e-15)):
        trial = dict(table)
        trial[0, 0, order[0]] = measure(charge=order[1])
        pins = tables.capacitances(cell, found, trial, 1.8, (0, 0))
        assert pins["PI"]["rise"] == pytest.approx(0.005)
        assert pins["PI"]["fall"] == pytest.approx(0.003)


# ------------------------------------------------------------------
# readings
# ------------------------------------------------------------------

def reading(subject_, found, grid, values=None, drop=None, extra=""):
    lines = []
    for i in range(len(grid[0])):
        for j in range(len(grid[1])):
            if drop != (i, j):
                lines.append(f"stop {i} {j} 1.2e-09")
            for k, probe in enumerate(found):
                if (i, j, k) == drop:
                    continue
                crossings = ["1e-10", "1.6e-10"] if probe.swing == "rise" else ["1.6e-10", "1e-10"]
                row = values or ["1e-10"] + crossings + ["-2e-14", "-5e-15", "-1e-12", "-1e-12"]
                finals = [f"{1.8 if swing == 'rise' else 0.0:g}" for swing in
                          (dict(probe.event.swings).get(o, "rise" if subject_.function[o].value(
                              probe.event.start()) else "fall")
                           for o in subject_.outputs)]
                lines.append(f"point {i} {j} {k} {' '.join(row + finals)}")
    return "\n".join(lines) + "\n" + extra


def test_session_output_is_read():
    cell = subject("itc_gryi_1")
    found = spice.probes(cell)
    corner = spice.named_corners(["tt"])[0]
    table = read.measures(reading(cell, found, GRID), cell, corner, found, GRID)
    assert len(table) == 2 * len(found)
    assert table[0, 0, 0].delay == pytest.approx(1e-10)


@pytest.mark.parametrize("case", ["missing", "garbled", "short", "twice", "no stop", "stop twice"])
def test_broken_session_output_fails(case):
    cell = subject("itc_gryi_1")
    found = spice.probes(cell)
    corner = spice.named_corners(["tt"])[0]
    text = {
        "missing": reading(cell, found, GRID, drop=(0, 1, 3)),
        "garbled": reading(cell, found, GRID).replace("point 0 1 3 1e-10", "point 0 1 3 1e-1O"),
        "short": reading(cell, found, GRID).replace("point 0 1 3 1e-10 ", "point 0 1 3 "),
        "twice": reading(cell, found, GRID, extra=reading(cell, found, GRID).splitlines()[1] + "\n"),
        "no stop": reading(cell, found, GRID, drop=(0, 1)),
        "stop twice": reading(cell, found, GRID, extra="stop 0 0 1.3e-09\n"),
    }[case]
    with pytest.raises(spice.SimulationError):
        read.measures(text, cell, corner, found, GRID)


PROBE = spice.Probe(spice.Event("A", "rise", (("B", 1),), (("Y", "fall"),)), "Y")
NAND = catalog.logic_cell("itc_test", ("A", "B"), ("Y",), {"Y": "!(A & B)"})
FIELDS = {"delay": 1e-10, "low": 2e-10, "high": 1e-10, "supply": -2e-14, "input": -5e-15,
          "before": -1e-12, "after": -1e-12}


@pytest.mark.parametrize("final, settled", [(0.036, True), (0.0361, False), (-0.036, True), (-0.0361, False)])
def test_output_must_settle_within_its_share_of_the_rail(final, settled):
    args = (NAND, PROBE, FIELDS, {"Y": final}, 1.8, 0.01, 0.0005, 1e-10, 1e-9, "probe")
    if settled:
        assert read.measure(*args).transition == pytest.approx(1e-10)
    else:
        with pytest.raises(spice.SimulationError, match="ends at"):
            read.measure(*args)


@pytest.mark.parametrize("change, message", [
    ({"delay": -8.01e-11}, "before the input ramp"),
    ({"delay": -9e-11}, "before the input ramp"),
    ({"low": 1e-10, "high": 2e-10}, "out of order"),
])
def test_impossible_readings_fail(change, message):
    with pytest.raises(spice.SimulationError, match=message):
        read.measure(NAND, PROBE, FIELDS | change, {"Y": 0.0}, 1.8, 0.01, 0.0005, 1e-10, 1e-9, "probe")


@pytest.mark.parametrize("delay", [-7.99e-11, 0.0, 1e-10])
def test_output_midpoint_after_the_ramp_start_is_kept(delay):
    # the input midpoint lies 1e-10 s in, 8e-11 s after the ramp's start
    found = read.measure(NAND, PROBE, FIELDS | {"delay": delay}, {"Y": 0.0}, 1.8, 0.01, 0.0005, 1e-10, 1e-9,
                         "probe")
    assert found.delay == delay


def test_energy_takes_off_leakage_and_the_rising_load():
    probe = spice.Probe(spice.Event("A", "fall", (("B", 1),), (("Y", "rise"),)), "Y")
    fields = FIELDS | {"low": 1e-10, "high": 2e-10, "supply": -30e-15, "before": -1e-9, "after": -2e-9}
    found = read.measure(NAND, probe, fields, {"Y": 1.8}, 1.8, 0.01e-12 * 1e12, 0.0005, 1e-10, 1e-9, "probe")
    leak = 1e-9 * 1e-10 + 2e-9 * 0.9e-9
    assert found.energy * 1e15 == pytest.approx((1.8 * (30e-15 - leak) - 1.8 * 0.01e-12 * 1.8) * 1e15)


SETTLING = ("settling least 0 1e-10\nsettling least 1 2e-10\nsettled least 2e-10\n"
            "settling largest 0 1e-9\nsettling largest 1 2e-9\nsettled largest 2e-09\n")


def test_settling_times_are_read():
    assert read.settling(SETTLING, 2) == pytest.approx({"least": 2e-10, "largest": 2e-9})


@pytest.mark.parametrize("old, new, message", [
    ("settling largest 1 2e-9\n", "", "largest load of probe 1 is missing"),
    ("settling least 1 2e-10", "settling least 1 ", "probe 1 does not settle at the least load"),
    ("settled largest 2e-09\n", "", "at the largest load is missing"),
    ("settled least 2e-10", "settled least -1e-11", "at the least load is -1e-11"),
])
def test_broken_settling_fails(old, new, message):
    with pytest.raises(spice.SimulationError, match=message):
        read.settling(SETTLING.replace(old, new), 2)


@pytest.mark.parametrize("text, message", [
    ("leak 0 -1e-12\n", "leakage 1 is missing"),
    ("leak 0 -1e-12\nleak 1 -1e-1x\n", "not a number"),
    ("leak 0 -1e-12\nleak 1 2e-15\n", "back into the supply"),
])
def test_broken_leakage_fails(text, message):
    with pytest.raises(spice.SimulationError, match=message):
        read.leakages(text, 2, 1.8)


def test_leakage_is_in_nanowatts():
    assert read.leakages("leak 0 -1e-12\nleak 1 -2e-11\n", 2, 1.8) == pytest.approx([1.8e-3, 3.6e-2])


def test_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "itc_gryi_1.spice"
    path.write_text(".subckt itc_gryi_1 PI GI GJ VGND VNB VPB VPWR GN\n.ends\n")
    with pytest.raises(spice.SimulationError, match="no single .subckt"):
        session.netlist_lines(path, subject("itc_gryi_1"))
    with pytest.raises(spice.SimulationError, match="cannot read"):
        session.netlist_lines(tmp_path / "absent.spice", subject("itc_gryi_1"))


# ------------------------------------------------------------------
# time step halving
# ------------------------------------------------------------------

def halving_arcs(rise, fall):
    return [{"pin": "A", "output": "Y", "rise": {"delay": [[0.0, rise]]}, "fall": {"delay": [[0.0, fall]]}}]


@pytest.mark.parametrize("rise, fall, edge", [(0.1003, 0.2001, "rise"), (0.1001, 0.2003, "fall")])
def test_halving_keeps_the_largest_move_in_either_order(rise, fall, edge):
    move, arc = session.largest_move(halving_arcs(0.1, 0.2), halving_arcs(rise, fall))
    assert move * 1e3 == pytest.approx(0.3)
    assert arc == f"A->Y {edge}"


def test_halving_of_other_arcs_fails():
    other = halving_arcs(0.1, 0.2)
    other[0]["pin"] = "B"
    with pytest.raises(spice.SimulationError, match="different arcs"):
        session.largest_move(halving_arcs(0.1, 0.2), other)
    with pytest.raises(ValueError):
        session.largest_move(halving_arcs(0.1, 0.2), [])


# ------------------------------------------------------------------
# grids beside the kit
# ------------------------------------------------------------------

@pytest.mark.parametrize("drive", [1, 2])
def test_grids_are_the_kits(drive):
    text = (Path(os.environ["PDK_ROOT"]) / area.KIT_LIBERTY).read_text()
    start = text.index(f'cell ("sky130_fd_sc_hd__a21oi_{drive}")')
    rise = text.index('cell_rise ("del_1_7_7")', start)
    indices = re.findall(r'index_[12]\("([^"]*)"\)', text[rise:rise + 2000])[:2]
    slews, loads = ([float(value) for value in index.split(",")] for index in indices)
    assert list(spice.SLEWS) == pytest.approx(slews, rel=1e-5)
    assert list(spice.LOADS[drive]) == pytest.approx(loads, rel=1e-5)


# ------------------------------------------------------------------
# reruns
# ------------------------------------------------------------------

@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A fake session on netlists under tmp_path, recording the cells it runs."""
    ran = []

    def fake_session(subject_, corner, circuit, folder, **options):
        ran.append(subject_.name)
        Path(folder).mkdir(parents=True, exist_ok=True)
        return {"cell": subject_.name, "seconds": 0.0}

    def run(*cells, options=()):
        ran.clear()
        command.main([*cells, "--corners", "tt", "--jobs", "1", "--extracted", str(tmp_path / "extracted"),
                   "--build", str(tmp_path / "char"), *options])
        return list(ran)

    monkeypatch.setattr(session, "session", fake_session)
    (tmp_path / "extracted").mkdir()
    for name in ("itc_gryi_1", "itc_pgn_1"):
        write_netlist(tmp_path, name)
    return run


def write_netlist(folder, name, extra=""):
    ports = " ".join(CELLS[name].ports)
    (folder / "extracted" / f"{name}.spice").write_text(f".subckt {name} {ports}\n{extra}.ends\n")


def raw_file(folder, name="itc_gryi_1"):
    return folder / "char" / "tt" / f"{name}.json"


def test_unchanged_netlist_is_skipped(bench, capsys):
    assert bench("itc_gryi_1") == ["itc_gryi_1"]
    assert bench("itc_gryi_1") == []
    assert "itc_gryi_1 tt: up to date, extracted netlist unchanged\n" in capsys.readouterr().out


def test_changed_netlist_reruns(bench, tmp_path):
    bench("itc_gryi_1")
    path = tmp_path / "extracted" / "itc_gryi_1.spice"
    path.write_bytes(path.read_bytes() + b"\n")
    assert bench("itc_gryi_1") == ["itc_gryi_1"]
    assert bench("itc_gryi_1") == []


def test_changed_characteriser_reruns(bench, monkeypatch):
    bench("itc_gryi_1")
    monkeypatch.setattr(command, "characteriser_sha256", lambda: "0" * 64)
    assert bench("itc_gryi_1") == ["itc_gryi_1"]


def test_force_reruns(bench):
    bench("itc_gryi_1")
    assert bench("itc_gryi_1", options=["--force"]) == ["itc_gryi_1"]


@pytest.mark.parametrize("case", ["garbled", "no characteriser"])
def test_unreadable_raw_file_fails(bench, tmp_path, case):
    bench("itc_gryi_1")
    path = raw_file(tmp_path)
    text = path.read_text()
    if case == "garbled":
        path.write_text(text[:len(text) // 2])
        message = r"cannot read \S+/tt/itc_gryi_1\.json \(.+\); delete it or run with --force"
    else:
        path.write_text(text.replace('"characteriser_sha256"', '"characteriser"'))
        message = r"\S+/tt/itc_gryi_1\.json has no characteriser_sha256; delete it or run with --force"
    kept = path.read_text()
    with pytest.raises(SystemExit) as failed:
        bench("itc_gryi_1")
    assert re.fullmatch("char: " + message, failed.value.code)
    assert path.read_text() == kept
    assert bench("itc_gryi_1", options=["--force"]) == ["itc_gryi_1"]


def test_missing_netlist_fails(bench, tmp_path):
    (tmp_path / "extracted" / "itc_gryi_1.spice").unlink()
    with pytest.raises(SystemExit, match=r"char: cannot read \S+itc_gryi_1\.spice"):
        bench("itc_gryi_1")


@pytest.mark.parametrize("cells", [("itc_gryi_1", "itc_pgn_1"), ("itc_pgn_1", "itc_gryi_1")])
def test_only_the_changed_cell_reruns_in_either_order(bench, tmp_path, cells):
    assert sorted(bench(*cells)) == ["itc_gryi_1", "itc_pgn_1"]
    write_netlist(tmp_path, "itc_pgn_1", "* changed\n")
    assert bench(*cells) == ["itc_pgn_1"]
