"""Area model of lpf2's sub-cells: each drawn box predicted from the units of the kit's unit table, without Magic."""

import math
import re

from ... import kits
from ...cells import caparray, rows, units
from . import layout

# A MIM array of two top nets on cap_mim_m3_2: its grid pitch over the unit's side, and its margin outside
# the grid (ring, shield, top-plate channels and bottom-plate buses), in um. The y terms are read off the
# drawn C1 and C2 of lpf2 (3 and 4 rows of 14.21 um sites); x takes the 1.2 um gap and 0.2 um of plate
# each side, and its margin is what their width leaves. inset, read off the same drawings, is how far the
# units' extent stays inside the box on the left, the right and the top.
#
# On ihp-sg13g2, cap_cmim's terms are read off caparray drawings of two plate-swapped entries at unit sides
# of 7.46, 10.55, 14.92 and 21.1 um, in grids of 6 and 10 columns and 3 to 10 rows: every box agreed with
# them to 0.01 um. Its bottom-plate tracks run on metal3, so the room for cells wired on metal1 and metal2
# is the whole MIM extent, which keeps inside the box by the four insets (left, right, top, bottom).
ARRAY_PITCH = {("sky130", "cap_mim_m3_2"): {"x": 1.6, "y": 2.66, "margin_x": 28.52, "margin_y": 11.65,
                                             "inset": (5.775, 8.575, 2.435)},
               ("sg13g2", "cap_cmim"): {"x": 4.68, "y": 3.95, "margin_x": 11.8, "margin_y": 16.6,
                                        "inset": (7.03, 9.51, 14.73, 5.88)}}


class UnitModel(rows.Probes):
    """Units from the kit's unit table, as the drawer takes them; a size that the table cannot give is
    probed in a scratch folder."""

    def __init__(self, kit, device):
        if kit.NAME not in units.load_table():
            raise kits.UsageError(f"no unit table of kit {kit.NAME}; accepted: {', '.join(units.load_table())}")
        super().__init__(kit, device, None)


def group_box(kit, group_rows, body, model):
    """Jog channel left of the rows, span of the rows, and height of one group's ring, in nm."""
    rules = kit.RULES
    places = {}
    for index, row in enumerate(group_rows):
        for net in rows.row_shape(row, model, rules, body).order:
            places.setdefault(net, set()).add(index)
    jogs = sum(1 for net, found in places.items() if len(found) > 1 and net != body)
    left = jogs * rules["bus_pitch"] + rules["via1"] if jogs else 0
    ring = 2 * (rules["ring_clearance"] + rules["ring_width"])
    return left, layout.group_span(kit, group_rows, model), rows.rows_height(group_rows, model, rules, body) + ring


def predict(kit, sub):
    """Predicted outer box (width, height) in um of a sub-cell of transistor rows."""
    data = kit.LPF2
    rules = kit.RULES
    nmos, pmos = kits.device(kit, data["nmos"]), kits.device(kit, data["pmos"])
    n_rows, p_rows, _ = layout.recipe(sub.name)(kit, nmos, pmos, layout.composites(sub.fets))
    models = {nmos.name: UnitModel(kit, nmos), pmos.name: UnitModel(kit, pmos)}
    groups = [(nmos, "vss", c) for c in layout.chunks(kit, n_rows, "vss", models[nmos.name])]
    groups += [(pmos, "vdd", c) for c in layout.chunks(kit, p_rows, "vdd", models[pmos.name]) if p_rows]
    shared = layout.shared_nets([(g[2], g[1]) for g in groups])
    pitch = rules["bus_pitch"]

    def column(members):
        """Rings one over another, all as wide as the widest."""
        boxes = [group_box(kit, g[2], g[1], models[g[0].name]) for g in members]
        width = max(b[0] for b in boxes) + max(b[1] for b in boxes) + 2 * (rules["ring_clearance"]
                                                                           + rules["ring_width"])
        height = 0
        for k, (box, (_, body, _)) in enumerate(zip(boxes, members)):
            if k:
                height += -rules["ring_width"] if members[k - 1][1] == body else layout.RING_SPACE
            height += box[2]
        return width, height

    # one over another, or the NMOS groups left of the PMOS groups: the smaller box, as the drawer picks
    width, height = column(groups)
    if shared:
        width += layout.LINK_SPACE + (len(shared) - 1) * pitch + rules["via1"] // 2
    left = [g for g in groups if g[0].polarity == "n"]
    right = [g for g in groups if g[0].polarity == "p"]
    if left and right:
        (lw, lh), (rw, rh) = column(left), column(right)
        channel = 2 * layout.RING_SPACE + max(len(shared) - 1, 0) * pitch
        if (lw + channel + rw) * max(lh, rh) < width * height:
            width, height = lw + channel + rw, max(lh, rh)
    return width / 1000, height / 1000


