"""Unit geometry of the kits' generators from a committed table, so that a drawing needs no Magic run
to measure its units.

`make units` probes every transistor and MIM device of both kits on a grid of sizes and writes
gold_tile/cells/unit_table.py. A unit's boxes are held there as terms about its diffusion (a transistor)
or its MIM (a capacitor), and the terms of each probed size index one list of distinct terms. A size
between probed sizes takes its terms from the table only where all four probed sizes around it agree;
any other size, or one off the 10 nm grid, is probed as before.
"""

import argparse
import bisect
import concurrent.futures
import os
import pprint
import sys
import tempfile

import klayout.db as kdb

from .. import kits
from ..draw import magic

TABLE_PATH = os.path.join(os.path.dirname(__file__), "unit_table.py")

# probed sizes in um, at least the device's least size and at most the last value
TRANSISTOR_W = (0.15, 0.2, 0.3, 0.42, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0, 8.0, 14.0, 20.0, 30.0, 50.0)
TRANSISTOR_L = (0.13, 0.15, 0.2, 0.3, 0.35, 0.4, 0.45, 0.5, 0.75, 1.0, 2.0, 4.0, 10.0, 20.0, 40.0)
CAPACITOR_SIDE = (2.0, 2.5, 3.0, 4.0, 5.0, 7.5, 10.0, 15.0, 20.0, 25.0, 30.0)

WORKERS = 6


def nm(value):
    return int(round(value * 1000))


def sizes(values, least, most=None):
    chosen = [v for v in values if v >= least - 1e-9 and (most is None or v <= most + 1e-9)]
    return sorted({least, *chosen} | ({most} if most is not None else set()))


# -- terms: a unit's boxes about its diffusion or its MIM, in nm, and back

def transistor_terms(unit, width, length):
    """The boxes of a rows.Unit of W width and L length as offsets from its diffusion's edges."""
    w, half = nm(width), nm(length) // 2
    d = unit.diff

    def about(box):
        return (box.left - d.left, box.bottom - d.bottom, box.right - d.right, box.top - d.top)

    return (-d.left - half, d.right - half, d.bottom + w // 2, d.height() - w,
            about(unit.bbox), about(unit.cell),
            (unit.gate.left + half, unit.gate.bottom - d.top, unit.gate.right - half, unit.gate.top - d.top),
            (unit.source.left - d.left, unit.source.bottom - d.bottom, unit.source.right - d.left,
             unit.source.top - d.top),
            (unit.drain.left - d.right, unit.drain.bottom - d.bottom, unit.drain.right - d.right,
             unit.drain.top - d.top))


