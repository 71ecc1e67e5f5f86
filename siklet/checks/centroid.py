import dataclasses
import sys

import klayout.db as db

from .. import kit
from ..spec import SpecError, load
from .rings import CheckError, flat_copy, read_cell

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
DUMMY = "dummy"
SIDES = ("left", "right", "bottom", "top")
TOLERANCE_DBU = int(round(kit.GRID / kit.DBU))   # one grid step
PROBE_DBU = 10                                   # past a gate edge, into its diffusion

# Gate poly up to the labelled Metal3. Source and drain diffusion (Activ minus GatPoly) joins at Cont.
CONDUCTORS = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
LABELS = ["Metal3.text", "Metal3.pin"]


@dataclasses.dataclass
class Group:
    gates: int                # gate fingers found
    expected: int             # units in the pattern times fingers
    units: float              # gates over the array's fingers
    dx: float = None          # area centroid of the gates in the array's frame, um
    dy: float = None


@dataclasses.dataclass
class ArrayReport:
    name: str
    groups: dict              # letter or 'dummy': Group
    sides: dict               # side: dummy unit columns or rows counted from the GDS
    dummies: int              # rings of dummies in the recipe


@dataclasses.dataclass
class CentroidResult:
    ok: bool
    messages: list
    arrays: dict = dataclasses.field(default_factory=dict)   # array name: ArrayReport

    def __bool__(self):
        return self.ok


def um(v):
    return f"{v * kit.DBU:.3f}"


def checked_arrays(recipe):
    """MOS arrays of more than one unit or with dummies."""
    return [a for a in recipe.arrays
            if a.unit in MOS and (sum(len(row) for row in a.pattern) > 1 or a.dummies > 0)]


# LAYOUT

def placement(ly, top, name, path):
    """The one placement of cell `name` under `top`, as an ICplxTrans into the top cell's frame."""
    if not ly.has_cell(name):
        raise CheckError(f"{path}: no cell {name!r} for array {name}")
    found = []
    it = db.RecursiveInstanceIterator(ly, top)
    while not it.at_end():
        if it.inst_cell().name == name:
            found.append(it.trans() * it.inst_trans())
        it.next()
    if len(found) != 1:
        raise CheckError(f"{path}: cell {name!r} is placed {len(found)} times under {top.name}, "
                         "so the array has no single frame to measure in")
    return found[0]


