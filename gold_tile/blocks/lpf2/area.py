"""Area model of lpf2's sub-cells: each drawn box predicted from the row drawer's pitch, without Magic."""

import math

import klayout.db as kdb

from ... import kits, place
from ...cells import rows
from . import layout

# A unit of the kit's generator about its diffusion in nm, read with rows.probe on sky130: the contacted
# end on each side, the poly endcap below and the gate contact above. Strips of series gates keep the same
# ends and take rows.STRIP's top.
UNIT_PITCH = {"sky130": {"n": (290, 130, 440), "p": (290, 130, 485)}}

# A MIM array of two top nets: its grid pitch over the unit's side, and its margin outside the grid (ring,
# shield and bottom-plate buses), in um. The y terms are read off the drawn C1 and C2 of lpf2 (3 and 4 rows
# of 13.615 um sites, commit 4dbfa6c); x takes the 1.2 um gap and 0.2 um of plate each side, and its margin
# is what C1's width leaves.
ARRAY_PITCH = {"sky130": {"x": 1.6, "y": 2.255, "margin_x": 17.79, "margin_y": 13.0}}


class UnitModel:
    """Stands in for rows.Probes: a unit's boxes from the pitch table instead of a drawing."""

    def __init__(self, kit, device):
        self.end, self.below, self.above = UNIT_PITCH[kit.NAME][device.polarity]

    def __call__(self, width, length):
        w, half = rows.nm(width), rows.nm(length) // 2
        diff = kdb.Box(-half - self.end, 0, half + self.end, w)
        box = kdb.Box(diff.left, -self.below, diff.right, w + self.above)
        gate = kdb.Box(-half, w, half, w + self.above)
        source = kdb.Box(diff.left, 0, -half, w)
        drain = kdb.Box(half, 0, diff.right, w)
        return rows.Unit(box, box, diff, gate, source, drain)


def group_box(kit, device, group_rows, body, model, span, links):
    """Width and height in nm of one group's ring: its rows, metal1 jogs left, metal3 links right."""
    rules = kit.RULES
    pitch = rules["bus_pitch"]
    places = {}
    for index, row in enumerate(group_rows):
        for net in rows.row_shape(row, model, rules, body).order:
            places.setdefault(net, set()).add(index)
    jogs = sum(1 for net, found in places.items() if len(found) > 1 and net != body)
    linked = [net for net in links if net in places]
    left = jogs * pitch + rules["via1"] if jogs else 0
    own = layout.group_span(kit, group_rows, model)
    right = span + (links.index(linked[-1]) + 1) * pitch + rules["via2"] if linked else own
    ring = 2 * (rules["ring_clearance"] + rules["ring_width"])
    return left + right + ring, rows.rows_height(group_rows, model, rules, body) + ring


def predict(kit, sub):
    """Predicted outer box (width, height) in um of a sub-cell of transistor rows."""
    data = kit.LPF2
    nmos, pmos = kits.device(kit, data["nmos"]), kits.device(kit, data["pmos"])
    n_rows, p_rows, _ = layout.recipe(sub.name)(kit, nmos, pmos, layout.composites(sub.fets))
    models = {nmos.name: UnitModel(kit, nmos), pmos.name: UnitModel(kit, pmos)}
    groups = [(nmos, "vss", c) for c in layout.chunks(kit, n_rows, "vss", models[nmos.name])]
    groups += [(pmos, "vdd", c) for c in layout.chunks(kit, p_rows, "vdd", models[pmos.name]) if p_rows]
    nets = [{n for row in g[2] for r in row for p in r for n in p.nets + (p.gate,) if n} | {g[1]} for g in groups]
    shared = sorted(n for n in set().union(*nets) if sum(n in found for found in nets) > 1)
    shared = [n for n in shared if n not in ("vss", "vdd") or len(groups) > 1]
    span = max(layout.group_span(kit, g[2], models[g[0].name]) for g in groups)
    width = height = 0
    for k, (device, body, group_rows) in enumerate(groups):
        w, h = group_box(kit, device, group_rows, body, models[device.name], span, shared)
        width = max(width, w)
        if k:
            height += -kit.RULES["ring_width"] if groups[k - 1][1] == body else layout.RING_SPACE
        height += h
    return width / 1000, height / 1000


def predict_array(kit, side, counts, nets):
    """Predicted outer box (width, height) in um of a node's MIM array."""
    tops = list(dict.fromkeys(t for t, _ in nets))
    grid = place.centroid_grid(counts, [tops.index(t) for t, _ in nets])
    pitch = ARRAY_PITCH[kit.NAME]
    return (len(grid[0]) * (side + pitch["x"]) + pitch["margin_x"],
            len(grid) * (side + pitch["y"]) + pitch["margin_y"])


def boxes(kit, netlist_text):
    """Predicted box and gate or MIM area of every sub-cell of a sized lpf2 netlist, by name."""
    subs = layout.parse(netlist_text)
    found = {}
    top = subs.get("lpf2")
    caps = {}
    if top is not None:
        extra, caps = layout.node_cells(kit, top)
        subs.update(extra)
    for name, sub in subs.items():
        if not layout.has_recipe(name):
            continue
        width, height = predict(kit, sub)
        found[name] = {"width_um": width, "height_um": height, "devices": len(sub.fets),
                       "gate_um2": sum(f.width * f.length for f in sub.fets)}
    for name, (device, side, _, counts, nets) in caps.items():
        width, height = predict_array(kit, side, counts, nets)
        found[name] = {"width_um": width, "height_um": height, "devices": sum(counts),
                       "mim_um2": sum(counts) * side * side}
    for values in found.values():
        values["box_um2"] = values["width_um"] * values["height_um"]
    return found


def density(values):
    area = values.get("gate_um2", values.get("mim_um2", 0.0))
    return area / values["box_um2"] if values["box_um2"] else math.nan
