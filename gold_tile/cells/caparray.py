"""Capacitor array: MIM units about one centre, a ring of dummy units, a shield and a ptap ring."""

import math
import os
import re
import tempfile
from dataclasses import dataclass

import klayout.db as kdb

from .. import kits, place, spice
from ..draw import magic
from . import build, units
from .build import TEMPLATES

NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
PATTERNS = ("centroid",)


def binary(counts):
    return len(counts) >= 2 and counts[0] == 1 and all(c == 2 ** i for i, c in enumerate(counts[1:]))


def default_name(args):
    counts = place.parse_units(args.units)
    return f"cdac{len(counts) - 1}" if binary(counts) else f"cap{sum(counts)}"


def default_nets(count):
    return [("top", "bd" if i == 0 else f"b{i - 1}") for i in range(count)]


def parse_nets(text, count):
    pairs = [part.split(":") for part in text.split(",")]
    if len(pairs) != count or any(len(p) != 2 or not all(NET.fullmatch(n) for n in p) or p[0] == p[1]
                                  for p in pairs):
        raise kits.UsageError(f"bad --nets '{text}'; accepted: {count} pairs TOP:BOTTOM of two net names, "
                              "one for each entry of --units")
    names = {n for p in pairs for n in p}
    if len({n.lower() for n in names}) < len(names):
        raise kits.UsageError(f"bad --nets '{text}': SPICE takes names that differ only in case for one net; "
                              "accepted: names that differ in more than case")
    if any(n.lower() == "vss" for p in pairs for n in p):
        raise kits.UsageError(f"bad --nets '{text}': vss is the ring's and the dummies' net; accepted: other names")
    return [tuple(p) for p in pairs]


def check_size(device, name, value):
    if not (math.isfinite(value) and device.size_min <= value <= device.size_max) \
            or abs(value * 100 - round(value * 100)) > 1e-6:
        raise kits.UsageError(f"bad --{name} {value:g}; accepted: {device.size_min:g} to {device.size_max:g} um "
                              "in steps of 0.01 um")


def ports_of(nets):
    tops = list(dict.fromkeys(t for t, _ in nets))
    return list(dict.fromkeys(tops + [b for _, b in nets])) + ["vss"]


def unit_grid(counts, nets):
    """The top nets in order of first use, and the grid of entries about one centre."""
    tops = list(dict.fromkeys(t for t, _ in nets))
    rows = place.centroid_grid(counts, [tops.index(t) for t, _ in nets])

    # spare places inside the ring stay empty, so that no top strap meets a grounded plate
    last_row, last_col = len(rows) - 1, len(rows[0]) - 1
    rows = [[None if u == "D" and 0 < j < last_row and 0 < i < last_col else u for i, u in enumerate(row)]
            for j, row in enumerate(rows)]
    return tops, rows


def resolve(args):
    kit = kits.load(args.kit)
    device = kits.capacitor(kit, args.dev)
    if args.pattern not in PATTERNS:
        raise kits.UsageError(f"bad --pattern '{args.pattern}'; accepted: {', '.join(PATTERNS)}")
    counts = place.parse_units(args.units)
    nets = parse_nets(args.nets, len(counts)) if args.nets else default_nets(len(counts))
    width = kit.DEFAULT_SIZE["caparray"][0] if args.W is None else args.W
    length = kit.DEFAULT_SIZE["caparray"][1] if args.L is None else args.L
    check_size(device, "W", width)
    check_size(device, "L", length)
    tops, rows = unit_grid(counts, nets)
    return kit, device, dict(counts=counts, nets=nets, tops=tops, width=width, length=length, rows=rows,
                             ports=ports_of(nets))


def netlist(cell, about, kit, device, width, length, rows, nets, ports):
    units = [dict(name=f"C{k + 1}", top=nets[e][0], bottom=nets[e][1])
             for k, e in enumerate(sorted(u for row in rows for u in row if isinstance(u, int)))]
    return TEMPLATES.get_template("caparray.spice.j2").render(
        cell=cell, about=about, kit=kit.NAME, model=device.model, ports=ports, units=units,
        sizes=kit.cap_params(width, length))


