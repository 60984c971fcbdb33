# ------------------------------------------------------------------
# test_adder.py : the two-rail adder generator and its RTL
# ------------------------------------------------------------------

import random
from pathlib import Path

import pytest

from itty_carry import adder, catalog, kitchar, structural

ROOT    = Path(__file__).resolve().parent.parent
CELLS   = catalog.load()
LIBRARY = adder.library_list(ROOT / adder.CONFIG)
DRIVE   = adder.read_drive(ROOT / "flow" / "ks16.drive.toml")


def build(graph="kogge_stone", width=16, ripple=4, drive=(), library=LIBRARY):
    return adder.generate(graph, width, ripple, list(drive), library, CELLS)


def simulator(text):
    """The sums of a netlist over many vectors, simulated bit-parallel."""
    module = structural.read(text)
    functions = adder.functions([i.cell for i in module.instances], CELLS, kitchar.kit_liberty())
    order = structural.ordered(module, functions)
    width = len([bit for bit in module.outputs if bit.startswith("s[")])

    def run_all(vectors):
        def packed(pick):
            return sum(pick(vector) << k for k, vector in enumerate(vectors))

        values = {f"a[{bit}]": packed(lambda v, bit=bit: (v[0] >> bit) & 1) for bit in range(width)}
        values |= {f"b[{bit}]": packed(lambda v, bit=bit: (v[1] >> bit) & 1) for bit in range(width)}
        values["cin"] = packed(lambda v: v[2])
        nets = structural.evaluate_bits(order, values, len(vectors))
        outputs = [nets[f"s[{bit}]"] for bit in range(width)] + [nets["cout"]]
        return [sum(((net >> k) & 1) << bit for bit, net in enumerate(outputs)) for k in range(len(vectors))]

    def run(a, b, cin):
        return run_all([(a, b, cin)])[0]

    run.all = run_all
    return run


def input_sets(random_pairs=10000):
    """The three input sets: the ripple slice twice, directed sums, random pairs."""
    ripple = [((x & 15) | high, (x >> 4) & 15, x >> 8) for high in (0, 0xFFF0) for x in range(512)]
    directed = [(5, 7, 0), (7, 6, 0), (0xFFFF, 1, 0)]
    generator = random.Random(20261219)
    pairs = [(generator.getrandbits(16), generator.getrandbits(16), generator.getrandbits(1))
             for _ in range(random_pairs)]
    return {"ripple slice": ripple, "directed sums": directed, "random pairs": pairs}


def wrong(run, vectors):
    return [vector for vector, total in zip(vectors, run.all(vectors)) if total != sum(vector)]


# ------------------------------------------------------------------
# the committed RTL over the three input sets
# ------------------------------------------------------------------

def test_committed_rtl_adds():
    run = simulator((ROOT / "rtl" / "ks16.v").read_text())
    for name, vectors in input_sets().items():
        assert wrong(run, vectors) == [], name


def test_directed_sums_by_hand():
    run = simulator((ROOT / "rtl" / "ks16.v").read_text())
    assert run(5, 7, 0) == 12
    assert run(7, 6, 0) == 13
    assert run(0xFFFF, 1, 0) == 0x10000


def test_committed_rtl_is_the_generators():
    text = adder.verilog(build(drive=DRIVE), "ks16", "kogge_stone", 4)
    assert text == (ROOT / "rtl" / "ks16.v").read_text()


def test_every_kind_is_drawn_or_a_kit_cell():
    kit = kitchar.kit_liberty()
    for cell in build(drive=DRIVE).cells:
        if cell.kind.startswith("itc_"):
            assert cell.kind in LIBRARY, cell.name
            assert (ROOT / "lib" / "tt" / f"{cell.kind}.lib").is_file()
        else:
            assert kitchar.kit_pins(kit, cell.kind).functions, cell.name


# ------------------------------------------------------------------
# structure
# ------------------------------------------------------------------

def test_cross_rail_reads_are_the_architectures():
    reads = [(reader, level, needs) for reader, level, needs, _ in build().reads]
    assert sorted(reads) == sorted([
        ("true node 5", 2, "c4"), ("true node 11", 4, "c4"), ("true node 8", 3, "c5n"),
        ("true node 13", 4, "c6"), ("true node 14", 4, "c7"), ("complement node 5", 2, "c4n")])


def test_cell_counts():
    counts = {}
    for cell in build().cells:
        counts[cell.kind] = counts.get(cell.kind, 0) + 1
    assert counts == {"itc_pgn_1": 19, "itc_blkn_1": 18, "itc_blki_1": 9, "itc_gryi_1": 9, "itc_sumx_1": 16,
                      "sky130_fd_sc_hd__maj3_1": 8, "sky130_fd_sc_hd__o21ai_1": 6,
                      "sky130_fd_sc_hd__inv_1": 20}


def test_no_kit_inverter_between_carry_cells():
    places = [place for _, place in build().inverters]
    assert all("at the block's input" in place or "off the carry path" in place or place.startswith("cout")
               for place in places)
    assert sum("PN of bit" in place for place in places) == 4


