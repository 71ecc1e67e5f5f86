import math
import os
import shutil
import tempfile

import klayout.db as db

from . import arrays, kit, netlist, route, spec, units
from .route import rect, pin, via_stack

UMASK = os.umask(0o022)
os.umask(UMASK)
SPACE = 2.2           # between arrays, NBL.d (2.2) and NW.b1 (1.8) for wells of different nets
TRACK_W = 0.40        # Metal3 track, wide enough for a Via2 pad
TRACK_PITCH = 0.80
CHANNEL_GAP = 0.60    # array edge to the first track
TRACK_METAL = "Metal3"
JOIN_METAL = "Metal4"  # straps right of the row between a net's two tracks


def compose(recipe):
    """Build the recipe's cell in a new layout; returns (layout, top cell, netlist views, notes)."""
    ly = units.new_layout()
    top = ly.create_cell(recipe.cell)

    # ARRAYS IN ONE ROW
    built = []
    x = 0.0
    for a in recipe.arrays:
        comp = arrays.compiler(a)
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
    lone = len(built) == 1 and _pins_every_net(built[0][1])
    pinned = set()
    if lone:
        # pins on the lone array's own shapes
        _, b, dx, _, _ = built[0]
        for p in b.ports:
            if p.edge != "pin" or p.net in pinned:
                continue
            x1, y1, x2, y2 = p.box
            if p.net in recipe.pins:
                pin(top, p.net, p.metal, x1 + dx, y1, x2 + dx, y2)
            pinned.add(p.net)
    else:
        # one Metal3 track per net below and above the row, a pin for each port
        _check_stubs(recipe, built)
        drawn = {}       # net: {metal: Region} of the channels' own shapes
        track_y = {}     # (net, edge): y of its track
        for edge in spec.EDGES:
            nets = []
            for a, b, dx, _, _ in built:
                for p in b.ports:
                    if p.edge == edge and p.net not in nets:
                        nets.append(p.net)
            order = [n for n in recipe.nets if n in nets]
            stubs = {net: [(p, dx, ab if edge == "bottom" else at) for a, b, dx, ab, at in built
                           for p in b.ports if p.edge == edge and p.net == net] for net in order}
            row_edge = y_bot if edge == "bottom" else y_top
            gap = _channel_gap(edge, order, stubs, row_edge)
            for k, net in enumerate(order):
                off = gap + k * TRACK_PITCH + TRACK_W / 2
                yc = row_edge - off if edge == "bottom" else row_edge + off
                track_y[net, edge] = yc
                scratch = ly.create_cell(spec.channel_cell(recipe.cell, net, edge))
                for p, dx, y0 in stubs[net]:
                    xc = p.x + dx
                    if p.onto:
                        via_stack(scratch, xc, p.land, p.metal, p.onto)
                        y0 = p.land
                    rect(scratch, p.metal, xc - p.w / 2, min(y0, yc), xc + p.w / 2, max(y0, yc))
                    via_stack(scratch, xc, yc, *_track_stack(p.metal))
                if net in recipe.pins:
                    pin(scratch, net, TRACK_METAL, x_left, yc - TRACK_W / 2, x_right, yc + TRACK_W / 2)
                else:
                    rect(scratch, TRACK_METAL, x_left, yc - TRACK_W / 2, x_right, yc + TRACK_W / 2)
                _take(scratch, top, drawn.setdefault(net, {}))
                pinned.add(net)

        # A net with stubs below and above the row has two tracks, which no array need join.
        both = [n for n in recipe.nets if (n, "bottom") in track_y and (n, "top") in track_y]
        for k, net in enumerate(both):
            xs = x_right + CHANNEL_GAP + k * TRACK_PITCH + TRACK_W / 2
            scratch = ly.create_cell(spec.channel_cell(recipe.cell, net, spec.JOIN))
            for edge in spec.EDGES:
                yc = track_y[net, edge]
                rect(scratch, TRACK_METAL, x_right, yc - TRACK_W / 2, xs + TRACK_W / 2, yc + TRACK_W / 2)
                via_stack(scratch, xs, yc, TRACK_METAL, JOIN_METAL)
            rect(scratch, JOIN_METAL, xs - TRACK_W / 2, track_y[net, "bottom"], xs + TRACK_W / 2, track_y[net, "top"])
            _take(scratch, top, drawn.setdefault(net, {}))
        clash = _clashes(drawn)
        if clash:
            raise spec.SpecError(recipe.path, "arrays", f"the channels' stubs and tracks collide: {clash}",
                                 "stubs of different nets kept their metal's space apart")
    missing = [n for n in recipe.pins if n not in pinned]
    if missing:
        raise spec.SpecError(recipe.path, "pins", f"no array lands on {', '.join(missing)}",
                             "pins that some array's nets name")
    missing = [n for n in recipe.inner if n not in pinned]
    if missing:
        raise spec.SpecError(recipe.path, "inner", f"no array lands on {', '.join(missing)}",
                             "nets that some array's nets name")
    _check_cell_names(recipe, top, built)

    # NETLIST VIEWS
    devices = [line for _, b, _, _, _ in built for line in b.devices]
    views = {"spice": netlist.subckt(recipe.cell, recipe.pins, devices, recipe.path),
             "cdl": netlist.cdl(recipe.cell, recipe.pins, devices, recipe.path)}
    notes = {a.name: b.notes for a, b, _, _, _ in built}
    return ly, top, views, notes