def extract(ly, flat):
    """Netlist of the flat cell: (l2n, diffusion layer, poly layer)."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, flat, []))
    made = {n: l2n.make_layer(ly.layer(*kit.LAYERS[n]), n) for n in ["Activ", "Metal3.pin"] + CONDUCTORS}
    sd = made["Activ"] - made["GatPoly"]
    l2n.register(sd, "sd")
    stack = [made[n] for n in CONDUCTORS]
    for layer in [sd, made["Metal3.pin"]] + stack:
        l2n.connect(layer)
    for a, b in zip(stack, stack[1:]):
        l2n.connect(a, b)
    l2n.connect(sd, made["Cont"])
    l2n.connect(made["Metal3.pin"], made["Metal3"])
    for name in LABELS:
        l2n.connect(made["Metal3"], l2n.make_text_layer(ly.layer(*kit.LAYERS[name]), f"{name} labels"))
    l2n.extract_netlist()
    return l2n, sd, made["GatPoly"]


def net_name(l2n, layer, point):
    """The label of the net at `point`, '' for an unlabelled net, None for no shape there."""
    net = l2n.probe_net(layer, point)
    if net is None:
        return None
    return net.name or ""


def side_nets(l2n, sd, box):
    """Nets of the diffusion on both sides of a gate, across its channel."""
    c = box.center()
    for a, b in (((box.left - PROBE_DBU, c.y), (box.right + PROBE_DBU, c.y)),
                 ((c.x, box.bottom - PROBE_DBU), (c.x, box.top + PROBE_DBU))):
        nets = [net_name(l2n, sd, db.Point(*p)) for p in (a, b)]
        if None not in nets:
            return nets
    return None


def inner_point(poly):
    """A point inside the polygon, for probing."""
    c = poly.bbox().center()
    if poly.inside(c):
        return c
    return next(db.Region(poly).decompose_trapezoids_to_region().each()).bbox().center()


def moments(poly):
    """Area and first moments of a polygon, in dbu."""
    def ring(points):
        a = mx = my = 0
        for p, q in zip(points, points[1:] + points[:1]):
            cross = p.x * q.y - q.x * p.y
            a += cross
            mx += (p.x + q.x) * cross
            my += (p.y + q.y) * cross
        sign = 1 if a >= 0 else -1
        return sign * a / 2, sign * mx / 6, sign * my / 6

    total = list(ring(list(poly.each_point_hull())))
    for k in range(poly.holes()):
        hole = ring(list(poly.each_point_hole(k)))
        total = [t - h for t, h in zip(total, hole)]
    return total


def clusters(values):
    """Number of distinct values, taking values within one grid step as one."""
    count, last = 0, None
    for v in sorted(values):
        if last is None or v - last > TOLERANCE_DBU:
            count += 1
        last = v
    return count


# CHECK

def check_array(ly, flat, l2n, sd, poly, array, to_top):
    """Messages and report of one array."""
    messages = []
    to_array = to_top.inverted()
    frame = db.Region(ly.cell(array.name).bbox()).transformed(to_top)
    activ = db.Region(flat.begin_shapes_rec(ly.layer(*kit.LAYERS["Activ"]))).merged()
    gpoly = db.Region(flat.begin_shapes_rec(ly.layer(*kit.LAYERS["GatPoly"]))).merged()
    gates = (gpoly & activ).merged().inside(frame)
    if gates.is_empty():
        messages.append(f"{array.name}: no gate (GatPoly AND Activ) in its cell, so nothing was measured")

    # GROUP OF EACH GATE
    wanted = {letter: (tn["g"], {tn["d"], tn["s"]}) for letter, tn in array.nets.items()}
    found = {letter: [] for letter in wanted}
    for gate in gates.each():
        box = gate.bbox()
        where = f"{array.name} gate at ({um(box.center().x)}, {um(box.center().y)}) um in the top cell"
        g = net_name(l2n, poly, inner_point(gate))
        sides = side_nets(l2n, sd, box)
        if sides is None:
            messages.append(f"{where}: no diffusion on both sides of it")
            continue
        shown = [n or "an unlabelled net" for n in [g] + sides]
        match = [letter for letter, (wg, wsd) in wanted.items() if g == wg and set(sides) == wsd]
        if len(match) != 1:
            what = "no group" if not match else f"groups {', '.join(match)}"
            messages.append(f"{where}: gate on {shown[0]}, diffusion on {shown[1]} and {shown[2]} "
                            f"matches {what} of {array.name}")
            continue
        found[match[0]].append(gate.transformed(to_array))

    # COUNTS AND CENTROIDS
    units = {letter: sum(row.count(letter) for row in array.pattern) for letter in wanted}
    if DUMMY in wanted:
        rows, cols = len(array.pattern), len(array.pattern[0])
        d = array.dummies
        units[DUMMY] = (rows + 2 * d) * (cols + 2 * d) - rows * cols
    groups = {}
    for letter, polys in found.items():
        expected = units[letter] * array.fingers
        group = Group(len(polys), expected, len(polys) / array.fingers)
        groups[letter] = group
        if len(polys) != expected:
            messages.append(f"{array.name} group {letter}: {len(polys)} gate finger(s), expected {expected} "
                            f"({units[letter]} units of {array.fingers} finger(s))")
        if not polys:
            continue
        area, mx, my = (sum(m) for m in zip(*(moments(p) for p in polys)))
        group.dx, group.dy = mx / area * kit.DBU, my / area * kit.DBU
        # Dummies are judged by their count on each side below, not by a centroid.
        off = max(abs(mx / area), abs(my / area))
        if letter != DUMMY and off > TOLERANCE_DBU + 1e-6:
            messages.append(f"{array.name} group {letter}: centroid at ({group.dx:+.4f}, {group.dy:+.4f}) um "
                            f"from the array's origin, limit {kit.GRID} um in x and y")

    # DUMMIES ON EVERY SIDE
    # A unit's fingers share one Activ island, so a dummy unit is counted by its island's centre.
    counts = {side: None for side in SIDES}
    active, dummies = db.Region(), db.Region()
    for letter, polys in found.items():
        for p in polys:
            (dummies if letter == DUMMY else active).insert(p)
    if active.is_empty():
        messages.append(f"{array.name}: no active gate, so the dummies around it can't be counted")
    else:
        box = active.bbox()
        islands = activ.transformed(to_array).interacting(dummies)
        centres = [p.bbox().center() for p in islands.each()]
        beside = [c for c in centres if box.bottom <= c.y <= box.top]
        over = [c for c in centres if box.left <= c.x <= box.right]
        counts = {"left": clusters(c.x for c in beside if c.x < box.left),
                  "right": clusters(c.x for c in beside if c.x > box.right),
                  "bottom": clusters(c.y for c in over if c.y < box.bottom),
                  "top": clusters(c.y for c in over if c.y > box.top)}
        if set(counts.values()) != {array.dummies}:
            shown = ", ".join(f"{side} {n}" for side, n in counts.items())
            messages.append(f"{array.name}: dummy units {shown}, expected {array.dummies} on every side")
    return messages, ArrayReport(array.name, groups, counts, array.dummies)


def check_centroids(gds_path, recipe_path):
    """Check every matched MOS array of a recipe against its GDS: group by connectivity, then
    gate counts, area centroids on the array's origin and equal dummies on every side."""
    try:
        recipe = load(recipe_path)
    except SpecError as e:
        raise CheckError(f"{recipe_path}: the recipe can't be loaded: {e}") from None
    ly, top = read_cell(gds_path, recipe.cell)
    arrays = checked_arrays(recipe)
    if not arrays:
        return CentroidResult(False, [f"{recipe_path}: no MOS array of more than one unit or with dummies, "
                                      "so nothing was measured"])
    frames = {a.name: placement(ly, top, a.name, gds_path) for a in arrays}

    flat = flat_copy(ly, top)
    l2n, sd, poly = extract(ly, flat)

    messages, reports = [], {}
    for a in arrays:
        msgs, reports[a.name] = check_array(ly, flat, l2n, sd, poly, a, frames[a.name])
        messages += msgs
    return CentroidResult(not messages, messages, reports)


# COMMAND LINE

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m siklet.checks.centroid GDS RECIPE", file=sys.stderr)
        return 2
    try:
        result = check_centroids(*argv)
    except CheckError as e:
        print(f"centroid: can't run: {e}", file=sys.stderr)
        return 2
    for report in result.arrays.values():
        for letter, g in report.groups.items():
            at = "no gate" if g.dx is None else f"centroid dx {g.dx + 0.0:+.4f} dy {g.dy + 0.0:+.4f} um"
            print(f"{report.name} {letter}: {g.units:g} units, {g.gates} of {g.expected} gate fingers, {at}")
        sides = ", ".join(f"{side} {'-' if n is None else n}" for side, n in report.sides.items())
        print(f"{report.name} dummies: {sides} (recipe {report.dummies})")
    for m in result.messages:
        print(m)
    print(f"centroid: {'PASS' if result.ok else 'FAIL'}")
    return 0 if result.ok else 1


if __name__ == "__main__":
    sys.exit(main())
