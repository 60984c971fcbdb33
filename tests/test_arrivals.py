# ------------------------------------------------------------------
# test_arrivals.py : output arrivals and their figures
# ------------------------------------------------------------------

import pytest

from itty_carry import arrivals

HEADER = "output,edge,arrival_ns,start,start_edge\n"


def written(tmp_path, rows):
    path = tmp_path / "arrivals.csv"
    path.write_text(HEADER + "".join(f"{row}\n" for row in rows))
    return path


def sums(s0, s1):
    return [f"s[0],rise,{s0[0]},a[0],rise", f"s[0],fall,{s0[1]},a[0],fall",
            f"s[1],rise,{s1[0]},b[1],fall", f"s[1],fall,{s1[1]},cin,rise",
            "cout,rise,0.9,a[0],rise", "cout,fall,0.8,a[0],fall"]


@pytest.mark.parametrize("s0, s1", [((0.5, 0.4), (1.2, 1.3)), ((1.2, 1.3), (0.5, 0.4))])
def test_spread_in_either_order(tmp_path, s0, s1):
    found = arrivals.read(written(tmp_path, sums(s0, s1)))
    assert arrivals.spread(found) == pytest.approx(1.3 - 0.5)


@pytest.mark.parametrize("s0, s1, edge", [((0.5, 0.4), (1.2, 1.3), "fall"), ((0.5, 0.4), (1.3, 1.2), "rise")])
def test_critical_takes_the_latest_edge(tmp_path, s0, s1, edge):
    worst = arrivals.critical(arrivals.read(written(tmp_path, sums(s0, s1))))
    assert (worst.output, worst.edge, worst.time) == ("s[1]", edge, 1.3)


@pytest.mark.parametrize("rows", [
    ["s[0],rise,0.5,a[0],rise"],
    sums((0.5, 0.4), (1.2, "late")),
    sums((0.5, 0.4), (1.2, 1.3)) + ["s[0],rise,0.6,a[0],rise"],
    [row.replace(",a[0],fall", ",a[0],up") for row in sums((0.5, 0.4), (1.2, 1.3))],
    [row + ",extra" for row in sums((0.5, 0.4), (1.2, 1.3))],
    [],
])
def test_garbled_arrivals_fail(tmp_path, rows):
    with pytest.raises(arrivals.ArrivalError):
        arrivals.read(written(tmp_path, rows))


def test_missing_arrivals_fail(tmp_path):
    with pytest.raises(arrivals.ArrivalError, match="cannot read"):
        arrivals.read(tmp_path / "arrivals.csv")


def test_one_sum_bit_has_no_spread(tmp_path):
    found = arrivals.read(written(tmp_path, sums((0.5, 0.4), (1.2, 1.3))[:2]))
    with pytest.raises(arrivals.ArrivalError, match="fewer than two"):
        arrivals.spread(found)
