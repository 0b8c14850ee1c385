"""SkyWater sky130: devices, Magic layers and GDS layer numbers."""

import os
import re

from . import BASE_MAGIC, BASE_RULES, Capacitor, Device, UsageError, pdk_path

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

# MIM units of caparray. The model (models_capacitors.spice of the combined library) has no perimeter
# term: it widens W and L by sw_cap_mim_dw, 0.15 um at tt, and takes sw_cap_mim_ca, 2 fF/um2, over that.
# The combined library gives cap_mim_m3_2 the same two terms as cap_mim_m3_1.
# The top plates of cap_mim_m3_2 are on metal5, whose straps need 1.6 um of width and spacing (1.65 um here,
# because Magic places the unit 5 nm below its probed box). An array of plate-swapped entries is wired on
# metal4 and metal5 alone (own_metals), so metal3 under it is one vss shield and metal1 and metal2 stay free.
# Any other array takes its bottom plates down to metal2 tracks and metal3 buses. There the shield keeps
# 0.4 um from the islands (met3.3d), and the buses are wide enough for met3's least area under a lone via.
CAPACITORS = {
    "cap_mim_m3_1": Capacitor("cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_1", "sky130::sky130_fd_pr__cap_mim_m3_1",
                              (), "met3", "met2", "met1", "met4", "met5", 2.0, 0.15, 0.0, 2.0, 30.0),
    "cap_mim_m3_2": Capacitor("cap_mim_m3_2", "sky130_fd_pr__cap_mim_m3_2", "sky130::sky130_fd_pr__cap_mim_m3_2",
                              (), "met4", "met3", "met2", "met5", "met5", 2.0, 0.15, 0.0, 2.0, 30.0,
                              (("own_metals", 1), ("strap_width", 1600), ("strap_space", 1650), ("tie_width", 400),
                               ("shield_clear", 400), ("bus_width", 600), ("bus_pitch", 1000))),
}

# Unit finger W and L in um when the call gives none. The pair's offset spread over 30 samples
# at tt was 3.37 mV at W 4 um, 2.38 mV at 8 um and 1.68 mV at 16 um, all at L 1 um.
# A MIM unit of 2 by 2 um is 9.2 fF, so cdac8 is 2.4 pF. The tt_mm models spread its area term by 0.47%
# at 1 um2, falling as one over the square root of the area, so 0.22% a unit. The MSB step of cdac8 sums
# 256 units and spreads 16 unit sigmas, which puts 3 sigma of DNL at 0.11 LSB.
DEFAULT_SIZE = {"mirror": (2.0, 2.0), "pair": (16.0, 1.0), "caparray": (2.0, 2.0)}

UNIT_PARAMS = {}

# Magic types of our own strips of series gates: transistor, diffusion, diffusion contact
STRIP_TYPES = {
    "nfet_01v8": ("nmos", "ndiff", "ndiffc"),
    "nfet_01v8_lvt": ("nmoslvt", "ndiff", "ndiffc"),
    "pfet_01v8": ("pmos", "pdiff", "pdiffc"),
    "pfet_01v8_lvt": ("pmoslvt", "pdiff", "pdiffc"),
}

# Magic types that carry metal1
METAL1_TYPES = ("metal1", "viali", "via1")

# local interconnect between the contacts and metal1
MAGIC = dict(BASE_MAGIC, li="locali", mcon="viali")

