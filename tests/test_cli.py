import json
import os
import shlex
import shutil
import subprocess
import sys

import pytest

from gold_tile import cli
from gold_tile.blocks.lpf2 import sizing
from gold_tile.cells import caparray, mirror, pair
from gold_tile.checks import rings
from gold_tile.draw import magic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

MIRROR = ["mirror", "--kit", "sky130", "--dev", "nfet_01v8_lvt", "--ratio", "1:4", "--L", "4", "--dummies", "1"]
PAIR = ["pair", "--kit", "sky130", "--dev", "pfet_01v8_lvt", "--fingers", "4", "--pattern", "ABBA",
        "--ring", "ntap"]
CAPARRAY = ["caparray", "--kit", "sky130", "--dev", "cap_mim_m3_1", "--units", "1,1,2,4,8,16,32,64,128",
            "--pattern", "centroid"]


def swap(args, key, value):
    out = list(args)
    out[out.index(key) + 1] = value
    return out


BAD = [
    (swap(MIRROR, "--kit", "nokit"), "nokit"),
    (swap(MIRROR, "--dev", "sg13_lv_pmos"), "sg13_lv_pmos"),
    (swap(MIRROR, "--ratio", "0:4"), "0:4"),
    (swap(MIRROR, "--ratio", "1:x"), "1:x"),
    (swap(PAIR, "--pattern", "ABBC"), "ABBC"),
    (swap(MIRROR, "--L", "-1"), "-1"),
    (swap(MIRROR, "--L", "0.1"), "0.1"),
    (swap(MIRROR, "--dummies", "-1"), "-1"),
    (swap(PAIR, "--fingers", "3"), "3"),
    (swap(PAIR, "--ring", "ptap"), "ptap"),
    (swap(swap(MIRROR, "--kit", "sg13g2"), "--dev", "nfet_01v8_lvt"), "nfet_01v8_lvt"),
    (swap(swap(swap(MIRROR, "--kit", "sg13g2"), "--dev", "sg13_hv_nmos"), "--L", "0.2"), "0.2"),
    # every primitive has dummies, and every count and size has an upper bound
    (swap(MIRROR, "--dummies", "0"), "0"),
    (swap(MIRROR, "--dummies", "5"), "5"),
    (swap(MIRROR, "--dummies", "x"), "x"),
    (swap(MIRROR, "--dummies", "1.5"), "1.5"),
    (swap(MIRROR, "--ratio", "17:4"), "17:4"),
    (swap(MIRROR, "--ratio", "1:17"), "1:17"),
    (swap(MIRROR, "--ratio", "1:4:2"), "1:4:2"),
    (swap(PAIR, "--fingers", "18"), "18"),
    (swap(PAIR, "--fingers", "0"), "0"),
    (swap(PAIR, "--fingers", "-2"), "-2"),
    (MIRROR + ["--W", "50.005"], "50.005"),
    (swap(MIRROR, "--L", "20.005"), "20.005"),
    # sizes that are not finite numbers
    (MIRROR + ["--W", "inf"], "inf"),
    (MIRROR + ["--W", "nan"], "nan"),
    (swap(MIRROR, "--L", "-inf"), "-inf"),
    (MIRROR + ["--W", "-1e3"], "-1000"),
    (swap(PAIR, "--fingers", "1e9"), "1e9"),
    (swap(MIRROR, "--L", "four"), "four"),
    # capacitor arrays
    (swap(CAPARRAY, "--units", "1,0,2"), "1,0,2"),
    (swap(CAPARRAY, "--units", "two"), "two"),
    (swap(CAPARRAY, "--units", ""), "--units"),
    (swap(CAPARRAY, "--units", "1025"), "1025"),
    (swap(CAPARRAY, "--units", ",".join(["1"] * 17)), "17 entries"),
    (swap(CAPARRAY, "--dev", "nfet_01v8_lvt"), "nfet_01v8_lvt"),
    (swap(CAPARRAY, "--kit", "nokit"), "nokit"),
    (swap(CAPARRAY, "--pattern", "ABBA"), "ABBA"),
    (CAPARRAY + ["--W", "1.99"], "1.99"),
    (CAPARRAY + ["--L", "30.01"], "30.01"),
    (CAPARRAY + ["--W", "2.005"], "2.005"),
    (CAPARRAY + ["--W", "nan"], "nan"),
    (swap(swap(CAPARRAY, "--kit", "sg13g2"), "--dev", "cap_cmim") + ["--W", "2.4"], "2.4"),
    (swap(CAPARRAY, "--units", "4,4") + ["--nets", "a:b"], "a:b"),
    (swap(CAPARRAY, "--units", "4,4") + ["--nets", "a:b,c:vss"], "vss"),
    (swap(CAPARRAY, "--units", "4,4") + ["--nets", "a:b,c:c"], "c:c"),
    (swap(CAPARRAY, "--units", "4,4") + ["--nets", "a:b,A:c"], "A:c"),
    (swap(CAPARRAY, "--units", "2,2,2") + ["--nets", "a:x,b:x,c:x"], "3 top nets"),
]


