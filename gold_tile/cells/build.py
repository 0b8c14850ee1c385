"""Writes every view of a row cell: netlist, Magic Tcl, layout, LEF and parameter record."""

import json
import os
import shutil
import tempfile

import jinja2

from ..draw import magic
from ..kits import UsageError
from . import rows

TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("gold_tile", "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


# Upper bounds of every size and count, so that no call draws for minutes by mistake.
# The largest row (16:16 with 4 dummies a side, 50 by 20 um units) draws in Magic in a few seconds.
MAX_W = 50.0
MAX_L = 20.0
DUMMIES = (1, 4)


def check_size(device, width, length):
    for name, value, least, most in (("L", length, device.lmin, MAX_L), ("W", width, device.wmin, MAX_W)):
        if not least <= value <= most:
            raise UsageError(f"bad --{name} {value:g} for {device.name}; accepted: {least:g} to {most:g} um")
    for name, value in (("W", width), ("L", length)):
        if abs(value * 200 - round(value * 200)) > 1e-6:
            raise UsageError(f"bad --{name} {value:g}: off the 5 nm grid; accepted: multiples of 0.005 um")


def netlist(cell, about, kit, device, width, length, rows_, nets, ports, body):
    units = []
    count = {}
    for row in rows_:
        for label in row:
            if label == "D":
                continue
            count[label] = count.get(label, 0) + 1
            units.append(dict(name=f"{label}{count[label]}", **nets[label]))
    return TEMPLATES.get_template("cell.spice.j2").render(
        cell=cell, about=about, kit=kit.NAME, device=device.name, ports=ports, units=units, body=body,
        model=device.model, sizes=kit.instance_params(width, length))


def check_count(option, value, bounds):
    if not bounds[0] <= value <= bounds[1]:
        raise UsageError(f"bad {option} {value}; accepted: {bounds[0]} to {bounds[1]}")


def write(out, cell, about, kit, device, width, length, rows_, nets, ports, body, ring, record):
    """Builds in a scratch folder and moves the views into out only when all of them exist."""
    with tempfile.TemporaryDirectory(prefix="gold-tile-") as work:
        spice = netlist(cell, about, kit, device, width, length, rows_, nets, ports, body)
        script, outer = rows.layout(kit, device, width, length, rows_, nets, body, ring, cell, work)
        return views(work, out, cell, kit, spice, script, outer, record)


def views(work, out, cell, kit, spice, script, outer, record, timeout=600):
    """Runs Magic on the script in work, writes the netlist and record beside it, and copies all into out."""
    with open(os.path.join(work, cell + ".tcl"), "w") as handle:
        handle.write(script.finish())
    magic.run(kit, cell + ".tcl", work, timeout=timeout)
    with open(os.path.join(work, cell + ".spice"), "w") as handle:
        handle.write(spice)
    record["resolved"]["width_um"] = outer.width() / 1000
    record["resolved"]["height_um"] = outer.height() / 1000
    with open(os.path.join(work, cell + ".json"), "w") as handle:
        json.dump(record, handle, indent=2)
        handle.write("\n")
    names = [cell + ext for ext in (".spice", ".tcl", ".gds", ".mag", ".lef", ".json")]
    missing = [v for v in names if not os.path.exists(os.path.join(work, v))]
    if missing:
        raise magic.MagicError(f"magic wrote no {', '.join(missing)}")
    os.makedirs(out, exist_ok=True)
    for name in names:
        shutil.copy(os.path.join(work, name), os.path.join(out, name))
    return [os.path.join(out, v) for v in names]