@dataclass
class Unit:
    """Geometry of one MIM unit in nm, relative to the point it is drawn at."""

    bbox: kdb.Box
    cap: kdb.Box
    plate: kdb.Box
    strip: kdb.Box


def unit_params(device, width, length):
    params = {"w": f"{width:g}", "l": f"{length:g}", "nx": 1, "ny": 1}
    params.update(device.params)
    return params


def probe(kit, device, width, length, folder):
    """Draws one unit alone and reads back its MIM, top plate and bottom-plate contact."""
    layers = magic.probe(kit, device.generator, unit_params(device, width, length), folder, "probe_cap")
    up = "via" + device.bottom[3:]
    cap, top, everything = kdb.Region(), kdb.Region(), kdb.Region()
    for layer, region in layers.items():
        if layer.startswith("mimcap"):
            cap += region
        if layer in (kit.MAGIC[device.top], kit.MAGIC[up]) or layer.startswith("mimcapc"):
            top += region
        if not layer.startswith(("checkpaint", "error")):
            everything += region
    pieces = list(top.merged().each())
    plates = [p.bbox() for p in pieces if p.bbox().overlaps(cap.bbox())]
    strips = [p.bbox() for p in pieces if not p.bbox().overlaps(cap.bbox())]
    if len(plates) != 1 or len(strips) != 1:
        raise magic.MagicError(f"unit of {device.name} has {len(plates)} top plates and {len(strips)} "
                               "bottom-plate contacts, expected one of each")
    return Unit(everything.bbox(), cap.bbox(), plates[0], strips[0])


def metal_index(name):
    return int(name[3:])


class Drawing:
    """Magic Tcl for the array, in nm."""

    def __init__(self, kit, cell, rules):
        self.kit = kit
        self.rules = rules
        self.script = magic.Script(kit, cell)

    def paint(self, metal, box):
        self.script.paint(self.kit.MAGIC[metal], box.left, box.bottom, box.right, box.top)

    def pad(self, lower, metal, x, y):
        """Where the via from metal lower to the one above, centred on (x, y), covers metal."""
        kind = f"via{metal_index(lower)}"
        half = self.rules[kind] // 2
        grow = self.kit.VIA_GROW.get(kind, {}).get(metal, (0, 0))
        return kdb.Box(x - half - grow[0], y - half - grow[1], x + half + grow[0], y + half + grow[1])

    def via(self, lower, x, y):
        self.script.via(f"via{metal_index(lower)}", x, y)

    def stair(self, upper, lower, x, y):
        """Vias from metal lower up to metal upper, the lowest at (x, y) and each next one further up.

        Returns the centre of the highest via."""
        for level in range(metal_index(lower), metal_index(upper)):
            self.via(f"met{level}", x, y)
            if level + 1 < metal_index(upper):
                step = (self.rules[f"via{level}"] + self.rules[f"via{level + 1}"]) // 2 + self.rules["via_space"]
                metal = f"met{level + 1}"
                self.paint(metal, self.pad(f"met{level}", metal, x, y) + self.pad(metal, metal, x, y + step))
                y += step
        return y


