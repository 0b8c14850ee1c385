"""lpf2's reserve area levers on sky130, priced on a sized netlist and not applied."""

import argparse
import concurrent.futures
import csv
import dataclasses
import json
import math
import os
import re
import sys
import tomllib

from ... import kits, spice
from . import area, floorplan, sensitivity, sizing, study

CELL = "lpf2"

# Signoff figures of lpf2-sky130 on the schematic that the levers start from: the DC gain of 300 fresh
# mismatch samples at commit c21d188, and from the run at commit a0792fc the greatest fc (passives_low,
# 70 C) with and without one C2 unit, the worst noise and the least dynamic range.
MEASURED = {"dc_mean_db": -0.08, "dc_greatest_db": 0.440, "dc_sigma_db": 0.169, "fc_low_hz": 106.9,
            "fc_low_dropped_hz": 113.7, "noise_uvrms": 109.1, "dr_db": 55.4}

# fc sigma over mean that the first lever must keep by the sensitivity method. Thirty samples know a
# sigma to about 13%, so the stretch row's 0.06 needs this much room.
FC_SIGMA_HELD = 0.053

# rows of the limits file that the levers are priced against
ROWS = {"dc_gain_mismatch": ("min", "max"), "fc": ("max",), "noise": ("max",), "dynamic_range": ("min",),
        "fc_sigma": ("max",)}
POINTS = ("tt", "passives_low", "passives_high")

# bias divisions for the smaller capacitors: ibias over first units, then over second units
DIVISIONS = ((7, 3), (8, 3), (8, 4))

# The composite behind each diode of the rule: lengthening it raises the diode, and every device that
# mirrors the diode takes the same shape. The replicas set the degeneration ratio and have none.
RESHAPED = {"bias": "nunit", "sink mirror": "nunit", "pmos reference": "punit", "transconductor mirror": "mirror",
            "nmos reference": "gm tail", "replica source reference": "gm source", "small nmos reference": "gms tail",
            "small replica source reference": "gms source"}

# a composite may grow to this many times its lower devices
STACK_MOST = 4

# MIM options: the sized count of units split into this many times as many
SPLITS = (1, 2, 4, 8)

CSV_HEADER = ["device", "model", "w_um", "l_um", "sigma_mv", "dc_db_per_mv", "fc_share_per_mv"]


def read_limits(path):
    """The bounds of the priced rows by (row, bound), and the signoff corners by name."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise ValueError(f"cannot read the limits file {path}: {exc}") from None
    named = {spec.get("name"): spec for spec in data.get("spec", [])}
    bounds = {}
    for row, kinds in ROWS.items():
        for kind in kinds:
            value = named.get(row, {}).get(kind)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{path} gives the row {row} no {kind}")
            bounds[(row, kind)] = float(value)
    corners = {corner.get("name"): corner for corner in data.get("corner", [])}
    missing = [name for name in POINTS if name not in corners]
    if missing:
        raise ValueError(f"{path} has no corner {missing[0]}")
    return bounds, corners


# the design behind a netlist

@dataclasses.dataclass
class Divided(sizing.Design):
    """A design whose bias divides ibias by first_units before its second division."""
    first_units: int = sizing.FIRST_UNITS

    @property
    def unit_current(self):
        return self.ibias / (self.first_units * self.second_units)

    def context(self, cell=CELL):
        found = super().context(cell)
        found["first_units"] = self.first_units
        return found


def instance(cells, cell, name):
    found = [words for words in cells.get(cell, []) if words[0] == name]
    if len(found) != 1:
        raise ValueError(f"{cell} holds {len(found)} instances {name}, not one")
    return found[0]


def size_of(words):
    params = sizing.size_params(words)
    return sizing.microns(params["W"]), sizing.microns(params["L"])


def count(cells, cell, pattern):
    return sum(1 for words in cells.get(cell, []) if re.fullmatch(pattern, words[0]))


def design_of(kit, text, ibias):
    """The sizing's design that writes this netlist, read back from it. A netlist that these sizes and
    counts do not write exactly fails."""
    lines = text.splitlines()
    fc = re.search(r"fc (\S+) Hz", lines[0]) if lines else None
    option = re.search(r"capacitors (\w+):", lines[1]) if len(lines) > 1 else None
    if not fc or not option:
        raise ValueError("the netlist does not open with the title and capacitor lines of lpf2")
    cells, _ = sensitivity.subcircuits(text)
    try:
        start = sizing.start(kit, float(fc.group(1)), ibias)
        design = Divided(**{field.name: getattr(start, field.name) for field in dataclasses.fields(start)})
        design.capacitor = option.group(1)
        for name, stage in design.stages.items():
            stage.degeneration = sizing.Shape(*size_of(instance(cells, f"{CELL}_{name}", "Xda")))
        design.first_units = count(cells, f"{CELL}_bias", r"Xn\d+h")
        design.second_units = count(cells, f"{CELL}_bias", r"Xp\d+h")
        design.c1_units, design.c2_units = (count(cells, CELL, rf"XC{node}_\d+") for node in (1, 2))
        design.cap_side = size_of(instance(cells, CELL, "XC1_1"))[0]
        design.c1_gates, design.c2_gates = (count(cells, CELL, rf"XG{node}P_\d+") for node in (1, 2))
        if design.c1_gates:
            design.c1_gate_width = size_of(instance(cells, CELL, "XG1P_1"))[0]
        if design.c2_gates:
            design.c2_gate_width = size_of(instance(cells, CELL, "XG2P_1"))[0]
        written = design.netlist(CELL)
    except (KeyError, ValueError, IndexError, TypeError, ZeroDivisionError, kits.UsageError) as exc:
        raise ValueError(f"the netlist is not one that the sizing of {CELL} writes: {exc}") from None
    for number, (ours, theirs) in enumerate(zip(written.splitlines() + [""], lines + [""]), start=1):
        if ours != theirs:
            raise ValueError(f"the netlist differs from what its sizes write at line {number}: '{theirs}'")
    return design


def copied(design, **changes):
    """A copy of a design that shares no stage with it."""
    stages = {name: dataclasses.replace(stage) for name, stage in design.stages.items()}
    return dataclasses.replace(design, stages=stages, predicted=dict(design.predicted), notes=[], headroom={},
                               **changes)


def read_predicted(path):
    """The sizing's predicted figures from its lpf2.json."""
    wanted = ("gm_ns", "rho", "mirror_pole_hz", "parasitic1_pf", "parasitic2_pf", "gate_pf_per_um", "c1_pf",
              "c2_pf", "irn_hot_uvrms", "flicker_share_pct", "fc_hz", "least_diode_ut")
    try:
        with open(path) as handle:
            predicted = json.load(handle)["predicted"]
        values = {key: float(predicted[key]) for key in wanted}
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise ValueError(f"cannot read the sizing's figures from {path}: {exc}") from None
    bad = [key for key, value in values.items() if not math.isfinite(value) or value <= 0]
    if bad:
        raise ValueError(f"{path} gives {bad[0]} no positive value")
    return values


