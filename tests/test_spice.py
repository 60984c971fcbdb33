# ------------------------------------------------------------------
# test_spice.py : corners, netlists, runner and events
# ------------------------------------------------------------------

import pytest

from itty_carry import catalog, spice

CELLS = catalog.load()
CELL = CELLS["itc_gryi_1"]


def subject(name):
    return CELLS[name]


# ------------------------------------------------------------------
# corners and netlists
# ------------------------------------------------------------------

EXTRACTED = """\
* itc_gryi_1, extracted
.subckt itc_gryi_1 GI PI GJ VGND VNB VPB VPWR GN
X0 GN GI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""


def test_corners_are_the_specifications():
    found = spice.specified_corners()
    assert [(c.name, c.process, c.vdd, c.temp) for c in found] == [
        ("tt", "tt", 1.80, 25), ("ss", "ss", 1.60, 100)]


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ('[[corner]]\nname = "tt"\nvdd = \n', "cannot read"),
    ('[[corner]]\nname = "tt"\n', "cannot read"),
    ('kind = "cells"\n', "cannot read"),
    ("corner = []\n", "names no corner"),
])
def test_missing_and_garbled_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SimulationError, match=message):
        spice.specified_corners(path)


def test_extracted_subcircuit_is_read(tmp_path):
    path = tmp_path / "itc_gryi_1.spice"
    path.write_text(EXTRACTED)
    assert spice.extracted(path, CELL)[0].startswith(".subckt itc_gryi_1 GI PI GJ")


@pytest.mark.parametrize("old, new", [
    ("GI PI GJ VGND", "PI GI GJ VGND"),
    (".subckt itc_gryi_1", ".subckt itc_gryi_2"),
    (".ends\n", ""),
])
def test_wrong_or_cut_subcircuit_fails(tmp_path, old, new):
    path = tmp_path / "itc_gryi_1.spice"
    path.write_text(EXTRACTED.replace(old, new))
    with pytest.raises(spice.SimulationError):
        spice.extracted(path, CELL)


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="cannot read"):
        spice.extracted(tmp_path / "absent.spice", CELL)


def test_corner_names_follow_the_kit():
    tt, ss = spice.named_corners(["tt", "ss"])
    assert (tt.liberty, ss.liberty) == ("tt_025C_1v80", "ss_100C_1v60")
    assert spice.Corner("x", "ff", 1.95, -40).liberty == "ff_n40C_1v95"


def test_other_kit_corners_are_named_as_the_kit_names_them():
    rest = spice.named_corners(["rest"])
    assert rest and all(corner.liberty == corner.name for corner in rest)
    assert not {"tt_025C_1v80", "ss_100C_1v60"} & {corner.name for corner in rest}


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError, match="unknown corner nokit"):
        spice.named_corners(["nokit"])


# ------------------------------------------------------------------
# runner
# ------------------------------------------------------------------

def test_run_returns_the_output_and_keeps_a_log(tmp_path):
    deck = '* echo\n.control\necho "value 42"\nquit\n.endc\n.end\n'
    result = spice.run(tmp_path / "run", "echo.sp", deck)
    assert "value 42" in result.output
    assert result.log == tmp_path / "run" / "echo.log"
    assert "value 42" in result.log.read_text()
    assert (tmp_path / "run" / ".spiceinit").read_text() == spice.SPICEINIT


def test_run_that_ngspice_stops_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="ngspice stopped with code"):
        spice.run(tmp_path / "run", "broken.sp", "* broken\n.control\nquit 1\n.endc\n.end\n")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="cannot run ngspice"):
        spice.run(tmp_path / "run", "echo.sp", "* echo\n.end\n")


@pytest.mark.parametrize("text, message", [("nan", "is nan"), ("1e", "not a number"), ("", "not a number")])
def test_garbled_number_fails(text, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.number(text, "value")


# ------------------------------------------------------------------
# events
# ------------------------------------------------------------------

def test_gryi_events_sensitise_each_arc():
    found = spice.events(subject("itc_gryi_1"))
    assert len(found) == 10
    assert all(event.swings in ((("GN", "fall"),), (("GN", "rise"),)) for event in found)
    gi = [event for event in found if event.pin == "GI"]
    assert {event.state for event in gi} == {(("PI", 0), ("GJ", 0)), (("PI", 0), ("GJ", 1)),
                                             (("PI", 1), ("GJ", 0))}


def test_black_cell_events_keep_the_other_output_still():
    found = spice.events(subject("itc_blki_1"))
    assert len(found) == 14
    assert all(len(event.swings) == 1 for event in found)
    pj = [event for event in found if event.pin == "PJ"]
    assert all(dict(event.state)["PI"] == 1 for event in pj)


def test_pgn_events_switch_both_outputs_where_they_must():
    found = spice.events(subject("itc_pgn_1"))
    shared = [event for event in found if len(event.swings) == 2]
    assert {(event.pin, event.edge, event.state) for event in shared} == {
        ("A", "rise", (("B", 1),)), ("A", "fall", (("B", 1),)),
        ("B", "rise", (("A", 1),)), ("B", "fall", (("A", 1),))}
    rising = next(event for event in shared if event.pin == "A" and event.edge == "rise")
    assert dict(rising.swings) == {"GN": "fall", "PN": "rise"}
    assert len(spice.probes(subject("itc_pgn_1"))) == 12
