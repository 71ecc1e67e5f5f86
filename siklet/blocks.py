import os
import tempfile

import klayout.db as db

from . import arrays, kit, netlist, spec, units
from .route import rect, pin, via_stack

UMASK = os.umask(0o022)
os.umask(UMASK)
SPACE = 2.2           # between arrays, NBL.d (2.2) and NW.b1 (1.8) for wells of different nets
TRACK_W = 0.40        # Metal3 track, wide enough for a Via2 pad
TRACK_PITCH = 0.80
CHANNEL_GAP = 0.60    # array edge to the first track


def compose(recipe):
    """Build the recipe's cell in a new layout; returns (layout, top cell, netlist views, notes)."""
    ly = units.new_layout()
    top = ly.create_cell(recipe.cell)

    # ARRAYS IN ONE ROW
    built = []
    x = 0.0
    for a in recipe.arrays:
        comp = arrays.compiler(a.unit)
        if comp is None:
            raise spec.SpecError(recipe.path, f"{a.name}.unit", f"no array compiler for {a.unit} is built yet",
                                 "sg13_lv_nmos, sg13_lv_pmos, cap_cmim")
        try:
            b = comp.compile(ly, a, recipe)
        except spec.SpecError:
            raise   # a SpecError is a ValueError too, and already names its key
        except ValueError as e:
            # a description the tiler can't draw names the array, as a bad key would be named
            raise spec.SpecError(recipe.path, f"arrays.{a.name}", str(e)) from None
        bb = b.cell.bbox()
        dx = x - bb.left * kit.DBU
        top.insert(db.CellInstArray(b.cell.cell_index(), db.Trans(db.Point(int(round(dx / kit.DBU)), 0))))
        built.append((a, b, dx, bb.bottom * kit.DBU, bb.top * kit.DBU))
        x += bb.width() * kit.DBU + SPACE
    if not built:
        raise spec.SpecError(recipe.path, "arrays", "no array was built")
    bbox = top.bbox()
    y_bot, y_top = bbox.bottom * kit.DBU, bbox.top * kit.DBU
    x_left, x_right = bbox.left * kit.DBU, bbox.right * kit.DBU

    # PINS
    lone = len(built) == 1 and all(p.edge == "pin" for p in built[0][1].ports)
    pinned = set()
    if lone:
        # pins on the lone array's own shapes
        _, b, dx, _, _ = built[0]
        for p in b.ports:
            x1, y1, x2, y2 = p.box
            if p.net in pinned:
                continue
            pin(top, p.net, p.metal, x1 + dx, y1, x2 + dx, y2)
            pinned.add(p.net)
    else:
        # one Metal3 track per net below and above the row, each the net's pin
        for edge in ("bottom", "top"):
            nets = []
            for a, b, dx, _, _ in built:
                for p in b.ports:
                    if p.edge == edge and p.net not in nets:
                        nets.append(p.net)
            order = [n for n in recipe.pins if n in nets]
            for k, net in enumerate(order):
                off = CHANNEL_GAP + k * TRACK_PITCH + TRACK_W / 2
                yc = y_bot - off if edge == "bottom" else y_top + off
                stubs = [(p, dx, ab if edge == "bottom" else at)
                         for a, b, dx, ab, at in built for p in b.ports if p.edge == edge and p.net == net]
                for p, dx, y0 in stubs:
                    xc = p.x + dx
                    rect(top, "Metal2", xc - p.w / 2, min(y0, yc), xc + p.w / 2, max(y0, yc))
                    via_stack(top, xc, yc, "Metal2", "Metal3")
                pin(top, net, "Metal3", x_left, yc - TRACK_W / 2, x_right, yc + TRACK_W / 2)
                pinned.add(net)
    missing = [n for n in recipe.pins if n not in pinned]
    if missing:
        raise spec.SpecError(recipe.path, "pins", f"no array lands on {', '.join(missing)}",
                             "pins that some array's nets name")

    # NETLIST VIEWS
    devices = [line for _, b, _, _, _ in built for line in b.devices]
    views = {"spice": netlist.subckt(recipe.cell, recipe.pins, devices, recipe.path),
             "cdl": netlist.cdl(recipe.cell, recipe.pins, devices, recipe.path)}
    notes = {a.name: b.notes for a, b, _, _, _ in built}
    return ly, top, views, notes


def build(path, out):
    """Validate and build one recipe into out/spice, out/cdl and out/gds; nothing is written on an error."""
    recipe = spec.load(path)
    ly, top, views, notes = compose(recipe)
    targets = {"spice": os.path.join(out, "spice", recipe.cell + ".spice"),
               "cdl": os.path.join(out, "cdl", recipe.cell + ".cdl"),
               "gds": os.path.join(out, "gds", recipe.cell + ".gds")}
    tmps = {}
    try:
        # Write every view to a temporary name and move them into place together, so that a
        # failed build leaves no partial set of views.
        for kind, dest in targets.items():
            os.makedirs(os.path.dirname(dest), exist_ok=True)
            fd, tmp = tempfile.mkstemp(dir=os.path.dirname(dest), suffix=".tmp")
            os.close(fd)
            os.chmod(tmp, 0o666 & ~UMASK)   # mkstemp makes 0600
            tmps[kind] = tmp
            if kind == "gds":
                opt = db.SaveLayoutOptions()
                opt.format = "GDS2"
                opt.write_context_info = False
                opt.gds2_write_timestamps = False   # the same recipe gives the same bytes
                ly.write(tmp, opt)
            else:
                with open(tmp, "w") as f:
                    f.write(views[kind])
    except Exception:
        for tmp in tmps.values():
            if os.path.exists(tmp):
                os.unlink(tmp)
        raise
    for kind, dest in targets.items():
        os.replace(tmps[kind], dest)
    return recipe, targets["spice"], targets["gds"], notes