@pytest.mark.parametrize("argv, named", BAD, ids=[b[1] + "-" + b[0][0] for b in BAD])
def test_bad_input_writes_nothing(tmp_path, capsys, argv, named):
    refused_in_one_line(tmp_path / "cell", capsys, argv, named)


def refused_in_one_line(out, capsys, argv, named):
    out.mkdir()
    (out / "keep.txt").write_text("as it was\n")
    status = cli.main(argv + ["-o", str(out)])
    err = capsys.readouterr().err.strip().splitlines()
    assert status == 2
    assert len(err) == 1 and named in err[0] and "accepted" in err[0]
    assert sorted(os.listdir(out)) == ["keep.txt"]


def parsed(argv):
    return cli.parser().parse_args(argv)


@pytest.mark.parametrize("argv", [
    swap(MIRROR, "--dummies", "4"),
    swap(MIRROR, "--ratio", "16:16"),
    swap(MIRROR, "--ratio", "1:16"),
    MIRROR + ["--W", "50"],
    swap(MIRROR, "--L", "20"),
    swap(PAIR, "--fingers", "16"),
    swap(swap(PAIR, "--fingers", "16"), "--pattern", "ABBA/BAAB"),
    swap(CAPARRAY, "--units", "1024"),
    swap(CAPARRAY, "--units", ",".join(["64"] * 16)),
    CAPARRAY + ["--W", "2", "--L", "30"],
    swap(swap(CAPARRAY, "--kit", "sg13g2"), "--dev", "cap_cmim") + ["--W", "2.5", "--L", "30"],
], ids=["dummies-4", "ratio-16:16", "ratio-1:16", "W-50", "L-20", "fingers-16", "fingers-16-2d", "units-1024",
        "entries-16", "cap-2-30", "cmim-2.5-30"])
def test_bounds_themselves_accepted(argv):
    args = parsed(argv)
    {"mirror": mirror, "pair": pair, "caparray": caparray}[args.command].resolve(args)


def test_largest_row_draws(tmp_path):
    argv = swap(swap(MIRROR, "--ratio", "16:16"), "--dummies", "4") + ["--W", "50", "--L", "20"]
    assert cli.main(argv + ["-o", str(tmp_path / "big")]) == 0
    assert (tmp_path / "big" / "big.gds").stat().st_size > 0


# the calls of the specification that exist today, exactly as it types them
SPEC_CALLS = [
    ("gold-tile mirror --kit sky130 --dev nfet_01v8_lvt --ratio 1:4 --L 4 --dummies 1 -o build/mir14",
     "build/mir14", "mir14"),
    ("gold-tile pair --kit sg13g2 --dev sg13_lv_pmos --fingers 4 --pattern ABBA --ring ntap",
     "build/pair4", "pair4"),
    ("gold-tile caparray --kit sky130 --dev cap_mim_m3_1 --units 1,1,2,4,8,16,32,64,128 --pattern centroid",
     "build/cdac8", "cdac8"),
]


