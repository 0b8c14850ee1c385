"""An lpf2 MIM array with the transistor sub-cells that the floorplan stands under it, as one cell of its own."""

import json
import os
import shutil
import tempfile

import klayout.db as db

from ... import kits
from ...draw import magic

# the MIM of cap_mim_m3_2 and the label and pin purposes of Magic's GDS, sky130
MIM_LAYER = (97, 44)
LABEL, PIN = 5, 16

# Magic's grid, nm
GRID = 5


def name_of(array):
    """lpf2_c1 -> lpf2_o1."""
    stem, node = array.rsplit("_c", 1)
    return f"{stem}_o{node}"


def prefix(cell):
    """The net prefix of a sub-cell under an array: lpf2_bias -> bias."""
    return cell.split("_", 1)[1]


def snap(value):
    return int(round(value / GRID)) * GRID


def read(path):
    layout = db.Layout()
    layout.read(path)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise ValueError(f"{path} holds {len(tops)} top cells, expected one")
    return layout, tops[0]


def labels(layout, cell):
    """(net, layer, text place, pin box) of every port label in a cell's own shapes."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABEL:
            continue
        pin = layout.find_layer(info.layer, PIN)
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            boxes = [s.bbox() for s in cell.shapes(pin).each() if pin is not None and s.bbox().contains(point)] \
                if pin is not None else []
            box = boxes[0] if boxes else db.Box(point.x - 50, point.y - 50, point.x + 50, point.y + 50)
            found.append((shape.text.string, info.layer, point, box))
    return found


TIE = "lpf2_vss_tie"


def tie_script(kit):
    """A stack from a ptap ring's metal1 down through via1 and via2 to the shield on metal3, the upper via
    one step below the lower so that the stack leaves the ring outward."""
    rules = kit.RULES
    step = (rules["via1"] + rules["via2"]) // 2 + rules["via_space"]
    script = magic.Script(kit, TIE)
    script.via("via1", 0, 0)
    script.via("via2", 0, -step)
    half = rules["via2"] // 2 + kit.VIA_GROW["via2"]["met2"][1]
    grow = kit.VIA_GROW["via1"]["met2"]
    script.paint(kit.MAGIC["met2"], -rules["via1"] // 2 - grow[0], -step - half, rules["via1"] // 2 + grow[0], 0)
    return script


def via_script(kit, kind):
    """A single via of a kind (lpf2_via1 ...) with the kit's enclosures about its origin."""
    script = magic.Script(kit, f"lpf2_{kind}")
    script.via(kind, 0, 0)
    return script


def drawn_cells(kit, scripts):
    """Cells drawn by Magic in one run and read back: {cell: (layout, cell)}."""
    work = tempfile.mkdtemp(prefix="gold-tile-")
    try:
        lines = []
        for script in scripts:
            lines += script.finish(lef=False).splitlines()[:-1]
        with open(os.path.join(work, "lpf2_parts.tcl"), "w") as handle:
            handle.write("\n".join(lines + ["quit -noprompt"]) + "\n")
        magic.run(kit, "lpf2_parts.tcl", work)
        return {script.cell: read(os.path.join(work, f"{script.cell}.gds")) for script in scripts}
    finally:
        shutil.rmtree(work, ignore_errors=True)


def ptap_rings(layout, cell, kit):
    """Boxes of the joined ptap rings of a cell (tap under psdm), in its own coordinates."""
    tap = layout.find_layer(*kit.GDS["tap"])
    psdm = layout.find_layer(*kit.GDS["psdm"])
    if tap is None or psdm is None:
        return []
    region = db.Region(cell.begin_shapes_rec(tap)) & db.Region(cell.begin_shapes_rec(psdm))
    return [polygon.bbox() for polygon in region.merged().each() if polygon.holes()]


def mim_extent(layout, cell):
    index = layout.find_layer(*MIM_LAYER)
    region = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
    if region.is_empty():
        raise ValueError(f"{cell.name} holds no MIM on {MIM_LAYER[0]}/{MIM_LAYER[1]}")
    return region.bbox()


