# ------------------------------------------------------------------
# test_ratios.py : extracted rise/fall ratio rows
# ------------------------------------------------------------------

import pytest

from itty_carry import bench, catalog, ratios, spice

CELL = catalog.load()["itc_gryi_1"]


@pytest.mark.parametrize("rise, within", [(115.0, "yes"), (115.02, "no"), (85.0, "yes"), (84.99, "no")])
def test_rows_judge_the_band_at_its_edges(rise, within):
    probe = spice.Probe(spice.Event("GI", "fall", (), (("GN", "rise"),)), "GN")
    row = ratios.rows(CELL, bench.typical(), [bench.Arc("GI->GN", rise * 1e-12, probe, 100e-12, probe)])
    assert row[0].endswith(f",{within}")
    assert row[0].startswith("itc_gryi_1,tt,GI->GN,")
