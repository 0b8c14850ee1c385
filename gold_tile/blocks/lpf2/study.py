"""Capacitor study of lpf2: each capacitor option on the schematic at every corner of the lock."""

import argparse
import concurrent.futures
import csv
import functools
import math
import os
import re
import subprocess
import sys
import tomllib
import types

from ... import kits, spice
from . import sizing

# every option must keep fc this far inside its window at each point
MARGIN = 0.02

# at most two ngspice runs at a time, each on one thread
WORKERS = 2

LINEAR = ("idd_na", "fc_hz", "dc_gain_db", "atten_1k_db", "irn_uvrms", "psrr_db")

# the corners at which the C(V) distortion is run: typical, and the two ends of vcm
THD_POINTS = (("tt", 27), ("ss", 0), ("ff", 70))

# sky130 model files in the order signoff includes them
SKY130_MODELS = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")

# sg13g2 corner libraries in the order signoff calls them, and the spellings of their sections
SG13G2_LIBRARIES = ("MOSlv", "MOShv", "RES", "CAP", "HBT", "DIO")
SG13G2_PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SG13G2_PASSIVES = ("typ", "bcs", "wcs")

# Every run starts ngspice as signoff does on its kit, from the kit's own start-up file and these lines.
# On sky130 fc reads 0.1% lower without the hsa behaviour. Signoff sets no behaviour on sg13g2, whose
# start-up file loads the OSDI models.
START = {"sky130": ("set ngbehavior=hsa",), "sg13g2": ()}

# the sky130 start-up file, which the bench check writes too
SPICEINIT = "\n".join((spice.THREADS_LINE,) + START["sky130"]) + "\n"


class StudyError(RuntimeError):
    """A run of the study that gave no usable figure."""


