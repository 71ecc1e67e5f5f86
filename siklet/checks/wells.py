import klayout.db as db

from .. import kit
from .rings import CheckError, Result, box_um, device_boxes, flat_copy, gates_of, read_cell

METALS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3"]


def _layer(ly, name):
    return ly.layer(*kit.LAYERS[name])


def _extract(ly, top):
    """LayoutToNetlist of the flat cell: (l2n, circuit, ptap layer)."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    mk = {n: l2n.make_layer(_layer(ly, n), n) for n in ("Activ", "pSD", "NWell", "GatPoly", "Cont", *METALS)}
    label = l2n.make_text_layer(_layer(ly, "Metal3.text"), "Metal3.text")
    # outside NWell and off the gate, so a PMOS's source and drain are no ptap
    ptap = (mk["Activ"] & mk["pSD"]) - mk["NWell"] - mk["GatPoly"]
    l2n.register(ptap, "ptap")
    stack = [ptap, mk["Cont"]] + [mk[n] for n in METALS]
    for a in stack:
        l2n.connect(a)
    for a, b in zip(stack, stack[1:]):
        l2n.connect(a, b)
    l2n.connect(mk["Metal3"], label)
    l2n.extract_netlist()
    circuits = [c for c in l2n.netlist().each_circuit() if c.name == top.name]
    if len(circuits) != 1:
        raise CheckError(f"the extraction of {top.name} gave {len(circuits)} circuits of that name")
    return l2n, circuits[0], ptap


def _net_name(net):
    """The net's label, or None for an unlabelled net."""
    return net.name or None


def check_isolated_bodies(gds_path, cell, recipe):
    """Check that each isolated array's body taps are on the body net its recipe names."""
    # Only the body's tie is checked, not how the well is built. An nBuLay drawn short of the ring
    # passes here, so the kit's DRC must judge the well itself.
    ly, top = read_cell(gds_path, cell)
    flat = flat_copy(ly, top)
    boxes = device_boxes(ly, top, [a.name for a in recipe.arrays])
    l2n, circuit, ptap = _extract(ly, flat)

    def reg(name):
        return db.Region(flat.begin_shapes_rec(_layer(ly, name))).merged()

    # a p-well is nBuLay inside a hole of the NWell ring, and holds the taps and gates that overlap it
    nwell = reg("NWell")
    wells = sorted((reg("nBuLay") & nwell.holes()).merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    gates = reg("GatPoly") & reg("Activ")
    tap_nets = []
    for net in circuit.each_net():
        shapes = l2n.shapes_of_net(net, ptap, True)
        if not shapes.is_empty():
            tap_nets.append((net, shapes.merged()))

    messages, found = [], []
    isolated = {a.name: a for a in recipe.arrays if a.well == "isolated"}
    for n, w in enumerate(wells, 1):
        wr = db.Region(w)
        wname = f"p-well {n} at {box_um(w.bbox())}"
        wgates = gates.inside(wr)
        arrays_in = [name for name, bs in boxes.items() if any(not db.Region(g).inside(wr).is_empty()
                                                                for g in gates_of(gates, bs))]
        nets = []
        for net, shapes in tap_nets:
            if not shapes.interacting(wr).is_empty():
                nets.append(_net_name(net) or f"an unlabelled net ({net.expanded_name()})")
        labelled = [_net_name(net) for net, shapes in tap_nets
                    if not shapes.interacting(wr).is_empty() and _net_name(net)]
        if arrays_in:
            wname += f" ({', '.join(arrays_in)})"
        found.append(f"{wname}: taps on {nets or 'no net'}, {wgates.count()} gate(s)")
        expected = set()
        for name in arrays_in:
            if name not in isolated:
                messages.append(f"{wname}: holds gates of {name}, whose recipe well is not isolated")
                continue
            expected |= {g["b"] for g in isolated[name].nets.values()}
        want = " or ".join(sorted(expected)) if expected else "none known"
        if wgates.is_empty():
            messages.append(f"{wname}: holds no gate, so no body net is expected; taps on {nets or 'no net'}")
        elif not arrays_in:
            messages.append(f"{wname}: its gates belong to no array of the recipe; taps on {nets or 'no net'}")
        if len(expected) > 1:
            messages.append(f"{wname}: its arrays name body nets {sorted(expected)}; one well has one body net")
        if not nets:
            messages.append(f"{wname}: no ptap in it; found no net, expected {want}")
            continue
        if len(labelled) != len(nets):
            messages.append(f"{wname}: a tap on an unlabelled net; found {nets}, expected {want}")
        if len(nets) > 1:
            messages.append(f"{wname}: taps on {len(nets)} nets; found {nets}, expected {want}")
        elif expected and len(expected) == 1 and labelled and labelled[0] not in expected:
            messages.append(f"{wname}: body on the wrong net; found {labelled[0]}, expected {want}")
    all_wells = db.Region(wells)
    for name, a in isolated.items():
        agates = gates_of(gates, boxes.get(name, []))
        if not boxes.get(name):
            messages.append(f"{name}: isolated in the recipe, but no cell {name!r} is placed under {cell}")
        elif not agates:
            messages.append(f"{name}: isolated in the recipe, but its cell holds no gate")
        else:
            outside = [g for g in agates if db.Region(g).inside(all_wells).is_empty()]
            if outside:
                body = sorted({g['b'] for g in a.nets.values()})
                messages.append(f"{name}: isolated in the recipe (body {', '.join(body)}), but {len(outside)} of its "
                                f"{len(agates)} gates sit in no p-well over nBuLay inside an NWell ring, "
                                "so their body tie can't be checked")
    return Result(not messages, messages, found)
