"""The pricing of lpf2's reserve levers: its hand figures, its limits and its refusals."""

import math
import os

import pytest

from gold_tile import spice
from gold_tile.blocks.lpf2 import area, floorplan, levers, sensitivity, sizing

LIMITS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff",
                      "lpf2-sky130.limits.toml")

PREDICTED = ("gm_ns", "rho", "mirror_pole_hz", "parasitic1_pf", "parasitic2_pf", "gate_pf_per_um", "c1_pf", "c2_pf",
             "irn_hot_uvrms", "flicker_share_pct", "fc_hz")


@pytest.fixture(scope="module")
def sized(lpf2_sized, lpf2_netlist):
    design, kit, _, _ = lpf2_sized
    with open(lpf2_netlist) as handle:
        text = handle.read()
    return levers.design_of(kit, text, design.ibias), {key: design.predicted[key] for key in PREDICTED}, text


def test_the_design_is_read_back_from_its_netlist(sized, lpf2_sized):
    design, predicted, text = sized
    assert design.netlist() == text
    assert (design.first_units, design.second_units) == (sizing.FIRST_UNITS, lpf2_sized[0].second_units)
    assert design.unit_current == pytest.approx(lpf2_sized[0].unit_current)
    assert levers.capacitors_of(design, predicted).node(1) * 1e12 == pytest.approx(predicted["c2_pf"], rel=1e-3)


def test_a_changed_size_in_the_netlist_fails(sized):
    design, _, text = sized
    garbled = text.replace("W=12.5 L=16.895", "W=12.5 L=16.9", 1)
    if garbled == text:
        garbled = text.replace("XC1_1", "XC1_9", 1)
    with pytest.raises(ValueError, match="differs|not one"):
        levers.design_of(design.kit, garbled, design.ibias)
    with pytest.raises(ValueError, match="title"):
        levers.design_of(design.kit, "\n".join(text.splitlines()[2:]), design.ibias)


def test_a_report_whose_capacitance_is_not_the_netlists_fails(sized):
    design, predicted, _ = sized
    with pytest.raises(ValueError, match="c1_pf"):
        levers.capacitors_of(design, dict(predicted, c1_pf=predicted["c1_pf"] * 1.01))


def test_dropped_unit_step_against_one_unit_over_the_node(sized):
    design, predicted, _ = sized
    caps = levers.capacitors_of(design, predicted)
    kit = design.kit
    gm, pole = predicted["gm_ns"] * 1e-9, predicted["mirror_pole_hz"]
    step, side = levers.dropped_step(kit, caps, gm, pole)
    assert side == pytest.approx(design.cap_side, abs=0.01)

    # by hand: fc goes as 1 / C2 at Q = 0.707, and the differential C2 loses one unit at passives_low
    ratio = kit.mim_unit(design.cap_side, "low") / kit.mim_unit(design.cap_side)
    unit, node = caps.mim_unit * ratio, caps.node(1, ratio)
    assert step == pytest.approx(unit / (node - unit), rel=0.1)

    # twice as many units of half the capacitance: half the step
    assert levers.dropped_step(kit, caps, gm, pole, 2)[0] == pytest.approx(step / 2, rel=0.1)


def test_the_fault_is_caught_only_past_the_fc_row():
    bounds, _ = levers.read_limits(LIMITS)
    assert levers.caught(112.001, bounds) and not levers.caught(112.0, bounds)

    # the sized count's own step gives back the signoff run's 113.7 Hz; half the step lands inside the row
    assert levers.faulted_fc(0.06, 0.06) == pytest.approx(levers.MEASURED["fc_low_dropped_hz"])
    assert levers.faulted_fc(0.03, 0.06) == pytest.approx(106.9 + 6.8 / 2)
    assert not levers.caught(levers.faulted_fc(0.03, 0.06), bounds)


