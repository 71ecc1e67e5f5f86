import klayout.db as db

from .. import kit
from .rings import CheckError, Result, box_um, read_cell

R = kit.RULES

# via: (lower layers, enclosure, endcap), (upper layers, enclosure, endcap)
# Cont takes Cnt.c on Activ and Cnt.d on GatPoly from one union of both, so the larger of the two.
LANDINGS = {
    "Cont": ((("Activ", "GatPoly"), max(R["Cnt.c"], R["Cnt.d"]), None), (("Metal1",), R["M1.c"], R["M1.c1"])),
    "Via1": ((("Metal1",), R["V1.c"], R["V1.c1"]), (("Metal2",), R["Mn.c"], R["Mn.c1"])),
    "Via2": ((("Metal2",), R["Vn.c"], R["Vn.c1"]), (("Metal3",), R["Mn.c"], R["Mn.c1"])),
    "Via3": ((("Metal3",), R["Vn.c"], R["Vn.c1"]), (("Metal4",), R["Mn.c"], R["Mn.c1"])),
    "Via4": ((("Metal4",), R["Vn.c"], R["Vn.c1"]), (("Metal5",), R["Mn.c"], R["Mn.c1"])),
    "TopVia1": ((("Metal5",), R["TV1.c"], None), (("TopMetal1",), R["TV1.d"], None)),
    "TopVia2": ((("TopMetal1",), R["TV2.c"], None), (("TopMetal2",), R["TV2.d"], None)),
}
LISTED = 5            # faults spelled out per via layer and metal, the rest only counted


def _covered(box, grow_x, grow_y, metal):
    return (db.Region(box.enlarged(grow_x, grow_y)) - metal).is_empty()


def landing_fault(box, metal, enclosure, endcap):
    """Why one via box misses its metal, or None where it lands with the enclosure."""
    c = int(round(enclosure / kit.DBU))
    if not _covered(box, c, c, metal):
        outside = not (db.Region(box) - metal).is_empty()
        return "off the metal" if outside else f"enclosure under {enclosure} um"
    if endcap is not None:
        e = int(round(endcap / kit.DBU))
        if not (_covered(box, e, 0, metal) or _covered(box, 0, e, metal)):
            return f"no pair of opposite sides with the {endcap} um endcap"
    return None


def check_vias(gds_path, cell):
    """Check every via of `cell` (flattened) against LANDINGS."""
    ly, top = read_cell(gds_path, cell)

    def region(names):
        out = db.Region()
        for n in names:
            out += db.Region(top.begin_shapes_rec(ly.layer(*kit.LAYERS[n])))
        return out.merged()

    messages, found, total = [], [], 0
    for via, sides in LANDINGS.items():
        boxes = [p.bbox() for p in region([via]).each()]
        if not boxes:
            continue
        total += len(boxes)
        found.append(f"{via}: {len(boxes)}")
        for names, enclosure, endcap in sides:
            metal = region(names)
            faults = [(b, f) for b in boxes if (f := landing_fault(b, metal, enclosure, endcap))]
            for b, why in faults[:LISTED]:
                messages.append(f"{via} at {box_um(b)} on {' or '.join(names)}: {why}")
            if len(faults) > LISTED:
                messages.append(f"{via} on {' or '.join(names)}: {len(faults) - LISTED} more like these "
                                f"({len(faults)} of {len(boxes)})")
    if not total:
        raise CheckError(f"{gds_path}: cell {cell} holds no via on any of {', '.join(LANDINGS)}")
    return Result(not messages, messages, found)