def transistor_unit(terms, width, length):
    """A rows.Unit of W width and L length from its terms."""
    from .rows import Unit
    w, half = nm(width), nm(length) // 2
    left, right, bottom, extra, bbox, cell, gate, source, drain = terms
    d = kdb.Box(-half - left, bottom - w // 2, half + right, bottom - w // 2 + w + extra)

    def about(offsets):
        return kdb.Box(d.left + offsets[0], d.bottom + offsets[1], d.right + offsets[2], d.top + offsets[3])

    return Unit(about(bbox), about(cell), d,
                kdb.Box(gate[0] - half, d.top + gate[1], gate[2] + half, d.top + gate[3]),
                kdb.Box(d.left + source[0], d.bottom + source[1], d.left + source[2], d.top + source[3]),
                kdb.Box(d.right + drain[0], d.bottom + drain[1], d.right + drain[2], d.top + drain[3]))


def capacitor_terms(unit, width, length):
    """The boxes of a caparray.Unit of W by L as offsets from its MIM's edges, and the MIM about the origin."""
    c = unit.cap

    def about(box):
        return (box.left - c.left, box.bottom - c.bottom, box.right - c.right, box.top - c.top)

    # the bottom-plate contact stands beside the MIM's right edge, so both its sides are taken from there
    strip = unit.strip
    return ((c.left + nm(width) // 2, c.bottom + nm(length) // 2, c.width() - nm(width), c.height() - nm(length)),
            about(unit.bbox), about(unit.plate),
            (strip.left - c.right, strip.bottom - c.bottom, strip.right - c.right, strip.top - c.top))


def capacitor_unit(terms, width, length):
    from .caparray import Unit
    (x, y, extra_w, extra_l), bbox, plate, strip = terms
    w, l = nm(width), nm(length)
    c = kdb.Box(x - w // 2, y - l // 2, x - w // 2 + w + extra_w, y - l // 2 + l + extra_l)

    def about(offsets):
        return kdb.Box(c.left + offsets[0], c.bottom + offsets[1], c.right + offsets[2], c.top + offsets[3])

    return Unit(about(bbox), c, about(plate),
                kdb.Box(c.right + strip[0], c.bottom + strip[1], c.right + strip[2], c.top + strip[3]))


# -- the table

def load_table():
    try:
        from . import unit_table
    except ImportError:
        return {}
    return unit_table.TABLE


def lookup(entry, width, length):
    """Terms of a size from one device's entry, or None where the probed sizes around it disagree, it
    lies outside them, or it is off the 10 nm grid."""
    if entry is None or nm(width) % 10 or nm(length) % 10:
        return None
    found = []
    for axis, value in ((entry["w"], width), (entry["l"], length)):
        grid = [nm(v) for v in axis]
        v = nm(value)
        if v < grid[0] or v > grid[-1]:
            return None
        k = bisect.bisect_left(grid, v)
        found.append({k} if grid[k] == v else {k - 1, k})
    indices = {entry["grid"][i][j] for i in found[0] for j in found[1]}
    if len(indices) != 1 or None in indices:
        return None
    return entry["terms"][indices.pop()]


def transistor(kit, device, width, length):
    """A rows.Unit from the table, or None where the table cannot give it."""
    terms = lookup(load_table().get(kit.NAME, {}).get(device.name), width, length)
    return None if terms is None else transistor_unit(terms, width, length)


def capacitor(kit, device, width, length):
    """A caparray.Unit from the table, or None where the table cannot give it."""
    terms = lookup(load_table().get(kit.NAME, {}).get(device.name), width, length)
    return None if terms is None else capacitor_unit(terms, width, length)


# -- the generator of the table

def probe_one(job):
    kit_name, device_name, kind, width, length = job
    from . import caparray, rows
    kit = kits.load(kit_name)
    with tempfile.TemporaryDirectory(prefix="gold-tile-units-") as folder:
        try:
            if kind == "transistor":
                unit = rows.probe(kit, kits.device(kit, device_name), width, length, folder)
                return transistor_terms(unit, width, length)
            unit = caparray.probe(kit, kits.capacitor(kit, device_name), width, length, folder)
            return capacitor_terms(unit, width, length)
        except magic.MagicError:
            return None


def entries_of(kit_name):
    kit = kits.load(kit_name)
    for device in kit.DEVICES.values():
        yield device.name, "transistor", sizes(TRANSISTOR_W, device.wmin), sizes(TRANSISTOR_L, device.lmin)
    for device in kit.CAPACITORS.values():
        side = sizes(CAPACITOR_SIDE, device.size_min, device.size_max)
        yield device.name, "capacitor", side, side


def build(kit_names, workers=WORKERS):
    table = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        for kit_name in kit_names:
            for name, kind, ws, ls in entries_of(kit_name):
                jobs = [(kit_name, name, kind, w, l) for w in ws for l in ls]
                results = list(pool.map(probe_one, jobs))
                terms, grid = [], []
                for i in range(len(ws)):
                    row = []
                    for j in range(len(ls)):
                        found = results[i * len(ls) + j]
                        if found is not None and found not in terms:
                            terms.append(found)
                        row.append(None if found is None else terms.index(found))
                    grid.append(row)
                table.setdefault(kit_name, {})[name] = {"kind": kind, "w": ws, "l": ls, "terms": terms, "grid": grid}
    return table


def text(table):
    return ('"""Unit geometry of the kits\' generators, generated by `make units` (python3 -m gold_tile.cells.units\n'
            '--write) from a Magic probe of every size on the grid; do not edit. Read by gold_tile.cells.units."""\n\n'
            "# kit -> device -> probed W and L (um), distinct terms (nm), and the index of each probed size's terms\n"
            "# (None where the generator refused the size)\n"
            f"TABLE = {pprint.pformat(table, width=118, compact=True)}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gold_tile.cells.units",
                                     description="Probe the kits' generators and write or compare the unit table.")
    parser.add_argument("--write", action="store_true", help=f"write {TABLE_PATH}")
    parser.add_argument("--check", action="store_true", help="compare the committed table with a new probe")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    if args.workers < 1:
        print(f"units: bad --workers {args.workers}; accepted: 1 or more", file=sys.stderr)
        return 2
    table = build(kits.KITS, args.workers)
    if args.write:
        with open(TABLE_PATH, "w") as handle:
            handle.write(text(table))
        print(f"units: wrote {TABLE_PATH}")
    if args.check:
        if table != load_table():
            print("units: the committed table differs from the probe", file=sys.stderr)
            return 1
        print("units: the committed table equals the probe")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