def test_centring_by_hand():
    bounds, _ = levers.read_limits(LIMITS)
    plan = levers.centring(bounds)

    # the greatest of 300 samples, 0.44 dB, lies 0.52 dB over the mean of -0.08 dB at a sigma of 0.169 dB
    assert plan["z"] == pytest.approx(0.52 / 0.169)
    assert plan["shift_db"] == pytest.approx(-0.17) and plan["ratio"] == pytest.approx(0.98062, abs=1e-5)
    assert plan["sigma_db"] == pytest.approx((0.75 - 0.06) / (0.52 / 0.169))

    # Gm = (gm / 2) rho / (1 + rho): at rho 1.1015, Gm x 0.98062 needs rho 1.0576, so L 16.895 * 1.1015 / 1.0576
    assert levers.degeneration_length(16.895, 1.1015, 0.98062) == pytest.approx(17.595, abs=0.006)


def test_no_margin_left_fails():
    bounds, _ = levers.read_limits(LIMITS)
    with pytest.raises(ValueError, match="no margin"):
        levers.centring(bounds, dict(levers.MEASURED, dc_greatest_db=0.5))


def test_least_margin_names_the_nearer_limit_in_either_order():
    assert levers.least_margin((-0.9, 0.3), -1.0, 0.5) == (pytest.approx(0.1), "lower")
    assert levers.least_margin((-0.7, 0.45), -1.0, 0.5) == (pytest.approx(0.05), "upper")


def test_fc_sigma_is_held_at_its_bound_and_not_past_it():
    assert levers.holds_fc(0.053) and not levers.holds_fc(0.05301)


def test_diode_rule_just_past_and_just_inside():
    least = sizing.DIODE_LEAST_UT * sizing.thermal_voltage(sizing.HOT)
    assert levers.under_rule({"a": (least * 0.999, "fs"), "b": (least, "ff")}) == {"a"}
    assert levers.under_rule({"a": (math.nan, "fs")}) == {"a"}


def test_least_diode_over_the_corners_in_either_order():
    runs = [("ff", {"ps": 0.130, "pb": 0.150}), ("fs", {"ps": 0.120, "pb": 0.160})]
    assert levers.least_levels(runs, "here") == {"ps": (0.120, "fs"), "pb": (0.150, "ff")}
    assert levers.least_levels(runs[::-1], "here") == {"ps": (0.120, "fs"), "pb": (0.150, "ff")}
    with pytest.raises(spice.SimError, match="pb"):
        levers.least_levels(runs + [("sf", {"ps": 0.2, "pb": math.nan})], "here")


def test_shrink_by_hand():
    device = sensitivity.Device(("xdut", "xgm1", "xtal"), "n", 8.0, 20.0)
    other = sensitivity.Device(("xdut", "xgm1", "xpa"), "n", 14.0, 14.0)
    # 0.3 and 0.4 dB: 0.5 dB in all; at 0.6 dB the tail's 0.09 dB2 may grow by 0.11 dB2, so to 0.09 / 0.2 of its area
    results = [(device, 0.3, 0.0, 1e-3), (other, 0.4, 0.001, 1e-3)]
    chosen = levers.tails_and_sinks(("xgm1",), reference=False)
    assert levers.shrink(results, chosen, 0.6, 0) == pytest.approx(0.09 / 0.2)
    assert levers.shrink(results, chosen, 0.5, 0) == 1.0
    with pytest.raises(ValueError, match="none of the chosen"):
        levers.shrink(results, chosen, 0.6, 1)


def test_least_stacks_finds_each_composites_own_least():
    def evaluate_with(needs):
        calls = []

        def evaluate(stacks):
            calls.append(stacks)
            return {key for key, stack in stacks.items() if stack < needs[key]}
        return evaluate, calls

    for needs in ({"gm source": 12, "punit": 5}, {"gm source": 30, "punit": 16}):
        evaluate, calls = evaluate_with(needs)
        assert levers.least_stacks(evaluate, {"gm source": 8, "punit": 4}) == needs
        assert len(calls) <= 6
    evaluate, _ = evaluate_with({"gm source": 33, "punit": 5})
    with pytest.raises(sizing.Rejected, match="gm source"):
        levers.least_stacks(evaluate, {"gm source": 8, "punit": 4})


