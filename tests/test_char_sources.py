# ------------------------------------------------------------------
# test_char_sources.py : characteriser figures beside second sources
# ------------------------------------------------------------------

import math
import re
import subprocess

import pytest

from itty_carry import bench, catalog, liberty, spice
from itty_carry.char import session

# ------------------------------------------------------------------
# a linear cell: inverting source, 10 kohm into the load
# ------------------------------------------------------------------

RESISTANCE = 10e3
CAPACITANCE = 3e-15
RC = catalog.logic_cell("itc_rc", ("A",), ("Y",), {"Y": "!A"})
RC_CIRCUIT = [
    ".subckt itc_rc A VGND VNB VPB VPWR Y",
    "E1 n VGND VPWR A 1",
    f"R1 n Y {RESISTANCE:g}",
    f"C1 A VGND {CAPACITANCE:g}",
    "S1 VPWR VGND A VGND leak",
    ".model leak sw vt=0.9 vh=0.1 ron=1e6 roff=1e9",
    ".ends",
]
RC_GRID = ((0.1,), (0.01,))


def ramp_response(t, ramp, tau):
    """Share of the swing reached by an RC node under a straight ramp of length ramp."""
    if t <= ramp:
        return (t - tau * (1 - math.exp(-t / tau))) / ramp
    return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-t / tau)


def crossing(share, ramp, tau):
    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if ramp_response(middle, ramp, tau) < share else (low, middle)
    return (low + high) / 2


@pytest.fixture(scope="module")
def linear(tmp_path_factory):
    folder = tmp_path_factory.mktemp("linear")
    models = folder / "models.lib"
    models.write_text(".lib tt\n.endl tt\n")
    corner = spice.named_corners(["tt"])[0]
    return session.session(RC, corner, RC_CIRCUIT, folder / "run", grid=RC_GRID, model_path=models)


def test_delay_and_transition_match_the_rc_by_hand(linear):
    ramp = RC_GRID[0][0] * 1e-9 / 0.6
    tau = RESISTANCE * RC_GRID[1][0] * 1e-12
    delay = (crossing(0.5, ramp, tau) - ramp / 2) * 1e9
    transition = (crossing(0.8, ramp, tau) - crossing(0.2, ramp, tau)) * 1e9
    arc = linear["arcs"][0]
    assert arc["sense"] == "negative_unate"
    for edge in ("rise", "fall"):
        assert arc[edge]["delay"][0][0] == pytest.approx(delay, rel=0.01)
        assert arc[edge]["transition"][0][0] == pytest.approx(transition, rel=0.01)


def test_pin_capacitance_matches_the_capacitor(linear):
    for edge in ("rise", "fall"):
        assert linear["capacitance"]["A"][edge] == pytest.approx(CAPACITANCE * 1e12, rel=0.01)


def test_halving_the_step_hardly_moves_a_linear_delay(tmp_path):
    models = tmp_path / "models.lib"
    models.write_text(".lib tt\n.endl tt\n")
    corner = spice.named_corners(["tt"])[0]
    move, _ = session.halving(RC, corner, None, tmp_path, model_path=models, circuit=RC_CIRCUIT)
    assert move * 1e3 < 0.5


def test_leakage_follows_its_state(linear):
    vdd = spice.named_corners(["tt"])[0].vdd
    leakage = {state["when"]: state["nw"] for state in linear["leakage"]}
    assert leakage == pytest.approx({"!A": vdd ** 2 / 1e9 * 1e9, "A": vdd ** 2 / 1e6 * 1e9}, rel=0.01)


# ------------------------------------------------------------------
# itc_pgn_1 schematic: one shared event whole, and one leakage state
# ------------------------------------------------------------------

PGN = catalog.load()["itc_pgn_1"]
# The slowest ramp of the index gives the event the most energy of its own,
# so an unsplit or misread table stands out from the whole.
PGN_GRID = ((spice.SLEWS[-1],), spice.LOADS[1][0:5:2])
GN_LOAD, PN_LOAD = 1, 2
WHOLE_STOP = 8e-9


