import dataclasses
import os

import klayout.db as db

from .. import kit

# About three Cont pitches (0.34 um), so that two missing contacts in a row fail and the tiler's rows pass.
CONT_GAP_MAX_UM = 1.0
SIDES = ("bottom", "top", "left", "right")


class CheckError(RuntimeError):
    """A check that can't run: a missing or unreadable file or cell, or an input it can't parse."""


@dataclasses.dataclass
class Result:
    ok: bool
    messages: list
    found: list = dataclasses.field(default_factory=list)   # one line per ring or well found, for reports

    def __bool__(self):
        return self.ok


def read_layout(gds_path):
    """The layout of a file; CheckError on a missing or unreadable file."""
    path = os.fspath(gds_path)
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise CheckError(f"{path}: can't be read as a layout: {e}") from None
    return ly


def read_cell(gds_path, cell):
    """The layout and its named cell; CheckError on a missing or unreadable file or cell."""
    path = os.fspath(gds_path)
    ly = read_layout(path)
    if not ly.has_cell(cell):
        names = ", ".join(sorted(c.name for c in ly.each_cell())) or "none"
        raise CheckError(f"{path}: no cell {cell!r}; cells: {names}")
    return ly, ly.cell(cell)


def flat_copy(ly, top):
    """A new cell holding top's whole tree flattened, so that every net carries the top's labels."""
    flat = ly.cell(ly.add_cell(f"{top.name}__flat"))
    flat.copy_tree(top)
    flat.flatten(True)
    return flat


# GEOMETRY

def region(ly, top, name):
    return db.Region(top.begin_shapes_rec(ly.layer(*kit.LAYERS[name]))).merged()


def um(v):
    return f"{v * kit.DBU:.3f}"


def box_um(b):
    return f"({um(b.left)}, {um(b.bottom)}; {um(b.right)}, {um(b.top)}) um"


def device_boxes(ly, top, names):
    """Boxes in the top cell's frame of every placement of each array cell named in `names`."""
    out = {n: [] for n in names}
    it = db.RecursiveInstanceIterator(ly, top)
    while not it.at_end():
        c = it.inst_cell()
        if c.name in out:
            out[c.name].append(c.bbox().transformed(it.trans() * it.inst_trans()))
        it.next()
    return out


def gates_of(gates, boxes):
    """The gate polygons inside any of `boxes`, sorted by position."""
    got = db.Region()
    for b in boxes:
        got += gates.inside(db.Region(b))
    return sorted((p for p in got.merged().each()), key=lambda p: (p.bbox().left, p.bbox().bottom))


def hole_holding(poly, gate_box):
    """The box of the hole of `poly` that holds `gate_box`, or None."""
    for k in range(poly.holes()):
        hole = db.Polygon(list(poly.each_point_hole(k)))
        if not db.Region(gate_box).inside(db.Region(hole)).is_empty():
            return hole.bbox()
    return None


def uncovered(strip, cover):
    """Parts of the box `strip` that the region `cover` leaves open."""
    return (db.Region(strip) - cover).merged()


def longest_gap(lo, hi, spans):
    """Longest stretch of [lo, hi] that no span (a, b) covers: (length, start, end)."""
    best = (0, lo, lo)
    x = lo
    for a, b in sorted(spans):
        if a > x and a - x > best[0]:
            best = (a - x, x, a)
        x = max(x, b)
    if hi > x and hi - x > best[0]:
        best = (hi - x, x, hi)
    return best


def side_boxes(o, i):
    """Per side: the full strip with its corners, its own part between the corners, and its centre line."""
    # Rings are taken as rectangular, so each side is cut from the outer box and the hole's box.
    ymid_b, ymid_t = (o.bottom + i.bottom) // 2, (i.top + o.top) // 2
    xmid_l, xmid_r = (o.left + i.left) // 2, (i.right + o.right) // 2
    return {
        "bottom": (db.Box(o.left, o.bottom, o.right, i.bottom), db.Box(i.left, o.bottom, i.right, i.bottom),
                   db.Box(o.left, ymid_b - 1, o.right, ymid_b + 1)),
        "top": (db.Box(o.left, i.top, o.right, o.top), db.Box(i.left, i.top, i.right, o.top),
                db.Box(o.left, ymid_t - 1, o.right, ymid_t + 1)),
        "left": (db.Box(o.left, o.bottom, i.left, o.top), db.Box(o.left, i.bottom, i.left, i.top),
                 db.Box(xmid_l - 1, o.bottom, xmid_l + 1, o.top)),
        "right": (db.Box(i.right, o.bottom, o.right, o.top), db.Box(i.right, i.bottom, o.right, i.top),
                  db.Box(xmid_r - 1, o.bottom, xmid_r + 1, o.top)),
    }


def open_sides(poly):
    """Sides of an open ring's outer box along which its Activ has a gap, with the gap's span."""
    b = poly.bbox()
    r = db.Region(poly)
    edges = {"bottom": db.Box(b.left, b.bottom, b.right, b.bottom + 1),
             "top": db.Box(b.left, b.top - 1, b.right, b.top),
             "left": db.Box(b.left, b.bottom, b.left + 1, b.top),
             "right": db.Box(b.right - 1, b.bottom, b.right, b.top)}
    out = []
    for side in SIDES:
        gap = uncovered(edges[side], r)
        if not gap.is_empty():
            g = gap.bbox()
            span = f"x {um(g.left)}..{um(g.right)}" if side in ("bottom", "top") else f"y {um(g.bottom)}..{um(g.top)}"
            out.append(f"{side} side at {span} um")
    return out


