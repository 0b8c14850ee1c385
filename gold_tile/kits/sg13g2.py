"""IHP ihp-sg13g2: devices, Magic layers, GDS layer numbers and the PCell fallback."""

import os
import re
import shutil

from . import BASE_MAGIC, BASE_RULES, Capacitor, Device, pdk_path

NAME = "sg13g2"
SIGNOFF_KIT = "ihp-sg13g2"
PDK_DIR = "ihp-sg13g2"

DEVICES = {
    "sg13_lv_nmos": Device("sg13_lv_nmos", "sg13_lv_nmos", "n", 0.15, 0.13, "ptap",
                           "magic", "sg13g2::sg13_lv_nmos"),
    "sg13_lv_pmos": Device("sg13_lv_pmos", "sg13_lv_pmos", "p", 0.15, 0.13, "ntap",
                           "magic", "sg13g2::sg13_lv_pmos"),
    "sg13_hv_nmos": Device("sg13_hv_nmos", "sg13_hv_nmos", "n", 0.15, 0.45, "ptap",
                           "magic", "sg13g2::sg13_hv_nmos"),
    "sg13_hv_pmos": Device("sg13_hv_pmos", "sg13_hv_pmos", "p", 0.15, 0.4, "ntap",
                           "magic", "sg13g2::sg13_hv_pmos"),
}

# MIM units of caparray, drawn without the generator's guard ring, which would make them cap_rfcmim. Each
# unit brings its bottom plate up to TopMetal1 beside the top plate (upcontact). The model (cornerCAP.lib,
# capacitors_mod.lib) gives 1.5 fF/um2 over the area and 0.04 fF/um along the perimeter at cap_typ.
# Under 2.5 um the top strap and its TopVia2, 1.9 um wide, come within TopMetal1's 1.64 um spacing of the
# unit's own bottom-plate contact.
CAPACITORS = {
    "cap_cmim": Capacitor("cap_cmim", "cap_cmim", "sg13g2::cap_cmim", (("upcontact", 1), ("doports", 0)),
                          "met5", "met4", "met3", "met6", "met7", 1.5, 0.0, 0.04, 2.5, 30.0),
}

# Unit finger W and L in um when the call gives none. A narrow mirror unit lifts the lv diode's
# Vgs toward the output's vdd/2: at L 4 um and ff the 1:4 ratio errs by 1.40% at W 0.15 um,
# 1.64% at 0.17 um and 1.99% at 0.2 um (signoff runs of prims-sg13g2).
# The cap_cmim area spread is 1% at 1 um2, falling as one over the square root of the area. The MSB step
# of cdac8 sums 256 units, so its DNL spreads 16 unit sigmas: 3 by 3 um (0.33% a unit) puts 3 sigma at
# 0.16 LSB, a third of the dnl row, where 2 by 2 um would take half of it.
DEFAULT_SIZE = {"mirror": (0.15, 2.0), "pair": (8.0, 1.0), "caparray": (3.0, 3.0)}

# our wiring lands on metal1, so the generator's metal2 stubs (under the M2.d area on a narrow unit) stay out
UNIT_PARAMS = {"viasrc": 0, "viadrn": 0, "viagate": 0}

# Magic types that carry metal1: here every contact from Activ or GatPoly lands on it
METAL1_TYPES = ("metal1", "via1", "ndiffc", "pdiffc", "hvndiffc", "hvpdiffc", "polycont")

MAGIC = dict(BASE_MAGIC, via5="via5", met6="metal6", via6="via6", met7="metal7")

VIA_GROW = {
    "via1": {"met1": (0, 60), "met2": (60, 0)},
    "via2": {"met2": (60, 0), "met3": (60, 60)},
    "via3": {"met3": (60, 0), "met4": (0, 60)},
    "via4": {"met4": (60, 0), "met5": (0, 60)},
    "via5": {"met5": (0, 0), "met6": (510, 510)},
    "via6": {"met6": (0, 0), "met7": (50, 50)},
}

GDS = {
    "nwell": (31, 0),
    "diff": (1, 0),
    "tap": None,
    "poly": (5, 0),
    "licon": (6, 0),
    "li": None,
    "mcon": None,
    "met1": (8, 0),
    "via1": (19, 0),
    "met2": (10, 0),
    "via2": (29, 0),
    "met3": (30, 0),
    "via3": (49, 0),
    "met4": (50, 0),
    "via4": (66, 0),
    "met5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
    "mim": (36, 0),
    "vmim": (129, 0),
    "nsdm": (7, 0),
    "psdm": (14, 0),
}

