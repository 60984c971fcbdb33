# ------------------------------------------------------------------
# test_access.py : pin access and met1 check of drawn cells
# ------------------------------------------------------------------

import gdstk
import pytest

from itty_carry.layout import access


def cell_file(tmp_path, li1, met1=(), label=(0.17, 1.19), name="PIN"):
    library = gdstk.Library()
    cell = library.new_cell("itc_test_1")
    for corner, far in li1:
        cell.add(gdstk.rectangle(corner, far, layer=67, datatype=20))
    for corner, far in met1:
        cell.add(gdstk.rectangle(corner, far, layer=68, datatype=20))
    cell.add(gdstk.Label(name, label, layer=67, texttype=5))
    path = tmp_path / "cell.gds"
    library.write_gds(str(path))
    return path


RAILS = [((0, -0.24), (1.84, 0.24)), ((0, 2.48), (1.84, 2.96))]


def test_tracks_and_rails_convert_exactly_from_the_template():
    # the crossings are rounded to 1 nm, so the um values must be the
    # literals themselves, not merely near them
    assert (access.TRACK, access.OFFSET, access.HALF) == (0.34, 0.17, 0.085)
    assert access.RAILS == ((-0.24, 0.24), (2.48, 2.96))


def test_two_crossings_pass(tmp_path):
    # from the crossing at x = 0.17 to the one at x = 0.51, y = 1.19
    path = cell_file(tmp_path, [((0.085, 1.105), (0.595, 1.275))], RAILS)
    assert access.problems(path) == []
    assert access.pins(access.top_cell(path))["PIN"] == [(0.17, 1.19), (0.51, 1.19)]


@pytest.mark.parametrize("right", [0.594, 0.425])
def test_one_crossing_just_short_fails(tmp_path, right):
    path = cell_file(tmp_path, [((0.085, 1.105), (right, 1.275))], RAILS)
    assert access.problems(path) == ["pin PIN: 1 met1 track crossing, fewer than 2"]


def test_two_shapes_of_one_net_count_together(tmp_path):
    # a vertical stripe joined to a pad: crossings at y = 0.85 and 1.19
    path = cell_file(tmp_path, [((0.085, 1.105), (0.255, 1.275)), ((0.085, 0.765), (0.255, 1.105))], RAILS)
    assert access.problems(path) == []


def test_met1_off_the_rails_fails(tmp_path):
    strap = ((0.1, 2.095), (1.7, 2.325))
    path = cell_file(tmp_path, [((0.085, 1.105), (0.595, 1.275))], RAILS + [strap])
    assert access.problems(path) == ["met1 off the rails at (0.100, 2.095) to (1.700, 2.325) is no jumper (0 mcon)"]


def with_mcons(path, *centres):
    library = gdstk.read_gds(str(path))
    cell = library.top_level()[0]
    for x, y in centres:
        cell.add(gdstk.rectangle((x - 0.085, y - 0.085), (x + 0.085, y + 0.085), layer=67, datatype=44))
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("mcons, fault", [
    (((0.34, 2.21), (1.36, 2.21)), []),
    (((0.34, 2.21),), ["met1 off the rails at (0.100, 2.095) to (1.700, 2.325) is no jumper (1 mcon)"]),
])
def test_a_jumper_joins_two_mcons(tmp_path, mcons, fault):
    strap = ((0.1, 2.095), (1.7, 2.325))
    path = with_mcons(cell_file(tmp_path, [((0.085, 1.105), (0.595, 1.275))], RAILS + [strap]), *mcons)
    assert access.problems(path) == fault
    if not fault:
        assert access.summary(path) == "met1 jumpers at (0.100, 2.095) to (1.700, 2.325), clear of the pins"


def test_a_jumper_over_a_pin_fails_and_hides_its_crossing(tmp_path):
    strap = ((0.4, 1.0), (1.7, 1.4))
    path = with_mcons(cell_file(tmp_path, [((0.085, 1.105), (0.595, 1.275))], RAILS + [strap]),
                      (0.68, 1.19), (1.53, 1.19))
    assert access.problems(path) == ["pin PIN: 1 met1 track crossing, fewer than 2",
                                     "met1 jumper at (0.400, 1.000) to (1.700, 1.400) lies over pin PIN"]


def test_a_jumper_that_only_abuts_a_pin_passes(tmp_path):
    strap = ((0.595, 1.0), (1.7, 1.4))
    path = with_mcons(cell_file(tmp_path, [((0.085, 1.105), (0.595, 1.275))], RAILS + [strap]),
                      (0.85, 1.19), (1.53, 1.19))
    assert access.problems(path) == []


def test_a_crossing_across_two_abutting_shapes_counts(tmp_path):
    # the square at (0.51, 1.53) lies half on each shape
    shapes = [((0.085, 1.105), (0.595, 1.53)), ((0.085, 1.53), (0.595, 1.955))]
    path = cell_file(tmp_path, shapes, RAILS)
    assert access.pins(access.top_cell(path))["PIN"] == [(0.17, 1.19), (0.17, 1.53), (0.17, 1.87),
                                                         (0.51, 1.19), (0.51, 1.53), (0.51, 1.87)]


def test_label_off_li1_fails(tmp_path):
    path = cell_file(tmp_path, [((0.085, 1.105), (0.595, 1.275))], RAILS, label=(1.0, 2.0))
    assert access.problems(path) == ["pin PIN: its label lies on no li1"]


def test_no_pin_label_fails(tmp_path):
    path = cell_file(tmp_path, [((0.085, 1.105), (0.595, 1.275))], RAILS)
    library = gdstk.read_gds(str(path))
    cell = library.top_level()[0]
    cell.remove(*cell.labels)
    library.write_gds(str(path))
    assert access.problems(path) == ["no pin label on li1"]


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(access.AccessError, match="cannot read"):
        access.problems(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02")
    with pytest.raises(access.AccessError, match="cannot read"):
        access.problems(garbled)
    assert access.main([str(tmp_path / "absent.gds")]) == 1