def load_results(path, text, kit):
    """The sensitivity method's figures of every device, from its devices.csv, for the devices of text."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as exc:
        raise ValueError(f"cannot read {path}: {exc}") from None
    if not rows or rows[0] != CSV_HEADER:
        raise ValueError(f"{path} does not start with the header {','.join(CSV_HEADER)}")
    results = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            width, length, sigma, dc, fc = (float(value) for value in row[2:])
        except ValueError:
            raise ValueError(f"{path} line {number} is not a device with five figures") from None
        if not all(math.isfinite(v) for v in (width, length, sigma, dc, fc)) or min(width, length, sigma) <= 0:
            raise ValueError(f"{path} line {number} holds a figure that is not finite and positive")
        results.append((sensitivity.Device(tuple(row[0].split(".")), row[1], width, length), dc, fc, sigma * 1e-3))
    models = {device.model for device in kit.DEVICES.values()}
    if {d.path for d, *_ in results} != {d.path for d in sensitivity.devices(text, models)}:
        raise ValueError(f"{path} does not hold the devices of the netlist")
    return results


# the sensitivity method

def rescaled(results, devices, terms):
    """Each device's sensitivity with the threshold sigma of its size in another netlist of the same devices."""
    sized = {device.path: device for device in devices}
    if set(sized) != {device.path for device, *_ in results}:
        raise ValueError("the two netlists hold different devices")
    return [(sized[device.path], dc, fc, sized[device.path].sigma(terms)) for device, dc, fc, _ in results]


def shrink(results, chosen, target, which):
    """The least area factor of the chosen devices, at their W/L, that keeps the DC gain's sigma (which 0)
    or fc's (which 1) at target; 1 where the spread is at target already. The shares add as squares, and a
    device's sigma goes as one over the square root of its area."""
    shares = [((row[1] if which == 0 else row[2]) * row[3] * 1e3) ** 2 for row in results]
    part = sum(share for share, row in zip(shares, results) if chosen(row[0].path))
    if not part > 0:
        raise ValueError("none of the chosen devices adds to the spread")
    room = target ** 2 - sum(shares)
    return part / (part + room) if room > 0 else 1.0


def holds_fc(sigma):
    return sigma <= FC_SIGMA_HELD


def tails_and_sinks(stages, reference=True):
    """The tails and follower sinks of the named stages, and the diode nb of their shape."""
    def chosen(path):
        if len(path) == 3 and path[1] in stages and re.fullmatch(r"x(ta|tb|fka|fkb)[hl]\d*", path[2]):
            return True
        return reference and path[1:2] == ("xbias",) and re.fullmatch(r"xm[hl]\d*", path[-1]) is not None
    return chosen


# lever 1: the DC gain centred

def centring(bounds, measured=MEASURED):
    """The step of Gm1 / Gm4 that puts the DC gain's mean at the centre of its window, and the sigma that
    the window then allows with today's upper margin on both sides. The 300 samples' greatest lies z sigma
    over their mean."""
    low, high = bounds[("dc_gain_mismatch", "min")], bounds[("dc_gain_mismatch", "max")]
    margin = high - measured["dc_greatest_db"]
    z = (measured["dc_greatest_db"] - measured["dc_mean_db"]) / measured["dc_sigma_db"]
    if not (margin > 0 and z > 0 and high > low):
        raise ValueError(f"the 300 samples reach {measured['dc_greatest_db']:g} dB against the window "
                         f"{low:g} to {high:g} dB, so there is no margin to hold")
    centre = (low + high) / 2
    shift = centre - measured["dc_mean_db"]
    return {"centre_db": centre, "shift_db": shift, "ratio": 10 ** (shift / 20), "z": z, "margin_db": margin,
            "sigma_db": ((high - low) / 2 - margin) / z}


def reach(mean, sigma, z):
    return mean - z * sigma, mean + z * sigma


def least_margin(ends, low, high):
    """The smaller distance between the reach and its limits, and which side it is on."""
    below, above = ends[0] - low, high - ends[1]
    return (below, "lower") if below < above else (above, "upper")


def degeneration_length(length, rho, ratio):
    """The degeneration length that scales a stage's Gm by ratio: Gm = (gm / 2) rho / (1 + rho), and rho
    follows the degeneration's W/L."""
    share = ratio * rho / (1 + rho)
    if not 0 < share < 1:
        raise ValueError(f"no degeneration scales Gm by {ratio:g} at rho {rho:g}")
    return sizing.grid(length * rho * (1 - share) / share)


def scaled_shape(parts, factor):
    """A composite at factor times the area of each of its devices, at the same W/L, on the grid and not
    below the factor."""
    def one(shape):
        scale = math.sqrt(factor)
        return sizing.Shape(*(math.ceil(round(value * scale * 200, 6)) / 200 for value in (shape.width, shape.length)))
    lower, upper, stack = parts
    return one(lower), one(upper), stack


