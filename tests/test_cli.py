import json
import os
import subprocess
import sys

import pytest

from gold_tile import cli
from gold_tile.checks import rings

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

MIRROR = ["mirror", "--kit", "sky130", "--dev", "nfet_01v8_lvt", "--ratio", "1:4", "--L", "4", "--dummies", "1"]
PAIR = ["pair", "--kit", "sky130", "--dev", "pfet_01v8_lvt", "--fingers", "4", "--pattern", "ABBA",
        "--ring", "ntap"]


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
]


@pytest.mark.parametrize("argv, named", BAD, ids=[b[1] + "-" + b[0][0] for b in BAD])
def test_bad_input_writes_nothing(tmp_path, capsys, argv, named):
    out = tmp_path / "cell"
    out.mkdir()
    (out / "keep.txt").write_text("as it was\n")
    status = cli.main(argv + ["-o", str(out)])
    err = capsys.readouterr().err.strip().splitlines()
    assert status == 2
    assert len(err) == 1 and named in err[0] and "accepted" in err[0]
    assert sorted(os.listdir(out)) == ["keep.txt"]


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