# MIM device: MIM layer, bottom plate metal, contact vias on the MIM, top plate metal.
# A TopVia1 on the MIM contacts the top plate as Vmim does, so only TopVia1 off the MIM joins Metal5.
MIM = {
    "cap_cmim": ("mim", "met5", ("vmim", "topvia1"), "topmetal1"),
}

# Activ is both diffusion and tap here: pSD outside NWell makes a ptap, Activ in NWell without pSD an ntap
RING_LOGIC = {
    "nmos": {"gate": (("poly", "diff"), ("nwell", "psdm")),
             "ring": (("diff", "psdm"), ("nwell", "poly")), "tap": "ptap", "well": None},
    "pmos": {"gate": (("poly", "diff", "psdm", "nwell"), ()),
             "ring": (("diff", "nwell"), ("psdm", "poly")), "tap": "ntap", "well": "nwell"},
}

# an ntap under 1 um fails NBL.a in the kit's deck
# MIM.i keeps Via4 0.81 um off a MIM, and TopVia2 beside a plate needs 1.64 um of TopMetal1 spacing
RULES = dict(BASE_RULES, ring_width=1000, ring_cont=160, nwell_over_tap=400, via2=320, via3=320, via4=320,
             via5=620, via6=1900, cap_gap_x=1000, cap_gap_y=1800, cap_tab=950, cap_tab_via=400,
             track_width=200, track_pitch=600, stack_step=400, shield_clear=300, via_space=300, strap_width=1900,
             escape_clear=600, escape_width=2000)


def instance_params(width, length):
    return f"w={width:g}u l={length:g}u ng=1"


def cap_params(width, length):
    return f"w={width:g}u l={length:g}u"


# At 0 C the thick-oxide devices at sub-nanoampere currents send ngspice's first Newton iterations of the
# operating point somewhere that gmin and source stepping cannot leave, and the run then prints a
# solution that is none. Without those iterations, dynamic gmin stepping converges.
OPTIONS = ".options noopiter"


def sim_header(corner="tt"):
    """The MOS corner, and the typical capacitors with their mismatch where the MOS section draws it."""
    cap = "cap_typ_mismatch" if corner.endswith("_mismatch") else "cap_typ"
    return (f".lib cornerMOSlv.lib mos_{corner}\n.lib cornerMOShv.lib mos_{corner}\n.lib cornerCAP.lib {cap}\n"
            f"{OPTIONS}\n")


def mismatch_header(corner, seed):
    """The _mismatch sections of the MOS libraries draw each device with agauss; .options seed fixes the draw."""
    return sim_header(f"{corner}_mismatch") + f".options seed={seed}\n"


SIM_ENV = {"PDK": PDK_DIR}


def sim_files(folder):
    """The kit's .spiceinit beside the deck: it loads the PSP models and sets the model path."""
    shutil.copy(pdk_path(PDK_DIR, "libs.tech", "ngspice", ".spiceinit"), os.path.join(folder, ".spiceinit"))


# devices drawn by KLayout's SG13_dev PCells and read into Magic, with what Magic's own generators break
FALLBACK = {
    "rppd": {"pcell": "rppd",
             "why": "Magic draws no EXTBlock (111/0), so the LVS deck extracts no resistor (polyres_mk needs "
                    "EXTBlock) while the DRC deck stays silent, because Rppd.c and Rppd.d only look inside "
                    "EXTBlock. Bar contacts fail CntB.h1, and the lone device fails M2.d on its via stubs "
                    "(M1.d with vias 0)."},
    "rhigh": {"pcell": "rhigh",
              "why": "Magic draws neither EXTBlock (111/0) nor nSD (7/0), so the DRC deck takes it for an rppd "
                     "and the LVS deck extracts no resistor. Bar contacts fail CntB.h1, and the lone device "
                     "fails M2.d on its via stubs (M1.d with vias 0)."},
    "npn13G2": {"pcell": "npn13G2",
                "why": "The DRC deck refuses Magic's npn13g2 with NBL.a, NBL.e, NBL.f, nSDB.c, nSDB.e, CntB.g "
                       "and CntB.h1."},
}


# ngspice's vector of an operating-point value of a kit device: the PSP models run through OSDI as N
# devices, and name the drain current, body transconductance and drain junction capacitance their own way
OP_FIELDS = {"id": "ids", "gmbs": "gmb", "capbd": "cjd"}