def read_limits(path):
    """The parsed limits file, or a StudyError that names it."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise StudyError(f"cannot read the limits file {path}: {exc}") from exc


def limits(path):
    """Corners, fc window and temperatures, the linear rows with their limits and the thd row's limit,
    from a locked file."""
    data = read_limits(path)
    rows = {}
    for spec in data.get("spec", []):
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench == "linear" and "samples" not in spec and not spec.get("stretch"):
            rows[spec["name"]] = (figure, spec.get("min", -math.inf), spec.get("max", math.inf))
    named = {spec.get("name"): spec for spec in data.get("spec", [])}
    fc, thd = named.get("fc", {}), named.get("thd", {})
    if "min" not in fc or "max" not in fc or "max" not in thd or not data.get("corner"):
        raise StudyError(f"{path} holds no fc row with both limits, no thd row with its limit, or no corners")
    temps = fc.get("at", {}).get("temp", [None])
    return data["corner"], (fc["min"], fc["max"]), temps, rows, thd["max"]


def points(corners, temps):
    return [(corner, temp if temp is not None else corner["temp"]) for corner in corners for temp in temps]


def corner_header(kit, corner):
    """Model lines of one corner, passive corners included, as signoff writes them on the kit."""
    if kit.NAME not in HEADERS:
        raise kits.UsageError(f"the capacitor study does not run on kit {kit.NAME}; accepted: {', '.join(HEADERS)}")
    return HEADERS[kit.NAME](kit, corner)


def sky130_header(kit, corner):
    res = corner["res"] if corner.get("res") in ("high", "low") else "typical"
    cap = corner["cap"] if corner.get("cap") in ("high", "low") else "typical"
    nominal = {"typical": "nom"}
    process = corner["process"]
    combined = kits.pdk_path(kit.PDK_DIR, "libs.tech", "combined")
    lines = [f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                            "process_mc_factor=1", "mismatch_factor=1")]
    lines += [f".include {combined}/continuous/parameters_fet_{process}.spice",
              f".include {combined}/continuous/parameters_res_{nominal.get(res, res)}.spice",
              f".include {combined}/continuous/parameters_cap_{nominal.get(cap, cap)}.spice"]
    lines += [f".include {combined}/continuous/models_{name}.spice" for name in SKY130_MODELS]
    lines += [f".include {combined}/corners/{process}.spice",
              f".include {combined}/corners/{process}/specialized_cells.spice",
              f".include {combined}/rescap/res_{res}__cap_{cap}.spice",
              f".include {combined}/rescap/res_{res}__cap_{cap}__lin.spice"]
    return "\n".join(lines)


def sg13g2_header(kit, corner):
    process = corner.get("process")
    passives = {part: corner.get(part, "typ") for part in ("res", "cap", "hbt")}
    bad = [f"{part} {value}" for part, value in passives.items() if value not in SG13G2_PASSIVES]
    if process not in SG13G2_PROCESSES or bad:
        raise StudyError(f"corner {corner.get('name', process)} has {', '.join(bad) or f'process {process}'}; "
                         f"accepted on {kit.NAME}: process {', '.join(SG13G2_PROCESSES)}, and res, cap and hbt "
                         f"{', '.join(SG13G2_PASSIVES)}")
    sections = (f"mos_{process}", f"mos_{process}", f"res_{passives['res']}", f"cap_{passives['cap']}",
                f"hbt_{passives['hbt']}", f"dio_{process if process in ('ss', 'ff') else 'tt'}")
    folder = kits.pdk_path(kit.PDK_DIR, "libs.tech", "ngspice", "models")
    lines = [f".lib {folder}/corner{library}.lib {section}"
             for library, section in zip(SG13G2_LIBRARIES, sections)]
    lines += [f".include {folder}/sg13g2_bondpad.lib", f".option seed=1 {' '.join(kit.OPTIONS.split()[1:])}"]
    return "\n".join(lines)


HEADERS = {"sky130": sky130_header, "sg13g2": sg13g2_header}


def linear_deck(kit, corner, temp, netlist):
    return corner_deck(os.path.join(spice.BENCHES, "linear.sp"), kit, corner, temp, netlist)


def corner_deck(path, kit, corner, temp, netlist):
    """A bench deck at one corner and temperature, with the models as signoff includes them."""
    with open(path) as handle:
        title, body = handle.read().split("\n", 1)
    head = [title, corner_header(kit, corner), f".include {os.path.abspath(netlist)}",
            f".param vdd={corner['vdd']}", f".temp {temp}"]
    return "\n".join(head) + "\n" + body


def without(netlist, instance, path):
    """A copy of a netlist with one capacitor unit taken out."""
    with open(netlist) as handle:
        lines = handle.read().splitlines(keepends=True)
    kept = [line for line in lines if line.split()[:1] != [instance]]
    if len(kept) != len(lines) - 1:
        raise StudyError(f"{netlist} holds no single instance {instance}")
    with open(path, "w") as handle:
        handle.writelines(kept)
    return path


# ideal transconductors and an ideal common-mode loop around the kit's capacitors, so that the
# distortion comes from the capacitors alone
THD_DECK = """lpf2 capacitor C(V) distortion, ideal transconductors
{header}
.temp {temp}
.param vdd={vdd}
.param gm={gm}
Vdd vdd 0 {{vdd}}
{ground}
Vcm vcm 0 {{vdd/2}}
Vsig sig 0 dc 0 sin(0 {amplitude} {frequency})
Bp inp 0 V = v(vcm) + v(sig) / 2
Bn inn 0 V = v(vcm) - v(sig) / 2
G1p 0 n1p inp inn {{gm}}
G1n n1n 0 inp inn {{gm}}
G2p 0 n1p n1n n1p {{gm}}
G2n n1n 0 n1n n1p {{gm}}
G3p 0 outp n1p n1n {{gm}}
G3n outn 0 n1p n1n {{gm}}
G4p 0 n1p outn outp {{gm}}
G4n n1n 0 outn outp {{gm}}
B1p n1p 0 I = 1u * ((v(n1p) + v(n1n)) / 2 - v(vcm))
B1n n1n 0 I = 1u * ((v(n1p) + v(n1n)) / 2 - v(vcm))
B2p outp 0 I = 1u * ((v(outp) + v(outn)) / 2 - v(vcm))
B2n outn 0 I = 1u * ((v(outp) + v(outn)) / 2 - v(vcm))
Cd1 n1p n1n {parasitic1}
Cd2 outp outn {parasitic2}
Cp outp 0 {load}
Cn outn 0 {load}
{capacitors}
.options reltol=1e-7 abstol=1e-18 vntol=1e-10 chgtol=1e-20
.control
tran {step} {stop} 0 {step}
linearize v(outp) v(outn)
let t = time
let vd = v(outp) - v(outn)
let first = {first}
let final = length(t) - 2
let t = t[first, final]
let vd = vd[first, final]
let k = 1
let harmonics = 0
dowhile k <= 9
  let a = 2 * mean(vd * cos(2 * pi * {frequency} * k * t))
  let b = 2 * mean(vd * sin(2 * pi * {frequency} * k * t))
  if k = 1
    let fundamental = a * a + b * b
  else
    let harmonics = harmonics + a * a + b * b
  end
  let k = k + 1
