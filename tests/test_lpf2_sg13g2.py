"""lpf2 on ihp-sg13g2: the specification's call as typed, and its sizing against ngspice at tt."""

import json
import re
import shlex

import pytest

from gold_tile import cli, kits, spice
from gold_tile.blocks.lpf2 import sizing

CALL = "gold-tile block lpf2 --kit sg13g2 --fc 100"


@pytest.fixture(scope="module")
def typed(tmp_path_factory):
    """The specification's call run as typed in a scratch folder, once for every test here."""
    folder = tmp_path_factory.mktemp("sg13g2")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(folder)
        status = cli.main(shlex.split(CALL)[1:])
    out = folder / "build" / "lpf2"
    return status, out, json.loads((out / "lpf2.json").read_text()), out / "lpf2.spice"


@pytest.fixture(scope="module")
def linear(typed):
    kit = kits.load("sg13g2")
    deck = spice.bench_deck("linear", "lpf2", typed[3], kit)
    return spice.run(deck, str(typed[1] / "linear"), expect=cli.LINEAR, kit=kit)


@pytest.fixture(scope="module")
def gm(typed):
    kit = kits.load("sg13g2")
    deck = spice.bench_deck("gm", "lpf2", typed[3], kit)
    return spice.run(deck, str(typed[1] / "gm"), expect=("gm_ns", "small_gm_ns"), kit=kit)


def test_call_as_typed_writes_netlist_report_and_parameters(typed):
    status, out, record, netlist = typed
    assert status == 0
    assert ".subckt lpf2 vdd vss inp inn outp outn vcm ibias" in netlist.read_text()
    assert "The block's layout is not assembled yet" in (out / "lpf2_sizing.md").read_text()
    assert record["given"] == {"kit": "sg13g2", "fc_hz": 100.0, "ibias_na": 5.0}


def test_fc_against_ac(typed, linear):
    assert typed[2]["predicted"]["fc_hz"] == pytest.approx(linear["fc_hz"], rel=0.05)


def test_noise_against_noise_analysis(typed, linear):
    assert typed[2]["predicted"]["irn_uvrms"] == pytest.approx(linear["irn_uvrms"], rel=0.25)


def test_supply_current_against_op(typed, linear):
    assert typed[2]["predicted"]["idd_na"] == pytest.approx(linear["idd_na"], rel=0.10)


def test_gm_of_both_stages_against_gm_bench(typed, gm):
    predicted = typed[2]["predicted"]
    assert predicted["gm_ns"] == pytest.approx(gm["gm_ns"], rel=0.05)
    assert predicted["small_gm_ns"] == pytest.approx(gm["small_gm_ns"], rel=0.05)


def test_every_device_is_thick_oxide(typed):
    models = set()
    for line in typed[3].read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and "=" in line:
            models.add([word for word in words if "=" not in word][-1])
    assert models <= {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"}
    assert {"sg13_hv_nmos", "sg13_hv_pmos"} <= models


def test_cmfb_senses_through_followers(typed):
    text = typed[3].read_text()
    cmfb = text[text.index(".subckt lpf2_cmfb1"):text.index(".ends lpf2_cmfb1")]
    assert re.search(r"^Xfa vdd outp fp vss ", cmfb, re.M) and re.search(r"^Xpa vss fp sa vdd ", cmfb, re.M)
    assert re.search(r"^Xra cm fv sa vdd ", cmfb, re.M)


def test_headroom_recorded_over_four_ut(typed):
    name, volts = typed[2]["resolved"]["least_headroom"]
    assert volts >= 4 * sizing.thermal_voltage(sizing.HEADROOM_CORNER[2])


def test_c1_entries_hold_two_units_each(typed):
    """Each plate orientation of C1 has two units, so the array can put both entries about one centre."""
    text = typed[3].read_text()
    tops = [line.split()[1] for line in text.splitlines() if re.match(r"XC1_\d+ ", line)]
    assert sorted(tops) == ["n1n", "n1n", "n1p", "n1p"]


def test_report_prices_the_sub_cells_and_the_floorplan(typed):
    report = (typed[1] / "lpf2_sizing.md").read_text()
    assert re.search(r"^\| lpf2_c2 \| 1 \| 8 \| ", report, re.M)
    assert re.search(r"^\| lpf2_cmfb1 \| 1 \| 26 \| ", report, re.M)
    assert re.search(r"^Floorplan: [0-9.]+ x [0-9.]+ um, [0-9,]+ um2 ", report, re.M)
    assert "not yet compared with a drawing" in report