def own_stage(kit, text, length, tail=None, reference=None):
    """The netlist with Gm1 on its own copy of the stage, lpf2_gm1, whose degeneration halves are length
    long and whose tails and follower sinks, where tail is given, take that shape and mirror the diode
    reference."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", f"{CELL}_gm"]]
    ends = [i for i, line in enumerate(lines) if line.split()[:2] == [".ends", f"{CELL}_gm"]]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError(f"the netlist holds no single subcircuit {CELL}_gm")
    block = []
    edited = {"degeneration": 0, "upper": 0, "lower": 0}
    for line in lines[starts[0]:ends[0] + 1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            block.append(line)
            continue
        if words[:1] in ([".subckt"], [".ends"]):
            words[1] = f"{CELL}_gm1"
        elif words[0] in ("Xda", "Xdb"):
            words[6:] = kit.instance_params(size_of(words)[0], length).split()
            edited["degeneration"] += 1
        elif tail and re.fullmatch(r"X(ta|tb|fka|fkb)[hl]\d*", words[0]):
            kind = "upper" if words[0].endswith("h") else "lower"
            shape = tail[1] if kind == "upper" else tail[0]
            words[6:] = kit.instance_params(shape.width, shape.length).split()
            edited[kind] += 1
        block.append(" ".join(words))
    if edited["degeneration"] != 2 or tail and (edited["upper"] != 4 or edited["lower"] != 4 * tail[2]):
        raise ValueError(f"{CELL}_gm does not hold the degeneration, tails and follower sinks of a stage")
    top = [i for i, line in enumerate(lines) if line.split()[:1] == ["xgm1"]]
    if len(top) != 1 or top[0] < ends[0] or lines[top[0]].split()[-1] != f"{CELL}_gm":
        raise ValueError(f"the netlist holds no single instance xgm1 of {CELL}_gm")
    words = lines[top[0]].split()
    words[-1] = f"{CELL}_gm1"
    if reference:
        words[5] = reference
    out = lines[:ends[0] + 1] + [f"* {CELL}_gm1: the stage of Gm1 alone, which sets the DC gain's mean"] + block
    out += lines[ends[0] + 1:]
    out[top[0] + len(block) + 1] = " ".join(words)
    return "\n".join(out) + "\n"


def stage_groups(found, channel):
    """The input stages as one item each way, as floorplan.gm_groups arranges them, with Gm1 on its own
    cell lpf2_gm1 where the netlist has one."""
    small = found[f"{CELL}_gms"]
    order = [("Gm2", small), ("Gm1", found.get(f"{CELL}_gm1", found[f"{CELL}_gm"])), ("Gm4", found[f"{CELL}_gm"]),
             ("Gm3", small)]
    row_h = max(box["height_um"] for _, box in order)
    col_w = max(box["width_um"] for _, box in order)
    row, column, x, y = [], [], 0.0, 0.0
    for instance, box in order:
        cell = f"{CELL}_gms" if box is small else f"{CELL}_gm"
        row.append((instance, cell, x, (row_h - box["height_um"]) / 2))
        column.append((instance, cell, (col_w - box["width_um"]) / 2, y))
        x += box["width_um"] + channel
        y += box["height_um"] + channel
    return [(x - channel, row_h, row), (col_w, y - channel, column)]


def block_area(found):
    """The block box of the floorplan, in um2, with Gm1's own stage placed in the group of the four."""
    rest = {name: values for name, values in found.items() if name != f"{CELL}_gm1"}
    space, pitch, ring = floorplan.spacing(floorplan.kit_of(rest))
    return min(floorplan.pack(rest, group, stacks, space, ring)["area_um2"]
               for stacks in floorplan.assignments(rest, space, pitch)[:floorplan.TRIED]
               for group in stage_groups(found, space))


# simulations

def pool(workers):
    return concurrent.futures.ThreadPoolExecutor(max_workers=workers)


