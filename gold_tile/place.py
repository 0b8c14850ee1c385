"""Unit orderings of the primitives."""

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
