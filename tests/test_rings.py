import gzip
import importlib.util
import pathlib
import shutil
import subprocess
import sys
from types import SimpleNamespace

import pytest

from gold_tile.checks import rings
from gold_tile.kits import sky130

HERE = pathlib.Path(__file__).parent
ROOT = HERE.parent


def load_drawer():
    spec = importlib.util.spec_from_file_location("draw_rings", HERE / "cases" / "draw_rings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def drawn(tmp_path_factory, kit):
    folder = tmp_path_factory.mktemp(f"rings_{kit}")
    return SimpleNamespace(folder=folder, places=load_drawer().draw(str(folder), kit), kit=kit)


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def cases(tmp_path_factory, request):
    return drawn(tmp_path_factory, request.param)


@pytest.fixture(scope="module")
def sky130_cases(tmp_path_factory):
    return drawn(tmp_path_factory, "sky130")


def place(box):
    x1, y1, x2, y2 = box
    return f"({x1:.3f}, {y1:.3f})-({x2:.3f}, {y2:.3f}) um"


def run(cases, cell, name="rings.gds", kit=None):
    result = rings.check(cases.folder / name, cell, kit)
    return result, cases.places[name].get(cell)


def line_at(result, box):
    found = [text for text in result.lines if place(box) in text]
    assert len(found) == 1, result.lines
    return found[0]


# passing cells

@pytest.mark.parametrize("cell", ["GOOD", "SKIP2", "PMOS", "STACK_NEAR"])
def test_passes(cases, cell):
    result, boxes = run(cases, cell)
    assert result.ok and result.status == 0, result.lines
    assert len(result.groups) == 1
    text = line_at(result, boxes[0] if cell != "STACK_NEAR" else (*boxes[0][:2], *boxes[1][2:]))
    assert "ring: ok | dummies: ok | pass" in text


# failing cells

@pytest.mark.parametrize("cell, ring, dummies", [
    ("GAP", "guard ring missing (no closed ptap ring", "ok"),
    ("WRONG_TAP", "guard ring missing (no closed ptap ring", "ok"),
    ("BARE_SIDE", "guard ring missing (no licon for over 1 um at (-1.300, -1.065)", "ok"),
    ("SKIP3", "guard ring missing (no licon for over 1 um", "ok"),
    ("MET1_BREAK", "guard ring missing (met1 not closed", "ok"),
    ("PMOS_SPLIT_WELL", "guard ring missing (ntap ring not in the group's nwell", "ok"),
    ("NO_LEFT_DUMMY", "ok", "dummy missing (row y 0.000..1.000: left)"),
    ("NO_RIGHT_DUMMY", "ok", "dummy missing (row y 0.000..1.000: right)"),
])
def test_fails(cases, cell, ring, dummies):
    result, boxes = run(cases, cell)
    assert not result.ok and result.status == 1
    text = line_at(result, boxes[0])
    assert f"ring: {ring}" in text and f"dummies: {dummies} |" in text
    assert text.endswith("FAIL")


def test_upper_row_dummy(cases):
    result, boxes = run(cases, "STACK_UPPER_NO_RIGHT")
    assert result.status == 1 and len(result.groups) == 1
    assert result.groups[0].dummies == "dummy missing (row y 2.400..3.400: right)"


@pytest.mark.parametrize("cell, verdicts", [
    ("BLOCK_LEFT_OWN", ["pass", "FAIL"]),
    ("BLOCK_RIGHT_OWN", ["FAIL", "pass"]),
    pytest.param("BLOCK_NONE_OWN", ["FAIL", "FAIL"], marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: two groups 4 um apart that both lost their rings merge into one group, "
        "which the shared ring then holds alone"))),
    ("BLOCK_NONE_OWN_FAR", ["FAIL", "FAIL"]),
    ("STACK_FAR", ["FAIL", "FAIL"]),
    ("NMOS_RING_HOLDS_PMOS", ["FAIL", "pass"]),
])
def test_shared_ring(cases, cell, verdicts):
    result, boxes = run(cases, cell)
    assert result.status == (0 if "FAIL" not in verdicts else 1)
    assert len(result.groups) == 2
    for box, verdict in zip(boxes, verdicts):
        text = line_at(result, box)
        assert text.endswith(verdict)
        assert ("guard ring missing" in text) == (verdict == "FAIL")


