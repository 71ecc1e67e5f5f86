"""cap_cmim array: netlister and tiler.

Floor plan (rows counted from the bottom, columns from the left, one pitch for every unit):

    d d d d d d        d: dummy unit, both plates on the dummy net (VSS), top plate tied down
    d A A A A d           to Metal5 by a TopMetal1 tab with TopVia1 on the array's outer side
    d A A A A d        A: active unit, top plate on TopMetal1 strapped to its neighbours of the same group
    d A A A A d
    d A A A A d        dummies: rings of dummy units, equal on every side
    d d d d d d        Metal5: one plate under every unit, the bottom plates' net

Inputs: an Array (unit cap_cmim; w = l = 0 means the side is solved from value), its Recipe.
Outputs: Built with the array cell (origin at its lower-left corner), one SPICE line per unit
(the kit's cap_cmim ignores m=), a TopMetal1 pin box per top-plate net, a Metal5 pin box for the
bottom net, and notes (unit, pitch, rows, columns, dummies, drawn value, size).
Invariants:
- pitch keeps MIM.b (MIM space 0.6), TM1.b (TopMetal1 space 1.64) between plates of different nets,
  and MIM.e (TopMetal1 space to MIM 0.6);
- straps are TM1.a (1.64) wide; each group's units must be edge-adjacent to be joined on TopMetal1;
- every bottom plate and every dummy plate is on one net (one Metal5 plate).
"""
import math

import klayout.db as db

from .. import kit, units
from ..route import rect
from ..sizing import capacitor as sizing
from . import Built, Port

TV1_SIZE = 0.42       # TV1.a: TopVia1 width (fixed)
TV1_SPACE = 0.42      # TV1.b: TopVia1 space
TV1_M5_ENC = 0.10     # TV1.c: Metal5 enclosure of TopVia1
TV1_TM1_ENC = 0.42    # TV1.d: TopMetal1 enclosure of TopVia1
TIE_CLEAR = 0.60      # dummy tie via kept MIM.b away from its MIM, so no via rule meets the MIM
MIM_E = 0.60          # MIM.e: TopMetal1 space to MIM
STRAP_W = kit.RULES["TM1.a"]


def _um_box(ly, cell, name):
    """Bounding box in um of one layer of a cell, hierarchy included."""
    r = db.Region(cell.begin_shapes_rec(ly.layer(*kit.LAYERS[name])))
    if r.is_empty():
        raise RuntimeError(f"the cmim unit has no {name} shape")
    b = r.bbox()
    return (b.left * kit.DBU, b.bottom * kit.DBU, b.right * kit.DBU, b.top * kit.DBU)


def pitch(w, l, tm1_inset):
    """Unit pitch (x, y) in um for a w x l MIM whose TopMetal1 plate sits tm1_inset inside it."""
    px = max(w + kit.RULES["MIM.b"], w - 2 * tm1_inset + kit.RULES["TM1.b"],
             w - tm1_inset + MIM_E)
    py = max(l + kit.RULES["MIM.b"], l - 2 * tm1_inset + kit.RULES["TM1.b"],
             l - tm1_inset + MIM_E)
    return math.ceil(px / kit.GRID - 1e-9) * kit.GRID, math.ceil(py / kit.GRID - 1e-9) * kit.GRID


def floor_plan(array):
    """Grid of unit kinds, bottom row first: a group letter, or '.' for a dummy."""
    d = array.dummies
    ncol = array.columns + 2 * d
    # the YAML pattern reads top row first, as drawn on paper
    active = list(reversed(array.pattern))
    grid = [["."] * ncol for _ in range(d)]
    grid += [["."] * d + list(row) + ["."] * d for row in active]
    grid += [["."] * ncol for _ in range(d)]
    return grid


def _groups_connected(grid):
    """Raise unless each group's units form one edge-connected set (TopMetal1 straps only join neighbours)."""
    cells = {}
    for i, row in enumerate(grid):
        for j, g in enumerate(row):
            if g != ".":
                cells.setdefault(g, set()).add((i, j))
    for g, members in cells.items():
        start = next(iter(members))
        seen, todo = {start}, [start]
        while todo:
            i, j = todo.pop()
            for n in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
                if n in members and n not in seen:
                    seen.add(n)
                    todo.append(n)
        if len(seen) != len(members):
            raise ValueError(f"group {g}: its units are not edge-adjacent, and the tiler joins top plates "
                             "on TopMetal1 between neighbours only")


