"""The area model on ihp-sg13g2: its unit and array terms against the kit's generator and caparray."""

import pytest

from gold_tile import kits
from gold_tile.blocks.lpf2 import area, floorplan, layout
from gold_tile.cells import rows
from gold_tile.cells.rows import Piece

NETS = [("n1p", "n1n"), ("n1n", "n1p")]


def test_strip_terms_agree_with_the_thick_oxide_units():
    """The strips' contacted end, endcap and gate contact are the generator's unit's, on both polarities."""
    kit = kits.load("sg13g2")
    sizes = rows.STRIP_SIZES["sg13g2"]
    for name in ("sg13_hv_nmos", "sg13_hv_pmos"):
        unit = area.UnitModel(kit, kits.device(kit, name))(2.0, 10.0)
        assert (unit.diff.width() - 10000) // 2 == sizes["end"]
        assert unit.diff.bottom - unit.bbox.bottom == sizes["endcap"]
        assert unit.bbox.top - unit.diff.top == sizes["bar_high"]


@pytest.mark.parametrize("side, counts", [(10.55, [8, 8]), (21.1, [4, 4])])
def test_array_pitch_against_caparray(tmp_path, side, counts):
    kit = kits.load("sg13g2")
    device = kit.CAPACITORS["cap_cmim"]
    _, _, outer, _ = layout.draw_array(kit, "c", device, side, side, counts, NETS, str(tmp_path))
    width, height = area.predict_array(kit, device, side, counts, NETS)
    assert width == pytest.approx(outer.width() / 1000, abs=0.05)
    assert height == pytest.approx(outer.height() / 1000, abs=0.05)


def test_room_under_cmim_is_its_mim_extent():
    kit = kits.load("sg13g2")
    device = kit.CAPACITORS["cap_cmim"]
    width, height = area.predict_array(kit, device, 21.1, [2, 2], NETS)
    x, room_w, room_h, y = area.free_under(kit, device, 21.1, [2, 2], NETS, width, height)
    assert (x, y) == (7.03, 5.88)
    assert room_w == pytest.approx(width - 7.03 - 9.51) and room_h == pytest.approx(height - 14.73 - 5.88)


@pytest.mark.parametrize("width, parts", [(14.0, 1), (14.01, 2), (60.0, 5), (40.0, 3)])
def test_fingers_just_past_the_part_width(width, parts):
    found = layout.fingers(Piece("p", width, (3.0,), ("d", "s"), "g"))
    assert len(found) == parts
    assert all(p.width <= layout.GATE_PART for p in found)
    assert sum(p.width for p in found) == pytest.approx(width, abs=0.01 * parts)


def test_strip_is_not_split_into_fingers():
    strip = Piece("t", 20.0, (5.0, 10.0), ("d", None, "s"), "g")
    assert layout.fingers(strip) == [strip]


def test_unknown_transistor_model_is_refused():
    with pytest.raises(ValueError, match="nokit_nmos is not one of kit sg13g2"):
        layout.polarity(kits.load("sg13g2"), "nokit_nmos")


def test_kit_without_unit_table_is_refused():
    kit = kits.load("sg13g2")
    stand_in = type("Kit", (), {"NAME": "nokit"})()
    with pytest.raises(kits.UsageError, match="no unit table of kit nokit"):
        area.UnitModel(stand_in, kits.device(kit, "sg13_hv_nmos"))


def test_strip_length_prices_gaps_of_the_kit():
    kit = kits.load("sg13g2")
    model = area.UnitModel(kit, kits.device(kit, "sg13_hv_nmos"))
    piece = Piece("t", 2.0, (2.5, 10.0), ("d", None, "s"), "g")
    assert rows.piece_length(piece, model) == 2 * 340 + 2500 + 10000 + 180


def test_unit_counts_start_from_the_sized_floorplan():
    kit = kits.load("sg13g2")
    device = kit.CAPACITORS["cap_cmim"]
    found = {}
    for name, units, nets in (("x_c1", 4, NETS), ("x_c2", 8, [("outp", "outn"), ("outn", "outp")])):
        width, height = area.predict_array(kit, device, 21.1, [units // 2] * 2, nets)
        found[name] = {"width_um": width, "height_um": height, "box_um2": width * height, "devices": units,
                       "instances": 1, "mim_um2": units * 21.1 ** 2, "device": device, "nets": nets,
                       "free": area.free_under(kit, device, 21.1, [units // 2] * 2, nets, width, height),
                       "ports": ["a", "b", "vss"], "kit": "sg13g2"}
    found["x_gm"] = {"width_um": 100.0, "height_um": 50.0, "box_um2": 5000.0, "devices": 1, "instances": 2,
                     "ports": ["a"], "kit": "sg13g2"}
    options = floorplan.unit_counts(kit, found, "x", 2)
    assert [o[0] for o in options] == [4, 8]
    assert options[0][1] == pytest.approx(21.1) and options[1][1] == pytest.approx(21.1 / 2 ** 0.5)
    assert options[0][3] == pytest.approx(floorplan.floorplan(found)["area_um2"])


def test_unit_counts_need_both_arrays():
    with pytest.raises(ValueError, match="no MIM array x_c1"):
        floorplan.unit_counts(kits.load("sg13g2"), {}, "x")