def contact_faults(ring, hole, cont, m1, m1_closed, limit_dbu):
    """Faults of a closed ring's contacts and Metal1, and its longest Cont gap."""
    # Each side needs its own Cont, no Cont gap past the limit, every Cont under Metal1, and
    # Metal1 closed around the gate along the side's centre line.
    o = ring.bbox()
    ring_cont = cont.inside(db.Region(ring))
    faults, open_m1, widest = [], False, 0
    for side, (full, own, centre) in side_boxes(o, hole).items():
        cs = [c.bbox() for c in ring_cont.each() if full.contains(c.bbox().center())]
        if not any(own.contains(c.center()) for c in cs):
            faults.append(f"{side} side: no Cont on it")
        horizontal = side in ("bottom", "top")
        if horizontal:
            gap, a, b = longest_gap(o.left, o.right, [(c.left, c.right) for c in cs])
        else:
            gap, a, b = longest_gap(o.bottom, o.top, [(c.bottom, c.top) for c in cs])
        widest = max(widest, gap)
        if gap > limit_dbu:
            axis = "x" if horizontal else "y"
            faults.append(f"{side} side: Cont gap of {um(gap)} um at {axis} {um(a)}..{um(b)} "
                          f"(limit {CONT_GAP_MAX_UM} um)")
        bare = uncovered(centre, m1)
        if not bare.is_empty():
            g = bare.bbox()
            span = f"x {um(g.left)}..{um(g.right)}" if horizontal else f"y {um(g.bottom)}..{um(g.top)}"
            faults.append(f"{side} side: Metal1 gap at {span} um")
        elif not uncovered(centre, m1_closed).is_empty():
            open_m1 = True
    if open_m1:
        faults.append("the Metal1 over it is not a closed ring around the gate")
    naked = ring_cont - m1
    if not naked.is_empty():
        faults.append(f"{naked.count()} Cont not under Metal1, first at {box_um(naked.bbox())}")
    return faults, widest


def rings_around(gate_box, taps):
    """Tap rings whose box holds the gate, inside out: (kind, polygon, hole box or None if open)."""
    out = []
    for kind, reg in taps:
        for p in reg.each():
            if not p.bbox().contains(gate_box.p1) or not p.bbox().contains(gate_box.p2):
                continue
            if not db.Region(p).interacting(db.Region(gate_box)).is_empty():
                continue   # a tap touching the gate is no ring around it
            out.append((kind, p, hole_holding(p, gate_box)))
    return sorted(out, key=lambda r: r[1].bbox().area())


# CHECK

def check_rings(gds_path, cell, expected):
    """Check each device's gates against its tap rings, inside out, as in {'M1': ['ptap', 'ntap', 'ptap']}."""
    if not isinstance(expected, dict) or not expected:
        raise CheckError(f"expected rings {expected!r}: a non-empty mapping of device to ring kinds")
    for dev, kinds in expected.items():
        if not isinstance(kinds, (list, tuple)) or any(k not in ("ptap", "ntap") for k in kinds):
            raise CheckError(f"expected rings of {dev}: {kinds!r}; allowed: a list of ptap, ntap")
    ly, top = read_cell(gds_path, cell)
    activ, psd, nwell = region(ly, top, "Activ"), region(ly, top, "pSD"), region(ly, top, "NWell")
    gates = region(ly, top, "GatPoly") & activ
    taps = [("ptap", ((activ & psd) - nwell).merged()), ("ntap", ((activ & nwell) - psd).merged())]
    cont, m1 = region(ly, top, "Cont"), region(ly, top, "Metal1")
    limit = int(round(CONT_GAP_MAX_UM / kit.DBU))

    messages, found = [], []
    # a gate belongs to the device whose array cell, named as the array, holds it
    boxes = device_boxes(ly, top, expected)
    claimed = db.Region()
    for dev, kinds in expected.items():
        if not boxes[dev]:
            messages.append(f"{dev}: no cell {dev!r} is placed under {cell}, so its gates can't be found")
            continue
        dgates = gates_of(gates, boxes[dev])
        if not dgates:
            messages.append(f"{dev}: no gate (GatPoly AND Activ) in its cell")
            continue
        for n, g in enumerate(dgates, 1):
            claimed.insert(g)
            gb = g.bbox()
            name = f"{dev} gate {n} at ({um(gb.center().x)}, {um(gb.center().y)}) um"
            rings = rings_around(gb, taps)
            got = [k for k, _, _ in rings]
            if got != list(kinds):
                messages.append(f"{name}: rings inside out are {got}, expected {list(kinds)}")
            m1_closed = db.Region([p for p in m1.each() if hole_holding(p, gb) is not None])
            for k, (kind, poly, hole) in enumerate(rings, 1):
                ring_name = f"{name}: ring {k} of {len(rings)} ({kind}) at {box_um(poly.bbox())}"
                if hole is None:
                    sides = open_sides(poly) or ["no side found"]
                    messages.append(f"{ring_name}: open, its tap Activ has a gap: {'; '.join(sides)}")
                    found.append(f"{ring_name}: open")
                    continue
                faults, widest = contact_faults(poly, hole, cont, m1, m1_closed, limit)
                messages += [f"{ring_name}: {f}" for f in faults]
                found.append(f"{ring_name}: closed, {'contacted' if not faults else 'faulty'}, "
                             f"longest Cont gap {um(widest)} um")
    stray = gates - claimed
    for p in stray.each():
        messages.append(f"gate at {box_um(p.bbox())} belongs to no device of {sorted(expected)}")
    return Result(not messages, messages, found)


def expected_rings(recipe):
    """Ring kinds, inside out, per MOS array of a recipe: the body rings of its well, then the guard."""
    out = {}
    for a in recipe.arrays:
        if a.unit not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        kinds = {"isolated": ["ptap", "ntap"], "nwell": ["ntap"]}.get(a.well, [])
        if a.ring != "none":
            kinds.append(a.ring)
        out[a.name] = kinds
    return out
