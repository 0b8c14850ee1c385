import json
import os
import tomllib

import pytest

from gold_tile import kits, place
from gold_tile.blocks.lpf2 import area, floorplan, layout
from gold_tile.cells.rows import Piece
from gold_tile.checks import placement, rings

# every sub-cell that lpf2cells-sky130 signs off, the arrays with cells under them (lpf2_oN) among them
with open(os.path.join(os.path.dirname(__file__), "..", "signoff", "lpf2cells-sky130.toml"), "rb") as _handle:
    CELLS = tuple(c for c in tomllib.load(_handle)["library"]["cells"] if c.startswith("lpf2_"))

COMPOSITE = """* a composite and a lone device
.subckt cell d g s vss
Xth d g t_x vss sky130_fd_pr__nfet_01v8_lvt W=8 L=10 nf=1
Xtl t_x g t_x1 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=20 nf=1
Xtl2 t_x1 g s vss sky130_fd_pr__nfet_01v8_lvt W=8 L=20 nf=1
Xp d g s vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1
.ends cell
"""


def record(cells, name):
    with open(cells / name / f"{name}.json") as handle:
        return json.load(handle)["resolved"]


def test_composite_reads_as_one_chain_from_drain_to_source():
    sub = layout.parse(COMPOSITE)["cell"]
    chains = layout.composites(sub.fets)
    assert [f.name for f in chains["t"]] == ["th", "tl", "tl2"]
    piece = layout.piece_of("t", chains["t"])
    assert piece.nets == ("d", None, None, "s") and piece.lengths == (10.0, 20.0, 20.0)
    assert [f.name for f in chains["p"]] == ["p"]


def test_broken_chain_is_refused():
    text = COMPOSITE.replace("Xtl2 t_x1 g s", "Xtl2 t_x9 g s")
    with pytest.raises(ValueError, match="composite t"):
        layout.composites(layout.parse(text)["cell"].fets)


def test_unreadable_size_is_refused():
    with pytest.raises(ValueError, match="cannot read the size"):
        layout.parse(COMPOSITE.replace("W=14 L=14", "W=14 L=x"))


def test_fold_contacts_each_cut_and_keeps_every_gate():
    sub = layout.parse(COMPOSITE)["cell"]
    chain = layout.composites(sub.fets)["t"]
    parts = layout.folded(layout.piece_of("t", chain), chain, 2)
    assert [p.lengths for p in parts] == [(10.0, 20.0), (20.0,)]
    assert parts[0].nets == ("d", None, "t_x1") and parts[1].nets == ("t_x1", "s")
    # more parts than gates: one gate a part
    assert len(layout.folded(layout.piece_of("t", chain), chain, 5)) == 3


def test_strip_with_a_named_node_between_gates_leaves_room_for_its_contact():
    from gold_tile.cells import rows
    open_gap = rows.strip_gaps(Piece("x", 2.0, (5.0, 5.0), ("a", None, "b"), "g"))
    contacted = rows.strip_gaps(Piece("x", 2.0, (5.0, 5.0), ("a", "m", "b"), "g"))
    assert open_gap == [rows.STRIP["series_gap"]] and contacted[0] > open_gap[0]


def test_sizes_with_the_suffix_u_read_as_plain_ones():
    text = COMPOSITE.replace("W=8 L=10", "w=8u l=10u")
    assert [(f.width, f.length) for f in layout.parse(text)["cell"].fets] == \
        [(f.width, f.length) for f in layout.parse(COMPOSITE)["cell"].fets]


def test_floorplan_does_not_depend_on_the_cell_name(lpf2_netlist):
    """A block call with another output folder names its cell after the folder."""
    import re
    kit = kits.load("sky130")
    text = open(lpf2_netlist).read()
    renamed = re.sub(r"\blpf2(?=_|\s)", "other", text)
    plan = floorplan.floorplan(area.boxes(kit, renamed, "other"))
    sized = floorplan.floorplan(area.boxes(kit, text))
    assert plan["area_um2"] == pytest.approx(sized["area_um2"])
    assert {cell.replace("other", "lpf2") for cell in plan["under"]} == set(sized["under"])


