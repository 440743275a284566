# =============================================================================
# tech.py  SG13G2 layers, drawing rules and kit simulation set-up
# =============================================================================
"""Rule values are taken from the SG13G2 Layout Rules, each beside its rule name.

Lengths are in micrometres and lie on the 5 nm drawing grid.
"""

import os
from pathlib import Path

KIT = "ihp-sg13g2"
GRID = 0.005
DBU = 0.001

# ---- layers (GDS number, datatype) -----------------------------------------

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
VIA4 = (66, 0)
NWELL = (31, 0)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
METAL5_TEXT = (67, 25)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_PIN = (134, 2)
TOPMETAL2_TEXT = (134, 25)

# nSD (7/0) is derived by the mask flow as NOT (pSD OR nSD:block) and may be
# drawn only inside rhigh resistors, so N+ regions are Activ without pSD.
NSD = (7, 0)

# The kit's LVS deck reads port names from the text purpose only, and the
# pin purpose carries the pin shape for the abstract, so a port is labelled
# on both.
PIN_LAYERS = {
    METAL1: METAL1_PIN, METAL2: METAL2_PIN, METAL3: METAL3_PIN, METAL4: METAL4_PIN,
    METAL5: METAL5_PIN, TOPMETAL1: TOPMETAL1_PIN, TOPMETAL2: TOPMETAL2_PIN,
}

TEXT_LAYERS = {
    METAL1: METAL1_TEXT, METAL2: METAL2_TEXT, METAL3: METAL3_TEXT, METAL4: METAL4_TEXT,
    METAL5: METAL5_TEXT, TOPMETAL1: TOPMETAL1_TEXT, TOPMETAL2: TOPMETAL2_TEXT,
}

# ---- rules ------------------------------------------------------------------

RULES = {
    "Act.a": 0.15,      # Activ width
    "Act.b": 0.21,      # Activ space
    "Act.c": 0.23,      # Activ source/drain extension past GatPoly
    "Gat.a1": 0.13,     # GatPoly width, 1.2 V NFET channel length
    "Gat.a2": 0.13,     # GatPoly width, 1.2 V PFET channel length
    "Gat.b": 0.18,      # GatPoly space
    "Gat.c": 0.18,      # GatPoly end cap over Activ
    "Gat.d": 0.07,      # GatPoly space to Activ
    "Cnt.a": 0.16,      # Cont width, exact
    "Cnt.b": 0.18,      # Cont space
    "Cnt.c": 0.07,      # Activ enclosure of Cont
    "Cnt.d": 0.07,      # GatPoly enclosure of Cont
    "Cnt.e": 0.14,      # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,      # Cont on Activ space to GatPoly
    "Cnt.g2": 0.09,     # pSD overlap of Cont on pSD-Activ
    "M1.a": 0.16,       # Metal1 width
    "M1.b": 0.18,       # Metal1 space
    "M1.c1": 0.05,      # Metal1 end cap enclosure of Cont
    "M1.d": 0.09,       # Metal1 area, um2
    "M1.e": 0.22,       # Metal1 space beside a line wider than 0.3 um
    "M1.f": 0.60,       # Metal1 space beside a line wider than 10 um
    "V1.a": 0.19,       # Via1 width, exact
    "V1.b": 0.22,       # Via1 space
    "V1.c": 0.01,       # Metal1 enclosure of Via1
    "V1.c1": 0.05,      # Metal1 end cap enclosure of Via1
    "Vn.a": 0.19,       # Via2 to Via4 width, exact
    "Vn.b": 0.22,       # Via2 to Via4 space
    "Vn.c": 0.005,      # Metal(n) enclosure of Via(n)
    "Vn.c1": 0.05,      # Metal(n) end cap enclosure of Via(n)
    "Mn.a": 0.20,       # Metal2 to Metal5 width
    "Mn.b": 0.21,       # Metal2 to Metal5 space
    "Mn.c1": 0.05,      # Metal(n) end cap enclosure of Via(n-1)
    "Mn.d": 0.144,      # Metal2 to Metal5 area, um2
    "Mn.e": 0.24,       # Metal2 to Metal5 space beside a line wider than 0.39 um
    "Mn.f": 0.60,       # Metal2 to Metal5 space beside a line wider than 10 um
    "pSD.a": 0.31,      # pSD width
    "pSD.c": 0.18,      # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,     # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,      # pSD space to unrelated N+Activ in PWell
    "pSD.d1": 0.03,     # pSD space to N+Activ in NWell
    "pSD.i": 0.30,      # pSD enclosure of PFET gate
    "pSD.j": 0.30,      # pSD space to NFET gate
    "NW.a": 0.62,       # NWell width
    "NW.c": 0.31,       # NWell enclosure of P+Activ
    "NW.d": 0.31,       # NWell space to external N+Activ
    "NW.e": 0.24,       # NWell enclosure of NWell tie
    "NW.f": 0.24,       # NWell space to substrate tie
    "LU.a": 20.0,       # P+Activ in NWell to NWell tie, maximum
    "LU.b": 20.0,       # N+Activ in PWell to substrate tie, maximum
    "TV1.a": 0.42,      # TopVia1 and Vmim width, exact
    "TV1.b": 0.42,      # TopVia1 and Vmim space
    "TV1.c": 0.10,      # Metal5 enclosure of TopVia1
    "TV1.d": 0.42,      # TopMetal1 enclosure of TopVia1 and Vmim
    "TM1.a": 1.64,      # TopMetal1 width
    "TM1.b": 1.64,      # TopMetal1 space
    "TM2.b": 2.00,      # TopMetal2 space
    "TM2.bR": 5.0,      # TopMetal2 space beside a line wider than 5 um, recommended
    "MIM.a": 1.14,      # MIM width
    "MIM.b": 0.60,      # MIM space
    "MIM.c": 0.60,      # Metal5 enclosure of MIM
    "MIM.d": 0.36,      # MIM enclosure of TopVia1 and Vmim
    "MIM.e": 0.60,      # TopMetal1 space to MIM
    "MIM.f": 1.30,      # MIM area per device, minimum, um2
    "MIM.g": 5625.0,    # MIM area per device, maximum, um2
}

AREA_RULES = {"M1.d", "Mn.d", "MIM.f", "MIM.g"}

# wide-line spacing rules: the line is wider than the first value and the
# parallel run longer than the second, both in um
WIDE_LINES = {
    "M1.e": (0.30, 1.0),
    "M1.f": (10.0, 10.0),
    "Mn.e": (0.39, 1.0),
    "Mn.f": (10.0, 10.0),
    "TM2.bR": (5.0, 50.0),
}

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LEAST_LENGTH = {"nmos": "Gat.a1", "pmos": "Gat.a2"}

# ---- simulation ---------------------------------------------------------------

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def ngspice_dir():
    """The kit's ngspice folder under PDK_ROOT, which may be missing."""
    return Path(os.environ.get("PDK_ROOT", "")) / KIT / "libs.tech" / "ngspice"


def layer_table():
    """The kit's KLayout layer properties file, which names every GDS layer."""
    return Path(os.environ.get("PDK_ROOT", "")) / KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def magic_extract_tech():
    """The kit's Magic extraction rules, read by the sign-off extraction."""
    return Path(os.environ.get("PDK_ROOT", "")) / KIT / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"


def spiceinit(folder):
    """The .spiceinit lines that load the kit's compiled models."""
    return "".join(f"osdi '{folder}/osdi/{name}'\n" for name in OSDI)


def rule(name):
    return RULES[name]


def on_grid(value):
    """True when a length lies on the drawing grid."""
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6
