"""A cap_mim_m3_2 array of plate-swapped entries leaves metal1 and metal2 free under its MIM extent."""

import shutil

import klayout.db as db
import pytest

from gold_tile import cli, kits
from gold_tile.cells import caparray

# sky130's GDS layers: metal1 to metal3 and cap_mim_m3_2's MIM
LAYERS = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "capm2": (97, 44)}


def faults(path):
    """Metal1 or metal2 inside the MIM extent (the bounding box of every MIM shape, dummies included),
    and metal3 missing from it. A drawing without a MIM cannot be judged and is refused."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    mim = region("capm2")
    if mim.is_empty():
        raise ValueError(f"{path}: no MIM shape on {LAYERS['capm2']}")
    extent = db.Region(mim.bbox())
    found = [f"{name} inside the MIM extent" for name in ("met1", "met2") if not (region(name) & extent).is_empty()]
    if not (extent - region("met3")).is_empty():
        found.append("met3 missing from the MIM extent")
    return found


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    out = tmp_path_factory.mktemp("m3_2") / "pair"
    argv = ["caparray", "--kit", "sky130", "--dev", "cap_mim_m3_2", "--units", "2,2", "--nets", "a:b,b:a",
            "-o", str(out)]
    assert cli.main(argv) == 0
    return out / "pair.gds"


def planted(source, target, change):
    """A flat copy of the drawing with change(layout, top) applied."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    change(layout, top)
    layout.write(str(target))
    return target


def extent_of(path):
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*LAYERS["capm2"]))).bbox()


def test_swapped_pair_leaves_metal1_and_metal2_free(swapped):
    assert faults(swapped) == []


# a metal rectangle 5 nm into the extent's left edge, and one that only touches it from outside
@pytest.mark.parametrize("name, reach, found", [("met2", 5, ["met2 inside the MIM extent"]), ("met2", 0, []),
                                                ("met1", 5, ["met1 inside the MIM extent"])])
def test_planted_metal_at_the_extent_edge(swapped, tmp_path, name, reach, found):
    edge = extent_of(swapped)

    def add(layout, top):
        y = edge.center().y
        top.shapes(layout.layer(*LAYERS[name])).insert(db.Box(edge.left - 1000, y, edge.left + reach, y + 200))

    assert faults(planted(swapped, tmp_path / "planted.gds", add)) == found


def test_planted_hole_in_the_shield_fails(swapped, tmp_path):
    edge = extent_of(swapped)

    def hole(layout, top):
        index = layout.layer(*LAYERS["met3"])
        shield = db.Region(top.shapes(index)) - db.Region(db.Box(edge.center(), edge.center()).enlarged(100, 100))
        top.shapes(index).clear()
        top.shapes(index).insert(shield)

    assert faults(planted(swapped, tmp_path / "holed.gds", hole)) == ["met3 missing from the MIM extent"]


# the shield cut back to the extent's left edge, and 5 nm past it
@pytest.mark.parametrize("cut, found", [(0, []), (5, ["met3 missing from the MIM extent"])])
def test_shield_cut_back_to_the_extent_edge(swapped, tmp_path, cut, found):
    edge = extent_of(swapped)

    def trim(layout, top):
        index = layout.layer(*LAYERS["met3"])
        shield = db.Region(top.shapes(index)) - db.Region(db.Box(edge.left - 10000, edge.bottom - 10000,
                                                                 edge.left + cut, edge.top + 10000))
        top.shapes(index).clear()
        top.shapes(index).insert(shield)

    assert faults(planted(swapped, tmp_path / "trimmed.gds", trim)) == found


def test_array_of_other_nets_keeps_its_metal2_tracks(tmp_path):
    out = tmp_path / "cap2"
    assert cli.main(["caparray", "--kit", "sky130", "--dev", "cap_mim_m3_2", "--units", "1,1", "-o", str(out)]) == 0
    assert faults(out / "cap2.gds") == ["met2 inside the MIM extent", "met3 missing from the MIM extent"]


def test_drawing_without_a_mim_is_refused(swapped, tmp_path):
    def strip_mim(layout, top):
        top.shapes(layout.layer(*LAYERS["capm2"])).clear()

    with pytest.raises(ValueError, match="no MIM shape"):
        faults(planted(swapped, tmp_path / "bare.gds", strip_mim))


def test_missing_or_garbled_drawing_is_refused(swapped, tmp_path):
    with pytest.raises(RuntimeError):
        faults(tmp_path / "missing.gds")
    garbled = tmp_path / "garbled.gds"
    shutil.copy(swapped, garbled)
    garbled.write_bytes(garbled.read_bytes()[:200])
    with pytest.raises(RuntimeError):
        faults(garbled)


@pytest.mark.parametrize("nets, expected", [([("a", "b"), ("b", "a")], True), ([("top", "bd"), ("top", "b0")], False),
                                            ([("a", "x"), ("b", "y")], False)])
def test_only_swapped_entries_are_wired_on_the_plates_metals(nets, expected):
    kit = kits.load("sky130")
    assert caparray.plates_only(kit.CAPACITORS["cap_mim_m3_2"], nets) == expected
    assert not caparray.plates_only(kit.CAPACITORS["cap_mim_m3_1"], nets)