def test_itc_majn_drawn_alternates_the_ripple():
    cells = dict(CELLS)
    netlist = adder.generate("kogge_stone", 16, 4, [], LIBRARY + ["itc_majn_1"], cells)
    true_ripple = [cell for cell in netlist.cells if cell.kind == "itc_majn_1" and cell.name.startswith("t_")]
    nets = [cell.pins["CON"] for cell in true_ripple]
    assert nets == ["t_c1", "t_c2n", "t_c3", "t_c4n"]


def test_stand_in_pins_keep_the_catalogue_function():
    kit = kitchar.kit_liberty()
    for base, (mapping, inverts) in adder.STAND_INS.items():
        cell = CELLS[f"{base}_1"]
        output = cell.outputs[0]
        kit_functions = kitchar.kit_pins(kit, cell.kit[0]).functions
        stand_in = {pin: catalog.parse(text) for pin, text in kit_functions.items()}
        for vector in cell.vectors():
            kit_value = stand_in[mapping[output]].value({mapping[pin]: value for pin, value in vector.items()})
            own = cell.function[output].value(vector)
            assert kit_value == (own if inverts else 1 - own), (base, vector)


# ------------------------------------------------------------------
# graphs
# ------------------------------------------------------------------

def test_kogge_stone_thirteen_positions():
    levels = adder.kogge_stone(13)
    assert [len(level) for level in levels] == [12, 11, 9, 5]
    assert levels[3][0] == (8, 0)


def test_brent_kung_is_refused_by_name():
    with pytest.raises(adder.AdderError) as refused:
        build("brent_kung")
    assert "true node 5 reads black node 5 of level 0 at level 6" in str(refused.value)


@pytest.mark.parametrize("width, ripple", [(16, 2), (12, 4), (20, 8)])
def test_other_widths_add(width, ripple):
    run = simulator(adder.verilog(build(width=width, ripple=ripple), "ks", "kogge_stone", ripple))
    generator = random.Random(width)
    vectors = [(generator.getrandbits(width), generator.getrandbits(width), generator.getrandbits(1))
               for _ in range(300)] + [((1 << width) - 1, 1, 0), ((1 << width) - 1, (1 << width) - 1, 1)]
    assert wrong(run, vectors) == []


def test_positive_last_carry_is_refused():
    # 32 bits over a 4-bit ripple end on level 5, whose carries are positive
    with pytest.raises(adder.AdderError, match="cout would need a buffer"):
        build(width=32)


def test_odd_ripple_is_refused():
    with pytest.raises(adder.AdderError, match="polarity"):
        adder.generate("kogge_stone", 16, 3, [], LIBRARY + ["itc_majn_1"], CELLS)


# ------------------------------------------------------------------
# drive table
# ------------------------------------------------------------------

def test_fanout_step_marks_the_heavy_carries():
    chosen, kept = adder.fanout_step(build(), LIBRARY, CELLS, kitchar.kit_outputs)
    assert [(entry["instance"], entry["kind"]) for entry in chosen] == [
        ("t_rip3", "sky130_fd_sc_hd__maj3_2"), ("c_rip3", "sky130_fd_sc_hd__maj3_2"),
        ("c_n4_l1", "sky130_fd_sc_hd__o21ai_2")]
    assert all("itc_pgn_2 is neither drawn" in entry["reason"] for entry in kept)


@pytest.mark.parametrize("readers, chosen", [(2, False), (3, True)])
def test_fanout_limit(readers, chosen):
    netlist = adder.Netlist(4)
    netlist.add("drive", "sky130_fd_sc_hd__maj3_1", {"A": "a", "B": "b", "C": "c", "X": "x"}, base="itc_majn")
    for k in range(readers):
        netlist.add(f"load{k}", "sky130_fd_sc_hd__inv_1", {"A": "x", "Y": f"y{k}"})
    found, _ = adder.fanout_step(netlist, LIBRARY, CELLS, kitchar.kit_outputs)
    assert bool(found) is chosen


def test_committed_drive_table_is_the_fanout_steps(tmp_path):
    chosen, kept = adder.fanout_step(build(), LIBRARY, CELLS, kitchar.kit_outputs)
    assert adder.drive_text(chosen, kept, "ks16") == (ROOT / "flow" / "ks16.drive.toml").read_text()


GARBLED = {
    "entry cut short": ('[[drive]]\ninstance = "t_rip3"\n', "has no cell, kind, reason"),
    "not TOML":        ("[[drive]\n", "cannot read"),
    "not a table":     ('drive = "t_rip3"\n', "not tables"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_drive_table_fails(tmp_path, case):
    text, message = GARBLED[case]
    (tmp_path / "drive.toml").write_text(text)
    with pytest.raises(adder.AdderError, match=message):
        adder.read_drive(tmp_path / "drive.toml")


def test_missing_drive_table_fails(tmp_path):
    with pytest.raises(adder.AdderError, match="cannot read"):
        adder.read_drive(tmp_path / "absent.toml")


@pytest.mark.parametrize("entry, message", [
    ({"instance": "inv_a0", "cell": "itc_sumx_2", "kind": "itc_sumx_2", "reason": "x"},
     "no carry-path instance"),
    ({"instance": "t_rip3", "cell": "itc_majn_2", "kind": "sky130_fd_sc_hd__maj3_1", "reason": "x"}, "drive 2"),
])
def test_drive_entry_that_cannot_hold_fails(entry, message):
    with pytest.raises(adder.AdderError, match=message):
        build(drive=[entry])
