"""Tests of the lpf2 capacitor options and of their study."""

import math
import os

import pytest

from gold_tile import kits, spice
from gold_tile.blocks.lpf2 import sizing, study

KIT = kits.load("sky130")

# a transconductor of 0.7 nS, the devices' share of each node, and a gate unit of 34 fF per um of width
GM = 0.7e-9
PARASITIC = (0.037e-12, 0.119e-12)
GATE = 34e-15


def butterworth_c1(fc):
    return GM / (2 * math.pi * math.sqrt(2) * fc)


def options():
    return {o: sizing.capacitors(KIT, GM, 100.0, *PARASITIC, o, GATE) for o in sizing.OPTIONS}


def test_gate_option_puts_twice_the_differential_value_on_each_side():
    caps, _ = options()["mos"]
    # no MIM, so fc needs no centring and C1 is the Butterworth value at 100 Hz
    c1, c2 = butterworth_c1(100.0), 2 * butterworth_c1(100.0)
    side1 = caps.gates[0] * caps.widths[0] * GATE
    side2 = caps.gates[1] * caps.widths[1] * GATE
    assert side1 == pytest.approx(2 * (c1 - PARASITIC[0]), rel=0.005)
    assert side2 == pytest.approx(2 * (c2 - PARASITIC[1]), rel=0.005)
    assert caps.units == (0, 0)
    assert caps.node(0) == pytest.approx(c1, rel=0.005)


def test_mim_option_units_from_the_kit_terms():
    caps, extremes = options()["mim"]
    area, edge = KIT.cap_terms("nominal")
    unit = area * (caps.side + edge) ** 2
    assert caps.gates == (0, 0)
    assert caps.units[1] == 2 * caps.units[0] and caps.units[0] % 2 == 0
    assert caps.node(1) == pytest.approx(PARASITIC[1] + caps.units[1] * unit, rel=1e-9)
    # fc centred between the passive extremes
    assert (extremes["low"] + extremes["high"]) / 2 == pytest.approx(100.0, rel=0.002)


def test_mix_option_splits_each_node():
    caps, _ = options()["mix"]
    area, edge = KIT.cap_terms("nominal")
    unit = area * (caps.side + edge) ** 2
    for k in (0, 1):
        by_hand = PARASITIC[k] + caps.units[k] * unit + caps.gates[k] * caps.widths[k] * GATE / 2
        assert caps.node(k) == pytest.approx(by_hand, rel=1e-9)
        assert 0.3 < caps.share(k) <= sizing.MIM_SHARE_MOST
    assert caps.node(1) == pytest.approx(2 * caps.node(0), rel=0.005)
    # plates of both nodes, and gates on both sides of both nodes
    mim = (caps.units[0] + caps.units[1]) * caps.side ** 2
    gates = 2 * (caps.gates[0] * caps.widths[0] + caps.gates[1] * caps.widths[1]) * sizing.GATE_LENGTH
    assert (caps.mim_um2(), caps.gate_um2()) == pytest.approx((mim, gates), rel=1e-9)
    assert caps.footprint_um2() == max(mim, gates)
    assert caps.mim_um2() == pytest.approx(caps.gate_um2(), rel=0.05)


def test_one_gate_unit_of_a_grounded_node_moves_it_by_half_its_share():
    caps, _ = options()["mos"]
    gates = caps.node(1) - PARASITIC[1]
    step = caps.node(1) - caps.node(1, dropped_gates=1)
    assert step == pytest.approx(gates / (2 * caps.gates[1]), rel=0.15)


def test_unknown_option_is_refused():
    with pytest.raises(kits.UsageError, match="accepted: mim, mos, mix"):
        sizing.capacitors(KIT, GM, 100.0, *PARASITIC, "poly", GATE)


def test_netlist_of_each_kind_of_unit():
    design = sizing.start(KIT, 100.0, 5e-9)
    design.c1_units, design.c2_units, design.c1_gates, design.c2_gates = 2, 4, 2, 4
    design.c1_gate_width, design.c2_gate_width = 10.0, 9.0
    lines = [line.split() for line in design.netlist().splitlines() if line.startswith(("XC", "XG"))]
    mim = [tuple(words[1:3]) for words in lines if words[0].startswith("XC")]
    assert mim.count(("n1p", "n1n")) == mim.count(("n1n", "n1p")) == 1
    assert mim.count(("outp", "outn")) == mim.count(("outn", "outp")) == 2
    gates = [words for words in lines if words[0].startswith("XG")]
    assert all(words[1] == words[3] == words[4] == "vss" for words in gates)
    assert [words[2] for words in gates].count("outn") == 4 and [words[2] for words in gates].count("n1p") == 2
    assert all("W=9 " in " ".join(words) for words in gates if words[2] in ("outp", "outn"))


