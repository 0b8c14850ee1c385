"""Threshold sensitivity of lpf2: the netlist it steps, the devices it finds and the spread it adds up."""

import math

import pytest

from gold_tile import kits, spice
from gold_tile.blocks.lpf2 import sensitivity

NETLIST = "\n".join([
    ".subckt half d g vss",
    "Xu d g x vss nfet W=2 L=8 nf=1",
    "Xl x g vss vss nfet W=2 L=16 nf=1",
    ".ends half",
    ".subckt lpf2 a b vss",
    "xone a b vss half",
    "Xp b a vss vss pfet W=1 L=4 nf=1",
    "XC1 a b mim W=10 L=10",
    ".ends lpf2"])

MODELS = {"nfet", "pfet"}


def test_every_transistor_gets_a_gate_source():
    lines = sensitivity.probed(NETLIST, MODELS).splitlines()
    assert "VXu_vt g Xu_g 0" in lines and "Xu d Xu_g x vss nfet W=2 L=8 nf=1" in lines
    assert "VXp_vt a Xp_g 0" in lines and "Xp b Xp_g vss vss pfet W=1 L=4 nf=1" in lines
    assert "XC1 a b mim W=10 L=10" in lines
    assert sum(line.startswith("V") for line in lines) == 3


def test_devices_are_found_through_the_subcircuits():
    found = sensitivity.devices(NETLIST, MODELS)
    assert [device.path for device in found] == [("xdut", "xone", "xu"), ("xdut", "xone", "xl"), ("xdut", "xp")]
    assert found[0].source == "@v.xdut.xone.vxu_vt[dc]"
    assert found[1].sigma({"nfet": 4e-3}) == pytest.approx(4e-3 / math.sqrt(32))


def test_spread_adds_the_shares_as_squares():
    found = sensitivity.devices(NETLIST, MODELS)
    # 1 mV sigma each: 0.03 and 0.04 dB of DC gain from the two halves, none from the pmos
    rows = [(found[0], 0.03, 0.001, 1e-3), (found[1], -0.04, 0.0, 1e-3), (found[2], 0.0, 0.002, 1e-3)]
    groups, (dc, fc) = sensitivity.spread(rows)
    assert dc == pytest.approx(0.05) and fc == pytest.approx(math.sqrt(5) * 1e-3)
    assert groups["xone"][0] == pytest.approx(0.05) and groups["xone"][2] == 2


def test_groups_name_the_stage_and_the_kind():
    assert sensitivity.group(("xdut", "xgm2", "xrsl3")) == "Gm2 replica source"
    assert sensitivity.group(("xdut", "xgm4", "xr")) == "Gm4 replica"
    assert sensitivity.group(("xdut", "xmirror1", "xka2l")) == "node 1's mirror stage sinks"
    assert sensitivity.group(("xdut", "xg2n_3")) == "gate units of C2"


def test_central_difference_of_the_steps():
    figures = {"fc_0": 100.0, "dc_up_1": 0.02, "dc_down_1": -0.02, "fc_up_1": 100.5, "fc_down_1": 99.7}
    dc, fc = sensitivity.sensitivities(figures, 1)
    assert dc == pytest.approx(0.02) and fc == pytest.approx(0.004)


def test_a_run_that_prints_no_figures_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "lpf2.spice"
    netlist.write_text(NETLIST.replace("nfet", "sky130_fd_pr__nfet_01v8_lvt").replace("pfet",
                                                                                   "sky130_fd_pr__pfet_01v8_lvt"))
    monkeypatch.setattr(spice, "run_measured", lambda *args, **kwargs: (_ for _ in ()).throw(
        spice.SimError("ngspice printed no dc_0")))
    with pytest.raises(spice.SimError, match="dc_0"):
        sensitivity.run(kits.load("sky130"), str(netlist), str(tmp_path / "out"), workers=1)


def test_a_netlist_without_transistors_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(".subckt lpf2 a b\nR1 a b 1k\n.ends lpf2\n")
    with pytest.raises(spice.SimError, match="no transistor"):
        sensitivity.run(kits.load("sky130"), str(netlist), str(tmp_path / "out"), workers=1)


def test_sizes_with_the_suffix_u_are_read_in_um():
    found = sensitivity.devices(NETLIST.replace("W=2 L=16", "w=2u l=16u"), MODELS)
    assert (found[1].width, found[1].length) == (2.0, 16.0)


def test_an_unknown_kit_is_refused_before_anything_runs(tmp_path, capsys):
    out = tmp_path / "out"
    assert sensitivity.main(["--kit", "nokit", "--netlist", __file__, "-o", str(out)]) == 2
    assert capsys.readouterr().err.strip() == "bad --kit nokit; accepted: sky130, sg13g2"
    assert not out.exists()
