import klayout.db as db

from .. import units
from ..route import rect, via_stack
from ..rings import tap_ring, isolated_well, well_around
from ..spec import SpecError
from . import Built, Port

BODY_GAP = 0.30       # device shapes to the body tap's Activ, Act.b and pSD to N+ Activ
GUARD_GAP = 0.31      # a well's outer edge to the guard ring's Activ, NW.f
STUB_W = 0.29         # Metal2 stub width, a Via1 pad


def _inner_box(cell):
    """Bounding box of the device's own shapes, wells and markers aside (um)."""
    ly = cell.layout()
    box = db.Box()
    for name in ("Activ", "GatPoly", "pSD", "Cont", "Metal1", "Metal2"):
        li = ly.layer(*units.kit.LAYERS[name])
        box += db.Region(cell.begin_shapes_rec(li)).bbox()
    d = units.kit.DBU
    return (box.left * d, box.bottom * d, box.right * d, box.top * d)


def wells_and_rings(cell, array, recipe, inner):
    """The body well and guard ring around `inner` (um box); returns (rings inside out, outer box)."""
    nets = array.nets
    bodies = {tn["b"] for tn in nets.values()}
    if len(bodies) != 1:
        raise SpecError(recipe.path, f"{array.name}.nets", f"bodies on {', '.join(sorted(bodies))}",
                        "one body net for every unit and dummy of an array, the net of its well")
    body_net = bodies.pop()

    # An isolated nmos gets a ptap body ring inside an NWell ring over nBuLay, a pmos an NWell with
    # an ntap body ring. A substrate nmos has no body ring, and its guard ring is its body.
    rings = []           # inside out, each drops a stub
    if array.well == "isolated":
        body, iso = isolated_well(cell, inner, body_net, array.iso_net, BODY_GAP)
        rings += [body, iso]
        well_outer = iso.outer
    elif array.well == "nwell":
        body = well_around(cell, inner, body_net, BODY_GAP)
        rings.append(body)
        well_outer = body.outer
    else:
        well_outer = inner
    if array.ring == "ntap" and array.well != "nwell":
        raise SpecError(recipe.path, f"{array.name}.ring", "an ntap guard ring needs an NWell to sit in", "ptap")
    if array.ring != "none":
        guard = tap_ring(cell, well_outer, array.ring, array.ring_net, GUARD_GAP)
        rings.append(guard)
        outer = guard.outer
    elif rings:
        outer = rings[-1].outer
    else:
        raise SpecError(recipe.path, f"{array.name}.ring", "a substrate nmos needs a guard ring for its body",
                        "ptap")
    if array.well == "substrate" and body_net != array.ring_net:
        key = next(f"nets.{g}.b" for g, tn in nets.items() if tn["b"] == body_net)
        raise SpecError(recipe.path, f"{array.name}.{key}", "a substrate nmos has its body on the guard ring",
                        array.ring_net)
    return rings, outer


def compile(ly, array, recipe):
    """One MOS unit in its body well, if any, inside its guard ring."""
    if array.rows * array.columns != 1 or array.fingers != 1:
        raise SpecError(recipe.path, f"{array.name}.rows/columns/fingers",
                        "a MOS array of more than one unit is not built yet", "rows, columns and fingers of 1")
    if array.dummies:
        raise SpecError(recipe.path, f"{array.name}.dummies", "dummies on a single MOS are not built yet", "0")
    nets = array.nets["A"]
    cell = ly.create_cell(array.name)
    dev, t = units.mos(ly, array.unit, array.w, array.l, f"{array.name}_unit")
    cell.insert(db.CellInstArray(dev.cell_index(), db.Trans()))
    inner = _inner_box(dev)

    rings, outer = wells_and_rings(cell, array, recipe, inner)

    # STUBS
    gx, gy = t["G"]
    via_stack(cell, gx, gy, "Metal1", "Metal2", extend="up")
    for r in rings:
        via_stack(cell, r.m1_left_x, r.m1_bottom_y, "Metal1", "Metal2", extend="down")
    bb = cell.bbox()
    y_bot, y_top = bb.bottom * units.kit.DBU, bb.top * units.kit.DBU   # stubs end on the array's edge
    ports = []
    # S and D straight down, G straight up, on Metal2
    for term, key in (("S", "s"), ("D", "d")):
        x, y = t[term]
        rect(cell, "Metal2", x - STUB_W / 2, y_bot, x + STUB_W / 2, y)
        ports.append(Port(nets[key], "bottom", x, STUB_W))
    rect(cell, "Metal2", gx - STUB_W / 2, gy, gx + STUB_W / 2, y_top)
    ports.append(Port(nets["g"], "top", gx, STUB_W))
    # each ring from its lower-left corner down
    for r in rings:
        rect(cell, "Metal2", r.m1_left_x - STUB_W / 2, y_bot, r.m1_left_x + STUB_W / 2, r.m1_bottom_y)
        ports.append(Port(r.net, "bottom", r.m1_left_x, STUB_W))

    # NETLIST
    terms = " ".join(nets[k] for k in ("d", "g", "s", "b"))
    devices = [f"X{array.name} {terms} {array.unit} w={array.w:g}u l={array.l:g}u ng=1"]
    notes = {"outer": outer, "rings": [(r.kind, r.net, r.activ) for r in rings], "well": array.well}
    return Built(cell, devices, ports, notes)
