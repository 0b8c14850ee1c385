"""Draws layouts for the ring and dummy check into a folder, on the layers of either kit."""

import os
import sys

import klayout.db as db

DBU = 0.001
# layer tables written out here, apart from the kit modules, so that a wrong number there shows
LAYERS = {
    "sky130": {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
               "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "nsdm": (93, 44), "psdm": (94, 20)},
    "sg13g2": {"nwell": (31, 0), "diff": (1, 0), "poly": (5, 0), "licon": (6, 0), "met1": (8, 0),
               "nsdm": (7, 0), "psdm": (14, 0)},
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


def um(v):
    return int(round(v / DBU))


def rect(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


class Sheet:
    """A layout; direct puts li on met1 and drops mcon, as a kit without li."""

    def __init__(self, direct=False, kit="sky130"):
        self.layout = db.Layout()
        self.layout.dbu = DBU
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


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: draw_rings.py FOLDER [sky130|sg13g2]")
    draw(*sys.argv[1:])
