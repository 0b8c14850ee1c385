"""Layout of gate rows inside one guard ring, shared by the primitives and the sub-cells of blocks."""

from dataclasses import dataclass

import tempfile

import klayout.db as kdb

from .. import kits
from ..draw import magic
from . import units

SKIP = {"checkpaint", "error_p", "error_s", "error_ps", "labels", "nwell"}


@dataclass
class Unit:
    """Geometry of one drawn unit in nm, relative to the point it is drawn at."""

    bbox: kdb.Box
    cell: kdb.Box
    diff: kdb.Box
    gate: kdb.Box
    source: kdb.Box
    drain: kdb.Box


@dataclass(frozen=True)
class Piece:
    """One diffusion strip with its gates in series on one gate net.

    nets names the strip's nodes from left to right, one more than the gates; None leaves a node
    between two series gates without a contact. label names the device or half it belongs to."""

    label: str
    width: float
    lengths: tuple
    nets: tuple
    gate: str
    names: tuple = ()

    def __post_init__(self):
        if len(self.nets) != len(self.lengths) + 1 or self.nets[0] is None or self.nets[-1] is None:
            raise ValueError(f"piece {self.label}: {len(self.lengths)} gates need {len(self.lengths) + 1} nets, "
                             "contacted at both ends")

    @property
    def gate_area(self):
        return self.width * sum(self.lengths)


# own strips of gates in series (sky130 Magic types), in nm: the generator's unit keeps 0.06 um of
# diffusion each side of its 0.17 um contacts; series gates sit 0.25 um apart with no contact between them.
# The poly contact keeps the 0.235 um that a P diffusion needs (licon.9 with psdm.5a) on both polarities.
STRIP = {"end": 290, "cont_in": 60, "cont": 170, "series_gap": 250, "endcap": 130, "bar_low": 100,
         "bar_high": 485, "pc_low": 235, "pc_high": 405, "pc_inset": 80, "li_over": 80, "m1_over": 30}

# The terms of a strip's extent on each kit, in nm. On ihp-sg13g2 they come from the kit's design rules
# and agree with its generator's thick-oxide unit: the contacted end 0.34 um (Cnt.c 0.07, Cnt.a 0.16 and
# Cnt.f 0.11), a contact between gates 0.11 um from each (Cnt.f), series gates 0.18 um apart (Gat.b), the
# endcap 0.18 um (Gat.c) and the gate contact 0.37 um above the diffusion, as on the unit. The area model
# prices strips on that kit with them; the drawer does not draw strips there yet.
STRIP_SIZES = {"sky130": STRIP,
               "sg13g2": {"end": 340, "cont_in": 110, "cont": 160, "series_gap": 180, "endcap": 180,
                          "bar_high": 370}}


def strip_sizes(probes):
    """The strip terms of the kit that probes measures units of."""
    return STRIP_SIZES[probes.kit.NAME]


def unit_params(kit, width, length):
    params = {"w": f"{width:g}", "l": f"{length:g}", "nf": 1, "guard": 0, "topc": 1, "botc": 0,
              "full_metal": 1}
    params.update(kit.UNIT_PARAMS)
    return params


def probe(kit, device, width, length, folder):
    """Draws one unit alone and reads back where its diffusion and metal strips lie."""
    layers = magic.probe(kit, device.generator, unit_params(kit, width, length), folder, "probe_unit")
    everything = kdb.Region()
    cell = kdb.Region()
    diff = kdb.Region()
    for layer, region in layers.items():
        if layer not in SKIP:
            everything += region
        if not layer.startswith(("checkpaint", "error")):
            cell += region
        if "diff" in layer or layer.endswith(("mos", "moslvt", "fet")):
            diff += region
    metal1 = kdb.Region()
    for layer in kit.METAL1_TYPES:
        metal1 += layers.get(layer, kdb.Region())
    strips = sorted((p.bbox() for p in metal1.merged().each()), key=lambda b: b.top)
    if len(strips) != 3:
        raise magic.MagicError(f"unit of {device.name} has {len(strips)} metal1 strips, expected 3")
    gate = strips[-1]
    source, drain = sorted(strips[:2], key=lambda b: b.left)
    return Unit(everything.bbox(), cell.bbox(), diff.bbox(), gate, source, drain)


def _centre(box):
    return (box.left + box.right) // 2


def snap(value):
    """Down to the 5 nm grid."""
    return value - value % magic.NM


def nm(value):
    return int(round(value * 1000))


