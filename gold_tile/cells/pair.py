"""Differential pair: common source, ABBA or ABBA/BAAB unit order, dummies at each row end."""

from .. import kits, place
from . import build
from .mirror import resolve_ring


def resolve(args):
    kit = kits.load(args.kit)
    device = kits.device(kit, args.dev)
    width = kit.DEFAULT_SIZE["pair"][0] if args.W is None else args.W
    length = kit.DEFAULT_SIZE["pair"][1] if args.L is None else args.L
    build.check_size(device, width, length)
    rows = place.pair_rows(args.fingers, args.pattern)
    ring = resolve_ring(args.ring, device)
    body = "vss" if device.polarity == "n" else "vdd"
    nets = {"A": dict(d="da", g="inp", s="s"), "B": dict(d="db", g="inn", s="s"),
            "D": dict(d="s", g="s", s="s")}
    return kit, device, dict(width=width, length=length, body=body, ring=ring, rows=rows, nets=nets,
                             ports=["inp", "inn", "da", "db", "s", body])


def default_name(args):
    """pair4 for four fingers a device in one row, pair4x2 for two rows."""
    return f"pair{args.fingers}" + ("x2" if "/" in args.pattern else "")


def make(args, cell, out):
    kit, device, p = resolve(args)
    about = f"differential pair, {args.fingers} fingers a side, {args.pattern}"
    record = {"given": vars(args), "resolved": {
        "kit": kit.NAME, "device": device.name, "model": device.model, "fingers": args.fingers,
        "pattern": args.pattern, "W": p["width"], "L": p["length"], "ring": p["ring"],
        "rows": ["".join(r) for r in p["rows"]], "ports": p["ports"]}}
    return build.write(out, cell, about, kit, device, p["width"], p["length"], p["rows"], p["nets"],
                       p["ports"], p["body"], p["ring"], record)
