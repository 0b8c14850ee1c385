"""The comparison of the thd and dr decks with their reference copies."""

import math
import os

import pytest

from gold_tile.checks import benchcheck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "lpf2-sky130.limits.toml")

THD = "thd:tt 27 C"
DR = "dr:tt 27 C"


@pytest.fixture(scope="module")
def limits():
    return benchcheck.rows(LIMITS)[1]


def tables(thd=0.5, startup=2.0, dr=55.0, points=(THD, DR)):
    figures = {"thd": {"thd_pct": thd, "startup_cm_error_mv": startup}, "dr": {"dr_db": dr}}
    return {point: dict(figures[point.split(":")[0]]) for point in points}


def compared(limits, **new):
    return benchcheck.compare(tables(), tables(**new), limits)


def test_same_figures_pass(limits):
    worst, failures = compared(limits)
    assert failures == [] and set(worst) == {"thd_pct", "startup_cm_error_mv", "dr_db"}


# thd_pct 0.5 allows 0.015 (3%), startup 0.5 mV, dr 0.2 dB, each way
@pytest.mark.parametrize("figure, inside, past", [("thd", 0.0149, 0.0151), ("startup", 0.499, 0.501),
                                                  ("dr", 0.199, 0.201)])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_and_just_past_each_tolerance(limits, figure, inside, past, sign):
    base = {"thd": 0.5, "startup": 2.0, "dr": 55.0}[figure]
    assert compared(limits, **{figure: base + sign * inside})[1] == []
    assert compared(limits, **{figure: base + sign * past})[1]


def test_small_thd_gets_the_absolute_floor(limits):
    reference = tables(thd=0.1)
    assert benchcheck.compare(reference, tables(thd=0.1049), limits)[1] == []
    assert benchcheck.compare(reference, tables(thd=0.0949), limits)[1]


def test_verdict_that_differs_fails_within_tolerance(limits):
    worst, failures = benchcheck.compare(tables(thd=0.995), tables(thd=1.005), limits)
    assert len(failures) == 1 and "verdict" in failures[0]


@pytest.mark.parametrize("order", [(0.1, 0.15), (0.15, 0.1)])
def test_worst_point_is_named_in_either_order(limits, order):
    points = ("dr:tt 27 C", "dr:ss 27 C")
    reference = tables(points=points)
    new = tables(points=points)
    for point, step in zip(points, order):
        new[point]["dr_db"] += step
    worst, failures = benchcheck.compare(reference, new, limits)
    assert failures == []
    assert worst["dr_db"][0] == points[order.index(0.15)]
    assert worst["dr_db"][3] == pytest.approx(0.15)


@pytest.mark.parametrize("value", [None, math.nan, math.inf, "0.5"])
def test_missing_or_garbled_figure_fails(limits, value):
    new = tables()
    if value is None:
        del new[THD]["thd_pct"]
    else:
        new[THD]["thd_pct"] = value
    with pytest.raises(benchcheck.CheckError, match="thd_pct at thd:tt 27 C"):
        benchcheck.compare(tables(), new, limits)


def test_point_missing_from_one_side_fails(limits):
    with pytest.raises(benchcheck.CheckError, match="missing"):
        benchcheck.compare(tables(), tables(points=(DR,)), limits)


def test_points_of_the_lock(limits):
    corners, _ = benchcheck.rows(LIMITS)
    assert len(benchcheck.points(corners, limits, "thd")) == 21
    assert {temp for _, temp in benchcheck.points(corners, limits, "dr")} == {27}
    assert len(benchcheck.points(corners, limits, "dr")) == 7


@pytest.mark.parametrize("text", ["kind = 'analog'\n", "[[spec]\nname = 'fc'\n"])
def test_limits_without_rows_or_garbled_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(benchcheck.CheckError):
        benchcheck.rows(str(path))


# The behavioural stand-in of lpf2: on the sized netlist the four decks of one point took 97 s with two
# workers, more than pytest's share of CI allows, so the sized netlist is compared by `make bench-check` only.
STANDIN = os.path.join(ROOT, "tests", "cases", "lpf2_standin.spice")


def test_unknown_point_is_refused(tmp_path):
    with pytest.raises(benchcheck.CheckError, match="no such point: tt 28 C"):
        benchcheck.check(STANDIN, LIMITS, str(tmp_path), 1, ["tt 28 C"])


def test_decks_agree_at_tt_27c_on_the_standin(tmp_path):
    text, failures = benchcheck.check(STANDIN, LIMITS, str(tmp_path), 2, ["tt 27 C"])
    assert failures == [], text
    assert "| thd | 1 |" in text and "| dr | 1 |" in text
