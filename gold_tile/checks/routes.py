"""Route lengths of differential net pairs, layer by layer, from the top cell of a GDS."""

import argparse
import gzip
import math
import sys

import klayout.db as db

from gold_tile import kits
from gold_tile.checks import rings

METALS = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}

# cut layer, the metal below, the metal above
VIAS = {"via1": ((68, 44), "met1", "met2"), "via2": ((69, 44), "met2", "met3"),
        "via3": ((70, 44), "met3", "met4"), "via4": ((71, 44), "met4", "met5")}

# label and pin purposes
LABELS = (5, 16)

WIDTH = 0.3
TOLERANCE = 0.05


class RouteError(Exception):
    """A GDS whose routes cannot be measured."""


def read(path):
    """The layout of a GDS file, plain or gzipped, read without the reader's warnings."""
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
        if head[:2] == rings.GZIP_MAGIC:
            with gzip.open(path, "rb") as handle:
                head = handle.read(4)
    except FileNotFoundError:
        raise RouteError(f"no such file: {path}; accepted: a GDS file, plain or gzipped")
    except (OSError, EOFError) as e:
        raise RouteError(f"cannot read {path}: {e}")
    if head != rings.GDS_HEADER:
        raise RouteError(f"{path} is no GDS file (no GDS header); accepted: a GDS file, plain or gzipped")

    options = db.LoadLayoutOptions()
    options.warn_level = 0
    layout = db.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as e:
        raise RouteError(f"unreadable GDS {path}: {e}")
    return layout


def own_shapes(layout, cell):
    """A one-cell layout holding the cell's own shapes on the metal, via and label layers."""
    copy = db.Layout()
    copy.dbu = layout.dbu
    top = copy.create_cell(cell.name)
    specs = list(METALS.values()) + [spec for spec, _, _ in VIAS.values()]
    specs += [(layer, purpose) for layer, _ in METALS.values() for purpose in LABELS]
    for spec in specs:
        index = layout.find_layer(*spec)
        target = copy.layer(*spec)
        if index is not None:
            top.shapes(target).insert(cell.shapes(index))
    return copy, top


def check_labels(copy, top):
    for name, (layer, datatype) in METALS.items():
        metal = db.Region(top.shapes(copy.layer(layer, datatype)))
        for purpose in LABELS:
            texts = db.Texts(top.shapes(copy.layer(layer, purpose)))
            for text in texts.not_interacting(metal).each():
                x, y = text.x * copy.dbu, text.y * copy.dbu
                raise RouteError(f"label '{text.string}' on {layer}/{purpose} at ({x:.3f}, {y:.3f}) um "
                                 f"has no {name} under it")


def lengths(gds_path, cell=None, width_um=WIDTH):
    """{net: {layer: length in um}} of every labelled net drawn in the cell itself."""
    layout = read(gds_path)
    try:
        source = rings.pick_cell(layout, cell, gds_path)
    except rings.Unusable as e:
        raise RouteError(str(e)) from e
    copy, top = own_shapes(layout, source)
    if all(top.shapes(copy.layer(*spec)).is_empty() for spec in METALS.values()):
        raise RouteError(f"cell {source.name} of {gds_path} draws nothing on met1 to met5 "
                         f"({', '.join(f'{layer}/{datatype}' for layer, datatype in METALS.values())})")
    check_labels(copy, top)

    # connectivity
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(copy, top, []))
    metals = {name: extractor.make_polygon_layer(copy.layer(*spec), name) for name, spec in METALS.items()}
    for metal in metals.values():
        extractor.connect(metal)
    for name, (spec, below, above) in VIAS.items():
        via = extractor.make_polygon_layer(copy.layer(*spec), name)
        extractor.connect(via)
        extractor.connect(metals[below], via)
        extractor.connect(via, metals[above])
    for name, (layer, _) in METALS.items():
        for purpose in LABELS:
            texts = extractor.make_text_layer(copy.layer(layer, purpose), f"{name}.{purpose}")
            extractor.connect(metals[name], texts)
    extractor.extract_netlist()

    # length per net and layer
    # Pieces with the same label stay separate nets here, and a piece with several labels
    # gets their names joined by commas.
    found = {}
    for net in extractor.netlist().circuit_by_name(top.name).each_net():
        names = sorted(set(net.name.split(","))) if net.name else []
        if len(names) > 1:
            raise RouteError(f"labels {' and '.join(names)} name one connected piece in cell {source.name}")
        if not names:
            continue
        routes = found.setdefault(names[0], {})
        for layer, metal in metals.items():
            area = extractor.shapes_of_net(net, metal, False).area() * copy.dbu ** 2
            if area:
                routes[layer] = routes.get(layer, 0.0) + area / width_um
    return found