def whole_event_deck(corner, slew):
    ramp = slew / 0.6
    return "\n".join([
        "* itc_pgn_1 whole event and leakage by hand",
        f".lib {spice.models()} {corner.process}",
        f".temp {corner.temp:g}",
        ".options klu",
        *bench.subcircuit(PGN),
        f"Vhigh high 0 {corner.vdd:g}",
        f"Vs s 0 {corner.vdd:g}",
        "X1 a high 0 0 s s gn pn itc_pgn_1",
        f"Va a 0 PWL(0 0 20p 0 {20 + ramp * 1e12:.6g}p {corner.vdd:g})",
        f"Cg gn 0 {PGN_GRID[1][GN_LOAD]:g}p",
        f"Cp pn 0 {PGN_GRID[1][PN_LOAD]:g}p",
        f"Vl l 0 {corner.vdd:g}",
        "X2 0 0 0 0 l l lgn lpn itc_pgn_1",
        ".control",
        "set num_threads=1",
        "op",
        'echo "leak $&vl#branch"',
        f"tran 1p {WHOLE_STOP:g}",
        f"meas tran q integ i(vs) from=0 to={WHOLE_STOP:g}",
        "meas tran before find i(vs) at=20p",
        f"meas tran after find i(vs) at={WHOLE_STOP - 1e-11:g}",
        f"meas tran final find v(pn) at={WHOLE_STOP - 1e-11:g}",
        'echo "whole $&q $&before $&after $&final"',
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def pgn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pgn")
    corner = spice.named_corners(["tt"])[0]
    raw = session.session(PGN, corner, bench.subcircuit(PGN), folder / "char", grid=PGN_GRID)
    (folder / "hand").mkdir()
    (folder / "hand" / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "hand" / "hand.sp").write_text(whole_event_deck(corner, PGN_GRID[0][0] * 1e-9))
    run = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder / "hand", capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:]
    leak = re.search(r"^leak (\S+)$", run.stdout, re.M)
    whole = re.search(r"^whole (\S+) (\S+) (\S+) (\S+)$", run.stdout, re.M)
    assert leak and whole, run.stdout[-2000:]
    return raw, corner, float(leak.group(1)), [float(value) for value in whole.groups()]


def test_shared_event_energy_adds_up_to_the_whole_event(pgn):
    raw, corner, _, (charge, before, after, final) = pgn
    vdd, ramp = corner.vdd, PGN_GRID[0][0] * 1e-9 / 0.6
    middle = 20e-12 + ramp / 2
    leak = -before * middle - after * (WHOLE_STOP - middle)
    whole = vdd * (-charge - leak) - vdd * PGN_GRID[1][PN_LOAD] * 1e-12 * final

    library = liberty.read(liberty.write(PGN, raw, 18.768, "test"))
    pins = {pin.name: pin for pin in library.one("cell", "itc_pgn_1").find("pin")}

    def entry(output, when, kind, point):
        power = [p for p in pins[output].find("internal_power")
                 if p.attributes["related_pin"] == "A" and p.attributes.get("when", "") == when]
        assert len(power) == 1
        return liberty.values(power[0].one(kind))[0][point]

    split = entry("GN", "", "fall_power", GN_LOAD) + entry("PN", "B", "rise_power", PN_LOAD)
    assert split == pytest.approx(whole * 1e12, rel=0.10, abs=0)


def test_leakage_state_matches_the_operating_point_by_hand(pgn):
    raw, corner, current, _ = pgn
    leakage = {state["when"]: state["nw"] for state in raw["leakage"]}
    assert leakage["!A&!B"] == pytest.approx(-current * corner.vdd * 1e9, rel=0.01)
    others = [value for when, value in leakage.items() if when != "!A&!B"]
    assert all(abs(value / leakage["!A&!B"] - 1) > 0.1 for value in others)