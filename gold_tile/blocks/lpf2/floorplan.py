"""lpf2's floorplan from the area model's boxes: the input stages as one group, transistor cells stacked
under the MIM arrays, the rest packed, and channels as wide as the tracks that cross them."""

import itertools
import math
import re

from . import area

# An ntap ring's nwell reaches past the ring by nwell_over_tap, and two nwells keep 1.27 um apart on sky130
# (nwell.2a) and 0.62 um on ihp-sg13g2 (NW.b, one net), so this is the least room between two sub-cells, um.
NWELL_SPACE = {"sky130": 1.27, "sg13g2": 0.62}

# assignments of cells to arrays that the packer tries, the most area under the arrays first
TRIED = 8


def rules_of(kit_name):
    from ... import kits
    return kits.load(kit_name).RULES


def spacing(kit_name):
    """(room between two sub-cells, metal2 track pitch, width of the block's ring), um."""
    rules = rules_of(kit_name)
    space = math.ceil((NWELL_SPACE[kit_name] + 2 * rules["nwell_over_tap"] / 1000) * 10 - 1e-9) / 10
    return space, rules["track_pitch_over"] / 1000, rules["ring_width"] / 1000


def kit_of(found):
    names = {v["kit"] for v in found.values() if "kit" in v}
    if len(names) > 1:
        raise ValueError(f"sub-cells of several kits: {', '.join(sorted(names))}")
    return names.pop() if names else "sky130"


def stages(found):
    """The sub-cells of the large and the small input stage (the same cell where there is no small one)."""
    large = [n for n in found if n.endswith("_gm")]
    if len(large) != 1:
        raise ValueError(f"expected one input stage sub-cell NAME_gm, found {len(large)}")
    small = large[0] + "s"
    return large[0], small if small in found else large[0]


def gm_groups(found, space):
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
        x += box["width_um"] + space
        y += box["height_um"] + space
    return [(x - space, row_h, row), (col_w, y - space, column)]


def channel_width(nets, pitch, space):
    """Width of a channel that carries nets on tracks of pitch between two rings space apart, um."""
    return len(nets) * pitch + space


def stack(found, cells, room, space, pitch):
    """Cells one over another in an array's room (x, width, height, y), each centred on the array's axis.
    Their nets leave the room on metal1 in two channels beside the stack, half the nets each, with the
    cells space apart; where the room is too narrow for those, each cell stands over a channel of its own
    that takes its nets out on metal2. Returns [(cell, x, y, gap beneath it, side channel)] relative to
    the array's lower left, or None where they do not fit."""
    x, width, height, y = room
    heights = [found[c]["height_um"] for c in cells]
    widest = max(found[c]["width_um"] for c in cells)
    side = channel_width(range(math.ceil(sum(len(found[c]["ports"]) for c in cells) / 2)), pitch, space)
    gaps = [0.0] + [space] * (len(cells) - 1)
    if sum(heights) + sum(gaps) > height + 1e-9 or widest + 2 * side > width + 1e-9:
        side = 0.0
        gaps = [channel_width(found[c]["ports"], pitch, space) for c in cells]
        if sum(heights) + sum(gaps) > height + 1e-9 or widest > width + 1e-9:
            return None
    level = y + (height - sum(heights) - sum(gaps)) / 2
    places = []
    for cell, gap in zip(cells, gaps):
        level += gap
        places.append((cell, x + (width - found[cell]["width_um"]) / 2, level, gap, side))
        level += found[cell]["height_um"]
    return places


def assignments(found, space, pitch):
    """Ways to stand transistor cells under the arrays that allow it, the most box area under them first
    (then the most gate rows under their own node's array): each {array: [(cell, x, y, channel)]}."""
    arrays = sorted(n for n, v in found.items() if v.get("free"))
    inputs = stages(found)
    cells = sorted(n for n, v in found.items() if "mim_um2" not in v and n not in inputs)
    ranked = []
    for index, choice in enumerate(itertools.product([None] + arrays, repeat=len(cells))):
        stacks = {}
        for array in arrays:
            members = [c for c, k in zip(cells, choice) if k == array]
            stacks[array] = stack(found, members, found[array]["free"], space, pitch) if members else []
        if any(s is None for s in stacks.values()):
            continue
        covered = sum(found[c]["box_um2"] for c, k in zip(cells, choice) if k)
        own = sum(1 for c, k in zip(cells, choice) if k and re.sub(r"_g(\d)$", r"_c\1", c) == k)
        ranked.append(((-covered, -own, index), stacks))
    ranked.sort(key=lambda item: item[0])
    return [stacks for _, stacks in ranked]


