"""Behavioural 8-bit SAR conversion on the bit weights of cdac8, measured by ngspice AC runs."""

import math
import os
import re
import subprocess
import sys

CELL = "cdac8"
BITS = 8
BOTTOMS = ("bd",) + tuple(f"b{i}" for i in range(BITS))
PORTS = ("top",) + BOTTOMS + ("vss",)
POINTS_PER_LSB = 256
FREQUENCY = 1e6

VALUE = re.compile(r"^\s*c_(\w+)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
# ngspice reports a failed alter, a missing vector or a bad expression and still exits 0
TROUBLE = re.compile(r"(?i)\berror\b|\bfatal\b|not available|aborted")


class Failed(Exception):
    """A run that gives no figure."""


# SAR logic

def convert(vin, weights):
    """Code of one conversion; vin is a fraction of full scale, weights are bd, b0 .. b7."""
    sampled = vin * sum(weights)
    dac = 0.0
    code = 0
    for bit in reversed(range(BITS)):
        trial = dac + weights[bit + 1]
        if sampled >= trial:
            dac = trial
            code |= 1 << bit
    return code


def ramp(points_per_lsb=POINTS_PER_LSB):
    """Inputs of the ramp over full scale, each in the middle of its own step."""
    count = (1 << BITS) * points_per_lsb
    return [(j + 0.5) / count for j in range(count)]


def transitions(weights, points_per_lsb=POINTS_PER_LSB):
    """Input at which the code first reaches k, for k = 1 .. 255, as a fraction of full scale.

    A transition sits halfway between the two ramp points around it. A code the ramp never
    reaches gets the end of the ramp, so that every code above the last one met is missing.
    """
    inputs = ramp(points_per_lsb)
    step = 1.0 / len(inputs)
    top = (1 << BITS) - 1
    found = {}
    k = 1
    for j, vin in enumerate(inputs):
        code = convert(vin, weights)
        while k <= top and code >= k:
            found[k] = j * step
            k += 1
    for rest in range(k, top + 1):
        found[rest] = 1.0
    return found


def linearity(weights, points_per_lsb=POINTS_PER_LSB):
    """DNL of codes 1 .. 254 and endpoint INL of codes 1 .. 255, in LSB.

    The LSB is the mean code width between the first and the last transition, and the INL is
    taken against the straight line through those two transitions (endpoint fit).
    """
    if len(weights) != len(BOTTOMS):
        raise ValueError(f"{len(BOTTOMS)} weights expected (bd, b0 .. b7), got {len(weights)}")
    if any(not math.isfinite(w) or w <= 0 for w in weights):
        raise ValueError(f"every weight must be positive: {list(weights)}")
    edge = transitions(weights, points_per_lsb)
    top = (1 << BITS) - 1
    lsb = (edge[top] - edge[1]) / (top - 1)
    if lsb <= 0:
        raise ValueError("the ramp met fewer than two transitions")
    dnl = {k: (edge[k + 1] - edge[k]) / lsb - 1 for k in range(1, top)}
    inl = {k: (edge[k] - edge[1]) / lsb - (k - 1) for k in range(1, top + 1)}
    return dnl, inl


def worst(values):
    """Greatest magnitude of a code's figure."""
    return max(abs(v) for v in values.values())


# netlist and ngspice

def ports(netlist):
    """Port names of the cdac8 subcircuit in a netlist file, lower case, in their order."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as e:
        raise Failed(f"cannot read netlist {netlist}: {e.strerror}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif not line.lstrip().startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == CELL:
            return [w.lower() for w in words[2:] if "=" not in w]
    raise Failed(f"netlist {netlist} holds no subcircuit {CELL}")


def check_ports(found, netlist):
    missing = [p for p in PORTS if p not in found]
    if missing:
        raise Failed(f"{CELL} in {netlist} has no port {', '.join(missing)}")
    if tuple(found) != PORTS:
        raise Failed(f"{CELL} in {netlist} has ports '{' '.join(found)}', expected '{' '.join(PORTS)}'")


def deck(header, netlist):
    """One deck that drives each bottom net in turn and reads the current into top."""
    lines = [f"{CELL} bit weights to top by AC runs",
             f".include {header}",
             f".include {netlist}",
             f"xdut {' '.join(PORTS)} {CELL}",
             "vtop top 0 dc 0",
             "vvss vss 0 dc 0"]
    lines += [f"v{net} {net} 0 dc 0 ac 0" for net in BOTTOMS]
    lines += [".control", "set numdgt=12"]
    for net in BOTTOMS:
        lines += [f"alter v{net} acmag = 1",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let c_{net} = imag(i(vtop)) / (2 * pi * {FREQUENCY:g})",
                  f"print c_{net}",
                  f"alter v{net} acmag = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_weights(log):
    """Capacitance of each bottom net to top from the ngspice log, in farad."""
    for line in log.splitlines():
        if TROUBLE.search(line):
            raise Failed(f"ngspice: {line.strip()}")
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if not match:
            if line.lstrip().startswith("c_"):
                raise Failed(f"unparsed ngspice line '{line.strip()}'")
            continue
        net, text = match.groups()
        if net not in BOTTOMS or net in found:
            raise Failed(f"unexpected ngspice value '{line.strip()}'")
        if not NUMBER.match(text):
            raise Failed(f"unparsed ngspice value '{line.strip()}'")
        value = float(text)
        if not value > 0:
            raise Failed(f"capacitance of {net} to top is {text}, not positive")
        found[net] = value
    missing = [net for net in BOTTOMS if net not in found]
    if missing:
        raise Failed(f"ngspice printed no capacitance for {', '.join(missing)}")
    return [found[net] for net in BOTTOMS]


def measure(header, netlist, folder):
    """Bit weights of the netlist's cdac8 from one ngspice start in folder."""
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not os.path.isfile(path):
            raise Failed(f"no {what} at {path}")
    check_ports(ports(netlist), netlist)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "sar.sp"), "w") as handle:
        handle.write(deck(os.path.abspath(header), os.path.abspath(netlist)))
    # one thread, and no .spiceinit from the home folder
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "sar.sp"], cwd=folder, capture_output=True, text=True,
                              env=env, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise Failed("ngspice is not on PATH")
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "sar.log"), "w") as handle:
        handle.write(log)
    if done.returncode:
        first = next((line.strip() for line in log.splitlines() if TROUBLE.search(line)), "")
        raise Failed(f"ngspice exit {done.returncode} on {folder}/sar.sp{': ' + first if first else ''}")
    return read_weights(log)


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    try:
        unset = [name for name in names if not os.environ.get(name)]
        if unset:
            raise Failed(f"{', '.join(unset)} not set")
        header, netlist, folder = (os.environ[name] for name in names)
        weights = measure(header, netlist, folder)
        dnl, inl = linearity(weights)
    except (Failed, ValueError) as e:
        print(f"sar: {e}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {worst(dnl):.5f}")
    print(f"inl_lsb = {worst(inl):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
