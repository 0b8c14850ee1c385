"""The sizing's headroom rejection: every current source at ss, 1.08 V and 0 C over 4 UT."""

import math

import pytest

from gold_tile import kits
from gold_tile.blocks.lpf2 import sizing

UT_COLD = sizing.thermal_voltage(sizing.HEADROOM_CORNER[2])


def test_source_just_under_four_ut_is_rejected():
    with pytest.raises(sizing.Rejected, match="gm4 tail b has"):
        sizing.check_headroom({"gm1 tail a": 0.3, "gm4 tail b": 4 * UT_COLD * 0.999})


def test_source_just_over_four_ut_passes():
    name, volts = sizing.check_headroom({"gm1 tail a": 0.3, "gm4 tail b": 4 * UT_COLD * 1.001})
    assert name == "gm4 tail b" and volts == pytest.approx(4 * UT_COLD * 1.001)


def test_least_source_is_named_in_either_order():
    for sources in ({"tail a": 0.05, "tail b": 0.07}, {"tail b": 0.07, "tail a": 0.05}):
        with pytest.raises(sizing.Rejected, match="tail a has 50.0 mV"):
            sizing.check_headroom(sources)
    for sources in ({"tail a": 0.15, "tail b": 0.12}, {"tail b": 0.12, "tail a": 0.15}):
        assert sizing.check_headroom(sources)[0] == "tail b"


def test_missing_or_garbled_figure_fails():
    with pytest.raises(sizing.Rejected, match="not measured"):
        sizing.check_headroom({"tail a": 0.3, "tail b": math.nan})
    with pytest.raises(sizing.Rejected, match="not measured"):
        sizing.check_headroom({"tail a": 0.3, "tail b": None})
    with pytest.raises(sizing.Rejected, match="no headroom"):
        sizing.check_headroom({})


def test_limit_is_four_ut_at_zero_celsius():
    assert 4 * UT_COLD == pytest.approx(0.0941, abs=0.0001)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_every_current_source_of_the_filter_is_checked(kit_name):
    nodes = sizing.headroom_nodes(kits.load(kit_name))
    for stage in ("gm1", "gm2", "gm3", "gm4"):
        assert {f"{stage} tail a", f"{stage} tail b", f"{stage} follower sinks"} <= set(nodes)
    assert {"cmfb1 tail a", "cmfb2 tail b", "node 1 sinks p", "node 2 sinks n"} <= set(nodes)
    followers = {name for name in nodes if "follower sink f" in name}
    assert len(followers) == (6 if kit_name == "sg13g2" else 0)


def test_headroom_deck_reads_both_peaks(monkeypatch, tmp_path):
    kit = kits.load("sky130")
    design = sizing.start(kit, 100.0, 5e-9)
    count = len(sizing.headroom_nodes(kit))
    lines = [f"head_high_{i} = 0.2" for i in range(count)] + [f"head_low_{i} = 0.3" for i in range(count)]
    lines[count + 2] = "head_low_2 = 0.1"
    monkeypatch.setattr(sizing.spice, "run_text", lambda *args, **kwargs: ({}, "\n".join(lines)))
    found = sizing.headroom(design, str(tmp_path))
    assert found[list(found)[2]] == pytest.approx(0.1)
    assert found[list(found)[0]] == pytest.approx(0.2)


def test_headroom_deck_with_a_line_missing_fails(monkeypatch, tmp_path):
    kit = kits.load("sky130")
    design = sizing.start(kit, 100.0, 5e-9)
    count = len(sizing.headroom_nodes(kit))
    lines = [f"head_high_{i} = 0.2" for i in range(count)] + [f"head_low_{i} = 0.3" for i in range(1, count)]
    monkeypatch.setattr(sizing.spice, "run_text", lambda *args, **kwargs: ({}, "\n".join(lines)))
    with pytest.raises(sizing.Rejected, match="not measured"):
        sizing.check_headroom(sizing.headroom(design, str(tmp_path)))
