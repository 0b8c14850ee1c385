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


def tie_cell(kit, work):
    """A stack from a ptap ring's metal1 down through via1 and via2 to the shield on metal3, the upper via
    one step below the lower so that the stack leaves the ring outward. Drawn by Magic, read back."""
    rules = kit.RULES
    step = (rules["via1"] + rules["via2"]) // 2 + rules["via_space"]
    script = magic.Script(kit, TIE)
    script.via("via1", 0, 0)
    script.via("via2", 0, -step)
    half = rules["via2"] // 2 + kit.VIA_GROW["via2"]["met2"][1]
    grow = kit.VIA_GROW["via1"]["met2"]
    script.paint(kit.MAGIC["met2"], -rules["via1"] // 2 - grow[0], -step - half, rules["via1"] // 2 + grow[0], 0)
    with open(os.path.join(work, TIE + ".tcl"), "w") as handle:
        handle.write(script.finish(lef=False))
    magic.run(kit, TIE + ".tcl", work)
    return read(os.path.join(work, TIE + ".gds"))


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


def build(cells_folder, array, stacked, side=0.0, out=None):
    """Writes NAME.gds, NAME.spice and NAME.json of the overlay of array and the stacked cells
    [(cell, gap beneath it in um)], with side channels of side um, into cells_folder/NAME (or out).
    Returns the written paths."""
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
    work = tempfile.mkdtemp(prefix="gold-tile-")
    tie_layout, tie_top = tie_cell(kit, work)
    shutil.rmtree(work, ignore_errors=True)
    tie = target.create_cell(TIE)
    tie.copy_tree(tie_top)

    under = []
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

        # the part's ports again in the top cell, under the overlay's own names
        for net, layer, point, pin in labels(part_layout, part_cell):
            if cell != array and net == "vss":
                continue
            renamed = net if cell == array or net == "vss" else f"{prefix(cell)}_{net}"
            top.shapes(target.layer(layer, LABEL)).insert(db.Text(renamed, db.Trans(point.x + dx, point.y + dy)))
            top.shapes(target.layer(layer, PIN)).insert(pin.moved(dx, dy))

    extent_moved = extent.moved(-array_box.left, -array_box.bottom)
    folder = out or os.path.join(cells_folder, name)
    members = [(cell, subckt_ports(os.path.join(cells_folder, cell, f"{cell}.spice"), cell)) for cell, _ in stacked]
    text = netlist(name, array, subckt_ports(os.path.join(cells_folder, array, f"{array}.spice"), array), members)
    record = {"given": {"cells": cells_folder}, "resolved": {
        "kit": "sky130", "cell": name, "array": array, "mim_extent": [extent_moved.left, extent_moved.bottom,
                                                                      extent_moved.right, extent_moved.top],
        "under": under, "gaps_um": [gap for _, gap in stacked], "side_um": side,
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
