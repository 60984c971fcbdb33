# ------------------------------------------------------------------
# test_check.py : one-cell sign-off configuration
# ------------------------------------------------------------------

import subprocess
import tomllib
from pathlib import Path

import pytest

from itty_carry import check

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / check.CONFIG


def test_cell_is_the_only_library_cell():
    written = tomllib.loads(check.configuration(CONFIG, "itc_gryi_1"))
    library = tomllib.loads(CONFIG.read_text())
    assert written["library"]["cells"] == ["itc_gryi_1"]
    assert {k: v for k, v in written["library"].items() if k != "cells"} == \
           {k: v for k, v in library["library"].items() if k != "cells"}
    assert written["include"] == "signoff/itc.limits.toml"
    assert written["vars"] == library["vars"]
    assert written["name"] == "itc-check-itc_gryi_1"
    assert not {"bench", "spec", "rebuilt", "fault", "corner"} & written.keys()


def test_signoff_reads_the_configuration(tmp_path):
    path = ROOT / "build" / "check" / "test_check.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(check.configuration(CONFIG, "itc_sumx_1"))
    try:
        result = subprocess.run(["signoff", "validate", str(path.relative_to(ROOT))], cwd=ROOT,
                                capture_output=True, text=True)
    finally:
        path.unlink()
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("cell", ["itc_gryn_1", "nokit_inv_1", ""])
def test_cell_outside_the_library_list_fails(cell):
    with pytest.raises(check.CheckError, match="not in the library list"):
        check.configuration(CONFIG, cell)


LIMITS = 'include = "signoff/itc.limits.toml"\n'
GARBLED = {
    "cut":         (LIMITS + "[library]\ncells = [\n", "cannot read"),
    "no library":  (LIMITS, "no \\[library\\] table"),
    "cells text":  (LIMITS + '[library]\ncells = "itc_gryi_1"\n', "no \\[library\\] table"),
    "no include":  ('[library]\ncells = ["itc_gryi_1"]\n', "includes no single limits file"),
    "two limits":  ('include = ["a.limits.toml", "b.limits.toml"]\n[library]\ncells = ["itc_gryi_1"]\n',
                    "includes no single limits file"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_configuration_fails(tmp_path, case):
    text, message = GARBLED[case]
    path = tmp_path / "itc.toml"
    path.write_text(text)
    with pytest.raises(check.CheckError, match=message):
        check.configuration(path, "itc_gryi_1")


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(check.CheckError, match="cannot read"):
        check.configuration(tmp_path / "absent.toml", "itc_gryi_1")