@pytest.fixture(scope="module")
def chosen(tmp_path_factory, lpf2_sized, lpf2_linear):
    folder = tmp_path_factory.mktemp("capacitors")
    design, _, netlist, _ = lpf2_sized
    paths = {}
    for key, name, count in (("mim", "XC2_1", design.c2_units), ("gate", "XG2P_1", design.c2_gates)):
        if count:
            paths[key] = study.without(str(netlist), name, str(folder / f"without_{name}.spice"))
    fcs = {key: spice.run(spice.bench_deck("linear", "lpf2", path, KIT), str(folder / key), expect=("fc_hz",))["fc_hz"]
           for key, path in paths.items()}
    fcs["full"] = lpf2_linear["fc_hz"]
    return design, fcs


def test_step_of_one_c2_unit_against_ac(chosen):
    design, fcs = chosen
    kinds = [key for key in ("mim", "gate") if key in fcs]
    assert kinds
    for key in kinds:
        assert 100 * (fcs[key] / fcs["full"] - 1) == pytest.approx(design.predicted[f"{key}_unit_shift_pct"], rel=0.2)


def test_chosen_option_is_the_kit_choice(chosen):
    assert chosen[0].capacitor == sizing.CHOICE["sky130"]


WINDOW = (88.0, 112.0)


def test_fc_just_inside_the_margin_passes_and_just_outside_fails():
    inside = {"a": 88.0 * 1.0201, "b": 112.0 / 1.0201}
    assert study.judge(inside, WINDOW)["inside"]
    for outside in ({"a": 88.0 * 1.0199, "b": 100.0}, {"a": 100.0, "b": 112.0 / 1.0199}):
        assert not study.judge(outside, WINDOW)["inside"]


def test_least_and_greatest_fc_in_either_order():
    for fcs in ({"x": 95.0, "y": 105.0}, {"y": 105.0, "x": 95.0}):
        found = study.judge(fcs, WINDOW)
        assert (found["low"], found["high"]) == ("x", "y")


def test_missing_fc_fails():
    with pytest.raises(study.StudyError):
        study.judge({"x": math.nan, "y": 100.0}, WINDOW)
    with pytest.raises(study.StudyError):
        study.judge({}, WINDOW)


def summary(area, high_margin=0.03, shift=0.10, thd=0.01, leak=0.0):
    return {"fc": {"inside": True, "high_margin": high_margin}, "rows_missed": [], "shift": shift,
            "thd_pct": thd, "thd_limit": 1.0, "leak_share": leak, "area_um2": area}


def test_pick_takes_the_least_area_that_meets_in_either_order():
    for names in (("a", "b"), ("b", "a")):
        summaries = {names[0]: summary(600.0 if names[0] == "a" else 900.0),
                     names[1]: summary(600.0 if names[1] == "a" else 900.0)}
        assert study.pick(summaries) == "a"


def test_pick_passes_over_a_step_just_under_the_margin():
    summaries = {"small": summary(500.0, high_margin=0.03, shift=0.0299), "large": summary(900.0)}
    assert study.pick(summaries) == "large"
    summaries["small"]["shift"] = 0.0301
    assert study.pick(summaries) == "small"


def test_pick_passes_over_distortion_just_over_the_thd_row():
    summaries = {"small": summary(500.0, thd=1.001), "large": summary(900.0)}
    assert study.pick(summaries) == "large"
    summaries["small"]["thd_pct"] = 0.999
    assert study.pick(summaries) == "small"


def test_pick_passes_over_leakage_just_over_one_percent():
    summaries = {"small": summary(500.0, leak=0.0101), "large": summary(900.0)}
    assert study.pick(summaries) == "large"
    summaries["small"]["leak_share"] = 0.0099
    assert study.pick(summaries) == "small"


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "lpf2.limits.toml"
    path.write_text("[[spec]\nname = fc\n")
    with pytest.raises(study.StudyError):
        study.limits(str(path))
    path.write_text('[[spec]]\nname = "fc"\nfigure = "linear.fc_hz"\nmin = 88\n')
    with pytest.raises(study.StudyError):
        study.limits(str(path))


def test_locked_limits_give_21_points_and_both_windows():
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff",
                        "lpf2-sky130.limits.toml")
    corners, window, temps, rows, thd = study.limits(path)
    assert len(study.points(corners, temps)) == 21
    assert window == (88, 112) and thd == 1.0
    assert rows["fc"] == ("fc_hz", 88, 112)


