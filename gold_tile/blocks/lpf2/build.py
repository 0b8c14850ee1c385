"""Writes the sized lpf2 netlist and its sizing report."""

import json
import os
import shutil
import tempfile

from ... import kits
from ...cells import units
from . import area, floorplan, sizing

BLOCKS = ("lpf2",)


# bias current in nA of a call that names none
IBIAS_NA = 5.0


def resolve(args):
    return check(args.name, args.kit, args.fc, args.ibias)


def check(name, kit_name, fc, ibias_na):
    """The kit module of a block call, or a UsageError that names the bad value."""
    if name not in BLOCKS:
        raise kits.UsageError(f"unknown block '{name}'; accepted: {', '.join(BLOCKS)}")
    kit = kits.load(kit_name)
    sizing.check_value("fc", fc, *sizing.FC_RANGE, "Hz")
    sizing.check_value("ibias", ibias_na * 1e-9, *sizing.IBIAS_RANGE, "nA", scale=1e-9)
    if not hasattr(kit, "LPF2"):
        raise kits.UsageError(f"lpf2 is not designed on kit {kit_name} yet; accepted: sky130, sg13g2")
    return kit


def default_name(args):
    return args.name


def report(design, cell, plan=None):
    """The sizing report: sizes, capacitor units and the predicted figures at tt and 27 C."""
    p = design.predicted
    lines = [f"# {cell} sizing on {design.kit.NAME}", "",
             f"fc {design.fc:g} Hz from ibias {design.ibias * 1e9:g} nA. "
             + ("The block call draws the routed layout beside this report (lpf2.gds)." if drawn(design.kit.NAME, cell)
                else "The block's layout is not assembled yet."), "",
             "| device | W/L (um) |", "|---|---|"]
    shapes = [("nmos unit, lower and upper", design.nunit),
              (f"pmos unit, {design.punit[2]} lower in series and upper", design.punit[:2]),
              (f"pmos mirror, {design.mirror[2]} lower in series and upper", design.mirror[:2]),
              ("CMFB sense", (design.sense,))]
    for name, stage in design.stages.items():
        shapes += [(f"{cell}_{name} input pair", (stage.pair,)), (f"{cell}_{name} input follower", (stage.follower,)),
                   (f"{cell}_{name} replica", (stage.replica,)),
                   (f"{cell}_{name} degeneration half", (stage.degeneration,)),
                   (f"{cell}_{name} tail and follower sink, {stage.tail[2]} lower in series and upper", stage.tail[:2]),
                   (f"{cell}_{name} replica source, {stage.source[2]} lower in series and upper", stage.source[:2])]
    for name, parts in shapes:
        lines.append(f"| {name} | {', '.join(f'{s.width:g}/{s.length:g}' for s in parts)} |")
    areas = sizing.gate_areas(design.netlist(cell), {cap["model"] for cap in design.kit.CAPS.values()})
    lines += ["", "| subcircuit | instances | gate area of one (um2) |", "|---|---|---|"]
    lines += [f"| {name} | {count} | {total:.0f} |" for name, (_, total, count) in areas.items() if name != cell]
    lines += [f"| {cell}'s own gate capacitor units | 1 | {areas[cell][0]:.0f} |",
              f"| {cell} in all | 1 | {areas[cell][1]:.0f} |"]
    lines += ["", "| quantity | value |", "|---|---|",
              f"| bias division | {sizing.FIRST_UNITS} x {design.second_units} |",
              f"| unit current | {p['unit_current_na']:.4g} nA |",
              f"| {cell}_gm pair gm and source transconductance | {p['pair_gm_ns']:.4g} and {p['pair_gms_ns']:.4g} nS |",
              f"| {cell}_gm degeneration conductance, both halves | {p['degeneration_ns']:.4g} nS |",
              f"| {cell}_gm Gm | {p['gm_ns']:.4g} nS |",
              f"| {cell}_gm degeneration ratio | {p['rho']:.3f} |",
              f"| {cell}_gms pair gm, degeneration conductance of both halves and Gm | "
              f"{p['small_pair_gm_ns']:.4g}, {p['small_degeneration_ns']:.4g} and {p['small_gm_ns']:.4g} nS |",
              f"| {cell}_gms degeneration ratio | {p['small_rho']:.3f} |",
              f"| capacitor option | {design.capacitor} |",
              f"| MIM unit | {design.cap_side:g} x {design.cap_side:g} um |" if design.c2_units
              else "| MIM unit | none |",
              f"| gate unit | {sizing.GATE_DEVICE[design.kit.NAME]}, W {design.c1_gate_width:g} um (C1) and "
              f"{design.c2_gate_width:g} um (C2), L {sizing.GATE_LENGTH:g} um |" if design.c2_gates
              else "| gate unit | none |",
              f"| C1 | {design.c1_units} MIM units and {design.c1_gates} gate unit{'s' * (design.c1_gates != 1)} "
              f"a side, {p['c1_pf']:.4g} pF with {p['parasitic1_pf']:.3g} pF of devices, "
              f"MIM share {p['mim_share1']:.2f} |",
              f"| C2 | {design.c2_units} MIM units and {design.c2_gates} gate unit{'s' * (design.c2_gates != 1)} "
              f"a side, {p['c2_pf']:.4g} pF with {p['parasitic2_pf']:.3g} pF of devices and load, "
              f"MIM share {p['mim_share2']:.2f} |",
              f"| MIM and gate area | {p['mim_um2']:.0f} and {p['gate_um2']:.0f} um2 |",
              f"| fc shift when one MIM unit or one gate unit of C2 goes | {p['mim_unit_shift_pct']:+.2f}% and "
              f"{p['gate_unit_shift_pct']:+.2f}% |",
              "", "| predicted at tt, 27 C | value |", "|---|---|",
              f"| fc | {p['fc_hz']:.4g} Hz |",
              f"| fc at passives_low and passives_high | {p['fc_passives_low_hz']:.4g} and "
              f"{p['fc_passives_high_hz']:.4g} Hz |",
              f"| Q from the capacitors | {p['q']:.4f} |",
              f"| pole of each Gm, from its phase at 100 Hz | {p['mirror_pole_hz']:.4g} Hz ({p['small_mirror_pole_hz']:.4g} "
              f"Hz with {cell}_gms) |",
              f"| input-referred noise, 1 to 100 Hz | {p['irn_uvrms']:.4g} uVrms ({p['irn_hot_uvrms']:.4g} at 70 C) |",
              f"| 1/f share of the noise power, all devices and the pmos mirrors | {p['flicker_share_pct']:.3g}% and "
              f"{p['mirror_flicker_share_pct']:.3g}% |",
              f"| supply current | {p['idd_na']:.4g} nA |",
              f"| least diode voltage at ff, fs and sf and 70 C | {p['least_diode_ut']:.3f} UT ({design.least_diode}) |",
              f"| least headroom of a current source at ss, 1.08 V and 0 C, input 30 mV under vcm, either peak of "
              f"150 mVpp | {design.least_headroom[1] * 1e3:.1f} mV, "
              f"{design.least_headroom[1] / sizing.thermal_voltage(sizing.HEADROOM_CORNER[2]):.2f} UT "
              f"({design.least_headroom[0]}) |"]
    if plan:
        found, chosen = plan
        strips = ("" if hasattr(design.kit, "STRIP_TYPES") else " The row drawer does not draw strips of series "
                  "gates on this kit yet, so its transistor sub-cells are priced from the strips' design rules and "
                  "not yet compared with a drawing; its MIM arrays are drawn by caparray.")
        lines += ["", "Area of each sub-cell, predicted from the row drawer's pitch, and the block box of the "
                      "floorplan that packs them." + strips, ""] + floorplan.table(found, chosen)
        if f"{cell}_c1" in found:
            lines += ["", "The same MIM area in more and smaller units, priced by the same floorplan:", "",
                      "| units of C1 and C2 | unit side (um) | both arrays (um2) | block box (um2) |", "|---|---|---|---|"]
            lines += [f"| {count} and {2 * count}{' (sized)' if k == 0 else ''} | {side:.2f} | {arrays:,.0f} | "
                      f"{block:,.0f} |" for k, (count, side, arrays, block) in
                      enumerate(floorplan.unit_counts(design.kit, found, cell))]
    if design.notes:
        lines += ["", "Bias divisions tried and rejected:", ""] + [f"- {note}" for note in design.notes]
    return "\n".join(lines) + "\n"