end
let thd_pct = 100 * sqrt(harmonics / fundamental)
let out_vpp = 2 * sqrt(fundamental)
print thd_pct
print out_vpp
.endc
.end
"""

# How the distortion deck holds vss at ground on each kit. On ihp-sg13g2, with vss held by a 0 V source,
# five of the six decks with thick-oxide gate units stopped within the first 4 us at "Timestep too small",
# trouble at that source's branch (the sixth was cut off), and a looser set of tolerances still stopped
# the three of the mix; with vss tied to ground through 1 mOhm they run under these tolerances.
THD_GROUND = {"sky130": "Vss vss 0 0", "sg13g2": "Rvss vss 0 1m"}

THD_AMPLITUDE = 0.075
THD_FREQUENCY = 10.0
THD_STEPS = 4000


def capacitor_lines(design, linear=False):
    """The capacitor units of the design as in its netlist, or linear capacitors of the same value."""
    caps = design.caps
    if linear:
        mim = [c * caps.mim_unit for c in caps.units]
        gates = [c * u for c, u in zip(caps.gates, caps.gate_unit)]
        values = (("m1", "n1p", "n1n", mim[0]), ("m2", "outp", "outn", mim[1]), ("g1p", "n1p", "vss", gates[0]),
                  ("g1n", "n1n", "vss", gates[0]), ("g2p", "outp", "vss", gates[1]), ("g2n", "outn", "vss", gates[1]))
        return "\n".join(f"C{name} {plus} {minus} {value:.6e}" for name, plus, minus, value in values if value > 0)
    text = design.netlist()
    body = text[text.index(".subckt lpf2 "):]
    return "\n".join(line for line in body.splitlines() if re.match(r"X[CG]\d", line))


def thd_deck(design, kit, corner, temp, linear=False):
    period = 1 / THD_FREQUENCY
    step = period / THD_STEPS
    predicted = design.predicted
    return THD_DECK.format(
        header=corner_header(kit, corner), temp=temp, vdd=corner["vdd"], gm=f"{predicted['gm_ns'] * 1e-9:.6e}",
        amplitude=THD_AMPLITUDE, frequency=THD_FREQUENCY,
        parasitic1=f"{predicted['parasitic1_pf'] * 1e-12:.6e}",
        parasitic2=f"{(predicted['parasitic2_pf'] * 1e-12 - sizing.LOAD / 2):.6e}", load=f"{sizing.LOAD:.6e}",
        capacitors=capacitor_lines(design, linear), step=f"{step:.6e}", stop=f"{3 * period:.6e}",
        first=THD_STEPS, ground=THD_GROUND[kit.NAME])


# gate leakage of every gate unit on outp and n1p, and the output branches at those nodes
LEAK_DECK = """lpf2 gate capacitor leakage
{header}
.temp {temp}
.param vdd={vdd}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vcm vcm 0 {{vdd/2}}
Bbias vdd ibias I = 5n * (temper + 273.15) / 300.15
XDUT vdd 0 vcm vcm outp outn vcm ibias lpf2
Cp outp 0 0.2p
Cn outn 0 0.2p
.control
op
{prints}
.endc
.end
"""


def leak_deck(design, kit, corner, temp, netlist):
    gate = kits.device(kit, sizing.GATE_DEVICE[kit.NAME])
    pmos = kits.device(kit, kit.LPF2["pmos"])
    prints = []
    for node, count in (("1p", design.c1_gates), ("2p", design.c2_gates)):
        terms = " + ".join(f"abs({kit.op_vector(f'xdut.xg{node}_{i + 1}', gate, field)})"
                           for i in range(count) for field in ("igs", "igd", "igb"))
        prints += [f"let leak_{node[0]} = {terms or '0'}", f"print leak_{node[0]}"]
    for node, path in (("1", "xdut.xmirror1.xoah"), ("2", "xdut.xmirror2.xoah")):
        prints += [f"let branch_{node} = abs({kit.op_vector(path, pmos, 'id')})", f"print branch_{node}"]
    return LEAK_DECK.format(header=corner_header(kit, corner), temp=temp, vdd=corner["vdd"],
                            netlist=os.path.abspath(netlist), prints="\n".join(prints))


def start_files(kit, folder):
    """The kit's own start-up file in a run's folder, with the lines of START after it."""
    path = os.path.join(folder, ".spiceinit")
    if os.path.exists(path):
        os.remove(path)
    kit.sim_files(folder)
    text = ""
    if os.path.exists(path):
        with open(path) as handle:
            text = handle.read()
    with open(path, "w") as handle:
        handle.write(text + ("\n" if text and not text.endswith("\n") else "")
                     + "".join(line + "\n" for line in START[kit.NAME]))


def run(job, kit=None):
    """One deck in its own folder, with ngspice started as signoff starts it on the kit (sky130 when none
    is given). spice.run adds the one-thread line to the start-up file."""
    deck, folder, expect = job
    kit = kit or kits.load("sky130")
    os.makedirs(folder, exist_ok=True)
    start = types.SimpleNamespace(SIM_ENV=kit.SIM_ENV, sim_files=functools.partial(start_files, kit))
    try:
        return spice.run(deck, folder, "run", expect=expect, kit=start)
    except spice.SimError as exc:
        raise StudyError(str(exc)) from exc


def run_all(jobs, kit):
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(functools.partial(run, kit=kit), jobs))


def point_name(corner, temp):
    return f"{corner['name']}_{temp:g}"


def shown(name):
    corner, temp = name.rsplit("_", 1)
    return f"{corner} {temp} C"


def judge(fcs, window, margin=MARGIN):
    """Least and greatest fc with their points, and the margins to the window as fractions of fc."""
    if not fcs or any(not math.isfinite(v) for v in fcs.values()):
        raise StudyError("an fc figure is missing or not finite")
    low = min(fcs, key=lambda k: (fcs[k], k))
    high = max(fcs, key=lambda k: (fcs[k], k))
    low_margin = fcs[low] / window[0] - 1
    high_margin = window[1] / fcs[high] - 1
    return {"low": low, "high": high, "fc_low": fcs[low], "fc_high": fcs[high], "low_margin": low_margin,
            "high_margin": high_margin, "inside": low_margin >= margin and high_margin >= margin}


def meets(summary, margin=MARGIN):
    """Every condition of the pick: fc with margin, every linear row, the fault's step, THD and leakage."""
    reasons = []
    if not summary["fc"]["inside"]:
        reasons.append(f"fc not {margin * 100:g}% inside its window at every point")
    if summary["rows_missed"]:
        reasons.append("missed " + ", ".join(summary["rows_missed"]))
    if not summary["shift"] > summary["fc"]["high_margin"]:
        reasons.append("one unit of C2 moves fc less than the high-side margin")
    if not summary["thd_pct"] <= summary["thd_limit"]:
        reasons.append("C(V) distortion over the thd row")
    if not summary["leak_share"] <= sizing.GATE_LEAK_SHARE:
        reasons.append("gate leakage over 1% of the branch")
    return reasons


