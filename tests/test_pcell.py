import klayout.db as kdb
import pytest

from gold_tile.draw import magic, pcell
from gold_tile.kits import sg13g2

ACTIV, GATPOLY, CONT, METAL1, EXTBLOCK = (1, 0), (5, 0), (6, 0), (8, 0), (111, 0)


def areas(path):
    """(layer, datatype) -> merged area in dbu^2 over the flattened top cell."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        region = kdb.Region(top.begin_shapes_rec(index))
        texts = kdb.Texts(top.begin_shapes_rec(index))
        if not region.is_empty() or not texts.is_empty():
            info = layout.get_info(index)
            found[(info.layer, info.datatype)] = region.merged().area()
    return found


def test_magic_draws_the_mos_unit(tmp_path):
    script = magic.Script(sg13g2, "nmos_unit")
    script.draw_here(sg13g2.DEVICES["sg13_lv_nmos"].generator, {"w": 2, "l": 1, "nf": 1, "guard": 0})
    (tmp_path / "nmos_unit.tcl").write_text(script.finish(lef=False))
    magic.run(sg13g2, "nmos_unit.tcl", str(tmp_path), timeout=120)

    drawn = areas(tmp_path / "nmos_unit.gds")
    for layer in (ACTIV, GATPOLY, CONT, METAL1):
        assert drawn.get(layer), f"{layer} missing from Magic's nmos unit"


def test_magic_keeps_every_layer_of_the_rppd(tmp_path):
    layers = pcell.draw("rppd", {"w": "0.5u", "l": "2u"}, tmp_path / "rppd_fb.gds", "rppd_fb")
    assert EXTBLOCK in layers

    script = magic.Script(sg13g2, "fb_top")
    script.lines += pcell.magic_read_lines(tmp_path / "rppd_fb.gds")
    script.box(0, 0, 0, 0)
    script.lines.append("getcell rppd_fb")
    (tmp_path / "fb_top.tcl").write_text(script.finish(lef=False))
    magic.run(sg13g2, "fb_top.tcl", str(tmp_path), timeout=120)

    drawn = areas(tmp_path / "rppd_fb.gds")
    written = areas(tmp_path / "fb_top.gds")
    assert set(drawn) == set(layers)
    lost = sorted(set(drawn) - set(written))
    assert not lost, f"Magic's GDS lost {lost}"
    for layer, area in drawn.items():
        assert written[layer] == area, f"{layer} changed area in Magic's GDS"


@pytest.mark.parametrize("device", sorted(sg13g2.FALLBACK))
def test_every_fallback_device_draws(tmp_path, device):
    layers = pcell.draw(device, {}, tmp_path / "unit.gds", "unit")
    assert CONT in layers
    assert set(areas(tmp_path / "unit.gds")) == set(layers)


REFUSED = [
    ("rppd", {"w": "0.5u", "l": "2u", "b": "2", "ps": "0.4u"}, ["b=2", "ps=0.4u"]),
    ("nmos", {"w": "0.55u", "l": "0.13u", "ng": "2"}, ["w=0.55u", "275 nm"]),
    ("rhigh", {"w": "0.5u", "l": "2u", "NumberOfSegments": 2, "SegmentSpacing": "0.5u"},
     ["SegmentSpacing=0.5u", "overlap"]),
    ("rppd", {"w": 0.5}, ["w", "string"]),
    ("rppd", {"w": "0.3u"}, ["Width < 0.5"]),
    ("rppd", {"width": "1u"}, ["width"]),
    ("nodevice", {}, ["nodevice"]),
]


@pytest.mark.parametrize("device, params, named", REFUSED,
                         ids=[f"{d}-{'-'.join(p) or 'none'}" for d, p, _ in REFUSED])
def test_refused_values_raise_and_write_nothing(tmp_path, device, params, named):
    out = tmp_path / "refused.gds"
    with pytest.raises(pcell.PCellError) as caught:
        pcell.draw(device, params, out, "refused")
    message = str(caught.value)
    for word in [device] + named:
        assert word in message
    assert not out.exists()


@pytest.mark.parametrize("name, values, refused", [
    ("nmos", {"w": "0.295u", "ng": "1"}, True),
    ("nmos", {"w": "0.15u", "ng": "1"}, False),
    ("nmos", {"w": "0.305u", "ng": "1"}, False),
    ("pmosHV", {"w": "0.55u", "ng": "2"}, True),
    ("nmos", {"w": "0.6u", "ng": "2"}, False),
    ("rppd", {"b": "0", "ps": "0.4u"}, False),
    ("rppd", {"b": "1", "ps": "0.4u"}, False),
    ("rppd", {"b": "2", "ps": "0.39u"}, False),
    ("rppd", {"b": "4", "ps": "500n"}, True),
])
def test_refusal_edges(name, values, refused):
    assert bool(pcell.refusal(name, values)) == refused


def test_magic_read_lines_need_the_file(tmp_path):
    with pytest.raises(pcell.PCellError, match="missing.gds"):
        pcell.magic_read_lines(tmp_path / "missing.gds")
