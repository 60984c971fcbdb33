# ------------------------------------------------------------------
# test_bench.py : mid-table rise/fall bench
# ------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from itty_carry import bench, catalog, spice

CASES = Path(__file__).parent / "cases"
MODELS = Path(os.environ.get("PDK_ROOT", "")) / spice.MODELS
CELLS = catalog.load()

LOAD       = 100e-15
TRANSITION = 0.01e-9


def inverter():
    devices = {"A": {"w": 0.42, "nf": 1}}
    stage = catalog.Stage("Y", catalog.parse("!(A)"), False, dict(devices), dict(devices))
    return catalog.Cell("inv", ["A"], ["Y"], {"Y": catalog.parse("!A")}, [stage], 1, "carry", [],
                        1, CELLS["itc_gryi_1"].library)


def event(pin="GI", swing="rise", state=(("PI", 0), ("GJ", 0))):
    edge = "fall" if swing == "rise" else "rise"
    return spice.Probe(spice.Event(pin, edge, state, (("GN", swing),)), "GN")


# ------------------------------------------------------------------
# ratio judgement
# ------------------------------------------------------------------

@pytest.mark.parametrize("ratio, passes", [
    (0.85, True), (1.15, True), (1.0, True), (0.8499, False), (1.1501, False),
])
def test_band_limits(ratio, passes):
    assert bench.in_band(ratio) is passes


def test_ratio_is_rise_over_fall():
    arc = bench.Arc("GI->GN", 115e-12, event(), 100e-12, event(swing="fall"))
    assert arc.ratio == pytest.approx(1.15)
    assert not bench.in_band(bench.Arc("GI->GN", 100e-12, event(), 117.7e-12, event()).ratio)


# ------------------------------------------------------------------
# slowest state
# ------------------------------------------------------------------

@pytest.mark.parametrize("values", [(80e-12, 95e-12), (95e-12, 80e-12)])
def test_slowest_state_is_kept(values):
    found = [event(state=(("PI", 0), ("GJ", 0))), event(state=(("PI", 1), ("GJ", 0))),
             event(swing="fall")]
    (arc,) = bench.arcs(found, list(values) + [100e-12])
    assert arc.rise == 95e-12
    assert arc.rise_probe == found[values.index(95e-12)]
    assert arc.ratio == pytest.approx(0.95)


def test_arc_without_one_edge_fails():
    with pytest.raises(bench.BenchError):
        bench.arcs([event()], [90e-12])


def test_sensitising_states():
    counts = {}
    for found in bench.probes(CELLS["itc_gryi_1"]):
        counts[found.arc] = counts.get(found.arc, 0) + 1
    assert counts == {"GI->GN": 6, "PI->GN": 2, "GJ->GN": 2}

    # non-unate: A rising gives a PN rise with B = 1 and a PN fall with B = 0
    swings = {(dict(p.event.state)["B"], p.event.edge): p.swing for p in bench.probes(CELLS["itc_pgn_1"])
              if p.arc == "A->PN"}
    assert swings == {(1, "rise"): "rise", (1, "fall"): "fall", (0, "rise"): "fall", (0, "fall"): "rise"}


# ------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------

GOOD = "d0 = 8.0e-11\ndelay 0 8.02857E-11\ndelay 1 1.77084E-10\n"


def test_delays_read():
    assert bench.delays(GOOD, 2) == [8.02857e-11, 1.77084e-10]


@pytest.mark.parametrize("output", [
    GOOD.replace("delay 1 1.77084E-10\n", ""),
    GOOD.replace("1.77084E-10", ""),
    GOOD.replace("1.77084E-10", "failed"),
    GOOD.replace("1.77084E-10", "$&d1"),
    GOOD.replace("1.77084E-10", "0"),
    GOOD.replace("1.77084E-10", "-1.2E-11"),
])
def test_missing_or_garbled_delay_fails(output):
    with pytest.raises(spice.SimulationError):
        bench.delays(output, 2)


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
    (arc,) = bench.simulate(inverter(), tmp_path / "bench", load=LOAD, transition=TRANSITION,
                           window=8e-9)

    # C times half the swing over the mean current from Vds = VDD to VDD/2
    currents = drain_currents(tmp_path)
    supply = bench.typical().vdd
    fall = LOAD * supply / 2 / (sum(currents["nfet"]) / 2)
    rise = LOAD * supply / 2 / (sum(currents["pfet"]) / 2)
    assert arc.fall == pytest.approx(fall, rel=0.05)
    assert arc.rise == pytest.approx(rise, rel=0.05)