def test_study_refuses_the_kit_nokit(tmp_path, capsys):
    assert study.main(["--kit", "nokit", "-o", str(tmp_path / "out")]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_study_refuses_a_kit_without_lpf2(tmp_path, capsys, monkeypatch):
    monkeypatch.delattr(kits.load("sg13g2"), "LPF2")
    assert study.main(["--kit", "sg13g2", "-o", str(tmp_path / "out")]) == 2
    assert "accepted: sky130" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_study_refuses_a_missing_limits_file(tmp_path, capsys):
    missing = str(tmp_path / "none.limits.toml")
    assert study.main(["--kit", "sky130", "--config", missing, "-o", str(tmp_path / "out")]) == 2
    assert missing in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


CV_DECK = """gate unit C(V) about vcm
{header}
Vg g 0 dc 0.55
Xunit 0 g 0 0 sky130_fd_pr__nfet_01v8_lvt W={width} L={length} nf=1
.control
op
let c_low = @m.xunit.msky130_fd_pr__nfet_01v8_lvt[cgg]
print c_low
alter Vg = 0.6
op
let c_mid = @m.xunit.msky130_fd_pr__nfet_01v8_lvt[cgg]
print c_mid
alter Vg = 0.65
op
let c_high = @m.xunit.msky130_fd_pr__nfet_01v8_lvt[cgg]
print c_high
.endc
.end
"""


def test_cv_distortion_against_third_order_estimate(tmp_path):
    # C(V) of one gate unit at vcm - 50 mV, vcm and vcm + 50 mV
    deck = CV_DECK.format(header=KIT.sim_header("tt"), width=sizing.GATE_WIDTH_PROBE, length=sizing.GATE_LENGTH)
    found = spice.run(deck, str(tmp_path / "cv"), expect=("c_low", "c_mid", "c_high"))
    low, mid, high = found["c_low"], found["c_mid"], found["c_high"]
    curvature = (low + high - 2 * mid) / (2 * mid * 0.05 ** 2)

    design = sizing.start(KIT, 100.0, 5e-9)
    design.capacitor = "mos"
    caps, _ = sizing.capacitors(KIT, GM, 100.0, *PARASITIC, "mos", mid / sizing.GATE_WIDTH_PROBE)
    design.caps = caps
    design.c1_units, design.c2_units = caps.units
    design.c1_gates, design.c2_gates = caps.gates
    design.c1_gate_width, design.c2_gate_width = caps.widths
    design.predicted = {"gm_ns": GM * 1e9, "parasitic1_pf": PARASITIC[0] * 1e12, "parasitic2_pf": PARASITIC[1] * 1e12}
    tt = {"name": "tt", "process": "tt", "vdd": 1.2}
    thd = study.run((study.thd_deck(design, KIT, tt, 27), str(tmp_path / "thd"), ("thd_pct", "out_vpp")))

    # A grounded pair holds differential charge (Cg / 2)(vd + curvature vd3 / 12). Its third harmonic at the
    # output, a current into node 2 through the filter's impedance there, dominates, since node 1 swings
    # only 2 pi f C2 / Gm of the output.
    amplitude = thd["out_vpp"] / 2
    omega = 3 * 2 * math.pi * study.THD_FREQUENCY
    c1, c2 = caps.node(0), caps.node(1)
    gates2 = caps.gates[1] * caps.gate_unit[1] / 2
    current = gates2 * abs(curvature) / 12 * omega * amplitude ** 3 / 4
    s = 1j * omega
    impedance = abs((c1 * s + GM) / (c1 * c2 * s * s + c2 * GM * s + GM * GM))
    assert thd["thd_pct"] == pytest.approx(100 * current * impedance / amplitude, rel=0.3)


SG13G2 = kits.load("sg13g2")


def sg13g2_models():
    return kits.pdk_path("ihp-sg13g2", "libs.tech", "ngspice", "models")


def test_sg13g2_header_at_tt_as_signoff_writes_it():
    folder = sg13g2_models()
    header = study.corner_header(SG13G2, {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27})
    assert header.splitlines() == [
        f".lib {folder}/cornerMOSlv.lib mos_tt",
        f".lib {folder}/cornerMOShv.lib mos_tt",
        f".lib {folder}/cornerRES.lib res_typ",
        f".lib {folder}/cornerCAP.lib cap_typ",
        f".lib {folder}/cornerHBT.lib hbt_typ",
        f".lib {folder}/cornerDIO.lib dio_tt",
        f".include {folder}/sg13g2_bondpad.lib",
        ".option seed=1 noopiter",
    ]


def test_sg13g2_header_at_the_passive_corners():
    folder = sg13g2_models()
    for end in ("bcs", "wcs"):
        corner = {"name": f"passives_{end}", "process": "tt", "vdd": 1.2, "temp": 27, "res": end, "cap": end}
        lines = study.corner_header(SG13G2, corner).splitlines()
        assert lines[2:4] == [f".lib {folder}/cornerRES.lib res_{end}", f".lib {folder}/cornerCAP.lib cap_{end}"]
        assert lines[0] == f".lib {folder}/cornerMOSlv.lib mos_tt" and lines[5].endswith("dio_tt")
    ss = study.corner_header(SG13G2, {"name": "ss", "process": "ss", "vdd": 1.08, "temp": 27}).splitlines()
    assert ss[1].endswith("cornerMOShv.lib mos_ss") and ss[5].endswith("cornerDIO.lib dio_ss")


def test_sg13g2_header_refuses_a_bad_corner():
    for corner in ({"name": "passives_high", "process": "tt", "res": "high", "cap": "high"},
                   {"name": "slow", "process": "slow"}):
        with pytest.raises(study.StudyError, match=corner["name"]):
            study.corner_header(SG13G2, corner)


def test_sg13g2_mim_unit_from_the_model_by_hand():
    # cmim at cap_typ: 1.5 fF/um2 over the area and 0.04 fF/um along the perimeter, the area term
    # times 0.9 at cap_bcs and 1.1 at cap_wcs
    side = 12.0
    for corner, factor in (("nominal", 1.0), ("low", 0.9), ("high", 1.1)):
        by_hand = (1.5 * factor * side ** 2 + 0.04 * 4 * side) * 1e-15
        assert sizing.unit_capacitance(SG13G2, side, corner) == pytest.approx(by_hand, rel=1e-9)


def sg13g2_design():
    design = sizing.start(SG13G2, 100.0, 5e-9)
    design.capacitor, design.cap_side = "mix", 12.0
    design.c1_units, design.c2_units, design.c1_gates, design.c2_gates = 2, 4, 2, 4
    design.c1_gate_width, design.c2_gate_width = 14.35, 14.3
    return design


def test_leak_deck_names_the_sg13g2_vectors(tmp_path):
    corner = {"name": "ff", "process": "ff", "vdd": 1.32, "temp": 27}
    deck = study.leak_deck(sg13g2_design(), SG13G2, corner, 70, str(tmp_path / "lpf2.spice"))
    lines = {line.split("=")[0].split()[1]: line for line in deck.splitlines() if line.startswith("let ")}
    assert lines["leak_1"].count("@n.xdut.xg1p_") == 6 and lines["leak_2"].count("@n.xdut.xg2p_") == 12
    for field in ("igs", "igd", "igb"):
        assert f"abs(@n.xdut.xg2p_4.nsg13_hv_nmos[{field}])" in lines["leak_2"]
    assert lines["branch_1"] == "let branch_1 = abs(@n.xdut.xmirror1.xoah.nsg13_hv_pmos[ids])"
    assert lines["branch_2"] == "let branch_2 = abs(@n.xdut.xmirror2.xoah.nsg13_hv_pmos[ids])"
    assert "@m." not in deck and ".option seed=1 noopiter" in deck


def test_cv_deck_takes_the_sg13g2_units_from_the_netlist():
    lines = study.capacitor_lines(sg13g2_design()).splitlines()
    assert "XC1_1 n1p n1n cap_cmim w=12u l=12u" in lines and "XC2_4 outn outp cap_cmim w=12u l=12u" in lines
    assert "XG2N_4 vss outn vss vss sg13_hv_nmos w=14.3u l=5u ng=1" in lines
    assert len(lines) == 2 + 4 + 2 * (2 + 4)


def test_start_file_of_each_kit(tmp_path):
    # the kit's own start-up file, as signoff starts ngspice on the kit, and one thread
    for kit in (SG13G2, KIT):
        folder = str(tmp_path / kit.NAME)
        os.makedirs(folder)
        study.start_files(kit, folder)
        study.start_files(kit, folder)
        spice.one_thread(folder)
        with open(os.path.join(folder, ".spiceinit")) as handle:
            lines = [line.strip() for line in handle if line.strip() and not line.startswith("*")]
        assert lines.count(spice.THREADS_LINE) == 1
        assert ("set ngbehavior=hsa" in lines) == (kit.NAME == "sky130")
        assert (len([line for line in lines if line.startswith("osdi")]) == 4) == (kit.NAME == "sg13g2")
