"""SkyWater sky130: devices, Magic layers and GDS layer numbers."""

import re

from . import BASE_MAGIC, BASE_RULES, Device, pdk_path

NAME = "sky130"
SIGNOFF_KIT = "sky130"
PDK_DIR = "sky130A"

DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "sky130_fd_pr__nfet_01v8", "n", 0.42, 0.15, "ptap",
                        "magic", "sky130::sky130_fd_pr__nfet_01v8"),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "n", 0.42, 0.15, "ptap",
                            "magic", "sky130::sky130_fd_pr__nfet_01v8_lvt"),
    "pfet_01v8": Device("pfet_01v8", "sky130_fd_pr__pfet_01v8", "p", 0.42, 0.15, "ntap",
                        "magic", "sky130::sky130_fd_pr__pfet_01v8"),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "p", 0.42, 0.35, "ntap",
                            "magic", "sky130::sky130_fd_pr__pfet_01v8_lvt"),
}

# Unit finger W and L in um when the call gives none. The pair's offset spread over 30 samples
# at tt was 3.37 mV at W 4 um, 2.38 mV at 8 um and 1.68 mV at 16 um, all at L 1 um.
DEFAULT_SIZE = {"mirror": (2.0, 2.0), "pair": (16.0, 1.0)}

UNIT_PARAMS = {}

# Magic types that carry metal1
METAL1_TYPES = ("metal1", "viali", "via1")

# local interconnect between the contacts and metal1
MAGIC = dict(BASE_MAGIC, li="locali", mcon="viali")

# metal grown past a via's own box, so that the one-direction enclosures hold
VIA_GROW = {
    "via1": {"met1": (0, 60), "met2": (60, 0)},
    "via2": {"met2": (60, 0), "met3": (30, 30)},
}

# GDS layer and datatype of what the ring check reads
GDS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

RULES = BASE_RULES


def instance_params(width, length):
    return f"W={width:g} L={length:g} nf=1"


def sim_header(corner="tt"):
    return f".lib {pdk_path(PDK_DIR, 'libs.tech', 'combined', 'sky130.lib.spice')} {corner}\n"


SIM_ENV = {}


def sim_files(folder):
    """Nothing: the combined library needs no file beside the deck."""


# lpf2: devices of the transconductors, CMFB and bias, as (lower, upper) shapes for composites, and
# the count of lower devices in series. The pmos composites stack lower devices because
# pfet_01v8_lvt has no model past L 20 um, and its diodes must stay over 4 UT at ff and 70 C. Each
# input stage's tails, follower sinks and replica source are large, since their threshold match sets
# the DC gain over mismatch, and they mirror reference diodes of their own shape in the bias. A mirror
# between shapes of other model bins missed its ratio by 20 to 30%.
LPF2 = {
    "nmos": "nfet_01v8_lvt",
    "pmos": "pfet_01v8_lvt",
    "nunit": ((2.0, 16.0), (2.0, 4.0)),
    "punit": ((0.84, 20.0), (0.84, 5.0), 4),
    "tail": ((8.0, 20.0), (8.0, 10.0), 2),
    "source": ((4.0, 20.0), (4.0, 10.0), 8),
    "mirror": ((0.84, 20.0), (0.84, 10.0), 4),
    "pair": (14.0, 14.0),
    "replica": (28.0, 20.0),
    "follower": (14.0, 14.0),
    "degeneration_width": 12.5,
    "sense": (1.0, 2.0),
    "cap": "cap_mim_m3_1",
}

# MIM capacitors and the unit sides allowed; area and edge terms come from the kit's own files
CAPS = {
    "cap_mim_m3_1": {"model": "sky130_fd_pr__cap_mim_m3_1", "side": (5.0, 15.0)},
}
CAP_CORNERS = {"nominal": "nom", "low": "low", "high": "high"}


def cap_terms(corner):
    """Area capacitance in F/um2 and edge term in um of the MIM at one passive corner."""
    path = pdk_path(PDK_DIR, "libs.tech", "combined", "continuous", f"parameters_cap_{CAP_CORNERS[corner]}.spice")
    with open(path) as handle:
        text = handle.read()
    found = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([^+}}]+)\+corner_factor\*([-0-9.eE+]+)\}}", text, re.M)
        if not match:
            raise ValueError(f"{path} gives no {name}")
        found[name] = float(match.group(1)) + float(match.group(2))
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6
