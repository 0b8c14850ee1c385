"""Sub-cells of lpf2 drawn from its sized netlist, each in rings of its own, with the halves of every
matched group interleaved about the cell's axis."""

import argparse
import dataclasses
import itertools
import math
import os
import re
import sys
import tempfile

import klayout.db as kdb

from ... import kits
from ...cells import build as cells_build
from ...cells import caparray
from ...cells import rows
from ...cells.rows import Piece
from .sizing import microns, size_params
from ...draw import magic

# Row lengths in um at which the mirror stages, the CMFB and the bias are priced by the area model;
# the drawer draws the one it ranks first.
ROW_LENGTHS = tuple(range(20, 201, 2))

# A sub-cell fits under a MIM array no wider than this, um, and no side of it may be longer than
# MAX_ASPECT times the other; the least box that keeps both is drawn.
MAX_WIDTH = 100.0
MAX_ASPECT = 4.0

# vertical room between the NMOS and PMOS rings of one sub-cell, nm
RING_SPACE = 1400

# from a ring to the first metal1 column that links groups, nm
LINK_SPACE = 700

# inner height of a ring in nm, so that no diffusion lies 15 um from its tap (LU.2 and LU.3)
RING_HEIGHT = 27000


@dataclasses.dataclass
class Fet:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    width: float
    length: float


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    fets: list
    text: str


def parse(text):
    """Subcircuits of a netlist: ports, transistors and the subcircuit's own text."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            if current:
                current["lines"].append(line)
            continue
        if words[0].lower() == ".subckt":
            current = {"name": words[1], "ports": words[2:], "fets": [], "lines": [line]}
            continue
        if current is None:
            continue
        current["lines"].append(line)
        if words[0].lower() == ".ends":
            found[current["name"]] = Subcircuit(current["name"], current["ports"], current["fets"],
                                                "\n".join(current["lines"]) + "\n")
            current = None
            continue
        params = size_params(words[6:])
        if words[0][0] in "Xx" and "W" in params and "L" in params:
            try:
                width, length = microns(params["W"]), microns(params["L"])
            except (KeyError, ValueError):
                raise ValueError(f"cannot read the size of '{line.strip()}'") from None
            current["fets"].append(Fet(words[0][1:], *words[1:6], width, length))
    return found


def composites(fets):
    """Devices of a subcircuit as chains from drain to source: a composite's series devices meet on
    nets NAME_x, NAME_x1, ... that nothing else touches. Returns label -> (fets in order)."""
    internal = re.compile(r"^(.+)_x\d*$")
    chains = {}
    for fet in fets:
        found = internal.match(fet.d) or internal.match(fet.s)
        label = found.group(1) if found else fet.name
        chains.setdefault(label, []).append(fet)
    ordered = {}
    for label, members in chains.items():
        if len(members) == 1:
            ordered[label] = members
            continue
        inner = {f.d for f in members} & {f.s for f in members}
        first = [f for f in members if f.d not in inner]
        if len(first) != 1:
            raise ValueError(f"composite {label} does not form one chain")
        chain = first
        while len(chain) < len(members):
            following = [f for f in members if f.d == chain[-1].s]
            if len(following) != 1:
                raise ValueError(f"composite {label} breaks after {chain[-1].name}")
            chain.append(following[0])
        if len({(f.width, f.g, f.model, f.b) for f in chain}) != 1:
            raise ValueError(f"composite {label} mixes widths, gates, models or bodies")
        ordered[label] = chain
    return ordered


def piece_of(label, chain, width=None):
    """One strip for a chain, drain at its left end."""
    nets = (chain[0].d,) + (None,) * (len(chain) - 1) + (chain[-1].s,)
    return Piece(label, width or chain[0].width, tuple(f.length for f in chain), nets, chain[0].g)


def flipped(piece):
    return dataclasses.replace(piece, lengths=piece.lengths[::-1], nets=piece.nets[::-1],
                               names=piece.names[::-1] if piece.names else ())


def folded(piece, chain, parts):
    """A strip cut into parts whose longest is as short as it can be; each cut leaves its node contacted
    on both sides."""
    ways = list(cut_ways(len(piece.lengths), parts))
    longest = [max(sum(piece.lengths[a:b]) for a, b in zip(way, way[1:])) for way in ways]
    least = min(longest)
    return cut_at(piece, chain, ways[next(k for k, value in enumerate(longest) if value < least + 1e-9)])


def cut_ways(count, parts):
    """Bounds (0, ..., count) of every way to cut a strip of count gates into parts, or into one part
    a gate where it has fewer."""
    parts = max(1, min(parts, count))
    for cuts in itertools.combinations(range(1, count), parts - 1):
        yield (0,) + cuts + (count,)


def cut_at(piece, chain, bounds):
    """A strip's parts between bounds, each cut's node contacted on both parts."""
    nodes = [chain[0].d] + [f.s for f in chain]
    out = []
    for a, b in zip(bounds, bounds[1:]):
        nets = (nodes[a],) + (None,) * (b - a - 1) + (nodes[b],)
        out.append(Piece(piece.label, piece.width, piece.lengths[a:b], nets, piece.gate))
    return out


def parts_for(piece, length):
    return max(1, math.ceil(sum(piece.lengths) / length))


def run_length(pieces):
    """Rough drawn length of pieces side by side, um: each piece's contacts and gap take about 1.5 um."""
    return sum(sum(p.lengths) + 1.5 for p in pieces)


