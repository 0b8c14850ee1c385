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