def test_kinds(cases):
    result, _ = run(cases, "NMOS_RING_HOLDS_PMOS")
    assert [g.kind for g in result.groups] == ["nmos", "pmos"]


def test_gate_of_no_kind(sky130_cases):
    result, _ = run(sky130_cases, "NO_IMPLANT")
    assert result.status == 1 and not result.groups
    assert "4 gates of no known kind" in result.lines[0]


# kit without li and mcon

@pytest.mark.parametrize("cell, status, text", [
    ("GOOD", 0, "ring: ok | dummies: ok"),
    ("NO_LEFT_DUMMY", 1, "dummy missing"),
    ("BARE_SIDE", 1, "guard ring missing (no licon"),
])
def test_kit_without_li(sky130_cases, cell, status, text):
    kit = SimpleNamespace(NAME="direct", GDS=dict(sky130.GDS, li=None, mcon=None))
    result, boxes = run(sky130_cases, cell, "direct.gds", kit)
    assert result.status == status
    assert text in line_at(result, boxes[0])


# unusable input

@pytest.mark.parametrize("name, cell, kit, reason", [
    ("missing.gds", "GOOD", None, "no such file"),
    ("not_gds.gds", "GOOD", None, "not a GDS file"),
    ("rings.gds", "NOPE", None, "cell 'NOPE' is not in"),
    ("rings.gds", None, None, "several top cells"),
    ("rings.gds", "NO_GATES", None, "no gates (and no capacitor array) in cell NO_GATES"),
    ("rings.gds", "NO_GATES", "own", "no gates (and no capacitor array) in cell NO_GATES"),
    ("rings.gds", "EMPTY", None, "no gates"),
    ("rings.gds", "GOOD", "nokit", "unknown kit 'nokit'"),
])
def test_unusable(cases, name, cell, kit, reason):
    kit = cases.kit if kit == "own" else kit
    result = rings.check(cases.folder / name, cell, kit)
    assert not result.ok and result.status == 2
    assert reason in result.error
    assert not result.lines


def test_gzip(cases, tmp_path):
    folder = cases.folder
    packed = tmp_path / "rings.gds.gz"
    with open(folder / "rings.gds", "rb") as src, gzip.open(packed, "wb") as dst:
        shutil.copyfileobj(src, dst)
    assert rings.check(packed, "GOOD").ok


# command line

def test_main(cases, capsys):
    folder, places = cases.folder, cases.places
    assert rings.main([str(folder / "rings.gds"), "--cell", "GOOD"]) == 0
    assert rings.main([str(folder / "rings.gds"), "--cell", "NO_LEFT_DUMMY", "--kit", cases.kit]) == 1
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 2 and out[0].endswith("pass")
    assert "dummy missing" in out[1] and place(places["rings.gds"]["NO_LEFT_DUMMY"][0]) in out[1]


@pytest.mark.parametrize("argv, reason", [
    (["missing.gds"], "no such file"),
    (["rings.gds", "--cell", "GOOD", "--kit", "nokit"], "unknown kit 'nokit'"),
    ([], "name a GDS file or a --config"),
    (["--config", "missing.toml"], "cannot read configuration"),
])
def test_main_unusable(cases, capsys, argv, reason):
    folder = cases.folder
    argv = [str(folder / a) if a.endswith(".gds") else a for a in argv]
    assert rings.main(argv) == 2
    captured = capsys.readouterr()
    assert reason in captured.err and not captured.out


def test_module_run(cases):
    folder, places = cases.folder, cases.places
    run_ = subprocess.run([sys.executable, "-m", "gold_tile.checks.rings", str(folder / "rings.gds"),
                           "--cell", "GAP"], cwd=ROOT, capture_output=True, text=True)
    assert run_.returncode == 1
    assert "guard ring missing" in run_.stdout
    assert place(places["rings.gds"]["GAP"][0]) in run_.stdout


