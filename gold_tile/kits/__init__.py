"""Process kits: every fact that differs between sky130 and ihp-sg13g2."""

import importlib
import os
from dataclasses import dataclass


class UsageError(Exception):
    """A bad value on the command line: one line naming it and the accepted ones."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    wmin: float
    lmin: float
    tap: str
    drawer: str
    generator: str


@dataclass(frozen=True)
class Capacitor:
    """A MIM device of caparray: its generator, the metals around it, its model's capacitance and own rules."""

    name: str
    model: str
    generator: str
    params: tuple
    bottom: str
    shield: str
    track: str
    top: str
    escape: str
    area_ff_um2: float
    edge_um: float
    perimeter_ff_um: float
    size_min: float
    size_max: float
    rules: tuple = ()

    def unit_ff(self, width, length):
        """Capacitance of one unit at tt from the model's area, edge and perimeter terms."""
        return (self.area_ff_um2 * (width + self.edge_um) * (length + self.edge_um)
                + self.perimeter_ff_um * 2 * (width + length))


# ring and wiring rules in nm, with margin over the least values of either kit
BASE_RULES = {
    "ring_width": 500,
    "ring_cont": 170,
    "ring_clearance": 700,
    "nwell_over_tap": 300,
    "unit_gap": 600,
    "bus_width": 400,
    "bus_pitch": 800,
    "track_pitch_over": 640,
    "track_width_over": 400,
    "via1": 320,
    "via2": 400,
    "met3_width": 400,
    "row_gap": 500,
    "tie_width": 200,
}

# Magic type names of our own wiring, the same in both kits' Magic techs
BASE_MAGIC = {
    "tap": {"ptap": "psubdiff", "ntap": "nsubdiff"},
    "tapcont": {"ptap": "psubdiffcont", "ntap": "nsubdiffcont"},
    "li": None,
    "mcon": None,
    "met1": "metal1",
    "via1": "via1",
    "met2": "metal2",
    "via2": "via2",
    "met3": "metal3",
    "via3": "via3",
    "met4": "metal4",
    "via4": "via4",
    "met5": "metal5",
    "nwell": "nwell",
}

KITS = {"sky130": "gold_tile.kits.sky130", "sg13g2": "gold_tile.kits.sg13g2"}


def load(name):
    if name not in KITS:
        raise UsageError(f"unknown kit '{name}'; accepted: {', '.join(KITS)}")
    return importlib.import_module(KITS[name])


def device(kit, name):
    if name not in kit.DEVICES:
        raise UsageError(f"device '{name}' is not in kit {kit.NAME}; accepted: {', '.join(kit.DEVICES)}")
    return kit.DEVICES[name]


def capacitor(kit, name):
    if name not in kit.CAPACITORS:
        raise UsageError(f"device '{name}' is no capacitor of kit {kit.NAME}; accepted: "
                         f"{', '.join(kit.CAPACITORS)}")
    return kit.CAPACITORS[name]


def pdk_path(*parts):
    """A path under $PDK_ROOT, which must be set: the kits are found nowhere else."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UsageError("PDK_ROOT is not set; accepted: the folder that holds sky130A and ihp-sg13g2")
    return os.path.join(root, *parts)


def magicrc(kit):
    return pdk_path(kit.PDK_DIR, "libs.tech", "magic", f"{kit.PDK_DIR}.magicrc")