class Probes:
    """Generator units once per size: from the kit's unit table, or measured by a probe in folder (in a
    scratch folder when folder is None) where the table cannot give the size."""

    def __init__(self, kit, device, folder):
        self.kit, self.device, self.folder = kit, device, folder
        self.found = {}

    def __call__(self, width, length):
        key = (width, length)
        if key not in self.found:
            unit = units.transistor(self.kit, self.device, width, length)
            if unit is None and self.folder is None:
                with tempfile.TemporaryDirectory(prefix="gold-tile-") as folder:
                    unit = probe(self.kit, self.device, width, length, folder)
            elif unit is None:
                unit = probe(self.kit, self.device, width, length, self.folder)
            self.found[key] = unit
        return self.found[key]


def strip_length(piece, sizes=STRIP):
    """Diffusion length of a strip of series gates, in nm."""
    return 2 * sizes["end"] + sum(nm(v) for v in piece.lengths) + sum(strip_gaps(piece, sizes))


def piece_length(piece, probes):
    """Drawn length of a piece along its row, in nm."""
    if len(piece.lengths) == 1:
        return probes(piece.width, piece.lengths[0]).bbox.width()
    return strip_length(piece, strip_sizes(probes))


def strip_gaps(piece, sizes=STRIP):
    """Diffusion between neighbouring gates of a strip: a contacted node needs room for its contact."""
    contacted = 2 * sizes["cont_in"] + sizes["cont"]
    return [sizes["series_gap"] if net is None else contacted for net in piece.nets[1:-1]]


def piece_top(piece, probes):
    """Height of a piece's drawing above its diffusion's top edge, in nm."""
    if len(piece.lengths) == 1:
        unit = probes(piece.width, piece.lengths[0])
        return unit.bbox.top - unit.diff.top
    return strip_sizes(probes)["bar_high"]


def piece_bottom(piece, probes):
    """Depth of a piece's drawing under its diffusion's bottom edge, in nm."""
    if len(piece.lengths) == 1:
        unit = probes(piece.width, piece.lengths[0])
        return unit.diff.bottom - unit.bbox.bottom
    return strip_sizes(probes)["endcap"]


def gate_places(piece, probes, x, diff_bottom):
    """(name, gate area in um2, gate box in nm) of every gate of a piece drawn at (x, diff_bottom)."""
    top = diff_bottom + nm(piece.width)
    names = piece.names or (piece.label,) * len(piece.lengths)
    if len(piece.lengths) == 1:
        unit = probes(piece.width, piece.lengths[0])
        centre = x - unit.bbox.left + (unit.source.right + unit.drain.left) // 2
        half = nm(piece.lengths[0]) // 2
        return [(names[0], piece.gate_area, kdb.Box(centre - half, diff_bottom, centre + half, top))]
    places = []
    sizes = strip_sizes(probes)
    gx = x + sizes["end"]
    for name, value, gap in zip(names, piece.lengths, strip_gaps(piece, sizes) + [0]):
        places.append((name, piece.width * value, kdb.Box(gx, diff_bottom, gx + nm(value), top)))
        gx += nm(value) + gap
    return places


class Pins:
    """Where each net meets metal1 in a row: contact strips and gate stubs, for the vias to the tracks."""

    def __init__(self):
        self.strips = []  # (net, x0, x1, y_low, y_high)
        self.stubs = []   # (net, x0, x1, y_high)