def test_piece_needs_contacted_ends():
    with pytest.raises(ValueError, match="contacted at both ends"):
        Piece("x", 2.0, (5.0,), (None, "b"), "g")


@pytest.mark.parametrize("name", CELLS)
def test_area_model_within_ten_percent(lpf2_cells, lpf2_netlist, name):
    # an array with cells under it has the array's box
    predicted = area.boxes(kits.load("sky130"), open(lpf2_netlist).read())[name.replace("_o", "_c")]
    drawn = record(lpf2_cells, name)
    assert predicted["box_um2"] == pytest.approx(drawn["width_um"] * drawn["height_um"], rel=0.10)


@pytest.mark.parametrize("name", ["lpf2_c1", "lpf2_c2"])
def test_room_under_an_array_is_its_mim_extent(lpf2_cells, lpf2_netlist, name):
    import klayout.db as db
    x, width, height, y = area.boxes(kits.load("sky130"), open(lpf2_netlist).read())[name]["free"]
    drawing = db.Layout()
    drawing.read(str(lpf2_cells / name / f"{name}.gds"))
    top = drawing.top_cell()
    box, mim = top.bbox(), db.Region(top.begin_shapes_rec(drawing.find_layer(97, 44))).bbox()
    # placed by the drawing's lower left corner, as the floorplan places it
    drawn = ((mim.left - box.left) / 1000, (mim.bottom - box.bottom) / 1000, mim.width() / 1000, mim.height() / 1000)
    assert (x, y, width, height) == pytest.approx(drawn, abs=0.01)


@pytest.mark.parametrize("name", CELLS)
def test_sub_cell_rings_and_dummies(lpf2_cells, name):
    result = rings.check(str(lpf2_cells / name / f"{name}.gds"), name, "sky130")
    assert result.status == 0, result.lines or result.error


@pytest.mark.parametrize("name", CELLS)
def test_sub_cell_halves_share_a_centre(lpf2_cells, name):
    line, status = placement.check(str(lpf2_cells / name / f"{name}.gds"), str(lpf2_cells / name / f"{name}.json"))
    assert status == 0, line


def synthetic(tmp_path, gates, halves=(["a"], ["b"])):
    """A GDS of bare gates (poly over diffusion on sky130's layers) and its record, for the placement check."""
    import klayout.db as db
    layout_ = db.Layout()
    layout_.dbu = 0.001
    top = layout_.create_cell("synthetic")
    poly, diff = layout_.layer(66, 20), layout_.layer(65, 20)
    entries = []
    for name, (x0, y0, x1, y1) in gates:
        box = db.Box(x0, y0, x1, y1)
        top.shapes(poly).insert(box)
        top.shapes(diff).insert(box)
        entries.append([name, box.area() / 1e6, [x0, y0, x1, y1]])
    gds = tmp_path / "synthetic.gds"
    layout_.write(str(gds))
    path = tmp_path / "synthetic.json"
    path.write_text(json.dumps({"resolved": {"kit": "sky130", "cell": "synthetic", "gates": entries,
                                             "halves": [list(h) for h in halves]}}))
    return str(gds), str(path)


@pytest.mark.parametrize("first", ["a", "b"])
@pytest.mark.parametrize("offset, status", [(-10, 0), (10, 1)])
def test_halves_just_inside_and_just_past_half_a_pitch(tmp_path, first, offset, status):
    # gates of 1 um: a pitch of 1 + 0.58 + 0.6 um, so the halves may lie 1.09 um apart
    second = "b" if first == "a" else "a"
    apart = 1090 + offset
    gates = [(first, (0, 0, 1000, 2000)), (second, (apart, 0, apart + 1000, 2000))]
    line, found = placement.check(*synthetic(tmp_path, gates))
    assert found == status, line


