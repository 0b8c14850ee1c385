"""Guard ring and dummy check of a GDS cell, read from the layout alone."""

import argparse
import gzip
import os
import sys
import tomllib
from dataclasses import dataclass, field

import klayout.db as db

from gold_tile import kits

# Gates closer than this, with no tap between them, form one group. It spans the bus channel
# between the two rows of an ABBA/BAAB pair (6.3 um); a tap band splits a group even when closer.
GROUP_GAP = 8.0
# ring contact gap, um
CONTACT_GAP = 1.0

GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"

# default RING_LOGIC: (AND layers, NOT layers)
SKY130_LOGIC = {
    "nmos": {"gate": (("poly", "diff", "nsdm"), ("nwell",)),
             "ring": (("tap", "psdm"), ("nwell",)), "tap": "ptap", "well": None},
    "pmos": {"gate": (("poly", "diff", "psdm", "nwell"), ()),
             "ring": (("tap", "nsdm", "nwell"), ()), "tap": "ntap", "well": "nwell"},
}

# contact stack, bottom up
STACK = ("licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5",
         "topvia1", "topmetal1", "topvia2", "topmetal2")
RING_COVER = ("licon", "li", "mcon", "met1")

OK = "ok"
RING_MISSING = "guard ring missing"
DUMMY_MISSING = "dummy missing"


class Unusable(Exception):
    """Input the check cannot decide on."""


@dataclass
class Group:
    index: int
    kind: str
    place: tuple
    ring: str
    dummies: str

    @property
    def ok(self):
        return self.ring == OK and self.dummies == OK


@dataclass
class Result:
    path: str
    cell: str = None
    kit: str = None
    groups: list = field(default_factory=list)
    lines: list = field(default_factory=list)
    error: str = None
    status: int = 2

    @property
    def ok(self):
        return self.status == 0


def logic(kit):
    return getattr(kit, "RING_LOGIC", None) or SKY130_LOGIC


def ptap_logic(kit):
    return next(entry for entry in logic(kit).values() if entry["tap"] == "ptap")


def mims(kit):
    return getattr(kit, "MIM", None) or {}


def fmt_place(box):
    x1, y1, x2, y2 = box
    return f"({x1:.3f}, {y1:.3f})-({x2:.3f}, {y2:.3f}) um"


