"""Area model of lpf2's sub-cells: each drawn box predicted from the units of the kit's unit table, without Magic."""

import dataclasses
import math

from ... import kits
from ...cells import caparray, rows, units
from . import layout

# A MIM array of two top nets with their plates swapped, by its grid pitch over the unit's side and its
# margin outside the grid (ring, channels of the top-plate bars), in um. inset places the MIM extent in the
# box as (left, right, top, bottom). Left and bottom are taken from the drawing's lower left corner, right
# and top from the upper right corner of the box that the model predicts, so that the room under the array
# is the extent itself where the floorplan places the drawing by its lower left corner.
#
# On sky130, cap_mim_m3_2's x pitch is the generator's unit (the side and 3.6 um) and the 1.2 um gap,
# and y the unit (the side and 0.81 um) and 1.2 um. The margins and insets are read off the drawn C1 and
# C2 of lpf2 (6 columns of 14.21 um sites, 3 and 4 rows), which both boxes meet to 0.01 um. Its plates
# are joined on metal4 and metal5 alone, so the room for cells wired on metal1 and metal2 is the whole
# MIM extent.
#
# On ihp-sg13g2, cap_cmim's terms are read off caparray drawings of two plate-swapped entries at unit sides
# of 7.46, 10.55, 14.92 and 21.1 um, in grids of 6 and 10 columns and 3 to 10 rows: every box agreed with
# them to 0.01 um. Its bottom-plate tracks run on metal3, so the room for cells wired on metal1 and metal2
# is the whole MIM extent, which keeps inside the box by the four insets (left, right, top, bottom).
ARRAY_PITCH = {("sky130", "cap_mim_m3_2"): {"x": 4.8, "y": 2.01, "margin_x": 1.2, "margin_y": 8.6,
                                             "inset": (1.725, 4.275, 1.485, 1.725)},
               ("sg13g2", "cap_cmim"): {"x": 4.68, "y": 3.95, "margin_x": 11.8, "margin_y": 16.6,
                                        "inset": (7.03, 9.51, 14.73, 5.88)}}


class UnitModel(rows.Probes):
    """Units from the kit's unit table, as the drawer takes them; a size that the table cannot give is
    probed in a scratch folder."""

    def __init__(self, kit, device):
        if kit.NAME not in units.load_table():
            raise kits.UsageError(f"no unit table of kit {kit.NAME}; accepted: {', '.join(units.load_table())}")
        super().__init__(kit, device, None)


def group_box(kit, group_rows, body, model, links):
    """Jog channel left of the rows, span of the rows, and height of one group's ring, in nm; the nets
    in links meet on their columns outside the ring and take no jog."""
    rules = kit.RULES
    places = {}
    for index, row in enumerate(group_rows):
        for net in rows.row_shape(row, model, rules, body).order:
            places.setdefault(net, set()).add(index)
    jogs = sum(1 for net, found in places.items() if len(found) > 1 and net != body and net not in links)
    left = jogs * rules["bus_pitch"] + rules["via1"] if jogs else 0
    ring = 2 * (rules["ring_clearance"] + rules["ring_width"])
    return left, layout.group_span(kit, group_rows, model), rows.rows_height(group_rows, model, rules, body) + ring


@dataclasses.dataclass(frozen=True)
class Option:
    """One arrangement of a sub-cell and its predicted outer box in um."""

    shape: object
    beside: bool
    width: float
    height: float

    @property
    def area(self):
        return self.width * self.height

    @property
    def fits(self):
        """No wider than the room under an array, and no side longer than MAX_ASPECT times the other."""
        return (self.width <= layout.MAX_WIDTH
                and max(self.width, self.height) <= layout.MAX_ASPECT * min(self.width, self.height))