# metal grown past a via's own box, so that the one-direction enclosures hold
VIA_GROW = {
    "via1": {"met1": (0, 60), "met2": (60, 0)},
    "via2": {"met2": (60, 0), "met3": (30, 30)},
    "via3": {"met3": (60, 0), "met4": (30, 30)},
    "via4": {"met4": (0, 0), "met5": (210, 210)},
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
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "capm2": (97, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# MIM devices: MIM layer, bottom plate metal, contact vias on the MIM, top plate metal
MIM = {
    "cap_mim_m3_1": ("capm", "met3", ("via3",), "met4"),
    "cap_mim_m3_2": ("capm2", "met4", ("via4",), "met5"),
}

# capm.11 keeps unrelated metal3 1.34 um from a MIM, and via2 stays 0.1 um off it (capm.8).
# Tracks over the gates of a row are 0.32 um wide at 0.5 um pitch, and rows stand 0.3 um apart.
RULES = dict(BASE_RULES, track_pitch_over=500, track_width_over=320, row_gap=300, via3=320, via4=1180, cap_gap_x=1200, cap_gap_y=1200, cap_tab=650, cap_tab_via=150,
             track_width=200, track_pitch=500, stack_step=450, shield_clear=300, via_space=300, strap_width=1200,
             escape_clear=0, escape_width=1600)


def instance_params(width, length):
    return f"W={width:g} L={length:g} nf=1"


def cap_params(width, length):
    return f"W={width:g} L={length:g}"


# ngspice's vector of an operating-point value of a kit device inside an instance path
OP_FIELDS = {}


# operating-point values that make up what a device adds to a node through its gate or its drain
NODE_CAPS = {"gate": ("cgg",), "drain": ("cdd", "capbd")}


def op_vector(path, device, field):
    return f"@m.{path}.m{device.model}[{OP_FIELDS.get(field, field)}]"


def sim_header(corner="tt"):
    """One section of the combined library, its lines written out. ngspice reads the same includes
    about 4 s faster than a .lib call of the section, and gives the same figures."""
    folder = pdk_path(PDK_DIR, "libs.tech", "combined")
    path = os.path.join(folder, "sky130.lib.spice")
    with open(path) as handle:
        text = handle.read()
    found = re.search(rf"^\.lib {re.escape(corner)}\s*\n(.*?)^\.endl\b", text, re.M | re.S)
    if not found:
        raise UsageError(f"bad corner '{corner}': {path} has no such section")
    lines = []
    for line in found.group(1).splitlines():
        words = line.split()
        if words[:1] == [".param"]:
            lines.append(line.strip())
        elif words[:1] == [".include"] and len(words) == 2:
            lines.append(f".include {os.path.join(folder, words[1])}")
        elif words and not line.startswith("*"):
            raise UsageError(f"{path} section {corner}: cannot read the line '{line.strip()}'")
    return "\n".join(lines) + "\n"


def mismatch_header(corner, seed):
    """The combined library's _mm section sets MC_MM_SWITCH=1, which turns on the AGAUSS terms of every
    device; .options seed fixes the draw, because AGAUSS is evaluated while the netlist is read."""
    return sim_header(f"{corner}_mm") + f".options seed={seed}\n"


SIM_ENV = {}


def sim_files(folder):
    """Nothing: the combined library needs no file beside the deck."""


# lpf2: devices of the transconductors, CMFB and bias, as (lower, upper) shapes for composites, and
# the count of lower devices in series. The pmos composites stack lower devices because
# pfet_01v8_lvt has no model past L 20 um, and its diodes must stay over 4 UT at ff, fs and sf and 70 C.
# Each input stage's tails, follower sinks and replica source mirror reference diodes of their own shape
# in the bias, since a mirror between shapes of other model bins missed its ratio by 20 to 30%.
LPF2 = {
    "nmos": "nfet_01v8_lvt",
    "pmos": "pfet_01v8_lvt",
    "nunit": ((2.0, 16.0), (2.0, 4.0)),
    "punit": ((0.84, 20.0), (0.84, 5.0), 4),
    "mirror": ((0.84, 20.0), (0.84, 10.0), 4),
    "sense": (1.0, 2.0),
    "cmfb": "direct",
    "cap": "cap_mim_m3_2",
    "stages": {
        # Gm1 and Gm4 set the DC gain over mismatch through the threshold match of their tails, follower
        # sinks and replica sources, so these are large.
        "gm": {"pair": (14.0, 14.0), "follower": (14.0, 14.0), "replica": (28.0, 20.0), "degeneration_width": 12.5,
               "tail": ((8.0, 20.0), (8.0, 10.0), 2), "source": ((4.0, 20.0), (4.0, 10.0), 8)},
        # Gm2 and Gm3 move only fc and Q, so their stage is the large one at half its W and L
        "gms": {"pair": (7.0, 7.0), "follower": (7.0, 7.0), "replica": (14.0, 10.0), "degeneration_width": 6.25,
                "tail": ((4.0, 10.0), (4.0, 5.0), 2), "source": ((2.0, 10.0), (2.0, 5.0), 8)},
    },
}

# MIM capacitors of lpf2 and the unit sides allowed; area and edge terms come from the kit's own files.
# cap_mim_m3_2 leaves metal1 and metal2 free under its arrays for transistor rows and their buses.
CAPS = {
    "cap_mim_m3_2": {"model": "sky130_fd_pr__cap_mim_m3_2", "side": (5.0, 15.0)},
}
CAP_CORNERS = {"nominal": "nom", "low": "low", "high": "high"}


def mim_unit(side, corner="nominal"):
    """Capacitance in F of a square MIM unit of lpf2 at one passive corner."""
    area, edge = cap_terms(corner)
    return area * (side + edge) ** 2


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


def threshold_mismatch():
    """Threshold mismatch of each transistor model in V um: the sigma of a device is this over sqrt(W L),
    from sw_mm_vth0 of the combined library's global parameters."""
    path = pdk_path(PDK_DIR, "libs.tech", "combined", "continuous", "models_global.spice")
    with open(path) as handle:
        text = handle.read()
    terms = {f"sky130_fd_pr__{name}": float(value)
             for name, value in re.findall(r"\bsw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([-+0-9.eE]+)", text)}
    if not terms:
        raise ValueError(f"{path} gives no sw_mm_vth0 term")
    return terms
