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
    return spice.run(deck, str(folder / "gm"), expect=("gm_ns", "small_gm_ns", "range_mv", "go_ps"), kit=kit)


def test_fc_against_ac(sized, linear):
    assert sized[0].predicted["fc_hz"] == pytest.approx(linear["fc_hz"], rel=0.05)


def test_noise_against_noise_analysis(sized, linear):
    assert sized[0].predicted["irn_uvrms"] == pytest.approx(linear["irn_uvrms"], rel=0.25)


def test_gm_against_gm_bench(sized, gm):
    assert sized[0].predicted["gm_ns"] == pytest.approx(gm["gm_ns"], rel=0.05)


def test_small_stage_gm_against_gm_bench(sized, gm):
    assert sized[0].predicted["small_gm_ns"] == pytest.approx(gm["small_gm_ns"], rel=0.05)


def test_small_stage_has_the_gm_of_the_large_one(sized):
    predicted = sized[0].predicted
    assert predicted["small_gm_ns"] == pytest.approx(predicted["gm_ns"], rel=sizing.GM_MATCH)


def test_small_stage_has_a_quarter_of_the_gate_area(sized):
    stages = sized[0].stages
    assert stages["gms"].gate_um2() < 0.3 * stages["gm"].gate_um2()


def test_supply_current_against_op(sized, linear):
    assert sized[0].predicted["idd_na"] == pytest.approx(linear["idd_na"], rel=0.10)


def test_butterworth_capacitors(sized):
    design = sized[0]
    assert design.predicted["q"] == pytest.approx(1 / math.sqrt(2), rel=0.03)
    assert design.predicted["c2_pf"] == pytest.approx(2 * design.predicted["c1_pf"], rel=0.06)


def test_symmetric_schematic_gives_a_finite_psrr(linear):
    assert math.isfinite(linear["psrr_db"]) and linear["psrr_db"] > 40


def test_gm2_and_gm3_take_the_small_stage(sized):
    lines = [line.split() for line in sized[2].read_text().splitlines()]
    stages = {words[0]: (words[5], words[6], words[-1]) for words in lines if words and words[0].startswith("xgm")}
    assert stages == {"xgm1": ("nb", "ps", "lpf2_gm"), "xgm2": ("nbs", "pss", "lpf2_gms"),
                      "xgm3": ("nbs", "pss", "lpf2_gms"), "xgm4": ("nb", "ps", "lpf2_gm")}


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


def test_noise_integral_of_the_small_stage_alone():
    # only Gm2 and Gm3's stage: 2 x 99 + (1e6 - 1) / (6 fc2)
    fc = 100.0
    expected = math.sqrt(1e-18 * (2 * 99 + (100 ** 3 - 1) / (6 * fc ** 2)))
    assert sizing.filter_noise(0.0, 0.0, fc, (1e-18, 0.0)) == pytest.approx(expected, rel=1e-3)


def test_matching_ratio_gives_the_asked_gm():
    rho = sizing.matching_ratio(2.5e-9, 10e-9)
    assert 10e-9 / 2 * rho / (1 + rho) == pytest.approx(2.5e-9, rel=1e-9)


def test_no_ratio_reaches_half_the_pair_gm():
    with pytest.raises(sizing.Rejected, match="no degeneration"):
        sizing.matching_ratio(5e-9, 10e-9)


def test_bisection_finds_the_largest_passing_division():
    tried = []

    def attempt(units):
        tried.append(units)
        if units > 4:
            raise sizing.Rejected(f"diode at {units}")
        return units * 10

    notes = []
    assert sizing.largest_passing([8, 2, 3, 4, 5, 6, 7], attempt, notes) == (4, 40)
    assert len(tried) == 3 and len(notes) == 1


def test_bisection_with_no_passing_division_fails():
    def attempt(units):
        raise sizing.Rejected(f"diode at {units}")

    with pytest.raises(sizing.Rejected, match="diode at 2"):
        sizing.largest_passing([2, 3, 4], attempt, [])


def test_gate_areas_count_subcircuits_and_skip_capacitors():
    netlist = "\n".join([
        ".subckt unit a b", "X1 a b b b nfet W=2 L=3", ".ends unit",
        ".subckt pair a b", "X1 a b unit", "X2 b a unit", "X3 a b a a nfet W=1 L=1", ".ends pair",
        ".subckt top a b", "X1 a b pair", "X2 a b unit", "XC1 a b mim W=10 L=10", ".ends top"])
    areas = sizing.gate_areas(netlist, {"mim"})
    assert areas == {"unit": (6.0, 6.0, 3), "pair": (1.0, 13.0, 1), "top": (0.0, 19.0, 1)}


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
    text = "@m.xgm.xpa.msky130_fd_pr__nfet_01v8_lvt[gm] = 1e-09\ngm_phase = -0.01\ngms_phase = -0.01\n"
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
