"""The spread of lpf2's DC gain and fc over threshold mismatch, device by device, at tt and 27 C."""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import sys

from ... import kits, spice
from .sizing import microns, size_params

# threshold step of each gate (V)
STEP = 1e-3

# ngspice runs at a time, each on one thread in its own folder
WORKERS = 2

DECK = """lpf2 threshold sensitivity
{header}
.temp 27
.param vdd=1.2
{netlist}
Vdd vdd 0 {{vdd}}
Vcm vcm 0 {{vdd/2}}
Bbias vdd ibias I = 5n * (temper + 273.15) / 300.15
Vin vd 0 dc 0 ac 1
Ep inp vcm vd 0 0.5
En inn vcm vd 0 -0.5
XDUT vdd 0 inp inn outp outn vcm ibias lpf2
Cp outp 0 0.2p
Cn outn 0 0.2p

.control
{steps}
.endc
.end
"""

# The response of one step, as the linear bench reads it. Each step's plots are destroyed once read,
# since several hundred sweeps would otherwise stay in memory.
STEP_LINES = """ac dec 50 0.1 1k
let gain = vdb(outp, outn)
meas ac dc_{tag} find gain at=0.1
let corner = dc_{tag} - 3.0103
meas ac fc_{tag} when gain=corner fall=1
destroy all"""

# device kinds by their instance name in the subcircuits of lpf2
KINDS = (("input pair", r"x(pa|pb)"), ("tails", r"xt[ab][hl]\d*"), ("follower sinks", r"xfk[ab][hl]\d*"),
         ("replica source", r"xrs[hl]\d*"), ("replica", r"xr"), ("followers", r"xf[ab]"),
         ("degeneration", r"xd[ab]"), ("mirrors", r"x[mo][ab][hl]\d*"), ("sinks", r"xk[ab]\d+[hl]\d*"))


class Device:
    """One transistor of the netlist: its instance path from the top cell, model, W and L (um)."""

    def __init__(self, path, model, width, length):
        self.path, self.model, self.width, self.length = path, model, width, length

    @property
    def source(self):
        """The vector of the 0 V source in series with its gate."""
        return "@v." + ".".join(self.path[:-1] + ("v" + self.path[-1] + "_vt",)) + "[dc]"

    def sigma(self, terms):
        """Threshold sigma in V."""
        return terms[self.model] / math.sqrt(self.width * self.length)


def subcircuits(netlist):
    """Each subcircuit's lines as lists of words, and the name of the last one."""
    cells, cell, last = {}, None, None
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cell = last = words[1]
            cells[cell] = []
        elif words[0].lower() == ".ends":
            cell = None
        elif cell is not None:
            cells[cell].append(words)
    return cells, last


def devices(netlist, models, top="xdut"):
    """Every transistor of one of the models under the last subcircuit, instantiated as top."""
    cells, last = subcircuits(netlist)
    found = []

    def walk(cell, path):
        for words in cells[cell]:
            if words[0][0] not in "Xx":
                continue
            names = [word for word in words[1:] if "=" not in word]
            inside = path + (words[0].lower(),)
            if names[-1] in cells:
                walk(names[-1], inside)
            elif names[-1] in models:
                params = size_params(words)
                found.append(Device(inside, names[-1], microns(params["W"]), microns(params["L"])))

    walk(last, (top,))
    return found


def probed(netlist, models):
    """The netlist with a 0 V source in series with the gate of every transistor of the models."""
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        names = [word for word in words if "=" not in word]
        if len(names) == 6 and names[0][0] in "Xx" and names[-1] in models:
            name, gate = words[0], words[2]
            lines.append(f"V{name}_vt {gate} {name}_g 0")
            line = " ".join(words[:2] + [f"{name}_g"] + words[3:])
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(kit, netlist, chosen):
    """A deck that reads the response once as it is, and with each chosen device's gate stepped up and down.

    A step's operating point starts from the one before, and at these currents ngspice's tolerances let
    fc land up to 0.4% apart from one start to the next, in the same direction for either step. Only the
    difference of the two steps is read, which cancels that."""
    steps = [STEP_LINES.format(tag="0")]
    for index, device in chosen:
        for sign, tag in ((1, "up"), (-1, "down")):
            steps += [f"alter {device.source} = {sign * STEP:g}", STEP_LINES.format(tag=f"{tag}_{index}")]
        steps.append(f"alter {device.source} = 0")
    return DECK.format(header=kit.sim_header("tt").rstrip(), netlist=netlist, steps="\n".join(steps))


def run(kit, netlist_path, folder, workers=WORKERS):
    """Every transistor of the netlist with the change of DC gain (dB) and of fc (as a share) that a
    1 mV step of its threshold gives, and its threshold sigma (V)."""
    with open(netlist_path) as handle:
        text = handle.read()
    models = {device.model for device in kit.DEVICES.values()}
    found = devices(text, models)
    if not found:
        raise spice.SimError(f"{netlist_path} holds no transistor of the kit under its last subcircuit")
    terms = kit.threshold_mismatch()
    netlist = probed(text, models)
    indexed = list(enumerate(found, start=1))
    chunks = [indexed[i::workers] for i in range(workers)]

    def one(number):
        chunk = chunks[number]
        tags = ["0"] + [f"{tag}_{index}" for index, _ in chunk for tag in ("up", "down")]
        figures = spice.run(deck(kit, netlist, chunk), os.path.join(folder, f"part{number + 1}"),
                            timeout=3600, expect=[f"{kind}_{tag}" for tag in tags for kind in ("dc", "fc")], kit=kit)
        return [(device, sensitivities(figures, index)[0], sensitivities(figures, index)[1], device.sigma(terms))
                for index, device in chunk]

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = sum(pool.map(one, range(len(chunks))), [])
    return sorted(results, key=lambda row: found.index(row[0]))