def pick(summaries):
    """The option of least area among those that meet every condition, or None."""
    passing = [name for name, s in summaries.items() if not meets(s)]
    if not passing:
        return None
    return min(passing, key=lambda name: (summaries[name]["area_um2"], name))


def study(kit, config, out, options=sizing.OPTIONS):
    corners, window, temps, rows, thd_limit = limits(config)
    every = points(corners, temps)
    by_name = {c["name"]: c for c in corners}
    designs = {}
    for option in options:
        folder = os.path.join(out, option)
        os.makedirs(folder, exist_ok=True)
        design = sizing.size(kit, 100.0, 5e-9, os.path.join(folder, "sizing"), capacitor=option)
        with open(os.path.join(folder, "lpf2.spice"), "w") as handle:
            handle.write(design.netlist())
        designs[option] = design

    # fc and the other linear figures at every point
    jobs, keys = [], []
    for option in options:
        netlist = os.path.join(out, option, "lpf2.spice")
        for corner, temp in every:
            keys.append((option, point_name(corner, temp)))
            jobs.append((linear_deck(kit, corner, temp, netlist),
                         os.path.join(out, option, "linear", point_name(corner, temp)), LINEAR))
    linear = dict(zip(keys, run_all(jobs, kit)))

    summaries = {}
    for option in options:
        design = designs[option]
        figures = {name: linear[(o, name)] for o, name in keys if o == option}
        fc = judge({name: f["fc_hz"] for name, f in figures.items()}, window)
        missed = []
        for row, (figure, least, most) in rows.items():
            values = [f[figure] for f in figures.values()]
            if not (least <= min(values) and max(values) <= most):
                missed.append(row)
        summaries[option] = {"fc": fc, "figures": figures, "rows_missed": missed, "design": design,
                             "thd_limit": thd_limit}

    # one unit of each kind of C2 taken out: at tt and 27 C for its step, and at the point of greatest fc
    jobs, keys = [], []
    for option in options:
        design, netlist = designs[option], os.path.join(out, option, "lpf2.spice")
        kinds = {kind: name for kind, name, count in (("MIM", "XC2_1", design.c2_units),
                                                      ("gate", "XG2P_1", design.c2_gates)) if count}
        summaries[option]["dropped"] = kinds
        high = summaries[option]["fc"]["high"]
        corner, temp = by_name[high.rsplit("_", 1)[0]], float(high.rsplit("_", 1)[1])
        for kind, name in kinds.items():
            short = without(netlist, name, os.path.join(out, option, f"lpf2_without_{name}.spice"))
            for point, (c, t) in (("typical", (by_name["tt"], 27)), ("high", (corner, temp))):
                keys.append((option, kind, point))
                jobs.append((linear_deck(kit, c, t, short), os.path.join(out, option, "dropped", f"{name}_{point}"),
                             ("fc_hz",)))
    dropped = dict(zip(keys, run_all(jobs, kit)))
    for option in options:
        s = summaries[option]
        typical = s["figures"]["tt_27"]["fc_hz"]
        s["steps"] = {kind: dropped[(option, kind, "typical")]["fc_hz"] / typical - 1 for kind in s["dropped"]}
        s["fc_dropped_high"] = {kind: dropped[(option, kind, "high")]["fc_hz"] for kind in s["dropped"]}
        s["shift"] = min(s["steps"].values())

    # C(V) distortion with ideal transconductors, and the bench's own floor with linear capacitors
    jobs, keys = [], []
    for option in options:
        for process, temp in THD_POINTS:
            keys.append((option, f"{process}_{temp}"))
            jobs.append((thd_deck(designs[option], kit, by_name[process], temp),
                         os.path.join(out, option, "thd", f"{process}_{temp}"), ("thd_pct",)))
        keys.append((option, "floor"))
        jobs.append((thd_deck(designs[option], kit, by_name["tt"], 27, linear=True),
                     os.path.join(out, option, "thd", "floor"), ("thd_pct",)))
    thd = dict(zip(keys, run_all(jobs, kit)))

    # gate leakage at ff and 70 C
    jobs = [(leak_deck(designs[o], kit, by_name["ff"], 70, os.path.join(out, o, "lpf2.spice")),
             os.path.join(out, o, "leak"), ("leak_1", "leak_2", "branch_1", "branch_2")) for o in options]
    leaks = dict(zip(options, run_all(jobs, kit)))

    for option in options:
        s, caps = summaries[option], designs[option].caps
        s["thd"] = {name: thd[(option, name)]["thd_pct"] for name in [f"{p}_{t}" for p, t in THD_POINTS] + ["floor"]}
        s["thd_pct"] = max(v for k, v in s["thd"].items() if k != "floor")
        leak = leaks[option]
        s["leak"] = leak
        s["leak_share"] = max(leak["leak_1"] / leak["branch_1"], leak["leak_2"] / leak["branch_2"])
        s["area_um2"] = caps.footprint_um2()
        s["reasons"] = meets(s)
    return summaries, every, window


