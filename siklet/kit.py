import os

KIT = "ihp-sg13g2"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd")

# DRAWING GRID AND DATABASE UNIT, um
GRID = 0.005
DBU = 0.001

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "TEXT": (63, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
}

# RULES
# Values in um from the SG13G2 Layout Rules, sections 5 and 6, keyed by the kit's rule name.
RULES = {
    "Act.a": 0.15,   # Activ width
    "Act.b": 0.21,   # Activ space
    "Gat.a": 0.13,   # GatPoly width
    "Gat.b": 0.18,   # GatPoly space
    "Gat.d": 0.07,   # GatPoly space to Activ
    "Cnt.a": 0.16,   # Cont width (fixed)
    "Cnt.b": 0.18,   # Cont space
    "Cnt.c": 0.07,   # Activ enclosure of Cont
    "Cnt.d": 0.07,   # GatPoly enclosure of Cont
    "Cnt.e": 0.14,   # Cont on GatPoly space to Activ
    "Cnt.g2": 0.09,  # pSD overlap of Cont on pSD-Activ
    "M1.a": 0.16,    # Metal1 width
    "M1.b": 0.18,    # Metal1 space
    "M1.c": 0.0,     # Metal1 enclosure of Cont
    "M1.c1": 0.05,   # Metal1 endcap enclosure of Cont
    "M1.d": 0.09,    # Metal1 area, um^2
    "M2.a": 0.20,    # Metal2 width
    "M2.b": 0.21,    # Metal2 space
    "M2.d": 0.144,   # Metal2 area, um^2
    "V1.a": 0.19,    # Via1 width (fixed)
    "V1.b": 0.22,    # Via1 space
    "V1.c": 0.01,    # Metal1 enclosure of Via1
    "V1.c1": 0.05,   # Metal1 endcap enclosure of Via1
    "Vn.c": 0.005,   # Metal(n) enclosure of Via(n)
    "Vn.c1": 0.05,   # Metal(n) endcap enclosure of Via(n)
    "Mn.a": 0.20,    # Metal(n) width
    "Mn.d": 0.144,   # Metal(n) area, um^2
    "Mn.b": 0.21,    # Metal(n) space
    "Mn.c": 0.005,   # Metal(n) enclosure of Via(n-1)
    "Mn.c1": 0.05,   # Metal(n) endcap enclosure of Via(n-1)
    "pSD.c1": 0.03,  # pSD enclosure of P+Activ in PWell
    "NW.c": 0.31,    # NWell enclosure of P+Activ
    "NW.d": 0.31,    # NWell space to N+Activ
    "NW.e": 0.24,    # NWell enclosure of NWell tie
    "NW.f": 0.24,    # NWell space to substrate tie
    "NW.b1": 1.8,    # PWell width between NWell regions of different nets
    "NBL.d": 2.2,    # PWell width between nBuLay and NWell of different nets
    "NBL.f": 0.5,    # nBuLay space to unrelated P+Activ
    "TM1.a": 1.64,   # TopMetal1 width
    "TM1.b": 1.64,   # TopMetal1 space
    "MIM.a": 1.14,   # MIM width
    "MIM.b": 0.6,    # MIM space
    "MIM.c": 0.6,    # Metal5 enclosure of MIM
    "M5.b": 0.21,    # Metal5 space
    "TV1.a": 0.42,   # TopVia1 width (fixed)
    "TV1.b": 0.42,   # TopVia1 space
    "TV1.c": 0.10,   # Metal5 enclosure of TopVia1
    "TV1.d": 0.42,   # TopMetal1 enclosure of TopVia1
    "TV2.a": 0.90,   # TopVia2 width (fixed)
    "TV2.b": 1.06,   # TopVia2 space
    "TV2.c": 0.50,   # TopMetal1 enclosure of TopVia2
    "TV2.d": 0.50,   # TopMetal2 enclosure of TopVia2
    "TM2.a": 2.00,   # TopMetal2 width
    "TM2.b": 2.00,   # TopMetal2 space
}

# ISOLATED P-WELL
# The ring is drawn as the kit's isolbox PCell draws it (wellwidth 1.05u).
ISO_RING_WIDTH = 1.05       # NWell ring width
ISO_NBL_INSET = 0.40        # nBuLay edge inside the ring's outer edge
ISO_TAP_INSET = 0.24        # ring tap Activ inside each ring edge
ISO_BODY_TO_NWELL = 0.60    # body tie to the ring, nmosi.b (1.24) less the nBuLay overlap (0.65), nmosi.c 0.39

# CAP_CMIM MODEL
# Capacitance per area (CJ) and per perimeter (CJSW), as the kit's model computes it.
CMIM_CA_F_PER_UM2 = 1.5e-15   # cornerCAP.lib cap_carea, typical
CMIM_CP_F_PER_UM = 40e-18     # capacitors_mod.lib cmim_core CJSW

# DEVICE MINIMA
MIN_SIZE = {
    "sg13_lv_nmos": {"w": 0.15, "l": 0.13},
    "sg13_lv_pmos": {"w": 0.15, "l": 0.13},
    "cap_cmim": {"w": 1.14, "l": 1.14},
    "rppd": {"w": 0.5, "l": 0.5},
}


# KIT PATHS

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: Siklet needs $PDK_ROOT/ihp-sg13g2")
    path = os.path.join(root, KIT)
    if not os.path.isdir(path):
        raise RuntimeError(f"{path} does not exist: the kit {KIT} is not under PDK_ROOT")
    return path


def klayout_tech():
    return os.path.join(pdk_root(), "libs.tech", "klayout")


def snap(x):
    """Round a length in um to the drawing grid."""
    return round(round(x / GRID) * GRID, 6)