# operating-point values that make up what a device adds to a node through its gate or its drain; PSP
# keeps the overlap capacitances out of cgg and cdd
NODE_CAPS = {"gate": ("cgg", "cgsol", "cgdol"), "drain": ("cdd", "capbd", "cgdol")}


def op_vector(path, device, field):
    return f"@n.{path}.n{device.model}[{OP_FIELDS.get(field, field)}]"


# lpf2: every device thick-oxide, as (lower, upper) shapes for composites with the count of lower devices in
# series. sg13_lv_nmos sits at a few millivolts at these currents and leaks through its gate. The input pair
# and follower are wide and short, so that at ss, 1.08 V and 0 C their common source keeps the tails in
# saturation through the -30 mV common mode and the trough of the signal. The CMFB shifts its sense inputs
# down through followers, because a pmos pair on vcm itself would leave its tail about 20 mV.
LPF2 = {
    "nmos": "sg13_hv_nmos",
    "pmos": "sg13_hv_pmos",
    "nunit": ((2.0, 10.0), (2.0, 2.5)),
    "punit": ((1.0, 10.0), (1.0, 2.5), 2),
    "mirror": ((2.0, 10.0), (2.0, 5.0), 2),
    "sense": (4.0, 1.0),
    "cmfb": "follower",
    "cmfb_follower": (40.0, 2.0),
    "cap": "cap_cmim",
    "stages": {
        "gm": {"pair": (60.0, 3.0), "follower": (60.0, 3.0), "replica": (14.0, 10.0), "degeneration_width": 6.0,
               "tail": ((10.0, 10.0), (10.0, 5.0), 2), "source": ((4.0, 10.0), (4.0, 5.0), 4)},
        "gms": {"pair": (40.0, 2.0), "follower": (40.0, 2.0), "replica": (7.0, 5.0), "degeneration_width": 3.0,
                "tail": ((5.0, 10.0), (5.0, 5.0), 2), "source": ((2.0, 10.0), (2.0, 5.0), 4)},
    },
}

# cmim units of lpf2 and the unit sides allowed
CAPS = {
    "cap_cmim": {"model": "cap_cmim", "side": (5.0, 30.0)},
}
CAP_CORNERS = {"nominal": "cap_typ", "low": "cap_bcs", "high": "cap_wcs"}


def cap_terms(corner):
    """Area capacitance in F/um2 of cmim at one passive corner, and its perimeter term in F/um, which
    the model holds fixed at every corner."""
    folder = pdk_path(PDK_DIR, "libs.tech", "ngspice", "models")
    with open(os.path.join(folder, "cornerCAP.lib")) as handle:
        corners = handle.read()
    found = re.search(rf"^\.LIB {CAP_CORNERS[corner]}\s*\n\.param cap_carea\s*=\s*([-+0-9.eE*]+)\s*$", corners,
                      re.M | re.I)
    with open(os.path.join(folder, "capacitors_mod.lib")) as handle:
        model = re.search(r"^\.model cmim_core C .*\bCJSW=([-+0-9.eE]+)", handle.read(), re.M | re.I)
    if not found or not model:
        raise ValueError(f"{folder} gives no cap_carea of {CAP_CORNERS[corner]} or no CJSW of cmim_core")
    area = 1.0
    for factor in found.group(1).split("*"):
        area *= float(factor)
    return area, float(model.group(1))


def mim_unit(side, corner="nominal"):
    """Capacitance in F of a square cmim unit of lpf2 at one passive corner."""
    area, perimeter = cap_terms(corner)
    return area * side ** 2 + perimeter * 4 * side


def threshold_mismatch():
    """Threshold mismatch of each transistor model in V um, from the delvto terms of the mismatch libraries."""
    folder = pdk_path(PDK_DIR, "libs.tech", "ngspice", "models")
    terms = {}
    for name in ("sg13g2_moshv_mismatch.lib", "sg13g2_moslv_mismatch.lib"):
        with open(os.path.join(folder, name)) as handle:
            terms.update({model.replace("sg13g2_", "sg13_"): float(value) for model, value in
                          re.findall(r"^\.param\s+(sg13g2_\w+?)_delvto_mm\s*=\s*([-+0-9.eE]+)", handle.read(), re.M)})
    if not terms:
        raise ValueError(f"{folder} gives no delvto mismatch term")
    return terms