def layout_plan(design, cell):
    """Every sub-cell's box by the area model and the floorplan, where the kit has a unit table."""
    if design.kit.NAME not in units.load_table():
        return None
    found = area.boxes(design.kit, design.netlist(cell), cell)
    return found, floorplan.floorplan(found)


def parameters(design, fc, ibias_na, plan=None):
    """The call's values as given, the bias division as resolved, what the sizing predicts, and the
    floorplan of the area model where there is one."""
    data = {"given": {"kit": design.kit.NAME, "fc_hz": fc, "ibias_na": ibias_na},
            "resolved": {"second_units": design.second_units, "capacitor": design.capacitor,
                         "least_headroom": list(design.least_headroom)},
            "predicted": design.predicted}
    if plan:
        data["floorplan"] = floorplan.record(*plan)
    return json.dumps(data, indent=1) + "\n"


def make(args, cell, out, progress=print):
    design, paths = write(resolve(args), args.fc, args.ibias, cell, out)
    if drawn(design.kit.NAME, cell):
        from . import block
        paths += block.draw_block(paths[0], out, progress)
    return design, paths


def drawn(kit_name, cell):
    """Whether the block call draws the layout: on sky130, for the block under its own name."""
    return kit_name == "sky130" and cell == "lpf2"


def write(kit, fc, ibias_na, cell, out):
    """Sizes the block and writes its netlist and sizing report into out; returns the design and paths."""
    with tempfile.TemporaryDirectory(prefix="gold-tile-") as work:
        design = sizing.size(kit, fc, ibias_na * 1e-9, os.path.join(work, "sizing"))
        plan = layout_plan(design, cell)
        views = {cell + ".spice": design.netlist(cell), cell + "_sizing.md": report(design, cell, plan),
                 cell + ".json": parameters(design, fc, ibias_na, plan)}
        for name, text in views.items():
            with open(os.path.join(work, name), "w") as handle:
                handle.write(text)
        os.makedirs(out, exist_ok=True)
        for name in views:
            shutil.copy(os.path.join(work, name), os.path.join(out, name))
    return design, [os.path.join(out, name) for name in views]
