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
    # a piece's pitch: its gate, the two contacted ends and the gap to the next piece
    tolerance = (shortest + 0.58 + 0.6) / 2
    apart = max(abs(xa - xb), abs(ya - yb))
    text = (f"halves {'+'.join(halves[0])} at ({xa:.3f}, {ya:.3f}) and {'+'.join(halves[1])} at "
            f"({xb:.3f}, {yb:.3f}) um, {apart:.3f} um apart, at most {tolerance:.3f}")
    return text, apart <= tolerance


def array_verdict(layout, layers, kit):
    """(line, ok) for a MIM array: the units of each pair of plate nets, read from the layout's
    connectivity, must share one centre within half a unit pitch."""
    nets = rings.Nets(layers, layout.top_cell().name)
    entries = {}
    size = None
    for device, (mim, bottom, _, _) in rings.mims(kit).items():
        if not layers.has(mim):
            continue
        ground = None
        for unit in layers[mim].each():
            top_net = nets.net(mim, unit)
            bottoms = nets.plate_nets(bottom, unit)
            key = (top_net, tuple(sorted(set(bottoms), key=str)))
            box = unit.bbox()
            entries.setdefault(key, []).append((box.area(), box))
            size = box.width() if size is None else min(size, box.width())
    if not entries:
        raise Unusable("the layout holds no MIM unit")
    # the dummies are the units whose top plate shares its net with the bottom plate
    active = {k: v for k, v in entries.items() if k[0] not in k[1]}
    if len(active) != 2:
        raise Unusable(f"the array holds {len(active)} entries with their own plates, expected two")
    (_, a), (_, b) = sorted(active.items(), key=lambda item: str(item[0]))
    if len(a) != len(b):
        return f"entries of {len(a)} and {len(b)} units", False
    (xa, ya), (xb, yb) = centroid(a), centroid(b)
    tolerance = size / 2000
    apart = max(abs(xa - xb), abs(ya - yb))
    return (f"entries of {len(a)} units at ({xa:.3f}, {ya:.3f}) and ({xb:.3f}, {yb:.3f}) um, {apart:.3f} um "
            f"apart, at most {tolerance:.3f}"), apart <= tolerance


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
        else:
            text, ok = array_verdict(layout, layers, kit)
    except (OSError, ValueError, Unusable, rings.Unusable, kits.UsageError) as e:
        return f"{os.path.basename(gds)}: cannot decide: {e}", 2
    return f"{top.name} {text} | {'pass' if ok else 'FAIL'}", 0 if ok else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gold_tile.checks.placement",
                                     description="Check the halves of every matched group of drawn sub-cells.")
    parser.add_argument("--config", required=True, help="a signoff configuration: every cell of its [library]")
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
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
