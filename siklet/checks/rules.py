import dataclasses
import functools
import math
import os
import sys

import klayout.db as db

from .. import kit
from .rings import CheckError, read_cell, read_layout

# LATCH-UP
LU_B_UM = 20.0          # LU.b, N+ Activ in a PWell to a tie of that PWell, at most
WELL_MARGIN_UM = 1.0    # frame around the cell, so that the substrate closes around every NWell


@dataclasses.dataclass(frozen=True)
class SpaceRule:
    name: str
    layer: str
    width: float        # beside a line wider than this, um
    run: float          # over a parallel run above this, um
    space: float        # the space is at least this, um


# WIDE-LINE SPACING
SPACE_RULES = (
    [SpaceRule("M1.e", "Metal1", 0.3, 1.0, 0.22)]
    + [SpaceRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
    + [SpaceRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
    + [SpaceRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)]
    + [SpaceRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]
)
SEARCH_UM = 2.0         # spaces are reported up to this far past each limit

RULE_NAMES = ["LU.b"] + [r.name for r in SPACE_RULES]
MEASURED = ("Activ",) + tuple(dict.fromkeys(r.layer for r in SPACE_RULES))


@dataclasses.dataclass
class Figure:
    rule: str
    limit: float
    value: float = None     # um, None where nothing was measured
    place: tuple = None     # (x, y) um in the cell's frame
    note: str = ""          # the well measured, or why nothing was
    ok: bool = True


@dataclasses.dataclass
class RulesResult:
    cell: str
    ok: bool
    messages: list
    figures: dict           # rule name to Figure

    def __bool__(self):
        return self.ok


def to_dbu(v):
    return int(round(v / kit.DBU))


def at(point):
    return (round(point.x * kit.DBU, 4), round(point.y * kit.DBU, 4))


def place_text(place):
    return f"({place[0]:.3f}, {place[1]:.3f}) um"


# LU.b
# The figure is the Euclidean distance from the farthest point of N+ Activ to the nearest tie of
# its own PWell, found by bisection to 1 nm. Each step grows the ties by a polygon inscribed in
# the circle and asks whether they cover the N+. The polygon has a vertex on each axis and sags
# by at most 1 nm, so the figure is exact square to an edge and up to 2 nm long elsewhere. It never
# reads short, so a diagonal of exactly 20 um can read 20.001 um and fail.

def disk(radius):
    sides = 8
    if radius > 1:
        sides = max(sides, 4 * math.ceil(math.pi / math.acos(1.0 - 1.0 / radius) / 4))
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)])


def grown(ties, radius):
    # Sweep the disk along each edge, because Region.minkowski_sum is about 100 times slower.
    shape = disk(radius)
    out = ties.dup()
    for edge in ties.edges().each():
        out.insert(shape.minkowski_sum(edge, False))
    return out.merged()


def uncovered(nplus, ties, radius):
    return nplus - grown(ties, radius) if radius > 0 else nplus - ties


def farthest(nplus, ties):
    """Greatest distance in dbu from any point of `nplus` to `ties`, and a point that far away."""
    reach = nplus.bbox() + ties.bbox()
    low, high = 0, reach.width() + reach.height()
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high, uncovered(nplus, ties, low).bbox().center()


def pwells(top, region):
    """The substrate and each isolated p-well, as (name, Region)."""
    # An area the NWell closes without nBuLay under it meets the substrate below the NWell, so
    # it is taken as substrate and may use the ties outside the ring.
    frame = top.bbox().enlarged(to_dbu(WELL_MARGIN_UM), to_dbu(WELL_MARGIN_UM))
    border = db.Region(frame) - db.Region(frame.enlarged(-1, -1))
    nbulay = region("nBuLay")
    substrate, isolated = db.Region(), []
    for poly in (db.Region(frame) - region("NWell")).merged().each():
        piece = db.Region(poly)
        if piece.interacting(border).is_empty() and not piece.overlapping(nbulay).is_empty():
            isolated.append(piece)
        else:
            substrate += piece
    wells = [("substrate", substrate)]
    wells += [(f"isolated p-well at {place_text(at(p.bbox().center()))}", p) for p in isolated]
    return wells


def check_latchup(top, region):
    figure = Figure("LU.b", LU_B_UM)
    activ, psd = region("Activ"), region("pSD")
    nplus_all, ties_all = (activ - psd).merged(), (activ & psd).merged()
    worst = None    # (distance in dbu or None for no tie, place, well)
    for name, well in pwells(top, region):
        nplus = (nplus_all & well).merged()
        if nplus.is_empty():
            continue
        ties = (ties_all & well).merged()
        if ties.is_empty():
            if worst is None or worst[0] is not None:
                worst = (None, at(nplus.bbox().center()), name)
            continue
        reach, point = farthest(nplus, ties)
        if worst is None or (worst[0] is not None and reach > worst[0]):
            worst = (reach, at(point), name)

    if worst is None:
        figure.note = "no N+ Activ in any PWell"
        return figure
    reach, figure.place, name = worst
    if reach is None:
        figure.note = f"N+ Activ in the {name} has no tie in that well"
        figure.ok = False
    else:
        figure.note = f"in the {name}"
        figure.value = round(reach * kit.DBU, 4)
        figure.ok = reach <= to_dbu(LU_B_UM)
    return figure


