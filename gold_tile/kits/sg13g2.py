"""IHP ihp-sg13g2: devices, Magic layers, GDS layer numbers and the PCell fallback."""

import os
import shutil

from . import BASE_MAGIC, BASE_RULES, Device, pdk_path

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

# Unit finger W and L in um when the call gives none. A narrow mirror unit lifts the lv diode's
# Vgs toward the output's vdd/2: at L 4 um and ff the 1:4 ratio errs by 1.40% at W 0.15 um,
# 1.64% at 0.17 um and 1.99% at 0.2 um (signoff runs of prims-sg13g2).
DEFAULT_SIZE = {"mirror": (0.15, 2.0), "pair": (8.0, 1.0)}

# our wiring lands on metal1, so the generator's metal2 stubs (under the M2.d area on a narrow unit) stay out
UNIT_PARAMS = {"viasrc": 0, "viadrn": 0, "viagate": 0}

# Magic types that carry metal1: here every contact from Activ or GatPoly lands on it
METAL1_TYPES = ("metal1", "via1", "ndiffc", "pdiffc", "hvndiffc", "hvpdiffc", "polycont")

MAGIC = BASE_MAGIC

VIA_GROW = {
    "via1": {"met1": (0, 60), "met2": (60, 0)},
    "via2": {"met2": (60, 0), "met3": (60, 60)},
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
    "nsdm": (7, 0),
    "psdm": (14, 0),
}

# Activ is both diffusion and tap here: pSD outside NWell makes a ptap, Activ in NWell without pSD an ntap
RING_LOGIC = {
    "nmos": {"gate": (("poly", "diff"), ("nwell", "psdm")),
             "ring": (("diff", "psdm"), ("nwell", "poly")), "tap": "ptap", "well": None},
    "pmos": {"gate": (("poly", "diff", "psdm", "nwell"), ()),
             "ring": (("diff", "nwell"), ("psdm", "poly")), "tap": "ntap", "well": "nwell"},
}

# an ntap under 1 um fails NBL.a in the kit's deck
RULES = dict(BASE_RULES, ring_width=1000, ring_cont=160, nwell_over_tap=400, via2=320)


def instance_params(width, length):
    return f"w={width:g}u l={length:g}u ng=1"


def sim_header(corner="tt"):
    return f".lib cornerMOSlv.lib mos_{corner}\n.lib cornerMOShv.lib mos_{corner}\n"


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
