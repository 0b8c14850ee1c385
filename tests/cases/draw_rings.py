"""Draws layouts for the ring and dummy check into a folder, on the layers of either kit."""

import os
import sys

import klayout.db as db

DBU = 0.001
# layer tables written out here, apart from the kit modules, so that a wrong number there shows
LAYERS = {
    "sky130": {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
               "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "nsdm": (93, 44), "psdm": (94, 20),
               "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
               "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "capm2": (97, 44)},
    "sg13g2": {"nwell": (31, 0), "diff": (1, 0), "poly": (5, 0), "licon": (6, 0), "met1": (8, 0),
               "nsdm": (7, 0), "psdm": (14, 0), "via1": (19, 0), "met2": (10, 0), "via2": (29, 0),
               "met3": (30, 0), "via3": (49, 0), "met4": (50, 0), "via4": (66, 0), "met5": (67, 0),
               "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
               "mim": (36, 0), "vmim": (129, 0)},
}

# metal stack from metal1 up
METALS = {
    "sky130": ("met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5"),
    "sg13g2": ("met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5", "topvia1",
               "topmetal1", "topvia2", "topmetal2"),
}

# MIM devices: kit, MIM layer, bottom plate metal, contact vias on the MIM, top plate metal
MIMS = {
    "cap_mim_m3_1": ("sky130", "capm", "met3", ("via3",), "met4"),
    "cap_mim_m3_2": ("sky130", "capm2", "met4", ("via4",), "met5"),
    "cap_cmim": ("sg13g2", "mim", "met5", ("vmim", "topvia1"), "topmetal1"),
}

# ihp-sg13g2 draws taps on Activ and has no local interconnect
ALIASES = {"sky130": {}, "sg13g2": {"tap": "diff", "li": "met1", "mcon": None}}

# row sizes, um
SD = 0.45
GATE_L = 0.15
GATE_W = 1.0
CONT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
RING_W = 0.5
PAD_Y = (1.25, 1.58)
RAIL_Y = (-0.6, -0.27)
HOLE = (-0.8, -1.4, 0.8, 2.3)  # hole edges past the diff, left, bottom, right, top

# array sizes, um
UNIT = 2.0
PITCH = 5.0
GRID = 4
PLATE_OVER = 0.4
CUT = 0.2
PAD = 0.4
STRAP = 0.4
ARRAY_CLEARANCE = 3.0


def um(v):
    return int(round(v / DBU))


def rect(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


class Sheet:
    """A layout; direct puts li on met1 and drops mcon, as a kit without li."""

    def __init__(self, direct=False, kit="sky130"):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.kit = kit
        self.idx = {k: self.layout.layer(*v) for k, v in LAYERS[kit].items()}
        self.alias = dict(ALIASES[kit], **({"li": "met1", "mcon": None} if direct else {}))
        self.rows = {}

    def put(self, cell, layer, shape):
        layer = self.alias.get(layer, layer)
        if layer is not None:
            cell.shapes(self.idx[layer]).insert(shape)

    def save(self, path):
        self.layout.write(path)


def spots(a, b, size, pitch, margin=0.06):
    span = b - a - 2 * margin
    n = int((span - size) / pitch + 1e-9) + 1
    start = a + (b - a - (size + (n - 1) * pitch)) / 2
    return [start + i * pitch for i in range(n)]


def row_length(left, right, fingers):
    n = fingers + left + right
    return SD * (n + 1) + GATE_L * n


def draw_row(sheet, kind="n", left=True, right=True, fingers=2):
    """Row cell at the diff's lower left corner; returns (cell, gate box in um)."""
    name = f"ROW_{kind}{int(left)}{int(right)}{fingers}"
    if name in sheet.rows:
        return sheet.rows[name]
    cell = sheet.layout.create_cell(name)
    roles = ["dummy"] * left + ["real"] * fingers + ["dummy"] * right
    n = len(roles)
    length = row_length(left, right, fingers)
    put = lambda layer, *xy: sheet.put(cell, layer, rect(*xy))

    # diffusion and implant
    put("diff", 0, 0, length, GATE_W)
    if kind in ("n", "p"):
        put("nsdm" if kind == "n" else "psdm", -0.125, -0.125, length + 0.125, GATE_W + 0.125)

    # gates and pads
    gx = [SD + j * (SD + GATE_L) for j in range(n)]
    for x in gx:
        mid = x + GATE_L / 2
        put("poly", x, -0.13, x + GATE_L, PAD_Y[0])
        put("poly", mid - 0.165, PAD_Y[0], mid + 0.165, PAD_Y[1])
        put("licon", mid - CONT / 2, 1.33, mid + CONT / 2, 1.50)
        put("li", mid - 0.165, PAD_Y[0], mid + 0.165, PAD_Y[1])

    # source and drain nets
    first_real = roles.index("real") if "real" in roles else 0
    nets = []
    for i in range(n + 1):
        by_dummy = (i > 0 and roles[i - 1] == "dummy") or (i < n and roles[i] == "dummy")
        nets.append("gnd" if by_dummy or (i - first_real) % 2 == 0 else "d")

    # S/D contacts and li strips
    for i, net in enumerate(nets):
        x = i * (SD + GATE_L)
        mid = x + SD / 2
        for y in (0.245, 0.585):
            put("licon", mid - CONT / 2, y, mid + CONT / 2, y + CONT)
        outer = (i == 0 and roles[0] == "dummy") or (i == n and roles[-1] == "dummy")
        top = PAD_Y[1] if outer else 1.05
        bottom = RAIL_Y[0] if net == "gnd" else -0.05
        put("li", mid - 0.165, bottom, mid + 0.165, top)
        if net == "d":
            put("mcon", mid - CONT / 2, 0.415, mid + CONT / 2, 0.585)
            put("met1", mid - 0.15, 0.2, mid + 0.15, 0.8)

    # gate bridge
    real = [x for x, r in zip(gx, roles) if r == "real"]
    if real:
        a, b = real[0] + GATE_L / 2, real[-1] + GATE_L / 2
        put("li", a - 0.165, PAD_Y[0], b + 0.165, PAD_Y[1])
        put("mcon", a - CONT / 2, 1.33, a + CONT / 2, 1.50)
        put("met1", a - 0.15, 1.27, a + 0.15, 1.56)

    # ground rail
    put("li", 0.06, RAIL_Y[0], length - 0.06, RAIL_Y[1])
    put("met1", 0.06, RAIL_Y[0] - 0.04, length - 0.06, RAIL_Y[1] + 0.04)
    for x in spots(0.06, length - 0.06, CONT, MCON_PITCH):
        put("mcon", x, RAIL_Y[0] + 0.08, x + CONT, RAIL_Y[0] + 0.08 + CONT)

    gates = (gx[0], 0.0, gx[-1] + GATE_L, GATE_W)
    sheet.rows[name] = (cell, gates)
    return sheet.rows[name]


def place(sheet, top, row, x, y):
    cell, gates = row
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
    return (gates[0] + x, gates[1] + y, gates[2] + x, gates[3] + y)


def hole_around(row, x, y):
    _, gates = row
    length = gates[2] + SD
    return (x + HOLE[0], y + HOLE[1], x + length + HOLE[2], y + HOLE[3])


def draw_ring(sheet, top, hole, kind="p", gap=False, bare_side=None, skip=0, met1_break=False,
              well=True):
    """Tap ring around a hole (x1, y1, x2, y2) in um; kind p = ptap, n = ntap."""
    x1, y1, x2, y2 = hole
    w = RING_W
    ox1, oy1, ox2, oy2 = x1 - w, y1 - w, x2 + w, y2 + w
    band = lambda a, b=0.0: (db.Region(rect(ox1 - a, oy1 - a, ox2 + a, oy2 + a))
                            - db.Region(rect(x1 + b, y1 + b, x2 - b, y2 - b)))
    sides = {
        "bottom": ("x", oy1 + w / 2, ox1, ox2),
        "top": ("x", oy2 - w / 2, ox1, ox2),
        "left": ("y", ox1 + w / 2, y1, y2),
        "right": ("y", ox2 - w / 2, y1, y2),
    }

    def cuts(size, pitch, side_skip):
        region = db.Region()
        for side, (axis, c, a, b) in sides.items():
            places = spots(a, b, size, pitch)
            if side == bare_side:
                continue
            if side == "top" and side_skip:
                k = len(places) // 2
                places = places[:k] + places[k + side_skip:]
            for p in places:
                box = (p, c - size / 2, p + size, c + size / 2) if axis == "x" else (
                    c - size / 2, p, c + size / 2, p + size)
                region.insert(rect(*box))
        return region

    layers = {
        "tap": band(0.0),
        "psdm" if kind == "p" else "nsdm": band(0.125, -0.125),
        "licon": cuts(CONT, LICON_PITCH, skip),
        "li": band(-0.085, 0.085),
        "mcon": cuts(CONT, MCON_PITCH, 0),
        "met1": band(-0.05, 0.05),
    }
    if kind == "n" and well:
        layers["nwell"] = band(0.3, -0.3)
    if gap:
        cut = db.Region(rect(ox2 - w - 0.1, (y1 + y2) / 2, ox2 + 0.1, (y1 + y2) / 2 + LICON_PITCH))
        for k in layers:
            layers[k] = layers[k].not_interacting(cut) if k in ("licon", "mcon") else layers[k] - cut
    if met1_break:
        cut = db.Region(rect(ox1 - 0.1, (y1 + y2) / 2, ox1 + w + 0.1, (y1 + y2) / 2 + 0.3))
        layers["met1"] = layers["met1"] - cut
        layers["li"] = layers["li"] - cut
    for k, region in layers.items():
        sheet.put(top, k, region)


def draw(folder, kit="sky130"):
    """Writes rings.gds and direct.gds (one top cell a case) and not_gds.gds; returns the gate
    places in um by file and cell."""
    os.makedirs(folder, exist_ok=True)
    places = {}
    for name, direct in (("rings.gds", False), ("direct.gds", True)):
        sheet = Sheet(direct, kit)
        places[name] = draw_cases(sheet)
        sheet.save(os.path.join(folder, name))
    with open(os.path.join(folder, "not_gds.gds"), "w") as f:
        f.write("not a layout\n")
    return places


def draw_cases(sheet):
    places = {}
    nrow = draw_row(sheet)

    def single(name, row=nrow, **ring):
        top = sheet.layout.create_cell(name)
        places[name] = [place(sheet, top, row, 0, 0)]
        draw_ring(sheet, top, hole_around(row, 0, 0), **ring)
        return top

    single("GOOD")
    single("GAP", gap=True)
    single("WRONG_TAP", kind="n")
    single("BARE_SIDE", bare_side="left")
    single("SKIP2", skip=2)
    single("SKIP3", skip=3)
    single("MET1_BREAK", met1_break=True)
    single("NO_LEFT_DUMMY", row=draw_row(sheet, left=False))
    single("NO_RIGHT_DUMMY", row=draw_row(sheet, right=False))
    single("NO_IMPLANT", row=draw_row(sheet, kind="none"))

    # two stacked rows, gate gap in um
    for name, gap, upper in (("STACK_NEAR", 7.9, nrow), ("STACK_FAR", 8.1, nrow),
                             ("STACK_UPPER_NO_RIGHT", 1.4, draw_row(sheet, right=False))):
        top = sheet.layout.create_cell(name)
        y = GATE_W + gap
        places[name] = [place(sheet, top, nrow, 0, 0), place(sheet, top, upper, 0, y)]
        x1, y1, x2, _ = hole_around(nrow, 0, 0)
        draw_ring(sheet, top, (x1, y1, x2, y + HOLE[3]))

    # two rows under one ring, 4 um apart or 9 um apart
    for name, own, space in (("BLOCK_LEFT_OWN", 0, 4.0), ("BLOCK_RIGHT_OWN", 1, 4.0),
                             ("BLOCK_NONE_OWN", None, 4.0), ("BLOCK_NONE_OWN_FAR", None, 9.0)):
        bx = row_length(1, 1, 2) + space
        top = sheet.layout.create_cell(name)
        xs = (0.0, bx)
        places[name] = [place(sheet, top, nrow, x, 0) for x in xs]
        holes = [hole_around(nrow, x, 0) for x in xs]
        if own is not None:
            draw_ring(sheet, top, holes[own])
        m = RING_W + 0.8
        draw_ring(sheet, top, (holes[0][0] - m, holes[0][1] - m, holes[1][2] + m, holes[1][3] + m))

    # pmos
    prow = draw_row(sheet, kind="p")
    for name, split in (("PMOS", False), ("PMOS_SPLIT_WELL", True)):
        top = single(name, row=prow, kind="n", well=split)
        x1, y1, x2, y2 = hole_around(prow, 0, 0)
        if split:
            sheet.put(top, "nwell", rect(-0.3, -0.3, x2 - 0.5, GATE_W + 0.3))
        else:
            sheet.put(top, "nwell", rect(x1 - RING_W - 0.3, y1 - RING_W - 0.3,
                                         x2 + RING_W + 0.3, y2 + RING_W + 0.3))

    # pmos group inside an nmos ring
    top = sheet.layout.create_cell("NMOS_RING_HOLDS_PMOS")
    px = row_length(1, 1, 2) + 4.0
    places["NMOS_RING_HOLDS_PMOS"] = [place(sheet, top, nrow, 0, 0), place(sheet, top, prow, px, 0)]
    x1, y1, x2, y2 = hole_around(prow, px, 0)
    draw_ring(sheet, top, (x1, y1, x2, y2), kind="n", well=False)
    sheet.put(top, "nwell", rect(x1 - RING_W - 0.3, y1 - RING_W - 0.3, x2 + RING_W + 0.3, y2 + RING_W + 0.3))
    m = RING_W + 0.3 + 0.8
    draw_ring(sheet, top, (HOLE[0] - m, y1 - m, x2 + m, y2 + m))

    # no gates
    top = sheet.layout.create_cell("NO_GATES")
    sheet.put(top, "diff", rect(0, 0, 2, 1))
    sheet.put(top, "nsdm", rect(-0.125, -0.125, 2.125, 1.125))
    draw_ring(sheet, top, (-0.8, -0.8, 2.8, 1.8))
    sheet.layout.create_cell("EMPTY")
    return places


def drop(sheet, top, metal, x, y):
    """Pads and cuts from a metal down to metal1, centred on (x, y)."""
    stack = METALS[sheet.kit]
    for k, layer in enumerate(stack[:stack.index(metal) + 1]):
        size = PAD if k % 2 == 0 else CUT
        sheet.put(top, layer, rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def draw_unit(sheet, top, device, x, y, contacts=True, contact_via=None):
    """One MIM unit with its lower left MIM corner at (x, y); both plates left floating."""
    _, mim, bottom, vias, top_metal = MIMS[device]
    sheet.put(top, bottom, rect(x - PLATE_OVER, y - PLATE_OVER, x + UNIT + PLATE_OVER, y + UNIT + PLATE_OVER))
    sheet.put(top, mim, rect(x, y, x + UNIT, y + UNIT))
    sheet.put(top, top_metal, rect(x + 0.1, y + 0.1, x + UNIT - 0.1, y + UNIT - 0.1))
    if contacts:
        via = contact_via or vias[0]
        for cx in (x + 0.5, x + UNIT - 0.5):
            for cy in (y + 0.5, y + UNIT - 0.5):
                sheet.put(top, via, rect(cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2))


def strap(sheet, top, metal, start, end, across):
    """A strap on one metal from a unit out to the ring, then down to metal1 on the ring."""
    (x1, y1), (x2, y2) = start, end
    if across == "x":
        box = (min(x1, x2), y1 - STRAP / 2, max(x1, x2), y1 + STRAP / 2)
    else:
        box = (x1 - STRAP / 2, min(y1, y2), x1 + STRAP / 2, max(y1, y2))
    sheet.put(top, metal, rect(*box))
    drop(sheet, top, metal, x2, y2)


def array_hole(x=0.0, y=0.0):
    span = (GRID - 1) * PITCH + UNIT
    return (x - ARRAY_CLEARANCE, y - ARRAY_CLEARANCE, x + span + ARRAY_CLEARANCE, y + span + ARRAY_CLEARANCE)


def draw_array(sheet, top, device, x=0.0, y=0.0, hole=None, gone=(), top_open=(), bottom_open=(),
               no_contacts=(), shorted=(), other_contact=(), upper=()):
    """A GRID x GRID array with every outer unit a dummy strapped to a ring around hole (by default
    array_hole); each fault names (column, row) positions from 0. Returns the MIM extent in um."""
    _, _, bottom, vias, top_metal = MIMS[device]
    x1, y1, x2, y2 = hole or array_hole(x, y)
    centre = RING_W / 2
    for i in range(GRID):
        for j in range(GRID):
            if (i, j) in gone:
                continue
            ux, uy = x + i * PITCH, y + j * PITCH
            draw_unit(sheet, top, device, ux, uy, contacts=(i, j) not in no_contacts,
                      contact_via=vias[-1] if (i, j) in other_contact else None)
            outer = i in (0, GRID - 1) or j in (0, GRID - 1)
            if not outer:
                continue

            # straps out to the nearest ring side, the bottom plate's lane first
            if i in (0, GRID - 1):
                ring = x1 - centre if i == 0 else x2 + centre
                edge = ux + UNIT / 2
                lanes = [("bottom", (edge, uy + 0.3), (ring, uy + 0.3)),
                         ("top", (edge, uy + UNIT - 0.3), (ring, uy + UNIT - 0.3))]
                across = "x"
            else:
                ring = y1 - centre if j == 0 else y2 + centre
                edge = uy + UNIT / 2
                lanes = [("bottom", (ux + 0.3, edge), (ux + 0.3, ring)),
                         ("top", (ux + UNIT - 0.3, edge), (ux + UNIT - 0.3, ring))]
                across = "y"
            for plate, start, end in lanes:
                if plate == "bottom" and (i, j) not in bottom_open:
                    strap(sheet, top, bottom, start, end, across)
                if plate == "top" and (i, j) not in top_open and (i, j) not in upper:
                    strap(sheet, top, top_metal, start, end, across)

            # the top plate strapped on the metal above it
            if (i, j) in upper:
                stack = METALS[sheet.kit]
                via, metal = stack[stack.index(top_metal) + 1:stack.index(top_metal) + 3]
                _, start, end = lanes[1]
                cx, cy = start
                sheet.put(top, via, rect(cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2))
                sheet.put(top, metal, rect(cx - PAD / 2, cy - PAD / 2, cx + PAD / 2, cy + PAD / 2))
                strap(sheet, top, metal, start, end, across)

            # a cut off the MIM that joins the bottom plate's margin to the top strap
            if (i, j) in shorted:
                _, (sx, sy), _ = lanes[1]
                if across == "x":
                    sx = ux - PLATE_OVER / 2 if i == 0 else ux + UNIT + PLATE_OVER / 2
                else:
                    sy = uy - PLATE_OVER / 2 if j == 0 else uy + UNIT + PLATE_OVER / 2
                stack = METALS[sheet.kit]
                via = stack[stack.index(bottom) + 1]
                sheet.put(top, via, rect(sx - CUT / 2, sy - CUT / 2, sx + CUT / 2, sy + CUT / 2))
    span = (GRID - 1) * PITCH + UNIT
    return (x, y, x + span, y + span)


def draw_arrays(folder, kit="sky130"):
    """Writes DEVICE.gds for every MIM device of the kit, one top cell a case, and the garbled
    files empty.gds and cut.gds; returns the MIM extents in um by file and cell."""
    os.makedirs(folder, exist_ok=True)
    places = {}
    for device, (device_kit, *_) in MIMS.items():
        if device_kit != kit:
            continue
        sheet = Sheet(kit=kit)
        name = f"{device}.gds"
        places[name] = draw_array_cases(sheet, device)
        sheet.save(os.path.join(folder, name))
        with open(os.path.join(folder, name), "rb") as f:
            whole = f.read()
    open(os.path.join(folder, "empty.gds"), "wb").close()
    with open(os.path.join(folder, "cut.gds"), "wb") as f:
        f.write(whole[:len(whole) // 2])
    return places


def draw_array_cases(sheet, device):
    places = {}
    last = GRID - 1

    def case(name, ring=True, hole=None, **faults):
        top = sheet.layout.create_cell(name)
        places[name] = [draw_array(sheet, top, device, hole=hole, **faults)]
        if ring:
            draw_ring(sheet, top, hole or array_hole(), **(ring if isinstance(ring, dict) else {}))
        return top

    case("CLEAN")
    case("NO_LEFT", gone=[(0, 2)])
    case("NO_RIGHT", gone=[(last, 1)])
    case("NO_BOTTOM", gone=[(2, 0)])
    case("NO_TOP", gone=[(1, last)])
    case("NO_CORNER", gone=[(0, 0)])
    case("TOP_OPEN", top_open=[(0, 1)])
    case("TOP_NO_CONTACT", no_contacts=[(last, 2)])
    case("BOTTOM_OPEN", bottom_open=[(2, last)])
    case("BOTH_OPEN", top_open=[(1, 0)], bottom_open=[(1, 0)])
    case("SHORTED", bottom_open=[(0, 2)], shorted=[(0, 2)])
    case("OTHER_CONTACT", bottom_open=[(last, 1)], other_contact=[(last, 1)])
    stack = METALS[sheet.kit]
    if stack.index(MIMS[device][4]) + 2 < len(stack):
        case("TOP_THROUGH_UPPER", upper=[(0, 1), (2, last)])
    case("RING_GAP", ring={"gap": True})
    case("RING_MET1_BREAK", ring={"met1_break": True})
    case("NTAP_RING", ring={"kind": "n", "well": False})
    case("NO_RING", ring=False)

    # a MOS row in its own ring beside the array, and both in a block ring
    row = draw_row(sheet)
    for name, gap, block in (("MIXED", False, False), ("MIXED_ARRAY_GAP", True, False),
                             ("MIXED_IN_BLOCK_RING", False, True)):
        top = case(name, ring={"gap": gap})
        x = array_hole()[2] + RING_W + 2.0 - HOLE[0]
        places[name].append(place(sheet, top, row, x, 0))
        draw_ring(sheet, top, hole_around(row, x, 0))
        if block:
            x1, y1, _, y2 = array_hole()
            m = RING_W + 1.0
            draw_ring(sheet, top, (x1 - m, y1 - m, hole_around(row, x, 0)[2] + m, y2 + m))

    # the same row with its own ring inside the array's ring
    x1, y1, x2, y2 = array_hole()
    x = x2 + RING_W + 1.0 - HOLE[0]
    row_hole = hole_around(row, x, 0)
    top = case("ROW_IN_ARRAY_RING", hole=(x1, y1, row_hole[2] + RING_W + 1.0, y2))
    places["ROW_IN_ARRAY_RING"].append(place(sheet, top, row, x, 0))
    draw_ring(sheet, top, row_hole)

    # a row under the array, in its own ring, with the ring cut, with no ring, and under an array
    # with a dummy gone
    under = (6.5, 6.3)
    for name, ring, gone in (("ARRAY_OVER_ROW", {}, ()), ("ARRAY_OVER_ROW_RING_GAP", {"gap": True}, ()),
                             ("ARRAY_OVER_BARE_ROW", None, ()), ("ARRAY_OVER_ROW_NO_DUMMY", {}, [(0, 2)])):
        top = case(name, gone=gone)
        places[name].append(place(sheet, top, row, *under))
        if ring is not None:
            draw_ring(sheet, top, hole_around(row, *under), **ring)
    return places


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: draw_rings.py FOLDER [sky130|sg13g2]")
    draw(*sys.argv[1:])
    draw_arrays(*sys.argv[1:])
