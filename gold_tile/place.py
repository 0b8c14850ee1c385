"""Unit orderings of the primitives."""

import math
import re

from .kits import UsageError


# most units of either side of a mirror, and most fingers of a pair device
MAX_RATIO_TERM = 16
MAX_FINGERS = 16


def parse_ratio(text):
    parts = text.split(":")
    if (len(parts) != 2 or not all(p.isascii() and p.isdigit() for p in parts)
            or not all(1 <= int(p) <= MAX_RATIO_TERM for p in parts)):
        raise UsageError(f"bad --ratio '{text}'; accepted: M:N with whole numbers from 1 to {MAX_RATIO_TERM}, "
                         "such as 1:4")
    return int(parts[0]), int(parts[1])


def _spread(count, slots):
    # evenly spaced picks among slots, from the middle outward when there is one pick
    return [int((k + 0.5) * slots / count) for k in range(count)]


def ratio_row(ref, out, dummies=0):
    """One row of ref units 'A' and output units 'B' with a common centroid, dummies 'D' at both ends."""
    total = ref + out
    few, many = ("A", "B") if ref <= out else ("B", "A")
    count = min(ref, out)
    row = [many] * total
    pairs = total // 2
    if total % 2 and count % 2:
        row[total // 2] = few
        count -= 1
    elif count % 2:
        row[total // 2 - 1] = few
        count -= 1
    for index in _spread(count // 2, pairs) if count else []:
        row[index] = few
        row[total - 1 - index] = few
    return ["D"] * dummies + row + ["D"] * dummies


PATTERNS = ("ABBA", "ABBA/BAAB")


def pair_rows(fingers, pattern, dummies=1):
    """Rows of a pair: F fingers a device, ABBA repeated, or two rows ABBA over BAAB."""
    if pattern not in PATTERNS:
        raise UsageError(f"bad --pattern '{pattern}'; accepted: {', '.join(PATTERNS)}")
    if not 2 <= fingers <= MAX_FINGERS or fingers % 2:
        raise UsageError(f"bad --fingers {fingers} with {pattern}; accepted: an even number from 2 to "
                         f"{MAX_FINGERS}")
    if pattern == "ABBA":
        rows = [list("ABBA" * (fingers // 2))]
    else:
        top = ("ABBA" * fingers)[:fingers]
        rows = [list(top), ["B" if u == "A" else "A" for u in top]]
    return [["D"] * dummies + row + ["D"] * dummies for row in rows]


def centroid(rows, unit):
    places = [(x, y) for y, row in enumerate(rows) for x, u in enumerate(row) if u == unit]
    return (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))


UNITS_MAX = 1024
ENTRIES_MAX = 16
TOP_NETS_MAX = 2


def parse_units(text):
    """Unit counts of a caparray's entries from '1,1,2,4'."""
    parts = text.split(",")
    if not all(re.fullmatch(r"\s*[0-9]+\s*", part) for part in parts) or any(int(p) < 1 for p in parts):
        raise UsageError(f"bad --units '{text}'; accepted: whole numbers from 1, comma-separated, such as 1,1,2,4")
    counts = [int(part) for part in parts]
    if len(counts) > ENTRIES_MAX:
        raise UsageError(f"bad --units '{text}': {len(counts)} entries; accepted: at most {ENTRIES_MAX} entries")
    if sum(counts) > UNITS_MAX:
        raise UsageError(f"bad --units '{text}': {sum(counts)} units; accepted: at most {UNITS_MAX} units in all")
    return counts


def _bayer(x, y, bits):
    # ordered-dither rank: every block of 2^k consecutive ranks is a lattice spread over the square
    rank = 0
    for i in range(bits):
        xi, yi = (x >> i) & 1, (y >> i) & 1
        rank |= (((xi ^ yi) << 1) | yi) << (2 * (bits - 1 - i))
    return rank


def _shape(needs):
    """Columns and rows of the unit grid: near-square, with whole mirrored column pairs for each top net."""
    total = sum(needs)
    if len(needs) == 1:
        cols = math.ceil(math.sqrt(total))
        return cols, math.ceil(total / cols)
    shapes = sorted(((c, r) for c in range(2, total + 2, 2) for r in range(1, total + 1) if c * r >= total),
                    key=lambda s: (s[0] * s[1], abs(s[0] - s[1])))
    for cols, rows in shapes:
        if sum(math.ceil(n / (2 * rows)) for n in needs) <= cols // 2:
            return cols, rows
    raise UsageError("no grid holds these entries")


def _columns(cols, rows, needs):
    """The columns of each top net, in mirrored pairs spread over the grid."""
    if len(needs) == 1:
        return [list(range(cols))]
    pairs = [math.ceil(n / (2 * rows)) for n in needs]
    pairs[-1] += cols // 2 - sum(pairs)
    slots = sorted(((j + 0.5) / k, g) for g, k in enumerate(pairs) for j in range(k))
    columns = [[] for _ in needs]
    for c, (_, g) in zip(range(cols // 2 - 1, -1, -1), slots):
        columns[g] += [c, cols - 1 - c]
    return columns


def _fill(grid, cells, entries, cols, rows):
    """Places entries (label, count) on cells, every pair of units point-symmetric about the centre."""
    def partner(p):
        return (cols - 1 - p[0], rows - 1 - p[1])

    cx, cy = (cols - 1) / 2, (rows - 1) / 2
    bits = max(1, math.ceil(math.log2(max(cols, rows))))
    reps = sorted({min(p, partner(p), key=lambda q: (q[1], q[0])) for p in cells})
    centre = (cols // 2, rows // 2) if cols % 2 and rows % 2 and (cols // 2, rows // 2) in cells else None

    # odd entries: one unit each nearest the centre, two of them sharing a mirrored pair
    singles = sorted([e for e in entries if e[1] % 2], key=lambda e: (e[0] == "D", e[1]))
    inner = sorted((p for p in reps if p != centre), key=lambda p: ((p[0] - cx) ** 2 + (p[1] - cy) ** 2, p[1], p[0]))
    if centre:
        grid[centre[1]][centre[0]] = singles.pop(0)[0]
    taken = {centre}
    for (first, _), (second, _) in zip(singles[::2], singles[1::2]):
        p = inner.pop(0)
        grid[p[1]][p[0]], grid[partner(p)[1]][partner(p)[0]] = first, second
        taken.add(p)

    # the rest in mirrored pairs, largest entry first along the dither order
    order = sorted((p for p in reps if p not in taken), key=lambda p: _bayer(p[0], p[1], bits))
    named = sorted((e for e in entries if e[0] != "D"), key=lambda e: -e[1])
    for label, count in named + [e for e in entries if e[0] == "D"]:
        for _ in range(count // 2):
            p = order.pop(0)
            grid[p[1]][p[0]] = grid[partner(p)[1]][partner(p)[0]] = label


def centroid_grid(counts, groups=None):
    """Rows of entry indices about one centre, inner spares and the outer ring as dummies 'D'.

    groups gives each entry's top-net group; each group gets its own mirrored columns."""
    groups = list(groups) if groups is not None else [0] * len(counts)
    names = sorted(set(groups), key=groups.index)
    if len(names) > TOP_NETS_MAX:
        raise UsageError(f"bad --nets: {len(names)} top nets; accepted: at most {TOP_NETS_MAX}")
    needs = [sum(c for c, g in zip(counts, groups) if g == name) for name in names]
    cols, rows = _shape(needs)
    grid = [[None] * cols for _ in range(rows)]
    for name, columns in zip(names, _columns(cols, rows, needs)):
        cells = [(c, r) for c in columns for r in range(rows)]
        entries = [(i, n) for i, (n, g) in enumerate(zip(counts, groups)) if g == name]
        spare = len(cells) - sum(n for _, n in entries)
        _fill(grid, cells, entries + ([("D", spare)] if spare else []), cols, rows)
    rows_ = [["D"] * (cols + 2)] + [["D"] + row + ["D"] for row in grid] + [["D"] * (cols + 2)]
    for index, count in enumerate(counts):
        x, y = centroid(rows_, index)
        if max(abs(x - (cols + 1) / 2), abs(y - (rows + 1) / 2)) > 0.5:
            raise UsageError(f"bad --units {','.join(map(str, counts))}: entry {index + 1} of {count} units falls "
                             "more than half a pitch off the centre; accepted: fewer entries of odd count")
    return rows_


def spread(rows, unit):
    """RMS distance of a unit's places from the grid centre, over that of every place inside the ring."""
    inner = [row[1:-1] for row in rows[1:-1]]
    cx, cy = (len(inner[0]) - 1) / 2, (len(inner) - 1) / 2
    every = [(x - cx) ** 2 + (y - cy) ** 2 for y in range(len(inner)) for x in range(len(inner[0]))]
    own = [(x - cx) ** 2 + (y - cy) ** 2 for y, row in enumerate(inner) for x, u in enumerate(row) if u == unit]
    return math.sqrt(sum(own) / len(own)) / math.sqrt(sum(every) / len(every))
