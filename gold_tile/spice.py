"""ngspice batch runner for the quick benches."""

import os
import re
import subprocess
import threading

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")


THREADS_LINE = "set num_threads=1"


class SimError(RuntimeError):
    pass


def figures(text):
    """Every 'name = number' line of an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def bench_deck(name, cell, netlist_path, kit, corner="tt", vdd=1.2, temp=27, params=None, seed=None):
    """A bench deck of benches/ made runnable alone: models, the cell's netlist and the supply.
    With a seed, the kit's mismatch models are drawn with it."""
    path = name if name.endswith(".sp") else os.path.join(BENCHES, name + ".sp")
    if not os.path.exists(path):
        raise SimError(f"no bench deck {path}")
    with open(path) as handle:
        title, body = handle.read().split("\n", 1)
    body = re.sub(r"\b(mir14|pair4)\b", cell, body)
    for key, value in (params or {}).items():
        body, hits = re.subn(rf"^let {key}\s*=.*$", f"let {key} = {value}", body, flags=re.M)
        if not hits:
            raise SimError(f"bench {name} sets no {key}")
    models = kit.sim_header(corner) if seed is None else kit.mismatch_header(corner, seed)
    head = [title, models.rstrip(), f".include {os.path.abspath(netlist_path)}",
            f".param vdd={vdd}", f".temp {temp}"]
    return "\n".join(head) + "\n" + body


def one_thread(folder):
    """ngspice takes its thread count from its own num_threads, not from OMP_NUM_THREADS, and with
    more threads than cores two runs side by side each burnt eight times the CPU of one thread."""
    path = os.path.join(folder, ".spiceinit")
    text = ""
    if os.path.exists(path):
        with open(path) as handle:
            text = handle.read()
    if THREADS_LINE not in text.splitlines():
        with open(path, "w") as handle:
            handle.write(text + ("\n" if text and not text.endswith("\n") else "") + THREADS_LINE + "\n")


def log_errors(log):
    """The lines of an ngspice log that void its run. A failed gmin stepping is only a warning, since
    source stepping follows it, but after source stepping has failed what ngspice prints is no operating
    point."""
    return [line for line in log.splitlines()
            if re.search(r"(?i)^\s*error|fatal|failed", line) and not re.match(r"(?i)\s*(warning|note)\b", line)
            or re.search(r"(?i)source stepping failed", line)]


def run(deck, folder, name="bench", timeout=600, expect=(), kit=None):
    """Runs one deck in its own folder on one thread; returns its figures, failing on a missing one."""
    return run_text(deck, folder, name, timeout, expect, kit)[0]


def run_text(deck, folder, name="bench", timeout=600, expect=(), kit=None):
    """As run, and also the text that ngspice printed."""
    found, text, _ = run_measured(deck, folder, name, timeout, expect, kit)
    return found, text


def run_measured(deck, folder, name="bench", timeout=600, expect=(), kit=None):
    """As run_text, and also the CPU seconds (user and system) that the ngspice process took."""
    os.makedirs(folder, exist_ok=True)
    if kit is not None:
        kit.sim_files(folder)
    one_thread(folder)
    deck_path = os.path.join(folder, name + ".sp")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", **(kit.SIM_ENV if kit is not None else {}))
    out_path, err_path = os.path.join(folder, name + ".out"), os.path.join(folder, name + ".err")

    # The process is reaped with wait4, whose resource usage is that of ngspice alone.
    with open(out_path, "w") as out, open(err_path, "w") as err:
        try:
            process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=out, stderr=err,
                                       env=env, stdin=subprocess.DEVNULL)
        except FileNotFoundError as exc:
            raise SimError("ngspice is not on PATH") from exc
        expired = threading.Event()

        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise SimError(f"ngspice ran past {timeout} s on {deck_path}")
    cpu = usage.ru_utime + usage.ru_stime
    with open(out_path) as handle:
        stdout = handle.read()
    with open(err_path) as handle:
        stderr = handle.read()
    log = stdout + stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    found = figures(stdout)
    errors = log_errors(log)
    missing = [key for key in expect if key not in found]
    if process.returncode or errors or missing:
        why = errors[0] if errors else (f"no {', '.join(missing)}" if missing else f"exit {process.returncode}")
        raise SimError(f"ngspice failed on {deck_path}: {why}")
    return found, stdout, cpu