def linear_runs(kit, jobs, workers):
    """The linear bench on each (netlist, corner, temperature, folder), as signoff runs it."""
    decks = [(study.linear_deck(kit, corner, temp, path), folder, ("fc_hz", "dc_gain_db", "irn_uvrms", "idd_na"))
             for path, corner, temp, folder in jobs]
    with pool(workers) as threads:
        return list(threads.map(lambda job: study.run(job, kit), decks))


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def price_centring(kit, design, text, results, bounds, predicted, folder, workers, corners):
    """Lever 1 in three variants: the ratio step alone; the tails and follower sinks of Gm1 and Gm4 (and nb)
    shrunk until the DC gain's reach keeps today's margin; and those of Gm1 alone in the shape of lpf2_gms's
    tails, mirroring nbs, since Gm1 does not enter fc."""
    terms = kit.threshold_mismatch()
    models = {device.model for device in kit.DEVICES.values()}
    plan = centring(bounds)
    base_dc, base_fc = sensitivity.spread(results)[1]
    to_samples = MEASURED["dc_sigma_db"] / base_dc
    old = design.stages["gm"].degeneration
    hand = degeneration_length(old.length, predicted["rho"], plan["ratio"])

    # the hand length, then one secant step on the DC gain that the linear bench reads at tt
    first = {"sized": text, "hand": own_stage(kit, text, hand)}
    paths = {name: write(os.path.join(folder, name, f"{CELL}.spice"), netlist) for name, netlist in first.items()}
    base_run, hand_run = linear_runs(kit, [(path, corners["tt"], 27, os.path.join(os.path.dirname(path), "tt"))
                                           for path in paths.values()], workers)
    step = hand_run["dc_gain_db"] - base_run["dc_gain_db"]
    if not step < 0:
        raise spice.SimError(f"Gm1's longer degeneration moved the DC gain by {step:+.4f} dB at tt")
    length = sizing.grid(old.length + (hand - old.length) * plan["shift_db"] / step)

    both = tails_and_sinks(("xgm1", "xgm4"))
    factor = shrink(results, both, plan["sigma_db"] / to_samples, 0)
    held = shrink(results, both, FC_SIGMA_HELD, 1)
    shrunk = copied(design)
    shrunk.stages["gm"].tail = scaled_shape(shrunk.stages["gm"].tail, factor)
    variants = {"centred": (own_stage(kit, text, length), None),
                "centred, Gm1 and Gm4 sources shrunk": (own_stage(kit, shrunk.netlist(CELL), length),
                                                        shrunk.stages["gm"].tail),
                "centred, Gm1 sources shrunk": (own_stage(kit, text, length, design.stages["gms"].tail, "nbs"),
                                                design.stages["gms"].tail)}
    paths = {name: write(os.path.join(folder, re.sub(r"\W+", "_", name), f"{CELL}.spice"), netlist)
             for name, (netlist, _) in variants.items()}
    runs = [base_run] + linear_runs(kit, [(paths[name], corners["tt"], 27,
                                           os.path.join(os.path.dirname(paths[name]), "tt")) for name in variants],
                                    workers)
    variants = {"sized": (text, None), **variants}
    rows = []
    for (name, (netlist, tail)), run in zip(variants.items(), runs):
        row = {"variant": name, "tail": tail or design.stages["gm"].tail, "dc_tt_db": run["dc_gain_db"],
               "fc_tt_hz": run["fc_hz"]}
        row["dc_pred"], row["fc_pred"] = sensitivity.spread(rescaled(results, sensitivity.devices(netlist, models),
                                                                     terms))[1]
        if tail is not None:
            ran = sensitivity.run(kit, paths[name], os.path.join(os.path.dirname(paths[name]), "sensitivity"),
                                  workers)
            row["dc_run"], row["fc_run"] = sensitivity.spread(ran)[1]
        found = area.boxes(kit, netlist)
        gm1 = found.get(f"{CELL}_gm1", found[f"{CELL}_gm"])
        row["stages_um2"] = found[f"{CELL}_gm"]["box_um2"] + gm1["box_um2"]
        row["gm_boxes"] = (found[f"{CELL}_gm"]["width_um"], found[f"{CELL}_gm"]["height_um"], gm1["width_um"],
                           gm1["height_um"])
        row["bias_um2"] = found[f"{CELL}_bias"]["box_um2"]
        row["block_um2"] = block_area(found)
        rows.append(row)
    base = rows[0]
    for row in rows:
        sigma = row.get("dc_run", row["dc_pred"])
        row["mean_db"] = MEASURED["dc_mean_db"] + row["dc_tt_db"] - base["dc_tt_db"]
        row["sigma_300_db"] = sigma * to_samples
        row["reach_db"] = reach(row["mean_db"], row["sigma_300_db"], plan["z"])
        row["margin_db"] = least_margin(row["reach_db"], bounds[("dc_gain_mismatch", "min")],
                                        bounds[("dc_gain_mismatch", "max")])
        row["saved_um2"] = (base["stages_um2"] + base["bias_um2"]) - (row["stages_um2"] + row["bias_um2"])
        row["fc_sigma"] = row.get("fc_run", row["fc_pred"])
        row["fc_holds"] = holds_fc(row["fc_sigma"])
    return {"plan": plan, "length": length, "old_length": old.length, "hand": hand, "hand_step_db": step,
            "factor": factor, "held": held, "base": (base_dc, base_fc), "rows": rows}


# lever 2: smaller capacitors

def composite(design, key):
    """The (lower, upper, stack) of a composite shape of the design, by its key in RESHAPED."""
    if key in ("nunit", "punit", "mirror"):
        parts = getattr(design, key)
        return tuple(parts) if len(parts) == 3 else (*parts, 1)
    stage, part = key.split()
    return getattr(design.stages[stage], part)


def restacked(design, stacks):
    new = copied(design)
    for key, stack in stacks.items():
        lower, upper, _ = composite(new, key)
        if key in ("nunit", "punit", "mirror"):
            setattr(new, key, (lower, upper, stack))
        else:
            stage, part = key.split()
            setattr(new.stages[stage], part, (lower, upper, stack))
    return new


def diode_levels(design, folder, workers):
    """Each diode's least voltage over the rule's corners at 70 C, with the corner."""
    names = list(sizing.diodes(design.kit))

    def one(point):
        corner, vdd = point
        values = sizing.probe(design, os.path.join(folder, corner), corner=corner, kelvin=sizing.HOT, vdd=vdd,
                              operating_point=True)[0]
        return corner, [values.get(("diode", i), math.nan) for i in range(len(names))]

    with pool(workers) as threads:
        runs = list(threads.map(one, sizing.REJECTION_CORNERS))
    return least_levels([(corner, dict(zip(names, values))) for corner, values in runs], folder)


def least_levels(runs, folder):
    """Each diode's least voltage over runs of (corner, {diode: volts}); a voltage that is missing fails."""
    least = {}
    for corner, values in runs:
        for name, value in values.items():
            if not math.isfinite(value):
                raise spice.SimError(f"the probe at {corner} in {folder} printed no voltage of the diode {name}")
            if name not in least or value < least[name][0]:
                least[name] = (value, corner)
    return least


def under_rule(levels):
    least = sizing.DIODE_LEAST_UT * sizing.thermal_voltage(sizing.HOT)
    return {name for name, (value, _) in levels.items() if not value >= least}


