"""Magic Tcl writer and batch runner: kit device generators, wires, vias, rings and labels."""

import os
import re
import subprocess

import klayout.db as kdb

from .. import kits

NM = 5  # one Magic internal unit under magscale 1 2


class MagicError(RuntimeError):
    pass


class Script:
    """Magic Tcl for one top cell, with coordinates given in nm."""

    def __init__(self, kit, cell):
        self.kit = kit
        self.cell = cell
        self.lines = [f"load {cell} -silent", "snap internal"]
        self.cells = 0

    @staticmethod
    def _um(value):
        if value % NM:
            raise ValueError(f"{value} nm is off the {NM} nm grid")
        return f"{value / 1000:.3f}um"

    def box(self, x0, y0, x1, y1):
        self.lines.append("box " + " ".join(self._um(v) for v in (x0, y0, x1, y1)))

    def paint(self, layer, x0, y0, x1, y1):
        self.box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.lines.append(f"paint {layer}")

    def square(self, layer, cx, cy, size):
        self.paint(layer, cx - size // 2, cy - size // 2, cx + size // 2, cy + size // 2)

    def via(self, kind, cx, cy):
        """A via with its two metals grown by the kit's extra enclosures (x, y) around the cut's box."""
        size = self.kit.RULES[kind]
        self.square(self.kit.MAGIC[kind], cx, cy, size)
        for metal, (gx, gy) in self.kit.VIA_GROW[kind].items():
            half = size // 2
            self.paint(self.kit.MAGIC[metal], cx - half - gx, cy - half - gy, cx + half + gx, cy + half + gy)

    def device(self, generator, params, x, y, corner=(0, 0), name=None):
        """Places the generator's cell so that its own origin lands on (x, y); corner is its lower left."""
        text = " ".join(f"{k} {v}" for k, v in params.items())
        self.box(x + corner[0], y + corner[1], x + corner[0], y + corner[1])
        self.lines.append(f"magic::gencell {generator} {name or ''} {text}")
        self.lines.append("snap internal")

    def draw_here(self, generator, params):
        """Draws the generator's shapes straight into the edit cell, about its origin."""
        text = " ".join(f"{k} {v}" for k, v in params.items())
        self.lines.append(f"{generator}_draw [dict merge [{generator}_defaults] {{{text}}}]")
        self.lines.append("snap internal")

    def port(self, name, layer, x0, y0, x1, y1, index):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"label {name} c {layer}")
        self.lines.append(f"port {name} make {index}")

    def finish(self, lef=True):
        self.lines += ["select top cell", "expand", f"save {self.cell}", f"gds write {self.cell}.gds"]
        if lef:
            self.lines.append(f"lef write {self.cell}.lef -hide")
        self.lines.append("quit -noprompt")
        return "\n".join(self.lines) + "\n"


def run(kit, tcl_name, folder, timeout=600):
    """Runs Magic in batch on a Tcl file in folder; a failed or silent run raises."""
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", kits.magicrc(kit), tcl_name]
    try:
        done = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, timeout=timeout,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError as exc:
        raise MagicError("magic is not on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise MagicError(f"magic ran past {timeout} s on {tcl_name}") from exc
    log = done.stdout + done.stderr
    with open(os.path.join(folder, tcl_name + ".log"), "w") as handle:
        handle.write(log)
    bad = [line for line in log.splitlines() if re.search(r"^Error|invalid command|can't read", line)]
    if done.returncode or bad:
        raise MagicError(f"magic failed on {tcl_name}: " + (bad[0] if bad else f"exit {done.returncode}"))
    return log


def probe(kit, generator, params, folder, name):
    """Draws one generator cell alone in folder and returns its layers, read back from the .mag."""
    script = Script(kit, name)
    script.draw_here(generator, params)
    script.lines += [f"save {name}", "quit -noprompt"]
    with open(os.path.join(folder, name + ".tcl"), "w") as handle:
        handle.write("\n".join(script.lines) + "\n")
    run(kit, name + ".tcl", folder)
    layers = read_mag(os.path.join(folder, name + ".mag"))
    os.remove(os.path.join(folder, name + ".mag"))
    return layers


def read_mag(path):
    """Layer name -> klayout Region in nm, from a .mag file."""
    layers = {}
    current = None
    # a file without magscale counts in lambda, 10 nm on both kits
    scale = 2 * NM
    with open(path) as handle:
        for line in handle:
            match = re.match(r"<< (\S+) >>", line)
            if match:
                current = match.group(1)
                continue
            if line.startswith("magscale "):
                numerator, denominator = (int(v) for v in line.split()[1:3])
                scale = 2 * NM * numerator // denominator
            if current and line.startswith("rect "):
                x0, y0, x1, y1 = (int(v) * scale for v in line.split()[1:5])
                layers.setdefault(current, kdb.Region()).insert(kdb.Box(x0, y0, x1, y1))
    for region in layers.values():
        region.merge()
    return layers
