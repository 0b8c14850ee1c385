import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from gold_tile.checks import routes

ROOT = pathlib.Path(__file__).parent.parent
WIDTH = 0.3
VIA = 0.2


def run(x, y, length, detour=0.0):
    """A straight run to the right, or one with a jog of the given height (negative goes down)."""
    if not detour:
        return [(x, y), (x + length, y)]
    return [(x, y), (x + 8, y), (x + 8, y + detour), (x + 18, y + detour), (x + 18, y), (x + length, y)]


def insert_path(cell, layer, points):
    cell.shapes(cell.layout().layer(*routes.METALS[layer])).insert(
        db.DPath([db.DPoint(x, y) for x, y in points], WIDTH))


def insert_via(cell, name, x, y):
    spec = routes.VIAS[name][0]
    box = db.DBox(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    cell.shapes(cell.layout().layer(*spec)).insert(box)


def insert_label(cell, layer, name, x, y, purpose=5):
    cell.shapes(cell.layout().layer(routes.METALS[layer][0], purpose)).insert(db.DText(name, x, y))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("TOP")


def draw_net(cell, name, x, y, detour=0.0, up=30.0):
    """40 um on met3 to the right, then via3 and up on met4."""
    insert_path(cell, "met3", run(x, y, 40, detour))
    insert_via(cell, "via3", x + 40, y)
    insert_path(cell, "met4", [(x + 40, y), (x + 40, y + up)])
    insert_label(cell, "met3", name, x + 1, y)


def pair_gds(path, detour_a=0.0, detour_b=0.0):
    layout, top = new_layout()
    draw_net(top, "a", 0, 0, detour_a)
    draw_net(top, "b", 2, -2, -detour_b)
    layout.write(str(path))
    return path


def detour_for(ratio):
    """The jog height that makes a 40 um run longer by the ratio of the longer, on the 1 nm grid."""
    return round((40 / (1 - ratio) - 40) / 2, 3)


# lengths and judge

def test_equal_pair_passes(tmp_path):
    found = routes.lengths(pair_gds(tmp_path / "pair.gds"))
    assert found["a"] == pytest.approx({"met3": 40.0, "met4": 30.0})
    assert found["b"] == pytest.approx(found["a"])
    assert routes.judge(found, [("a", "b")]) == []


@pytest.mark.parametrize("ratio, fails", [(0.051, True), (0.049, False)])
def test_detour_at_the_tolerance(tmp_path, ratio, fails):
    found = routes.lengths(pair_gds(tmp_path / "pair.gds", detour_b=detour_for(ratio)))
    failures = routes.judge(found, [("a", "b")])
    if fails:
        [(pair, layer, a, b, measured)] = failures
        assert (pair, layer, a) == (("a", "b"), "met3", pytest.approx(40.0))
        assert measured == pytest.approx(ratio, abs=5e-4)
    else:
        assert failures == []


@pytest.mark.parametrize("detours", [(2.0, 0.0), (0.0, 2.0)])
def test_unequal_in_either_order_fails(tmp_path, detours):
    found = routes.lengths(pair_gds(tmp_path / "pair.gds", *detours))
    [(_, layer, a, b, _)] = routes.judge(found, [("a", "b")])
    assert layer == "met3"
    assert abs(a - b) == pytest.approx(4.0)


def test_pair_on_different_layers_fails(tmp_path):
    layout, top = new_layout()
    insert_path(top, "met3", run(0, 0, 40))
    insert_label(top, "met3", "a", 1, 0)
    insert_path(top, "met4", run(0, -2, 40))
    insert_label(top, "met4", "b", 1, -2, purpose=16)
    layout.write(str(tmp_path / "layers.gds"))
    failures = routes.judge(routes.lengths(tmp_path / "layers.gds"), [("a", "b")])
    assert [(layer, a, b, ratio) for _, layer, a, b, ratio in failures] == [
        ("met3", pytest.approx(40.0), 0.0, 1.0), ("met4", 0.0, pytest.approx(40.0), 1.0)]


def test_missing_net_fails(tmp_path):
    found = routes.lengths(pair_gds(tmp_path / "pair.gds"))
    assert routes.judge(found, [("a", "c")]) == [(("a", "c"), None, pytest.approx(70.0), None, None)]
    assert routes.judge({}, [("a", "b")]) == [(("a", "b"), None, None, None, None)]


def test_subcell_shapes_are_not_counted(tmp_path):
    layout, top = new_layout()
    draw_net(top, "a", 0, 0)
    draw_net(top, "b", 2, -2)
    extra = layout.create_cell("EXTRA")
    insert_path(extra, "met3", run(42, -2, 10))
    insert_via(extra, "via3", 20, 0)
    insert_path(extra, "met4", [(20, 0), (20, 10)])
    top.insert(db.DCellInstArray(extra.cell_index(), db.DTrans()))
    layout.write(str(tmp_path / "sub.gds"))
    found = routes.lengths(tmp_path / "sub.gds")
    assert found["b"] == pytest.approx({"met3": 40.0, "met4": 30.0})
    assert routes.judge(found, [("a", "b")]) == []


def test_pieces_with_one_label_are_summed(tmp_path):
    layout, top = new_layout()
    for x in (0, 25):
        insert_path(top, "met3", run(x, 0, 20))
        insert_label(top, "met3", "a", x + 1, 0)
    insert_path(top, "met3", run(0, -2, 40))
    insert_label(top, "met3", "b", 1, -2)
    layout.write(str(tmp_path / "pieces.gds"))
    found = routes.lengths(tmp_path / "pieces.gds")
    assert found["a"] == pytest.approx({"met3": 40.0})
    assert routes.judge(found, [("a", "b")]) == []


# unusable layouts

def test_label_without_metal_is_an_error(tmp_path):
    layout, top = new_layout()
    draw_net(top, "a", 0, 0)
    insert_label(top, "met4", "b", 10, -5)
    layout.write(str(tmp_path / "stray.gds"))
    with pytest.raises(routes.RouteError, match="label 'b' on 71/5 .* has no met4 under it"):
        routes.lengths(tmp_path / "stray.gds")


def test_two_labels_on_one_piece_is_an_error(tmp_path):
    layout, top = new_layout()
    draw_net(top, "a", 0, 0)
    insert_label(top, "met4", "b", 40, 10)
    layout.write(str(tmp_path / "short.gds"))
    with pytest.raises(routes.RouteError, match="labels a and b name one connected piece"):
        routes.lengths(tmp_path / "short.gds")


def test_no_routing_layers_is_an_error(tmp_path):
    layout, top = new_layout()
    top.shapes(layout.layer(66, 20)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "poly.gds"))
    with pytest.raises(routes.RouteError, match="draws nothing on met1 to met5"):
        routes.lengths(tmp_path / "poly.gds")


