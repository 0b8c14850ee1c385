"""lpf2 assembled on sky130: the drawn sub-cells and overlays placed as the floorplan packs them, routed
on metal3 and metal4, in a ptap ring of its own, with its ports labelled in the top cell."""

import json
import math
import os
import shutil
import tempfile

import klayout.db as db

from ... import kits
from ...cells import caparray
from ...draw import magic
from . import area as area_model, floorplan, layout, overlay, route
from .overlay import snap

PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias")

# the nets of each half, routed first and balanced in length layer by layer
PAIRS = (("n1p", "n1n"), ("outp", "outn"), ("i1p", "i1n"), ("i2p", "i2n"), ("inp", "inn"))

# the pairs whose routes are balanced
BALANCED = PAIRS

# then the bias and common-mode nets, and the supplies last
LATER = ("nb", "ps", "nbs", "pss", "pb", "cm1", "cm2", "vcm", "ibias", "vdd", "vss")

# grid pitch and wire width of the routes, nm; wires as wide as the via pads leave no notch between them
PITCH, WIDTH = 800, 500

# spacing to other metal on each routing layer plus half a wire, nm: metal3 keeps 0.4 um from the shields,
# which are wider than 3 um (m3.3cd), and unrelated metal4 keeps 1.34 um from a cap_mim_m3_2 plate (cap2m.11)
CLEAR = {"met3": 400 + 250, "met4": 300 + 250}
MIM_CLEAR = 1340 + 250

# a plate's metal5 bar is carried this far past its array's edge to a via4, clear of cap2m.11
PLATE_REACH = 1600

# from an array's edge with a plate port to the block's edge, room for the via4 and one metal4 track
PLATE_ROOM = 4000

# the first node of a way out of an overlay on metal2, this far past its edge at least
EDGE_REACH = 600

# the share of the longer route to which each pair is balanced, within the route check's 5%
AIM = 0.01


