"""The gold-tile command."""

import argparse
import os
import re
import sys

from . import kits, spice
from .cells import mirror, pair
from .draw import magic


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise kits.UsageError(message)


def _length(text):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a length in um")


def _common(sub):
    sub.add_argument("--kit", required=True, help="sky130 or sg13g2")
    sub.add_argument("--dev", required=True, help="a MOS device of the kit, such as nfet_01v8_lvt")
    sub.add_argument("--W", type=_length, help="unit finger width in um")
    sub.add_argument("--L", type=_length, help="unit finger length in um")
    sub.add_argument("--ring", help="guard ring tap: ptap around NMOS, ntap around PMOS (the default)")
    sub.add_argument("-o", required=True, metavar="FOLDER", help="output folder; its name is the cell's")
    sub.add_argument("--sim", action="store_true", help="run the cell's quick bench in ngspice")


def parser():
    top = Parser(prog="gold-tile", description="Analog primitives with guard rings and dummies.")
    subs = top.add_subparsers(dest="command", required=True, parser_class=Parser)
    sub = subs.add_parser("mirror", help="current mirror, one row about a common centroid")
    _common(sub)
    sub.add_argument("--ratio", default="1:1", help="reference to output units, M:N")
    sub.add_argument("--dummies", type=int, default=1, help="dummy units at each row end")
    sub = subs.add_parser("pair", help="differential pair, common source")
    _common(sub)
    sub.add_argument("--fingers", type=int, default=4, help="unit fingers a device")
    sub.add_argument("--pattern", default="ABBA", help="ABBA (one row) or ABBA/BAAB (two rows)")
    sub = subs.add_parser("check-rings", help="the ring and dummy check on a GDS")
    sub.add_argument("gds", nargs="?")
    sub.add_argument("--cell")
    sub.add_argument("--kit")
    sub.add_argument("--config", help="a signoff configuration: every cell of its [library]")
    return top


def quick_bench(kind, args, cell, paths):
    kit = kits.load(args.kit)
    device = kits.device(kit, args.dev)
    netlist = paths[0]
    folder = os.path.join(args.o, "sim")
    if kind == "mirror":
        ref, out = (int(v) for v in args.ratio.split(":"))
        bench = "mirror" if device.polarity == "n" else "mirror_p"
        deck = spice.bench_deck(bench, cell, netlist, kit, params={"ratio": out / ref})
        found = spice.run(deck, folder, expect=("ratio_error_pct",), kit=kit)
        print(f"ratio_error_pct = {found['ratio_error_pct']:.4g}")
    else:
        bench = "pair" if device.polarity == "p" else "pair_n"
        deck = spice.bench_deck(bench, cell, netlist, kit)
        found = spice.run(deck, folder, expect=("offset_mv", "gm_us"), kit=kit)
        print(f"offset_mv = {found['offset_mv']:.4g}")
        print(f"gm_us = {found['gm_us']:.4g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        args = parser().parse_args(argv)
        if args.command == "check-rings":
            from .checks import rings
            passed = [args.gds] if args.gds else []
            for key in ("cell", "kit", "config"):
                if getattr(args, key):
                    passed += [f"--{key}", getattr(args, key)]
            return rings.main(passed)
        module = mirror if args.command == "mirror" else pair
        module.resolve(args)
        cell = os.path.basename(os.path.normpath(args.o))
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell):
            raise kits.UsageError(f"bad -o {args.o}: the folder's name '{cell}' is the cell's; accepted: "
                                  "letters, digits and _, not starting with a digit")
        paths = module.make(args, cell)
        for path in paths:
            print(path)
        if args.sim:
            quick_bench(args.command, args, cell, paths)
    except kits.UsageError as exc:
        print(f"gold-tile: {exc}", file=sys.stderr)
        return 2
    except (magic.MagicError, spice.SimError) as exc:
        print(f"gold-tile: {exc}", file=sys.stderr)
        return 1
    return 0