def draw_unit(script, kit, device, piece, probes, x, diff_bottom, pins, name):
    """A single gate from the kit's generator, its diffusion's lower left corner at (x, diff_bottom)."""
    unit = probes(piece.width, piece.lengths[0])
    ox, oy = x - unit.bbox.left, diff_bottom - unit.diff.bottom
    script.device(device.generator, unit_params(kit, piece.width, piece.lengths[0]), ox, oy,
                  (unit.cell.left, unit.cell.bottom), name)
    left, right = piece.nets
    source, drain, gate = unit.source.moved(ox, oy), unit.drain.moved(ox, oy), unit.gate.moved(ox, oy)
    if left == right == piece.gate:
        # a dummy: its gate strip joins both contact strips, and one via takes all three to the track
        script.paint(kit.MAGIC["met1"], source.left, source.top - 100, drain.right, gate.top)
        pins.strips.append((left, source.left, source.right, source.bottom, source.top))
    else:
        for strip, net in ((source, left), (drain, right)):
            pins.strips.append((net, strip.left, strip.right, strip.bottom, strip.top))
        width = min(gate.width(), kit.RULES["via1"] + 2 * kit.VIA_GROW["via1"]["met1"][0])
        centre = snap(_centre(gate))
        pins.stubs.append((piece.gate, centre - width // 2, centre + width // 2, gate.top))


def draw_strip(script, kit, device, piece, x, diff_bottom, pins):
    """Gates in series in one diffusion, from the kit's own Magic types, joined by one poly bar on top."""
    types = getattr(kit, "STRIP_TYPES", {})
    if device.name not in types:
        raise kits.UsageError(f"gates in series in one diffusion are not drawn for {device.name} on kit "
                              f"{kit.NAME} yet")
    fet, diff, contact = types[device.name]
    s = STRIP
    width = nm(piece.width)
    top = diff_bottom + width
    length = strip_length(piece)
    script.paint(diff, x, diff_bottom, x + length, top)

    # gates and the poly bar above them
    gates = []
    gx = x + s["end"]
    for value, gap in zip(piece.lengths, strip_gaps(piece) + [0]):
        gates.append((gx, gx + nm(value)))
        gx += nm(value) + gap
    for g0, g1 in gates:
        script.paint(fet, g0, diff_bottom, g1, top)
        script.paint("poly", g0, diff_bottom - s["endcap"], g1, diff_bottom)
        script.paint("poly", g0, top, g1, top + s["bar_high"])
    first, last = gates[0][0], gates[-1][1]
    script.paint("poly", first, top + s["bar_low"], last, top + s["bar_high"])
    pc0, pc1 = first + s["pc_inset"], last - s["pc_inset"]
    script.paint("polycont", pc0, top + s["pc_low"], pc1, top + s["pc_high"])
    script.paint("locali", first, top + s["pc_low"], last, top + s["pc_high"])
    script.paint("viali", pc0, top + s["pc_low"], pc1, top + s["pc_high"])
    m1 = s["m1_over"]
    bar = kdb.Box(first + 20, top + s["pc_low"] - m1, last - 20, top + s["pc_high"] + m1)
    script.paint(kit.MAGIC["met1"], bar.left, bar.bottom, bar.right, bar.top)

    # contacts at the ends and wherever a node between series gates is named
    places = [x + s["cont_in"]] + [g1 + s["cont_in"] for g0, g1 in gates[:-1]]
    places.append(x + length - s["cont_in"] - s["cont"])
    for net, c0 in zip(piece.nets, places):
        if net is None:
            continue
        c1 = c0 + s["cont"]
        script.paint(contact, c0, diff_bottom + s["cont_in"], c1, top - s["cont_in"])
        script.paint("locali", c0, diff_bottom + s["cont_in"] - s["li_over"], c1, top - s["cont_in"] + s["li_over"])
        script.paint("viali", c0, diff_bottom + s["cont_in"], c1, top - s["cont_in"])
        strip = (c0 - m1, c1 + m1, diff_bottom, top)
        script.paint(kit.MAGIC["met1"], strip[0], strip[2], strip[1], strip[3])
        pins.strips.append((net,) + strip)

    # the gate's stub lands on the longest gate
    g0, g1 = max(gates, key=lambda g: g[1] - g[0])
    half = (kit.RULES["via1"] + 2 * kit.VIA_GROW["via1"]["met1"][0]) // 2
    centre = snap((g0 + g1) // 2)
    pins.stubs.append((piece.gate, centre - half, centre + half, bar.bottom))


@dataclass
class RowShape:
    """Heights of one row in nm, and its nets in track order from the top."""

    depth: int
    width: int
    least: int
    above: int
    order: list

    @property
    def height(self):
        return self.depth + self.width + self.above


def row_shape(row, probes, rules, body):
    """Gate nets take the upper tracks and the body net the lowest. Tracks hang from the diffusion's
    top edge of the narrowest run, and a row too low for them grows down."""
    pieces = [p for run in row for p in run]
    widths = {nm(p.width) for p in pieces}
    nets = sorted({n for p in pieces for n in p.nets if n is not None} | {p.gate for p in pieces}, key=str)
    order = [n for n in nets if any(p.gate == n for p in pieces) and n != body]
    order += [n for n in nets if n not in order and n != body] + ([body] if body in nets else [])
    below = max(piece_bottom(p, probes) for p in pieces)
    depth = max(below, len(order) * rules["track_pitch_over"] - min(widths))
    return RowShape(depth, max(widths), min(widths), max(piece_top(p, probes) for p in pieces), order)


def rows_height(rows, probes, rules, body):
    """Height in nm of rows drawn one over another."""
    return sum(row_shape(r, probes, rules, body).height for r in rows) + rules["row_gap"] * (len(rows) - 1)


@dataclass
class Drawn:
    """What a group's drawing leaves for the caller: its ring box, tracks and gate places."""

    outer: kdb.Box
    tracks: dict       # net -> [(x0, x1, y)] of its met2 tracks
    gates: list        # (name, gate area in um2, gate box in nm) of every gate
    ports: dict        # net -> box of its label on met2


def group(script, kit, device, rows, body, ring, origin=(0, 0), probes=None, folder=".", links=(),
          link_x=None, extent=None):
    """Rows of pieces in one ring of type ring on net body, drawn into script from origin (lower left
    of the rows, inside the ring). Every row is a list of runs, every run a list of pieces of one width.

    Each row has its own met2 tracks over its gates, contacts and gate stubs reach them through via1, and
    the tracks of a net in several rows meet on a metal1 jog left of the rows. The tracks of nets in
    links cross the ring on metal2 and end on a via1 at x = link_x[net] outside it, where the caller
    joins them on metal1, so they need no jog. extent (left, right) widens the ring's inside to line up
    with other rings."""
    rules = kit.RULES
    probes = probes or Probes(kit, device, folder)
    gap, pitch, bus_w = rules["unit_gap"], rules["track_pitch_over"], rules["track_width_over"]
    via1 = rules["via1"]
    ox, oy = origin

    # rows from the bottom up, each as tall as its pieces or its tracks need
    pins_all = []
    gates = []
    y = oy
    span = 0
    for row in rows:
        shape = row_shape(row, probes, rules, body)
        diff_bottom = y + shape.depth
        track_top = diff_bottom + shape.least - pitch // 2
        track_y = {net: track_top - i * pitch for i, net in enumerate(shape.order)}
        pins = Pins()
        x = ox
        for run in row:
            for piece in run:
                run_bottom = diff_bottom
                if len(piece.lengths) == 1:
                    script.cells += 1
                    draw_unit(script, kit, device, piece, probes, x, run_bottom, pins, f"u{script.cells}")
                else:
                    draw_strip(script, kit, device, piece, x, run_bottom, pins)
                if piece.label != "D":
                    gates += gate_places(piece, probes, x, run_bottom)
                x += piece_length(piece, probes) + gap
            x += gap
        span = max(span, x - 2 * gap - ox)
        pins_all.append((pins, track_y))
        y = diff_bottom + shape.width + shape.above + rules["row_gap"]
    height = y - rules["row_gap"] - oy

    # vias from contacts and stubs down or up to the tracks
    spans = {}
    for pins, track_y in pins_all:
        for net, x0, x1, y0, y1 in pins.strips:
            yc = track_y[net]
            if not y0 + via1 // 2 <= yc <= y1 - via1 // 2:
                script.paint(kit.MAGIC["met1"], x0, min(y0, yc - via1 // 2 - 60), x1, max(y1, yc + via1 // 2 + 60))
            script.via("via1", (x0 + x1) // 2, yc)
            spans.setdefault((net, yc), []).append((x0 + x1) // 2)
        for net, x0, x1, y1 in pins.stubs:
            yc = track_y[net]
            script.paint(kit.MAGIC["met1"], x0, yc - via1 // 2 - 60, x1, y1)
            script.via("via1", (x0 + x1) // 2, yc)
            spans.setdefault((net, yc), []).append((x0 + x1) // 2)

    # metal1 jogs left of the rows join the tracks of one net, except the body net, which the ring joins,
    # and the linked nets, whose column outside the ring joins them
    rows_of_net = {}
    for net, yc in spans:
        rows_of_net.setdefault(net, []).append(yc)
    jogged = [net for net in sorted(rows_of_net, key=str) if len(rows_of_net[net]) > 1 and net != body
              and net not in links]
    jog_pitch = rules["bus_pitch"]
    jog_x = {net: ox - (i + 1) * jog_pitch for i, net in enumerate(jogged)}
    left = min([ox] + [x - via1 for x in jog_x.values()])
    link_x = link_x or {}
    right = ox + span
    if extent:
        left, right = min(left, extent[0]), max(right, extent[1])

    # ring
    clear, ring_w = rules["ring_clearance"], rules["ring_width"]
    inner = kdb.Box(left - clear, oy - clear, right + clear, oy + height + clear)
    outer = inner.enlarged(ring_w, ring_w)
    sides = [kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
             kdb.Box(outer.left, inner.top, outer.right, outer.top),
             kdb.Box(outer.left, outer.bottom, inner.left, outer.top),
             kdb.Box(inner.right, outer.bottom, outer.right, outer.top)]
    if device.polarity == "p":
        grow = rules["nwell_over_tap"]
        nwell = outer.enlarged(grow, grow)
        script.paint(kit.MAGIC["nwell"], nwell.left, nwell.bottom, nwell.right, nwell.top)
    half_c = rules["ring_cont"] // 2
    for side in sides:
        script.paint(kit.MAGIC["tap"][ring], side.left, side.bottom, side.right, side.top)
        core = side.enlarged(-(ring_w // 2 - half_c), -(ring_w // 2 - half_c))
        script.paint(kit.MAGIC["tapcont"][ring], core.left, core.bottom, core.right, core.top)
        if kit.MAGIC.get("li"):
            script.paint(kit.MAGIC["li"], side.left, side.bottom, side.right, side.top)
            script.paint(kit.MAGIC["mcon"], core.left, core.bottom, core.right, core.top)
        script.paint(kit.MAGIC["met1"], side.left, side.bottom, side.right, side.top)
    ring_x = (outer.left + ring_w // 2, outer.right - ring_w // 2)

    # tracks, their jogs, links and ties to the ring
    found = {}
    for (net, yc), xs in sorted(spans.items(), key=lambda item: (str(item[0][0]), item[0][1])):
        x_lo, x_hi = min(xs) - via1 // 2 - 60, max(xs) + via1 // 2 + 60
        if net in jog_x:
            x_lo = min(x_lo, jog_x[net] - via1 // 2 - 60)
            script.via("via1", jog_x[net], yc)
        if net == body:
            x_lo, x_hi = ring_x[0] - via1 // 2, ring_x[1] + via1 // 2
            script.via("via1", ring_x[0], yc)
            script.via("via1", ring_x[1], yc)
        if net in link_x and net in links:
            x_lo = min(x_lo, link_x[net] - via1 // 2 - 60)
            x_hi = max(x_hi, link_x[net] + via1 // 2 + 60)
            script.via("via1", link_x[net], yc)
        script.paint(kit.MAGIC["met2"], x_lo, yc - bus_w // 2, x_hi, yc + bus_w // 2)
        found.setdefault(net, []).append((x_lo, x_hi, yc))
    for net, x in jog_x.items():
        ys = rows_of_net[net]
        script.paint(kit.MAGIC["met1"], x - via1 // 2, min(ys) - via1 // 2 - 60, x + via1 // 2,
                     max(ys) + via1 // 2 + 60)

    side = sides[0]
    ports = {body: kdb.Box(side.left + ring_w, side.bottom, side.left + 2 * ring_w, side.top)}
    for net, places in found.items():
        if net != body:
            yc = min(places, key=lambda p: p[2])[2]
            xs = sorted(spans[(net, yc)])
            ports[net] = kdb.Box(xs[0] - via1 // 2, yc - bus_w // 2, xs[0] + via1 // 2, yc + bus_w // 2)
    return Drawn(outer, found, gates, ports)


def label_ports(script, kit, drawn, order, body):
    """Ports on metal in the top cell: every net on its met2 track, the body net on the ring's metal1."""
    for index, net in enumerate(order, start=1):
        box = drawn.ports[net]
        layer = kit.MAGIC["met1"] if net == body else kit.MAGIC["met2"]
        script.port(net, layer, box.left, box.bottom, box.right, box.top, index)


def unit_pieces(row, nets, width, length, dummy_length):
    """Pieces of a primitive's row of labels: each unit one gate, source left, its dummies of least length."""
    pieces = []
    for label in row:
        n = nets[label]
        pieces.append(Piece(label, width, (dummy_length if label == "D" else length,), (n["s"], n["d"]), n["g"]))
    return pieces


def layout(kit, device, width, length, rows, nets, body, ring, cell, folder):
    """Tcl for rows of units (labels -> {'d','g','s'} nets) in one ring of type ring on net body."""
    script = magic.Script(kit, cell)
    pieces = [[unit_pieces(row, nets, width, length, device.lmin)] for row in rows]
    drawn = group(script, kit, device, pieces, body, ring, folder=folder)
    ports = [net for net in sorted(drawn.tracks, key=str) if net != body] + [body]
    label_ports(script, kit, drawn, ports, body)
    return script, drawn.outer