def um_box(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


# input

def read_gds(path):
    if not os.path.exists(path):
        raise Unusable(f"no such file: {path}")
    if not os.path.isfile(path):
        raise Unusable(f"not a file: {path}")
    try:
        with open(path, "rb") as f:
            head = f.read(4)
        if head[:2] == GZIP_MAGIC:
            with gzip.open(path, "rb") as f:
                head = f.read(4)
    except (OSError, EOFError) as e:
        raise Unusable(f"cannot read {path}: {e}")
    if head != GDS_HEADER:
        raise Unusable(f"not a GDS file (no GDS header): {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise Unusable(f"unreadable GDS {path}: {e}")
    return layout


def pick_cell(layout, name, path):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise Unusable(f"cell '{name}' is not in {path}")
        return cell
    tops = list(layout.top_cells())
    if not tops:
        raise Unusable(f"no cells in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        raise Unusable(f"several top cells in {path} ({names}); name one with --cell")
    return tops[0]


def has_shapes(layout, cell, spec):
    if spec is None:
        return False
    idx = layout.find_layer(*spec)
    return idx is not None and not cell.begin_shapes_rec(idx).at_end()


def detect_kit(layout, cell):
    found = []
    for name in kits.KITS:
        kit = kits.load(name)
        names = ["diff", "poly", "tap"] + [spec[0] for spec in mims(kit).values()]
        if any(has_shapes(layout, cell, kit.GDS.get(k)) for k in names):
            found.append(kit)
    if not found:
        raise Unusable(f"no gates (and no capacitor array): no kit's diff, poly, tap or MIM layer "
                       f"holds shapes in cell {cell.name}")
    if len(found) > 1:
        raise Unusable(f"kit unclear for cell {cell.name} ({', '.join(k.NAME for k in found)}); "
                       "name one with --kit")
    return found[0]


class Layers:
    def __init__(self, layout, cell, kit):
        self.layout, self.cell, self.kit = layout, cell, kit
        self.dbu = layout.dbu
        self.cache = {}

    def has(self, name):
        return self.kit.GDS.get(name) is not None

    def __getitem__(self, name):
        if name not in self.cache:
            spec = self.kit.GDS.get(name)
            idx = self.layout.find_layer(*spec) if spec is not None else None
            region = db.Region(self.cell.begin_shapes_rec(idx)) if idx is not None else db.Region()
            self.cache[name] = region.merged()
        return self.cache[name]

    def rule(self, spec):
        key = (tuple(spec[0]), tuple(spec[1]))
        if key not in self.cache:
            ands, nots = key
            region = self[ands[0]].dup()
            for name in ands[1:]:
                region = region & self[name]
            for name in nots:
                region = region - self[name]
            self.cache[key] = region.merged()
        return self.cache[key]

    def dist(self, um):
        return int(round(um / self.dbu))


# geometry

def inner_point(polygon):
    parts = polygon.decompose_trapezoids()
    return parts[0].bbox().center() if parts else polygon.bbox().center()


def rows_of(gates, sd=None):
    """The gates in rows, each from its first end to its last, and whether the rows run along y. A gate's
    source and drain stand beside it along its row, so a cell turned a quarter, whose source and drain
    stand over and under each gate, has its rows along y."""
    turned = False
    if sd is not None:
        votes = 0
        for p in gates.each():
            pieces = [q.bbox().center() for q in sd.interacting(db.Region(p)).each()]
            if len(pieces) >= 2:
                dx = max(c.x for c in pieces) - min(c.x for c in pieces)
                dy = max(c.y for c in pieces) - min(c.y for c in pieces)
                votes += 1 if dy > dx else -1
        turned = votes > 0
    rows = {}
    for p in gates.each():
        box = p.bbox()
        rows.setdefault((box.left, box.right) if turned else (box.bottom, box.top), []).append(p)
    order = (lambda p: (p.bbox().bottom, p.bbox().top)) if turned else (lambda p: (p.bbox().left, p.bbox().right))
    return [sorted(rows[k], key=order) for k in sorted(rows)], turned


def holes_of(rings):
    out = []
    for poly in rings.each():
        for h in range(poly.holes()):
            hole = db.Polygon(list(poly.each_point_hole(h)))
            out.append((hole.area(), hole, poly))
    return out


def gaps(ring_poly, hole, cover, grow):
    """Pieces of the ring left uncovered from the hole side to the outer side."""
    ring = db.Region(ring_poly)
    covered = (cover & ring).sized(grow) if grow else cover
    rest = (ring - covered).merged()
    inner = db.Region(hole)
    frame = db.Region(ring_poly.bbox().enlarged(10, 10)) - ring - inner
    return rest.interacting(inner).interacting(frame)


def closed(ring_poly, hole, cover):
    """Whether cover on the ring forms a loop around the hole."""
    inner = db.Region(hole)
    for piece in (cover & db.Region(ring_poly)).merged().each():
        for h in range(piece.holes()):
            if (inner - db.Region(db.Polygon(list(piece.each_point_hole(h))))).is_empty():
                return True
    return False


# nets

class Nets:
    def __init__(self, layers, top_name):
        self.l2n = db.LayoutToNetlist(top_name, layers.dbu)
        self.regions = {}
        sd = layers["diff"] - layers["poly"]
        conductors = [("poly", layers["poly"]), ("sd", sd), ("tap", layers["tap"])]
        stack = [(k, layers[k]) for k in STACK if layers.has(k)]
        if not stack:
            raise Unusable(f"kit {layers.kit.NAME} names no contact layer")

        # A via on a MIM contacts its top plate and never the metal under it, so each
        # contact via is split into its part on the MIM and the rest, which joins the stack.
        plates = []
        on_mim = {}
        present = dict(stack)
        for mim, _, vias, top in mims(layers.kit).values():
            if not layers.has(mim) or top not in present:
                continue
            contacts = db.Region()
            for via in vias:
                if layers.has(via):
                    contacts += layers[via]
                    on_mim[via] = on_mim.get(via, db.Region()) + layers[mim]
            plates.append((mim, (contacts & layers[mim]).merged(), top))
        stack = [(k, region - on_mim[k] if k in on_mim else region) for k, region in stack]

        for name, region in conductors + stack:
            self.l2n.register(region, name)
            self.l2n.connect(region)
            self.regions[name] = region
        bottom = stack[0][1]
        for name, region in conductors:
            self.l2n.connect(region, bottom)
        for (_, a), (_, b) in zip(stack, stack[1:]):
            self.l2n.connect(a, b)

        # MIM top plates
        for mim, contacts, top in plates:
            region = layers[mim]
            self.l2n.register(region, mim)
            self.l2n.register(contacts, f"{mim} contacts")
            self.l2n.connect(region)
            self.l2n.connect(region, contacts)
            self.l2n.connect(contacts, self.regions[top])
            self.regions[mim] = region
        self.l2n.extract_netlist()

    def net(self, layer, polygon):
        if layer not in self.regions:
            return None
        net = self.l2n.probe_net(self.regions[layer], inner_point(polygon))
        return None if net is None else (net.circuit().name, net.cluster_id)

    def tap_net(self, ring_poly):
        for layer in ("tap", "sd"):
            found = self.regions[layer] & db.Region(ring_poly)
            if not found.is_empty():
                return self.net(layer, next(found.each()))
        return None

    def plate_nets(self, layer, unit):
        """Nets of the pieces of a layer under a unit, none if the layer is not there."""
        region = self.regions.get(layer, db.Region())
        return [self.net(layer, p) for p in (region & db.Region(unit)).each()]

    def is_dummy(self, gate):
        g = self.net("poly", gate)
        pieces = list(self.regions["sd"].interacting(db.Region(gate)).each())
        if g is None or len(pieces) < 2:
            return False
        return all(self.net("sd", p) == g for p in pieces)


# rules

def innermost_ring(group, layers, kind_logic):
    """(hole, ring polygon) of the smallest closed ring around the group, or None."""
    rings = layers.rule(kind_logic["ring"])
    holding = [h for h in holes_of(rings) if (group["shapes"] - db.Region(h[1])).is_empty()]
    if not holding:
        return None
    _, hole, poly = min(holding, key=lambda h: h[0])
    return hole, poly


def intrudes(group, other, inside):
    """Whether another group inside a ring's hole makes the ring not the group's own. A capacitor array
    may stand over gate rows that have rings of their own, so a gate group under the array's extent is
    no intruder of the array, and an array reaching into a gate group's ring is none of the group's.
    An array wholly inside a gate group's innermost ring shows that ring to be the array's."""
    if (other["shapes"] & inside).is_empty():
        return False
    if ("mim" in group) == ("mim" in other):
        return True
    if "mim" in group:
        return not other["box"].inside(group["box"])
    return (other["shapes"] - inside).is_empty()


def ring_verdict(group, others, layers, kind_logic, dbu):
    tap = kind_logic["tap"]
    found = innermost_ring(group, layers, kind_logic)
    if found is None:
        return f"{RING_MISSING} (no closed {tap} ring around it)"
    hole, poly = found
    inside = db.Region(hole)
    shared = [o["index"] for o in others if intrudes(group, o, inside)]
    if shared:
        names = ", ".join(str(i) for i in shared)
        return f"{RING_MISSING} (innermost {tap} ring also holds group {names})"
    well = kind_logic.get("well")
    if well:
        pieces = layers[well].interacting(group["shapes"])
        if pieces.count() != 1 or not (db.Region(poly) - pieces).is_empty():
            return f"{RING_MISSING} ({tap} ring not in the group's {well})"
    faults = []
    for name in RING_COVER:
        if not layers.has(name):
            continue
        grow = layers.dist(CONTACT_GAP / 2)
        found = gaps(poly, hole, layers[name], grow)
        if found.is_empty():
            continue
        where = ", ".join(fmt_place(um_box(p.bbox(), dbu)) for p in sorted(
            found.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)))
        faults.append(f"no {name} for over {CONTACT_GAP:g} um at {where}")
    if layers.has("met1") and not closed(poly, hole, layers["met1"]):
        faults.append("met1 not closed around the ring")
    if faults:
        return f"{RING_MISSING} ({'; '.join(faults)})"
    return OK


def dummy_verdict(group, nets, dbu):
    faults = []
    rows, turned = rows_of(group["shapes"], nets.regions["sd"])
    for row in rows:
        box = row[0].bbox()
        ends = [("bottom", row[0]), ("top", row[-1])] if turned else [("left", row[0]), ("right", row[-1])]
        missing = [side for side, gate in ends if not nets.is_dummy(gate)]
        if missing:
            span = f"row x {box.left * dbu:.3f}..{box.right * dbu:.3f}" if turned else \
                f"row y {box.bottom * dbu:.3f}..{box.top * dbu:.3f}"
            faults.append(f"{span}: {' and '.join(missing)}")
    if faults:
        return f"{DUMMY_MISSING} ({'; '.join(faults)})"
    return OK


def lines_of(values, tolerance):
    """Centres of the grid lines that a sorted list of unit centres falls on."""
    found = [[values[0]]]
    for v in values[1:]:
        if v - found[-1][-1] > tolerance:
            found.append([v])
        else:
            found[-1].append(v)
    return [sum(points) / len(points) for points in found]


def grid_of(units):
    """Column and row centres of an array, and its units by (column, row)."""
    boxes = [(p, p.bbox()) for p in units.each()]
    tolerance = min(min(b.width(), b.height()) for _, b in boxes) / 2
    centres = [(p, (b.left + b.right) / 2, (b.bottom + b.top) / 2) for p, b in boxes]
    columns = lines_of(sorted(x for _, x, _ in centres), tolerance)
    rows = lines_of(sorted(y for _, _, y in centres), tolerance)
    nearest = lambda lines, v: min(range(len(lines)), key=lambda k: abs(lines[k] - v))
    at = {(nearest(columns, x), nearest(rows, y)): p for p, x, y in centres}
    return columns, rows, at


def side_of(i, j, columns, rows):
    vertical = "bottom" if j == 0 else "top" if j == rows - 1 else ""
    horizontal = "left" if i == 0 else "right" if i == columns - 1 else ""
    return " ".join(word for word in (vertical, horizontal) if word)


def array_verdict(group, ring, nets, dbu):
    if ring is None:
        return "not checked (no closed ptap ring to ground them to)"
    ground = nets.tap_net(ring[1])
    if ground is None:
        return "not checked (no net on the ptap ring)"
    columns, rows, at = grid_of(group["shapes"])
    faults = []
    for j, y in enumerate(rows):
        for i, x in enumerate(columns):
            side = side_of(i, j, len(columns), len(rows))
            if not side:
                continue
            unit = at.get((i, j))
            if unit is None:
                what = "no unit"
            else:
                plates = (("top", [nets.net(group["mim"], unit)]),
                          ("bottom", nets.plate_nets(group["bottom"], unit)))
                floating = [name for name, found in plates
                            if not found or any(net != ground for net in found)]
                if not floating:
                    continue
                what = (f"{floating[0]} plate not grounded" if len(floating) == 1
                        else "top and bottom plates not grounded")
            faults.append(f"{side} column {i + 1} row {j + 1} at ({x * dbu:.3f}, {y * dbu:.3f}) um: {what}")
    if faults:
        return f"{DUMMY_MISSING} ({'; '.join(faults)})"
    return OK


def tap_bands(layers):
    taps = db.Region()
    for kind_logic in logic(layers.kit).values():
        taps += layers.rule(kind_logic["ring"])
    return taps


def clusters(shapes, taps, grow):
    """Groups of shapes closer than grow, split by the tap bands where taps are given."""
    for cluster in (shapes.sized(grow) - taps).merged().each():
        members = shapes.interacting(db.Region(cluster))
        if not members.is_empty():
            yield members


def find_groups(layers):
    groups = []
    grow = layers.dist(GROUP_GAP / 2)
    taps = tap_bands(layers)
    for kind, kind_logic in logic(layers.kit).items():
        for members in clusters(layers.rule(kind_logic["gate"]), taps, grow):
            groups.append({"kind": kind, "shapes": members, "box": members.bbox()})
    for device, (mim, bottom, _, _) in mims(layers.kit).items():
        if not layers.has(mim):
            continue
        # a gate row's tap band under an array does not split the array
        for members in clusters(layers[mim], db.Region(), grow):
            groups.append({"kind": device, "shapes": members, "box": members.bbox(),
                           "mim": mim, "bottom": bottom})
    groups.sort(key=lambda g: (g["box"].left, g["box"].bottom, g["kind"]))
    for i, g in enumerate(groups, 1):
        g["index"] = i
    return groups


def check_cell(layout, cell, kit):
    layers = Layers(layout, cell, kit)
    dbu = layout.dbu
    groups = find_groups(layers)
    typed = db.Region()
    for g in groups:
        if "mim" not in g:
            typed += g["shapes"]
    untyped = ((layers["poly"] & layers["diff"]) - typed).merged()
    if not groups and untyped.is_empty():
        raise Unusable(f"no gates (and no capacitor array) in cell {cell.name}")
    nets = Nets(layers, cell.name)
    ptap = ptap_logic(kit)
    out = []
    for g in groups:
        others = [o for o in groups if o is not g]
        if "mim" in g:
            ring = ring_verdict(g, others, layers, ptap, dbu)
            dummies = array_verdict(g, innermost_ring(g, layers, ptap), nets, dbu)
        else:
            ring = ring_verdict(g, others, layers, logic(kit)[g["kind"]], dbu)
            dummies = dummy_verdict(g, nets, dbu)
        out.append(Group(g["index"], g["kind"], um_box(g["box"], dbu), ring, dummies))
    return out, untyped


def line(cell, group):
    verdict = "pass" if group.ok else "FAIL"
    return (f"{cell} group {group.index} {group.kind} {fmt_place(group.place)} | "
            f"ring: {group.ring} | dummies: {group.dummies} | {verdict}")


def check(path, cell=None, kit=None):
    result = Result(path=str(path))
    try:
        layout = read_gds(str(path))
        top = pick_cell(layout, cell, path)
        result.cell = top.name
        if kit is None:
            kit_mod = detect_kit(layout, top)
        else:
            kit_mod = kits.load(kit) if isinstance(kit, str) else kit
        result.kit = kit_mod.NAME
        groups, untyped = check_cell(layout, top, kit_mod)
    except (Unusable, kits.UsageError) as e:
        result.error = str(e)
        return result
    except RuntimeError as e:
        result.error = f"cannot decide on cell {result.cell}: {e}"
        return result
    result.groups = groups
    result.lines = [line(top.name, g) for g in groups]
    failed = not all(g.ok for g in groups)
    if not untyped.is_empty():
        box = fmt_place(um_box(untyped.bbox(), layout.dbu))
        result.lines.append(f"{top.name} {untyped.count()} gates of no known kind at {box} | FAIL")
        failed = True
    result.status = 1 if failed else 0
    return result


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise kits.UsageError(message)


def main(argv=None):
    parser = Parser(prog="gold-tile check-rings",
                    description="Check guard rings and dummies of the device groups in a GDS cell.")
    parser.add_argument("gds", nargs="?", help="GDS file")
    parser.add_argument("--config", help="a signoff configuration: every cell of its [library]")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--kit", help=f"process kit ({', '.join(kits.KITS)}; default: detected)")
    try:
        args = parser.parse_args(argv)
    except kits.UsageError as e:
        print(f"check-rings: {e}", file=sys.stderr)
        return 2
    try:
        targets = config_cells(args.config) if args.config else [(args.gds, args.cell)]
    except Unusable as e:
        print(f"check-rings: {e}", file=sys.stderr)
        return 2
    if not targets or any(path is None for path, _ in targets):
        print("check-rings: name a GDS file or a --config", file=sys.stderr)
        return 2
    status = 0
    for path, cell in targets:
        result = check(path, cell, args.kit)
        for text in result.lines:
            print(text)
        if result.error:
            print(f"check-rings: {result.error}", file=sys.stderr)
        status = max(status, result.status)
    return status


def config_cells(path):
    """(GDS, cell) of every cell that a signoff configuration lists in its [library]."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise Unusable(f"cannot read configuration {path}: {e}")
    library = config.get("library", {})
    cells = library.get("cells")
    layout = library.get("layout")
    if not cells or not layout:
        raise Unusable(f"configuration {path} names no cells or no layout in [library]")
    return [(layout.replace("{cell}", cell), cell) for cell in cells]


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