@pytest.mark.parametrize("call, folder, name", SPEC_CALLS, ids=[c[2] for c in SPEC_CALLS])
def test_spec_calls_as_typed(tmp_path, call, folder, name):
    words = shlex.split(call)
    assert words[0] == "gold-tile"
    env = dict(os.environ, PYTHONPATH=ROOT)
    done = subprocess.run([sys.executable, "-m", "gold_tile"] + words[1:], cwd=tmp_path, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr
    assert folder in done.stdout
    for ext in (".spice", ".tcl", ".gds", ".mag", ".lef", ".json"):
        assert (tmp_path / folder / (name + ext)).stat().st_size > 0


@pytest.mark.parametrize("argv, name", [
    (MIRROR, "mir14"),
    (swap(MIRROR, "--ratio", "12:3"), "mir12_3"),
    (PAIR, "pair4"),
    (swap(PAIR, "--pattern", "ABBA/BAAB"), "pair4x2"),
    (CAPARRAY, "cdac8"),
    (swap(CAPARRAY, "--units", "1,1,2,4,8"), "cdac4"),
    (swap(CAPARRAY, "--units", "2,4,6"), "cap12"),
    (swap(CAPARRAY, "--units", "1,2,4,8"), "cap15"),
])
def test_default_names(argv, name):
    module = {"mirror": mirror, "pair": pair, "caparray": caparray}[argv[0]]
    assert module.default_name(parsed(argv)) == name


def test_output_under_a_file(tmp_path, capsys):
    blocker = tmp_path / "blocker"
    blocker.write_text("a file, not a folder\n")
    out = blocker / "mir14"
    assert cli.main(MIRROR + ["-o", str(out)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and str(out) in err[0] and "accepted" in err[0]
    assert blocker.read_text() == "a file, not a folder\n"
    assert sorted(os.listdir(tmp_path)) == ["blocker"]


def test_output_is_a_file(tmp_path, capsys):
    out = tmp_path / "mir14"
    out.write_text("in the way\n")
    assert cli.main(MIRROR + ["-o", str(out)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and str(out) in err[0]
    assert out.read_text() == "in the way\n"


def test_failed_draw_leaves_no_folder(tmp_path, capsys, monkeypatch):
    def broken(*args, **kwargs):
        raise magic.MagicError("magic failed on mir14.tcl: planted by the test")
    monkeypatch.setattr(magic, "run", broken)
    out = tmp_path / "deep" / "mir14"
    assert cli.main(MIRROR + ["-o", str(out)]) == 1
    assert "planted" in capsys.readouterr().err
    assert sorted(os.listdir(tmp_path)) == []


def test_bad_cell_name(tmp_path, capsys):
    assert cli.main(MIRROR + ["-o", str(tmp_path / "mir.14")]) == 2
    assert "mir.14" in capsys.readouterr().err
    assert not (tmp_path / "mir.14").exists()


def test_bad_input_makes_no_folder(tmp_path):
    out = tmp_path / "new"
    assert cli.main(swap(MIRROR, "--kit", "nokit") + ["-o", str(out)]) == 2
    assert not out.exists()


def test_help_on_every_subcommand():
    for sub in ("mirror", "pair", "check-rings"):
        done = subprocess.run([sys.executable, "-m", "gold_tile", sub, "--help"], cwd=ROOT,
                              capture_output=True, text=True)
        assert done.returncode == 0 and "--" in done.stdout
        if sub != "check-rings":
            assert "-o FOLDER" in done.stdout and "build/NAME" in done.stdout
    shown = {sub: subprocess.run([sys.executable, "-m", "gold_tile", sub, "--help"], cwd=ROOT,
                                 capture_output=True, text=True).stdout for sub in ("mirror", "pair")}
    assert "1 to 4" in shown["mirror"] and "1 to 16" in shown["mirror"]
    assert "2 to 16" in shown["pair"]
    for text in shown.values():
        assert "to 50" in " ".join(text.split()) and "to 20" in " ".join(text.split())


PAIR_2D = swap(swap(swap(PAIR, "--dev", "nfet_01v8_lvt"), "--ring", "ptap"), "--pattern", "ABBA/BAAB")
MIRROR_IHP = swap(swap(MIRROR, "--kit", "sg13g2"), "--dev", "sg13_lv_nmos")
PAIR_IHP = swap(swap(PAIR, "--kit", "sg13g2"), "--dev", "sg13_lv_pmos")


@pytest.mark.parametrize("argv, name", [(MIRROR, "mir14"), (PAIR, "pair4"), (PAIR_2D, "pair2d"),
                                        (MIRROR_IHP, "mir14"), (PAIR_IHP, "pair4")])
def test_cell_views_and_rings(tmp_path, argv, name):
    out = tmp_path / name
    assert cli.main(argv + ["-o", str(out)]) == 0
    for ext in (".spice", ".tcl", ".gds", ".mag", ".lef", ".json"):
        assert (out / (name + ext)).stat().st_size > 0
    record = json.loads((out / (name + ".json")).read_text())
    assert record["resolved"]["model"].startswith({"sky130": "sky130_fd_pr__", "sg13g2": "sg13_"}[argv[2]])
    netlist = (out / (name + ".spice")).read_text()
    assert " m=" not in netlist.lower()
    result = rings.check(out / (name + ".gds"))
    assert result.ok, result.lines + [result.error]


def test_mirror_netlist_repeats_units(tmp_path):
    out = tmp_path / "mir14"
    assert cli.main(MIRROR + ["-o", str(out)]) == 0
    lines = [l for l in (out / "mir14.spice").read_text().splitlines() if l.startswith("X")]
    assert len(lines) == 5
    assert sum(l.split()[1:3] == ["ref", "ref"] for l in lines) == 1
    assert sum(l.split()[1] == "out" for l in lines) == 4


def test_check_rings_on_a_configuration(tmp_path, capsys):
    out = tmp_path / "mir14"
    assert cli.main(MIRROR + ["-o", str(out)]) == 0
    config = tmp_path / "one.toml"
    config.write_text(f'[library]\ncells = ["mir14"]\nlayout = "{tmp_path}/{{cell}}/{{cell}}.gds"\n')
    assert cli.main(["check-rings", "--config", str(config)]) == 0
    assert "mir14 group 1 nmos" in capsys.readouterr().out
    config.write_text("[library]\ncells = []\n")
    assert cli.main(["check-rings", "--config", str(config)]) == 2


def test_quick_bench_on_sg13g2(tmp_path, capsys):
    assert cli.main(MIRROR_IHP + ["-o", str(tmp_path / "mir14"), "--sim"]) == 0
    printed = capsys.readouterr().out
    error = float(printed.split("ratio_error_pct = ")[1].split()[0])
    assert 0 <= error < 2
    assert (tmp_path / "mir14" / "sim" / ".spiceinit").exists()


def test_no_pdk_root(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli.main(MIRROR + ["-o", str(tmp_path / "mir14")]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err
    assert not (tmp_path / "mir14").exists()


CAP12 = swap(CAPARRAY, "--units", "2,4,6")
CAP12_IHP = swap(swap(CAP12, "--kit", "sg13g2"), "--dev", "cap_cmim")
CAP12_M5 = swap(CAP12, "--dev", "cap_mim_m3_2")


def test_caparray_help():
    done = subprocess.run([sys.executable, "-m", "gold_tile", "caparray", "--help"], cwd=ROOT,
                          capture_output=True, text=True)
    text = " ".join(done.stdout.split())
    assert done.returncode == 0 and "-o FOLDER" in text and "build/NAME" in text
    assert "at most 16 entries and 1024 units" in text and "2 to 30" in text


@pytest.mark.parametrize("argv", [CAP12, CAP12_IHP], ids=["sky130", "sg13g2"])
def test_caparray_views_ports_and_rings(tmp_path, argv):
    out = tmp_path / "cap12"
    assert cli.main(argv + ["-o", str(out)]) == 0
    for ext in (".spice", ".tcl", ".gds", ".mag", ".lef", ".json"):
        assert (out / ("cap12" + ext)).stat().st_size > 0
    netlist = (out / "cap12.spice").read_text()
    assert ".subckt cap12 top bd b0 b1 vss" in netlist and " m=" not in netlist.lower()
    units = [line.split() for line in netlist.splitlines() if line.startswith("X")]
    assert [sum(u[1:3] == ["top", net] for u in units) for net in ("bd", "b0", "b1")] == [2, 4, 6]
    lef = (out / "cap12.lef").read_text()
    for port in ("top", "bd", "b0", "b1", "vss"):
        assert f"PIN {port}" in lef
    result = rings.check(out / "cap12.gds")
    assert result.ok, result.lines + [result.error]


def lvs(folder, cell, kit):
    """signoff's match alone on one cell of folder; returns its verdict line and the item's text."""
    (folder / "one.toml").write_text(
        f'kind = "analog"\nkit = "{kit}"\n\n[library]\ncells = ["{cell}"]\n'
        f'layout = "{cell}/{cell}.gds"\nschematic = "{cell}/{cell}.spice"\nparasitics = "c"\n')
    done = subprocess.run(["signoff", "run", "one.toml", "--only", "lvs"], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    report = json.loads((folder / "build" / "signoff" / "one" / "report.json").read_text())
    return done.stdout.strip().splitlines()[-1], report["checks"]["lvs"]["items"][0]


def test_plate_swapped_pair_in_one_centroid_passes_lvs(tmp_path):
    argv = swap(CAPARRAY, "--units", "8,8") + ["--nets", "n1p:n1n,n1n:n1p", "-o", str(tmp_path / "c16")]
    assert cli.main(argv) == 0
    netlist = (tmp_path / "c16" / "c16.spice").read_text()
    assert ".subckt c16 n1p n1n vss" in netlist
    units = [line.split()[1:3] for line in netlist.splitlines() if line.startswith("X")]
    assert units.count(["n1p", "n1n"]) == 8 and units.count(["n1n", "n1p"]) == 8
    rows = json.loads((tmp_path / "c16" / "c16.json").read_text())["resolved"]["rows"]
    inner = [row[1:-1] for row in rows[1:-1]]
    for entry in "01":
        places = [(x, y) for y, row in enumerate(inner) for x, u in enumerate(row) if u == entry]
        assert sum(x for x, _ in places) / 8 == (len(inner[0]) - 1) / 2
        assert sum(y for _, y in places) / 8 == (len(inner) - 1) / 2
    verdict, item = lvs(tmp_path, "c16", "sky130")
    assert item["status"] == "pass", item
    assert "16 devices" in item["text"] and verdict.startswith("SIGNOFF PARTIAL")

    # the same match fails once the schematic turns every unit the same way
    swapped = netlist.replace("n1n n1p sky130", "n1p n1n sky130")
    (tmp_path / "c16" / "c16.spice").write_text(swapped)
    verdict, item = lvs(tmp_path, "c16", "sky130")
    assert item["status"] == "fail" and verdict.startswith("SIGNOFF FAIL")


@pytest.mark.parametrize("argv, kit", [(CAP12, "sky130"), (CAP12_M5, "sky130"), (CAP12_IHP, "sg13g2")],
                         ids=["sky130", "sky130-m3_2", "sg13g2"])
def test_bit_capacitance_against_area_and_edge(tmp_path, capsys, argv, kit):
    assert cli.main(argv + ["-o", str(tmp_path / "cap12"), "--sim"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    width, length = {"sky130": (2.0, 2.0), "sg13g2": (3.0, 3.0)}[kit]
    # by hand from the model files: sky130 2 fF/um2 over W and L each widened by 0.15 um, for
    # cap_mim_m3_1 and cap_mim_m3_2 alike; ihp-sg13g2 1.5 fF/um2 over the area and 0.04 fF/um along the perimeter
    if kit == "sky130":
        unit = 2.0 * (width + 0.15) * (length + 0.15)
    else:
        unit = 1.5 * width * length + 0.04 * 2 * (width + length)
    assert float(printed["unit_ff"]) == pytest.approx(unit, rel=0.01)
    assert float(printed["c_top_b1_ff"]) == pytest.approx(6 * unit, rel=0.01)


def test_metal5_array_passes_lvs_and_rings(tmp_path):
    argv = swap(swap(CAPARRAY, "--dev", "cap_mim_m3_2"), "--units", "1,1,2,4,8") + ["-o", str(tmp_path / "cdac4")]
    assert cli.main(argv) == 0
    netlist = (tmp_path / "cdac4" / "cdac4.spice").read_text()
    assert ".subckt cdac4 top bd b0 b1 b2 b3 vss" in netlist
    units = [line.split() for line in netlist.splitlines() if line.startswith("X")]
    assert all(u[3] == "sky130_fd_pr__cap_mim_m3_2" for u in units)
    assert [sum(u[1:3] == ["top", net] for u in units) for net in ("bd", "b0", "b1", "b2", "b3")] == [1, 1, 2, 4, 8]
    verdict, item = lvs(tmp_path, "cdac4", "sky130")
    assert item["status"] == "pass", item
    assert "16 devices" in item["text"] and verdict.startswith("SIGNOFF PARTIAL")
    result = rings.check(tmp_path / "cdac4" / "cdac4.gds")
    assert result.ok, result.lines + [result.error]
    assert any("cap_mim_m3_2" in line for line in result.lines)


BLOCK = ["block", "lpf2", "--kit", "sky130", "--fc", "100"]

BAD_BLOCK = [
    (swap(BLOCK, "--kit", "nokit"), "nokit"),
    (swap(BLOCK, "--fc", "0"), "0"),
    (swap(BLOCK, "--fc", "-100"), "-100"),
    (swap(BLOCK, "--fc", "nan"), "nan"),
    (swap(BLOCK, "--fc", "inf"), "inf"),
    (swap(BLOCK, "--fc", "19.9"), "19.9"),
    (swap(BLOCK, "--fc", "500.1"), "500.1"),
    (swap(BLOCK, "--fc", "fast"), "fast"),
    (BLOCK + ["--ibias", "0"], "0"),
    (BLOCK + ["--ibias", "-5"], "-5"),
    (BLOCK + ["--ibias", "nan"], "nan"),
    (BLOCK + ["--ibias", "20.5"], "20.5"),
    (["block", "lpf3"] + BLOCK[2:], "lpf3"),
]


@pytest.mark.parametrize("argv, named", BAD_BLOCK, ids=[b[1] + "-" + str(i) for i, b in enumerate(BAD_BLOCK)])
def test_bad_block_input_writes_nothing(tmp_path, capsys, argv, named):
    refused_in_one_line(tmp_path / "lpf2", capsys, argv, named)


def test_bad_block_input_makes_no_folder(tmp_path):
    out = tmp_path / "new" / "lpf2"
    assert cli.main(swap(BLOCK, "--fc", "0") + ["-o", str(out)]) == 2
    assert not (tmp_path / "new").exists()


@pytest.mark.parametrize("argv", [swap(BLOCK, "--fc", "20"), swap(BLOCK, "--fc", "500"),
                                  BLOCK + ["--ibias", "1"], BLOCK + ["--ibias", "20"]],
                         ids=["fc-20", "fc-500", "ibias-1", "ibias-20"])
def test_block_bounds_themselves_accepted(argv):
    from gold_tile.blocks.lpf2 import build as block
    block.resolve(parsed(argv))


def test_block_default_name():
    from gold_tile.blocks.lpf2 import build as block
    assert block.default_name(parsed(BLOCK)) == "lpf2"


def test_block_call_as_typed(tmp_path, monkeypatch, capsys, lpf2_sized, lpf2_cells):
    # The sizing and the sub-cells behind the call are the session's: make blocks-sky130 runs the same
    # sizing and draws the same sub-cells in CI. The block is placed, routed and written here.
    from gold_tile.blocks.lpf2 import layout
    monkeypatch.setattr(sizing, "size", lambda *args, **kwargs: lpf2_sized[0])
    monkeypatch.setattr(layout, "write", lambda netlist, out, names=None: shutil.copytree(lpf2_cells, out))
    monkeypatch.chdir(tmp_path)
    words = shlex.split("gold-tile block lpf2 --kit sky130 --fc 100")
    assert cli.main(words[1:]) == 0
    printed = capsys.readouterr()
    assert "build/lpf2" in printed.out and "sized netlist, sizing report and layout" in printed.out
    for name in ("lpf2.gds", "lpf2.mag", "lpf2.lef", "lpf2_layout.json"):
        assert (tmp_path / "build" / "lpf2" / name).stat().st_size > 0, name
    lef = (tmp_path / "build" / "lpf2" / "lpf2.lef").read_text()
    with open(os.path.join(os.path.dirname(__file__), "..", "lef", "sky130", "lpf2.lef")) as handle:
        assert lef == handle.read(), "the committed LEF is not the call's: run make blocks-sky130 lef-update"
    netlist = (tmp_path / "build" / "lpf2" / "lpf2.spice").read_text()
    assert ".subckt lpf2 vdd vss inp inn outp outn vcm ibias" in netlist
    assert "fc" in (tmp_path / "build" / "lpf2" / "lpf2_sizing.md").read_text()
