"""Layout of unit rows inside one guard ring, shared by the mirror and the pair."""

from dataclasses import dataclass

import klayout.db as kdb

from ..draw import magic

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


def layout(kit, device, width, length, rows, nets, body, ring, cell, folder):
    """Tcl for rows of units (labels -> {'d','g','s'} nets) in one ring of type ring on net body."""
    rules = kit.RULES
    unit = probe(kit, device, width, length, folder)
    pitch = unit.bbox.width() + rules["unit_gap"]
    bus_pitch, bus_w = rules["bus_pitch"], rules["bus_width"]
    via1, via2 = rules["via1"], rules["via2"]
    script = magic.Script(kit, cell)

    # rows, each with its drain and source buses below and gate buses above
    buses = {}
    drops = []
    y = 0
    row_span = max(len(r) for r in rows) * pitch
    for row in rows:
        bottom = sorted({nets[u][t] for u in row for t in "sd"}, key=str)
        top = sorted({nets[u]["g"] for u in row}, key=str)
        bus_y = {net: y + i * bus_pitch + bus_w // 2 for i, net in enumerate(bottom)}
        dev_y = y + len(bottom) * bus_pitch + rules["row_gap"] - unit.diff.bottom
        gate_top = dev_y + unit.gate.top
        top_y = {net: gate_top + rules["row_gap"] + i * bus_pitch + bus_w // 2 for i, net in enumerate(top)}
        for mapping in (bus_y, top_y):
            for net, yc in mapping.items():
                buses.setdefault(net, []).append(yc)
        x0 = (row_span - len(row) * pitch) // 2 + pitch // 2
        for i, label in enumerate(row):
            x = x0 + i * pitch
            script.device(device.generator, unit_params(kit, width, length), x, dev_y,
                          (unit.cell.left, unit.cell.bottom), f"u{len(drops) // 3}")
            for strip, terminal in ((unit.source, "s"), (unit.drain, "d")):
                yc = bus_y[nets[label][terminal]]
                script.paint(kit.MAGIC["met1"], x + strip.left, yc - via1 // 2, x + strip.right,
                             dev_y + strip.bottom)
                drops.append((x + _centre(strip), yc))
            yc = top_y[nets[label]["g"]]
            script.paint(kit.MAGIC["met1"], x + unit.gate.left, dev_y + unit.gate.bottom,
                         x + unit.gate.right, yc + via1 // 2)
            drops.append((x + _centre(unit.gate), yc))
        y = max(top_y.values()) + bus_w // 2 + rules["row_gap"]
    height = y - rules["row_gap"]

    # jogs on metal3 join the buses of one net, except the body net, which the ring joins
    jogged = [net for net in sorted(buses, key=str) if len(buses[net]) > 1 and net != body]
    jog_x = {net: -(i + 1) * bus_pitch for i, net in enumerate(jogged)}
    left = min([0] + [x - bus_w // 2 for x in jog_x.values()])
    right = row_span

    # ring
    clear, ring_w = rules["ring_clearance"], rules["ring_width"]
    inner = kdb.Box(left - clear, -clear, right + clear, height + clear)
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

    # buses, their vias, jogs and ties to the ring
    for net, ys in sorted(buses.items(), key=lambda item: str(item[0])):
        for yc in ys:
            xs = [x for x, yd in drops if yd == yc]
            x_lo, x_hi = min(xs) - via1 // 2, max(xs) + via1 // 2
            if net in jog_x:
                x_lo = min(x_lo, jog_x[net] - via2 // 2)
                script.via("via2", jog_x[net], yc)
            if net == body:
                x_lo, x_hi = ring_x[0] - via1 // 2, ring_x[1] + via1 // 2
                script.via("via1", ring_x[0], yc)
                script.via("via1", ring_x[1], yc)
            script.paint(kit.MAGIC["met2"], x_lo, yc - bus_w // 2, x_hi, yc + bus_w // 2)
        if net in jog_x:
            half = rules["met3_width"] // 2
            script.paint(kit.MAGIC["met3"], jog_x[net] - half, min(ys) - via2 // 2, jog_x[net] + half,
                         max(ys) + via2 // 2)
    for x, yc in drops:
        script.via("via1", x, yc)

    # ports on metal in the top cell
    ports = [net for net in sorted(buses, key=str) if net != body]
    for index, net in enumerate(ports, start=1):
        yc = buses[net][0]
        xs = [x for x, yd in drops if yd == yc]
        script.port(net, kit.MAGIC["met2"], min(xs) - via1 // 2, yc - bus_w // 2,
                    min(xs) + via1 // 2, yc + bus_w // 2, index)
    bottom_side = sides[0]
    script.port(body, kit.MAGIC["met1"], bottom_side.left + ring_w, bottom_side.bottom,
                bottom_side.left + 2 * ring_w, bottom_side.top, len(ports) + 1)
    return script, outer