def polarity(kit, model):
    """'n' or 'p' of a transistor model of the kit, as the netlist spells it."""
    found = {d.model.lower(): d.polarity for d in kit.DEVICES.values()}
    if model.lower() not in found:
        raise ValueError(f"transistor model {model} is not one of kit {kit.NAME}")
    return found[model.lower()]


def fingers(piece):
    """A single gate wider than GATE_PART as parallel parts of equal width, each no wider; a strip or a
    narrower gate as it is."""
    if len(piece.lengths) > 1 or piece.width <= GATE_PART:
        return [piece]
    parts = math.ceil(piece.width / GATE_PART)
    return [dataclasses.replace(piece, width=part_width(piece.width, parts)) for _ in range(parts)]


def part_width(width, parts):
    """Width of one of parts parallel parts of a device, um. The kit's generator centres a unit's
    diffusion on its origin, so a part takes a 10 nm step, a few nm off the device's width in all,
    well within the 1% that LVS allows."""
    return round(width / parts * 100) / 100


def dummy(kit, device, width, net):
    return Piece("D", width, (device.lmin,), (net, net), net)


def run(kit, device, pieces, body, net=None):
    """Pieces of one width with a least-length dummy at each end, tied to net (the body by default)."""
    width = pieces[0].width
    end = dummy(kit, device, width, net or body)
    return [end] + list(pieces) + [end]


# recipes: the rows of each group of a sub-cell, and the halves that the placement test compares

GM_HALVES = ({"pa", "ta", "fka", "da", "fa"}, {"pb", "tb", "fkb", "db", "fb"})


def gm_pieces(chains):
    """Strips of an input stage: each device as it is, the replica in two parallel halves, and the
    degeneration as one strip of DA and DB at half their width."""
    pieces = {label: piece_of(label, chain) for label, chain in chains.items()}
    r = chains["r"][0]
    pieces["r"] = Piece("r", part_width(r.width, 2), (r.length,), (r.s, r.d), r.g)
    da, db = chains["da"][0], chains["db"][0]
    pieces["deg"] = Piece("deg", part_width(da.width, 2), (da.length, db.length), (da.d, da.s, db.s), da.g,
                          ("da", "db"))
    return pieces


def gm_rows(kit, nmos, pmos, chains):
    """Tails over follower sinks, the pair and followers about the replica's two halves, then the
    degeneration's two strips; the replica source folded to the tails' length in its own ring."""
    pieces = gm_pieces(chains)
    replica, deg = pieces["r"], pieces["deg"]
    tails = [pieces["ta"], flipped(pieces["tb"])]
    wide = {label: fingers(pieces[label]) for label in ("pa", "pb", "fa", "fb")}
    n_rows = [
        [run(kit, nmos, tails, "vss")],
        [run(kit, nmos, [pieces["fkb"], flipped(pieces["fka"])], "vss")],
        [run(kit, nmos, wide["pa"] + wide["fb"] + [replica, flipped(replica)] + [flipped(p) for p in wide["pb"]]
             + [flipped(p) for p in wide["fa"]], "vss")],
        [run(kit, nmos, [deg, flipped(deg)], "vss")],
    ]
    rs = pieces["rs"]
    parts = parts_for(rs, run_length(tails))
    p_rows = [[run(kit, pmos, [part], "vdd")] for part in folded(rs, chains["rs"], parts)]
    return n_rows, p_rows, GM_HALVES


def gms_rows(kit, nmos, pmos, chains):
    """The small input stage in rows of about half the length, so that it stands about as tall as the large
    one: each tail and follower sink alone in a row (TA, TB, FKB, FKA from the bottom), the
    degeneration's two strips, then PA and PB about one replica half under FB and FA about the other.
    The replica source folds to the longest of these rows."""
    pieces = gm_pieces(chains)
    lines = [[pieces["ta"]], [flipped(pieces["tb"])], [pieces["fkb"]], [flipped(pieces["fka"])],
             [pieces["deg"], flipped(pieces["deg"])],
             [pieces["pa"], pieces["r"], flipped(pieces["pb"])],
             [pieces["fb"], flipped(pieces["r"]), flipped(pieces["fa"])]]
    n_rows = [[run(kit, nmos, line, "vss")] for line in lines]
    rs = pieces["rs"]
    parts = parts_for(rs, max(run_length(line) for line in lines))
    p_rows = [[run(kit, pmos, [part], "vdd")] for part in folded(rs, chains["rs"], parts)]
    return n_rows, p_rows, GM_HALVES


