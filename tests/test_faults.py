# ------------------------------------------------------------------
# test_faults.py : planted faults still apply and plant what they say
# ------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
from pathlib import Path

from itty_carry import catalog, liberty
from test_adder import simulator
from test_liberty import raw_tables

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def planted_copy(tmp_path, patch):
    shutil.copytree(ROOT / "itty_carry", tmp_path / "itty_carry")
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    subprocess.run(["patch", "-p1", "--quiet", "-i", FAULTS / patch], cwd=tmp_path, check=True)
    return tmp_path


def layout_stack(root, cell):
    subprocess.run([sys.executable, "-m", "itty_carry.netlist", cell, "--build", "build"],
                   cwd=root, check=True, capture_output=True)
    text = (root / "build" / "layout" / cell / f"{cell}.sp").read_text()
    return [line.split()[:4] for line in text.splitlines() if line.startswith("MN")]


def test_every_patch_says_it_is_a_test_bug():
    patches = sorted(FAULTS.glob("*.patch"))
    assert patches
    for patch in patches:
        assert patch.read_text().lower().startswith("deliberate test bug"), patch.name


def test_swap_reaches_the_layout_netlist_only(tmp_path):
    root = planted_copy(tmp_path, "gryi_pi_gj_swap.patch")
    assert layout_stack(root, "itc_gryi_1") == [
        ["MN0", "GN", "GI", "VGND"], ["MN1", "GN", "GJ", "n1"], ["MN2", "n1", "PI", "VGND"]]
    schematic = (root / "build" / "cells" / "itc_gryi_1.cdl").read_text()
    assert "MN1 GN PI n1" in schematic and "MN2 n1 GJ VGND" in schematic


def test_exchange_reaches_one_arc_only(tmp_path):
    root = planted_copy(tmp_path, "rise_fall_exchange.patch")
    write = ("import json, sys\n"
             "from itty_carry import catalog, liberty\n"
             "cell = catalog.load()[sys.argv[1]]\n"
             "print(liberty.write(cell, json.load(open(sys.argv[2])), 10.0, 'raw'))\n")
    cells = catalog.load()
    for name, pin, exchanged in (("itc_sumx_1", "C", True), ("itc_sumx_1", "P", False),
                                 ("itc_gryi_1", "PI", False)):
        raw = tmp_path / f"{name}.json"
        raw.write_text(json.dumps(raw_tables(cells[name])))
        text = subprocess.run([sys.executable, "-c", write, name, raw], cwd=root, check=True,
                              capture_output=True, text=True).stdout
        tables = liberty.arc_tables(liberty.read(text), name, pin, cells[name].outputs[0])
        assert (tables["cell_rise"][0][0] > tables["cell_fall"][0][0]) is exchanged, (name, pin)
        assert (tables["rise_transition"][0][0] > tables["fall_transition"][0][0]) is exchanged


def test_polarity_patch_flips_true_level_four_alone(tmp_path):
    root = planted_copy(tmp_path, "polarity_level.patch")
    shutil.copytree(ROOT / "signoff", root / "signoff")
    shutil.copytree(ROOT / "flow", root / "flow")
    subprocess.run([sys.executable, "-m", "itty_carry.adder", "--rtl", "build/ks16.v", "--report", "build/ks16.txt"],
                   cwd=root, check=True, capture_output=True)
    planted = (root / "build" / "ks16.v").read_text()
    clean = (ROOT / "rtl" / "ks16.v").read_text()

    def kinds(text):
        return {line.split()[1]: line.split()[0] for line in text.splitlines() if line.startswith("  ") and "(" in line}

    changed = sorted(name for name, kind in kinds(planted).items() if kinds(clean)[name] != kind)
    assert changed == [f"t_n{position}_l4" for position in (11, 12, 13, 14, 15)]
    run = simulator(planted)
    assert run(0xFFFF, 1, 0) != 0x10000
