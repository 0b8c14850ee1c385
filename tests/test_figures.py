"""The quick-bench figures against a second calculation at one point each."""

import json
import math
import os

import pytest

from gold_tile import cli, kits, spice

UT = 1.380649e-23 * 300.15 / 1.602176634e-19


@pytest.fixture(scope="module")
def mir14(tmp_path_factory):
    out = tmp_path_factory.mktemp("m") / "mir14"
    assert cli.main(["mirror", "--kit", "sky130", "--dev", "nfet_01v8_lvt", "--ratio", "1:4", "--L", "4",
                     "-o", str(out)]) == 0
    return out


@pytest.fixture(scope="module")
def pair4(tmp_path_factory):
    out = tmp_path_factory.mktemp("p") / "pair4"
    assert cli.main(["pair", "--kit", "sky130", "--dev", "pfet_01v8_lvt", "--fingers", "4", "-o", str(out)]) == 0
    return out


def test_mirror_ratio_error_against_the_sizes(mir14, tmp_path):
    record = json.loads((mir14 / "mir14.json").read_text())["resolved"]
    ref, out = record["ratio"]
    ideal = out * record["W"] / record["L"] / (ref * record["W"] / record["L"])
    assert ideal == pytest.approx(4.0)
    kit = kits.load("sky130")
    deck = spice.bench_deck("mirror", "mir14", mir14 / "mir14.spice", kit, params={"ratio": ideal})
    printed = spice.run(deck, tmp_path / "bench", expect=("ratio_error_pct",))
    # the same operating point, read as two currents
    deck = deck.replace("op\n", "op\nlet iref = 1u\nlet iout = -i(Vout)\nprint iout\n", 1)
    found = spice.run(deck, tmp_path / "second", expect=("iout",))
    ratio = found["iout"] / 1e-6
    assert ratio == pytest.approx(ideal, rel=0.02)
    assert printed["ratio_error_pct"] == pytest.approx(abs(ratio / ideal - 1) * 100, abs=0.01)


def test_pair_gm_against_id_over_n_ut(pair4, tmp_path):
    kit = kits.load("sky130")
    fingers = 4
    deck = spice.bench_deck("pair", "pair4", pair4 / "pair4.spice", kit)
    printed = spice.run(deck, tmp_path / "bench", expect=("gm_us",))

    # n is the slope factor of one lone unit at the unit's own share of the tail current
    record = json.loads((pair4 / "pair4.json").read_text())["resolved"]
    unit_id = 1e-6 / fingers
    probe = f"""* slope factor of one unit
{kit.sim_header().rstrip()}
Vdd vdd 0 1.2
Vs s 0 0.9
Vd d 0 0.2
Vg g 0 0.5
Xunit d g s vdd {record['model']} W={record['W']:g} L={record['L']:g} nf=1
.control
dc Vg 0.1 0.9 1m
let id = i(Vd)
let slope = deriv(id) / id
meas dc slope_unit find slope when id={unit_id}
let n_factor = -1 / (slope_unit * {UT})
print n_factor
.endc
.end
"""
    n = spice.run(probe, tmp_path / "probe", expect=("n_factor",))["n_factor"]
    assert 1.0 < n < 3.0
    hand_us = 1e-6 / (n * UT) * 1e6
    assert printed["gm_us"] == pytest.approx(hand_us, rel=0.30)


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(spice.SimError):
        spice.run("* garbled\nX1 a b nosuchmodel\n.control\nop\nprint v(a)\n.endc\n.end\n", tmp_path / "g",
                  expect=("v",))


def test_missing_figure_fails(tmp_path):
    deck = "* no figure\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimError, match="no ratio_error_pct"):
        spice.run(deck, tmp_path / "m", expect=("ratio_error_pct",))


def test_figure_lines():
    text = "ratio_error_pct = 3.449e-01\nnoise = \nv(a) = 1\ngm_us = -1.5e+01\n"
    assert spice.figures(text) == {"ratio_error_pct": 0.3449, "gm_us": -15.0}


def test_unknown_bench():
    with pytest.raises(spice.SimError, match="no bench deck"):
        spice.bench_deck("nobench", "x", "x.spice", kits.load("sky130"))


def test_pair_offset_against_a_planted_width_step(pair4, tmp_path):
    # every A unit 2% wider: the balance point moves by ln(1.02) over gm/Id, towards a higher inp
    kit = kits.load("sky130")
    record = json.loads((pair4 / "pair4.json").read_text())["resolved"]
    netlist = (pair4 / "pair4.spice").read_text()
    wider = f"W={record['W'] * 1.02:g}"
    skewed = "\n".join(line.replace(f"W={record['W']:g}", wider) if line.startswith("XA") else line
                       for line in netlist.splitlines())
    assert skewed.count(wider) == 4
    path = tmp_path / "pair4.spice"
    path.write_text(skewed + "\n")
    printed = spice.run(spice.bench_deck("pair", "pair4", path, kit), tmp_path / "bench",
                        expect=("offset_mv", "gm_us"))
    gm_over_id = printed["gm_us"] * 1e-6 / 1e-6  # 1 uA a side
    hand_mv = math.log(1.02) / gm_over_id * 1e3
    assert printed["offset_mv"] > 0
    assert printed["offset_mv"] == pytest.approx(hand_mv, rel=0.15)