# capacitor arrays

DEVICES = {"cap_mim_m3_1": "sky130", "cap_mim_m3_2": "sky130", "cap_cmim": "sg13g2"}


@pytest.fixture(scope="module")
def kit_arrays(tmp_path_factory):
    drawer = load_drawer()
    found = {}
    for kit in sorted(set(DEVICES.values())):
        folder = tmp_path_factory.mktemp(f"arrays_{kit}")
        found[kit] = SimpleNamespace(folder=folder, places=drawer.draw_arrays(str(folder), kit), kit=kit)
    return found


@pytest.fixture(params=sorted(DEVICES))
def arrays(kit_arrays, request):
    drawn_ = kit_arrays[DEVICES[request.param]]
    return SimpleNamespace(folder=drawn_.folder, places=drawn_.places, kit=drawn_.kit, device=request.param)


def run_array(arrays, cell, kit=None):
    name = f"{arrays.device}.gds"
    return rings.check(arrays.folder / name, cell, kit), arrays.places[name][cell]


@pytest.mark.parametrize("cell", ["CLEAN", "SHORTED", "MIXED", "MIXED_IN_BLOCK_RING"])
def test_array_passes(arrays, cell):
    result, boxes = run_array(arrays, cell)
    assert result.ok and result.status == 0, result.lines
    assert len(result.groups) == len(boxes)
    text = line_at(result, boxes[0])
    assert f" {arrays.device} " in text and text.endswith("ring: ok | dummies: ok | pass")


@pytest.mark.parametrize("cell, fault", [
    ("NO_LEFT", "left column 1 row 3 at (1.000, 11.000) um: no unit"),
    ("NO_RIGHT", "right column 4 row 2 at (16.000, 6.000) um: no unit"),
    ("NO_BOTTOM", "bottom column 3 row 1 at (11.000, 1.000) um: no unit"),
    ("NO_TOP", "top column 2 row 4 at (6.000, 16.000) um: no unit"),
    ("NO_CORNER", "bottom left column 1 row 1 at (1.000, 1.000) um: no unit"),
    ("TOP_OPEN", "left column 1 row 2 at (1.000, 6.000) um: top plate not grounded"),
    ("TOP_NO_CONTACT", "right column 4 row 3 at (16.000, 11.000) um: top plate not grounded"),
    ("BOTTOM_OPEN", "top column 3 row 4 at (11.000, 16.000) um: bottom plate not grounded"),
    ("OTHER_CONTACT", "right column 4 row 2 at (16.000, 6.000) um: bottom plate not grounded"),
    ("BOTH_OPEN", "bottom column 2 row 1 at (6.000, 1.000) um: top and bottom plates not grounded"),
])
def test_array_dummy_missing(arrays, cell, fault):
    result, boxes = run_array(arrays, cell)
    assert result.status == 1 and len(result.groups) == 1
    group = result.groups[0]
    assert group.ring == "ok"
    assert group.dummies == f"dummy missing ({fault})"
    assert line_at(result, boxes[0]).endswith("FAIL")


@pytest.mark.parametrize("cell, ring, dummies", [
    ("RING_GAP", "guard ring missing (no closed ptap ring around it)", "not checked"),
    ("NO_RING", "guard ring missing (no closed ptap ring around it)", "not checked"),
    ("NTAP_RING", "guard ring missing (no closed ptap ring around it)", "not checked"),
    ("RING_MET1_BREAK", "guard ring missing (met1 not closed around the ring)", "ok"),
])
def test_array_ring(arrays, cell, ring, dummies):
    result, boxes = run_array(arrays, cell)
    assert result.status == 1 and len(result.groups) == 1
    group = result.groups[0]
    assert group.ring == ring and group.dummies.startswith(dummies)
    assert line_at(result, boxes[0]).endswith("FAIL")