def test_unequal_halves_weigh_by_area(tmp_path):
    # one wide gate against two narrow ones about the same centre
    gates = [("a", (0, 0, 1000, 4000)), ("b", (-3000, 0, -2000, 2000)), ("b", (3000, 0, 4000, 2000))]
    line, found = placement.check(*synthetic(tmp_path, gates))
    assert found == 0, line
    gates[2] = ("b", (3000, 0, 4000, 6000))
    line, found = placement.check(*synthetic(tmp_path, gates))
    assert found == 1, line


def test_recorded_gate_missing_from_the_layout_is_undecided(tmp_path):
    gds, path = synthetic(tmp_path, [("a", (0, 0, 1000, 2000)), ("b", (2000, 0, 3000, 2000))])
    data = json.loads(open(path).read())
    data["resolved"]["gates"][1][2] = [9000, 0, 10000, 2000]
    open(path, "w").write(json.dumps(data))
    line, found = placement.check(gds, path)
    assert found == 2 and "not drawn" in line


@pytest.mark.parametrize("text", ["", "{", '{"resolved": {"kit": "sky130", "gates": [["a", 1]], "halves": [["a"], ["b"]]}}',
                                  '{"resolved": {"kit": "nokit", "gates": [], "halves": [[], []]}}'])
def test_missing_or_garbled_record_is_undecided(tmp_path, text):
    gds, path = synthetic(tmp_path, [("a", (0, 0, 1000, 2000)), ("b", (2000, 0, 3000, 2000))])
    if text:
        open(path, "w").write(text)
    else:
        import os
        os.remove(path)
    line, found = placement.check(gds, path)
    assert found == 2, line


def test_planted_tails_on_one_side_fail(lpf2_netlist, tmp_path, monkeypatch):
    def tails_apart(kit, nmos, pmos, chains, shape):
        n_rows, p_rows, halves = layout.cmfb_rows(kit, nmos, pmos, chains, ("single", 60))
        pieces = {label: layout.piece_of(label, chain) for label, chain in chains.items()}
        cut = {label: layout.folded(pieces[label], chains[label], 2) for label in ("ta", "tb")}
        # every part of TA on the left, every part of TB on the right, over the sense row
        tails = [[layout.run(kit, pmos, [cut["ta"][k], cut["tb"][k]], "vdd")] for k in range(2)]
        return n_rows, tails + p_rows[-1:], halves

    monkeypatch.setattr(layout, "RECIPES", (("_cmfb", tails_apart, layout.STRIP_SHAPES),) + layout.RECIPES)
    layout.write(lpf2_netlist, str(tmp_path), ["lpf2_cmfb1"])
    cell = tmp_path / "lpf2_cmfb1"
    line, found = placement.check(str(cell / "lpf2_cmfb1.gds"), str(cell / "lpf2_cmfb1.json"))
    assert found == 1, line


def test_planted_lpf2_gms_with_both_tail_rows_of_one_half_below_fails(lpf2_netlist, tmp_path, monkeypatch):
    def rows_apart(kit, nmos, pmos, chains):
        n_rows, p_rows, halves = layout.gms_rows(kit, nmos, pmos, chains)
        # TA and FKA in the lowest two rows, TB and FKB over them
        n_rows[1], n_rows[3] = n_rows[3], n_rows[1]
        return n_rows, p_rows, halves

    monkeypatch.setattr(layout, "RECIPES", (("_gms", rows_apart, ()),) + layout.RECIPES)
    layout.write(lpf2_netlist, str(tmp_path), ["lpf2_gms"])
    cell = tmp_path / "lpf2_gms"
    line, found = placement.check(str(cell / "lpf2_gms.gds"), str(cell / "lpf2_gms.json"))
    assert found == 1, line


