# ------------------------------------------------------------------
# test_cases.py : simulated cases of the design review
# ------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

CASES = Path(__file__).parent / "cases"
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def simulate(deck, folder):
    assert MODELS.is_file(), f"no combined models at {MODELS}"
    text = (CASES / deck).read_text().replace("{models}", str(MODELS))
    (folder / deck).write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    return run.stdout


def test_pn_delay_does_not_follow_gn_load(tmp_path):
    output = simulate("pgn_gn_load.sp", tmp_path)
    rows = re.findall(r"^load (\S+) shared (\S+) separate (\S+) gn_fall (\S+) charge (\S+)$",
                      output, re.M)
    assert [row[0] for row in rows] == ["0.5f", "10f", "74.1677f"], output[-2000:]
    shared = [float(row[1]) for row in rows]
    separate = [float(row[2]) for row in rows]

    # the case: PN waits for GN when it reads the pin
    assert shared[1] - shared[0] > 50e-12

    # the fix: its own NAND keeps PN within 2 ps
    assert max(separate) - min(separate) < 2e-12

    # one event switches both outputs, so its energy belongs to two arcs once
    assert all(float(row[3]) > 0 for row in rows)
    assert all(float(row[4]) < 0 for row in rows)