# SPACING
# A line is wider than w where it survives an opening (shrink by w/2, then grow by w/2). A line of
# exactly w shrinks to nothing, so the test is strict as the kit writes it. Spaces and notches come
# from one shielded space check of the whole metal with the projection metric, so each pair holds
# the facing parts of two edges. A pair counts where one of its edges runs along a side of the
# opened region for more than the run limit, so the run is the length over which the wide part
# itself faces the other edge.

def line_key(edge):
    """The edge's line, and the interval it covers along that line in steps of the line's vector."""
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    g = math.gcd(dx, dy)
    dx, dy = dx // g, dy // g
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    t1 = dx * edge.p1.x + dy * edge.p1.y
    t2 = dx * edge.p2.x + dy * edge.p2.y
    return (dx, dy, dy * edge.p1.x - dx * edge.p1.y), min(t1, t2), max(t1, t2), math.hypot(dx, dy)


def side_index(sides):
    index = {}
    for edge in sides.each():
        key, a, b, _ = line_key(edge)
        index.setdefault(key, []).append((a, b))
    return index


def run_along(edge, index):
    """Longest stretch in dbu over which `edge` lies on one side in `index`."""
    key, a, b, step = line_key(edge)
    best = max((min(b, hi) - max(a, lo) for lo, hi in index.get(key, ())), default=0)
    return max(best, 0) / step


def check_space(rule, region):
    figure = Figure(rule.name, rule.space)
    metal = region(rule.layer)
    half = to_dbu(rule.width / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        figure.note = f"no {rule.layer} line wider than {rule.width} um"
        return figure

    index = side_index(wide.edges() & metal.edges())
    run = to_dbu(rule.run)
    pairs = metal.space_check(to_dbu(rule.space + SEARCH_UM), False, db.Region.Projection, None, run + 1, None)
    best = None
    for pair in pairs.each():
        if max(run_along(pair.first, index), run_along(pair.second, index)) <= run:
            continue
        if best is None or pair.distance() < best.distance():
            best = pair

    if best is None:
        figure.note = (f"no {rule.layer} line wider than {rule.width} um has a neighbour within "
                       f"{rule.space + SEARCH_UM:g} um over a run above {rule.run} um")
        return figure
    figure.value = round(best.distance() * kit.DBU, 4)
    figure.place = at(best.bbox().center())
    figure.ok = best.distance() >= to_dbu(rule.space)
    return figure


# CHECK

def top_cells(gds_path):
    """Names of the file's top cells; CheckError where the file is missing, unreadable or empty."""
    path = os.fspath(gds_path)
    ly = read_layout(path)
    names = sorted(c.name for c in ly.top_cells())
    if not names:
        raise CheckError(f"{path}: no cell in it")
    return names


def message(f):
    if f.value is None:
        return f"{f.rule}: {f.note}, at {place_text(f.place)} (limit {f.limit} um)"
    if f.rule == "LU.b":
        return (f"{f.rule}: N+ Activ {f.value:.3f} um from the nearest tie {f.note}, limit {f.limit} um, "
                f"at {place_text(f.place)}")
    return f"{f.rule}: space {f.value:.3f} um, limit {f.limit} um, at {place_text(f.place)}"


def check_rules(gds_path, cell=None):
    """Measure LU.b and the wide-line spacing rules on `cell` (the top cell if None)."""
    if cell is None:
        names = top_cells(gds_path)
        if len(names) != 1:
            raise CheckError(f"{gds_path}: {len(names)} top cells ({', '.join(names)}), so one must be named")
        cell = names[0]
    ly, top = read_cell(gds_path, cell)

    # each layer is merged once; the checks only derive new regions from these
    @functools.cache
    def region(name):
        return db.Region(top.begin_shapes_rec(ly.layer(*kit.LAYERS[name]))).merged()

    if all(region(name).is_empty() for name in MEASURED):
        raise CheckError(f"{gds_path}: cell {top.name} holds no shape on {', '.join(MEASURED)}, "
                         "so nothing can be measured")

    figures = {"LU.b": check_latchup(top, region)}
    for rule in SPACE_RULES:
        figures[rule.name] = check_space(rule, region)
    messages = [message(f) for f in figures.values() if not f.ok]
    return RulesResult(top.name, not messages, messages, figures)


# COMMAND LINE

def figure_text(f):
    if f.value is None and f.place is None:
        return f.note
    if f.value is None:
        return f"{f.note}, at {place_text(f.place)}"
    if f.rule == "LU.b":
        return f"distance {f.value:.3f} um at {place_text(f.place)} {f.note}, limit {f.limit} um"
    return f"space {f.value:.3f} um at {place_text(f.place)}, limit {f.limit} um"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m siklet.checks.rules GDS [GDS ...]", file=sys.stderr)
        return 2
    results = []
    try:
        for path in argv:
            results += [check_rules(path, name) for name in top_cells(path)]
    except CheckError as e:
        print(f"rules: can't run: {e}", file=sys.stderr)
        return 2

    for r in results:
        for f in r.figures.values():
            print(f"{r.cell} {f.rule}: {figure_text(f)}")
    failed = [f"{r.cell} {m}" for r in results for m in r.messages]
    for line in failed:
        print(line)
    print(f"rules: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