def places(array_box, extent, boxes, gaps, side=0.0):
    """Lower left corners in nm of cells stacked in the MIM extent, each centred on its axis over its gap
    (um), relative to the array's lower left, with room for a side channel (um) each side; ValueError
    where the stack does not fit."""
    total = sum(b.height() for b in boxes) + sum(int(round(g * 1000)) for g in gaps)
    if total > extent.height() or any(b.width() + 2 * side * 1000 > extent.width() for b in boxes):
        raise ValueError(f"the cells under the array need {total / 1000:.2f} um of its {extent.height() / 1000:.2f} "
                         "um of MIM extent, or are wider than it")
    axis = (extent.left + extent.right) / 2
    level = extent.bottom + (extent.height() - total) / 2
    out = []
    for box, gap in zip(boxes, gaps):
        level += gap * 1000
        out.append((snap(axis - box.width() / 2) - array_box.left, snap(level) - array_box.bottom))
        level += box.height()
    return out


# metal2 of an escape, its spacing to other metal2, and the step of the search for a free level
ESCAPE_WIDTH, METAL2_SPACE, LEVEL_STEP = 320, 140, 50


def escape(layout, top, kit, net, layer, point, edges, via, sides, cell_box, dogleg=True):
    """Takes a port of a cell under the array out to the overlay's edge on metal2: a track (metal2) along
    its own level, a ring (metal1) through a via1 on its side at the nearest level whose way out is free.
    Returns the label's place and pin box at the edge, or None where no way is free."""
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(*kit.GDS["met2"]))).merged()
    metal1 = db.Region(top.begin_shapes_rec(layout.layer(*kit.GDS["met1"]))).merged()
    half = ESCAPE_WIDTH // 2
    if layer == kit.GDS["met2"][0]:
        own = [p for p in metal2.each() if p.inside(point) or p.bbox().contains(point)]
        if not own:
            raise ValueError(f"{net}: no metal2 under its label at {point}")
        others = metal2 - db.Region(own[0])
        for side in sides if not dogleg else []:
            edge = edges.left if side == "left" else edges.right
            band = db.Box(min(point.x, edge), point.y - half, max(point.x, edge), point.y + half)
            if (others & db.Region(band).sized(METAL2_SPACE)).is_empty():
                top.shapes(layout.layer(*kit.GDS["met2"])).insert(band)
                return exit_label(edge, point.y, side, half)

        # a dogleg down to metal1 in the side channel, to a level whose way out is free
        for side in sides if dogleg else []:
            edge = edges.left if side == "left" else edges.right
            x = (cell_box.left + edge) // 2 if side == "left" else (cell_box.right + edge) // 2
            x = snap(x)
            first = db.Box(min(point.x, x), point.y - half, max(point.x, x), point.y + half)
            if not (others & db.Region(first).sized(METAL2_SPACE)).is_empty():
                continue
            pad1 = via.bbox()
            for shift in sorted(range(-5000, 5001, LEVEL_STEP), key=abs):
                y = point.y + shift
                if abs(shift) < 2 * ESCAPE_WIDTH:
                    continue
                second = db.Box(min(x, edge), y - half, max(x, edge), y + half)
                jog = db.Box(x - half, min(point.y, y), x + half, max(point.y, y))
                metal2_room = db.Region(second) + db.Region(pad1.moved(x, y))
                metal1_room = db.Region(jog) + db.Region(pad1.moved(x, y)) + db.Region(pad1.moved(x, point.y))
                if (others & metal2_room.sized(METAL2_SPACE)).is_empty() and \
                        (metal1 & metal1_room.sized(METAL2_SPACE)).is_empty():
                    for level in (point.y, y):
                        top.insert(db.CellInstArray(via.cell_index(), db.Trans(x, level)))
                    top.shapes(layout.layer(*kit.GDS["met2"])).insert(first)
                    top.shapes(layout.layer(*kit.GDS["met2"])).insert(second)
                    top.shapes(layout.layer(*kit.GDS["met1"])).insert(jog)
                    return exit_label(edge, y, side, half)
        return None
    ring = [p for p in metal1.each() if p.inside(point) or p.bbox().contains(point)]
    if not ring:
        raise ValueError(f"{net}: no metal1 under its label at {point}")
    box = ring[0].bbox()
    width = kit.RULES["ring_width"]
    pad = via.bbox()
    for side in sides if not dogleg else []:
        edge = edges.left if side == "left" else edges.right
        x = box.left + width // 2 if side == "left" else box.right - width // 2
        levels = range(box.bottom + 2 * width, box.top - 2 * width, LEVEL_STEP)
        for y in sorted(levels, key=lambda v: abs(v - point.y)):
            band = db.Box(min(x, edge), y - half, max(x, edge), y + half)
            room = db.Region(band) + db.Region(pad.moved(x, y))
            if (metal2 & room.sized(METAL2_SPACE)).is_empty() and ring[0].bbox().contains(db.Point(x, y)):
                top.insert(db.CellInstArray(via.cell_index(), db.Trans(x, y)))
                top.shapes(layout.layer(*kit.GDS["met2"])).insert(band)
                return exit_label(edge, y, side, half)
    return None