def least_stacks(evaluate, starts, most=STACK_MOST):
    """The fewest lower devices of each composite that bring its diodes to the rule, by one bisection for
    all of them between the present stack, which fails, and most times it. evaluate(stacks) returns the
    composites whose diodes fail at those stacks; a diode rises with its own composite's stack."""
    low = dict(starts)
    high = {key: most * stack for key, stack in starts.items()}
    failed = evaluate(dict(high))
    if failed:
        key = sorted(failed)[0]
        raise sizing.Rejected(f"the {key} composite fails the diode rule still at {high[key]} lower devices")
    while any(high[key] - low[key] > 1 for key in low):
        middle = {key: (low[key] + high[key]) // 2 if high[key] - low[key] > 1 else high[key] for key in low}
        failed = evaluate(dict(middle))
        for key in low:
            if high[key] - low[key] > 1:
                if key in failed:
                    low[key] = middle[key]
                else:
                    high[key] = middle[key]
    return high


def reshaped(design, folder, workers):
    """The design with each composite whose diode falls under the rule lengthened as little as the rule
    allows; returns it, the stacks and the count of probe rounds."""
    failing = under_rule(diode_levels(design, os.path.join(folder, "diodes0"), workers))
    starts = {}
    for name in sorted(failing):
        if name not in RESHAPED:
            raise sizing.Rejected(f"diode {name} falls under the rule and has no composite to lengthen")
        starts[RESHAPED[name]] = composite(design, RESHAPED[name])[2]
    rounds = [0]

    def evaluate(stacks):
        rounds[0] += 1
        trial = restacked(design, stacks)
        failed = set()
        for name in under_rule(diode_levels(trial, os.path.join(folder, f"diodes{rounds[0]}"), workers)):
            if RESHAPED.get(name) not in stacks:
                raise sizing.Rejected(f"diode {name} falls under the rule once the references are lengthened")
            failed.add(RESHAPED[name])
        return failed

    stacks = least_stacks(evaluate, starts) if starts else {}
    return restacked(design, stacks), stacks, rounds[0]


def noise_factor(share, flicker):
    """The filter's input noise at share of today's current, Gm and capacitance, over today's: the white
    part goes as kT/C, the 1/f part stays."""
    return math.sqrt((1 - flicker) / share + flicker)


def price_division(design, first, second, folder, workers):
    """The design at the bias division first x second, its references lengthened for the diode rule, the
    sizing's other rules checked and its capacitors re-sized by the sizing for the lower Gm."""
    trial = copied(design, first_units=first, second_units=second)
    trial, stacks, rounds = reshaped(trial, folder, workers)
    least = sizing.reject(trial, os.path.join(folder, "reject"))
    trial.headroom = sizing.headroom(trial, os.path.join(folder, "headroom"))
    trial.least_headroom = sizing.check_headroom(trial.headroom)
    sizing.finish(trial, os.path.join(folder, "finish"))
    name = min(least, key=lambda key: least[key][0])
    return trial, stacks, rounds, (name, least[name][0] / sizing.thermal_voltage(sizing.HOT), least[name][1])


def price_capacitors(kit, design, text, predicted, folder, workers, corners, results):
    """Lever 2 at each bias division of DIVISIONS: the sizing at that current, with the references that its
    diode rule needs, priced by the area model and checked on the linear bench."""
    caps_models = {cap["model"] for cap in kit.CAPS.values()}
    base_found = area.boxes(kit, text)
    base_plan = floorplan.floorplan(base_found)
    base_gate = sizing.gate_areas(text, caps_models)
    options = []
    for first, second in DIVISIONS:
        where = os.path.join(folder, f"division_{first}x{second}")
        trial, stacks, rounds, least = price_division(design, first, second, where, workers)
        netlist = trial.netlist(CELL)
        path = write(os.path.join(where, f"{CELL}.spice"), netlist)
        found = area.boxes(kit, netlist)
        gate = sizing.gate_areas(netlist, caps_models)
        ran = sensitivity.run(kit, path, os.path.join(where, "sensitivity"), workers)
        share = trial.unit_current / design.unit_current
        p = trial.predicted
        options.append({"division": (first, second), "share": share, "stacks": stacks, "rounds": rounds,
                        "least_diode": least, "least_headroom": trial.least_headroom, "predicted": p,
                        "units": (trial.c1_units, trial.c2_units), "side": trial.cap_side, "found": found,
                        "plan": floorplan.floorplan(found), "path": path, "spread": sensitivity.spread(ran)[1],
                        "gate_added_um2": {name: gate[name][0] * gate[name][2] - base_gate[name][0] * base_gate[name][2]
                                           for name in gate if name in base_gate}})
    jobs = []
    for path in [write(os.path.join(folder, "sized", f"{CELL}.spice"), text)] + [o["path"] for o in options]:
        for point, temp in (("tt", 27), ("passives_low", 70), ("passives_high", 70)):
            jobs.append((path, corners[point], temp, os.path.join(os.path.dirname(path), f"{point}_{temp}")))
    runs = linear_runs(kit, jobs, workers)
    base_runs, runs = runs[:3], runs[3:]
    for k, option in enumerate(options):
        option["runs"] = runs[3 * k:3 * k + 3]
        sized = option["predicted"]["irn_hot_uvrms"] / predicted["irn_hot_uvrms"]
        option["noise_factor"] = sized
        option["noise_hand"] = noise_factor(option["share"], predicted["flicker_share_pct"] / 100)
        option["noise_run"] = option["runs"][2]["irn_uvrms"] / base_runs[2]["irn_uvrms"]
        option["noise_uvrms"] = MEASURED["noise_uvrms"] * sized
        option["dr_db"] = MEASURED["dr_db"] - 20 * math.log10(sized)
        option["fc_low_hz"] = MEASURED["fc_low_hz"] * option["runs"][1]["fc_hz"] / base_runs[1]["fc_hz"]
        arrays = [f"{CELL}_c1", f"{CELL}_c2"]
        option["arrays_um2"] = sum(option["found"][name]["box_um2"] for name in arrays)
        option["mim_um2"] = sum(option["found"][name]["mim_um2"] for name in arrays)
        option["cells_delta"] = {name: option["found"][name]["box_um2"] - base_found[name]["box_um2"]
                                 for name in base_found if name not in arrays
                                 and abs(option["found"][name]["box_um2"] - base_found[name]["box_um2"]) > 0.5}
    return {"base_found": base_found, "base_plan": base_plan, "base_runs": base_runs, "options": options,
            "predicted": predicted, "units": (design.c1_units, design.c2_units), "side": design.cap_side,
            "base_spread": sensitivity.spread(results)[1]}


# lever 3: MIM units of another size

def capacitors_of(design, predicted):
    """The sized design's capacitor units with the node capacitances of its sizing report, which must agree
    with them."""
    kit = design.kit
    per_um = predicted["gate_pf_per_um"] * 1e-12
    caps = sizing.Capacitors(design.capacitor, design.cap_side, kit.mim_unit(design.cap_side),
                             (design.c1_units, design.c2_units), (design.c1_gates, design.c2_gates),
                             (design.c1_gate_width, design.c2_gate_width),
                             (design.c1_gate_width * per_um, design.c2_gate_width * per_um),
                             (predicted["parasitic1_pf"] * 1e-12, predicted["parasitic2_pf"] * 1e-12))
    for index, key in enumerate(("c1_pf", "c2_pf")):
        if not abs(caps.node(index) * 1e12 / predicted[key] - 1) <= 1e-3:
            raise ValueError(f"the sizing report's {key} ({predicted[key]:.4g} pF) is not the netlist's "
                             f"({caps.node(index) * 1e12:.4g} pF)")
    return caps


def dropped_step(kit, caps, gm, pole, split=1):
    """fc's step at passives_low when one unit of C2 goes, with the same MIM capacitance in split times as
    many units; and the unit side that gives that capacitance."""
    unit = caps.mim_unit / split
    side = sizing.mim_side(kit, unit)
    ratio = kit.mim_unit(side, "low") / kit.mim_unit(side)
    caps = dataclasses.replace(caps, side=side, mim_unit=unit, units=tuple(u * split for u in caps.units))
    healthy = sizing.cutoff(gm, caps.node(0, ratio), caps.node(1, ratio), pole)
    dropped = sizing.cutoff(gm, caps.node(0, ratio), caps.node(1, ratio, dropped_mim=1), pole)
    return dropped / healthy - 1, side


def faulted_fc(step, sized_step, measured=MEASURED):
    """fc at passives_low and 70 C with one C2 unit gone, the signoff run's step scaled by the predicted."""
    return measured["fc_low_hz"] * (1 + (measured["fc_low_dropped_hz"] / measured["fc_low_hz"] - 1)
                                    * step / sized_step)


def caught(fc, bounds):
    """The fc row catches the dropped unit only past its upper limit."""
    return fc > bounds[("fc", "max")]


def array_boxes(kit, found, split):
    """Both arrays' predicted boxes with the same MIM area in split times as many units."""
    boxes = {}
    for node in ("1", "2"):
        values = found[f"{CELL}_c{node}"]
        units = values["devices"] * split
        side = math.sqrt(values["mim_um2"] / units)
        boxes[node] = area.predict_array(kit, values["device"], side, [units // 2, units // 2], values["nets"])
    return boxes


def price_units(kit, design, text, predicted, bounds, folder, workers, corners):
    caps = capacitors_of(design, predicted)
    gm, pole = predicted["gm_ns"] * 1e-9, predicted["mirror_pole_hz"]
    found = area.boxes(kit, text)
    counts = floorplan.unit_counts(kit, found, CELL, len(SPLITS))
    sized_step = dropped_step(kit, caps, gm, pole)[0]
    options, jobs = [], []
    for split, (units, side, arrays, block) in zip(SPLITS, counts):
        step, fc_side = dropped_step(kit, caps, gm, pole, split)
        trial = copied(design, c1_units=design.c1_units * split, c2_units=design.c2_units * split,
                       cap_side=sizing.grid(fc_side))
        where = os.path.join(folder, f"units_{units}")
        path = write(os.path.join(where, f"{CELL}.spice"), trial.netlist(CELL))
        short = study.without(path, "XC2_1", os.path.join(where, f"{CELL}_without_XC2_1.spice"))
        jobs += [(path, corners["passives_low"], 70, os.path.join(where, "healthy")),
                 (short, corners["passives_low"], 70, os.path.join(where, "dropped"))]
        fc = faulted_fc(step, sized_step)
        options.append({"units": (units, 2 * units), "side": side, "fc_side": sizing.grid(fc_side),
                        "boxes": array_boxes(kit, found, split), "arrays_um2": arrays, "block_um2": block,
                        "step": step, "fc_dropped_hz": fc, "caught": caught(fc, bounds)})
    runs = linear_runs(kit, jobs, workers)
    for k, option in enumerate(options):
        option["run_hz"] = (runs[2 * k]["fc_hz"], runs[2 * k + 1]["fc_hz"])
        option["run_caught"] = caught(option["run_hz"][1], bounds)
    return {"options": options, "sized_step": sized_step}


# the report

def shape_text(parts):
    lower, upper, stack = parts
    return f"{stack} x {lower.width:g}/{lower.length:g} under {upper.width:g}/{upper.length:g}"


def table(head, rows):
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + ["| " + " | ".join(row) + " |"
                                                                          for row in rows]


def centring_lines(one, bounds):
    plan = one["plan"]
    low, high = bounds[("dc_gain_mismatch", "min")], bounds[("dc_gain_mismatch", "max")]
    lines = ["## Lever 1: the DC gain centred, smaller current sources", "",
             f"Gm1 / Gm4 steps by {plan['shift_db']:+.3f} dB (x {plan['ratio']:.4f}), from the 300 samples' mean of "
             f"{MEASURED['dc_mean_db']:g} dB to the window's centre of {plan['centre_db']:g} dB. By hand Gm1's "
             f"degeneration halves go from L {one['old_length']:g} to {one['hand']:g} um, which moved the DC gain at "
             f"tt by {one['hand_step_db']:+.4f} dB, and one secant step on that gives {one['length']:g} um. Gm1 takes "
             "them on its own copy of the stage (lpf2_gm1), and Gm4 keeps lpf2_gm, so fc does not move. The 300 "
             f"samples' greatest, {MEASURED['dc_greatest_db']:g} dB, lies {plan['z']:.2f} sigma over their mean, so "
             f"the centred window keeps today's {plan['margin_db']:.3f} dB margin on both sides up to a sigma of "
             f"{plan['sigma_db']:.3f} dB over 300 samples. The sensitivity method gives the sized netlist "
             f"{one['base'][0]:.4f} dB of DC gain sigma and {one['base'][1]:.4f} of fc sigma over mean, and sigmas "
             f"over 300 samples are scaled from it by {MEASURED['dc_sigma_db']:g} / {one['base'][0]:.4f}.", "",
             f"That sigma lets the tails and follower sinks of Gm1 and Gm4, with nb, shrink to {one['factor']:.3f} of "
             f"their area. Held at fc sigma {FC_SIGMA_HELD:g} instead, they may shrink only to {one['held']:.3f}.", ""]
    rows = []
    for row in one["rows"]:
        def ran(key):
            return format(row[key], ".4f") if key in row else "not run"
        margin, side = row["margin_db"]
        boxes = row["gm_boxes"]
        rows.append([row["variant"], shape_text(row["tail"]), f"{row['dc_tt_db']:+.3f}",
                     f"{row['dc_pred']:.4f}, {ran('dc_run')}", f"{row['sigma_300_db']:.3f}",
                     f"{row['mean_db']:+.3f}, {row['reach_db'][0]:+.3f} to {row['reach_db'][1]:+.3f}",
                     f"{margin:.3f} ({side})",
                     f"{row['fc_pred']:.4f}, {ran('fc_run')}"
                     + ("" if row["fc_holds"] else f" (over {FC_SIGMA_HELD:g})"),
                     f"{row['fc_tt_hz']:.2f}",
                     f"{boxes[2]:.1f} x {boxes[3]:.1f}, {boxes[0]:.1f} x {boxes[1]:.1f}",
                     f"{row['stages_um2'] + row['bias_um2']:,.0f}", f"{row['saved_um2']:,.0f}",
                     f"{row['block_um2']:,.0f}"])
    lines += table(["variant", "tails and follower sinks of the shrunk stages (um)", "DC gain at tt (dB)",
                    "DC gain sigma, predicted and run (dB)", "sigma over 300 samples (dB)", "mean and reach (dB)",
                    "least margin (dB)", "fc sigma over mean, predicted and run", "fc at tt (Hz)",
                    "Gm1 and Gm4 boxes (um)", "Gm1, Gm4 and bias boxes (um2)", "saved (um2)", "block box (um2)"], rows)
    lines += ["", f"Reach is the mean plus and minus {plan['z']:.2f} sigma over 300 samples against the window of "
                  f"{low:g} to {high:g} dB, and the mean is the 300 samples' moved by the simulated step at tt. The "
                  "predicted sigmas scale each device's share by its threshold sigma in the variant, with the "
                  "sensitivities of the sized netlist. The runs are the sensitivity method on the variant's own "
                  "netlist. The block box places Gm1's own box in the group of the four input stages.", ""]
    return lines


def capacitor_lines(two):
    base, predicted = two["base_found"], two["predicted"]
    arrays = [f"{CELL}_c1", f"{CELL}_c2"]
    lines = ["## Lever 2: smaller integrating capacitors", ""]
    rows = [["8 x 2 (sized)", "1", f"{predicted['gm_ns']:.3f}",
             f"{predicted['c1_pf']:.3f} and {predicted['c2_pf']:.3f}",
             f"{two['units'][0]} and {two['units'][1]}, {two['side']:g}", "none",
             f"{predicted['least_diode_ut']:.2f} UT (sizing report)", f"{two['base_runs'][0]['fc_hz']:.2f}",
             f"{two['base_spread'][1]:.4f}", f"{two['base_spread'][0]:.4f}"]]
    for option in two["options"]:
        p = option["predicted"]
        stacks = ", ".join(f"{key} {stack}" for key, stack in sorted(option["stacks"].items())) or "none"
        name, ut, corner = option["least_diode"]
        head_name, head = option["least_headroom"]
        rows.append([f"{option['division'][0]} x {option['division'][1]}", f"{option['share']:.3f}",
                     f"{p['gm_ns']:.3f} ({option['share'] * predicted['gm_ns']:.3f})",
                     f"{p['c1_pf']:.3f} and {p['c2_pf']:.3f}", f"{option['units'][0]} and {option['units'][1]}, "
                     f"{option['side']:g}", stacks, f"{ut:.2f} UT ({name}, {corner}); headroom {head * 1e3:.1f} mV "
                     f"({head_name})", f"{option['runs'][0]['fc_hz']:.2f}", f"{option['spread'][1]:.4f}",
                     f"{option['spread'][0]:.4f}"])
    lines += table(["bias division", "current and Gm, share of today's", "Gm, sizing (share times today's) (nS)",
                    "C1 and C2 (pF)", "MIM units, side (um)", "composites lengthened (lower devices)",
                    "least diode at 70 C, least headroom at ss 0 C", "fc at tt, run (Hz)", "fc sigma over mean, run",
                    "DC gain sigma, run (dB)"], rows)
    rows = [["8 x 2 (sized)", f"{sum(base[name]['mim_um2'] for name in arrays):,.0f}",
             f"{sum(base[name]['box_um2'] for name in arrays):,.0f}", "", "",
             f"{two['base_plan']['area_um2']:,.0f}", "",
             "1", f"{MEASURED['noise_uvrms']:g}", f"{MEASURED['dr_db']:g}", f"{MEASURED['fc_low_hz']:g}"]]
    for option in two["options"]:
        added = ", ".join(f"{'gate units of C1 and C2' if name == CELL else name} {delta:+,.0f}"
                          for name, delta in option["gate_added_um2"].items() if abs(delta) > 0.5) or "none"
        cells = ", ".join(f"{name} {delta:+,.0f}" for name, delta in sorted(option["cells_delta"].items()))
        rows.append([f"{option['division'][0]} x {option['division'][1]}", f"{option['mim_um2']:,.0f}",
                     f"{option['arrays_um2']:,.0f}", added, cells, f"{option['plan']['area_um2']:,.0f}",
                     f"{two['base_plan']['area_um2'] - option['plan']['area_um2']:,.0f}",
                     f"{option['noise_factor']:.3f}, {option['noise_hand']:.3f}, {option['noise_run']:.3f}",
                     f"{option['noise_uvrms']:.1f}", f"{option['dr_db']:.1f}", f"{option['fc_low_hz']:.1f}"])
    lines += ["", *table(["bias division", "MIM (um2)", "both arrays (um2)", "gate area added, all instances (um2)",
                          "other sub-cells' boxes, one instance, change (um2)", "block box (um2)", "saved (um2)",
                          "noise factor: sizing at 70 C, kT/C, run at passives_high 70 C", "worst noise (uVrms)",
                          "dynamic range (dB)", "greatest fc, scaled (Hz)"], rows)]
    lines += ["", f"The worst noise and dynamic range are the signoff run's ({MEASURED['noise_uvrms']:g} uVrms and "
                  f"{MEASURED['dr_db']:g} dB at passives_high) scaled by the sizing's own noise prediction at 70 C. "
                  "The 1% THD point is taken to stay, since the stage's nonlinearity in weak inversion is set by UT "
                  "and rho, not by the current. The greatest fc is the signoff run's scaled by the linear bench at "
                  "passives_low and 70 C. The sizing re-centres fc and re-sizes every capacitor unit at each "
                  "division.", ""]
    return lines


def unit_lines(three, bounds):
    rows = []
    for option in three["options"]:
        c1, c2 = option["boxes"]["1"], option["boxes"]["2"]
        verdict = ("yes" if option["caught"] else "no, a listed miss") + (
            "" if option["caught"] == option["run_caught"] else " (the run disagrees)")
        rows.append([f"{option['units'][0]} and {option['units'][1]}", f"{option['side']:.2f}",
                     f"{c1[0]:.1f} x {c1[1]:.1f}", f"{c2[0]:.1f} x {c2[1]:.1f}", f"{option['arrays_um2']:,.0f}",
                     f"{option['block_um2']:,.0f}", f"{option['fc_side']:g}", f"{100 * option['step']:+.2f}%",
                     f"{option['fc_dropped_hz']:.1f}", f"{option['run_hz'][0]:.1f} and {option['run_hz'][1]:.1f}",
                     verdict])
    lines = ["## Lever 3: MIM units of another size", ""]
    lines += table(["units of C1 and C2", "unit side, same MIM area (um)", "C1 box (um)", "C2 box (um)",
                    "both arrays (um2)", "block box (um2)", "side for the same capacitance (um)",
                    "fc step of one C2 unit at passives_low, predicted", "fc at passives_low 70 C, one C2 unit gone, "
                    "scaled (Hz)", "the same point run, healthy and faulted (Hz)",
                    f"caught by fc max {bounds[('fc', 'max')]:g} Hz"], rows)
    lines += ["", f"The scaled fc is the signoff run's {MEASURED['fc_low_hz']:g} Hz moved by its measured step "
                  f"({MEASURED['fc_low_dropped_hz']:g} Hz with the unit gone) times the predicted step over the sized "
                  "count's. The runs hold the same capacitance in the units of the side for the same capacitance."]
    return lines


def report(netlist_path, one, two, three, bounds):
    lines = [f"# Reserve area levers of {netlist_path}", ""]
    lines += centring_lines(one, bounds) + capacitor_lines(two) + unit_lines(three, bounds)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gold_tile.blocks.lpf2.levers",
                                     description="lpf2's reserve area levers on sky130, priced and not applied")
    parser.add_argument("--netlist", default="build/sky130/lpf2/lpf2.spice", help="sized lpf2 netlist")
    parser.add_argument("--sizing", help="the sizing's lpf2.json (beside the netlist by default)")
    parser.add_argument("--sensitivity", help="devices.csv of the sensitivity method on the netlist (run when "
                                              "not given)")
    parser.add_argument("--limits", default="signoff/lpf2-sky130.limits.toml")
    parser.add_argument("--ibias", type=float, default=5.0, help="bias current of the netlist, nA")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time (1 to 8)")
    parser.add_argument("-o", default="build/levers", help="output folder")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= 8:
        print(f"bad --workers {args.workers}; accepted: 1 to 8", file=sys.stderr)
        return 2
    kit = kits.load("sky130")
    try:
        sizing.check_value("ibias", args.ibias * 1e-9, *sizing.IBIAS_RANGE, "nA", scale=1e-9)
        with open(args.netlist) as handle:
            text = handle.read()
        design = design_of(kit, text, args.ibias * 1e-9)
        predicted = read_predicted(args.sizing or os.path.join(os.path.dirname(args.netlist), f"{CELL}.json"))
        bounds, corners = read_limits(args.limits)
        if args.sensitivity:
            results = load_results(args.sensitivity, text, kit)
        else:
            results = sensitivity.run(kit, args.netlist, os.path.join(args.o, "sensitivity"), args.workers)
            sensitivity.write_csv(results, os.path.join(args.o, "sensitivity", "devices.csv"))
        one = price_centring(kit, design, text, results, bounds, predicted, os.path.join(args.o, "centring"),
                             args.workers, corners)
        two = price_capacitors(kit, design, text, predicted, os.path.join(args.o, "capacitors"), args.workers,
                               corners, results)
        three = price_units(kit, design, text, predicted, bounds, os.path.join(args.o, "units"), args.workers,
                            corners)
    except (OSError, ValueError, kits.UsageError) as exc:
        print(f"levers: {exc}", file=sys.stderr)
        return 2
    except (spice.SimError, sizing.Rejected, study.StudyError) as exc:
        print(f"levers: a run failed: {exc}", file=sys.stderr)
        return 1
    text = report(args.netlist, one, two, three, bounds)
    write(os.path.join(args.o, "levers.md"), text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
