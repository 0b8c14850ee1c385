"""Matching in placement: the halves of each matched group of a drawn sub-cell about one centre."""

import argparse
import json
import os
import sys

import klayout.db as db

from gold_tile import kits
from gold_tile.checks import rings

# a gate of the record and one of the layout are the same when their boxes share this much of their area
SAME_GATE = 0.98


class Unusable(Exception):
    """Input the check cannot decide on."""


def drawn_gates(layers):
    """Gate areas of the layout (poly over diffusion), merged, in database units."""
    return (layers["poly"] & layers["diff"]).merged()


def centroid(places):
    """Area-weighted centre in um of (area, box in nm) places."""
    total = sum(area for area, _ in places)
    if not total:
        raise Unusable("a half has no gate area")
    x = sum(area * (box.left + box.right) / 2000 for area, box in places) / total
    y = sum(area * (box.bottom + box.top) / 2000 for area, box in places) / total
    return x, y


def limit(shortest):
    """How far apart in um two halves' centroids may lie: half the pitch of a piece with the shortest
    gate (its gate, the two contacted ends and the gap to the next piece)."""
    return (shortest + 0.58 + 0.6) / 2


def gate_verdict(layers, record):
    """(line, ok) for a sub-cell of transistor rows: each recorded gate must be drawn, and the two halves'
    centroids must lie within half the pitch of the halves' shortest piece of each other."""
    gates = drawn_gates(layers)
    halves = record.get("halves")
    places = record.get("gates")
    if not isinstance(halves, list) or len(halves) != 2 or not isinstance(places, list):
        raise Unusable("the record names no two halves or no gates")
    if not halves[0] and not halves[1]:
        return "no matched halves", True
    found = [[], []]
    shortest = None
    for entry in places:
        try:
            name, area, (x0, y0, x1, y1) = entry
            box = db.Box(int(x0), int(y0), int(x1), int(y1))
            area = float(area)
        except (TypeError, ValueError):
            raise Unusable(f"cannot read the gate entry {entry!r}") from None
        drawn = (gates & db.Region(box)).area()
        if drawn < SAME_GATE * box.area():
            raise Unusable(f"gate {name} of the record at {box} is not drawn in the layout")
        for side in (0, 1):
            if name in halves[side]:
                found[side].append((area, box))
                length = box.width() / 1000
                shortest = length if shortest is None else min(shortest, length)
    if not found[0] or not found[1]:
        raise Unusable("a half has no gate in the record")
    (xa, ya), (xb, yb) = centroid(found[0]), centroid(found[1])
    tolerance = limit(shortest)
    apart = max(abs(xa - xb), abs(ya - yb))
    text = (f"halves {'+'.join(halves[0])} at ({xa:.3f}, {ya:.3f}) and {'+'.join(halves[1])} at "
            f"({xb:.3f}, {yb:.3f}) um, {apart:.3f} um apart, at most {tolerance:.3f}")
    return text, apart <= tolerance


def entries(layout, layers, kit):
    """The units of each plate-swapped entry of an array, read from the layout's connectivity, and the least
    unit width in nm."""
    nets = rings.Nets(layers, layout.top_cell().name)
    found = {}
    size = None
    for device, (mim, bottom, _, _) in rings.mims(kit).items():
        if not layers.has(mim):
            continue
        for unit in layers[mim].each():
            key = (nets.net(mim, unit), tuple(sorted(set(nets.plate_nets(bottom, unit)), key=str)))
            box = unit.bbox()
            found.setdefault(key, []).append((box.area(), box))
            size = box.width() if size is None else min(size, box.width())
    if not found:
        raise Unusable("the layout holds no MIM unit")
    # the dummies are the units whose top plate shares its net with the bottom plate
    active = {k: v for k, v in found.items() if k[0] not in k[1]}
    if len(active) != 2:
        raise Unusable(f"the array holds {len(active)} entries with their own plates, expected two")
    return [units for _, units in sorted(active.items(), key=lambda item: str(item[0]))], size


def array_verdict(layout, layers, kit):
    """(line, ok) for a MIM array: the units of each pair of plate nets must share one centre within half a
    unit pitch."""
    (a, b), size = entries(layout, layers, kit)
    if len(a) != len(b):
        return f"entries of {len(a)} and {len(b)} units", False
    (xa, ya), (xb, yb) = centroid(a), centroid(b)
    tolerance = size / 2000
    apart = max(abs(xa - xb), abs(ya - yb))
    return (f"entries of {len(a)} units at ({xa:.3f}, {ya:.3f}) and ({xb:.3f}, {yb:.3f}) um, {apart:.3f} um "
            f"apart, at most {tolerance:.3f}"), apart <= tolerance


# a cell under an array stands on the array's axis to within this, um
AXIS_TOLERANCE = 0.05