# the metals that each via joins, and the square of metal drawn round every via2 and via3 so that no
# stack leaves less than the least metal3 or metal4 area (m3.6, m4.4a)
VIA_METALS = {"via1": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4"), "via4": ("met4", "met5")}
PAD = 500


def wire_box(a, b):
    half = WIDTH // 2
    return db.Box(min(a[0], b[0]) - half, min(a[1], b[1]) - half, max(a[0], b[0]) + half, max(a[1], b[1]) + half)


class Geometry:
    """The block's own shapes, by net and layer, and the via instances."""

    def __init__(self, via_metal=None):
        self.shapes = {}
        self.vias = []
        self.via_metal = via_metal or {}

    def add(self, net, layer, box):
        self.shapes.setdefault(net, {}).setdefault(layer, []).append(box)

    def wire(self, net, layer, a, b):
        self.add(net, layer, wire_box(a, b))

    def via(self, net, kind, x, y, angle):
        """A via, with the metal that its cell draws and the pads round it counted in the net's shapes."""
        self.vias.append((net, kind, x, y, angle))
        trans = db.Trans(ROTATIONS[angle], False, x, y)
        for metal, region in self.via_metal.get(kind, {}).items():
            for polygon in region.transformed(trans).each():
                self.add(net, metal, polygon.bbox())
        if kind in ("via2", "via3"):
            for metal in VIA_METALS[kind]:
                if metal != "met2":
                    self.add(net, metal, db.Box(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2))

    def length(self, net, layer):
        region = db.Region()
        for box in self.shapes.get(net, {}).get(layer, []):
            region.insert(box)
        return region.merged().area() / WIDTH


def instances(top):
    """Block net of each port of each sub-cell instance of the block's subcircuit, by instance name."""
    maps = {}
    for line in top.text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and not words[0][1].isupper():
            maps[words[0][1:]] = words[1:-1], words[-1]
    return maps


def port_map(place, cell, maps, subs):
    """{cell port: block net} of a place of the floorplan."""
    key = place.lower() if place.startswith("Gm") else cell.split("_", 1)[1]
    if key in maps:
        nets, master = maps[key]
        return dict(zip(subs[master].ports, nets))
    return None


def drawn_name(name, cells):
    """The drawn cell that stands for a sub-cell of the floorplan: an array's overlay where it has one."""
    return overlay.name_of(name) if name.startswith("lpf2_c") and overlay.name_of(name) in cells else name


def drawn_plan(kit, text, cells):
    """The floorplan packed again with the drawn boxes, and the overlays' contents as they were drawn."""
    found = area_model.boxes(kit, text)
    space, _, ring = floorplan.spacing(kit.NAME)
    stacks = {}
    for name in found:
        item = drawn_name(name, cells)
        _, top = overlay.read(cells[item])
        box = top.bbox()
        found[name] = dict(found[name], width_um=box.width() / 1000, height_um=box.height() / 1000,
                           box_um2=box.width() * box.height() / 1e6)
        if "mim_um2" in found[name]:
            under = []
            if item != name:
                with open(os.path.join(os.path.dirname(cells[item]), item + ".json")) as handle:
                    under = json.load(handle)["resolved"]["under"]
            stacks[name] = [(cell, b[0] / 1000, b[1] / 1000, 0.0, 0.0) for cell, b in under]
    best = None
    for group in floorplan.gm_groups(found, space):
        plan = floorplan.pack(found, group, stacks, space, ring)
        if best is None or plan["area_um2"] < best["area_um2"] - 1e-9:
            best = plan
    return found, best


ROTATIONS = {0: 0, 90: 1, 180: 2, 270: 3}


def placed(box, x, y, angle, mirror):
    """The transformation that mirrors a cell about the x axis where asked, turns it by angle, and puts its
    box's lower left at (x, y) nm."""
    turn = db.Trans(ROTATIONS[angle], mirror, 0, 0)
    moved = box.transformed(turn)
    return db.Trans(ROTATIONS[angle], mirror, x - moved.left, y - moved.bottom)


def outward(trans, side):
    """The direction in the block of an overlay's left or right side."""
    vector = db.Vector(-1 if side == "left" else 1, 0)
    turned = db.Trans(trans.rot, trans.is_mirror(), 0, 0) * vector
    return turned.x, turned.y


class Block:
    def __init__(self, kit, text, cells):
        self.kit = kit
        self.text = text
        self.cells = cells
        self.subs = layout.parse(text)
        self.top = self.subs["lpf2"]
        self.maps = instances(self.top)
        self.found, self.plan = drawn_plan(kit, text, cells)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("lpf2")
        self.sources = {}
        self.masters = {}
        self.items = []

    def layer(self, name, purpose=None):
        number, datatype = self.kit.GDS[name]
        return self.layout.layer(number, purpose if purpose is not None else datatype)

    def source(self, name):
        if name not in self.sources:
            self.sources[name] = overlay.read(self.cells[name])
        return self.sources[name]

    def master(self, name):
        if name not in self.masters:
            _, cell = self.source(name)
            copy = self.layout.create_cell(name)
            copy.copy_tree(cell)
            self.masters[name] = copy
        return self.masters[name]

    def place(self):
        """Every top-level item at its place, an overlay turned so that its ports leave toward the block's
        middle, and room at the block's edge for the plates' ports."""
        under = set(self.plan["under"])
        spots = [p for p in self.plan["places"] if p[0] not in under]
        width, height = self.plan["width_um"] * 1000, self.plan["height_um"] * 1000
        centre = (width / 2, height / 2)
        at = {p[0]: p for p in spots}
        column = abs(at["Gm1"][2] - at["Gm4"][2]) < 1e-6
        items = []
        for instance, cell, x, y, turned in spots:
            name = drawn_name(cell, self.cells)
            _, source = self.source(name)
            box = source.bbox()
            x, y = int(round(x * 1000 / 5)) * 5, int(round(y * 1000 / 5)) * 5
            options = [(90, False), (270, False)] if turned else [(0, False), (180, True)]
            if name.startswith("lpf2_o"):
                def facing(option):
                    trans = placed(box, x, y, *option)
                    middle = box.transformed(trans).center()
                    dx, dy = outward(trans, "right")
                    return -((centre[0] - middle.x) * dx + (centre[1] - middle.y) * dy)
                options.sort(key=facing)
            # Gm4 and Gm3 mirrored about the axis between Gm1 and Gm4, after any quarter turn
            if instance in ("Gm3", "Gm4"):
                options = [(270 if turned else 0, True)] if column else [(90 if turned else 180, True)]
            angle, mirror = options[0]
            items.append([instance, cell, name, x, y, angle, mirror])

        # room for the plates' vias where an array faces the block's edge
        extra = {"left": 0, "right": 0, "bottom": 0, "top": 0}
        for instance, cell, name, x, y, angle, mirror in items:
            if not name.startswith("lpf2_o"):
                continue
            _, source = self.source(name)
            trans = placed(source.bbox(), x, y, angle, mirror)
            moved = source.bbox().transformed(trans)
            for side in ("left", "right"):
                dx, dy = outward(trans, side)
                gap = {(-1, 0): moved.left, (1, 0): width - moved.right, (0, -1): moved.bottom,
                       (0, 1): height - moved.top}[(dx, dy)]
                key = {(-1, 0): "left", (1, 0): "right", (0, -1): "bottom", (0, 1): "top"}[(dx, dy)]
                extra[key] = max(extra[key], int(math.ceil((PLATE_ROOM - gap) / 5)) * 5)
        for item in items:
            item[3] += extra["left"]
            item[4] += extra["bottom"]
        self.width = int(round(width / 5)) * 5 + extra["left"] + extra["right"]
        self.height = int(round(height / 5)) * 5 + extra["bottom"] + extra["top"]
        self.extra = extra

        for instance, cell, name, x, y, angle, mirror in items:
            _, source = self.source(name)
            trans = placed(source.bbox(), x, y, angle, mirror)
            self.cell.insert(db.CellInstArray(self.master(name).cell_index(), trans))
            self.items.append((instance, cell, name, trans))

    def obstacles(self, grid):
        for layer in ("met3", "met4"):
            region = db.Region(self.cell.begin_shapes_rec(self.layer(layer))).merged()
            for polygon in region.each():
                for box in polygon_boxes(polygon):
                    grid.block_box(layer, (box.left, box.bottom, box.right, box.top), CLEAR[layer])
        mim = db.Region(self.cell.begin_shapes_rec(self.layer("capm2"))).merged()
        for polygon in mim.each():
            for box in polygon_boxes(polygon):
                grid.block_box("met4", (box.left, box.bottom, box.right, box.top), MIM_CLEAR)


def polygon_boxes(polygon):
    return [p.bbox() for p in db.Region(polygon).decompose_trapezoids_to_region().each()] \
        if not polygon.is_box() else [polygon.bbox()]


class Candidate:
    """One way into a pin: the grid node where the route starts, the shapes and vias that join the node to
    the pin, and the nodes kept free of other nets round them."""

    def __init__(self, node, shapes, vias, reserve, metal2=()):
        self.node, self.shapes, self.vias, self.reserve, self.metal2 = node, shapes, vias, reserve, list(metal2)
        self.outward = None

    def region(self, layer):
        out = db.Region()
        for shape in self.shapes:
            if shape[0] != layer:
                continue
            out.insert(wire_box(shape[1], shape[2]) if len(shape) == 3 else shape[1])
        for kind, x, y, _ in self.vias:
            if layer in VIA_METALS[kind]:
                out.insert(db.Box(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2))
        return out


class Router:
    def __init__(self, block):
        self.block = block
        self.kit = block.kit
        self.grid = route.Grid((1200, 1200), PITCH, (block.width - 2400) // PITCH + 1,
                               (block.height - 2400) // PITCH + 1)
        block.obstacles(self.grid)
        via_metal = {}
        for kind, (via_layout, via_cell) in block.vias.items():
            via_metal[kind] = {metal: db.Region(via_cell.begin_shapes_rec(via_layout.layer(*block.kit.GDS[metal])))
                               for metal in VIA_METALS[kind]}
        self.geometry = Geometry(via_metal)
        self.metal2 = db.Region(block.cell.begin_shapes_rec(block.layer("met2"))).merged()
        self.claimed = {}
        self.claimed3 = {}
        self.used = {}

    # via pads of each metal, from the via cells
    def pad(self, kind, metal, x, y, angle=0):
        layout_, cell = self.block.vias[kind]
        region = db.Region(cell.begin_shapes_rec(layout_.layer(*self.kit.GDS[metal])))
        return region.transformed(db.Trans(ROTATIONS[angle], False, x, y)).bbox()

    def row(self, y):
        return max(0, min(self.grid.rows - 1, int(round((y - self.grid.y0) / PITCH))))

    def column(self, x):
        return max(0, min(self.grid.columns - 1, int(round((x - self.grid.x0) / PITCH))))

    def around(self, layer, x, y, reach=795):
        """Nodes of a layer within reach of a via's centre each way, kept free of other nets: a wire at a
        node closer than 0.8 um to an off-grid 0.5 um pad would break metal3's spacing."""
        out = []
        for i in range(self.column(x) - 2, self.column(x) + 3):
            for j in range(self.row(y) - 2, self.row(y) + 3):
                gx, gy = self.grid.point((layer, i, j))
                if abs(gx - x) <= reach and abs(gy - y) <= reach and self.grid.inside(i, j):
                    out.append((layer, i, j))
        return out

    def takeable(self, net, nodes):
        return all(self.grid.free(n, net) for n in nodes)

    def via_at(self, x, y, horizontal, metal):
        """Node on metal nearest to an off-grid via at (x, y) on a track: along a horizontal track the via
        sits on a grid column and its jog runs along y to the nearest row, and the other way round."""
        k = route.LAYERS.index(metal)
        if horizontal:
            i, j = self.column(x), self.row(y)
            node = (k, i, j)
            gx, gy = self.grid.point(node)
            return node, (gx, y), (gx, gy), self.around(k, gx, y)
        i, j = self.column(x), self.row(y)
        node = (k, i, j)
        gx, gy = self.grid.point(node)
        return node, (x, gy), (gx, gy), self.around(k, x, gy)

    def clear_of(self, boxes, own, net=None):
        """Whether metal2 boxes keep their spacing to the cells' metal2 other than own, and to the metal2
        of other nets' ways in."""
        room = db.Region()
        for box in boxes:
            room.insert(box)
        grown = room.sized(140)
        if not ((self.metal2 - own) & grown).is_empty():
            return False
        return all((region & grown).is_empty() for other, region in self.claimed.items() if other != net)

    def fits(self, candidate, net):
        grown = candidate.region("met3").sized(300)
        return all((region & grown).is_empty() for other, region in self.claimed3.items() if other != net)

    def kept(self, net, found):
        """The candidates kept for a pin, those whose metal3 keeps its spacing to other nets' ways in;
        their metal2 and metal3 and their nodes are held for its net."""
        out = []
        for candidate in found:
            if not self.fits(candidate, net):
                continue
            self.claimed3.setdefault(net, db.Region()).insert(candidate.region("met3"))
            region = self.claimed.setdefault(net, db.Region())
            for box in candidate.metal2:
                region.insert(box)
            for node in candidate.reserve + [candidate.node]:
                self.grid.take(node, net)
            out.append(candidate)
        return out

    def track(self, net, polygon):
        """Via2 onto a metal2 track at grid places along it, away from its ends."""
        own = db.Region(polygon)
        box = polygon.bbox()
        horizontal = box.width() >= box.height()
        if max(box.width(), box.height()) < 2 * PITCH:
            return self.pad_pin(net, own, box.center())
        if min(box.width(), box.height()) > 400:
            return []
        level = snap(box.center().y if horizontal else box.center().x)
        lo, hi = (box.left, box.right) if horizontal else (box.bottom, box.top)
        origin = self.grid.x0 if horizontal else self.grid.y0
        found = []
        for step in range(-(-(lo + 400 - origin) // PITCH), (hi - 400 - origin) // PITCH + 1):
            along = origin + step * PITCH
            x, y = (along, level) if horizontal else (level, along)
            angle = 0 if horizontal else 90
            pad = self.pad("via2", "met2", x, y, angle)
            if not own.interacting(db.Region(db.Box(x - 5, y - 5, x + 5, y + 5))).count() or \
                    not self.clear_of([pad], own, net):
                continue
            node, at, grid_point, reserve = self.via_at(x, y, horizontal, "met3")
            if not self.takeable(net, reserve + [node]):
                continue
            found.append(Candidate(node, [("met3", at, grid_point)], [("via2", x, y, angle)], reserve, [pad]))
        return found

    def pad_pin(self, net, own, centre):
        """Via2 onto a small metal2 pad, with an L of metal3 to one of the nodes round it."""
        # the via may stand a little off the pad's centre, or turned, to keep clear of the metal2 beside it
        shifts = sorted(((dx, dy) for dx in range(-200, 201, 50) for dy in range(-100, 101, 50)),
                        key=lambda d: abs(d[0]) + abs(d[1]))
        for angle, (dx, dy) in [(a, d) for d in shifts for a in (0, 90)]:
            x, y = snap(centre.x) + dx, snap(centre.y) + dy
            pad = self.pad("via2", "met2", x, y, angle)
            if self.clear_of([pad], own, net):
                break
        else:
            return []
        k = route.LAYERS.index("met3")
        found = []
        for i in sorted({(x - self.grid.x0) // PITCH, -(-(x - self.grid.x0) // PITCH)}):
            for j in sorted({(y - self.grid.y0) // PITCH, -(-(y - self.grid.y0) // PITCH)}):
                if not self.grid.inside(i, j):
                    continue
                gx, gy = self.grid.point((k, i, j))
                # a leg of the L closer than 0.8 um to the node's own row or column must overlap it, or
                # a route of the net along that line would stand too near the leg
                for corner in [c for c, offset in (((gx, y), abs(y - gy)), ((x, gy), abs(x - gx))) if offset <= WIDTH]:
                    reserve = sorted(set(self.around(k, x, y) + self.around(k, *corner) + [(k, i, j)]))
                    if not self.takeable(net, reserve):
                        continue
                    candidate = Candidate((k, i, j), [("met3", (x, y), corner), ("met3", corner, (gx, gy))],
                                          [("via2", x, y, angle)], reserve, [pad])
                    if self.fits(candidate, net):
                        found.append(candidate)
        return found[:2]

    def ring(self, net, polygon, step=660):
        """Via1 onto a ring's metal1 and via2 beside it, at grid places along each side."""
        region = db.Region(polygon)
        box = polygon.bbox()
        half = self.kit.RULES["ring_width"] // 2
        found = []
        sides = [(True, box.bottom + half), (True, box.top - half), (False, box.left + half), (False, box.right - half)]
        for horizontal, level in sides:
            lo, hi = (box.left, box.right) if horizontal else (box.bottom, box.top)
            origin = self.grid.x0 if horizontal else self.grid.y0
            for index in range(-(-(lo + 1500 - origin) // PITCH), (hi - 1500 - origin) // PITCH + 1):
                along = origin + index * PITCH
                angle = 0 if horizontal else 90
                x, y = (along, level) if horizontal else (level, along)
                lower = (x - step, y) if horizontal else (x, y - step)
                one = self.pad("via1", "met1", lower[0], lower[1], angle)
                if not (db.Region(one) - region).is_empty():
                    continue
                bar = db.Box(min(lower[0], x), min(lower[1], y), max(lower[0], x), max(lower[1], y)).enlarged(
                    *((0, 160) if horizontal else (160, 0)))
                pads = [self.pad("via1", "met2", lower[0], lower[1], angle), bar, self.pad("via2", "met2", x, y, angle)]
                if not self.clear_of(pads, db.Region(), net):
                    continue
                node, at, grid_point, reserve = self.via_at(x, y, horizontal, "met3")
                if not self.takeable(net, reserve + [node]):
                    continue
                found.append(Candidate(node, [("met2", bar), ("met3", at, grid_point)],
                                       [("via1", lower[0], lower[1], angle), ("via2", x, y, angle)], reserve, pads))
        return self.kept(net, spread(found))

    def ring_out(self, net, polygon, outer):
        """Via1 onto an overlay's ring, under its shield, and metal2 out past its edge to a via2."""
        region = db.Region(polygon)
        half = self.kit.RULES["ring_width"] // 2
        ring = polygon.bbox()
        found = []
        for direction, level, edge in (((0, -1), ring.bottom + half, outer.bottom), ((0, 1), ring.top - half, outer.top),
                                       ((-1, 0), ring.left + half, outer.left), ((1, 0), ring.right - half, outer.right)):
            horizontal = direction[1] != 0
            lo, hi = (outer.left, outer.right) if horizontal else (outer.bottom, outer.top)
            origin = self.grid.x0 if horizontal else self.grid.y0
            for index in range(-(-(lo + 3000 - origin) // PITCH), (hi - 3000 - origin) // PITCH + 1, 3):
                along = origin + index * PITCH
                x, y = (along, level) if horizontal else (level, along)
                angle = 0 if horizontal else 90
                if not (db.Region(self.pad("via1", "met1", x, y, angle)) - region).is_empty():
                    continue
                point = db.Point(x, y)
                for candidate in self.exit(net, point, direction, edge, start=level, keep=False):
                    candidate.vias.append(("via1", x, y, angle))
                    found.append(candidate)
                    break
        return self.kept(net, spread(found, 8))

    def exit(self, net, point, direction, edge, start=None, keep=True):
        """An overlay's way out on metal2, carried on past its edge to a via2."""
        dx, dy = direction
        horizontal = dx != 0
        origin = self.grid.x0 if horizontal else self.grid.y0
        start = edge if start is None else start
        found = []
        first = -(-(start + EDGE_REACH - origin) // PITCH) if (dx > 0 or dy > 0) else (start - EDGE_REACH - origin) // PITCH
        for k in range(6):
            if found:
                break
            index = first + k * (1 if (dx > 0 or dy > 0) else -1)
            along = origin + index * PITCH
            x, y = (along, point.y) if horizontal else (point.x, along)
            angle = 0 if horizontal else 90
            stub = db.Box(min(start, along), y - 160, max(start, along), y + 160) if horizontal else \
                db.Box(x - 160, min(start, along), x + 160, max(start, along))
            far = self.pad("via2", "met2", x, y, angle)
            inner = stub.enlarged(*((-200, 0) if horizontal else (0, -200)))
            if not self.clear_of([inner, far], db.Region(), net):
                continue
            node, at, grid_point, reserve = self.via_at(x, y, horizontal, "met3")
            if not self.takeable(net, reserve + [node]):
                continue
            candidate = Candidate(node, [("met2", stub), ("met3", at, grid_point)], [("via2", x, y, angle)], reserve,
                                  [stub, far])
            candidate.outward = (dx, dy, x, y)
            if self.fits(candidate, net):
                found.append(candidate)
        return self.kept(net, found) if keep else found

    def plate(self, net, point, direction, edge):
        """A plate's metal5 bar carried a fixed reach past the array's edge to a via4, so that both plates
        of an array get the same metal5, and an L of metal4 to the nearest node."""
        dx, dy = direction
        x = edge + dx * PLATE_REACH if dx else point.x
        y = edge + dy * PLATE_REACH if dy else point.y
        half = 800
        stub = db.Box(min(point.x, x), y - half, max(point.x, x), y + half) if dx else \
            db.Box(x - half, min(point.y, y), x + half, max(point.y, y))
        k = route.LAYERS.index("met4")
        i, j = self.column(x + dx * PITCH // 2), self.row(y + dy * PITCH // 2)
        node = (k, i, j)
        gx, gy = self.grid.point(node)
        corner = (gx, y) if dx else (x, gy)
        reserve = sorted(set(self.around(k, x, y, 1390) + self.around(k, *corner) + [node]))
        if not self.takeable(net, reserve):
            return []
        return self.kept(net, [Candidate(node, [("met5", stub), ("met4", (x, y), corner), ("met4", corner, (gx, gy))],
                                         [("via4", x, y, 0)], reserve)])

    def terminal(self, net, side):
        """A block port at the edge on metal3, anywhere along one side."""
        k = route.LAYERS.index("met3")
        upright = side in ("left", "right")
        last = self.grid.columns - 1 if upright else self.grid.rows - 1
        across = 0 if side in ("left", "bottom") else last
        edge = {"left": 0, "bottom": 0, "right": self.block.width, "top": self.block.height}[side]
        found = []
        for along in range(2, (self.grid.rows if upright else self.grid.columns) - 2):
            node = (k, across, along) if upright else (k, along, across)
            if self.grid.free(node, net):
                x, y = self.grid.point(node)
                found.append(Candidate(node, [("met3", (edge, y) if upright else (x, edge), (x, y))], [], []))
        return found



def spread(found, most=6):
    """At most `most` of the candidates, evenly spaced along their list."""
    if len(found) <= most:
        return found
    return [found[round(k * (len(found) - 1) / (most - 1))] for k in range(most)]


def block_net(label, cell, mapping, maps, subs):
    """The block net of a label of an item: a sub-cell's port through its instance, an overlay's array port
    as it is, and a port of a cell under an array (bias_nb) through that cell's instance."""
    if mapping is not None:
        return mapping.get(label)
    if cell.startswith("lpf2_c"):
        if "_" not in label:
            return label
        prefix, port = label.split("_", 1)
        if prefix in maps:
            nets, master = maps[prefix]
            return dict(zip(subs[master].ports, nets)).get(port)
        return port
    return label


def connected(layout_, cell, kit, point):
    """The metal2 of a cell's net that holds a point, through its via1 and metal1, as polygons."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout_.layer(*kit.GDS[name]))).merged()
    metal1, via1, metal2 = region("met1"), region("via1"), region("met2")
    held = db.Region([p for p in metal2.each() if p.inside(point) or p.bbox().contains(point)])
    while True:
        links = metal1.interacting(via1.interacting(held))
        grown = metal2.interacting(via1.interacting(links)) + held
        grown.merge()
        if grown.count() == held.count():
            return list(grown.each())
        held = grown


def collect(block, router):
    """Every pin of every item, as candidates by block net."""
    pins, labels = {}, []
    for instance, cell, name, trans in block.items:
        src_layout, src_cell = block.source(name)
        mapping = port_map(instance, cell, block.maps, block.subs) if not name.startswith("lpf2_o") else None
        regions = {metal: db.Region(src_cell.begin_shapes_rec(src_layout.layer(*block.kit.GDS[metal])))
                   .transformed(trans).merged() for metal in ("met1", "met2")}
        box = src_cell.bbox()
        moved = box.transformed(trans)
        for label, layer, point, _ in overlay.labels(src_layout, src_cell):
            labels.append((instance, cell, name, trans, src_layout, src_cell, mapping, regions, box, moved,
                           label, layer, point))

    # the pins with the fewest ways in take theirs first: the overlays' ways out, the plates and the small
    # pads, then the rings and the tracks
    pieces_of = {}

    def few(entry):
        _, _, name, _, src_layout, src_cell, _, _, _, _, _, layer, point = entry
        if name.startswith("lpf2_o"):
            return 0
        if layer == 69:
            pieces = pieces_of.setdefault((name, point.x, point.y), connected(src_layout, src_cell, block.kit, point))
            return 1 if all(max(p.bbox().width(), p.bbox().height()) < 2 * PITCH for p in pieces) else 3
        return 2

    for entry in sorted(labels, key=few):
        instance, cell, name, trans, src_layout, src_cell, mapping, regions, box, moved, label, layer, point = entry
        net = block_net(label, cell, mapping, block.maps, block.subs)
        if net is None:
            raise ValueError(f"{instance}: its port {label} is on no net of the block")
        at = trans * point
        metal = {68: "met1", 69: "met2", 72: "met5"}.get(layer)
        if name.startswith("lpf2_o") and metal in ("met2", "met5"):
            side = "left" if point.x < box.center().x else "right"
            direction = outward(trans, side)
            edge = {(-1, 0): moved.left, (1, 0): moved.right, (0, -1): moved.bottom,
                    (0, 1): moved.top}[direction]
            found = router.exit(net, at, direction, edge) if metal == "met2" else \
                router.plate(net, at, direction, edge)
        elif metal == "met2":
            pieces = pieces_of[(name, point.x, point.y)]
            if not pieces:
                raise ValueError(f"{instance}: no metal2 under its port {label}")
            found = []
            for piece in pieces:
                found += router.track(net, piece.transformed(trans))
            found = router.kept(net, spread(found))
        elif metal == "met1" and name.startswith("lpf2_o"):
            polygon = [p for p in regions[metal].each() if p.inside(at) or p.bbox().contains(at)]
            if not polygon:
                raise ValueError(f"{instance}: no metal1 under its port {label}")
            found = router.ring_out(net, polygon[0], moved)
        elif metal == "met1":
            polygon = [p for p in regions[metal].each() if p.inside(at) or p.bbox().contains(at)]
            if not polygon:
                raise ValueError(f"{instance}: no metal1 under its port {label}")
            found = router.ring(net, polygon[0])
        else:
            raise ValueError(f"{instance}: port {label} on layer {layer}, which the router does not take")
        if not found:
            raise ValueError(f"{instance}: no free way into its port {label} ({net})")
        pins.setdefault(net, []).append((f"{instance}.{label}", found))
    return pins


def order():
    nets = []
    for a, b in PAIRS:
        nets += [a, b]
    return nets + list(LATER)


# routings tried, each with the nets that failed before routed first
ATTEMPTS = 6


class Unroutable(route.Blocked):
    def __init__(self, net, message):
        super().__init__(message)
        self.net = net


def route_block(block):
    """The routing, tried again from the start with a net that found no path moved to the front of the
    order, up to ATTEMPTS times."""
    first = []
    for attempt in range(ATTEMPTS):
        try:
            return route_all(block, first)
        except Unroutable as e:
            if attempt == ATTEMPTS - 1:
                raise
            first = [e.net] + [n for n in first if n != e.net]


def route_all(block, first=()):
    router = Router(block)
    pins = collect(block, router)

    # the block's ring joins vss, and each port leaves at the side nearest its pins
    ring_cell, ring_trans = block.ring
    ring_region = db.Region(ring_cell.begin_shapes_rec(block.layer("met1"))).transformed(ring_trans).merged()
    ring_pins = []
    for polygon in ring_region.each():
        ring_pins += router.ring("vss", polygon)
    pins.setdefault("vss", []).append(("ring", ring_pins))
    for net in PORTS:
        points = [router.grid.point(c.node) for _, found in pins.get(net, []) for c in found[:1]]
        x = sum(p[0] for p in points) / len(points)
        y = sum(p[1] for p in points) / len(points)
        distances = {"left": x, "right": block.width - x, "bottom": y, "top": block.height - y}
        side = min(distances, key=distances.get)
        pins[net].append((f"port {net}", router.terminal(net, side)))

    missing = [n for n in pins if n not in order()]
    if missing:
        raise ValueError(f"nets without a routing order: {', '.join(missing)}")
    routed = {}
    for net in list(first) + [n for n in order() if n not in first]:
        if net not in pins:
            raise ValueError(f"net {net} has no pins in the block")
        lists = [[c.node for c in found] for _, found in pins[net]]
        try:
            paths, chosen = route.route_net(router.grid, net, lists)
        except route.Blocked as e:
            names = [name for name, _ in pins[net]]
            raise Unroutable(net, f"{e} ({', '.join(names)})") from None
        routed[net] = (paths, {index: next(c for c in pins[net][index][1] if c.node == node)
                               for index, node in chosen.items()})
    return router, pins, routed


VIA_OF = {0: "via3"}


def draw(router, routed):
    geometry = router.geometry
    for net, (paths, chosen) in routed.items():
        for index, candidate in chosen.items():
            for shape in candidate.shapes:
                if len(shape) == 3:
                    geometry.wire(net, shape[0], shape[1], shape[2])
                else:
                    geometry.add(net, shape[0], shape[1])
            for via in candidate.vias:
                geometry.via(net, *via)
        nodes = set()
        for path in paths:
            runs, vias = route.segments(path)
            for k, a, b in runs:
                geometry.wire(net, route.LAYERS[k], router.grid.point((k,) + a), router.grid.point((k,) + b))
            for k, i, j in vias:
                x, y = router.grid.point((k, i, j))
                geometry.via(net, VIA_OF[k], x, y, 0)
            nodes.update(path)
        router.used[net] = nodes
    return geometry


def extend_stub(router, routed, net, length):
    """Metal2 carried on past the via2 of one of the net's ways out of an overlay, or sideways from it,
    where it keeps its spacing, until it adds length nm."""
    _, chosen = routed[net]
    others = db.Region()
    for other, layers in router.geometry.shapes.items():
        if other != net:
            for box in layers.get("met2", []):
                others.insert(box)
    for other, region in router.claimed.items():
        if other != net:
            others += region
    for candidate in chosen.values():
        if candidate.outward is None:
            continue
        dx, dy, x, y = candidate.outward
        # on past the via, else sideways from it
        for ex, ey in ((dx, dy), (dy, dx), (-dy, -dx)):
            before = router.geometry.length(net, "met2")
            reach = length * WIDTH // 320 + 260
            best = None
            for _ in range(8):
                reach = snap(reach)
                box = db.Box(min(x, x + ex * reach), y - 160, max(x, x + ex * reach), y + 160) if ex else \
                    db.Box(x - 160, min(y, y + ey * reach), x + 160, max(y, y + ey * reach))
                grown = db.Region(box).sized(140)
                if not ((router.metal2 & grown).is_empty() and (others & grown).is_empty()):
                    break
                router.geometry.add(net, "met2", box)
                added = router.geometry.length(net, "met2") - before
                router.geometry.shapes[net]["met2"].pop()
                if best is None or abs(added - length) < abs(best[0] - length):
                    best = (added, box)
                if abs(added - length) <= AIM * length:
                    break
                reach += max(5, abs(length - added) * WIDTH // 320) * (1 if length > added else -1)
            if best is not None and abs(best[0] - length) < length:
                router.geometry.add(net, "met2", best[1])
                return True
    return False


def balance(router, routed, rounds=3):
    """Dead ends added to the shorter net of each pair, layer by layer, until their lengths agree to AIM."""
    geometry = router.geometry
    for _ in range(rounds):
        for a, b in BALANCED:
            for layer in ("met2", "met3", "met4"):
                la, lb = geometry.length(a, layer), geometry.length(b, layer)
                if abs(la - lb) <= AIM * max(la, lb, 1):
                    continue
                short, diff = (b, la - lb) if la > lb else (a, lb - la)
                if layer == "met2":
                    extend_stub(router, routed, short, snap(diff))
                else:
                    add_spur(router, short, layer, snap(diff))


def pair_lengths(geometry):
    """{net: {layer: um}} of the nets of every pair."""
    return {net: {layer: geometry.length(net, layer) / 1000 for layer in ("met2", "met3", "met4", "met5")}
            for pair in PAIRS for net in pair}


def add_spur(router, net, layer, length):
    """Dead ends on layer from the net's nodes, the longest free run first, until they add length nm."""
    grid = router.grid
    k = route.LAYERS.index(layer)
    half = WIDTH // 2
    while length > 0:
        count = -(-(length + WIDTH) // PITCH)
        found = route.longest_run(grid, net, router.used.get(net, set()), layer, count)
        if found is None:
            return False
        start, end, nodes = found
        sx, sy = grid.point(start)
        ex, ey = grid.point(end)
        reach = min(length, abs(ex - sx) + abs(ey - sy) - half)
        if reach <= 0:
            return False
        reach = snap(reach)
        if ex != sx:
            sign = 1 if ex > sx else -1
            x0 = sx + sign * half
            box = db.Box(min(x0, x0 + sign * reach), sy - half, max(x0, x0 + sign * reach), sy + half)
        else:
            sign = 1 if ey > sy else -1
            y0 = sy + sign * half
            box = db.Box(sx - half, min(y0, y0 + sign * reach), sx + half, max(y0, y0 + sign * reach))
        router.geometry.add(net, layer, box)
        length -= reach
    return True


def parts(kit, width, height):
    """The block's ptap ring and one cell a via kind, drawn by Magic: {"ring" or via kind: (layout, cell)}."""
    drawing = caparray.Drawing(kit, "lpf2_ring", kit.RULES)
    outer = db.Box(0, 0, width, height)
    ring_w = kit.RULES["ring_width"]
    caparray.ring(drawing, outer.enlarged(-ring_w, -ring_w), outer)
    kinds = ("via1", "via2", "via3", "via4")
    drawn = overlay.drawn_cells(kit, [overlay.via_script(kit, kind) for kind in kinds] + [drawing.script])
    return {name: drawn[f"lpf2_{name}"] for name in kinds + ("ring",)}


LABEL, PIN = overlay.LABEL, overlay.PIN


def finish(block, router, routed):
    """The routes, vias, net labels and ports drawn into the top cell."""
    geometry = router.geometry
    # a gap under a layer's spacing between two shapes of one net (an off-grid pad beside the net's own
    # wire on the next row) is filled, as it would break the spacing rule even within one net
    space = {"met1": 140, "met2": 140, "met3": 300, "met4": 300, "met5": 1600}
    for net, layers in geometry.shapes.items():
        for layer, boxes in layers.items():
            region = db.Region()
            for box in boxes:
                region.insert(box)
            half = space[layer] // 2
            block.cell.shapes(block.layer(layer)).insert(region.merged().sized(half).sized(-half))
    # the vias' cuts drawn flat, their metal being among the nets' shapes, so that each route is one piece
    # of the top cell's own shapes
    for net, kind, x, y, angle in geometry.vias:
        via_layout, via_cell = block.vias[kind]
        trans = db.Trans(ROTATIONS[angle], False, x, y)
        metals = {block.kit.GDS[m] for m in VIA_METALS[kind]}
        for index in via_layout.layer_indexes():
            info = via_layout.get_info(index)
            if (info.layer, info.datatype) in metals:
                continue
            target = block.layout.layer(info.layer, info.datatype)
            for shape in via_cell.shapes(index).each():
                block.cell.shapes(target).insert(shape.polygon.transformed(trans))

    # every routed net named on one of its nodes, and the ports on their metal3 stubs
    for net, (paths, chosen) in routed.items():
        if net in PORTS:
            continue
        node = paths[-1][len(paths[-1]) // 2]
        x, y = router.grid.point(node)
        number = block.kit.GDS[route.LAYERS[node[0]]][0]
        block.cell.shapes(block.layout.layer(number, LABEL)).insert(db.Text(net, db.Trans(x, y)))
    for net in PORTS:
        paths, chosen = routed[net]
        port = [c for c in chosen.values() if not c.vias and c.shapes[0][0] == "met3" and len(c.shapes) == 1]
        if not port:
            raise ValueError(f"port {net} was not reached")
        (_, a, b), = port[0].shapes
        box = wire_box(a, b) & db.Box(0, 0, block.width, block.height)
        number = block.kit.GDS["met3"][0]
        block.cell.shapes(block.layout.layer(number, PIN)).insert(box)
        block.cell.shapes(block.layout.layer(number, LABEL)).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))


def build(netlist_path, cells_folder, out):
    """Draws the block from its sized netlist and its drawn sub-cells; writes lpf2.gds and its record into
    out and returns the record."""
    kit = kits.load("sky130")
    text = open(netlist_path).read()
    cells = {}
    for name in os.listdir(cells_folder):
        path = os.path.join(cells_folder, name, f"{name}.gds")
        if os.path.exists(path):
            cells[name] = path
    block = Block(kit, text, cells)
    block.place()
    drawn = parts(kit, block.width, block.height)
    block.vias = {k: drawn[k] for k in ("via1", "via2", "via3", "via4")}
    ring = block.layout.create_cell("lpf2_ring")
    ring.copy_tree(drawn["ring"][1])
    block.cell.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    block.ring = (ring, db.Trans())

    router, _, routed = route_block(block)
    draw(router, routed)
    before = pair_lengths(router.geometry)
    balance(router, routed)
    lengths = pair_lengths(router.geometry)
    finish(block, router, routed)
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, "lpf2.gds")
    block.layout.write(path)
    record = {"width_um": block.width / 1000, "height_um": block.height / 1000,
              "area_um2": round(block.width * block.height / 1e6, 1),
              "plan_area_um2": round(block.plan["area_um2"], 1), "extra_nm": block.extra,
              "places": [[i, c, n, t.to_s()] for i, c, n, t in block.items], "routed_um": before,
              "lengths_um": lengths}
    return path, record


LEF_HEADER = ("# Written by Magic from lpf2.gds, which `gold-tile block lpf2 --kit sky130 --fc 100` draws\n"
              "# (gold_tile/blocks/lpf2/block.py); make blocks-sky130 lef-update renews the committed copy.\n")


def magic_views(kit, out):
    """lpf2.mag (flat) and lpf2.lef, by Magic from the drawn lpf2.gds in out."""
    work = tempfile.mkdtemp(prefix="gold-tile-")
    try:
        shutil.copy(os.path.join(out, "lpf2.gds"), work)
        lines = ["gds read lpf2.gds", "load lpf2", "select top cell", "lef write lpf2.lef -hide",
                 "flatten lpf2_flat", "load lpf2_flat", "save lpf2_flat", "quit -noprompt"]
        with open(os.path.join(work, "lpf2_views.tcl"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        magic.run(kit, "lpf2_views.tcl", work, timeout=1200)
        shutil.copy(os.path.join(work, "lpf2_flat.mag"), os.path.join(out, "lpf2.mag"))
        with open(os.path.join(work, "lpf2.lef")) as handle:
            text = handle.read()
        with open(os.path.join(out, "lpf2.lef"), "w") as handle:
            handle.write(LEF_HEADER + text)
    finally:
        shutil.rmtree(work, ignore_errors=True)
    return [os.path.join(out, name) for name in ("lpf2.mag", "lpf2.lef")]


def draw_block(netlist_path, out, progress=print):
    """The block call's layout on sky130: the sub-cells and overlays into out/cells, then lpf2.gds, its
    record lpf2_layout.json, lpf2.mag and lpf2.lef into out."""
    cells = os.path.join(out, "cells")
    progress("drawing the sub-cells and the arrays with the cells under them (Magic, about a minute)")
    layout.write(netlist_path, cells)
    progress("placing and routing the block")
    path, record = build(netlist_path, cells, out)
    with open(os.path.join(out, "lpf2_layout.json"), "w") as handle:
        json.dump(record, handle, indent=1)
        handle.write("\n")
    progress("writing lpf2.mag and lpf2.lef (Magic)")
    return [path, os.path.join(out, "lpf2_layout.json")] + magic_views(kits.load("sky130"), out)
