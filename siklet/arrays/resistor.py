import klayout.db as db

from .. import kit, units
from ..rings import tap_ring
from ..route import rect, via_stack
from ..sizing import resistor as sizing
from ..spec import SpecError
from . import Built, Port
from .mos import STUB_W
from .pair import DUMMY

UNIT_GAP = 0.60       # between neighbouring units' EXTBlock
TRACK_W = 0.40        # Metal2 tracks that join a string's units
TRACK_PITCH = 0.80
TRACK_GAP = 0.50      # a unit's head pad to the nearest track
LINK_W = 0.30         # Metal1 from a head up or down to its track
RING_GAP = 0.60       # units and tracks to the guard ring's Activ
EXIT_METAL = "Metal4"


def unit_size(array):
    """(w, l) of one unit: drawn, or the length that gives group A's string `value` ohms."""
    if array.l:
        return array.w, array.l
    per_unit = array.value / sum(row.count("A") for row in array.pattern)
    return array.w, sizing.unit_length(per_unit, array.w)


def strings(row):
    """Each group's slots in the row, left to right, the order its units are joined in."""
    out = {}
    for c, letter in enumerate(row):
        if letter != DUMMY:
            out.setdefault(letter, []).append(c)
    return out


def compile(ly, array, recipe):
    """Strings of rppd units in one row, each group joined head to head in a serpentine on its own
    tracks, dummies of the same unit on every side tied to the guard ring, which is also the body."""
    if array.rows != 1:
        raise SpecError(recipe.path, f"{array.name}.rows", f"{array.rows} rows of rppd", "1: strings are tiled in one row")
    if array.ring != "ptap":
        raise SpecError(recipe.path, f"{array.name}.ring", f"{array.ring} around an rppd string",
                        "ptap: the ring is the resistors' substrate tie")
    if DUMMY in array.nets and set(array.nets[DUMMY].values()) != {array.ring_net}:
        raise SpecError(recipe.path, f"{array.name}.nets.dummy", "dummy heads on another net than the ring",
                        array.ring_net)
    w, l = unit_size(array)
    cell = ly.create_cell(array.name)
    unit = units.pcell(ly, "rppd", {"w": units.um(w), "l": units.um(l)}, f"{array.name}_unit")
    ub = unit.bbox()
    u_left, u_right = ub.left * kit.DBU, ub.right * kit.DBU
    heads = {"bottom": -0.28, "top": l + 0.28}      # centres of the PCell's Metal1 heads

    # SLOTS
    d = array.dummies
    cols = array.columns + 2 * d
    rows = [[DUMMY] * cols for _ in range(d)] + [[DUMMY] * d + list(array.pattern[0]) + [DUMMY] * d] + \
        [[DUMMY] * cols for _ in range(d)]
    groups = strings(rows[d])
    n_tracks = len(groups)
    channel = TRACK_GAP + n_tracks * TRACK_PITCH
    pitch_x = 2 * kit.snap((u_right - u_left + UNIT_GAP) / 2 + kit.GRID / 2)
    pitch_y = 2 * kit.snap((l + 0.86 + 2 * channel + UNIT_GAP) / 2 + kit.GRID / 2)
    n_rows = len(rows)

    # The body's centre sits on the slot's centre, within half a grid step where w or l is odd in steps.
    half_w, half_l = kit.snap(w / 2), kit.snap(l / 2)

    def origin(r, c):
        return (kit.snap((c - (cols - 1) / 2) * pitch_x) - half_w, kit.snap((r - (n_rows - 1) / 2) * pitch_y) - half_l)

    for r, row in enumerate(rows):
        for c, _ in enumerate(row):
            ox, oy = origin(r, c)
            cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Point(int(round(ox / kit.DBU)),
                                                                             int(round(oy / kit.DBU))))))

    # STRINGS
    # Link k of a string joins unit k to unit k + 1 at the top if k is even, at the bottom if odd,
    # each group on its own track above and below the row.
    devices, ports = [], []
    exits = []             # (net, x, y of the head, edge)
    oy_row = origin(d, 0)[1]
    for k_group, (letter, slots) in enumerate(sorted(groups.items())):
        nets = array.nets[letter]
        nodes = [nets["p"]] + [f"{array.name}_{letter}{k}" for k in range(1, len(slots))] + [nets["n"]]
        for k, c in enumerate(slots):
            devices.append(f"X{array.name}_{letter}{k + 1} {nodes[k]} {nodes[k + 1]} {array.ring_net} rppd "
                           f"w={w:g}u l={l:g}u")
        for k in range(len(slots) - 1):
            edge = "top" if k % 2 == 0 else "bottom"
            y_head = oy_row + heads[edge]
            sign = 1 if edge == "top" else -1
            y_track = y_head + sign * (0.15 + TRACK_GAP + k_group * TRACK_PITCH + TRACK_W / 2)
            xs = [origin(d, c)[0] + w / 2 for c in (slots[k], slots[k + 1])]
            for x in xs:
                rect(cell, "Metal1", x - LINK_W / 2, y_head, x + LINK_W / 2, y_track)
                via_stack(cell, x, y_track, "Metal1", "Metal2")
            rect(cell, "Metal2", xs[0] - STUB_W / 2, y_track - TRACK_W / 2, xs[1] + STUB_W / 2, y_track + TRACK_W / 2)
        last_edge = "bottom" if len(slots) % 2 == 0 else "top"
        exits.append((nets["p"], origin(d, slots[0])[0] + w / 2, oy_row + heads["bottom"], "bottom"))
        exits.append((nets["n"], origin(d, slots[-1])[0] + w / 2, oy_row + heads[last_edge], last_edge))

    # DUMMIES
    # Every dummy head joins a Metal1 bar along its row, which runs on to the guard ring.
    bars = []
    dummies = 0
    for r, row in enumerate(rows):
        spans = []
        if r != d:
            spans.append((0, cols - 1))
        elif d:
            spans += [(0, d - 1), (cols - d, cols - 1)]
        for c0, c1 in spans:
            x0, x1 = origin(r, c0)[0], origin(r, c1)[0] + w
            for edge, dy in heads.items():
                y = origin(r, c0)[1] + dy
                bars.append((x0, x1, y, c0 == 0, c1 == cols - 1))
        for letter in row:
            if letter == DUMMY:
                dummies += 1
                devices.append(f"X{array.name}_D{dummies} {array.ring_net} {array.ring_net} {array.ring_net} rppd "
                               f"w={w:g}u l={l:g}u")

    # RING
    bb = cell.bbox()
    inner = (bb.left * kit.DBU, bb.bottom * kit.DBU, bb.right * kit.DBU, bb.top * kit.DBU)
    guard = tap_ring(cell, inner, "ptap", array.ring_net, RING_GAP)
    m1_left, m1_right = guard.activ[0] + 0.15, guard.activ[2] - 0.15
    for x0, x1, y, to_left, to_right in bars:
        rect(cell, "Metal1", m1_left if to_left else x0, y - 0.15, m1_right if to_right else x1, y + 0.15)

    # EXITS
    via_stack(cell, guard.m1_left_x, guard.m1_bottom_y, "Metal1", "Metal2", extend="down")
    bb = cell.bbox()
    y_bot, y_top = bb.bottom * kit.DBU, bb.top * kit.DBU
    for net, x, y, edge in exits:
        via_stack(cell, x, y, "Metal1", EXIT_METAL)
        rect(cell, EXIT_METAL, x - STUB_W / 2, y_bot if edge == "bottom" else y, x + STUB_W / 2,
             y if edge == "bottom" else y_top)
        ports.append(Port(net, edge, x, STUB_W, metal=EXIT_METAL))
    rect(cell, "Metal2", guard.m1_left_x - STUB_W / 2, y_bot, guard.m1_left_x + STUB_W / 2, guard.m1_bottom_y)
    ports.append(Port(array.ring_net, "bottom", guard.m1_left_x, STUB_W))

    notes = {"outer": guard.outer, "rings": [(guard.kind, guard.net, guard.activ)], "unit": (w, l),
             "groups": {g: len(s) for g, s in groups.items()}, "pitch": (pitch_x, pitch_y)}
    return Built(cell, devices, ports, notes)