@pytest.mark.parametrize("cell, verdicts", [
    ("MIXED_ARRAY_GAP", ["FAIL", "pass"]),
    ("ROW_IN_ARRAY_RING", ["FAIL", "pass"]),
])
def test_array_beside_mos(arrays, cell, verdicts):
    result, boxes = run_array(arrays, cell)
    assert result.status == 1
    assert [g.kind for g in result.groups] == [arrays.device, "nmos"]
    for box, verdict in zip(boxes, verdicts):
        assert line_at(result, box).endswith(verdict)
    assert result.groups[0].ring.startswith("guard ring missing")


def test_array_over_a_ringed_row_passes(arrays):
    result, boxes = run_array(arrays, "ARRAY_OVER_ROW")
    assert result.ok, result.lines
    assert [g.kind for g in result.groups] == [arrays.device, "nmos"]
    for box in boxes:
        assert line_at(result, box).endswith("ring: ok | dummies: ok | pass")


@pytest.mark.parametrize("cell", ["ARRAY_OVER_ROW_RING_GAP", "ARRAY_OVER_BARE_ROW"])
def test_row_under_an_array_without_its_own_ring_fails(arrays, cell):
    result, boxes = run_array(arrays, cell)
    assert result.status == 1
    assert [g.kind for g in result.groups] == [arrays.device, "nmos"]
    assert line_at(result, boxes[0]).endswith("pass")
    assert result.groups[1].ring == "guard ring missing (innermost ptap ring also holds group 1)"
    assert line_at(result, boxes[1]).endswith("FAIL")


def test_array_over_a_row_with_a_dummy_gone_fails(arrays):
    result, boxes = run_array(arrays, "ARRAY_OVER_ROW_NO_DUMMY")
    assert result.status == 1
    array, row = result.groups
    assert array.ring == "ok" and array.dummies == "dummy missing (left column 1 row 3 at (1.000, 11.000) um: no unit)"
    assert line_at(result, boxes[1]).endswith("pass")


def test_array_wrong_kit(arrays):
    other = "sg13g2" if arrays.kit == "sky130" else "sky130"
    result, _ = run_array(arrays, "CLEAN", other)
    assert result.status == 2 and "no gates (and no capacitor array)" in result.error


@pytest.mark.parametrize("name, reason", [
    ("empty.gds", "not a GDS file"),
    ("cut.gds", "unreadable GDS"),
])
def test_array_garbled(kit_arrays, capsys, name, reason):
    for drawn_ in kit_arrays.values():
        path = drawn_.folder / name
        result = rings.check(path, "CLEAN")
        assert result.status == 2 and reason in result.error and not result.lines
        assert rings.main([str(path), "--cell", "CLEAN"]) == 2
        captured = capsys.readouterr()
        assert reason in captured.err and not captured.out


@pytest.mark.parametrize("device", ["cap_mim_m3_1", "cap_cmim"])
def test_array_top_through_upper_metal(kit_arrays, device):
    drawn_ = kit_arrays[DEVICES[device]]
    name = f"{device}.gds"
    result = rings.check(drawn_.folder / name, "TOP_THROUGH_UPPER")
    assert result.ok, result.lines
    assert line_at(result, drawn_.places[name]["TOP_THROUGH_UPPER"][0]).endswith("pass")


def turned(cases, tmp_path, cell):
    """A copy of a case's cell turned a quarter, as the block places a sub-cell on its side."""
    import klayout.db as db
    layout_ = db.Layout()
    layout_.read(str(cases.folder / "rings.gds"))
    top = layout_.create_cell(f"TURNED_{cell}")
    top.insert(db.CellInstArray(layout_.cell(cell).cell_index(), db.Trans(1, False, 0, 0)))
    path = tmp_path / "turned.gds"
    layout_.write(str(path))
    return rings.check(path, f"TURNED_{cell}", cases.kit)


def test_turned_cell_passes(cases, tmp_path):
    result = turned(cases, tmp_path, "GOOD")
    assert result.status == 0 and len(result.groups) == 1, result.lines


def test_turned_cell_without_a_dummy_fails_at_that_end(cases, tmp_path):
    result = turned(cases, tmp_path, "NO_LEFT_DUMMY")
    assert result.status == 1, result.lines
    assert result.groups[0].dummies.startswith("dummy missing (row x ") and result.groups[0].dummies.endswith(": bottom)")