def layout(kit, device, width, length, rows, nets, tops, ports, cell, folder):
    """Tcl for the unit grid rows (entry index, 'D' or None) with its wiring, shield and ring."""
    rules = dict(kit.RULES, **dict(device.rules))
    unit = units.capacitor(kit, device, width, length) or probe(kit, device, width, length, folder)
    params = unit_params(device, width, length)
    draw = Drawing(kit, cell, rules)
    if plates_only(device, nets):
        return plate_layout(draw, device, unit, params, rows, nets, tops, ports)
    script = draw.script
    bottom, shield, track, top, escape = device.bottom, device.shield, device.track, device.top, device.escape
    tab, tab_via = rules["cap_tab"], rules["cap_tab_via"]
    pitch_x = unit.bbox.width() + rules["cap_gap_x"]
    pitch_y = unit.bbox.height() + tab + rules["cap_gap_y"]
    columns, height = len(rows[0]), len(rows)

    # With the top plates on the top metal nothing can pass over the dummy ring. The bars of the top nets
    # then run in channels between the grid and its top and bottom dummy rows and leave at the sides.
    channel = top == escape
    escape_w = rules["escape_width"]
    space = rules.get("strap_space", 0)
    lift = {}
    if channel:
        lift[height - 1] = max(0, 2 * space + escape_w - tab - rules["cap_gap_y"])
        if len(tops) > 1:
            lift[1] = max(0, 2 * space + escape_w - rules["cap_gap_y"])

    def place_of(i, j):
        raised = sum(extra for row, extra in lift.items() if row <= j)
        return i * pitch_x - unit.bbox.left, j * pitch_y + tab - unit.bbox.bottom + raised

    def moved(box, i, j):
        return box.moved(*place_of(i, j))

    # one track for each bottom net of a column
    step = rules["stack_step"]
    track_x = {}
    for i in range(columns):
        present = list(dict.fromkeys(nets[u][1] for u in sorted(r[i] for r in rows if isinstance(r[i], int))))
        left = moved(unit.bbox, i, 0).left + rules["track_pitch"] // 2
        last = draw.pad(shield, bottom, left + (len(present) - 1) * rules["track_pitch"] + step, 0)
        if last.right > moved(unit.bbox, i, 0).right:
            raise kits.UsageError(f"bad --W {width:g}: a column carries {len(present)} bottom nets, too many "
                                  f"under a unit of {width:g} um; accepted: a wider unit")
        for k, net in enumerate(present):
            track_x[i, net] = left + k * rules["track_pitch"]

    # units, their tabs, and the dummies' plates tied together
    pads, reach_top = [], {}
    for j, row in enumerate(rows):
        for i, label in enumerate(row):
            if label is None:
                continue
            x, y = place_of(i, j)
            script.device(device.generator, params, x, y, (unit.bbox.left, unit.bbox.bottom), f"c{i}_{j}")
            box = moved(unit.bbox, i, j)
            draw.paint(bottom, kdb.Box(box.left, box.bottom - tab, box.right, box.bottom))
            yv = box.bottom - tab_via
            if label == "D":
                pads.append(("D", box.center().x, yv))
                plate, strip = moved(unit.plate, i, j), moved(unit.strip, i, j)
                draw.paint(top, kdb.Box(plate.left, max(plate.bottom, strip.bottom), strip.right,
                                        min(plate.top, strip.top)))
                continue
            xt = track_x[i, nets[label][1]]
            pads.append((label, xt, yv))
            reach_top[i, nets[label][1]] = max(reach_top.get((i, nets[label][1]), yv), yv)

    # top straps, one a column, escaping over the top dummies or into a channel
    gap_top = moved(unit.bbox, 0, height - 1).top
    if channel:
        bar_w = escape_w
        bar_y = [moved(unit.bbox, 0, row).top + space + bar_w // 2 for row in (height - 2, 0)]
    else:
        up_via = rules[f"via{metal_index(top)}"]
        bar_w = max(up_via, escape_w)
        bar_y = [gap_top + 2 * rules["cap_gap_y"] + bar_w // 2]
        bar_y.append(bar_y[0] + bar_w + rules["cap_gap_y"] + escape_w)
    bar_span = [[], []]
    for i in range(columns):
        active = [j for j in range(height) if isinstance(rows[j][i], int)]
        if not active:
            continue
        group = tops.index(nets[rows[active[0]][i]][0])
        plate = moved(unit.plate, i, active[-1])
        cx = plate.center().x
        lowest = moved(unit.bbox, i, active[0])
        if channel:
            # the first top net up to the top channel, the second down to the bottom one
            ends = (lowest.bottom - tab, bar_y[0] + bar_w // 2) if group == 0 else (bar_y[1] - bar_w // 2, plate.top)
            draw.paint(top, kdb.Box(cx - rules["strap_width"] // 2, ends[0], cx + rules["strap_width"] // 2, ends[1]))
            bar_span[group].append(cx)
            continue
        via_y = moved(unit.cap, i, active[-1]).top + rules["escape_clear"] + up_via // 2
        draw.paint(top, kdb.Box(cx - rules["strap_width"] // 2, lowest.bottom - tab,
                                cx + rules["strap_width"] // 2, via_y))
        draw.via(top, cx, via_y)
        draw.paint(escape, kdb.Box(cx - escape_w // 2, via_y - up_via // 2, cx + escape_w // 2,
                                   bar_y[group] + escape_w // 2))
        if group == 0:
            draw.via(top, cx, bar_y[0])
        bar_span[group].append(cx)

    # bars of the top nets: the first on the top plates' metal, the second on the escape metal
    array_left, array_right = 0, columns * pitch_x - rules["cap_gap_x"]
    reach = max(rules["ring_clearance"] + escape_w, space + escape_w // 2)
    sides = {0: array_left - reach, 1: array_right + reach}
    lines = {}
    for group, (net, layer) in enumerate(zip(tops, (top, escape))):
        xs = bar_span[group] + ([sides[group]] if channel else [])
        lines[net] = dict(layer=layer, y=bar_y[group], x0=min(xs) - bar_w // 2, x1=max(xs) + bar_w // 2,
                          width=bar_w if group == 0 else escape_w)

    # buses of the bottom nets below the array
    bottoms = list(dict.fromkeys(b for _, b in nets))
    bus_w, bus_pitch = rules["bus_width"], rules["bus_pitch"]
    shield_bottom = -rules["ring_clearance"]
    bus_y = {net: shield_bottom - rules["ring_clearance"] - bus_w // 2 - k * bus_pitch
             for k, net in enumerate(bottoms)}
    bus_x = {net: [x for (i, n), x in track_x.items() if n == net] for net in bottoms}

    # a net that is both a top and a bottom joins its bar to its bus beside the array
    for group, net in enumerate(tops):
        if net not in bus_y:
            continue
        line, x = lines[net], sides[group]
        line["x0"], line["x1"] = min(line["x0"], x - line["width"] // 2), max(line["x1"], x + line["width"] // 2)
        half = line["width"] // 2
        draw.paint(line["layer"], kdb.Box(x - half, bus_y[net] - half, x + half, line["y"]))
        draw.stair(line["layer"], shield, x, bus_y[net])
        bus_x[net].append(x)
    for net, line in lines.items():
        half = line["width"] // 2
        draw.paint(line["layer"], kdb.Box(line["x0"], line["y"] - half, line["x1"], line["y"] + half))

    # shield under the whole array, open only around the stacks of the units
    shield_top = gap_top + rules["ring_clearance"] if channel else bar_y[-1] + escape_w
    shield_box = kdb.Box(array_left - reach - escape_w, shield_bottom, array_right + reach + escape_w, shield_top)
    draw.paint(shield, shield_box)
    stacks = [(x, y) for label, x, y in pads if label != "D"]
    islands = [draw.pad(track, shield, x, y) + draw.pad(shield, shield, x + step, y) for x, y in stacks]
    for island in islands:
        hole = island.enlarged(rules["shield_clear"], rules["shield_clear"])
        script.box(hole.left, hole.bottom, hole.right, hole.top)
        script.lines.append(f"erase {kit.MAGIC[shield]}")
        draw.paint(shield, island)
    for label, x, y in pads:
        if label == "D":
            draw.via(shield, x, y)
        else:
            draw.via(track, x, y)
            draw.via(shield, x + step, y)

    # tracks down to the buses, and the buses
    half = rules["track_width"] // 2
    for (i, net), x in track_x.items():
        draw.paint(track, kdb.Box(x - half, bus_y[net], x + half, reach_top[i, net]))
        draw.via(track, x, bus_y[net])
    for net in bottoms:
        xs = bus_x[net]
        draw.paint(shield, kdb.Box(min(xs) - bus_w // 2, bus_y[net] - bus_w // 2, max(xs) + bus_w // 2,
                                   bus_y[net] + bus_w // 2))

    # ptap ring, joined to the shield on both sides
    lowest_bus = min(bus_y.values()) - bus_w // 2
    inner, outer = grounded_ring(draw, shield, shield_box, lowest_bus, pitch_y)

    # ports on metal in the top cell
    for index, net in enumerate(ports, start=1):
        if net == "vss":
            vss_port(draw, inner, outer, index)
        elif net in bus_y:
            x0 = min(bus_x[net]) - bus_w // 2
            script.port(net, kit.MAGIC[shield], x0, bus_y[net] - bus_w // 2, x0 + bus_w, bus_y[net] + bus_w // 2,
                        index)
        else:
            line = lines[net]
            half = line["width"] // 2
            script.port(net, kit.MAGIC[line["layer"]], line["x0"], line["y"] - half, line["x0"] + line["width"],
                        line["y"] + half, index)
    return script, outer


def plates_only(device, nets):
    """Whether an array is wired on its plates' own two metals. The device must ask for it, and every
    bottom net must be a top net too, so that each column's bottom plates and each bar carry one net."""
    tops = {t for t, _ in nets}
    return bool(dict(device.rules).get("own_metals")) and all(b in tops for _, b in nets)


def plate_layout(draw, device, unit, params, rows, nets, tops, ports):
    """Tcl for an array of plate-swapped entries joined on their plates' own two metals. The bottom plates
    leave through the generator's contact strips on the top metal, so the metal below holds an unbroken
    shield and nothing of the array lies lower."""
    kit, rules, script = draw.kit, draw.rules, draw.script
    bottom, shield, top = device.bottom, device.shield, device.top
    space, strap_w, bar_w = rules["strap_space"], rules["strap_width"], rules["escape_width"]
    columns, height = len(rows[0]), len(rows)
    pitch_x = unit.bbox.width() + rules["cap_gap_x"]
    pitch_y = unit.bbox.height() + rules["cap_gap_y"]

    # channels for the bars, the first top net's under the top dummy row and the second's over the bottom one
    lift = {row: 2 * space + bar_w - rules["cap_gap_y"] for row in (1, height - 1)}

    def place_of(i, j):
        raised = sum(extra for row, extra in lift.items() if row <= j)
        return i * pitch_x - unit.bbox.left, j * pitch_y - unit.bbox.bottom + raised

    def moved(box, i, j):
        return box.moved(*place_of(i, j))

    bar_y = [moved(unit.bbox, 0, height - 2).top + space + bar_w // 2, moved(unit.bbox, 0, 0).top + space + bar_w // 2]

    # units, and each dummy's plates tied together and down to the shield beside its MIM
    for j, row in enumerate(rows):
        for i, label in enumerate(row):
            if label is None:
                continue
            x, y = place_of(i, j)
            script.device(device.generator, params, x, y, (unit.bbox.left, unit.bbox.bottom), f"c{i}_{j}")
            if label == "D":
                plate, strip = moved(unit.plate, i, j), moved(unit.strip, i, j)
                draw.paint(top, kdb.Box(plate.left, max(plate.bottom, strip.bottom), strip.right,
                                        min(plate.top, strip.top)))
                tie = draw.pad(shield, bottom, 0, 0).top
                draw.via(shield, strip.center().x, moved(unit.bbox, i, j).bottom + rules["cap_tab_via"] + tie)

    # The strips of units one over another stand closer than the top metal's spacing, so those of each
    # side column of dummies are joined, like those of each column of units.
    for i in (0, columns - 1):
        low, high = moved(unit.strip, i, 1), moved(unit.strip, i, height - 2)
        draw.paint(top, kdb.Box(low.left, low.bottom, low.right, high.top))

    # Each column's top plates join its top net's bar, and its strips the other net's bar, which lies
    # in the opposite channel.
    reach = [[], []]
    for i in range(columns):
        active = [j for j in range(height) if isinstance(rows[j][i], int)]
        if not active:
            continue
        group = tops.index(nets[rows[active[0]][i]][0])
        cx = moved(unit.plate, i, active[0]).center().x
        strip, high = moved(unit.strip, i, active[0]), moved(unit.strip, i, active[-1]).top
        if group == 0:
            plates = (moved(unit.plate, i, active[0]).bottom, bar_y[0] + bar_w // 2)
            strips = (bar_y[1] - bar_w // 2, high)
        else:
            plates = (bar_y[1] - bar_w // 2, moved(unit.plate, i, active[-1]).top)
            strips = (strip.bottom, bar_y[0] + bar_w // 2)
        draw.paint(top, kdb.Box(cx - strap_w // 2, plates[0], cx + strap_w // 2, plates[1]))
        draw.paint(top, kdb.Box(strip.left, strips[0], strip.right, strips[1]))
        reach[group].append(cx)
        reach[1 - group].append(strip.center().x)

    # the bars, out at the left and at the right side of the array
    array_right = (columns - 1) * pitch_x + unit.bbox.width()
    bars = [(0, max(reach[0]) + bar_w // 2), (min(reach[1]) - bar_w // 2, array_right)]
    for (x0, x1), y in zip(bars, bar_y):
        draw.paint(top, kdb.Box(x0, y - bar_w // 2, x1, y + bar_w // 2))

    # shield under the whole array, tied to the ptap ring around it
    shield_box = kdb.Box(0, 0, array_right, moved(unit.bbox, 0, height - 1).top)
    draw.paint(shield, shield_box)
    inner, outer = grounded_ring(draw, shield, shield_box, shield_box.bottom, pitch_y)

    # ports on metal in the top cell, each at its bar's outer end
    for index, net in enumerate(ports, start=1):
        if net == "vss":
            vss_port(draw, inner, outer, index)
            continue
        group = tops.index(net)
        x = 0 if group == 0 else array_right - bar_w
        y = bar_y[group]
        script.port(net, kit.MAGIC[top], x, y - bar_w // 2, x + bar_w, y + bar_w // 2, index)
    return script, outer


def grounded_ring(draw, shield, shield_box, lowest, pitch_y):
    """The ptap ring around the shield and down to lowest, tied to the shield on its left and right sides."""
    rules = draw.rules
    clear, ring_w = rules["ring_clearance"], rules["ring_width"]
    inner = kdb.Box(shield_box.left - clear, lowest - clear, shield_box.right + clear, shield_box.top + clear)
    outer = inner.enlarged(ring_w, ring_w)
    ring(draw, inner, outer)
    tie = rules["tie_width"] // 2
    for x_ring, x_edge in ((inner.left - ring_w // 2, shield_box.left), (inner.right + ring_w // 2, shield_box.right)):
        for y in range(shield_box.bottom + ring_w, shield_box.top - 4 * ring_w, max(pitch_y, 4 * ring_w)):
            y_top = draw.stair(shield, "met1", x_ring, y)
            draw.paint(shield, kdb.Box(min(x_ring, x_edge) - tie, y_top - tie, max(x_ring, x_edge) + tie,
                                       y_top + tie))
    return inner, outer


def vss_port(draw, inner, outer, index):
    ring_w = draw.rules["ring_width"]
    side = kdb.Box(outer.left + ring_w, outer.bottom, outer.left + 2 * ring_w, inner.bottom)
    draw.script.port("vss", draw.kit.MAGIC["met1"], side.left, side.bottom, side.right, side.top, index)


def ring(draw, inner, outer):
    kit, rules = draw.kit, draw.rules
    sides = [kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
             kdb.Box(outer.left, inner.top, outer.right, outer.top),
             kdb.Box(outer.left, outer.bottom, inner.left, outer.top),
             kdb.Box(inner.right, outer.bottom, outer.right, outer.top)]
    shrink = rules["ring_width"] // 2 - rules["ring_cont"] // 2
    for side in sides:
        core = side.enlarged(-shrink, -shrink)
        draw.script.paint(kit.MAGIC["tap"]["ptap"], side.left, side.bottom, side.right, side.top)
        draw.script.paint(kit.MAGIC["tapcont"]["ptap"], core.left, core.bottom, core.right, core.top)
        if kit.MAGIC.get("li"):
            draw.script.paint(kit.MAGIC["li"], side.left, side.bottom, side.right, side.top)
            draw.script.paint(kit.MAGIC["mcon"], core.left, core.bottom, core.right, core.top)
        draw.paint("met1", side)


def make(args, cell, out):
    kit, device, p = resolve(args)
    about = f"capacitor array of {sum(p['counts'])} units, entries {','.join(map(str, p['counts']))}, centroid"
    record = {"given": vars(args), "resolved": {
        "kit": kit.NAME, "device": device.name, "model": device.model, "units": p["counts"],
        "nets": [list(n) for n in p["nets"]], "W": p["width"], "L": p["length"],
        "unit_ff": round(device.unit_ff(p["width"], p["length"]), 4), "ports": p["ports"],
        "rows": ["".join("." if u is None else "D" if u == "D" else format(u, "x") for u in row)
                 for row in reversed(p["rows"])]}}
    with tempfile.TemporaryDirectory(prefix="gold-tile-") as work:
        spice_text = netlist(cell, about, kit, device, p["width"], p["length"], p["rows"], p["nets"], p["ports"])
        script, outer = layout(kit, device, p["width"], p["length"], p["rows"], p["nets"], p["tops"], p["ports"],
                               cell, work)
        return build.views(work, out, cell, kit, spice_text, script, outer, record, timeout=1200)


def quick_bench(args, cell, out, netlist_path):
    """Unit and entry capacitance at tt: each top net driven in turn, every other net held at 0 V."""
    kit, device, p = resolve(args)
    nets = [n for n in p["ports"] if n != "vss"]
    lines = [f"* {cell}: unit and entry capacitance at tt", kit.sim_header("tt").rstrip(),
             f".include {os.path.abspath(netlist_path)}", f"Xarray {' '.join(p['ports'])} {cell}",
             "Vvss vss 0 dc 0", f"Xunit unit 0 {device.model} {kit.cap_params(p['width'], p['length'])}",
             "Vunit unit 0 dc 0 ac 1"]
    lines += [f"V{net} {net} 0 dc 0 ac 0" for net in nets]
    lines += [".control", "ac lin 1 1meg 1meg", "let unit_ff = abs(i(Vunit)) / (2 * pi * 1e6) * 1e15",
              "print unit_ff"]
    expect = ["unit_ff"]
    for k, driven in enumerate(p["tops"]):
        lines += [f"alter @V{p['tops'][k - 1]}[acmag] = 0"] * (k > 0)
        lines += [f"alter @V{driven}[acmag] = 1", "ac lin 1 1meg 1meg"]
        for held in dict.fromkeys(b if t == driven else t for t, b in p["nets"] if driven in (t, b)):
            name = f"c_{driven}_{held}_ff"
            lines += [f"let {name} = abs(i(V{held})) / (2 * pi * 1e6) * 1e15", f"print {name}"]
            expect.append(name)
    lines += [".endc", ".end", ""]
    found = spice.run("\n".join(lines), os.path.join(out, "sim"), expect=expect, kit=kit)
    for name in expect:
        print(f"{name} = {found[name]:.5g}")
    return found
