import json
import os

import pytest

from gold_tile import kits
from gold_tile.blocks.lpf2 import area, boxlimits, floorplan, overlay
from gold_tile.checks import placement, rings

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def boxes_of(sizes, ports=("a", "b", "vss")):
    return {name: {"width_um": w, "height_um": h, "box_um2": w * h, "instances": 1, "devices": 1, "gate_um2": 1.0,
                   "ports": list(ports), "kit": "sky130"} for name, (w, h) in sizes.items()}


def test_room_between_cells_keeps_two_nwells_apart():
    # nwell.2a 1.27 um and 0.3 um of nwell past each ntap ring, up to the next 0.1 um
    assert floorplan.spacing("sky130") == (1.9, 0.5, 0.5)


BIAS_PORTS = ("ibias", "nb", "pb", "ps", "nbs", "pss", "vdd", "vss")


@pytest.mark.parametrize("width, where, tracks, wide", [(100, "left of lpf2_bias", 4, 3.9),
                                                       (108, "beneath lpf2_bias", 8, 5.9)])
def test_channel_under_an_array_is_as_wide_as_its_nets(width, where, tracks, wide):
    # lpf2_bias has eight ports (ibias, nb, pb, ps, nbs, pss, vdd, vss). In a room 110 um wide a 100 um cell
    # leaves room for four of them each side on metal1: 4 x 0.5 + 1.9 = 3.9 um a side, and 100 + 2 x 3.9
    # fits in 110. A 108 um cell does not, so all eight run beneath it on metal2: 8 x 0.5 + 1.9 = 5.9 um.
    found = boxes_of({"lpf2_gm": (100, 50), "lpf2_c1": (120, 60)})
    found.update(boxes_of({"lpf2_bias": (width, 30)}, BIAS_PORTS))
    found["lpf2_c1"]["free"] = (5.0, 110.0, 50.0, 5.0)
    plan = floorplan.floorplan(found)
    channel = next(c for c in plan["channels"] if where in c["where"])
    assert channel["width_um"] == pytest.approx(wide)
    assert len(channel["nets"]) == tracks


@pytest.mark.parametrize("first, second", [("lpf2_g1", "lpf2_mirror1"), ("lpf2_mirror1", "lpf2_g1")])
def test_cells_under_an_array_stand_on_its_axis(first, second):
    found = boxes_of({"lpf2_gm": (100, 50), "lpf2_c1": (120, 80), first: (80, 20), second: (60, 15)})
    found["lpf2_c1"]["free"] = (6.0, 108.0, 70.0, 4.0)
    plan = floorplan.floorplan(found)
    placed = plan["stacks"]["lpf2_c1"]
    assert {cell for cell, _, _, _, _ in placed} == {first, second}
    for cell, x, _, _, _ in placed:
        assert x + found[cell]["width_um"] / 2 == pytest.approx(6.0 + 108.0 / 2)
    line, ok = placement.floorplan_verdict(floorplan.record(found, plan))
    assert ok, line


def plan_record(gm1=(10.0, 10.0), gm4=(120.0, 10.0), cell_x=None, axis="vertical"):
    """A floorplan record of two input stages, one array with its room, and one cell in that room."""
    room = [200.0, 10.0, 300.0, 70.0]
    places = [["Gm1", "x_gm", gm1[0], gm1[1], 100.0, 50.0], ["Gm4", "x_gm", gm4[0], gm4[1], 100.0, 50.0],
              ["x_c1", "x_c1", 195.0, 5.0, 110.0, 70.0]]
    if cell_x is not None:
        places.append(["x_bias", "x_bias", cell_x, 20.0, 60.0, 20.0])
    return {"places": places, "rooms": {"x_c1": {"room": room, "axis": axis}}}


@pytest.mark.parametrize("offset, ok", [(0.04, True), (0.06, False), (-0.04, True), (-0.06, False)])
def test_cell_just_inside_and_just_past_the_axis(offset, ok):
    # the room's axis is at x = 250, so a 60 um cell centred on it starts at 220
    line, found = placement.floorplan_verdict(plan_record(cell_x=220.0 + offset))
    assert found == ok, line


def test_cell_left_of_its_room_fails():
    """The floorplan of attempt 3 put node 2's gate rows at the left of the room."""
    line, found = placement.floorplan_verdict(plan_record(cell_x=200.0))
    assert not found and "off the axis of x_c1" in line


def test_turned_array_has_a_horizontal_axis():
    record = plan_record(cell_x=220.0, axis="horizontal")
    # the room's horizontal axis is at y = 40, and the cell's centre at y = 30
    line, found = placement.floorplan_verdict(record)
    assert not found, line


@pytest.mark.parametrize("under", ["Gm1", "Gm4"])
def test_one_input_stage_under_an_array_fails(under):
    record = plan_record()
    # the named stage moved into the array's room, the other left outside
    for place in record["places"]:
        if place[0] == under:
            place[2:6] = [200.0, 12.0, 100.0, 50.0]
    line, found = placement.floorplan_verdict(record)
    assert not found and "one under an array" in line


def test_both_input_stages_under_arrays_pass():
    record = plan_record()
    record["rooms"]["x_c2"] = {"room": [0.0, 0.0, 300.0, 200.0], "axis": "vertical"}
    record["places"].append(["x_c2", "x_c2", 0.0, 0.0, 300.0, 200.0])
    for place in record["places"][:2]:
        place[2] = 100.0
    line, found = placement.floorplan_verdict(record)
    # both stages now stand in x_c2's room, centred on its axis at x = 150
    assert "both under arrays" in line and found, line