def overlay_verdict(layout, layers, kit, top, record):
    """(line, ok) for an array with cells under it: every cell other than the array must stand centred on
    the axis that the array's two entries share, and hold drawn gates."""
    array = record.get("array")
    under = record.get("under")
    if not isinstance(array, str) or not isinstance(under, list):
        raise Unusable("the record names no array or no cells under it")
    try:
        names = {entry[0] for entry in under}
    except (TypeError, IndexError, KeyError):
        raise Unusable(f"cannot read the cells under the array: {under!r}") from None
    (xa, _), (xb, _) = [centroid(units) for units in entries(layout, layers, kit)[0]]
    axis = (xa + xb) / 2
    gates = drawn_gates(layers)
    found = []
    for instance in top.each_inst():
        name = instance.cell.name
        if name not in names:
            continue
        box = instance.bbox()
        if (gates & db.Region(box)).is_empty():
            raise Unusable(f"cell {name} under the array holds no drawn gate")
        found.append((name, (box.left + box.right) / 2000))
    missing = names - {name for name, _ in found}
    if missing or not found:
        raise Unusable(f"the layout holds no {', '.join(sorted(missing)) or 'cell under the array'}")
    worst = max(found, key=lambda item: abs(item[1] - axis))
    apart = abs(worst[1] - axis)
    text = (f"entries' axis at x = {axis:.3f} um; {', '.join(f'{n} centred at {x:.3f}' for n, x in found)}; "
            f"worst {worst[0]} {apart:.3f} um off, at most {AXIS_TOLERANCE:g}")
    return text, apart <= AXIS_TOLERANCE + 1e-9


def floorplan_verdict(plan):
    """(line, ok) of a block's floorplan: Gm1 and Gm4 both under arrays or both outside them, and every
    cell under an array centred on the axis of the array's room."""
    try:
        places = {p[0]: tuple(float(v) for v in p[2:6]) for p in plan["places"]}
        rooms = {name: ([float(v) for v in room["room"]], room["axis"]) for name, room in plan["rooms"].items()}
    except (KeyError, TypeError, ValueError, IndexError, AttributeError):
        raise Unusable("the floorplan names no places with their boxes or no rooms") from None
    if "Gm1" not in places or "Gm4" not in places:
        raise Unusable("the floorplan places no Gm1 or no Gm4")
    if any(axis not in ("vertical", "horizontal") or len(room) != 4 for room, axis in rooms.values()):
        raise Unusable("a room of the floorplan has no box or no axis")

    def under(name, room):
        x, y, w, h = places[name]
        return room[0] - 1e-6 <= x and x + w <= room[2] + 1e-6 and room[1] - 1e-6 <= y and y + h <= room[3] + 1e-6

    covered = {gm: sorted(a for a, (room, _) in rooms.items() if under(gm, room)) for gm in ("Gm1", "Gm4")}
    faults = []
    if bool(covered["Gm1"]) != bool(covered["Gm4"]):
        faults.append(f"Gm1 under {', '.join(covered['Gm1']) or 'no array'} but Gm4 under "
                      f"{', '.join(covered['Gm4']) or 'no array'}")
    worst = 0.0
    for name, (x, y, w, h) in sorted(places.items()):
        for array, (room, axis) in sorted(rooms.items()):
            if name in rooms or not under(name, room):
                continue
            if axis == "vertical":
                apart = abs(x + w / 2 - (room[0] + room[2]) / 2)
            else:
                apart = abs(y + h / 2 - (room[1] + room[3]) / 2)
            worst = max(worst, apart)
            if apart > AXIS_TOLERANCE + 1e-9:
                faults.append(f"{name} stands {apart:.3f} um off the axis of {array}")
    state = {2: "both under arrays", 0: "both outside the arrays", 1: "one under an array"}
    text = (f"Gm1 and Gm4 {state[bool(covered['Gm1']) + bool(covered['Gm4'])]}; cells under arrays at most "
            f"{worst:.3f} um off their axes")
    return (text + ("; " + "; ".join(faults) if faults else ""), not faults)


def check_floorplan(path):
    """(line, status) of the floorplan in a block's record."""
    try:
        with open(path) as handle:
            plan = json.load(handle).get("floorplan")
        if not isinstance(plan, dict):
            raise Unusable("the record holds no floorplan")
        text, ok = floorplan_verdict(plan)
    except (OSError, ValueError, Unusable) as e:
        return f"{os.path.basename(path)}: cannot decide: {e}", 2
    return f"floorplan {text} | {'pass' if ok else 'FAIL'}", 0 if ok else 1


def check(gds, record_path):
    """(line, status) of one drawn sub-cell: 0 passed, 1 failed, 2 undecided."""
    try:
        with open(record_path) as handle:
            record = json.load(handle).get("resolved", {})
        layout = rings.read_gds(gds)
        top = rings.pick_cell(layout, record.get("cell"), gds)
        kit = kits.load(record.get("kit", ""))
        layers = rings.Layers(layout, top, kit)
        if "gates" in record:
            text, ok = gate_verdict(layers, record)
        elif "array" in record:
            text, ok = overlay_verdict(layout, layers, kit, top, record)
        else:
            text, ok = array_verdict(layout, layers, kit)
    except (OSError, ValueError, Unusable, rings.Unusable, kits.UsageError) as e:
        return f"{os.path.basename(gds)}: cannot decide: {e}", 2
    return f"{top.name} {text} | {'pass' if ok else 'FAIL'}", 0 if ok else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gold_tile.checks.placement",
                                     description="Check the halves of every matched group of drawn sub-cells.")
    parser.add_argument("--config", required=True, help="a signoff configuration: every cell of its [library]")
    parser.add_argument("--floorplan", help="a block's record (NAME.json) whose floorplan is checked too")
    args = parser.parse_args(argv)
    try:
        targets = rings.config_cells(args.config)
    except rings.Unusable as e:
        print(f"placement: {e}", file=sys.stderr)
        return 2
    status = 0
    for gds, _ in targets:
        line, code = check(gds, os.path.splitext(gds)[0] + ".json")
        print(line)
        status = max(status, code)
    if args.floorplan:
        line, code = check_floorplan(args.floorplan)
        print(line)
        status = max(status, code)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