def _nets(array):
    groups = array.groups()
    bottoms = {array.nets[g]["bottom"] for g in groups}
    if array.dummies:
        dn = array.nets["dummy"]
        if dn["top"] != dn["bottom"]:
            raise ValueError(f"array {array.name}: dummy top {dn['top']} and bottom {dn['bottom']} differ; "
                             "the tiler ties a dummy's plates together")
        bottoms.add(dn["bottom"])
    if len(bottoms) != 1:
        raise ValueError(f"array {array.name}: bottom plates on {sorted(bottoms)}; the tiler draws one "
                         "Metal5 plate, so every bottom plate and dummy must share one net")
    return bottoms.pop()


def compile(ly, array, recipe):
    """The cap_cmim array as a floor plan: rows x columns of active units inside `dummies` rings."""
    if array.unit != "cap_cmim":
        raise ValueError(f"array {array.name}: unit {array.unit} is not cap_cmim")
    w, l = sizing.unit_size(array)
    bottom_net = _nets(array)
    grid = floor_plan(array)
    _groups_connected(grid)
    nrow, ncol = len(grid), len(grid[0])

    name = f"{recipe.cell}_{array.name}"
    unit = units.cmim(ly, w, l, f"{name}_unit")
    mx1, my1, mx2, my2 = _um_box(ly, unit, "MIM")
    tx1, ty1, tx2, ty2 = _um_box(ly, unit, "TopMetal1")
    tm1_inset = kit.snap(min(tx1 - mx1, ty1 - my1, mx2 - tx2, my2 - ty2))
    px, py = pitch(w, l, tm1_inset)

    # outer margin from the MIM edge: the dummy tie tab's TopMetal1 enclosure of its via
    m5_reach = TIE_CLEAR + TV1_SIZE + TV1_M5_ENC
    tm1_reach = TIE_CLEAR + TV1_SIZE + TV1_TM1_ENC
    edge = tm1_reach if array.dummies else kit.RULES["MIM.c"]
    x0, y0 = kit.snap(edge - mx1), kit.snap(edge - my1)
    cell = ly.create_cell(name)

    def mim_box(i, j):
        return (x0 + j * px + mx1, y0 + i * py + my1, x0 + j * px + mx2, y0 + i * py + my2)

    def plate_box(i, j):
        return (x0 + j * px + tx1, y0 + i * py + ty1, x0 + j * px + tx2, y0 + i * py + ty2)

    devices, first_plate = [], {}
    for i in range(nrow):
        for j in range(ncol):
            g = grid[i][j]
            cell.insert(db.CellInstArray(unit.cell_index(),
                                         db.Trans(db.Point(round((x0 + j * px) / kit.DBU),
                                                           round((y0 + i * py) / kit.DBU)))))
            if g == ".":
                top = array.nets["dummy"]["top"]
                devices.append(f"X{array.name}_dr{i}c{j} {top} {bottom_net} cap_cmim "
                               f"w={units.um(w)} l={units.um(l)}")
            else:
                top = array.nets[g]["top"]
                first_plate.setdefault(top, plate_box(i, j))
                devices.append(f"X{array.name}_r{i}c{j} {top} {bottom_net} cap_cmim "
                               f"w={units.um(w)} l={units.um(l)}")

    # TopMetal1 straps between edge-adjacent units of one top net (dummies join dummies)
    def top_of(i, j):
        g = grid[i][j]
        return array.nets["dummy" if g == "." else g]["top"]

    sx1 = (tx1 + tx2 - STRAP_W) / 2
    sy1 = (ty1 + ty2 - STRAP_W) / 2
    for i in range(nrow):
        for j in range(ncol):
            bx1, by1, bx2, by2 = plate_box(i, j)
            if j + 1 < ncol and top_of(i, j) == top_of(i, j + 1):
                ys = y0 + i * py + sy1
                rect(cell, "TopMetal1", bx2, ys, bx1 + px, ys + STRAP_W)
            if i + 1 < nrow and top_of(i, j) == top_of(i + 1, j):
                xs = x0 + j * px + sx1
                rect(cell, "TopMetal1", xs, by2, xs + STRAP_W, by1 + py)

    # outer dummies: a TopMetal1 tab over the Metal5 margin, tied down by TopVia1
    if array.dummies:
        for i in range(nrow):
            for j in range(ncol):
                side = ("bottom" if i == 0 else "top" if i == nrow - 1 else
                        "left" if j == 0 else "right" if j == ncol - 1 else None)
                if side:
                    _tie(cell, mim_box(i, j), plate_box(i, j), side)

    # one Metal5 plate under every unit: MIM.c around each MIM, the tie vias' margin outside
    reach = m5_reach if array.dummies else kit.RULES["MIM.c"]
    ax1, ay1 = x0 + mx1 - reach, y0 + my1 - reach
    ax2, ay2 = x0 + (ncol - 1) * px + mx2 + reach, y0 + (nrow - 1) * py + my2 + reach
    rect(cell, "Metal5", ax1, ay1, ax2, ay2)

    ports = [Port(net, "pin", metal="TopMetal1", box=tuple(kit.snap(v) for v in box))
             for net, box in first_plate.items()]
    # the Metal5 margin below the bottom row of MIMs, where the bottom plate is bare of MIM
    ports.append(Port(bottom_net, "pin", metal="Metal5",
                      box=(kit.snap(ax1), kit.snap(ay1), kit.snap(ax2), kit.snap(y0 + my1))))

    bb = cell.dbbox()
    width_um, height_um = round(bb.width(), 3), round(bb.height(), 3)
    notes = {
        "unit": "cap_cmim", "unit_w_um": w, "unit_l_um": l,
        "pitch_x_um": round(px, 3), "pitch_y_um": round(py, 3),
        "rows": array.rows, "columns": array.columns, "dummies": array.dummies,
        "groups": {g: sizing.group_units(array, g) for g in array.groups()},
        "c_unit_f": sizing.cmim_value(w, l),
        "c_drawn_f": {g: sizing.drawn_value(array, g) for g in array.groups()},
        "width_um": width_um, "height_um": height_um, "area_um2": round(width_um * height_um, 3),
    }
    return Built(cell, devices, ports, notes)