# CELL NAMES

def _check_cell_names(recipe, top, built):
    """Every cell under top has a name of its own without a $, which KLayout adds to a name made twice."""
    ly = top.layout()
    owner = {}
    for a, b, _, _, _ in built:
        for index in [b.cell.cell_index(), *b.cell.called_cells()]:
            owner.setdefault(index, f"arrays.{a.name}")
    seen = set()
    for index in [top.cell_index(), *sorted(top.called_cells())]:
        name = ly.cell_name(index)
        if "$" in name or name in seen:
            raise spec.SpecError(recipe.path, owner.get(index, "cell"),
                                 f"the layout has two cells named {name.split('$')[0]!r}",
                                 "cell and array names that make no cell name twice")
        seen.add(name)


# CHANNELS

def _pins_every_net(b):
    return {p.net for p in b.ports} == {p.net for p in b.ports if p.edge == "pin"}


def _check_stubs(recipe, built):
    """Every net of every array must leave on an edge stub that a track can meet."""
    for a, b, _, _, _ in built:
        edged = {p.net for p in b.ports if p.edge in ("bottom", "top")}
        for p in b.ports:
            if p.edge not in ("bottom", "top", "pin"):
                raise spec.SpecError(recipe.path, f"arrays.{a.name}", f"port of {p.net} on edge {p.edge!r}",
                                     "bottom, top or pin")
            if p.edge == "pin" and p.net not in edged:
                raise spec.SpecError(recipe.path, f"arrays.{a.name}",
                                     f"{p.net} leaves {a.name} on a pin only, and a cell of several arrays "
                                     "joins its arrays on channel tracks", "an array with edge stubs")
            if p.edge != "pin" and p.metal not in route.METALS:
                raise spec.SpecError(recipe.path, f"arrays.{a.name}", f"stub of {p.net} on {p.metal}",
                                     ", ".join(route.METALS))
            if p.edge != "pin" and p.metal == TRACK_METAL:
                # a stub on the tracks' own metal would short every track it crosses
                raise spec.SpecError(recipe.path, f"arrays.{a.name}", f"stub of {p.net} on {TRACK_METAL}",
                                     f"any metal but {TRACK_METAL}")


def _track_stack(metal):
    """The via stack's (bottom, top) metals between a stub on `metal` and its track."""
    pair = sorted((metal, TRACK_METAL), key=route.METALS.index)
    return pair[0], pair[1]


def _channel_gap(edge, order, stubs, row_edge):
    """Row edge to the first track: CHANNEL_GAP, or more where a stub's pads must keep off its array."""
    gap = CHANNEL_GAP
    for k, net in enumerate(order):
        for p, _, y0 in stubs[net]:
            if not p.clear:
                continue
            pads = route.stack_pads(*_track_stack(p.metal))
            depth = abs(y0 - row_edge) + k * TRACK_PITCH + TRACK_W / 2
            for metal, keep in p.clear.items():
                if metal not in pads:
                    continue
                _, y1, _, y2 = pads[metal]
                reach = y2 if edge == "bottom" else -y1
                gap = max(gap, keep + reach - depth)
    return math.ceil(gap / kit.GRID - 1e-9) * kit.GRID


def _take(scratch, top, regions):
    """Move a scratch cell's shapes into top, keeping each metal's as a Region; delete the scratch cell."""
    ly = top.layout()
    for m in route.METALS:
        li = route.layer(ly, m)
        regions[m] = regions.get(m, db.Region()) + db.Region(scratch.shapes(li))
    for li in ly.layer_indexes():
        if not scratch.shapes(li).is_empty():
            top.shapes(li).insert(scratch.shapes(li))
    ly.delete_cell(scratch.cell_index())


