import dataclasses
import os
import sys

import klayout.db as db

from .. import kit

# A top plate's path up from the MIM. TopVia1 meets Metal5 only at the dummy ties, which is how
# a dummy plate takes the bottom plate's net. In a composed cell the nets come down again to the
# Metal3 tracks that carry the labels, TopMetal2 through the exit stacks and Metal5 through Via4.
TOP_CONNECT = [("MIM", "Vmim"), ("Vmim", "TopMetal1"), ("TopMetal1", "TopVia1"), ("TopVia1", "Metal5"),
               ("TopMetal1", "TopVia2"), ("TopVia2", "TopMetal2"),
               ("Metal5", "Via4"), ("Via4", "Metal4"), ("Metal4", "Via3"), ("Via3", "Metal3")]
# labels that name a plate's net
TEXTS = {"Metal3": ["Metal3.text", "Metal3.pin"], "Metal4": ["Metal4.text", "Metal4.pin"],
         "Metal5": ["Metal5.text", "Metal5.pin"], "TopMetal1": ["TopMetal1.text", "TopMetal1.pin"],
         "TopMetal2": ["TopMetal2.text", "TopMetal2.pin"]}
SNAP_DBU = 5          # one drawing grid step, the tolerance on the unit pitch


@dataclasses.dataclass
class DummiesResult:
    ok: bool
    message: str
    active: int = 0
    dummies: int = 0
    left: int = -1
    right: int = -1
    bottom: int = -1
    top: int = -1

    def __bool__(self):
        return self.ok


def _layer(name):
    return kit.LAYERS[name]


def check(gds, net="H", dummy_net="VSS", topcell=None):
    """Check that equal rings of dummy units surround a full block of active units on `net`."""
    try:
        return _check(gds, net, dummy_net, topcell)
    except Exception as e:  # a crash is a failure with its cause, never a pass
        return DummiesResult(False, f"{gds}: the dummies check could not run: {type(e).__name__}: {e}")


def _fail(gds, msg, **kw):
    return DummiesResult(False, f"{gds}: {msg}", **kw)