def arranged(kit, n_rows, p_rows, models):
    """Predicted boxes (width, height, beside) in nm of a sub-cell's NMOS and PMOS rows: every group one
    over another, and the NMOS groups left of the PMOS groups where it has both."""
    rules = kit.RULES
    nmos, pmos = kits.device(kit, kit.LPF2["nmos"]), kits.device(kit, kit.LPF2["pmos"])
    groups = [(nmos, "vss", c) for c in layout.chunks(kit, n_rows, "vss", models[nmos.name])]
    groups += [(pmos, "vdd", c) for c in layout.chunks(kit, p_rows, "vdd", models[pmos.name]) if p_rows]
    shared = layout.shared_nets([(g[2], g[1]) for g in groups])
    pitch = rules["bus_pitch"]

    def column(members):
        """Rings one over another, all as wide as the widest."""
        boxes = [group_box(kit, g[2], g[1], models[g[0].name], shared) for g in members]
        width = max(b[0] for b in boxes) + max(b[1] for b in boxes) + 2 * (rules["ring_clearance"]
                                                                           + rules["ring_width"])
        height = 0
        for k, (box, (_, body, _)) in enumerate(zip(boxes, members)):
            if k:
                height += -rules["ring_width"] if members[k - 1][1] == body else layout.RING_SPACE
            height += box[2]
        return width, height

    width, height = column(groups)
    if shared:
        width += layout.LINK_SPACE + (len(shared) - 1) * pitch + rules["via1"]
    found = [(width, height, False)]
    left = [g for g in groups if g[0].polarity == "n"]
    right = [g for g in groups if g[0].polarity == "p"]
    if left and right:
        (lw, lh), (rw, rh) = column(left), column(right)
        channel = 2 * layout.RING_SPACE + max(len(shared) - 1, 0) * pitch
        found.append((lw + channel + rw, max(lh, rh), True))
    return found


# options of each sub-cell already priced, by kit, subcircuit text and recipe
PRICED = {}


def options(kit, sub):
    """Every arrangement of a sub-cell in every shape of its recipe, best first: those that fit before
    those that do not, each by least box."""
    key = (kit.NAME, sub.text, layout.recipe(sub.name))
    if key not in PRICED:
        PRICED[key] = tuple(priced(kit, sub))
    return PRICED[key]


def priced(kit, sub):
    nmos, pmos = kits.device(kit, kit.LPF2["nmos"]), kits.device(kit, kit.LPF2["pmos"])
    models = {nmos.name: UnitModel(kit, nmos), pmos.name: UnitModel(kit, pmos)}
    found = []
    boxes_of = {}
    for shape in layout.shapes(sub.name):
        rows_ = layout.recipe_rows(kit, nmos, pmos, sub, shape)
        if rows_ is None:
            continue
        # many shapes give the same rows
        key = repr(rows_[:2])
        if key not in boxes_of:
            boxes_of[key] = arranged(kit, rows_[0], rows_[1], models)
        for width, height, beside in boxes_of[key]:
            found.append(Option(shape, beside, width / 1000, height / 1000))
    if not found:
        raise ValueError(f"{sub.name}: its recipe offers no arrangement")
    return sorted(found, key=rank)


def rank(option):
    """Sort key of an option: one that fits before one that does not, then the least box."""
    return not option.fits, option.area, option.width, str(option.shape), option.beside


def predict(kit, sub):
    """Predicted outer box (width, height) in um of a sub-cell of transistor rows, as the drawer draws it."""
    best = options(kit, sub)[0]
    return best.width, best.height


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


def free_under(kit, device, side, counts, nets, width, height):
    """(x, width, height, y) in um of the room under an array where a cell wired on metal1 and metal2
    may stand, or None where the array's shield or wiring lies on those metals. The room is the units'
    extent, so that the ring check takes the cell's gates for rows under the array."""
    if {device.shield, device.bottom} & {"met1", "met2"}:
        return None
    if device.track in ("met1", "met2") and not caparray.plates_only(device, nets):
        return None
    left, right, top, bottom = array_pitch(kit, device)["inset"]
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
                       "gate_um2": sum(f.width * f.length for f in sub.fets), "ports": sub.ports, "kit": kit.NAME}
    for name, (device, side, _, counts, nets) in caps.items():
        width, height = predict_array(kit, device, side, counts, nets)
        found[name] = {"width_um": width, "height_um": height, "devices": sum(counts), "instances": 1,
                       "mim_um2": sum(counts) * side * side, "free": free_under(kit, device, side, counts, nets,
                                                                               width, height),
                       "device": device, "nets": nets, "ports": caparray.ports_of(nets), "kit": kit.NAME}
    for values in found.values():
        values["box_um2"] = values["width_um"] * values["height_um"]
    return found


def density(values):
    area = values.get("gate_um2", values.get("mim_um2", 0.0))
    return area / values["box_um2"] if values["box_um2"] else math.nan
