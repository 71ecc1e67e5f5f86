import math

import klayout.db as db

from .. import kit, route, units
from ..route import rect
from ..sizing import capacitor as sizing
from . import Built, Port

TV1_SIZE = kit.RULES["TV1.a"]
TV1_SPACE = kit.RULES["TV1.b"]
TV1_M5_ENC = kit.RULES["TV1.c"]
TV1_TM1_ENC = kit.RULES["TV1.d"]
TV2_SIZE = kit.RULES["TV2.a"]
TV2_SPACE = kit.RULES["TV2.b"]
TV2_ENC = max(kit.RULES["TV2.c"], kit.RULES["TV2.d"])
TV2_PER_SIDE = 2      # TopVia2 per active plate, in x and in y, where the plate holds them
TIE_CLEAR = 0.60      # dummy tie via kept MIM.b away from its MIM, so no via rule meets the MIM
MIM_E = 0.60          # MIM.e, TopMetal1 space to MIM
STRAP_W = kit.RULES["TM1.a"]
BOTTOM_STUB_METAL = "Metal4"


def _um_box(ly, cell, name):
    """Bounding box in um of one layer of a cell, hierarchy included."""
    r = db.Region(cell.begin_shapes_rec(ly.layer(*kit.LAYERS[name])))
    if r.is_empty():
        raise RuntimeError(f"the cmim unit has no {name} shape")
    b = r.bbox()
    return (b.left * kit.DBU, b.bottom * kit.DBU, b.right * kit.DBU, b.top * kit.DBU)


def exit_vias(plate_w):
    """TopVia2 per side of an active plate plate_w wide, and the TopMetal2 stripe width over them."""
    room = plate_w - 2 * TV2_ENC
    n = min(TV2_PER_SIDE, int(math.floor((room - TV2_SIZE) / (TV2_SIZE + TV2_SPACE) + 1e-9)) + 1)
    if n < 1:
        raise ValueError(f"a TopMetal1 plate of {plate_w:.3f} um holds no TopVia2 with TV2.c; "
                         f"the unit must be wider than {TV2_SIZE + 2 * TV2_ENC:.2f} um")
    span = n * TV2_SIZE + (n - 1) * TV2_SPACE
    return n, kit.snap(max(kit.RULES["TM2.a"], span + 2 * TV2_ENC))


def pitch(w, l, tm1_inset, stripe_w=0.0):
    """Unit pitch (x, y) in um for a w x l MIM whose TopMetal1 plate sits tm1_inset inside it."""
    px = max(w + kit.RULES["MIM.b"], w - 2 * tm1_inset + kit.RULES["TM1.b"],
             w - tm1_inset + MIM_E, stripe_w + kit.RULES["TM2.b"])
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
    """Raise unless each group's units form one edge-connected set."""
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


