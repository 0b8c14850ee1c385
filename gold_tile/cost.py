"""Wall and CPU time of the steps of make test, and their total against the CI budget."""

import argparse
import os
import resource
import subprocess
import sys
import time

# CPU of the whole of CI on two cores within the specification's 60 minutes
BUDGET_CORE_MINUTES = 120
FOLDER = os.path.join("build", "logs", "cost")


class CostError(RuntimeError):
    """A step record that is missing or cannot be read."""


def record_path(folder, step):
    return os.path.join(folder, step + ".tsv")


def run(step, command, folder=FOLDER, log=None):
    """Runs a step's command and records its wall seconds, the CPU seconds of every process under it
    and its exit status; returns that status. With a log, the command's output goes there and is
    printed whole when the step ends, so that steps side by side do not mix their lines."""
    os.makedirs(folder, exist_ok=True)
    path = record_path(folder, step)
    if os.path.exists(path):
        os.remove(path)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        if log:
            with open(log, "w") as handle:
                status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
        else:
            status = subprocess.run(command).returncode
    except OSError as exc:
        print(f"step {step}: cannot run {command[0]}: {exc}", file=sys.stderr)
        status = 127
    wall = time.monotonic() - start
    if log:
        with open(log) as handle:
            sys.stdout.write(handle.read())
        sys.stdout.flush()

    # Only children that were waited for count, and each process under make and signoff is.
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    with open(path, "w") as handle:
        handle.write(f"{step}\t{wall:.1f}\t{cpu:.1f}\t{status}\n")
    print(f"step {step}: {wall:.0f} s wall, {cpu:.0f} s CPU ({cpu / 60:.1f} core-minutes), exit {status}")
    return status


def read(folder, step):
    """(wall, cpu, status) of one step's record."""
    path = record_path(folder, step)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as exc:
        raise CostError(f"no record of step {step} ({path})") from exc
    fields = lines[0].split("\t") if len(lines) == 1 else []
    try:
        if len(fields) != 4 or fields[0] != step:
            raise ValueError
        wall, cpu, status = float(fields[1]), float(fields[2]), int(fields[3])
        if not (0 <= wall < 1e7 and 0 <= cpu < 1e8):
            raise ValueError
    except ValueError:
        raise CostError(f"garbled record of step {step} ({path}): {lines!r}") from None
    return wall, cpu, status


def total(steps, folder=FOLDER, budget=BUDGET_CORE_MINUTES):
    """The closing line: the CPU of every named step against the budget."""
    cpu = sum(read(folder, step)[1] for step in steps)
    minutes = cpu / 60
    share = "within" if minutes <= budget else "OVER"
    return f"CI cost: {minutes:.1f} core-minutes of CPU in {len(steps)} steps, {share} the budget of {budget}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)

    # the command of a step is everything after '--', whatever options it has
    command = argv[argv.index("--") + 1:] if "--" in argv else []
    argv = argv[:argv.index("--")] if "--" in argv else argv
    parser = argparse.ArgumentParser(prog="python3 -m gold_tile.cost",
                                     description="wall and CPU time of the steps of make test")
    sub = parser.add_subparsers(dest="action", required=True)
    one = sub.add_parser("run", help="run one step: run NAME [--log FILE] -- COMMAND ...")
    one.add_argument("step")
    one.add_argument("--log", help="file that takes the command's output, printed when the step ends")
    every = sub.add_parser("total", help="the total CPU of the named steps against the budget")
    every.add_argument("steps", nargs="+")
    for each in (one, every):
        each.add_argument("--folder", default=FOLDER, help=f"where the records are kept ({FOLDER})")
    args = parser.parse_args(argv)
    if args.action == "run":
        if not command:
            print(f"step {args.step}: no command given; accepted: run NAME -- COMMAND ...", file=sys.stderr)
            return 2
        return run(args.step, command, args.folder, args.log)
    try:
        print(total(args.steps, args.folder))
    except CostError as exc:
        print(f"CI cost: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