def input_group_row(found, gap=1.9):
    """Width and height in um of Gm2, Gm1, Gm4 and Gm3 side by side, gap um apart."""
    large, small = found["lpf2_gm"], found["lpf2_gms"]
    return (2 * large["width_um"] + 2 * small["width_um"] + 3 * gap, max(large["height_um"], small["height_um"]))


def test_lpf2_gms_in_half_rows_stands_within_lpf2_gm_and_shrinks_their_group(lpf2_netlist, monkeypatch):
    kit = kits.load("sky130")
    text = open(lpf2_netlist).read()
    monkeypatch.setattr(layout, "RECIPES", (("_gms", layout.gms_rows, ()),) + layout.RECIPES)
    half = area.boxes(kit, text)
    monkeypatch.setattr(layout, "RECIPES", (("_gms", layout.gm_rows, ()),) + layout.RECIPES)
    unfolded = area.boxes(kit, text)
    assert half["lpf2_gms"]["height_um"] <= half["lpf2_gm"]["height_um"]
    assert half["lpf2_gm"]["box_um2"] == unfolded["lpf2_gm"]["box_um2"]
    width, height = input_group_row(half)
    width_before, height_before = input_group_row(unfolded)
    assert width * height < width_before * height_before


def test_drawn_small_stage_gives_the_smaller_block(lpf2_netlist, monkeypatch):
    """The small stage is drawn in its least box, and that arrangement also gives the smaller block."""
    kit = kits.load("sky130")
    text = open(lpf2_netlist).read()
    chosen = floorplan.floorplan(area.boxes(kit, text))["area_um2"]
    others = []
    for function in (layout.gms_rows, layout.gm_rows):
        monkeypatch.setattr(layout, "RECIPES", (("_gms", function, ()),) + layout.RECIPES)
        others.append(floorplan.floorplan(area.boxes(kit, text))["area_um2"])
    assert chosen == pytest.approx(min(others))