def array_pitch(kit, device):
    if (kit.NAME, device.name) not in ARRAY_PITCH:
        raise kits.UsageError(f"no array pitch of {device.name} on kit {kit.NAME} is measured; accepted: "
                              + ", ".join(f"{d} on {k}" for k, d in ARRAY_PITCH))
    return ARRAY_PITCH[(kit.NAME, device.name)]


def predict_array(kit, device, side, counts, nets):
    """Predicted outer box (width, height) in um of a node's MIM array."""
    _, grid = caparray.unit_grid(counts, nets)
    pitch = array_pitch(kit, device)
    return (len(grid[0]) * (side + pitch["x"]) + pitch["margin_x"],
            len(grid) * (side + pitch["y"]) + pitch["margin_y"])


# Under cap_mim_m3_2 the array shields metal3, so cells wired on metal1 and metal2 may stand under it,
# above the metal2 tracks that take the lower rows' bottom plates down to the buses. Those tracks end
# 2.9 um over the bottom of the last row of entries (in the drawn C1 and C2), and a cell keeps 1.5 um
# from them.
TRACK_TOP = 2.9
UNDER_CLEAR = 1.5


def free_under(kit, device, side, counts, nets, width, height):
    """(x, width, height, y) in um of the room under an array where a cell wired on metal1 and metal2
    may stand, or None where the array's shield or bottom plate lies on those metals. The room keeps
    inside the units' extent, so that the ring check takes the cell's gates for rows under the array."""
    if {device.shield, device.bottom} & {"met1", "met2"}:
        return None
    _, grid = caparray.unit_grid(counts, nets)
    pitch = array_pitch(kit, device)
    left, right, top = pitch["inset"][:3]
    if device.track in ("met1", "met2"):
        bottom = pitch["margin_y"] / 2 + (len(grid) - 2) * (side + pitch["y"]) + TRACK_TOP + UNDER_CLEAR
    else:
        bottom = pitch["inset"][3]
    room = height - top - bottom
    return (left, width - left - right, room, bottom) if room > 0 else None


def boxes(kit, netlist_text, cell="lpf2"):
    """Predicted box and gate or MIM area of every sub-cell of a sized lpf2 netlist whose own subcircuit
    is cell, by name."""
    subs = layout.parse(netlist_text)
    found = {}
    top = subs.get(cell)
    caps = {}
    if top is not None:
        extra, caps = layout.node_cells(kit, top)
        subs.update(extra)
    for name, sub in subs.items():
        if not layout.has_recipe(name):
            continue
        width, height = predict(kit, sub)
        used = sum(1 for line in (top.text.splitlines() if top else []) if line.split()[-1:] == [name])
        found[name] = {"width_um": width, "height_um": height, "devices": len(sub.fets), "instances": used or 1,
                       "gate_um2": sum(f.width * f.length for f in sub.fets)}
    for name, (device, side, _, counts, nets) in caps.items():
        width, height = predict_array(kit, device, side, counts, nets)
        found[name] = {"width_um": width, "height_um": height, "devices": sum(counts), "instances": 1,
                       "mim_um2": sum(counts) * side * side, "free": free_under(kit, device, side, counts, nets,
                                                                               width, height),
                       "device": device, "nets": nets}
    for values in found.values():
        values["box_um2"] = values["width_um"] * values["height_um"]
    return found


def density(values):
    area = values.get("gate_um2", values.get("mim_um2", 0.0))
    return area / values["box_um2"] if values["box_um2"] else math.nan


# room left between neighbouring sub-cells and around the block for the routing of the block, um
CHANNEL = 6.0


