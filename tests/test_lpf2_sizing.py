"""lpf2 hand sizing against ngspice at tt, and its two rejections."""

import math

import pytest

from gold_tile import kits, spice
from gold_tile.blocks.lpf2 import sizing


@pytest.fixture(scope="module")
def sized(lpf2_sized):
    return lpf2_sized


@pytest.fixture(scope="module")
def linear(lpf2_linear):
    return lpf2_linear


@pytest.fixture(scope="module")
def gm(sized):
    design, kit, netlist, folder = sized
    deck = spice.bench_deck("gm", "lpf2", netlist, kit)
    return spice.run(deck, str(folder / "gm"), expect=("gm_ns", "range_mv", "go_ps"), kit=kit)


def test_fc_against_ac(sized, linear):
    assert sized[0].predicted["fc_hz"] == pytest.approx(linear["fc_hz"], rel=0.05)


def test_noise_against_noise_analysis(sized, linear):
    assert sized[0].predicted["irn_uvrms"] == pytest.approx(linear["irn_uvrms"], rel=0.25)


def test_gm_against_gm_bench(sized, gm):
    assert sized[0].predicted["gm_ns"] == pytest.approx(gm["gm_ns"], rel=0.05)


def test_supply_current_against_op(sized, linear):
    assert sized[0].predicted["idd_na"] == pytest.approx(linear["idd_na"], rel=0.10)


def test_butterworth_capacitors(sized):
    design = sized[0]
    assert design.predicted["q"] == pytest.approx(1 / math.sqrt(2), rel=0.03)
    assert design.predicted["c2_pf"] == pytest.approx(2 * design.predicted["c1_pf"], rel=0.06)


def test_symmetric_schematic_gives_a_finite_psrr(linear):
    assert math.isfinite(linear["psrr_db"]) and linear["psrr_db"] > 40


def test_netlist_has_kit_devices_only(sized):
    own = set()
    for line in sized[2].read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            own.add(words[1])
            continue
        if words[0].startswith("."):
            continue
        assert words[0][0] in "Xx", line
        model = next(word for word in words[1:] if "=" not in word and (word.startswith("sky130_fd_pr__")
                                                                        or word in own))
        assert model.startswith("sky130_fd_pr__") or model in own, line
        assert not any(word.lower().startswith("m=") for word in words), line


UT_HOT = sizing.thermal_voltage(sizing.HOT)


def test_diode_just_under_four_ut_is_rejected():
    with pytest.raises(sizing.Rejected, match="mirror"):
        sizing.check_diodes({"bias": 6 * UT_HOT, "mirror": 4 * UT_HOT * 0.999})


def test_diode_just_over_four_ut_passes():
    sizing.check_diodes({"bias": 6 * UT_HOT, "mirror": 4 * UT_HOT * 1.001})


def test_lowest_diode_is_named_in_either_order():
    for diodes in ({"a": 3.0 * UT_HOT, "b": 2.0 * UT_HOT}, {"b": 2.0 * UT_HOT, "a": 3.0 * UT_HOT}):
        with pytest.raises(sizing.Rejected, match="diode b"):
            sizing.check_diodes(diodes)


def test_gate_leaking_just_over_one_percent_is_rejected():
    with pytest.raises(sizing.Rejected, match="pair"):
        sizing.check_gate_leakage({"pair": (1.001e-12, 100e-12), "sink": (0.0, 100e-12)})


def test_gate_leaking_just_under_one_percent_passes():
    sizing.check_gate_leakage({"pair": (0.999e-12, 100e-12), "sink": (0.0, 100e-12)})


def test_worst_gate_is_named_in_either_order():
    for gates in ({"a": (2e-12, 100e-12), "b": (3e-12, 100e-12)}, {"b": (3e-12, 100e-12), "a": (2e-12, 100e-12)}):
        with pytest.raises(sizing.Rejected, match="gate b"):
            sizing.check_gate_leakage(gates)


def test_missing_leakage_figure_fails():
    with pytest.raises(sizing.Rejected):
        sizing.check_gate_leakage({"pair": (math.nan, 100e-12)})
    with pytest.raises(sizing.Rejected):
        sizing.check_diodes({"pair": math.nan})


def test_sized_design_passes_both_rejections(sized):
    assert sized[0].predicted["least_diode_ut"] >= 4.0


def test_noise_integral_against_hand_figure():
    # 1 nV2/Hz white over 1 to 100 Hz, four transconductors and Gm3's rise: 396 + (1e6 - 1) / (6 fc2)
    fc = 100.0
    expected = math.sqrt(1e-18 * (4 * 99 + (100 ** 3 - 1) / (6 * fc ** 2)))
    assert sizing.filter_noise(1e-18, 0.0, fc) == pytest.approx(expected, rel=1e-3)


def test_cutoff_of_butterworth():
    gm, c1 = 1e-9, 1e-12
    fc = gm / (2 * math.pi * math.sqrt(2) * c1)
    assert sizing.cutoff(gm, c1, 2 * c1) == pytest.approx(fc, rel=1e-6)


def test_garbled_probe_output_fails(monkeypatch, tmp_path):
    design = sizing.start(kits.load("sky130"), 100.0, 5e-9)
    monkeypatch.setattr(spice, "run_text", lambda *args, **kwargs: ({}, "ngspice printed nothing useful\n"))
    with pytest.raises(spice.SimError):
        sizing.probe(design, str(tmp_path))


def test_probe_without_a_spectrum_fails(monkeypatch, tmp_path):
    design = sizing.start(kits.load("sky130"), 100.0, 5e-9)
    text = "@m.xgm.xpa.msky130_fd_pr__nfet_01v8_lvt[gm] = 1e-09\ngm_phase = -0.01\n"
    monkeypatch.setattr(spice, "run_text", lambda *args, **kwargs: ({}, text))
    with pytest.raises(spice.SimError, match="spectrum"):
        sizing.probe(design, str(tmp_path))


def share_limit(units, gm_first=8e-9, fc=100.0):
    return sizing.DEVICE_SHARE * gm_first / units / (2 * math.pi * math.sqrt(2) * fc)


def test_devices_just_under_their_share_of_c1_pass():
    assert sizing.within_share([2, 3], share_limit(2) * 0.999, 8e-9, 100.0) == [2]


def test_devices_just_over_their_share_of_c1_are_refused():
    assert sizing.within_share([2, 3], share_limit(2) * 1.001, 8e-9, 100.0) == []


def test_share_keeps_the_lower_divisions_in_either_order():
    for divisions in ([2, 3, 4], [4, 3, 2]):
        assert sorted(sizing.within_share(divisions, share_limit(3) * 0.999, 8e-9, 100.0)) == [2, 3]


def test_missing_device_capacitance_passes_no_division():
    assert sizing.within_share([2, 3], math.nan, 8e-9, 100.0) == []