def test_noise_factor_by_hand():
    # white noise alone goes as kT/C: half the capacitance, sqrt(2) the noise
    assert levers.noise_factor(0.5, 0.0) == pytest.approx(math.sqrt(2))
    assert levers.noise_factor(0.5, 0.025) == pytest.approx(math.sqrt(0.975 * 2 + 0.025))


def test_gm1_on_its_own_stage(sized):
    design, _, text = sized
    kit = design.kit
    tail = design.stages["gms"].tail
    changed = levers.own_stage(kit, text, 17.595, tail, "nbs")
    cells, _ = sensitivity.subcircuits(changed)
    assert levers.instance(cells, "lpf2_gm1", "Xda")[-3:-1] == ["W=12.5", "L=17.595"]
    assert levers.instance(cells, "lpf2_gm1", "Xtah")[-3:-1] == ["W=4", "L=5"]
    assert levers.instance(cells, "lpf2", "xgm1")[5:] == ["nbs", "ps", "vdd", "vss", "lpf2_gm1"]
    assert levers.instance(cells, "lpf2", "xgm4")[-1] == "lpf2_gm" and cells["lpf2_gm"] == sensitivity.subcircuits(
        text)[0]["lpf2_gm"]
    models = {device.model for device in kit.DEVICES.values()}
    assert len(sensitivity.devices(changed, models)) == len(sensitivity.devices(text, models))
    found = area.boxes(kit, changed)
    assert found["lpf2_gm1"]["instances"] == 1 and found["lpf2_gm"]["instances"] == 1
    assert levers.block_area(area.boxes(kit, text)) == pytest.approx(floorplan.floorplan(area.boxes(kit, text))["area_um2"])
    with pytest.raises(ValueError, match="lpf2_gm"):
        levers.own_stage(kit, text.replace("lpf2_gm ", "lpf2_gx "), 17.595)


def test_devices_that_differ_fail(sized):
    design, _, text = sized
    models = {device.model for device in design.kit.DEVICES.values()}
    devices = sensitivity.devices(text, models)
    results = [(device, 0.0, 0.0, 1e-3) for device in devices]
    with pytest.raises(ValueError, match="different devices"):
        levers.rescaled(results, devices[1:], design.kit.threshold_mismatch())


def test_garbled_sensitivity_file_fails(sized, tmp_path):
    design, _, text = sized
    models = {device.model for device in design.kit.DEVICES.values()}
    devices = sensitivity.devices(text, models)
    good = tmp_path / "devices.csv"
    sensitivity.write_csv([(device, 0.01, 0.001, 1e-3) for device in devices], str(good))
    assert len(levers.load_results(str(good), text, design.kit)) == len(devices)
    lines = good.read_text().splitlines()
    figure = lines[2].split(",")[:-1] + ["x"]
    cases = {"header": "\n".join(lines[1:]), "figure": "\n".join(lines[:2] + [",".join(figure)] + lines[3:]),
             "devices": "\n".join(lines[:-1])}
    for name, body in cases.items():
        path = tmp_path / f"{name}.csv"
        path.write_text(body + "\n")
        with pytest.raises(ValueError):
            levers.load_results(str(path), text, design.kit)


def test_limits_without_a_row_fail(tmp_path):
    text = open(LIMITS).read()
    cut = text.replace('name = "noise"', 'name = "noise_gone"')
    path = tmp_path / "limits.toml"
    path.write_text(cut)
    with pytest.raises(ValueError, match="noise"):
        levers.read_limits(str(path))
    path.write_text(text.replace("[[spec]]", "[[spec", 1))
    with pytest.raises(ValueError, match="cannot read"):
        levers.read_limits(str(path))


def test_the_command_refuses_a_garbled_netlist_before_any_run(tmp_path, capsys):
    netlist = tmp_path / "lpf2.spice"
    netlist.write_text("* not a netlist of lpf2\n")
    out = tmp_path / "out"
    assert levers.main(["--netlist", str(netlist), "-o", str(out)]) == 2
    assert "title" in capsys.readouterr().err
    assert not out.exists()
