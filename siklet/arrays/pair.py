import klayout.db as db

from .. import kit, units
from ..route import rect, via_stack
from ..spec import SpecError
from . import Built, Port
from .mos import STUB_W, wells_and_rings

UNIT_GAP = 0.60       # between neighbouring units' shapes
TRACK_W = 0.40        # Metal3 row tracks, wide enough for a Via2 pad
TRACK_PITCH = 0.80
TRACK_GAP = 0.60      # unit shapes to the nearest track
BUS_W = 0.40          # Metal2 buses that gather each net's tracks
BUS_PITCH = 0.80
BUS_GAP = 0.80        # units to the nearest bus
DUMMY = "dummy"


def grid(array):
    """Slot letters, bottom row first, with `dummies` rings of dummy slots around the pattern."""
    d = array.dummies
    cols = array.columns + 2 * d
    rows = [[DUMMY] * cols for _ in range(d)]
    for written in reversed(array.pattern):          # the pattern is written top row first
        rows.append([DUMMY] * d + list(written) + [DUMMY] * d)
    rows += [[DUMMY] * cols for _ in range(d)]
    return rows


def net_order(array, recipe, terminals):
    """Nets that the units' `terminals` reach, in the recipe's net order."""
    used = {tn[t] for tn in array.nets.values() for t in terminals}
    return [n for n in recipe.nets if n in used]


def compile(ly, array, recipe, kind="pair"):
    """Units of one size on one pitch, straps shared alike by every unit of a group, dummies of the
    same unit on every side, in the body well and guard ring of mos.py. Group centroids sit on the
    cell's origin."""
    cell = ly.create_cell(array.name)
    unit, t = units.mos(ly, array.unit, array.w, array.l, f"{array.name}_unit", array.fingers)
    gx, gy = t["G"]
    via_stack(unit, gx, gy, "Metal1", "Metal2", extend="up")
    ub = unit.bbox()
    u_left, u_right = ub.left * kit.DBU, ub.right * kit.DBU
    u_bottom, u_top = ub.bottom * kit.DBU, ub.top * kit.DBU
    cx, cy = t["G"][0], t["S"][1]                # gate-area centre in the unit's frame

    # PITCH
    # Every row carries a track for every net, so rows sit on one pitch and no group's centroid
    # depends on which row it is in.
    slots = grid(array)
    n_rows, n_cols = len(slots), len(slots[0])
    sd_nets = net_order(array, recipe, ("s", "d"))
    g_nets = net_order(array, recipe, ("g",))
    pitch_x = 2 * kit.snap((u_right - u_left + UNIT_GAP) / 2 + kit.GRID / 2)
    below = TRACK_GAP + len(sd_nets) * TRACK_PITCH     # unit bottom to the row's lowest track edge
    above = TRACK_GAP + len(g_nets) * TRACK_PITCH
    pitch_y = 2 * kit.snap((u_top - u_bottom + below + above) / 2 + kit.GRID / 2)

    def origin(r, c):
        return (kit.snap((c - (n_cols - 1) / 2) * pitch_x - cx), kit.snap((r - (n_rows - 1) / 2) * pitch_y - cy))

    # UNITS, STUBS AND TRACKS
    tracks = {}          # net: [track y]
    devices = []
    count = {}
    x_lo = origin(0, 0)[0] + u_left
    x_hi = origin(0, n_cols - 1)[0] + u_right
    for r, row in enumerate(slots):
        oy = origin(r, 0)[1]
        sd_y = {n: oy + u_bottom - TRACK_GAP - TRACK_PITCH * k - TRACK_W / 2 for k, n in enumerate(sd_nets)}
        g_y = {n: oy + u_top + TRACK_GAP + TRACK_PITCH * k + TRACK_W / 2 for k, n in enumerate(g_nets)}
        for n, y in list(sd_y.items()) + list(g_y.items()):
            tracks.setdefault(n, []).append(y)
        for c, letter in enumerate(row):
            ox, oy = origin(r, c)
            cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Point(int(round(ox / kit.DBU)),
                                                                             int(round(oy / kit.DBU))))))
            nets = array.nets[letter]
            for key, term in (("s", "S_all"), ("d", "D_all")):
                for x, y in t[term]:
                    yt = sd_y[nets[key]]
                    rect(cell, "Metal2", ox + x - STUB_W / 2, yt, ox + x + STUB_W / 2, oy + y)
                    via_stack(cell, ox + x, yt, "Metal2", "Metal3", extend="up")
            yt = g_y[nets["g"]]
            rect(cell, "Metal2", ox + gx - STUB_W / 2, oy + gy, ox + gx + STUB_W / 2, yt)
            via_stack(cell, ox + gx, yt, "Metal2", "Metal3", extend="down")

            # NETLIST
            k = count[letter] = count.get(letter, 0) + 1
            name = f"X{array.name}_{'D' if letter == DUMMY else letter}{k}"
            terms = " ".join(nets[x] for x in ("d", "g", "s", "b"))
            devices.append(f"{name} {terms} {array.unit} w={array.w:g}u l={array.l:g}u ng={array.fingers}")

    # BUSES
    # One Metal2 bus per net left of the units gathers its tracks and leaves the cell at the bottom.
    order = [n for n in recipe.nets if n in tracks]
    bus_x = {n: kit.snap(x_lo - BUS_GAP - BUS_W / 2 - k * BUS_PITCH) for k, n in enumerate(order)}
    for n, ys in tracks.items():
        for y in ys:
            rect(cell, "Metal3", bus_x[n] - BUS_W / 2, y - TRACK_W / 2, x_hi, y + TRACK_W / 2)
            via_stack(cell, bus_x[n], y, "Metal2", "Metal3")
    inner_box = cell.bbox()
    inner = (inner_box.left * kit.DBU, inner_box.bottom * kit.DBU, inner_box.right * kit.DBU,
             inner_box.top * kit.DBU)
    rings, outer = wells_and_rings(cell, array, recipe, inner)

    # STUBS TO THE BOTTOM EDGE
    for r in rings:
        via_stack(cell, r.m1_left_x, r.m1_bottom_y, "Metal1", "Metal2", extend="down")
    y_bot = cell.bbox().bottom * kit.DBU
    ports = []
    for n in order:
        rect(cell, "Metal2", bus_x[n] - BUS_W / 2, y_bot, bus_x[n] + BUS_W / 2, max(tracks[n]))
        ports.append(Port(n, "bottom", bus_x[n], BUS_W))
    for r in rings:
        rect(cell, "Metal2", r.m1_left_x - STUB_W / 2, y_bot, r.m1_left_x + STUB_W / 2, r.m1_bottom_y)
        ports.append(Port(r.net, "bottom", r.m1_left_x, STUB_W))

    groups = {g: sum(row.count(g) for row in slots) for g in array.nets if g != DUMMY}
    notes = {"outer": outer, "rings": [(r.kind, r.net, r.activ) for r in rings], "well": array.well,
             "kind": kind, "groups": groups, "dummies": sum(row.count(DUMMY) for row in slots),
             "pitch": (pitch_x, pitch_y), "slots": ["".join("." if s == DUMMY else s for s in row)
                                                     for row in reversed(slots)]}
    return Built(cell, devices, ports, notes)
