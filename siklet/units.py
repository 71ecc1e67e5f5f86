import os
import shutil
import sys
import tempfile

import klayout.db as db

from . import kit
from .route import rect, via_stack

# PCELLS
_LIB = None


def library():
    """The kit's SG13_dev PCell library, loaded once from $PDK_ROOT."""
    global _LIB
    if _LIB is None:
        tech = kit.klayout_tech()
        for sub in ("python", os.path.join("python", "pycell4klayout-api", "source", "python")):
            p = os.path.join(tech, sub)
            if not os.path.isdir(p):
                raise RuntimeError(f"{p} does not exist: the kit's KLayout PCells are missing")
            if p not in sys.path:
                sys.path.append(p)
        # The kit writes preprocessed PCell modules under fixed names in the temporary folder, so two
        # builds that load it at once overwrite each other's. Each load gets a folder of its own.
        shared, tempfile.tempdir = tempfile.tempdir, tempfile.mkdtemp(prefix="siklet_pcells_")
        try:
            import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
        finally:
            shutil.rmtree(tempfile.tempdir, ignore_errors=True)
            tempfile.tempdir = shared
        _LIB = db.Library.library_by_name("SG13_dev")
        if _LIB is None:
            raise RuntimeError("the kit's PCell library SG13_dev did not register")
    return _LIB


def new_layout():
    ly = db.Layout()
    ly.dbu = kit.DBU
    ly.technology_name = "sg13g2"
    return ly


def um(x):
    return f"{kit.snap(x):.3f}u"


def pcell(ly, name, params, cell_name):
    """One PCell variant as a static cell of ly named cell_name."""
    library()
    c = ly.create_cell(name, "SG13_dev", params)
    if c is None:
        raise RuntimeError(f"SG13_dev has no PCell named {name}")
    static = ly.cell(ly.convert_cell_to_static(c.cell_index()))

    # KLayout names each static copy after the PCell and adds $1, $2 to the second and later ones,
    # so the copy takes the unit's name and the library proxy left behind is deleted.
    ly.prune_cell(c.cell_index(), -1)
    static.name = cell_name
    return static


# MOS UNIT
# The gate contact sits above a 1-finger PCell device, in the unit's frame (um). The PCell puts
# Activ at y 0..w' (w' >= 0.3) and the gate at x 0.37..0.37+l.
SD_PAD = 0.29          # Metal1 and Metal2 square under Via1 on S and D
GATE_PAD_GAP = 0.18    # M1.b between the S/D pads and the gate pad


def mos(ly, device, w, l, name, fingers=1):
    """sg13_lv_nmos or sg13_lv_pmos of `fingers` gates (w is their sum), with one gate contact and
    Via1 on every source and drain strip."""
    pc = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[device]
    dev = pcell(ly, pc, {"w": um(w), "l": um(l), "ng": fingers}, f"{name}_{pc}")
    cell = ly.create_cell(name)
    cell.insert(db.CellInstArray(dev.cell_index(), db.Trans()))
    act = db.Region(dev.begin_shapes_rec(ly.layer(*kit.LAYERS["Activ"]))).bbox()
    polys = sorted((p.bbox() for p in
                    db.Region(dev.begin_shapes_rec(ly.layer(*kit.LAYERS["GatPoly"]))).merged().each()),
                   key=lambda b: b.left)
    if len(polys) != fingers:
        raise RuntimeError(f"the {pc} PCell drew {len(polys)} gates for ng={fingers}")
    a_top = act.top * kit.DBU
    gx1, gx2 = polys[0].left * kit.DBU, polys[-1].right * kit.DBU
    gxc = kit.snap((gx1 + gx2) / 2)
    poly_top = polys[0].top * kit.DBU

    # S and D strips alternate from the left, where the PCell's contacts sit 0.07 from the Activ ends
    m1 = db.Region(dev.begin_shapes_rec(ly.layer(*kit.LAYERS["Metal1"]))).merged()
    boxes = sorted((p.bbox() for p in m1.each()), key=lambda b: b.left)
    if len(boxes) != fingers + 1:
        raise RuntimeError(f"the {pc} PCell drew {len(boxes)} contact strips for ng={fingers}")
    strips = [(b.left + b.right) / 2 * kit.DBU for b in boxes]
    yc = a_top / 2
    pad_h = max(SD_PAD, a_top + 0.02)
    for x in strips:
        via_stack(cell, x, yc, "Metal1", "Metal2", w=SD_PAD, h=pad_h, extend="down")

    # gate necks, one poly bar, one contact and a Metal1 pad
    sd_top = yc + pad_h / 2
    m1_y1 = kit.snap(sd_top + GATE_PAD_GAP)
    c_y1 = kit.snap(m1_y1 + 0.09)
    c = kit.RULES["Cnt.a"]
    pad = c + 2 * kit.RULES["Cnt.d"]
    for p in polys:
        rect(cell, "GatPoly", p.left * kit.DBU, poly_top - 0.01, p.right * kit.DBU, c_y1 - 0.07 + 0.01)
    rect(cell, "GatPoly", min(gx1, gxc - pad / 2), c_y1 - 0.07, max(gx2, gxc + pad / 2), c_y1 + c + 0.07)
    rect(cell, "Cont", gxc - c / 2, c_y1, gxc + c / 2, c_y1 + c)
    m1_y2 = c_y1 + c + 0.15         # room for Via1 above the contact, clear of the S/D Metal2
    rect(cell, "Metal1", gxc - 0.15, m1_y1, gxc + 0.15, m1_y2)
    terms = {"S": (strips[0], yc), "D": (strips[1], yc), "G": (gxc, m1_y2 - 0.17),
             "S_all": [(x, yc) for x in strips[0::2]], "D_all": [(x, yc) for x in strips[1::2]],
             "gate_top": m1_y2, "sd_bottom": yc - pad_h / 2,
             "x1": min(0.0, strips[0] - SD_PAD / 2), "x2": max(act.right * kit.DBU, strips[-1] + SD_PAD / 2)}
    return cell, terms


# CAP_CMIM UNIT

def cmim(ly, w, l, name):
    """One cap_cmim from the PCell: top plate on TopMetal1, bottom plate on Metal5."""
    cap = pcell(ly, "cmim", {"w": um(w), "l": um(l)}, f"{name}_cmim")
    cell = ly.create_cell(name)
    cell.insert(db.CellInstArray(cap.cell_index(), db.Trans()))
    return cell
