# ------------------------------------------------------------------
# test_pgn_gn_load.py : PN delay bench of itc_pgn_1 against GN load
# ------------------------------------------------------------------

import dataclasses
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from itty_carry import bench, catalog, spice

DECK   = Path(__file__).parents[1] / "benches" / "pgn_gn_load.sp"
MODELS = Path(os.environ.get("PDK_ROOT", "")) / spice.MODELS
CELL   = "itc_pgn_1"
LIMIT  = 1.0

FIGURE = re.compile(r"^pn_gn_shift = (.*)$", re.M)
ERRORS = re.compile(r"^\s*(error|fatal)\b|failed!|no such vector|not available|invalid|interrupted|"
                    r"could not find|unknown subckt", re.I | re.M)


class BenchFailure(Exception):
    pass


# ------------------------------------------------------------------
# figure
# ------------------------------------------------------------------

def figure(returncode, output):
    if returncode != 0:
        raise BenchFailure(f"ngspice stopped with code {returncode}")
    if errors := [match.group(0) for match in ERRORS.finditer(output)]:
        raise BenchFailure(f"ngspice reported {errors[0]!r}")
    found = FIGURE.findall(output)
    if len(found) != 1:
        raise BenchFailure(f"pn_gn_shift is printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchFailure(f"pn_gn_shift reads {found[0]!r}, not a number") from None
    if not (math.isfinite(value) and value >= 0):
        raise BenchFailure(f"pn_gn_shift is {value}")
    return value


GOOD = "gn load 0.5f pn delay a_rise 1.63195E-10\npn_gn_shift = 4.343409e-04\nngspice-45 done\n"


def test_figure_read():
    assert figure(0, GOOD) == pytest.approx(4.343409e-4)


@pytest.mark.parametrize("returncode, output", [
    (1, GOOD),
    (0, GOOD.replace("pn_gn_shift = 4.343409e-04\n", "")),
    (0, GOOD.replace("4.343409e-04", "")),
    (0, GOOD.replace("4.343409e-04", "failed")),
    (0, GOOD.replace("4.343409e-04", "nan")),
    (0, GOOD.replace("4.343409e-04", "-1.0e-01")),
    (0, GOOD.replace("4.343409e-04", "4.343409e-04 extra")),
    (0, GOOD + "pn_gn_shift = 2.0e-04\n"),
    (0, GOOD + "Error: no such vector b_fall\n"),
    (0, GOOD + " meas tran a_rise trig v(a) val=0.9 rise=1 targ v(pn_a) val=0.9 rise=1 failed!\n"),
])
def test_missing_or_garbled_figure_fails(returncode, output):
    with pytest.raises(BenchFailure):
        figure(returncode, output)


# ------------------------------------------------------------------
# cells
# ------------------------------------------------------------------

def schematic():
    return bench.subcircuit(catalog.load()[CELL])


def shared_gn():
    # The old design: PN's stage reads GN, and the inner NAND is left out.
    cell = catalog.load()[CELL]
    stages = []
    for stage in cell.stages:
        if stage.output == "X":
            continue
        if stage.output == "PN":
            logic = catalog.render(stage.logic, "!", catalog.TEXT).replace("X", "GN")
            stage = dataclasses.replace(stage, logic=catalog.parse(logic),
                                        nfet=reading_gn(stage.nfet), pfet=reading_gn(stage.pfet))
        stages.append(stage)
    return bench.subcircuit(dataclasses.replace(cell, stages=stages))


def reading_gn(sizes):
    return {("GN" if gate == "X" else gate): value for gate, value in sizes.items()}


def devices(lines):
    return [line.split()[1:] for line in lines if line.startswith("XM")]


def test_shared_variant():
    original, variant = devices(schematic()), devices(shared_gn())
    assert len(original) - len(variant) == 4
    assert not [device for device in variant if "X" in device[:3]]
    assert sorted(device[4:] for device in variant if device[1] == "GN") == \
           sorted(device[4:] for device in original if device[1] == "X")


# ------------------------------------------------------------------
# runs
# ------------------------------------------------------------------

def wrapper(cell):
    corner = bench.typical()
    lines = [f"* pgn_gn_load at {corner.name}", f".lib {MODELS} {corner.process}",
             f".temp {corner.temp}", f".param vdd={corner.vdd}",
             f".include {cell}", ".include pgn_gn_load.sp", ".end"]
    return "\n".join(lines) + "\n"


@dataclasses.dataclass
class Outcome:
    returncode: int
    output: str                  # standard output and error, as the log keeps them


def simulate(folder, cell_lines, deck):
    folder.mkdir()
    if cell_lines is not None:
        (folder / f"{CELL}.spice").write_text("\n".join(cell_lines) + "\n")
    (folder / "pgn_gn_load.sp").write_text(deck)
    try:
        spice.run(folder, "run.sp", wrapper(f"{CELL}.spice"))
        code = 0
    except spice.SimulationError:
        code = 1
    return Outcome(code, (folder / "run.log").read_text())


def garbled(text):
    return {
        "truncated": "\n".join(text.splitlines()[: len(text.splitlines()) // 2]) + "\n",
        "wrong_node": text.replace("targ v(pn_b)", "targ v(pn_c)"),
    }


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert MODELS.is_file(), f"no combined models at {MODELS}"
    folder = tmp_path_factory.mktemp("pgn_gn_load")
    deck = DECK.read_text()
    cases = {"schematic": (schematic(), deck), "shared": (shared_gn(), deck),
             "no_cell": (None, deck)}
    cases |= {name: (schematic(), text) for name, text in garbled(deck).items()}

    # Each run takes about 20 s, so the cases run side by side.
    with ThreadPoolExecutor(len(cases)) as pool:
        started = {name: pool.submit(simulate, folder / name, *case) for name, case in cases.items()}
        return {name: future.result() for name, future in started.items()}


def value(run):
    return figure(run.returncode, run.output)


def test_schematic_within_row(runs):
    assert value(runs["schematic"]) <= LIMIT


def test_shared_gn_is_caught(runs):
    assert value(runs["shared"]) > LIMIT


@pytest.mark.parametrize("case", ["no_cell", "truncated", "wrong_node"])
def test_broken_run_fails(runs, case):
    with pytest.raises(BenchFailure):
        value(runs[case])


# ------------------------------------------------------------------
# the figure again, from the delays the deck prints
# ------------------------------------------------------------------

DELAYS = re.compile(r"^gn load (\S+) pn delay a_rise (\S+) a_fall (\S+) b_rise (\S+) b_fall (\S+)$", re.M)


def shift(rows):
    """Largest delay shift from the first load, in arcs bands of
    5% or 2 ps, whichever is larger."""
    reference = rows[0]
    worst = 0.0
    for row in rows:
        for delay, first in zip(row, reference):
            worst = max(worst, abs(delay - first) / max(0.05 * first, 2e-12))
    return worst


def printed_delays(run):
    rows = [[float(value) for value in match[1:]] for match in DELAYS.findall(run.output)]
    assert len(rows) == 7, "the deck prints one line a GN load"
    return rows


@pytest.mark.parametrize("case", ["schematic", "shared"])
def test_figure_equals_the_printed_delays(runs, case):
    # the echoed delays keep six digits, about 1 fs, so a shift of a few fs reads to 2e-4 of a band
    assert value(runs[case]) == pytest.approx(shift(printed_delays(runs[case])), rel=1e-4, abs=2e-4)


@pytest.mark.parametrize("rows, expected", [
    ([[100e-12] * 4, [105.1e-12, 100e-12, 100e-12, 100e-12]], 1.02),     # just past 5%
    ([[100e-12] * 4, [104.9e-12, 100e-12, 100e-12, 100e-12]], 0.98),
    ([[20e-12] * 4, [20e-12, 22.1e-12, 20e-12, 20e-12]], 1.05),          # 2 ps floor
    ([[100e-12] * 4, [90e-12, 100e-12, 103e-12, 100e-12]], 2.0),         # either edge, either sign
    ([[100e-12] * 4, [100e-12, 103e-12, 90e-12, 100e-12]], 2.0),
])
def test_shift_by_hand(rows, expected):
    assert shift(rows) == pytest.approx(expected)
