import math

import klayout.db as db

from . import kit

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
VIA_SIZE = 0.19
VIA_SPACE = 0.22
VIA_ENC = 0.05        # metal end-of-line enclosure on every side, both metals
METAL_MIN_W = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20}
METAL_MIN_AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144}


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


def via_stack(cell, x, y, bottom, top, w=None, h=None, extend="both"):
    """Vias from metal `bottom` up to metal `top` centred at (x, y), each metal padded to its area."""
    # A pad short of its minimum area grows 'both' ways, 'down' or 'up'. Grow it towards the side
    # a stub leaves from, so that it stays clear of its neighbours on the other.
    if extend not in ("both", "down", "up"):
        raise ValueError(f"via_stack extend={extend!r}: use 'both', 'down' or 'up'")
    i0, i1 = METALS.index(bottom), METALS.index(top)
    if i0 > i1:
        raise ValueError(f"via_stack from {bottom} up to {top}: the bottom metal lies above the top")
    w = w or VIA_SIZE + 2 * VIA_ENC
    h = h or VIA_SIZE + 2 * VIA_ENC
    if min(w, h) < VIA_SIZE + 2 * VIA_ENC - 1e-9:
        raise ValueError(f"via_stack pad {w} x {h} um: under {VIA_SIZE + 2 * VIA_ENC:.2f} um, the via's enclosure")
    for k in range(i0, i1 + 1):
        m = METALS[k]
        pw, ph = max(w, METAL_MIN_W[m]), max(h, METAL_MIN_W[m])
        lo, hi = y - ph / 2, y + ph / 2
        if pw * ph < METAL_MIN_AREA[m]:
            need = 2 * kit.snap(METAL_MIN_AREA[m] / pw / 2 + kit.GRID)
            if extend == "down":
                lo = hi - need
            elif extend == "up":
                hi = lo + need
            else:
                lo, hi = y - need / 2, y + need / 2
        rect(cell, m, x - pw / 2, lo, x + pw / 2, hi)
        if k < i1:
            s = VIA_SIZE / 2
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