def _tie(cell, mim, plate, side):
    """A dummy's TopMetal1 tab on the outer side, with a row of TopVia1 down to Metal5."""
    mx1, my1, mx2, my2 = mim
    px1, py1, px2, py2 = plate
    lo_v, hi_v = TIE_CLEAR, TIE_CLEAR + TV1_SIZE
    tab = TIE_CLEAR + TV1_SIZE + TV1_TM1_ENC
    if side in ("bottom", "top"):
        if side == "bottom":
            rect(cell, "TopMetal1", px1, my1 - tab, px2, py1)
            v1, v2 = my1 - hi_v, my1 - lo_v
        else:
            rect(cell, "TopMetal1", px1, py2, px2, my2 + tab)
            v1, v2 = my2 + lo_v, my2 + hi_v
        for x in _via_row(px1 + TV1_TM1_ENC, px2 - TV1_TM1_ENC):
            rect(cell, "TopVia1", x, v1, x + TV1_SIZE, v2)
    else:
        if side == "left":
            rect(cell, "TopMetal1", mx1 - tab, py1, px1, py2)
            v1, v2 = mx1 - hi_v, mx1 - lo_v
        else:
            rect(cell, "TopMetal1", px2, py1, mx2 + tab, py2)
            v1, v2 = mx2 + lo_v, mx2 + hi_v
        for y in _via_row(py1 + TV1_TM1_ENC, py2 - TV1_TM1_ENC):
            rect(cell, "TopVia1", v1, y, v2, y + TV1_SIZE)


def _via_row(a, b):
    """Left (or lower) edges of TopVia1 squares at TV1.a/TV1.b pitch, centred in a..b."""
    p = TV1_SIZE + TV1_SPACE
    n = int(math.floor((b - a - TV1_SIZE) / p + 1e-9)) + 1
    if n < 1:
        raise ValueError(f"no room for a TopVia1 between {a:.3f} and {b:.3f} um")
    start = a + (b - a - (n * TV1_SIZE + (n - 1) * TV1_SPACE)) / 2
    return [kit.snap(start + k * p) for k in range(n)]