def skyline(items, limit, space):
    """Bottom-left packing of (name, width, height, inner) items into a strip limit wide, each turned a
    quarter where that leaves it lower, space apart. Returns the places (name, x, y, turned) and the
    strip's height."""
    line = [(0.0, limit, 0.0)]
    places = []
    for name, width, height, _ in items:
        best = None
        for turned in (False, True):
            w, h = (height, width) if turned else (width, height)
            w, h = w + space, h + space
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


def floorplan(found):
    """The block's arrangement: the input stages as one group, in a row or a column, transistor cells
    stacked under the MIM arrays that allow it, and every other sub-cell packed bottom left into the strip
    width of the least block area. Returns the block box, the places, the cells under each array and the
    channels."""
    kit_name = kit_of(found)
    space, pitch, ring = spacing(kit_name)
    best = None
    for stacks in assignments(found, space, pitch)[:TRIED]:
        for group in gm_groups(found, space):
            plan = pack(found, group, stacks, space, ring)
            if best is None or plan["area_um2"] < best["area_um2"] - 1e-9:
                best = plan
    best["channels"] = channels(found, best, space, pitch, ring)
    return best


# orders in which the packer takes the items: largest box and longest side first
ORDERS = (lambda item: -item[1] * item[2], lambda item: -max(item[1], item[2]))

# strip widths that the packer tries between the narrowest and the widest
WIDTHS = 100


def pack(found, group, stacks, space, ring):
    items = [("input stages",) + group]
    under = {cell: (array, x, y) for array, placed in stacks.items() for cell, x, y, _, _ in placed}
    inputs = stages(found)
    for name in sorted(found):
        if name in inputs or name in under:
            continue
        box = found[name]
        items.append((name, box["width_um"], box["height_um"], [(name, name, 0.0, 0.0)]))
    least = max(min(item[1], item[2]) for item in items) + space
    total = sum(item[1] + space for item in items)
    best = None
    for order in ORDERS:
        items.sort(key=lambda item: (order(item), item[0]))
        for step in range(WIDTHS + 1):
            limit = least + (total - least) * step / WIDTHS
            places, height = skyline(items, limit, space)
            if places is None:
                continue
            width = max(x + ((item[2] if turned else item[1]) + space)
                        for (name, x, y, turned), item in zip(places, items))
            area_ = (width + space + 2 * ring) * (height + space + 2 * ring)
            if best is None or area_ < best[0] - 1e-9:
                best = (area_, width + space + 2 * ring, height + space + 2 * ring, places, list(items))
    _, block_w, block_h, packed, items = best
    edge = ring + space
    spots = []
    for (name, x, y, turned), item in zip(packed, items):
        for instance, cell, dx, dy in item[3]:
            if turned:
                dx, dy = dy, dx
            spots.append((instance, cell, edge + x + dx, edge + y + dy, turned))
    at = {p[0]: p for p in spots}
    for name, (array, dx, dy) in under.items():
        _, _, x, y, turned = at[array]
        spots.append((name, name, x + (dy if turned else dx), y + (dx if turned else dy), turned))
    counted = [p[1] for p in spots if p[0] not in under]
    return {"width_um": block_w, "height_um": block_h, "area_um2": block_w * block_h, "places": spots,
            "cells_um2": sum(found[c]["box_um2"] for c in counted), "under": under, "stacks": stacks,
            "space_um": space, "ring_um": ring}


