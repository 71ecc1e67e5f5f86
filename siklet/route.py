import math

import klayout.db as db

from . import kit

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1",
        "TopMetal1": "TopVia2"}
VIA_SIZE = kit.RULES["V1.a"]
VIA_SPACE = kit.RULES["V1.b"]
VIA_ENC = 0.05        # metal end-of-line enclosure on every side, both metals
# cut size, enclosure by the metal below, enclosure by the metal above
CUTS = {"Via1": (VIA_SIZE, VIA_ENC, VIA_ENC), "Via2": (VIA_SIZE, VIA_ENC, VIA_ENC),
        "Via3": (VIA_SIZE, VIA_ENC, VIA_ENC), "Via4": (VIA_SIZE, VIA_ENC, VIA_ENC),
        "TopVia1": (kit.RULES["TV1.a"], kit.RULES["TV1.c"], kit.RULES["TV1.d"]),
        "TopVia2": (kit.RULES["TV2.a"], kit.RULES["TV2.c"], kit.RULES["TV2.d"])}
METAL_MIN_W = {"Metal1": kit.RULES["M1.a"], "Metal2": kit.RULES["M2.a"], "Metal3": kit.RULES["Mn.a"],
               "Metal4": kit.RULES["Mn.a"], "Metal5": kit.RULES["Mn.a"],
               "TopMetal1": kit.RULES["TM1.a"], "TopMetal2": kit.RULES["TM2.a"]}
METAL_MIN_AREA = {"Metal1": kit.RULES["M1.d"], "Metal2": kit.RULES["M2.d"], "Metal3": kit.RULES["Mn.d"],
                  "Metal4": kit.RULES["Mn.d"], "Metal5": kit.RULES["Mn.d"], "TopMetal1": 0.0, "TopMetal2": 0.0}
METAL_SPACE = {"Metal1": kit.RULES["M1.b"], "Metal2": kit.RULES["M2.b"], "Metal3": kit.RULES["Mn.b"],
               "Metal4": kit.RULES["Mn.b"], "Metal5": kit.RULES["M5.b"], "TopMetal1": kit.RULES["TM1.b"],
               "TopMetal2": kit.RULES["TM2.b"]}


def layer(ly, name):
    ln, dt = kit.LAYERS[name]
    return ly.layer(ln, dt)


def dbox(x1, y1, x2, y2):
    """A box in database units from um corners, snapped to the grid."""
    s = kit.snap
    return db.Box(int(round(s(min(x1, x2)) / kit.DBU)), int(round(s(min(y1, y2)) / kit.DBU)),
                  int(round(s(max(x1, x2)) / kit.DBU)), int(round(s(max(y1, y2)) / kit.DBU)))


def rect(cell, name, x1, y1, x2, y2):
    b = dbox(x1, y1, x2, y2)
    cell.shapes(layer(cell.layout(), name)).insert(b)
    return b


def ring(cell, name, outer, width):
    """A closed rectangular ring of one layer; outer = (x1, y1, x2, y2) in um."""
    x1, y1, x2, y2 = outer
    o = db.Region(dbox(x1, y1, x2, y2))
    i = db.Region(dbox(x1 + width, y1 + width, x2 - width, y2 - width))
    cell.shapes(layer(cell.layout(), name)).insert(o - i)


def contacts_in(cell, x1, y1, x2, y2, enc=0.07):
    """Fill a box with Cont squares at minimum pitch, kept enc inside it; returns the count."""
    size, space = kit.RULES["Cnt.a"], kit.RULES["Cnt.b"]
    return _fill(cell, "Cont", x1 + enc, y1 + enc, x2 - enc, y2 - enc, size, space)


def vias_in(cell, via, x1, y1, x2, y2, enc=VIA_ENC):
    return _fill(cell, via, x1 + enc, y1 + enc, x2 - enc, y2 - enc, VIA_SIZE, VIA_SPACE)