def test_planted_array_entries_side_by_side_fail(lpf2_netlist, tmp_path, monkeypatch):
    def side_by_side(counts, groups):
        # each entry's columns together on one side, where the real grid mirrors them about the centre
        rows_ = [["D"] * 6] + [["D", 1, 1, 0, 0, "D"] for _ in range(counts[0] // 2)] + [["D"] * 6]
        assert counts == [counts[0], counts[0]]
        return rows_

    monkeypatch.setattr(place, "centroid_grid", side_by_side)
    layout.write(lpf2_netlist, str(tmp_path), ["lpf2_c1"])
    cell = tmp_path / "lpf2_c1"
    line, found = placement.check(str(cell / "lpf2_c1.gds"), str(cell / "lpf2_c1.json"))
    assert found == 1, line


def test_series_strip_refused_on_a_kit_without_strip_types(tmp_path):
    from gold_tile.cells import rows
    from gold_tile.draw import magic as magic_
    kit = kits.load("sg13g2")
    device = kits.device(kit, "sg13_hv_nmos")
    script = magic_.Script(kit, "strip")
    with pytest.raises(kits.UsageError, match="not drawn for sg13_hv_nmos on kit sg13g2"):
        rows.draw_strip(script, kit, device, Piece("t", 2.0, (5.0, 5.0), ("a", None, "b"), "g"), 0, 0, rows.Pins())


def boxes_of(sizes):
    return {name: {"width_um": w, "height_um": h, "box_um2": w * h, "instances": 1, "devices": 1, "gate_um2": 1.0,
                   "ports": ["a", "b", "vss"], "kit": "sky130"} for name, (w, h) in sizes.items()}


def test_floorplan_places_every_cell_once_without_overlap():
    found = boxes_of({"lpf2_gm": (100, 50), "lpf2_gms": (50, 30), "lpf2_bias": (150, 40), "lpf2_mirror1": (200, 10),
                      "lpf2_cmfb1": (60, 20)})
    plan = floorplan.floorplan(found)
    space = floorplan.spacing("sky130")[0]
    names = [p[0] for p in plan["places"]]
    assert sorted(names) == sorted(["Gm1", "Gm2", "Gm3", "Gm4", "lpf2_bias", "lpf2_mirror1", "lpf2_cmfb1"])
    boxes = []
    for _, cell, x, y, turned in plan["places"]:
        w, h = found[cell]["width_um"], found[cell]["height_um"]
        w, h = (h, w) if turned else (w, h)
        assert x >= space - 1e-9 and y >= space - 1e-9
        assert x + w <= plan["width_um"] - space + 1e-6 and y + h <= plan["height_um"] - space + 1e-6
        boxes.append((x, y, x + w, y + h))
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            assert a[2] + space <= b[0] + 1e-6 or b[2] + space <= a[0] + 1e-6 \
                or a[3] + space <= b[1] + 1e-6 or b[3] + space <= a[1] + 1e-6
    assert plan["area_um2"] >= plan["cells_um2"]


@pytest.mark.parametrize("width, height, fits", [(80, 29.9, True), (80, 30.1, False), (105, 26.5, True),
                                                 (105, 26.7, False)])
def test_cell_under_an_array_only_where_its_room_holds_it(width, height, fits):
    # a room 110 x 30 um: an 80 um cell leaves room for its three nets beside it (two tracks of 0.5 um and
    # 1.9 um a side), a 105 um cell does not and stands over a channel of them, 3 x 0.5 + 1.9 um
    found = boxes_of({"lpf2_gm": (100, 50), "lpf2_c1": (120, 60), "lpf2_g1": (width, height)})
    found["lpf2_c1"]["free"] = (5.0, 110.0, 30.0, 25.0)
    plan = floorplan.floorplan(found)
    assert ("lpf2_g1" in plan["under"]) == fits


def test_gate_rows_prefer_their_own_node_in_either_order():
    for first, second in (("lpf2_c1", "lpf2_c2"), ("lpf2_c2", "lpf2_c1")):
        found = boxes_of({"lpf2_gm": (100, 50), first: (120, 60), second: (120, 60), "lpf2_g2": (80, 20)})
        for array in (first, second):
            found[array]["free"] = (5.0, 110.0, 30.0, 25.0)
        assert floorplan.floorplan(found)["under"]["lpf2_g2"][0] == "lpf2_c2"


def test_no_cell_under_an_array_that_shields_metal2():
    kit = kits.load("sky130")
    device = kit.CAPACITORS["cap_mim_m3_1"]
    assert area.free_under(kit, device, 14.0, [2, 2], [("a", "b"), ("b", "a")], 120.0, 60.0) is None


def test_array_of_an_unmeasured_device_is_refused():
    kit = kits.load("sky130")
    with pytest.raises(kits.UsageError, match="no array pitch of cap_mim_m3_1"):
        area.predict_array(kit, kit.CAPACITORS["cap_mim_m3_1"], 14.0, [2, 2], [("a", "b"), ("b", "a")])


@pytest.mark.parametrize("left_net, right_net", [("a", "b"), ("b", "a")])
def test_link_columns_keep_crossing_tracks_apart(left_net, right_net):
    # a left track of one net at the height of a right track of the other: the left net's column first
    order = layout.column_order({left_net: [1000]}, {right_net: [1200]}, ["a", "b"], 500)
    assert order == [left_net, right_net]


def test_link_columns_that_cannot_be_ordered_are_refused():
    with pytest.raises(layout.Crossing):
        layout.column_order({"a": [1000], "b": [3000]}, {"b": [1000], "a": [3000]}, ["a", "b"], 500)


@pytest.mark.parametrize("name", ["lpf2_mirror1", "lpf2_mirror2", "lpf2_cmfb1"])
def test_every_strip_shape_keeps_the_halves_about_one_centre(lpf2_netlist, name):
    """Every arrangement that the area model may rank first, its gates placed without drawing. The NMOS
    groups beside the PMOS groups move both halves' sinks alike, so the stacked groups stand for both."""
    kit = kits.load("sky130")
    sub = layout.parse(open(lpf2_netlist).read())[name]
    nmos, pmos = kits.device(kit, kit.LPF2["nmos"]), kits.device(kit, kit.LPF2["pmos"])
    models = {d.name: area.UnitModel(kit, d) for d in (nmos, pmos)}
    seen = set()
    for shape in layout.shapes(name):
        found = layout.recipe_rows(kit, nmos, pmos, sub, shape)
        if found is None or repr(found[:2]) in seen:
            continue
        seen.add(repr(found[:2]))
        n_rows, p_rows, halves = found
        groups = [(nmos, "vss", "ptap", c) for c in layout.chunks(kit, n_rows, "vss", models[nmos.name])]
        groups += [(pmos, "vdd", "ntap", c) for c in layout.chunks(kit, p_rows, "vdd", models[pmos.name])]
        _, drawn, _ = layout.arrange(kit, sub, groups, models, False)
        gates = [g for done, _ in drawn for g in done.gates]
        (xa, ya), (xb, yb) = (placement.centroid([(a, box) for label, a, box in gates if label in half])
                              for half in halves)
        shortest = min(box.width() for label, _, box in gates if label in halves[0] | halves[1]) / 1000
        assert max(abs(xa - xb), abs(ya - yb)) <= placement.limit(shortest), shape
    assert len(seen) > 2


@pytest.mark.parametrize("width, height, fits", [(100.0, 30.0, True), (100.01, 30.0, False), (40.0, 10.0, True),
                                                 (40.1, 10.0, False), (10.0, 40.0, True), (10.0, 40.1, False)])
def test_option_fits_just_inside_and_just_past_its_limits(width, height, fits):
    assert area.Option(None, False, width, height).fits == fits


def test_least_fitting_box_ranks_first_in_either_order():
    small = area.Option(("single", 40), False, 50.0, 20.0)
    large = area.Option(("single", 60), False, 60.0, 20.0)
    wide = area.Option(("single", 90), False, 120.0, 5.0)
    for order in ([small, large, wide], [wide, large, small]):
        assert sorted(order, key=area.rank) == [small, large, wide]


def test_sets_of_parts_come_out_equal_in_either_order():
    parts = [Piece("t", 1.0, (value,), ("a", "b"), "g") for value in (50.0, 40.0, 30.0, 20.0)]
    for order in (parts, parts[::-1]):
        sums = sorted(sum(order[j].lengths[0] for j in places) for places in layout.balanced(order, 75.0))
        assert sums == [70.0, 70.0]


@pytest.mark.parametrize("length, count", [(88.0, 5), (200.0, 2)])
def test_strips_fill_the_fewest_rows_no_longer_than_their_length(length, count):
    sub = layout.parse(open("tests/cases/lpf2_strips.spice").read())["lpf2_strips"]
    chains = layout.composites(sub.fets)
    pieces = [(layout.piece_of(label, chain), chain) for label, chain in chains.items()]
    found = layout.filled_rows(pieces, length)
    assert len(found) == count
    assert all(layout.run_length(row) <= length for row in found)
    gates = sorted(g for row in found for p in row for g in p.lengths)
    assert gates == sorted(g for p, _ in pieces for g in p.lengths)


def test_rows_longer_than_any_cut_allows_still_hold_every_gate():
    sub = layout.parse(open("tests/cases/lpf2_strips.spice").read())["lpf2_strips"]
    chains = layout.composites(sub.fets)
    found = layout.filled_rows([(layout.piece_of(label, chain), chain) for label, chain in chains.items()], 15.0)
    assert sum(len(p.lengths) for row in found for p in row) == 18
    assert max(layout.run_length(row) for row in found) > 15.0


@pytest.mark.parametrize("reverse", [False, True])
def test_a_body_net_is_linked_only_where_another_group_uses_it(reverse):
    def group_of(label, net, body):
        return [[[Piece(label, 2.0, (1.0,), (net, "vss"), "g")]]], body

    n_rings = [group_of("a", "x", "vss"), group_of("b", "y", "vss")]
    n_and_p = [group_of("a", "x", "vss"), group_of("c", "x", "vdd")]
    if reverse:
        n_rings, n_and_p = n_rings[::-1], n_and_p[::-1]
    assert layout.shared_nets(n_rings) == ["g"]
    assert layout.shared_nets(n_and_p) == ["g", "vss", "x"]


def test_linked_net_in_two_rows_takes_no_jog():
    from gold_tile.cells import rows
    from gold_tile.draw import magic as magic_
    kit = kits.load("sky130")
    device = kits.device(kit, "nfet_01v8_lvt")
    model = area.UnitModel(kit, device)
    group_rows = [[[Piece("a", 2.0, (1.0,), ("x", "vss"), "g")]], [[Piece("b", 2.0, (1.0,), ("x", "vss"), "g")]]]
    widths = [rows.group(magic_.Script(kit, "t"), kit, device, group_rows, "vss", "ptap", probes=model,
                         links=links).outer.width() for links in ((), ("x",), ("x", "g"))]
    pitch = kit.RULES["bus_pitch"]
    assert widths[0] - widths[1] == pitch
    assert widths[1] - widths[2] == pitch + kit.RULES["via1"]


def test_a_lone_pair_has_no_twin_rows(lpf2_netlist):
    kit = kits.load("sky130")
    sub = layout.parse(open(lpf2_netlist).read())["lpf2_cmfb1"]
    nmos, pmos = kits.device(kit, kit.LPF2["nmos"]), kits.device(kit, kit.LPF2["pmos"])
    assert layout.recipe_rows(kit, nmos, pmos, sub, ("twin", 60)) is None
    assert layout.recipe_rows(kit, nmos, pmos, sub, ("single", 60)) is not None


def test_a_recipe_with_no_arrangement_is_refused(monkeypatch):
    sub = layout.parse(COMPOSITE.replace("cell", "x_mirror"))["x_mirror"]
    monkeypatch.setattr(layout, "RECIPES", (("_mirror", lambda *args: None, (("single", 60),)),))
    with pytest.raises(ValueError, match="offers no arrangement"):
        area.options(kits.load("sky130"), sub)


def stage_devices(netlist_text, name):
    kit = kits.load("sky130")
    sub = layout.parse(netlist_text)[name]
    models = {layout.polarity(kit, f.model): f.model.lower() for f in sub.fets}
    devices = {k: next(d for d in kit.DEVICES.values() if d.model.lower() == m) for k, m in models.items()}
    return kit, sub, devices


def test_recipe_places_every_device(lpf2_netlist):
    kit, sub, devices = stage_devices(open(lpf2_netlist).read(), "lpf2_gm")
    assert layout.recipe_rows(kit, devices["n"], devices["p"], sub, None)


@pytest.mark.parametrize("width", [0.42, 5.0])
def test_device_outside_the_recipe_is_refused(lpf2_netlist, width):
    # a device that no recipe row takes, small or large, must not vanish from the drawing
    text = open(lpf2_netlist).read()
    start = text.index(".subckt lpf2_gm ")
    end = text.index(".ends", start)
    extra = f"Xq2 vss nb vss vss sky130_fd_pr__nfet_01v8_lvt W={width} L=0.5 nf=1\n"
    kit, sub, devices = stage_devices(text[:end] + extra + text[end:], "lpf2_gm")
    with pytest.raises(ValueError, match="nb at L 0.5 um \\(0.00 of"):
        layout.recipe_rows(kit, devices["n"], devices["p"], sub, None)
