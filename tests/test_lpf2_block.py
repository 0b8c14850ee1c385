import pytest

from gold_tile import kits
from gold_tile.blocks.lpf2 import area, block, floorplan
from gold_tile.checks import rings, routes


@pytest.fixture(scope="session")
def lpf2_block(lpf2_cells, lpf2_netlist, tmp_path_factory):
    """The block of the session's sub-cells, placed and routed once."""
    out = tmp_path_factory.mktemp("block")
    return block.build(lpf2_netlist, str(lpf2_cells), str(out))


@pytest.mark.parametrize("pair", block.PAIRS)
def test_pair_runs_equal_lengths_on_each_layer(lpf2_block, pair):
    failures = routes.judge(routes.lengths(lpf2_block[0], width_um=block.WIDTH / 1000), [pair])
    assert not failures, failures


def test_pair_drawn_without_its_balancing_fails(lpf2_cells, lpf2_netlist, tmp_path, monkeypatch):
    # planted: n1p and n1n keep the lengths the router found, so one of them runs the longer way
    monkeypatch.setattr(block, "BALANCED", [p for p in block.PAIRS if p != ("n1p", "n1n")])
    path, _ = block.build(lpf2_netlist, str(lpf2_cells), str(tmp_path))
    failures = routes.judge(routes.lengths(path, width_um=block.WIDTH / 1000), [("n1p", "n1n")])
    assert failures


def test_drawn_box_within_five_percent_of_the_floorplan(lpf2_block, lpf2_netlist):
    predicted = floorplan.floorplan(area.boxes(kits.load("sky130"), open(lpf2_netlist).read()))
    drawn = lpf2_block[1]["width_um"] * lpf2_block[1]["height_um"]
    assert drawn == pytest.approx(predicted["area_um2"], rel=0.05)


def test_ring_check_judges_every_group_of_the_block(lpf2_block):
    result = rings.check(lpf2_block[0], "lpf2", "sky130")
    assert result.status == 0, result.lines or result.error
    kinds = [group.kind for group in result.groups]
    assert kinds.count("cap_mim_m3_2") == 2 and len(kinds) >= 20