def exit_label(edge, y, side, half):
    inward = 1 if side == "left" else -1
    pin = db.Box(min(edge, edge + inward * 2 * half), y - half, max(edge, edge + inward * 2 * half), y + half)
    return db.Point(edge + inward * half, y), pin


def netlist(name, array, array_ports, members):
    """The overlay's subcircuit: the array on its own nets and each cell under it on nets named after it,
    every vss one net, since every ptap ring taps the one substrate."""
    ports = list(array_ports)
    lines = [f"* {name}: {array} with {', '.join(c for c, _ in members)} under it"]
    body = [f"X{prefix(array)} {' '.join(array_ports)} {array}"]
    for cell, cell_ports in members:
        nets = ["vss" if p == "vss" else f"{prefix(cell)}_{p}" for p in cell_ports]
        ports += [n for n in nets if n not in ports]
        body.append(f"X{prefix(cell)} {' '.join(nets)} {cell}")
    ports = [p for p in ports if p != "vss"] + ["vss"]
    return "\n".join(lines + [f".subckt {name} {' '.join(ports)}"] + body + [f".ends {name}", ""])


def subckt_ports(path, cell):
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
                return words[2:]
    raise ValueError(f"{path} has no subcircuit {cell}")


def build(cells_folder, array, stacked, side=0.0, out=None, exit_side="right"):
    """Writes NAME.gds, NAME.spice and NAME.json of the overlay of array and the stacked cells
    [(cell, gap beneath it in um)], with side channels of side um, into cells_folder/NAME (or out). The
    ports of the cells under the array leave on metal2 at the overlay's exit_side ("left" or "right") where
    their way is free, else at the other. Returns the written paths."""
    name = name_of(array)
    target = db.Layout()
    target.dbu = 0.001
    top = target.create_cell(name)
    parts = [(array, None)] + list(stacked)
    read_parts = {}
    for cell, _ in parts:
        read_parts[cell] = read(os.path.join(cells_folder, cell, f"{cell}.gds"))
    array_layout, array_cell = read_parts[array]
    array_box = array_cell.bbox()
    extent = mim_extent(array_layout, array_cell)
    boxes = [read_parts[cell][1].bbox() for cell, _ in stacked]
    corners = places(array_box, extent, boxes, [gap for _, gap in stacked], side)
    offsets = {array: (0, 0)}
    for (cell, _), corner in zip(stacked, corners):
        offsets[cell] = corner

    kit = kits.load("sky130")
    drawn = drawn_cells(kit, [tie_script(kit), via_script(kit, "via1")])
    tie = target.create_cell(TIE)
    tie.copy_tree(drawn[TIE][1])
    via = target.create_cell("lpf2_via1")
    via.copy_tree(drawn["lpf2_via1"][1])

    under, ports, boxes_of = [], [], {}
    for cell, _ in parts:
        part_layout, part_cell = read_parts[cell]
        copy = target.create_cell(cell)
        copy.copy_tree(part_cell)
        box = part_cell.bbox()
        dx = offsets[cell][0] - box.left if cell != array else -array_box.left
        dy = offsets[cell][1] - box.bottom if cell != array else -array_box.bottom
        top.insert(db.CellInstArray(copy.cell_index(), db.Trans(dx, dy)))
        if cell != array:
            under.append([cell, [box.left + dx, box.bottom + dy, box.right + dx, box.top + dy]])
            # each ptap ring of a cell under the array joined to the array's shield, so that vss is one
            # net in metal and not only through the substrate
            for ring in ptap_rings(part_layout, part_cell, kit):
                x = snap((ring.left + ring.right) / 2) + dx
                y = ring.bottom + kit.RULES["ring_width"] // 2 + dy
                top.insert(db.CellInstArray(tie.cell_index(), db.Trans(x, y)))
        for net, layer, point, pin in labels(part_layout, part_cell):
            if cell != array and net == "vss":
                continue
            renamed = net if cell == array or net == "vss" else f"{prefix(cell)}_{net}"
            ports.append((cell, renamed, layer, db.Point(point.x + dx, point.y + dy), pin.moved(dx, dy)))
        boxes_of[cell] = box.moved(dx, dy)

    # the ports of the array where they are, and those of the cells under it taken out to an edge
    edges = top.bbox()
    # straight ways out first, so that a dogleg takes no level that a straight one needs
    taken = {}
    other = "left" if exit_side == "right" else "right"
    for way, attempt in ((exit_side, False), (exit_side, True), (other, False), (other, True)):
        for k, (cell, renamed, layer, point, pin) in enumerate(ports):
            if cell != array and k not in taken:
                found = escape(target, top, kit, renamed, layer, point, edges, via, [way],
                               boxes_of[cell], dogleg=attempt)
                if found is not None:
                    taken[k] = found
    stuck = [renamed for k, (cell, renamed, _, _, _) in enumerate(ports) if cell != array and k not in taken]
    if stuck:
        raise ValueError(f"{name}: no free way out on metal2 for {', '.join(stuck)}")
    for k, (cell, renamed, layer, point, pin) in enumerate(ports):
        if cell != array:
            point, pin = taken[k]
        top.shapes(target.layer(layer if cell == array else kit.GDS["met2"][0], LABEL)).insert(
            db.Text(renamed, db.Trans(point.x, point.y)))
        top.shapes(target.layer(layer if cell == array else kit.GDS["met2"][0], PIN)).insert(pin)

    extent_moved = extent.moved(-array_box.left, -array_box.bottom)
    folder = out or os.path.join(cells_folder, name)
    members = [(cell, subckt_ports(os.path.join(cells_folder, cell, f"{cell}.spice"), cell)) for cell, _ in stacked]
    text = netlist(name, array, subckt_ports(os.path.join(cells_folder, array, f"{array}.spice"), array), members)
    record = {"given": {"cells": cells_folder}, "resolved": {
        "kit": "sky130", "cell": name, "array": array, "mim_extent": [extent_moved.left, extent_moved.bottom,
                                                                      extent_moved.right, extent_moved.top],
        "under": under, "gaps_um": [gap for _, gap in stacked], "side_um": side, "exit_side": exit_side,
        "width_um": array_box.width() / 1000, "height_um": array_box.height() / 1000}}
    with tempfile.TemporaryDirectory(prefix="gold-tile-") as work:
        paths = {ext: os.path.join(work, name + ext) for ext in (".gds", ".spice", ".json")}
        target.write(paths[".gds"])
        with open(paths[".spice"], "w") as handle:
            handle.write(text)
        with open(paths[".json"], "w") as handle:
            json.dump(record, handle, indent=2)
            handle.write("\n")
        os.makedirs(folder, exist_ok=True)
        written = []
        for ext, path in paths.items():
            shutil.copy(path, os.path.join(folder, name + ext))
            written.append(os.path.join(folder, name + ext))
    return written