def sensitivities(figures, index):
    """The change of DC gain (dB) and of fc (as a share of it) for 1 mV of a device's threshold."""
    span = 2 * STEP * 1e3
    dc = (figures[f"dc_up_{index}"] - figures[f"dc_down_{index}"]) / span
    fc = (figures[f"fc_up_{index}"] - figures[f"fc_down_{index}"]) / (span * figures["fc_0"])
    return dc, fc


def group(path):
    """The group of a device for the table: its stage or subcircuit and its kind."""
    stage = path[1] if len(path) > 2 else "gate units of C1" if path[-1].startswith("xg1") else "gate units of C2"
    names = {"xgm1": "Gm1", "xgm2": "Gm2", "xgm3": "Gm3", "xgm4": "Gm4", "xmirror1": "node 1's mirror stage",
             "xmirror2": "node 2's mirror stage", "xcmfb1": "CMFB1", "xcmfb2": "CMFB2", "xbias": "bias"}
    label = names.get(stage, stage)
    if stage.startswith(("xgm", "xmirror")):
        kind = next((kind for kind, pattern in KINDS if re.fullmatch(pattern, path[-1])), "other")
        label += f" {kind}"
    return label


def spread(results):
    """DC gain sigma (dB) and fc sigma over mean of each group and in all, from each device's
    sensitivity times its threshold sigma in mV; the shares add as squares."""
    groups = {}
    for device, dc_per_mv, fc_per_mv, sigma in results:
        dc, fc, count = groups.get(group(device.path), (0.0, 0.0, 0))
        groups[group(device.path)] = (dc + (dc_per_mv * sigma * 1e3) ** 2, fc + (fc_per_mv * sigma * 1e3) ** 2,
                                      count + 1)
    total = (math.sqrt(sum(dc for dc, _, _ in groups.values())), math.sqrt(sum(fc for _, fc, _ in groups.values())))
    return {name: (math.sqrt(dc), math.sqrt(fc), count) for name, (dc, fc, count) in groups.items()}, total


def table(results, netlist_path):
    groups, (dc_total, fc_total) = spread(results)
    lines = [f"# Threshold sensitivity of {netlist_path} at tt and 27 C", "",
             "| devices | count | DC gain sigma (dB) | share | fc sigma over mean | share |", "|---|---|---|---|---|---|"]
    for name, (dc, fc, count) in sorted(groups.items(), key=lambda item: -item[1][0]):
        lines.append(f"| {name} | {count} | {dc:.4f} | {100 * dc ** 2 / dc_total ** 2:.1f}% | {fc:.4f} | "
                     f"{100 * fc ** 2 / fc_total ** 2:.1f}% |")
    lines.append(f"| all | {len(results)} | {dc_total:.4f} | 100% | {fc_total:.4f} | 100% |")
    return "\n".join(lines) + "\n"


def write_csv(results, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "model", "w_um", "l_um", "sigma_mv", "dc_db_per_mv", "fc_share_per_mv"])
        for device, dc_per_mv, fc_per_mv, sigma in results:
            writer.writerow([".".join(device.path), device.model, device.width, device.length, f"{sigma * 1e3:.4f}",
                             f"{dc_per_mv:.6e}", f"{fc_per_mv:.6e}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gold_tile.blocks.lpf2.sensitivity",
                                     description="lpf2's DC gain and fc spread over threshold mismatch, by device")
    parser.add_argument("--kit", default="sky130", help="the netlist's kit: sky130 or sg13g2")
    parser.add_argument("--netlist", default="build/sky130/lpf2/lpf2.spice", help="sized lpf2 netlist")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time (1 to 8)")
    parser.add_argument("-o", default="build/sensitivity", help="output folder")
    args = parser.parse_args(argv)
    if args.kit not in kits.KITS:
        print(f"bad --kit {args.kit}; accepted: {', '.join(kits.KITS)}", file=sys.stderr)
        return 2
    if not os.path.isfile(args.netlist):
        print(f"bad --netlist {args.netlist}: no such file; accepted: a sized lpf2 netlist", file=sys.stderr)
        return 2
    if not 1 <= args.workers <= 8:
        print(f"bad --workers {args.workers}; accepted: 1 to 8", file=sys.stderr)
        return 2
    try:
        results = run(kits.load(args.kit), args.netlist, args.o, args.workers)
    except kits.UsageError as exc:
        print(exc, file=sys.stderr)
        return 2
    except spice.SimError as exc:
        print(f"sensitivity run failed: {exc}", file=sys.stderr)
        return 1
    text = table(results, args.netlist)
    with open(os.path.join(args.o, "sensitivity.md"), "w") as handle:
        handle.write(text)
    write_csv(results, os.path.join(args.o, "devices.csv"))
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