def _clashes(drawn):
    """The first pair of nets whose channel shapes on one metal overlap or sit closer than its space."""
    nets = sorted(drawn)
    for m in route.METALS:
        space = int(round(route.METAL_SPACE[m] / kit.DBU))
        for i, a in enumerate(nets):
            ra = drawn[a].get(m, db.Region()).merged()
            if ra.is_empty():
                continue
            for b in nets[i + 1:]:
                rb = drawn[b].get(m, db.Region()).merged()
                if rb.is_empty():
                    continue
                near = (ra & rb).bbox() if not (ra & rb).is_empty() else None
                if near is None:
                    pairs = ra.separation_check(rb, space)
                    near = pairs.bbox() if not pairs.is_empty() else None
                if near is not None:
                    box = near.to_dtype(kit.DBU)
                    return (f"{a} and {b} on {m} at ({box.left:.3f}, {box.bottom:.3f}; "
                            f"{box.right:.3f}, {box.top:.3f}) um, under {route.METAL_SPACE[m]} um apart")
    return ""


def build(path, out):
    """Validate and build one recipe into out/spice, out/cdl and out/gds; on an error every view
    keeps what it held before."""
    recipe = spec.load(path)
    ly, top, views, notes = compose(recipe)
    targets = {"spice": os.path.join(out, "spice", recipe.cell + ".spice"),
               "cdl": os.path.join(out, "cdl", recipe.cell + ".cdl"),
               "gds": os.path.join(out, "gds", recipe.cell + ".gds")}
    tmps = {}
    try:
        for kind, dest in targets.items():
            os.makedirs(os.path.dirname(dest), exist_ok=True)
            tmps[kind] = _scratch(dest)
            if kind == "gds":
                opt = db.SaveLayoutOptions()
                opt.format = "GDS2"
                opt.write_context_info = False
                opt.gds2_write_timestamps = False   # the same recipe gives the same bytes
                _sort_layers(ly)
                ly.write(tmps[kind], opt)
            else:
                with open(tmps[kind], "w") as f:
                    f.write(views[kind])
        _replace_together([(tmps[kind], dest) for kind, dest in targets.items()])
    finally:
        for tmp in tmps.values():
            _remove(tmp)
    return recipe, targets["spice"], targets["gds"], notes


# WRITING

def _scratch(dest):
    """A new empty file beside dest, with the mode a plain open() would give it."""
    fd, tmp = tempfile.mkstemp(dir=os.path.dirname(dest), prefix=os.path.basename(dest) + ".", suffix=".tmp")
    os.close(fd)
    os.chmod(tmp, 0o666 & ~UMASK)   # mkstemp makes 0600
    return tmp


def _remove(path):
    try:
        os.unlink(path)
    except FileNotFoundError:
        pass


def _sort_layers(ly):
    """Renumber ly's layers in (layer, datatype) order, keeping every cell's shapes and instances."""
    # The GDS writer emits a cell's shapes in the layout's layer order, and a PCell brings in its
    # layers in the order the SG13_dev library first made them in this process. Unsorted, a cell
    # built after another recipe would differ in its bytes from a lone build of the same shapes.
    # Copying the tree into a new layout instead would reorder the instances, and the kit's LVS
    # deck then numbers the rppd terminals the other way round.
    old = list(ly.layer_indexes())
    for index in sorted(old, key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
        ly.move_layer(index, ly.insert_layer(ly.get_info(index)))
    for index in old:
        ly.delete_layer(index)


def _replace_together(moves):
    """os.replace every (new, dest) of moves, all or none: a failure puts back the views moved so far."""
    kept, done = {}, []
    try:
        for _, dest in moves:
            if os.path.isfile(dest):
                kept[dest] = _scratch(dest)
                shutil.copy2(dest, kept[dest])
        for new, dest in moves:
            os.replace(new, dest)
            done.append(dest)
    except BaseException as error:
        left = []
        for dest in reversed(done):
            try:
                if dest in kept:
                    os.replace(kept[dest], dest)
                    del kept[dest]
                else:
                    os.unlink(dest)
            except OSError as e:
                old = f"the old one is kept as {kept.pop(dest)}" if dest in kept else "it had no old one"
                left.append(f"{dest} ({e.strerror}; {old})")
        if left:
            raise OSError(f"the build failed and could not put back {', '.join(left)}") from error
        raise
    finally:
        for copy in kept.values():
            _remove(copy)