@pytest.mark.parametrize("text", ["", "{", '{"floorplan": {"places": [["Gm1", "x", 0, 0, 1, 1]], "rooms": {}}}',
                                  '{"floorplan": {"places": [["Gm1", "x", 0, 0]], "rooms": {}}}',
                                  '{"floorplan": {"places": [], "rooms": {"c": {"room": [0, 0, 1], "axis": "up"}}}}'])
def test_missing_or_garbled_floorplan_is_undecided(tmp_path, text):
    path = tmp_path / "lpf2.json"
    if text:
        path.write_text(text)
    line, status = placement.check_floorplan(str(path))
    assert status == 2, line


def test_committed_cell_configuration_is_the_generators(lpf2_netlist):
    with open(os.path.join(ROOT, "signoff", "lpf2cells-sky130.toml")) as handle:
        committed = handle.read()
    assert committed == boxlimits.config(open(lpf2_netlist).read()), "run make lpf2cells-limits and commit"


@pytest.mark.parametrize("box, expected", [(6566.0, 7230), (6545.45, 7200), (6545.46, 7210)])
def test_box_limit_is_the_prediction_and_ten_percent(box, expected):
    assert boxlimits.limit(box) == expected


def overlays(lpf2_cells):
    return sorted(p.name for p in lpf2_cells.iterdir() if p.name.startswith("lpf2_o"))


def test_each_overlay_holds_its_array_and_gate_rows_with_rings(lpf2_cells):
    names = overlays(lpf2_cells)
    assert names
    for name in names:
        result = rings.check(str(lpf2_cells / name / f"{name}.gds"), name, "sky130")
        assert result.status == 0, result.lines or result.error
        kinds = {group.kind for group in result.groups}
        assert "cap_mim_m3_2" in kinds and kinds & {"nmos", "pmos"}


def test_planted_cell_off_the_axis_of_its_array_fails(lpf2_cells, tmp_path, monkeypatch):
    name = overlays(lpf2_cells)[0]
    record = json.loads((lpf2_cells / name / f"{name}.json").read_text())["resolved"]
    original = overlay.places

    def shifted(array_box, extent, boxes, gaps, side):
        # every cell 2 um left of where the array's axis puts it
        return [(x - 2000, y) for x, y in original(array_box, extent, boxes, gaps, side)]

    monkeypatch.setattr(overlay, "places", shifted)
    stacked = list(zip([cell for cell, _ in record["under"]], record["gaps_um"]))
    overlay.build(str(lpf2_cells), record["array"], stacked, record["side_um"], out=str(tmp_path / name))
    line, status = placement.check(str(tmp_path / name / f"{name}.gds"), str(tmp_path / name / f"{name}.json"))
    assert status == 1, line


def test_overlay_netlist_names_each_cells_nets_apart():
    text = overlay.netlist("x_o1", "x_c1", ["a", "b", "vss"], [("x_g1", ["a", "b", "vss"]),
                                                               ("x_bias", ["ibias", "vdd", "vss"])])
    assert ".subckt x_o1 a b g1_a g1_b bias_ibias bias_vdd vss" in text
    assert "Xg1 g1_a g1_b vss x_g1" in text


def test_stack_that_does_not_fit_its_array_is_refused():
    import klayout.db as db
    with pytest.raises(ValueError, match="cells under the array need"):
        overlay.places(db.Box(0, 0, 100000, 60000), db.Box(5000, 5000, 95000, 55000), [db.Box(0, 0, 80000, 48000)],
                       [3.4])


@pytest.mark.parametrize("change", [{"under": None}, {"under": [["lpf2_nothing", [0, 0, 1, 1]]]}, {"under": [[]]},
                                    {"array": None}])
def test_overlay_record_that_names_no_cell_or_a_missing_one_is_undecided(lpf2_cells, tmp_path, change):
    name = overlays(lpf2_cells)[0]
    data = json.loads((lpf2_cells / name / f"{name}.json").read_text())
    data["resolved"].update(change)
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(data))
    line, status = placement.check(str(lpf2_cells / name / f"{name}.gds"), str(path))
    assert status == 2, line


# the density that the floorplan table of "lpf2 layout on sky130" states for each transistor sub-cell, %
STATED_DENSITY = {"lpf2_gm": 62, "lpf2_gms": 39, "lpf2_bias": 45, "lpf2_mirror1": 42, "lpf2_mirror2": 19,
                  "lpf2_cmfb1": 14, "lpf2_cmfb2": 14, "lpf2_g1": 62, "lpf2_g2": 61}


@pytest.mark.parametrize("name", sorted(STATED_DENSITY))
def test_sub_cell_holds_its_stated_density(lpf2_cells, name):
    record = json.loads((lpf2_cells / name / f"{name}.json").read_text())["resolved"]
    assert 100 * record["gate_um2"] / (record["width_um"] * record["height_um"]) >= STATED_DENSITY[name]


def test_every_transistor_sub_cell_has_a_stated_density(lpf2_cells):
    drawn = {p.name for p in lpf2_cells.iterdir() if (p / f"{p.name}.json").exists()
             and "gate_um2" in json.loads((p / f"{p.name}.json").read_text())["resolved"]}
    assert drawn == set(STATED_DENSITY)
