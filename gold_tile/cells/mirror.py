"""Current mirror: one row of reference and output units about a common centroid."""

from .. import kits, place
from . import build


def resolve(args):
    kit = kits.load(args.kit)
    device = kits.device(kit, args.dev)
    ref, out = place.parse_ratio(args.ratio)
    width = kit.DEFAULT_SIZE["mirror"][0] if args.W is None else args.W
    length = kit.DEFAULT_SIZE["mirror"][1] if args.L is None else args.L
    build.check_size(device, width, length)
    build.check_count("--dummies", args.dummies, build.DUMMIES)
    rail = "vss" if device.polarity == "n" else "vdd"
    ring = resolve_ring(args.ring, device)
    row = place.ratio_row(ref, out, args.dummies)
    nets = {"A": dict(d="ref", g="ref", s=rail), "B": dict(d="out", g="ref", s=rail),
            "D": dict(d=rail, g=rail, s=rail)}
    return kit, device, dict(ref=ref, out=out, width=width, length=length, rail=rail, ring=ring,
                             rows=[row], nets=nets, ports=["ref", "out", rail])


def resolve_ring(ring, device):
    if ring is None:
        return device.tap
    if ring != device.tap:
        raise kits.UsageError(f"bad --ring {ring} for {device.name}; accepted: {device.tap}")
    return ring


def default_name(args):
    """mir14 for a 1:4 mirror; an underscore parts the terms once either has two digits."""
    ref, out = place.parse_ratio(args.ratio)
    return f"mir{ref}{out}" if max(ref, out) < 10 else f"mir{ref}_{out}"


def make(args, cell, out):
    kit, device, p = resolve(args)
    about = f"{p['ref']}:{p['out']} current mirror"
    record = {"given": vars(args), "resolved": {
        "kit": kit.NAME, "device": device.name, "model": device.model, "ratio": [p["ref"], p["out"]],
        "W": p["width"], "L": p["length"], "dummies": args.dummies, "ring": p["ring"],
        "rows": ["".join(r) for r in p["rows"]], "ports": p["ports"]}}
    return build.write(out, cell, about, kit, device, p["width"], p["length"], p["rows"], p["nets"],
                       p["ports"], p["rail"], p["ring"], record)
