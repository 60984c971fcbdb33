# ------------------------------------------------------------------
# test_abcread.py : committed Liberty through ABC's reader
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from itty_carry import abcread, kitchar

ROOT    = Path(__file__).resolve().parent.parent
KIT     = kitchar.kit_liberty()
LIBRARY = sorted(ROOT.glob("lib/*/*.lib"))
KITCHAR = sorted(ROOT.glob("reports/kitchar/*/*.lib"))
BLKN    = ROOT / "lib" / "tt" / "itc_blkn_1.lib"


def copy(tmp_path, source, *edits):
    text = source.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


# ------------------------------------------------------------------
# committed Liberty
# ------------------------------------------------------------------

def test_every_library_file_is_found():
    assert len(LIBRARY) >= 10 and len(KITCHAR) >= 28


@pytest.mark.parametrize("path", LIBRARY, ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_library_reads_beside_the_kit(path):
    assert abcread.problems(path, [KIT]) == []


# The kit cells keep the kit's names, which ABC refuses to hold twice,
# so their own characterisation is read in place of the kit's.
@pytest.mark.parametrize("path", KITCHAR, ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_kit_characterisation_reads_alone(path):
    assert abcread.problems(path) == []


# ------------------------------------------------------------------
# refused
# ------------------------------------------------------------------

def test_an_input_named_pin_is_refused(tmp_path):
    path = copy(tmp_path, BLKN, ("PI_N", "PIN"))
    found = abcread.problems(path, [KIT])
    assert any("Cannot parse cell itc_blkn_1" in line for line in found), found


def test_a_cell_without_function_is_refused(tmp_path):
    path = copy(tmp_path, BLKN, ('function : "!(PI_N|PJ_N)";', ""), ('function : "!(GI_N&(PI_N|GJ_N))";', ""))
    assert abcread.problems(path, [KIT]) == [f"{path}: ABC took 0 of its 1 cells"]


def test_missing_liberty_fails(tmp_path):
    assert abcread.problems(tmp_path / "none.lib", [KIT]) == [f"{tmp_path / 'none.lib'}: no such Liberty"]


def test_missing_kit_liberty_fails(tmp_path):
    found = abcread.problems(BLKN, [tmp_path / "nokit.lib"])
    assert found == [f"{tmp_path / 'nokit.lib'}: no such Liberty"]


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(BLKN.read_text()[:3000])
    found = abcread.problems(path, [KIT])
    assert any("exited with" in line for line in found), found


def test_liberty_without_cell_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library ("empty") {\n}\n')
    assert abcread.problems(path, [KIT]) == [f"{path}: no library with a cell in it"]


def test_missing_abc_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    found = abcread.problems(BLKN, [KIT])
    assert len(found) == 1 and found[0].startswith(f"cannot run {abcread.ABC}")


def test_command_fails_on_a_refused_file(tmp_path, capsys):
    good = ROOT / "lib" / "tt" / "itc_gryi_1.lib"
    bad = copy(tmp_path, BLKN, ("PI_N", "PIN"))
    assert abcread.main([str(good)]) == 0
    assert abcread.main([str(good), str(bad)]) == 1
    assert "abcread: FAIL" in capsys.readouterr().out