def stages(found):
    """The sub-cells of the large and the small input stage (the same cell where there is no small one)."""
    large = [n for n in found if n.endswith("_gm")]
    if len(large) != 1:
        raise ValueError(f"expected one input stage sub-cell NAME_gm, found {len(large)}")
    small = large[0] + "s"
    return large[0], small if small in found else large[0]


def gm_groups(found, channel=CHANNEL):
    """The input stages as one item each way the arrangement allows: Gm1 and Gm4 side by side, mirrored
    about the axis between them, with Gm2 and Gm3 outside them, in a row or in a column. Each is
    (width, height, [(instance, cell, x, y)])."""
    cell_large, cell_small = stages(found)
    large, small = found[cell_large], found[cell_small]
    order = [("Gm2", cell_small, small), ("Gm1", cell_large, large), ("Gm4", cell_large, large),
             ("Gm3", cell_small, small)]
    row_h = max(box["height_um"] for _, _, box in order)
    col_w = max(box["width_um"] for _, _, box in order)
    row, column, x, y = [], [], 0.0, 0.0
    for instance, cell, box in order:
        row.append((instance, cell, x, (row_h - box["height_um"]) / 2))
        column.append((instance, cell, (col_w - box["width_um"]) / 2, y))
        x += box["width_um"] + channel
        y += box["height_um"] + channel
    return [(x - channel, row_h, row), (col_w, y - channel, column)]


def skyline(items, limit, channel):
    """Bottom-left packing of (name, width, height, inner) items into a strip limit wide, each turned a
    quarter where that leaves it lower. Returns the places (name, x, y, turned) and the strip's height."""
    line = [(0.0, limit, 0.0)]
    places = []
    for name, width, height, _ in items:
        best = None
        for turned in (False, True):
            w, h = (height, width) if turned else (width, height)
            w, h = w + channel, h + channel
            for start, (x, _, _) in enumerate(line):
                if x + w > limit + 1e-9:
                    break
                covered = [seg for seg in line[start:] if seg[0] < x + w - 1e-9]
                y = max(seg[2] for seg in covered)
                if best is None or (y + h, x) < (best[0] + best[1], best[2]):
                    best = (y, h, x, w, turned)
        if best is None:
            return None, math.inf
        y, h, x, w, turned = best
        places.append((name, x, y, turned))
        rest = []
        for sx, sw, sy in line:
            if sx + sw <= x + 1e-9 or sx >= x + w - 1e-9:
                rest.append((sx, sw, sy))
                continue
            if sx < x:
                rest.append((sx, x - sx, sy))
            if sx + sw > x + w:
                rest.append((x + w, sx + sw - x - w, sy))
        rest.append((x, w, y + h))
        line = sorted(rest)
    return places, max(seg[2] for seg in line)


def floorplan(found, channel=CHANNEL):
    """The block's arrangement: the input stages as one group, in a row or a column, and every other
    sub-cell packed bottom left into the strip width of the least block area. A cell wired on metal1 and
    metal2 stands under a MIM array where the array's metal stack and its room allow. Returns the block
    box and the places."""
    best = None
    for group in gm_groups(found, channel):
        plan = pack(found, group, channel)
        if best is None or plan["area_um2"] < best["area_um2"]:
            best = plan
    return best


def fill_under(found, channel):
    """Cells placed under the arrays that allow it, largest first, side by side in each array's room, a
    node's gate-capacitance cell under its own node's array where it fits: cell -> (array, x, y)
    relative to the array's lower left."""
    under = {}
    rooms = {name: [values["free"], 0.0] for name, values in found.items() if values.get("free")}
    inputs = stages(found)
    cells = sorted((n for n in found if "free" not in found[n] and n not in inputs),
                   key=lambda n: -found[n]["box_um2"])
    for name in cells:
        width, height = found[name]["width_um"], found[name]["height_um"]
        own = re.sub(r"_g(\d)$", r"_c\1", name)
        for array in sorted(rooms, key=lambda a: (a != own, a)):
            (room_x, room_w, room_h, room_y), used = rooms[array]
            if height <= room_h and used + width <= room_w:
                under[name] = (array, room_x + used, room_y)
                rooms[array][1] = used + width + channel
                break
    return under


