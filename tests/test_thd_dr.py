"""The thd and dr benches against stand-ins whose figures are known by hand."""

import math
import os
import re

import pytest

from gold_tile import kits, spice

import dr_bisect

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
KT4 = 4 * 1.380649e-23 * 300.15


def cubic(tmp_path, **values):
    """The cubic stand-in with its subcircuit defaults changed."""
    text = open(os.path.join(CASES, "lpf2_cubic.spice")).read()
    for name, value in values.items():
        text, hits = re.subn(rf"\b{name}=[^ \n]+", f"{name}={value}", text, count=1)
        assert hits == 1, name
    path = tmp_path / "lpf2_cubic.spice"
    path.write_text(text)
    return path


def run_bench(bench, netlist, folder):
    kit = kits.load("sky130")
    return spice.run(spice.bench_deck(bench, "lpf2", netlist, kit), folder, kit=kit)


def hand_thd_pct(c2, c3, peak):
    fundamental = peak + 0.75 * c3 * peak ** 3
    return 100 * math.hypot(c2 * peak ** 2 / 2, c3 * peak ** 3 / 4) / fundamental


@pytest.mark.parametrize("cm1, cm2", [(0.007, 0.003), (-0.003, -0.007)])
def test_thd_and_startup_against_hand(tmp_path, cm1, cm2):
    found = run_bench("thd", cubic(tmp_path, c2=0.1, c3=2, cm1=cm1, cm2=cm2), tmp_path / "run")
    assert found["startup_cm_error_mv"] == pytest.approx(7.0, abs=1e-6)
    assert found["thd_pct"] == pytest.approx(hand_thd_pct(0.1, 2, 0.075), rel=1e-3)


def test_dr_against_hand(tmp_path):
    rout = 1e6
    found = run_bench("dr", cubic(tmp_path, c2=0, c3=3, rout="1meg"), tmp_path / "run")

    # both outputs' resistors over 1 to 100 Hz, at a gain of exactly 1
    irn = math.sqrt(2 * KT4 * rout * 99)
    assert found["irn_uvrms"] == pytest.approx(irn * 1e6, rel=0.01)

    # vd + c3 vd^3 reaches 1% where u / (1 + 3u) = 0.01 with u = c3 peak^2 / 4
    u = 0.01 / (1 - 0.03)
    peak = math.sqrt(4 * u / 3)
    assert found["thd_slope"] == pytest.approx(2, abs=0.1)
    assert found["vpp_1pct_mv"] == pytest.approx(2000 * peak, rel=0.02)
    assert found["dr_db"] == pytest.approx(20 * math.log10(peak / math.sqrt(2) / irn), abs=0.2)


def test_dr_fit_against_bisection(tmp_path):
    result = dr_bisect.compare(os.path.join(CASES, "lpf2_standin.spice"), str(tmp_path))
    assert abs(result["distance_db"]) < 1


def test_thd_fails_when_a_node_1_net_is_missing(tmp_path):
    text = open(os.path.join(CASES, "lpf2_cubic.spice")).read().replace("B1n n1n", "* B1n n1n")
    path = tmp_path / "broken.spice"
    path.write_text(text)
    with pytest.raises(spice.SimError):
        run_bench("thd", path, tmp_path / "run")
