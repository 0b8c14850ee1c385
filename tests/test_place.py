import pytest

from gold_tile import place
from gold_tile.kits import UsageError


def within_half_pitch(rows, unit):
    width = len(rows[0])
    centre = ((width - 1) / 2, (len(rows) - 1) / 2)
    x, y = place.centroid(rows, unit)
    return abs(x - centre[0]) <= 0.5 and abs(y - centre[1]) <= 0.5


@pytest.mark.parametrize("ratio, expected", [
    ((1, 4), "BBABB"),
    ((1, 3), "BABB"),
    ((2, 3), "BABAB"),
    ((3, 1), "ABAA"),
])
def test_ratio_rows(ratio, expected):
    row = place.ratio_row(*ratio)
    assert "".join(row) == expected
    assert row.count("A") == ratio[0] and row.count("B") == ratio[1]
    assert within_half_pitch([row], "A") and within_half_pitch([row], "B")


def test_dummies_at_both_ends():
    assert "".join(place.ratio_row(1, 4, 2)) == "DDBBABBDD"
    assert "".join(place.ratio_row(1, 4, 0)) == "BBABB"


@pytest.mark.parametrize("pattern, expected", [
    ("ABBA", ["DABBAABBAD"]),
    ("ABBA/BAAB", ["DABBAD", "DBAABD"]),
])
def test_pair_patterns(pattern, expected):
    rows = place.pair_rows(4, pattern)
    assert ["".join(r) for r in rows] == expected
    inner = [r[1:-1] for r in rows]
    assert sum(r.count("A") for r in inner) == sum(r.count("B") for r in inner)
    assert within_half_pitch(inner, "A") and within_half_pitch(inner, "B")


def test_two_rows_of_six_fingers_share_a_centroid():
    inner = [r[1:-1] for r in place.pair_rows(6, "ABBA/BAAB")]
    assert place.centroid(inner, "A") == place.centroid(inner, "B")


@pytest.mark.parametrize("text", ["0:4", "1:x", "4", "1:4:2", "-1:4", ""])
def test_bad_ratio(text):
    with pytest.raises(UsageError, match="accepted"):
        place.parse_ratio(text)


@pytest.mark.parametrize("fingers, pattern", [(3, "ABBA"), (0, "ABBA"), (4, "ABBC"), (5, "ABBA/BAAB")])
def test_bad_pair(fingers, pattern):
    with pytest.raises(UsageError, match="accepted"):
        place.pair_rows(fingers, pattern)


CDAC8 = [1, 1, 2, 4, 8, 16, 32, 64, 128]


def centre_of(rows):
    return ((len(rows[0]) - 1) / 2, (len(rows) - 1) / 2)


@pytest.mark.parametrize("counts, groups", [
    (CDAC8, None),
    (CDAC8[:-1] + [127], None),
    ([2, 4, 6], None),
    ([1, 2, 3, 5], None),
    ([7], None),
    ([8, 8], [0, 1]),
    ([5, 5], [0, 1]),
    ([4, 12, 16], [0, 0, 1]),
])
def test_every_entry_about_the_centre(counts, groups):
    rows = place.centroid_grid(counts, groups)
    cx, cy = centre_of(rows)
    for entry, count in enumerate(counts):
        assert sum(row.count(entry) for row in rows) == count
        x, y = place.centroid(rows, entry)
        if count % 2 == 0:
            assert (x, y) == (cx, cy), (entry, count)
        else:
            assert abs(x - cx) <= 0.5 and abs(y - cy) <= 0.5, (entry, count)


def test_cdac8_grid_is_sixteen_square_in_a_ring_of_dummies():
    rows = place.centroid_grid(CDAC8)
    assert len(rows) == 18 and all(len(row) == 18 for row in rows)
    outer = rows[0] + rows[-1] + [row[0] for row in rows] + [row[-1] for row in rows]
    assert set(outer) == {"D"}
    assert not any(u == "D" for row in rows[1:-1] for u in row[1:-1])


@pytest.mark.parametrize("counts", [[2, 4, 6], [1, 2, 3, 5], [3], [4] * 10])
def test_every_outer_place_is_a_dummy(counts):
    rows = place.centroid_grid(counts)
    outer = rows[0] + rows[-1] + [row[0] for row in rows] + [row[-1] for row in rows]
    assert set(outer) == {"D"}
    width, height = len(rows[0]) - 2, len(rows) - 2
    assert abs(width - height) <= 1 and width * height >= sum(counts)


@pytest.mark.parametrize("entry", range(3, 9))
def test_each_cdac8_entry_spreads_over_the_array(entry):
    rows = place.centroid_grid(CDAC8)
    inner = [row[1:-1] for row in rows[1:-1]]
    places = [(x, y) for y, row in enumerate(inner) for x, u in enumerate(row) if u == entry]
    count = CDAC8[entry]
    quadrants = [sum(1 for x, y in places if (x > 7.5) == right and (y > 7.5) == upper)
                 for right in (False, True) for upper in (False, True)]
    assert quadrants == [count // 4] * 4
    assert max(x for x, _ in places) - min(x for x, _ in places) >= 8
    assert max(y for _, y in places) - min(y for _, y in places) >= 8
    assert 0.6 <= place.spread(rows, entry) <= 1.4


def test_spread_tells_a_cluster_from_a_spread_entry():
    rows = [["D"] * 10] + [["D"] + [1] * 8 + ["D"] for _ in range(8)] + [["D"] * 10]
    for x, y in ((4, 4), (5, 4), (4, 5), (5, 5)):
        rows[y][x] = 0
    assert place.spread(rows, 0) < 0.3
    for x, y in ((1, 1), (8, 1), (1, 8), (8, 8)):
        rows[y][x] = 2
    assert place.spread(rows, 2) > 1.4


def test_two_top_nets_keep_to_their_own_columns():
    rows = place.centroid_grid([8, 8], [0, 1])
    for x in range(1, len(rows[0]) - 1):
        assert len({row[x] for row in rows[1:-1]} - {"D"}) == 1
    assert place.centroid(rows, 0) == place.centroid(rows, 1) == centre_of(rows)


@pytest.mark.parametrize("text", ["0", "1,0,2", "x", "", "1,,2", "1.5", "-1", "1,2a", "1025",
                                  "512,513", ",".join(["1"] * 17)])
def test_bad_units_refused_in_one_line(text):
    with pytest.raises(UsageError, match="accepted") as caught:
        place.parse_units(text)
    assert "\n" not in str(caught.value) and repr(text)[1:-1] in str(caught.value)


@pytest.mark.parametrize("text", ["1024", ",".join(["64"] * 16), "1,1,2,4,8,16,32,64,128"])
def test_unit_bounds_themselves_accepted(text):
    assert sum(place.parse_units(text)) <= place.UNITS_MAX


def test_odd_entries_that_cannot_meet_the_centre_refused():
    with pytest.raises(UsageError, match="half a pitch.*accepted"):
        place.centroid_grid([1] * 6)


def test_three_top_nets_refused():
    with pytest.raises(UsageError, match="at most 2"):
        place.centroid_grid([2, 2, 2], [0, 1, 2])