def compare(lengths, pairs):
    """(pair, layer, length a, length b, ratio) for every pair and every layer either net runs on.
    A missing net gives one row with no layer, None for its length and the total of the other."""
    rows = []
    for pair in pairs:
        routes = [lengths.get(name) or {} for name in pair]
        if not all(routes):
            totals = [sum(route.values()) if route else None for route in routes]
            rows.append((pair, None, *totals, None))
            continue
        for layer in METALS:
            a, b = (route.get(layer, 0.0) for route in routes)
            if a or b:
                rows.append((pair, layer, a, b, abs(a - b) / max(a, b)))
    return rows


def failing(row, tolerance):
    _, layer, a, b, _ = row
    return layer is None or abs(a - b) > tolerance * max(a, b)


def judge(lengths, pairs, tolerance=TOLERANCE):
    return [row for row in compare(lengths, pairs) if failing(row, tolerance)]


def line_of(row, tolerance):
    pair, layer, a, b, ratio = row
    if layer is None:
        missing = " and ".join(name for name, length in zip(pair, (a, b)) if length is None)
        return f"{pair[0]}/{pair[1]} {missing} not in the GDS FAIL"
    mark = " FAIL" if failing(row, tolerance) else ""
    return f"{pair[0]}/{pair[1]} {layer} {a:.2f} um {b:.2f} um {100 * ratio:.1f}%{mark}"


# command line

def pair_of(text):
    names = [name.strip() for name in text.split(",")]
    if len(names) != 2 or not all(names) or names[0] == names[1]:
        raise argparse.ArgumentTypeError(f"bad pair '{text}'; accepted: two different net names "
                                         f"separated by a comma, like n1p,n1n")
    return tuple(names)


def number_in(text, low, high, what, example):
    """A number strictly between low and high, or an argparse error naming the value."""
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not low < value < high:
        raise argparse.ArgumentTypeError(f"bad {what} '{text}'; accepted: {example}")
    return value


def tolerance_of(text):
    return number_in(text, 0, 1, "tolerance", "a number between 0 and 1, like 0.05")


def width_of(text):
    return number_in(text, 0, 100, "width", "a route width in um above 0, like 0.5")

def main(argv=None):
    parser = rings.Parser(prog="python3 -m gold_tile.checks.routes",
                          description="Hold the route lengths of net pairs within a tolerance on each metal.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--pair", type=pair_of, action="append", required=True,
                        help="two net names separated by a comma; give it once a pair")
    parser.add_argument("--cell", help="cell to read (default: the only top cell)")
    parser.add_argument("--tolerance", type=tolerance_of, default=TOLERANCE,
                        help=f"largest difference as a fraction of the longer route (default {TOLERANCE})")
    parser.add_argument("--width", type=width_of, default=WIDTH,
                        help=f"route width in um, which turns each area into a length (default {WIDTH})")
    try:
        args = parser.parse_args(argv)
        found = lengths(args.gds, args.cell, width_um=args.width)
    except (kits.UsageError, RouteError) as e:
        print(f"routes: {e}", file=sys.stderr)
        return 2

    rows = compare(found, args.pair)
    for row in rows:
        print(line_of(row, args.tolerance))
    failures = [row for row in rows if failing(row, args.tolerance)]
    if failures:
        print(f"routes: FAIL ({len(failures)} of {len(rows)})")
        return 1
    print("routes: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