def mirror_rows(kit, nmos, pmos, chains, shape):
    """The mirror strips folded into rows as shape (kind, length in um) gives, the sinks alternating A
    and B in two rows."""
    pieces = {label: piece_of(label, chain) for label, chain in chains.items()}
    p_rows = strip_rows(kit, pmos, pieces, chains, (("ma", "mb"), ("oa", "ob")), *shape)
    if p_rows is None:
        return None
    sinks_a = sorted((label for label in pieces if re.fullmatch(r"ka\d+", label)), key=lambda s: int(s[2:]))
    sinks_b = sorted((label for label in pieces if re.fullmatch(r"kb\d+", label)), key=lambda s: int(s[2:]))
    if len(sinks_a) == 1:
        # one sink a side: one over the other, so that their centres share x
        n_rows = [[run(kit, nmos, [pieces[sinks_a[0]]], "vss")], [run(kit, nmos, [pieces[sinks_b[0]]], "vss")]]
    else:
        upper, lower = [], []
        for k, (a, b) in enumerate(zip(sinks_a, sinks_b)):
            (upper if k % 2 else lower).append(pieces[a])
            (lower if k % 2 else upper).append(pieces[b])
        n_rows = [[run(kit, nmos, lower, "vss")], [run(kit, nmos, upper, "vss")]]
    halves = ({"ma", "oa"} | set(sinks_a), {"mb", "ob"} | set(sinks_b))
    return n_rows, p_rows, halves


# How strips of one geometry, each matched to a twin of the other half, share their rows:
#   single  every row holds parts of one strip, the strips of each set of parts in ABBA order upward
#   twin    every row holds a strip's parts and its twin's mirrored about the row's centre
#   cross   every row holds one set of parts of a strip and another set of its twin's, mirrored, and
#           the next row the same sets with the strips swapped
STRIP_KINDS = ("single", "twin", "cross")


def strip_rows(kit, device, pieces, chains, pairs, kind, length):
    """Rows of the matched strips pairs ((a, b), ...), a of one half and b its twin of the other, folded
    so that each row comes out near length (um), at the cuts that make the longest row shortest. Each
    kind puts both halves' gates about one centre, exactly for two pairs and within the difference of
    a lone pair's parts. Returns None where the kind cannot balance this many pairs."""
    first = pieces[pairs[0][0]]
    share = length if kind == "single" else length / 2
    best = None
    for bounds in cut_ways(len(first.lengths), parts_for(first, share)):
        cut = {label: cut_at(pieces[label], chains[label], bounds) for pair in pairs for label in pair}
        found = matched_rows(cut, pairs, kind, share)
        if found is not None:
            # the most even parts among cuts of equal rows, so that a lone pair's rows nearly balance
            score = (round(max(run_length(row) for row in found), 6),
                     max(sum(part.lengths) for part in cut[pairs[0][0]]))
            if best is None or score < best[0]:
                best = (score, found)
    if best is None:
        return None
    body = "vdd" if device.polarity == "p" else "vss"
    return [[run(kit, device, row, body)] for row in best[1]]


def matched_rows(cut, pairs, kind, share):
    """Pieces of every row of the cut strips in one kind, or None where it cannot balance them."""
    sets = balanced(cut[pairs[0][0]], share)
    if len(pairs) == 1 and (kind == "twin" or len(sets) % 2):
        # a lone pair has no second pair to mirror its rows, and in rows of their own its strips need
        # an even count of sets to stand in ABBA order
        return None

    def side(label, places, flip=False):
        return [flipped(cut[label][j]) if flip else cut[label][j] for j in (places[::-1] if flip else places)]

    rows_ = []
    if kind == "single":
        for t, places in enumerate(sets):
            for i, (a, b) in enumerate(pairs):
                rows_ += [side(label, places) for label in ((a, b) if (i + t) % 2 == 0 else (b, a))]
        return rows_
    sets = sorted(sets, key=lambda p: -run_length([cut[pairs[0][0]][j] for j in p]))
    t = 0
    while sets:
        longer = sets.pop(0)
        shorter = sets.pop() if sets and kind == "cross" else None
        t += 1
        for i, (a, b) in enumerate(pairs):
            a, b = (a, b) if (i + t) % 2 else (b, a)
            if shorter is None:
                rows_.append(side(a, longer) + side(b, longer, True))
            else:
                rows_ += [side(a, longer) + side(b, shorter, True), side(b, longer) + side(a, shorter, True)]
    return rows_