def pack(found, group, channel):
    items = [("input stages",) + group]
    under = fill_under(found, channel)
    inputs = stages(found)
    for name in sorted(found):
        if name in inputs or name in under:
            continue
        box = found[name]
        items.append((name, box["width_um"], box["height_um"], [(name, name, 0.0, 0.0)]))
    items.sort(key=lambda item: (-item[1] * item[2], item[0]))
    least = max(min(item[1], item[2]) for item in items) + channel
    total = sum(item[1] + channel for item in items)
    best = None
    for step in range(0, 201):
        limit = least + (total - least) * step / 200
        places, height = skyline(items, limit, channel)
        if places is None:
            continue
        width = max(x + ((item[2] if turned else item[1]) + channel)
                    for (name, x, y, turned), item in zip(places, items))
        area = (width + channel) * (height + channel)
        if best is None or area < best[0] - 1e-9:
            best = (area, width + channel, height + channel, places)
    _, block_w, block_h, packed = best
    spots = []
    for (name, x, y, turned), item in zip(packed, items):
        for instance, cell, dx, dy in item[3]:
            if turned:
                dx, dy = dy, dx
            spots.append((instance, cell, channel + x + dx, channel + y + dy, turned))
    at = {p[0]: p for p in spots}
    for name, (array, dx, dy) in under.items():
        _, _, x, y, turned = at[array]
        spots.append((name, name, x + (dy if turned else dx), y + (dx if turned else dy), turned))
    counted = [p[1] for p in spots if p[0] not in under]
    return {"width_um": block_w, "height_um": block_h, "area_um2": block_w * block_h, "places": spots,
            "cells_um2": sum(found[c]["box_um2"] for c in counted), "under": under}


def unit_counts(kit, found, cell, counts=4):
    """The floorplan with the same MIM area in C1 and C2 split into 1, 2, 4 ... times as many units as the
    sizing drew, counts options in all: (units of C1, unit side in um, both arrays' boxes in um2, block
    box in um2), the sized count first."""
    arrays = {}
    for node in ("1", "2"):
        name = f"{cell}_c{node}"
        if name not in found:
            raise ValueError(f"no MIM array {name} among the sub-cells")
        arrays[name] = found[name]
    device = found[f"{cell}_c1"]["device"]
    options = []
    for k in range(counts):
        f = dict(found)
        sides = {}
        for name, values in arrays.items():
            count = values["devices"] * 2 ** k
            sides[name] = math.sqrt(values["mim_um2"] / count)
            split = [count // 2, count // 2]
            width, height = predict_array(kit, device, sides[name], split, values["nets"])
            f[name] = dict(values, width_um=width, height_um=height, box_um2=width * height, devices=count,
                           free=free_under(kit, device, sides[name], split, values["nets"], width, height))
        options.append((f[f"{cell}_c1"]["devices"], sides[f"{cell}_c1"], sum(f[n]["box_um2"] for n in arrays),
                        floorplan(f)["area_um2"]))
    return options


def table(found, plan, drawn=None):
    """Markdown lines of the area model: every sub-cell's devices, gate or MIM area, predicted box and
    density, drawn box where given, and the block box of the floorplan."""
    lines = ["| sub-cell | instances | devices | gate or MIM area (um2) | predicted box (um) | predicted (um2) "
             "| density |" + (" drawn box (um) | drawn (um2) |" if drawn else ""),
             "|---|---|---|---|---|---|---|" + ("---|---|" if drawn else "")]
    for name in sorted(found):
        values = found[name]
        area = values.get("gate_um2", values.get("mim_um2", 0.0))
        line = (f"| {name} | {values['instances']} | {values['devices']} | {area:,.0f} | {values['width_um']:.1f} x {values['height_um']:.1f} "
                f"| {values['box_um2']:,.0f} | {100 * density(values):.0f}% |")
        if drawn:
            width, height = drawn[name]
            line += f" {width:.1f} x {height:.1f} | {width * height:,.0f} |"
        lines.append(line)
    under = ", ".join(f"{cell} under {place_[0]}" for cell, place_ in sorted(plan["under"].items())) or "none"
    lines += ["", f"Floorplan: {plan['width_um']:.1f} x {plan['height_um']:.1f} um, {plan['area_um2']:,.0f} um2 "
              f"for {plan['cells_um2']:,.0f} um2 of sub-cell boxes, {CHANNEL:g} um of routing room around every "
              f"sub-cell; cells under an array: {under}."]
    return lines
