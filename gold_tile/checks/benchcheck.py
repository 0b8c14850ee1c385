"""The thd and dr decks of benches/ against their reference copies, point by point on one netlist."""

import argparse
import concurrent.futures
import math
import os
import sys

from .. import kits, spice
from ..blocks.lpf2 import study

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
REFERENCES = {"thd": os.path.join(ROOT, "tests", "cases", "thd_reference.sp"),
              "dr": os.path.join(ROOT, "tests", "cases", "dr_reference.sp")}

# figure: its bench, and the tolerance as (relative, absolute), whichever is larger
TOLERANCES = {
    "thd_pct": ("thd", 0.03, 0.005),
    "startup_cm_error_mv": ("thd", 0.0, 0.5),
    "dr_db": ("dr", 0.0, 0.2),
}

# A transient of the reference thd deck once took over ten minutes on two busy cores.
TIMEOUT = 1800


class CheckError(RuntimeError):
    """A figure that is missing, garbled or outside its tolerance, or a run that failed."""


def tolerance(figure, reference):
    _, relative, absolute = TOLERANCES[figure]
    return max(relative * abs(reference), absolute)


def rows(path):
    """Corners, and for each figure its row's limits and temperatures, from a locked limits file."""
    try:
        data = study.read_limits(path)
    except study.StudyError as exc:
        raise CheckError(str(exc)) from exc
    found = {}
    for spec in data.get("spec", []):
        bench, _, figure = spec.get("figure", "").partition(".")
        if figure in TOLERANCES and TOLERANCES[figure][0] == bench and "samples" not in spec:
            found[figure] = {"min": spec.get("min", -math.inf), "max": spec.get("max", math.inf),
                             "temps": spec.get("at", {}).get("temp")}
    missing = [figure for figure in TOLERANCES if figure not in found]
    if missing or not data.get("corner"):
        raise CheckError(f"{path} holds no corners or no row of {', '.join(missing) or 'corners'}")
    return data["corner"], found


def points(corners, limits, bench):
    """(corner, temperature) of every point at which some row of the bench is judged."""
    temps = set()
    for figure, row in limits.items():
        if TOLERANCES[figure][0] == bench:
            temps.update(row["temps"] or [None])
    every = []
    for corner in corners:
        for temp in sorted(temps, key=lambda t: -math.inf if t is None else t):
            every.append((corner, corner["temp"] if temp is None else temp))
    return every


def point_name(corner, temp):
    return f"{corner['name']} {temp:g} C"


def judged(figure, point, limits):
    """Whether a row judges the figure at the point: with temperatures listed, only at those."""
    temps = limits[figure]["temps"]
    return temps is None or float(point.rsplit(" ", 2)[1]) in [float(t) for t in temps]


def verdict(figure, value, limits):
    return limits[figure]["min"] <= value <= limits[figure]["max"]


def compare(reference, new, limits):
    """Worst difference of each figure over the points, as {figure: (point, ref, new, difference, tolerance)},
    and the failures: a difference past its tolerance or a verdict that differs. A figure that is missing
    or not finite at a point raises CheckError."""
    worst = {}
    failures = []
    for point in sorted(reference.keys() | new.keys()):
        for figure, (bench, _, _) in TOLERANCES.items():
            if bench != point.split(":", 1)[0] or not judged(figure, point, limits):
                continue
            pair = [table.get(point, {}).get(figure) for table in (reference, new)]
            if any(value is None or not isinstance(value, (int, float)) or not math.isfinite(value)
                   for value in pair):
                raise CheckError(f"{figure} at {point} is missing or garbled: reference {pair[0]}, new {pair[1]}")
            ref, value = pair
            difference = value - ref
            allowed = tolerance(figure, ref)
            if figure not in worst or abs(difference) / allowed > abs(worst[figure][3]) / worst[figure][4]:
                worst[figure] = (point, ref, value, difference, allowed)
            if abs(difference) > allowed:
                failures.append(f"{figure} at {point}: {value:.6g} against {ref:.6g}, past {allowed:.3g}")
            if verdict(figure, ref, limits) != verdict(figure, value, limits):
                failures.append(f"{figure} at {point}: the verdict differs ({ref:.6g} against {value:.6g})")
    return worst, failures