def _fill(cell, name, x1, y1, x2, y2, size, space):
    pitch = size + space
    nx = int(math.floor((x2 - x1 - size) / pitch + 1e-9)) + 1
    ny = int(math.floor((y2 - y1 - size) / pitch + 1e-9)) + 1
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for one {name} in ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})")
    # Centre the array in the box and snap its origin once, so that the pitch stays exact.
    x0 = kit.snap(x1 + (x2 - x1 - (nx * size + (nx - 1) * space)) / 2)
    y0 = kit.snap(y1 + (y2 - y1 - (ny * size + (ny - 1) * space)) / 2)
    for i in range(nx):
        for j in range(ny):
            x = kit.snap(x0 + i * pitch)
            y = kit.snap(y0 + j * pitch)
            rect(cell, name, x, y, x + size, y + size)
    return nx * ny


def stack_pads(bottom, top, w=None, h=None, extend="both"):
    """Pads of a via stack from metal `bottom` up to `top` centred at (0, 0): {metal: (x1, y1, x2, y2)}."""
    # A pad short of its minimum area grows 'both' ways, 'down' or 'up'. Grow it towards the side
    # a stub leaves from, so that it stays clear of its neighbours on the other.
    if extend not in ("both", "down", "up"):
        raise ValueError(f"via_stack extend={extend!r}: use 'both', 'down' or 'up'")
    for m in (bottom, top):
        if m not in METALS:
            raise ValueError(f"via_stack: {m!r} is not a metal; allowed: {', '.join(METALS)}")
    i0, i1 = METALS.index(bottom), METALS.index(top)
    if i0 > i1:
        raise ValueError(f"via_stack from {bottom} up to {top}: the bottom metal lies above the top")
    w = w or VIA_SIZE + 2 * VIA_ENC
    h = h or VIA_SIZE + 2 * VIA_ENC
    if min(w, h) < VIA_SIZE + 2 * VIA_ENC - 1e-9:
        raise ValueError(f"via_stack pad {w} x {h} um: under {VIA_SIZE + 2 * VIA_ENC:.2f} um, the via's enclosure")
    pads = {}
    for k in range(i0, i1 + 1):
        m = METALS[k]
        # each pad holds the cut below it and the cut above it with their own enclosures
        need = 0.0
        if k > i0:
            size, _, enc = CUTS[VIAS[METALS[k - 1]]]
            need = max(need, size + 2 * enc)
        if k < i1:
            size, enc, _ = CUTS[VIAS[m]]
            need = max(need, size + 2 * enc)
        pw, ph = max(w, METAL_MIN_W[m], need), max(h, METAL_MIN_W[m], need)
        lo, hi = -ph / 2, ph / 2
        if pw * ph < METAL_MIN_AREA[m]:
            grown = 2 * kit.snap(METAL_MIN_AREA[m] / pw / 2 + kit.GRID)
            if extend == "down":
                lo = hi - grown
            elif extend == "up":
                hi = lo + grown
            else:
                lo, hi = -grown / 2, grown / 2
        pads[m] = (-pw / 2, lo, pw / 2, hi)
    return pads


def via_stack(cell, x, y, bottom, top, w=None, h=None, extend="both"):
    """Vias from metal `bottom` up to metal `top` centred at (x, y), each metal padded to its area."""
    pads = stack_pads(bottom, top, w, h, extend)
    for m, (x1, y1, x2, y2) in pads.items():
        rect(cell, m, x + x1, y + y1, x + x2, y + y2)
        if m != top:
            s = CUTS[VIAS[m]][0] / 2
            rect(cell, VIAS[m], x - s, y - s, x + s, y + s)


def pin(cell, net, metal, x1, y1, x2, y2):
    """A port: the metal shape, its pin shape and a text label at its centre."""
    rect(cell, metal, x1, y1, x2, y2)
    rect(cell, metal + ".pin", x1, y1, x2, y2)
    ly = cell.layout()
    t = db.Text(net, db.Trans(db.Point(int(round(kit.snap((x1 + x2) / 2) / kit.DBU)),
                                       int(round(kit.snap((y1 + y2) / 2) / kit.DBU)))))
    t.size = 100
    cell.shapes(layer(ly, metal + ".text")).insert(t)