def channels(found, plan, space, pitch, ring):
    """Every kind of channel of a plan with its nets and width. Under an array the nets of the cells leave
    in two channels beside the stack on metal1, or in a channel beneath each cell on metal2. Between cells
    on the open floor and at the block's edge the nets cross over the cells on metal3 and metal4, so those
    channels hold no track."""
    out = []
    for array, placed in sorted(plan["stacks"].items()):
        if placed and placed[0][4]:
            nets = [f"{c.split('_', 1)[1]}.{n}" for c, _, _, _, _ in placed for n in found[c]["ports"]]
            half = math.ceil(len(nets) / 2)
            names = ", ".join(c for c, _, _, _, _ in placed)
            for side, part in (("left", nets[:half]), ("right", nets[half:])):
                out.append({"where": f"under {array}, {side} of {names}", "nets": part, "metal": "met1",
                            "width_um": placed[0][4]})
            continue
        for cell, _, _, width, _ in placed:
            out.append({"where": f"under {array}, beneath {cell}", "nets": list(found[cell]["ports"]),
                        "metal": "met2", "width_um": width})
    out.append({"where": "between neighbouring sub-cells on the open floor", "nets": [], "metal": "met3 and met4 over the cells",
                "width_um": space})
    out.append({"where": "round the block, inside its ptap ring", "nets": [], "metal": "met3 and met4 over the cells",
                "width_um": space + ring})
    return out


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
            width, height = area.predict_array(kit, device, sides[name], split, values["nets"])
            f[name] = dict(values, width_um=width, height_um=height, box_um2=width * height, devices=count,
                           free=area.free_under(kit, device, sides[name], split, values["nets"], width, height))
        options.append((f[f"{cell}_c1"]["devices"], sides[f"{cell}_c1"], sum(f[n]["box_um2"] for n in arrays),
                        floorplan(f)["area_um2"]))
    return options


def table(found, plan, drawn=None):
    """Markdown lines of the area model: every sub-cell's devices, gate or MIM area, predicted box and
    density, drawn box where given, and the block box of the floorplan with its channels."""
    lines = ["| sub-cell | instances | devices | gate or MIM area (um2) | predicted box (um) | predicted (um2) "
             "| density |" + (" drawn box (um) | drawn (um2) |" if drawn else ""),
             "|---|---|---|---|---|---|---|" + ("---|---|" if drawn else "")]
    for name in sorted(found):
        values = found[name]
        amount = values.get("gate_um2", values.get("mim_um2", 0.0))
        line = (f"| {name} | {values['instances']} | {values['devices']} | {amount:,.0f} | {values['width_um']:.1f} x "
                f"{values['height_um']:.1f} | {values['box_um2']:,.0f} | {100 * area.density(values):.0f}% |")
        if drawn:
            width, height = drawn[name]
            line += f" {width:.1f} x {height:.1f} | {width * height:,.0f} |"
        lines.append(line)
    under = ", ".join(f"{cell} under {place[0]}" for cell, place in sorted(plan["under"].items())) or "none"
    lines += ["", f"Floorplan: {plan['width_um']:.1f} x {plan['height_um']:.1f} um, {plan['area_um2']:,.0f} um2 "
              f"for {plan['cells_um2']:,.0f} um2 of sub-cell boxes, channels sized by their tracks; cells under an "
              f"array: {under}.", "", "| channel | nets | tracks on | width (um) |", "|---|---|---|---|"]
    for channel in plan["channels"]:
        nets = ", ".join(channel["nets"]) or "none"
        lines.append(f"| {channel['where']} | {nets} | {channel['metal']} | {channel['width_um']:.2f} |")
    return lines


def record(found, plan):
    """The plan as plain data for the block's record and the placement check: every place with its box, and
    each array's room for cells in block coordinates with the direction of its axis."""
    places, rooms = [], {}
    for instance, cell, x, y, turned in plan["places"]:
        w, h = found[cell]["width_um"], found[cell]["height_um"]
        w, h = (h, w) if turned else (w, h)
        places.append([instance, cell, round(x, 3), round(y, 3), round(w, 3), round(h, 3)])
        free = found[cell].get("free")
        if free and instance == cell:
            rx, rw, rh, ry = free
            box = (x + ry, y + rx, x + ry + rh, y + rx + rw) if turned else (x + rx, y + ry, x + rx + rw, y + ry + rh)
            rooms[cell] = {"room": [round(v, 3) for v in box], "axis": "horizontal" if turned else "vertical"}
    return {"width_um": round(plan["width_um"], 3), "height_um": round(plan["height_um"], 3),
            "area_um2": round(plan["area_um2"], 1), "places": places, "rooms": rooms,
            "under": {cell: array for cell, (array, _, _) in sorted(plan["under"].items())},
            "channels": [dict(c, width_um=round(c["width_um"], 3)) for c in plan["channels"]]}
