"""IHP ihp-sg13g2: devices, Magic layers, GDS layer numbers and the PCell fallback."""

import os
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


def sim_header(corner="tt"):
    return f".lib cornerMOSlv.lib mos_{corner}\n.lib cornerMOShv.lib mos_{corner}\n.lib cornerCAP.lib cap_typ\n"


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