def balanced(parts, length):
    """Indices of parts shared out over as few sets of length (um) as hold them, the longest part first
    into the shortest set, so that the sets come out near equal."""
    count = min(len(parts), max(1, math.ceil(run_length(parts) / length)))
    places = [[] for _ in range(count)]
    for j in sorted(range(len(parts)), key=lambda j: -sum(parts[j].lengths)):
        min(places, key=lambda p: (run_length([parts[i] for i in p]), len(p))).append(j)
    return [sorted(p) for p in places]


def cmfb_rows(kit, nmos, pmos, chains, shape):
    """The tails folded into rows as shape (kind, length in um) gives, over the sense row PA RB PB RA;
    the diode alone."""
    if "fv" in chains:
        return cmfb_follower_rows(kit, nmos, pmos, chains)
    pieces = {label: piece_of(label, chain) for label, chain in chains.items()}
    p_rows = strip_rows(kit, pmos, pieces, chains, (("ta", "tb"),), *shape)
    if p_rows is None:
        return None
    p_rows.append([run(kit, pmos, [pieces["pa"], pieces["rb"], flipped(pieces["pb"]), flipped(pieces["ra"])],
                       "vdd")])
    n_rows = [[run(kit, nmos, [pieces["k"]], "vss")]]
    halves = ({"ta", "pa", "ra"}, {"tb", "pb", "rb"})
    return n_rows, p_rows, halves


def cmfb_follower_rows(kit, nmos, pmos, chains):
    """The CMFB that senses through followers: the followers in fingers, vcm's in the middle, over the
    sinks and the diodes; the tails over the pairs and the pmos unit of the sinks' diode."""
    pieces = {label: piece_of(label, chain) for label, chain in chains.items()}
    followers = fingers(pieces["fa"]) + fingers(pieces["fv"]) + [flipped(p) for p in fingers(pieces["fb"])]
    n_rows = [[run(kit, nmos, [pieces["ska"], pieces["skv"], pieces["u"], pieces["k"], flipped(pieces["skb"])],
                   "vss")],
              [run(kit, nmos, followers, "vss")]]
    p_rows = [[run(kit, pmos, [pieces["ta"], pieces["qu"], flipped(pieces["tb"])], "vdd")],
              [run(kit, pmos, [pieces["pa"], pieces["rb"], flipped(pieces["pb"]), flipped(pieces["ra"])], "vdd")]]
    halves = ({"ta", "pa", "ra", "fa", "ska"}, {"tb", "pb", "rb", "fb", "skb"})
    return n_rows, p_rows, halves


def packed_rows(kit, device, body, pieces, length):
    """Rows about length (um) long: the pieces of each width cut alike, at the cuts that fill the fewest
    rows, the parts longest first into the first row that holds them, then a short row of one width
    beside a short row of another where both fit."""
    widths = {}
    for piece, chain in pieces:
        widths.setdefault(piece.width, []).append((piece, chain))
    rows_ = []
    for width in sorted(widths, reverse=True):
        rows_ += [[row] for row in filled_rows(widths[width], length)]
    joined = []
    for row in sorted(rows_, key=lambda r: -run_length(r[0])):
        mate = next((j for j in joined if run_length(j[0]) + run_length(row[0]) <= length
                     and all(r[0].width != row[0][0].width for r in j)), None)
        if mate is None:
            joined.append(list(row))
        else:
            mate.append(row[0])
    return [[run(kit, device, r, body) for r in row] for row in joined]


def filled_rows(pieces, length):
    """Pieces of one width in rows no longer than length (um) where they can be: every piece with as many
    gates as the first cut at the same bounds, any other at its shortest parts, into as few rows as any
    such cut fills, with the shortest longest row and then the fewest parts."""
    first = pieces[0][0]
    least = parts_for(first, length)
    best = None
    for parts in range(least, least + 3):
        for bounds in cut_ways(len(first.lengths), parts):
            cut = []
            for piece, chain in pieces:
                if len(piece.lengths) == len(first.lengths):
                    cut += [(piece, chain, bounds, a, b) for a, b in zip(bounds, bounds[1:])]
                else:
                    cut += [(part, None, None, 0, len(part.lengths))
                            for part in folded(piece, chain, parts_for(piece, length))]
            # longest first into the first row that holds it, by the rough run length of each part
            cut.sort(key=lambda c: -sum(c[0].lengths[c[3]:c[4]]))
            places, spans = [], []
            for index, (piece, _, _, a, b) in enumerate(cut):
                span = run_length([piece]) - sum(piece.lengths) + sum(piece.lengths[a:b])
                k = next((k for k, used in enumerate(spans) if used + span <= length), None)
                if k is None:
                    places.append([index])
                    spans.append(span)
                else:
                    places[k].append(index)
                    spans[k] += span
            score = (max(spans) > length, len(places), max(spans), len(cut))
            if best is None or score < best[0]:
                best = (score, cut, places)
    _, cut, places = best
    parts = [piece if chain is None else cut_at(piece, chain, bounds)[bounds.index(a)]
             for piece, chain, bounds, a, _ in cut]
    return [[parts[index] for index in row] for row in places]