# command line

def test_command_passes(tmp_path):
    path = pair_gds(tmp_path / "pair.gds")
    done = subprocess.run([sys.executable, "-m", "gold_tile.checks.routes", str(path), "--pair", "a,b"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["a/b met3 40.00 um 40.00 um 0.0%", "a/b met4 30.00 um 30.00 um 0.0%",
                                        "routes: PASS"]


def test_command_fails(tmp_path, capsys):
    path = pair_gds(tmp_path / "pair.gds", detour_b=detour_for(0.051))
    assert routes.main([str(path), "--pair", "a,b", "--pair", "b,c"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "a/b met3 40.00 um 42.15 um 5.1% FAIL"
    assert lines[2] == "b/c c not in the GDS FAIL"
    assert lines[-1] == "routes: FAIL (2 of 3)"
    assert routes.main([str(path), "--pair", "a,b", "--tolerance", "0.06"]) == 0


@pytest.mark.parametrize("content", [None, b"not a layout\n", b"\x00\x06\x00\x02\x02\x58garbage"])
def test_bad_file_gives_one_line(tmp_path, capfd, content):
    path = tmp_path / "bad.gds"
    if content is not None:
        path.write_bytes(content)
    assert routes.main([str(path), "--pair", "a,b"]) == 2
    out, err = capfd.readouterr()
    assert out == "" and len(err.splitlines()) == 1 and "bad.gds" in err


@pytest.mark.parametrize("argument, value", [("--pair", "a"), ("--pair", "a,b,c"), ("--pair", "a,a"),
                                             ("--pair", "a,"), ("--tolerance", "0"), ("--tolerance", "1"),
                                             ("--tolerance", "nan"), ("--tolerance", "five"),
                                             ("--width", "0"), ("--width", "-0.5"), ("--width", "wide")])
def test_bad_value_gives_one_line(tmp_path, capsys, argument, value):
    path = pair_gds(tmp_path / "pair.gds")
    extra = [] if argument == "--pair" else ["--pair", "a,b"]
    assert routes.main([str(path), f"{argument}={value}", *extra]) == 2
    out, err = capsys.readouterr()
    assert out == "" and len(err.splitlines()) == 1
    assert f"'{value}'" in err and "accepted" in err


def test_width_scales_the_lengths(tmp_path, capsys):
    path = pair_gds(tmp_path / "pair.gds")
    assert routes.main([str(path), "--pair", "a,b"]) == 0
    narrow = capsys.readouterr().out.splitlines()[0]
    assert routes.main([str(path), "--pair", "a,b", "--width", "0.6"]) == 0
    wide = capsys.readouterr().out.splitlines()[0]
    assert float(narrow.split()[2]) == pytest.approx(2 * float(wide.split()[2]))