def table(worst, failures, cpu):
    lines = ["| figure | tolerance | worst difference | at | reference | new |", "|---|---|---|---|---|---|"]
    for figure, (point, ref, value, difference, allowed) in worst.items():
        lines.append(f"| {figure} | {allowed:.3g} | {difference:+.4g} | {point.split(':', 1)[1]} | {ref:.5g} | "
                     f"{value:.5g} |")
    lines += ["", "| bench | runs | reference CPU | new CPU | new over reference |", "|---|---|---|---|---|"]
    for bench, (runs, ref, new) in cpu.items():
        lines.append(f"| {bench} | {runs} | {ref:.0f} s | {new:.0f} s | {new / ref:.3f} |")
    lines.append("")
    lines += [f"FAIL {line}" for line in failures] or ["every figure within its tolerance, every verdict the same"]
    return "\n".join(lines)


def jobs(kit, corners, limits, netlist, out, only):
    every = []
    for bench in REFERENCES:
        for corner, temp in points(corners, limits, bench):
            name = point_name(corner, temp)
            if only and name not in only:
                continue
            for kind, path in (("reference", REFERENCES[bench]), ("new", os.path.join(spice.BENCHES, bench + ".sp"))):
                folder = os.path.join(out, bench, kind, f"{corner['name']}_{temp:g}")
                every.append((bench, kind, name, study.corner_deck(path, kit, corner, temp, netlist), folder))
    return every


def run(job):
    bench, kind, name, deck, folder = job
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(study.SPICEINIT)
    expect = [figure for figure, (b, _, _) in TOLERANCES.items() if b == bench]
    try:
        found, _, cpu = spice.run_measured(deck, folder, "run", timeout=TIMEOUT, expect=expect)
    except spice.SimError as exc:
        raise CheckError(str(exc)) from exc
    return bench, kind, name, found, cpu


def check(netlist, limits_path, out, workers, only=()):
    kit = kits.load("sky130")
    corners, limits = rows(limits_path)
    todo = jobs(kit, corners, limits, netlist, out, set(only))
    unknown = set(only) - {name for _, _, name, _, _ in todo}
    if unknown or not todo:
        raise CheckError(f"no such point: {', '.join(sorted(unknown)) or 'none given'}")
    reference, new, cpu = {}, {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for bench, kind, name, found, seconds in pool.map(run, todo):
            (reference if kind == "reference" else new)[f"{bench}:{name}"] = found
            runs, ref, cheap = cpu.get(bench, (0, 0.0, 0.0))
            cpu[bench] = (runs + (kind == "new"), ref + seconds * (kind == "reference"),
                          cheap + seconds * (kind == "new"))
    worst, failures = compare(reference, new, limits)
    return table(worst, failures, cpu), failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gold_tile.checks.benchcheck",
                                     description="the thd and dr decks against their reference copies")
    parser.add_argument("--netlist", required=True, help="the sized lpf2 netlist")
    parser.add_argument("--limits", required=True, help="the locked limits file of the configuration")
    parser.add_argument("-o", dest="out", required=True, help="folder of the runs and of bench_check.md")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs side by side, 1 to 64")
    parser.add_argument("--point", action="append", default=[], help="only this point, for example 'tt 27 C'")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= 64:
        print(f"--workers {args.workers}: accepted 1 to 64", file=sys.stderr)
        return 2
    if not os.path.isfile(args.netlist):
        print(f"--netlist {args.netlist}: no such file; accepted: a sized lpf2 netlist", file=sys.stderr)
        return 2
    try:
        text, failures = check(args.netlist, args.limits, args.out, args.workers, args.point)
    except CheckError as exc:
        print(f"bench check: {exc}", file=sys.stderr)
        return 1
    with open(os.path.join(args.out, "bench_check.md"), "w") as handle:
        handle.write(text + "\n")
    print(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