def step(summary, kind, key):
    if kind not in summary["steps"]:
        return "none"
    predicted = summary["design"].predicted[f"{key}_unit_shift_pct"]
    return f"{summary['steps'][kind] * 100:+.2f}%, {predicted:+.2f}%"


def table(summaries, every, window, config):
    options = list(summaries)
    lines = ["# lpf2 capacitor study on the schematic", "",
             f"Written by `python3 -m gold_tile.blocks.lpf2.study` from {config}; fc window {window[0]:g} to "
             f"{window[1]:g} Hz, margin asked {MARGIN * 100:g}%.", "",
             "| point | " + " | ".join(f"fc {o} (Hz)" for o in options) + " |",
             "|---|" + "---|" * len(options)]
    for corner, temp in every:
        name = point_name(corner, temp)
        lines.append(f"| {corner['name']} {temp:g} C | "
                     + " | ".join(f"{summaries[o]['figures'][name]['fc_hz']:.2f}" for o in options) + " |")
    rows = [
        ("least fc", lambda s: f"{s['fc']['fc_low']:.2f} Hz at {shown(s['fc']['low'])}"),
        ("greatest fc", lambda s: f"{s['fc']['fc_high']:.2f} Hz at {shown(s['fc']['high'])}"),
        ("low-side margin", lambda s: f"{s['fc']['low_margin'] * 100:.2f}%"),
        ("high-side margin", lambda s: f"{s['fc']['high_margin'] * 100:.2f}%"),
        ("linear rows missed", lambda s: ", ".join(s["rows_missed"]) or "none"),
        ("MIM units C1, C2", lambda s: f"{s['design'].c1_units}, {s['design'].c2_units} of "
                                       f"{s['design'].cap_side:g} um" if s["design"].c2_units else "none"),
        ("gate units a side C1, C2", lambda s: f"{s['design'].c1_gates} of W {s['design'].c1_gate_width:g} um, "
                                               f"{s['design'].c2_gates} of W {s['design'].c2_gate_width:g} um"
         if s["design"].c2_gates else "none"),
        (f"gate unit at vcm, tt 27 C (fF per um of width at L {sizing.GATE_LENGTH:g} um)",
         lambda s: f"{s['design'].predicted['gate_pf_per_um'] * 1e3:.2f}"),
        ("MIM unit at nominal, low and high (fF)", lambda s: ", ".join(
            f"{sizing.unit_capacitance(s['design'].kit, s['design'].cap_side, c) * 1e15:.1f}"
            for c in ("nominal", "low", "high")) if s["design"].c2_units else "none"),
        ("MIM share C1, C2", lambda s: f"{s['design'].caps.share(0):.2f}, {s['design'].caps.share(1):.2f}"),
        ("MIM area (um2)", lambda s: f"{s['design'].caps.mim_um2():.0f}"),
        ("gate area (um2)", lambda s: f"{s['design'].caps.gate_um2():.0f}"),
        ("capacitor area (um2)", lambda s: f"{s['area_um2']:.0f}"),
        ("fc step of one MIM unit of C2 at tt 27 C, and by the sizing", lambda s: step(s, "MIM", "mim")),
        ("fc step of one gate unit of C2 at tt 27 C, and by the sizing", lambda s: step(s, "gate", "gate")),
        ("fc without that unit at the greatest point", lambda s: ", ".join(
            f"{value:.2f} Hz ({kind})" for kind, value in s["fc_dropped_high"].items())),
        ("C(V) THD tt 27 C, ss 0 C, ff 70 C",
         lambda s: ", ".join(f"{s['thd'][f'{p}_{t}']:.2e}%" for p, t in THD_POINTS)),
        ("THD floor with linear capacitors", lambda s: f"{s['thd']['floor']:.2e}%"),
        ("gate leakage at ff 70 C, node 1 and 2 (A)",
         lambda s: f"{s['leak']['leak_1']:.3g}, {s['leak']['leak_2']:.3g}"),
        ("output branch at ff 70 C, node 1 and 2 (A)",
         lambda s: f"{s['leak']['branch_1']:.3g}, {s['leak']['branch_2']:.3g}"),
        ("meets every condition", lambda s: "yes" if not s["reasons"] else "no: " + "; ".join(s["reasons"])),
    ]
    lines += ["", "| figure | " + " | ".join(options) + " |", "|---|" + "---|" * len(options)]
    for label, cell in rows:
        lines.append(f"| {label} | " + " | ".join(cell(summaries[o]) for o in options) + " |")
    chosen = pick(summaries)
    lines += ["", f"Least area that meets every condition: {chosen or 'none'}."]
    return "\n".join(lines) + "\n", chosen


