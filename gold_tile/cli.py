"""The gold-tile command."""

import argparse
import math
import os
import re
import shutil
import sys

from . import kits, place, spice
from .blocks.lpf2 import build as block, sizing
from .cells import build, caparray, mirror, pair
from .draw import magic


class Parser(argparse.ArgumentParser):
    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        # argparse takes '-inf' or '-1e3' for an option and names no value, so they count as numbers
        self._negative_number_matcher = re.compile(
            r"^-(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$|^-(inf|infinity|nan)$", re.I)

    def error(self, message):
        raise kits.UsageError(message)


def _finite(what, example):
    def parse(text):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise argparse.ArgumentTypeError(f"'{text}' is not a finite {what}; accepted: a number such as {example}")
        return value
    return parse


_length = _finite("length in um", "2.5")
_number = _finite("number", "100")


def _count(text):
    if not (text.isascii() and text.isdigit()):
        raise argparse.ArgumentTypeError(f"'{text}' is not a count; accepted: a whole number such as 4")
    return int(text)


def _common(sub):
    sub.add_argument("--kit", required=True, help="sky130 or sg13g2")
    sub.add_argument("--dev", required=True, help="a MOS device of the kit, such as nfet_01v8_lvt")
    sub.add_argument("--W", type=_length,
                     help=f"unit finger width in um, from the device's least width to {build.MAX_W:g}")
    sub.add_argument("--L", type=_length,
                     help=f"unit finger length in um, from the device's least length to {build.MAX_L:g}")
    sub.add_argument("--ring", help="guard ring tap: ptap around NMOS, ntap around PMOS (the default)")
    _output(sub)


def _output(sub):
    sub.add_argument("-o", metavar="FOLDER",
                     help="output folder, whose name is the cell's (default: build/NAME, NAME made from the call)")
    sub.add_argument("--sim", action="store_true", help="run the cell's quick bench in ngspice")


def parser():
    top = Parser(prog="gold-tile", description="Analog primitives with guard rings and dummies.")
    subs = top.add_subparsers(dest="command", required=True, parser_class=Parser)
    sub = subs.add_parser("mirror", help="current mirror, one row about a common centroid")
    _common(sub)
    sub.add_argument("--ratio", default="1:1",
                     help=f"reference to output units, M:N, each from 1 to {place.MAX_RATIO_TERM}")
    low, high = build.DUMMIES
    sub.add_argument("--dummies", type=_count, default=1, help=f"dummy units at each row end, {low} to {high}")
    sub = subs.add_parser("pair", help="differential pair, common source")
    _common(sub)
    sub.add_argument("--fingers", type=_count, default=4,
                     help=f"unit fingers a device, even, from 2 to {place.MAX_FINGERS}")
    sub.add_argument("--pattern", default="ABBA", help="ABBA (one row) or ABBA/BAAB (two rows)")
    sub = subs.add_parser("caparray", help="capacitor array of MIM units about one centre, dummy ring and ptap ring")
    sub.add_argument("--kit", required=True, help="sky130 or sg13g2")
    sub.add_argument("--dev", required=True,
                     help="a MIM device of the kit: cap_mim_m3_1 or cap_mim_m3_2 on sky130, cap_cmim on sg13g2")
    sub.add_argument("--units", required=True,
                     help=f"unit counts of the entries, comma-separated, at most {place.ENTRIES_MAX} entries "
                          f"and {place.UNITS_MAX} units in all")
    sub.add_argument("--pattern", default="centroid", help="centroid: every entry about the array centre")
    sub.add_argument("--nets", help="TOP:BOTTOM plate nets of each entry, comma-separated "
                                    "(default: top over bd, b0, b1 and so on), at most two top nets")
    sub.add_argument("--W", type=_length,
                     help="unit width in um, 2 to 30 on sky130 and 2.5 to 30 on sg13g2, in steps of 0.01")
    sub.add_argument("--L", type=_length, help="unit length in um, within the same range as --W")
    _output(sub)
    sub = subs.add_parser("block", help="a block sized from its specification: lpf2")
    sub.add_argument("name", help="the block: lpf2")
    sub.add_argument("--kit", required=True, help="sky130 or sg13g2")
    low, high = sizing.FC_RANGE
    sub.add_argument("--fc", type=_number, required=True, help=f"cutoff frequency in Hz, {low:g} to {high:g}")
    low, high = (value * 1e9 for value in sizing.IBIAS_RANGE)
    sub.add_argument("--ibias", type=_number, default=block.IBIAS_NA,
                     help=f"bias current at 27 C in nA, {low:g} to {high:g} (default 5)")
    _output(sub)
    sub = subs.add_parser("check-rings", help="the ring and dummy check on a GDS")
    sub.add_argument("gds", nargs="?")
    sub.add_argument("--cell")
    sub.add_argument("--kit")
    sub.add_argument("--config", help="a signoff configuration: every cell of its [library]")
    return top