def _check(gds, net, dummy_net, topcell):
    if not os.path.isfile(gds):
        return _fail(gds, "no such file")
    ly = db.Layout()
    ly.read(gds)
    if topcell:
        top = ly.cell(topcell)
        if top is None:
            return _fail(gds, f"no cell named {topcell}")
    else:
        tops = list(ly.top_cells())
        if len(tops) != 1:
            return _fail(gds, f"{len(tops)} top cells; name one")
        top = tops[0]
    if top.bbox().empty():
        return _fail(gds, f"cell {top.name} is empty")

    # NETS OF THE TOP PLATES
    # flat, so that each probed net carries the top cell's label
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    regions = {}
    for a, b in TOP_CONNECT:
        for n in (a, b):
            if n not in regions:
                regions[n] = l2n.make_layer(ly.layer(*_layer(n)), n)
    for r in regions.values():
        l2n.connect(r)       # a layer must be declared conductive for its texts to name its nets
    for a, b in TOP_CONNECT:
        l2n.connect(regions[a], regions[b])
    labelled = []
    for metal, texts in TEXTS.items():
        for t in texts:
            tl = l2n.make_text_layer(ly.layer(*_layer(t)), f"{metal}_{t}")
            l2n.connect(regions[metal], tl)
            labelled.append(tl)
    l2n.extract_netlist()

    # UNITS
    # one unit per MIM shape
    mim = db.Region(top.begin_shapes_rec(ly.layer(*kit.LAYERS["MIM"]))).merged()
    if mim.is_empty():
        return _fail(gds, "no MIM shape: no cap_cmim unit to check")
    label_names = set()
    for t in TEXTS.values():
        for name in t:
            it = top.begin_shapes_rec(ly.layer(*_layer(name)))
            while not it.at_end():
                if it.shape().is_text():
                    label_names.add(it.shape().text_string)
                it.next()
    if net not in label_names:
        return _fail(gds, f"no label {net} on {', '.join(TEXTS)}: the active units can't be told")

    units_ = []      # (bbox, kind) with kind 'active' or 'dummy'
    for poly in mim.each():
        bb = poly.bbox()
        p = bb.center()
        if not poly.inside(p):
            # a non-convex MIM is probed at the centre of its first trapezoid
            p = next(db.Region(poly).decompose_trapezoids_to_region().each()).bbox().center()
        n = l2n.probe_net(regions["MIM"], p)
        name = n.name if n is not None else ""
        where = f"unit at ({bb.left * ly.dbu:.3f}, {bb.bottom * ly.dbu:.3f}) um"
        if name == net:
            units_.append((bb, "active"))
        elif dummy_net is None or name == dummy_net:
            units_.append((bb, "dummy"))
        else:
            return _fail(gds, f"{where}: top plate on {name or 'an unlabelled net'}, "
                              f"neither {net} nor the dummy net {dummy_net}")
    sizes = {(bb.width(), bb.height()) for bb, _ in units_}
    if len(sizes) != 1:
        return _fail(gds, f"units of {len(sizes)} sizes: {sorted(sizes)} dbu; a dummy must match the active units")

    # GRID AND ACTIVE BLOCK
    cols = _grid([bb.left for bb, _ in units_])
    rows = _grid([bb.bottom for bb, _ in units_])
    if isinstance(cols, str) or isinstance(rows, str):
        return _fail(gds, f"units are not on one pitch: {cols if isinstance(cols, str) else rows}")
    at = {}
    for bb, kind in units_:
        at[(rows[bb.bottom], cols[bb.left])] = kind
    active = [k for k, v in at.items() if v == "active"]
    n_act, n_dum = len(active), len(at) - len(active)
    if not active:
        return _fail(gds, f"no unit has its top plate on {net}", dummies=n_dum)
    r0, r1 = min(r for r, _ in active), max(r for r, _ in active)
    c0, c1 = min(c for _, c in active), max(c for _, c in active)
    holes = [(r, c) for r in range(r0, r1 + 1) for c in range(c0, c1 + 1) if at.get((r, c)) != "active"]
    if holes:
        return _fail(gds, f"the active block rows {r0}..{r1}, columns {c0}..{c1} is not full: "
                          f"{len(holes)} place(s) not active, first at row {holes[0][0]}, column {holes[0][1]}",
                     active=n_act, dummies=n_dum)

    # DUMMY RINGS
    def rings(step_cells):
        n = 0
        while all(at.get(rc) == "dummy" for rc in step_cells(n + 1)):
            n += 1
        return n

    left = rings(lambda k: [(r, c0 - k) for r in range(r0, r1 + 1)])
    right = rings(lambda k: [(r, c1 + k) for r in range(r0, r1 + 1)])
    bottom = rings(lambda k: [(r0 - k, c) for c in range(c0, c1 + 1)])
    top_ = rings(lambda k: [(r1 + k, c) for c in range(c0, c1 + 1)])
    counts = dict(active=n_act, dummies=n_dum, left=left, right=right, bottom=bottom, top=top_)
    sides = {"left": left, "right": right, "bottom": bottom, "top": top_}
    if len(set(sides.values())) != 1:
        lo = min(sides.values())
        short = [s for s, v in sides.items() if v == lo]
        return _fail(gds, f"dummy rings unequal: left {left}, right {right}, bottom {bottom}, top {top_}; "
                          f"short on the {', '.join(short)}", **counts)
    d = left
    frame = {(r, c) for r in range(r0 - d, r1 + d + 1) for c in range(c0 - d, c1 + d + 1)}
    missing = sorted(rc for rc in frame if rc not in at)
    if missing:
        return _fail(gds, f"{d} dummy ring(s) on every side, but {len(missing)} corner place(s) empty, "
                          f"first at row {missing[0][0]}, column {missing[0][1]}", **counts)
    stray = sorted(rc for rc in at if rc not in frame)
    if stray:
        return _fail(gds, f"{d} dummy ring(s) on every side, and {len(stray)} unit(s) outside them, "
                          f"first at row {stray[0][0]}, column {stray[0][1]}", **counts)
    if d == 0:
        return _fail(gds, "no dummy ring on any side", **counts)
    return DummiesResult(True, f"{gds}: {n_act} active units on {net} in {r1 - r0 + 1} x {c1 - c0 + 1}, "
                               f"{d} dummy ring(s) on every side ({n_dum} dummies)", **counts)


def _grid(coords):
    """Index of each coordinate on one pitch, or a message when the coordinates are off it."""
    xs = sorted(set(coords))
    if len(xs) == 1:
        return {xs[0]: 0}
    p = min(b - a for a, b in zip(xs, xs[1:]))
    out = {}
    for x in xs:
        k = round((x - xs[0]) / p)
        if abs(xs[0] + k * p - x) > SNAP_DBU:
            return f"{x} dbu is off the pitch {p} dbu from {xs[0]} dbu"
        out[x] = k
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 1 or len(argv) > 4:
        print("usage: python3 -m siklet.checks.dummies GDS [NET [DUMMY_NET [TOPCELL]]]", file=sys.stderr)
        return 2
    gds = argv[0]
    net = argv[1] if len(argv) > 1 else "H"
    dummy_net = argv[2] if len(argv) > 2 else "VSS"
    topcell = argv[3] if len(argv) > 3 else None
    r = check(gds, net, dummy_net, topcell)
    print(("PASS " if r.ok else "FAIL ") + r.message)
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