def write_csv(summaries, every, path):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["option", "corner", "temp"] + list(LINEAR))
        for option, s in summaries.items():
            for corner, temp in every:
                figures = s["figures"][point_name(corner, temp)]
                out.writerow([option, corner["name"], f"{temp:g}"] + [f"{figures[k]:.6g}" for k in LINEAR])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gold_tile.blocks.lpf2.study",
                                     description="lpf2 capacitor study on the schematic")
    parser.add_argument("--kit", required=True, help=", ".join(HEADERS))
    parser.add_argument("--config", help="locked limits file, signoff/lpf2-KIT.limits.toml by default")
    parser.add_argument("-o", default="build/capstudy", help="output folder")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        if kit.NAME not in HEADERS or not hasattr(kit, "LPF2"):
            accepted = [name for name in HEADERS if hasattr(kits.load(name), "LPF2")]
            raise kits.UsageError(f"the capacitor study does not run on kit {kit.NAME}; accepted: "
                                  f"{', '.join(accepted)}")
        config = args.config or os.path.join("signoff", f"lpf2-{args.kit}.limits.toml")
        if not os.path.isfile(config):
            raise kits.UsageError(f"bad --config {config}: no such file; accepted: a locked limits file of lpf2")
        try:
            os.makedirs(args.o, exist_ok=True)
        except OSError as exc:
            raise kits.UsageError(f"bad -o {args.o}: the folder cannot be made ({exc.strerror}); "
                                  "accepted: a folder that can be made and written") from exc
        summaries, every, window = study(kit, config, args.o)
    except kits.UsageError as exc:
        print(exc, file=sys.stderr)
        return 2
    except (StudyError, spice.SimError, sizing.Rejected, subprocess.SubprocessError) as exc:
        print(f"capacitor study failed: {exc}", file=sys.stderr)
        return 1
    text, chosen = table(summaries, every, window, config)
    with open(os.path.join(args.o, "capstudy.md"), "w") as handle:
        handle.write(text)
    write_csv(summaries, every, os.path.join(args.o, "capstudy.csv"))
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
