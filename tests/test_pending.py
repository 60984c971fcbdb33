# ------------------------------------------------------------------
# test_pending.py : the pending list against catalogue and faults
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from itty_carry import pending

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["itc_gryi_1", "itc_pgn_1"]


def test_committed_list_holds():
    pending.main(["--pending", str(ROOT / "signoff/pending"), "--config", str(ROOT / "signoff/itc.toml")])


def rows(*keys):
    return {key: "reason" for key in keys}


FAULT_ROWS = ("itty:fault:polarity_level", "itty:fault:polarity_pathsim", "itty:fault:rise_fall_exchange")


def test_cells_and_faults_accounted_for():
    listed = rows("itty:cell:itc_pgn_1", *FAULT_ROWS)
    assert pending.check(listed, CELLS, ["itc_gryi_1"], {"gryi_pi_gj_swap"}) == []


@pytest.mark.parametrize("listed, library, faults", [
    (rows(*FAULT_ROWS), ["itc_gryi_1"], {"gryi_pi_gj_swap"}),
    (rows("itty:cell:itc_pgn_1", "itty:cell:itc_gryi_1", *FAULT_ROWS), ["itc_gryi_1"], {"gryi_pi_gj_swap"}),
    (rows("itty:cell:itc_pgn_1", "itty:cell:nokit_inv_1", *FAULT_ROWS), ["itc_gryi_1"], {"gryi_pi_gj_swap"}),
    (rows("itty:cell:itc_pgn_1", *FAULT_ROWS), ["itc_gryi_1"], set()),
    (rows("itty:cell:itc_pgn_1", *FAULT_ROWS), ["itc_gryi_1"], {"gryi_pi_gj_swap", "polarity_level"}),
])
def test_one_fault_each(listed, library, faults):
    assert len(pending.check(listed, CELLS, library, faults)) == 1


@pytest.mark.parametrize("text", ["itty:cell:itc_pgn_1\n", "not a key  reason\n",
                                  "itc:lvs  one\nitc:lvs  two\n"])
def test_garbled_list_fails(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(pending.PendingError):
        pending.read(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.read(tmp_path / "pending")
