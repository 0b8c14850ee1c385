"""Monte Carlo runs of the linear bench with the kit's mismatch models, and the summary of their fc."""

import argparse
import csv
import math
import os
import queue
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

from .. import kits, spice
from ..blocks.lpf2 import build as block, sizing

FC = 100.0
RUNS_MAX = 1000
WORKERS_MAX = 4
FIRST_SEED = 1001
PROGRESS_EVERY = 20
BINS = 20


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise kits.UsageError(message)


def _bounded(low, high, what):
    def parse(text):
        if not (text.isascii() and text.isdigit()) or not low <= int(text) <= high:
            raise argparse.ArgumentTypeError(f"bad {what} '{text}'; accepted: a whole number from {low} to {high}")
        return int(text)
    return parse


def parser():
    p = Parser(prog="python3 -m gold_tile.checks.mc",
               description=f"Mismatch runs of the linear bench at one corner, each with its own fixed seed "
                           f"(from {FIRST_SEED} up), and the mean, sigma and histogram of fc.")
    p.add_argument("--kit", required=True, help="sky130 or sg13g2")
    p.add_argument("--netlist", help="netlist that holds the cell; without it the block call sizes lpf2 "
                                     f"for {FC:g} Hz into the output folder")
    p.add_argument("--runs", required=True, type=_bounded(2, RUNS_MAX, "RUNS"),
                   help=f"number of runs, 2 to {RUNS_MAX}")
    p.add_argument("--cell", default="lpf2")
    p.add_argument("--bench", default="linear", help="a deck of benches/ by name, or a path to a .sp deck")
    p.add_argument("--corner", default="tt")
    p.add_argument("--workers", default=2, type=_bounded(1, WORKERS_MAX, "workers"),
                   help=f"ngspice runs side by side, 1 to {WORKERS_MAX}")
    p.add_argument("-o", "--out", default="build/mc")
    return p


def summary(values):
    """Mean, sample sigma, least and greatest of the run figures."""
    values = list(values)
    if len(values) < 2:
        raise ValueError(f"a spread needs 2 runs or more, got {len(values)}")
    bad = [value for value in values if not math.isfinite(value)]
    if bad:
        raise ValueError(f"run figure {bad[0]} is not a finite number")
    mean = math.fsum(values) / len(values)
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"runs": len(values), "mean": mean, "sigma": sigma, "least": min(values), "greatest": max(values)}


def table(stats, first_seed, corner):
    rows = [("runs", f"{stats['runs']}"),
            ("seeds", f"{first_seed} to {first_seed + stats['runs'] - 1}"),
            ("corner", corner),
            ("mean fc", f"{stats['mean']:.3f} Hz"),
            ("sigma fc", f"{stats['sigma']:.3f} Hz"),
            ("sigma/mean", f"{100 * stats['sigma'] / stats['mean']:.3f}%"),
            ("least fc", f"{stats['least']:.3f} Hz"),
            ("greatest fc", f"{stats['greatest']:.3f} Hz")]
    lines = ["| figure | value |", "|---|---|"] + [f"| {name} | {value} |" for name, value in rows]
    return "\n".join(lines) + "\n"


def histogram(values, stats, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4))
    axes.hist(values, bins=BINS, color="#4a7ab0", edgecolor="white")
    axes.axvline(stats["mean"], color="black", linewidth=1)
    axes.set_xlabel("fc (Hz)")
    axes.set_ylabel("runs")
    axes.set_title(f"{title}: mean {stats['mean']:.2f} Hz, sigma {stats['sigma']:.2f} Hz")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def fc_of(found, index):
    fc = found.get("fc_hz")
    if fc is None or not math.isfinite(fc) or fc <= 0:
        raise spice.SimError(f"run {index} printed no usable fc_hz ({fc})")
    return fc


def run_all(args, kit):
    # every run gets its seed from its index, so a worker's order changes nothing
    seeds = [FIRST_SEED + index for index in range(args.runs)]
    folders = queue.Queue()
    for worker in range(args.workers):
        folders.put(os.path.join(args.out, f"worker{worker}"))

    def one(index):
        folder = folders.get()
        try:
            deck = spice.bench_deck(args.bench, args.cell, args.netlist, kit, corner=args.corner,
                                    seed=seeds[index])
            found = spice.run(deck, folder, name=f"run{index:04d}", expect=("fc_hz",), kit=kit)
            return fc_of(found, index)
        finally:
            folders.put(folder)

    values = [None] * args.runs
    start = time.time()
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = {pool.submit(one, index): index for index in range(args.runs)}
        done_count = 0
        pending = set(futures)
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                index = futures[future]
                error = future.exception()
                if error is not None:
                    for other in pending:
                        other.cancel()
                    raise spice.SimError(f"run {index} (seed {seeds[index]}): {error}")
                values[index] = future.result()
                done_count += 1
                if done_count % PROGRESS_EVERY == 0 or done_count == args.runs:
                    print(f"mc: {done_count} of {args.runs} runs, {time.time() - start:.0f} s", flush=True)
    return seeds, values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        args = parser().parse_args(argv)
        kit = kits.load(args.kit)
        if args.netlist is None:
            kit = block.check(args.cell, args.kit, FC, block.IBIAS_NA)
            _, paths = block.write(kit, FC, block.IBIAS_NA, args.cell, os.path.join(args.out, args.cell))
            print(f"mc: {args.cell} sized for {FC:g} Hz into {os.path.dirname(paths[0])}")
            args.netlist = paths[0]
        elif not os.path.isfile(args.netlist):
            raise kits.UsageError(f"bad --netlist {args.netlist}: no such file; accepted: a built netlist")
        seeds, values = run_all(args, kit)
        stats = summary(values)
    except kits.UsageError as exc:
        print(f"mc: {exc}", file=sys.stderr)
        return 2
    except (spice.SimError, sizing.Rejected, ValueError) as exc:
        print(f"mc: {exc}", file=sys.stderr)
        return 1

    with open(os.path.join(args.out, "fc_runs.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "seed", "fc_hz"])
        writer.writerows([index, seed, f"{value:.6g}"] for index, (seed, value) in enumerate(zip(seeds, values)))
    text = table(stats, seeds[0], args.corner)
    with open(os.path.join(args.out, "fc_summary.md"), "w") as handle:
        handle.write(text)
    histogram(values, stats, os.path.join(args.out, "fc_histogram.png"),
              f"{args.cell} on {args.kit}, {stats['runs']} runs at {args.corner}")
    print(text, end="")
    print(f"mc: summary, runs and histogram written into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