def _column_nets(grid, top_of):
    """Top net of each column that holds active units; raise where a column holds two."""
    out = {}
    for j in range(len(grid[0])):
        nets = {top_of(i, j) for i in range(len(grid)) if grid[i][j] != "."}
        if len(nets) > 1:
            raise ValueError(f"column {j} holds top plates on {sorted(nets)}; the top plates leave on one "
                             "TopMetal2 stripe per column, so a column must hold one top net")
        if nets:
            out[j] = nets.pop()
    return out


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
    """The cap_cmim array: rows x columns of active units inside `dummies` rings of dummy units."""
    if array.unit != "cap_cmim":
        raise ValueError(f"array {array.name}: unit {array.unit} is not cap_cmim")
    w, l = sizing.unit_size(array)
    bottom_net = _nets(array)
    grid = floor_plan(array)
    _groups_connected(grid)
    nrow, ncol = len(grid), len(grid[0])

    # UNIT AND PITCH
    name = f"{recipe.cell}_{array.name}"
    unit = units.cmim(ly, w, l, f"{name}_unit")
    mx1, my1, mx2, my2 = _um_box(ly, unit, "MIM")
    tx1, ty1, tx2, ty2 = _um_box(ly, unit, "TopMetal1")
    tm1_inset = kit.snap(min(tx1 - mx1, ty1 - my1, mx2 - tx2, my2 - ty2))
    n_tv2, stripe_w = exit_vias(min(tx2 - tx1, ty2 - ty1))
    px, py = pitch(w, l, tm1_inset, stripe_w)

    # outer margin past the MIM edge, the reach of a dummy tie tab and its via
    m5_reach = TIE_CLEAR + TV1_SIZE + TV1_M5_ENC
    tm1_reach = TIE_CLEAR + TV1_SIZE + TV1_TM1_ENC
    edge = tm1_reach if array.dummies else kit.RULES["MIM.c"]
    x0, y0 = kit.snap(edge - mx1), kit.snap(edge - my1)
    cell = ly.create_cell(name)

    def mim_box(i, j):
        return (x0 + j * px + mx1, y0 + i * py + my1, x0 + j * px + mx2, y0 + i * py + my2)

    def plate_box(i, j):
        return (x0 + j * px + tx1, y0 + i * py + ty1, x0 + j * px + tx2, y0 + i * py + ty2)

    def top_of(i, j):
        g = grid[i][j]
        return array.nets["dummy" if g == "." else g]["top"]

    # UNITS
    columns = _column_nets(grid, top_of)
    devices = []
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
                devices.append(f"X{array.name}_r{i}c{j} {top} {bottom_net} cap_cmim "
                               f"w={units.um(w)} l={units.um(l)}")

    # TOPMETAL1 STRAPS
    # between edge-adjacent units of one top net, dummies included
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

    # DUMMY TIES
    # every outer dummy gets a TopMetal1 tab over the Metal5 margin, tied down by TopVia1
    if array.dummies:
        for i in range(nrow):
            for j in range(ncol):
                side = ("bottom" if i == 0 else "top" if i == nrow - 1 else
                        "left" if j == 0 else "right" if j == ncol - 1 else None)
                if side:
                    _tie(cell, mim_box(i, j), plate_box(i, j), side)

    # METAL5 PLATE
    # one plate under every unit, MIM.c around each MIM and the tie vias' margin outside
    reach = m5_reach if array.dummies else kit.RULES["MIM.c"]
    ax1, ay1 = x0 + mx1 - reach, y0 + my1 - reach
    ax2, ay2 = x0 + (ncol - 1) * px + mx2 + reach, y0 + (nrow - 1) * py + my2 + reach
    rect(cell, "Metal5", ax1, ay1, ax2, ay2)

    # TOPMETAL2 EXIT
    # The ring of dummy plates leaves TopMetal1 no way out, so the top-plate net leaves on a
    # TopMetal2 stripe over every active column. The stripes run through both dummy rows and every
    # active unit gets the same vias, so the array stays symmetric about both axes.
    bb = cell.dbbox()
    ports, pinned = [], set()
    via_x = [v - (tx1 + tx2) / 2 for v in _via_row(tx1, tx2, TV2_SIZE, TV2_SPACE, n_tv2)]
    via_y = [v - (ty1 + ty2) / 2 for v in _via_row(ty1, ty2, TV2_SIZE, TV2_SPACE, n_tv2)]
    for j, net in sorted(columns.items()):
        xc = x0 + j * px + (tx1 + tx2) / 2
        rect(cell, "TopMetal2", xc - stripe_w / 2, bb.bottom, xc + stripe_w / 2, bb.top)
        for i in range(nrow):
            if grid[i][j] == ".":
                continue
            yc = y0 + i * py + (ty1 + ty2) / 2
            for dx in via_x:
                for dy in via_y:
                    rect(cell, "TopVia2", xc + dx, yc + dy, xc + dx + TV2_SIZE, yc + dy + TV2_SIZE)
        if net not in pinned:
            # pin on the stripe's end, from the top row of MIMs to the cell's top edge
            ports.append(Port(net, "pin", metal="TopMetal2",
                              box=(kit.snap(xc - stripe_w / 2), kit.snap(y0 + (nrow - 1) * py + my2),
                                   kit.snap(xc + stripe_w / 2), kit.snap(bb.top))))
            pinned.add(net)
    lost = sorted({array.nets[g]["top"] for g in array.groups()} - pinned)
    if lost:
        raise ValueError(f"top net(s) {lost} hold no column of their own, so they have no TopMetal2 exit")
    # bottom plate pin on the Metal5 margin below the bottom row, where no MIM covers it
    ports.append(Port(bottom_net, "pin", metal="Metal5",
                      box=(kit.snap(ax1), kit.snap(ay1), kit.snap(ax2), kit.snap(y0 + my1))))

    # EDGE STUBS
    # In a cell of several arrays each top-net stripe runs on down to its track on TopMetal2, and
    # the bottom plate leaves on Metal4 from a Via4 in the Metal5 margin below the bottom row. The
    # Via4 sits between two columns, where neither a MIM nor a dummy tie is above it, in the two
    # outer gaps so that the array stays symmetric.
    tm1 = db.Region(cell.begin_shapes_rec(ly.layer(*kit.LAYERS["TopMetal1"]))).bbox()
    clear = {"TopMetal1": max(0.0, kit.RULES["TM1.b"] - (tm1.bottom * kit.DBU - bb.bottom)),
             "Metal5": max(0.0, kit.RULES["M5.b"] - (ay1 - bb.bottom))}
    for j, net in sorted(columns.items()):
        xc = x0 + j * px + (tx1 + tx2) / 2
        ports.append(Port(net, "bottom", kit.snap(xc), stripe_w, metal="TopMetal2", clear=clear))
    land_y1, land_y2 = ay1, y0 + my1
    _, pad_y1, _, pad_y2 = route.stack_pads(BOTTOM_STUB_METAL, "Metal5")["Metal5"]
    if land_y2 - land_y1 < pad_y2 - pad_y1 - 1e-9:
        raise ValueError(f"array {array.name}: the Metal5 margin of {land_y2 - land_y1:.3f} um below the "
                         f"bottom row holds no Via4 pad of {pad_y2 - pad_y1:.3f} um")
    if ncol > 1:
        gap_x = (px + mx2 - mx1) / 2     # from a MIM's left edge to the middle of the gap on its right
        xs = sorted({x0 + mx1 + gap_x, x0 + (ncol - 2) * px + mx1 + gap_x})
    else:
        xs = [ax1 + reach / 2]
    for x in xs:
        ports.append(Port(bottom_net, "bottom", kit.snap(x), route.VIA_SIZE + 2 * route.VIA_ENC,
                          metal=BOTTOM_STUB_METAL, onto="Metal5", land=kit.snap((land_y1 + land_y2) / 2),
                          clear=clear))

    # NOTES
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


def _via_row(a, b, size=TV1_SIZE, space=TV1_SPACE, count=None):
    """Left or lower edges of as many via squares as fit in a..b (at most count), centred."""
    p = size + space
    n = int(math.floor((b - a - size) / p + 1e-9)) + 1
    if count is not None:
        n = min(n, count)
    if n < 1:
        raise ValueError(f"no room for a via of {size} um between {a:.3f} and {b:.3f} um")
    start = a + (b - a - (n * size + (n - 1) * space)) / 2
    return [kit.snap(start + k * p) for k in range(n)]