def bias_rows(kit, nmos, pmos, chains, length):
    """Every reference in rows of length (um), the first diode's units about the references that they
    feed, NMOS and PMOS apart."""
    pieces = {label: (piece_of(label, chain), chain) for label, chain in chains.items()}
    firsts = sorted((label for label in pieces if re.fullmatch(r"n\d+", label)), key=lambda s: int(s[1:]))
    half = len(firsts) // 2
    nmos_order = firsts[:half] + sorted(label for label in pieces if label not in firsts and
                                        polarity(kit, chains[label][0].model) == "n") + firsts[half:]
    pmos_order = sorted(label for label in pieces if polarity(kit, chains[label][0].model) == "p")
    n_rows = packed_rows(kit, nmos, "vss", [pieces[label] for label in nmos_order], length)
    p_rows = packed_rows(kit, pmos, "vdd", [pieces[label] for label in pmos_order], length)
    return n_rows, p_rows, (set(), set())


# The widest gate unit of a gate-capacitance row, um: wider units are drawn as parallel parts. Two rows
# of 14 um parts stay under the 27 um of one ring and under the room below a node's MIM array.
GATE_PART = 14.0

# the longest row of gate-capacitance parts, um, so that a node's rows fit under its MIM array
GATE_ROW = 90.0


def gate_rows(kit, nmos, pmos, chains):
    """Gate units from each node net to vss in parts of at most GATE_PART, the two nets' parts in ABBA order."""
    sides = {}
    for label, chain in chains.items():
        fet = chain[0]
        sides.setdefault(fet.g, []).append(fet)
    first, second = sorted(sides)
    parts = max(1, math.ceil(max(f.width for f in chains[next(iter(chains))]) / GATE_PART))
    pieces = {net: [Piece(f"{net}", part_width(f.width, parts), (f.length,), (f.s, f.d), f.g)
                    for f in fets for _ in range(parts)] for net, fets in sides.items()}
    order = []
    for k in range(len(pieces[first]) // 2):
        order += [pieces[first][2 * k], pieces[second][2 * k], pieces[second][2 * k + 1], pieces[first][2 * k + 1]]
    pitch = order[0].lengths[0] + 1.2
    per_row = max(k for k in range(4, len(order) + 1, 4) if len(order) % k == 0 and (k == 4 or k * pitch <= GATE_ROW))
    n_rows = [[run(kit, nmos, order[k:k + per_row], "vss")] for k in range(0, len(order), per_row)]
    return n_rows, [], ({first}, {second})


STRIP_SHAPES = tuple((kind, length) for kind in STRIP_KINDS for length in ROW_LENGTHS)

# each recipe with the shapes it is priced at, none where it has one arrangement
def small_stage_rows(kit, nmos, pmos, chains, shape):
    """The small input stage in the large stage's rows ("full") or in rows of half their length ("half")."""
    return (gms_rows if shape == "half" else gm_rows)(kit, nmos, pmos, chains)


SMALL_STAGE_SHAPES = ("full", "half")

RECIPES = (("_g", gate_rows, ()), ("_gm", gm_rows, ()), ("_gms", small_stage_rows, SMALL_STAGE_SHAPES), ("_mirror", mirror_rows, STRIP_SHAPES),
           ("_cmfb", cmfb_rows, STRIP_SHAPES), ("_bias", bias_rows, ROW_LENGTHS))


def has_recipe(name):
    return any(re.search(rf"{suffix}\d*$", name) for suffix, _, _ in RECIPES)


def recipe(name):
    """The recipe of a sub-cell and its shapes."""
    for suffix, function, offered in RECIPES:
        if re.search(rf"{suffix}\d*$", name):
            return function, offered
    raise ValueError(f"no layout recipe for subcircuit {name}")


def shapes(name):
    return recipe(name)[1] or (None,)


def recipe_rows(kit, nmos, pmos, sub, shape):
    """NMOS rows, PMOS rows and halves of a sub-cell in a shape where its recipe takes one, or None
    where the recipe does not offer that shape."""
    function, offered = recipe(sub.name)
    chains = composites(sub.fets)
    found = function(kit, nmos, pmos, chains, shape) if offered else function(kit, nmos, pmos, chains)
    if found is not None:
        # a device that the recipe does not place would be missing from the drawing: the gate area on
        # each gate net and length must be the subcircuit's, within the parts' rounding of width to 10 nm
        wanted, placed = {}, {}
        for f in sub.fets:
            key = (f.g, round(f.length, 3))
            wanted[key] = wanted.get(key, 0.0) + f.width * f.length
        for group in found[:2]:
            for row in group:
                for line in row:
                    for p in line:
                        if p.label != "D":
                            for length in p.lengths:
                                key = (p.gate, round(length, 3))
                                placed[key] = placed.get(key, 0.0) + p.width * length
        short = sorted(f"{gate} at L {length:g} um ({placed.get((gate, length), 0.0):.2f} of {area:.2f} um2)"
                       for (gate, length), area in wanted.items()
                       if abs(placed.get((gate, length), 0.0) - area) > 0.01 * area)
        extra = sorted(f"{gate} at L {length:g} um" for gate, length in placed if (gate, length) not in wanted)
        if short or extra:
            raise ValueError(f"the recipe of {sub.name} does not draw its subcircuit's gates: "
                             + "; ".join(short + [f"{e} not in the subcircuit" for e in extra]))
    return found


def chunks(kit, rows_, body, probes):
    """Rows cut into groups no taller than a ring may be, keeping their order."""
    out, current = [], []
    for row in rows_:
        if current and rows.rows_height(current + [row], probes, kit.RULES, body) > RING_HEIGHT:
            out.append(current)
            current = []
        current.append(row)
    return out + [current]


class Crossing(Exception):
    """Tracks of two linked nets would meet between two groups drawn side by side."""


def column_order(left, right, nets, pitch):
    """Order of the link columns between a left and a right column of groups. A track from the left
    reaches its net's column, and one from the right reaches its own, so where a left track of net a
    and a right track of net b share a height, a's column must stand left of b's."""
    after = {net: set() for net in nets}
    for a, ys_a in left.items():
        for b, ys_b in right.items():
            if a != b and a in after and b in after and any(abs(p - q) < pitch for p in ys_a for q in ys_b):
                after[a].add(b)
    order = []
    waiting = {net: sum(net in found for found in after.values()) for net in nets}
    ready = sorted(net for net in nets if not waiting[net])
    while ready:
        net = ready.pop(0)
        order.append(net)
        for following in sorted(after[net]):
            waiting[following] -= 1
            if not waiting[following]:
                ready.append(following)
        ready.sort()
    if len(order) != len(nets):
        raise Crossing("the link columns cannot be ordered")
    return order


def shared_nets(groups):
    """Nets of more than one group, each group given as its rows and its body net, except a net that is
    the body of every group it is in: those rings share their sides."""
    nets = [{n for row in rows_ for r in row for p in r for n in p.nets + (p.gate,) if n} | {body}
            for rows_, body in groups]
    return sorted(n for n in set().union(*nets) if sum(n in found for found in nets) > 1
                  and any(n in found and n != body for found, (_, body) in zip(nets, groups)))


def place_groups(kit, script, groups, probes, x0, shared, link_x):
    """Groups one over another from (x0, 0), rings of one tap type sharing a side, every ring as wide
    as the widest, so that shared sides meet only at their corners."""
    rules = kit.RULES
    trial = magic.Script(kit, script.cell)
    inner = []
    for device, body, ring, group_rows in groups:
        done = rows.group(trial, kit, device, group_rows, body, ring, origin=(x0, 0), probes=probes[device.name],
                          links=shared)
        inner.append(done.outer.enlarged(-rules["ring_width"] - rules["ring_clearance"], 0))
    extent = (min(box.left for box in inner), max(box.right for box in inner))
    drawn = []
    top = None
    for device, body, ring, group_rows in groups:
        y = 0
        if top is not None:
            # an ntap ring keeps its nwell clear of a ptap ring
            same = drawn[-1][1] == body
            y = top - rules["ring_width"] if same else top + RING_SPACE
            y += rules["ring_width"] + rules["ring_clearance"]
        done = rows.group(script, kit, device, group_rows, body, ring, origin=(x0, y), probes=probes[device.name],
                          links=shared, link_x=link_x, extent=extent)
        drawn.append((done, body))
        top = done.outer.top
    return drawn


def arrange(kit, sub, groups, probes, beside):
    """Script, drawn groups and outer box of a sub-cell: every group one over another with the link
    columns right of the rings, or the NMOS groups left of the PMOS groups with the link columns in the
    channel between them. The columns are metal1 outside every ring, so a sub-cell wires on metal1 and
    metal2 alone."""
    shared = shared_nets([(g[3], g[1]) for g in groups])
    rules = kit.RULES
    pitch = rules["bus_pitch"]
    script = magic.Script(kit, sub.name)
    trial = magic.Script(kit, sub.name)
    if not beside:
        edge = max(done.outer.right for done, _ in place_groups(kit, trial, groups, probes, 0, shared, {}))
        link_x = {net: edge + LINK_SPACE + k * pitch for k, net in enumerate(shared)}
        drawn = place_groups(kit, script, groups, probes, 0, shared, link_x)
    else:
        left = [g for g in groups if g[0].polarity == "n"]
        right = [g for g in groups if g[0].polarity == "p"]
        probe_left = place_groups(kit, trial, left, probes, 0, shared, {})
        probe_right = place_groups(kit, trial, right, probes, 0, shared, {})
        edge = max(done.outer.right for done, _ in probe_left)
        channel = 2 * RING_SPACE + max(len(shared) - 1, 0) * pitch
        x_right = edge + channel - min(done.outer.left for done, _ in probe_right)
        places = {net: edge + RING_SPACE + k * pitch for k, net in enumerate(shared)}
        heights = []
        for side, x0 in ((left, 0), (right, x_right)):
            found = {}
            for done, _ in place_groups(kit, trial, side, probes, x0, shared, places):
                for net, tracks in done.tracks.items():
                    found.setdefault(net, []).extend(y for _, _, y in tracks)
            heights.append(found)
        order = column_order(heights[0], heights[1], shared, rules["track_pitch_over"])
        link_x = {net: edge + RING_SPACE + k * pitch for k, net in enumerate(order)}
        drawn = place_groups(kit, script, left, probes, 0, shared, link_x)
        drawn += place_groups(kit, script, right, probes, x_right, shared, link_x)

    via1 = rules["via1"]
    for net, x in link_x.items():
        ys = [y for done, _ in drawn for _, _, y in done.tracks.get(net, [])]
        script.paint(kit.MAGIC["met1"], x - via1 // 2, min(ys) - via1 // 2 - 60, x + via1 // 2, max(ys) + via1 // 2 + 60)
    outer = drawn[0][0].outer
    for done, _ in drawn[1:]:
        outer += done.outer
    if link_x:
        outer += kdb.Box(min(link_x.values()) - via1, outer.bottom, max(link_x.values()) + via1, outer.top)
    return script, drawn, outer


def draw(kit, sub, folder):
    """Magic script of one sub-cell: NMOS rows in ptap rings and PMOS rows in ntap rings, stacked or
    side by side in the shape that the area model ranks first, their shared nets joined on metal1.
    Returns the script, outer box, gate places, the halves of its matched groups and the option drawn."""
    # imported here because the area model imports this module
    from . import area

    data = kit.LPF2
    nmos, pmos = kits.device(kit, data["nmos"]), kits.device(kit, data["pmos"])
    probes = {d.name: rows.Probes(kit, d, folder) for d in (nmos, pmos)}
    found = None
    for option in area.options(kit, sub):
        n_rows, p_rows, halves = recipe_rows(kit, nmos, pmos, sub, option.shape)
        groups = [(nmos, "vss", "ptap", c) for c in chunks(kit, n_rows, "vss", probes[nmos.name])]
        groups += [(pmos, "vdd", "ntap", c) for c in chunks(kit, p_rows, "vdd", probes[pmos.name]) if p_rows]
        try:
            found = arrange(kit, sub, groups, probes, option.beside)
        except Crossing:
            continue
        break
    if found is None:
        raise ValueError(f"{sub.name}: the link columns cross in every arrangement")
    script, drawn, outer = found

    # ports in the subcircuit's order, a supply on the ring of its own tap type
    for index, net in enumerate(sub.ports, start=1):
        if net in ("vss", "vdd"):
            box = next((done.ports[net] for done, body in drawn if body == net), None)
        else:
            box = next((done.ports[net] for done, _ in drawn if net in done.ports), None)
        if box is None:
            raise ValueError(f"{sub.name}: port {net} is drawn nowhere")
        layer = kit.MAGIC["met1"] if net in ("vss", "vdd") else kit.MAGIC["met2"]
        script.port(net, layer, box.left, box.bottom, box.right, box.top, index)
    gates = [g for done, _ in drawn for g in done.gates]
    return script, outer, gates, halves, option


def group_span(kit, group_rows, probes):
    gap = kit.RULES["unit_gap"]
    widest = 0
    for row in group_rows:
        length = sum(sum(rows.piece_length(p, probes) + gap for p in r) + gap for r in row) - 2 * gap
        widest = max(widest, length)
    return widest


def node_cells(kit, top):
    """The capacitors of the block's own subcircuit as sub-cells: each node's gate units as a subcircuit
    NAME_gN, and its MIM units as the entries of a caparray NAME_cN, half of them with their plates swapped."""
    gates, arrays = {}, {}
    for line in top.text.splitlines():
        words = line.split()
        found = re.fullmatch(r"XG(\d)[PN]_\d+", words[0]) if words else None
        if found:
            gates.setdefault(found.group(1), []).append(line)
        found = re.fullmatch(r"XC(\d)_\d+", words[0]) if words else None
        if found:
            arrays.setdefault(found.group(1), []).append(words)
    subs = {}
    for node, lines in sorted(gates.items()):
        nets = sorted({line.split()[2] for line in lines})
        name = f"{top.name}_g{node}"
        text = "\n".join([f".subckt {name} {' '.join(nets)} vss"] + lines + [f".ends {name}", ""])
        subs[name] = parse(text)[name]
    caps = {}
    for node, entries in sorted(arrays.items()):
        model = entries[0][3]
        device = next(c for c in kit.CAPACITORS.values() if c.model == model)
        params = size_params(entries[0][4:])
        pairs = [tuple(e[1:3]) for e in entries]
        nets = list(dict.fromkeys(pairs))
        counts = [pairs.count(n) for n in nets]
        caps[f"{top.name}_c{node}"] = (device, microns(params["W"]), microns(params["L"]), counts, nets)
    return subs, caps


def draw_array(kit, name, device, width, length, counts, nets, folder):
    """A caparray of the node's entries about one centre, spare places inside the dummy ring left empty."""
    tops, grid = caparray.unit_grid(counts, nets)
    ports = caparray.ports_of(nets)
    about = f"{name}: {sum(counts)} MIM units of lpf2, entries {','.join(map(str, counts))}, plates swapped"
    text = caparray.netlist(name, about, kit, device, width, length, grid, nets, ports)
    script, outer = caparray.layout(kit, device, width, length, grid, nets, tops, ports, name, folder)
    return text, script, outer, grid


def write(netlist_path, out, names=None):
    """Draws every sub-cell of a sized lpf2 netlist into out (NAME.gds, .mag, .lef, .spice, .json)."""
    kit = kits.load("sky130")
    with open(netlist_path) as handle:
        netlist_text = handle.read()
    subs = parse(netlist_text)
    top = subs.get("lpf2")
    caps = {}
    if top is not None:
        extra, caps = node_cells(kit, top)
        subs.update(extra)
    written = []
    for name, (device, width, length, counts, nets) in caps.items():
        if names and name not in names:
            continue
        with tempfile.TemporaryDirectory(prefix="gold-tile-") as work:
            text, script, outer, grid = draw_array(kit, name, device, width, length, counts, nets, work)
            record = {"given": {"netlist": netlist_path}, "resolved": {
                "kit": kit.NAME, "cell": name, "device": device.name, "W": width, "L": length,
                "units": counts, "nets": [list(n) for n in nets],
                "mim_um2": round(sum(counts) * width * length, 2),
                "rows": ["".join("." if u is None else "D" if u == "D" else format(u, "x") for u in row)
                         for row in reversed(grid)]}}
            written += cells_build.views(work, os.path.join(out, name), name, kit, text, script, outer, record,
                                         timeout=1200)
    for name, sub in subs.items():
        if names and name not in names or not has_recipe(name):
            continue
        with tempfile.TemporaryDirectory(prefix="gold-tile-") as work:
            script, outer, gates, halves, option = draw(kit, sub, work)
            record = {"given": {"netlist": netlist_path}, "resolved": {
                "kit": kit.NAME, "cell": name, "shape": option.shape, "beside": option.beside,
                "gate_um2": round(sum(area for _, area, _ in gates), 2),
                "gates": [[label, round(area, 3), [box.left, box.bottom, box.right, box.top]]
                          for label, area, box in gates],
                "halves": [sorted(h) for h in halves]}}
            written += cells_build.views(work, os.path.join(out, name), name, kit, sub.text, script, outer, record)

    # each array with the cells that the floorplan stands under it
    if top is not None:
        from . import area as area_model, floorplan, overlay
        plan = floorplan.floorplan(area_model.boxes(kit, netlist_text, top.name))
        for array, placed in sorted(plan["stacks"].items()):
            if placed and (not names or overlay.name_of(array) in names):
                written += overlay.build(out, array, [(cell, gap) for cell, _, _, gap, _ in placed], placed[0][4])
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gold_tile.blocks.lpf2.layout",
                                     description="Draw the sub-cells of a sized lpf2 netlist, each in a folder of its own.")
    parser.add_argument("--netlist", required=True, help="the sized netlist, such as build/sky130/lpf2/lpf2.spice")
    parser.add_argument("-o", "--out", required=True, help="folder of the sub-cells' folders")
    parser.add_argument("cells", nargs="*", help="only these sub-cells")
    args = parser.parse_args(argv)
    try:
        written = write(args.netlist, args.out, args.cells or None)
    except (OSError, ValueError, kits.UsageError, magic.MagicError) as e:
        print(f"lpf2 layout: {e}", file=sys.stderr)
        return 1
    print(f"lpf2 layout: {len({os.path.dirname(p) for p in written})} sub-cells in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