def quick_bench(kind, args, cell, out, paths):
    kit = kits.load(args.kit)
    device = kits.device(kit, args.dev)
    netlist = paths[0]
    folder = os.path.join(out, "sim")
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


def output_folder(given, default):
    """The output folder and the cell's name: -o as given, or build/NAME with the call's default name."""
    out = given if given is not None else os.path.join("build", default)
    cell = os.path.basename(os.path.normpath(out))
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell):
        raise kits.UsageError(f"bad -o {out}: the folder's name '{cell}' is the cell's; accepted: "
                              "letters, digits and _, not starting with a digit")
    return out, cell


def make_folder(out):
    """Makes the output folder before anything is drawn; returns the folders it made, outermost first."""
    made = []
    path = os.path.abspath(out)
    while not os.path.isdir(path):
        made.append(path)
        parent = os.path.dirname(path)
        if parent == path:
            break
        path = parent
    made.reverse()
    try:
        os.makedirs(out, exist_ok=True)
        probe = os.path.join(out, ".gold-tile-probe")
        with open(probe, "w"):
            pass
        os.remove(probe)
    except OSError as exc:
        for folder in reversed(made):
            shutil.rmtree(folder, ignore_errors=True)
        raise kits.UsageError(f"bad -o {out}: the folder cannot be made or written ({exc.strerror}); "
                              "accepted: a folder that can be made and written") from exc
    return made


def written(args, module):
    """Resolves the call, makes its output folder and the views; a failure takes the made folders away."""
    module.resolve(args)
    out, cell = output_folder(args.o, module.default_name(args))
    made = make_folder(out)
    try:
        return cell, out, module.make(args, cell, out)
    except BaseException:
        for folder in reversed(made):
            shutil.rmtree(folder, ignore_errors=True)
        raise


def make_block(args):
    cell, out, (_, paths) = written(args, block)
    what = "sized netlist, sizing report and layout" if block.drawn(args.kit, cell) else \
        "sized netlist and sizing report; no layout is drawn yet"
    print(f"{cell} written into {out} ({what}):")
    for path in paths:
        print(path)
    if args.sim:
        kit = kits.load(args.kit)
        deck = spice.bench_deck("linear", cell, paths[0], kit)
        found = spice.run(deck, os.path.join(out, "sim"), expect=LINEAR, kit=kit)
        for name in LINEAR:
            print(f"{name} = {found[name]:.4g}")
    return 0


LINEAR = ("idd_na", "fc_hz", "dc_gain_db", "atten_1k_db", "irn_uvrms", "psrr_db")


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
        if args.command == "block":
            return make_block(args)
        module = {"mirror": mirror, "pair": pair, "caparray": caparray}[args.command]
        cell, out, paths = written(args, module)
        print(f"{cell} written into {out}:")
        for path in paths:
            print(path)
        if args.sim and module is caparray:
            caparray.quick_bench(args, cell, out, paths[0])
        elif args.sim:
            quick_bench(args.command, args, cell, out, paths)
    except kits.UsageError as exc:
        print(f"gold-tile: {exc}", file=sys.stderr)
        return 2
    except (magic.MagicError, spice.SimError, sizing.Rejected) as exc:
        print(f"gold-tile: {exc}", file=sys.stderr)
        return 1
    return 0
