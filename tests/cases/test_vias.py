import dataclasses
import re

import klayout.db as db
import pytest

from siklet import kit
from siklet.checks.rings import CheckError
from siklet.checks.vias import LANDINGS, LISTED, check_vias

from conftest import ROOT, _cell_name, kit_drc_flags, plant_cases

CELLS = sorted(_cell_name(p) for p in (ROOT / "cells").glob("*.yaml"))
GRID = int(round(kit.GRID / kit.DBU))
SIZE = {"Cont": kit.RULES["Cnt.a"], "TopVia1": kit.RULES["TV1.a"], "TopVia2": kit.RULES["TV2.a"]}


def dbu(um):
    return int(round(um / kit.DBU))


def one_via(path, via, shrink=None, endcap_axis="x"):
    """One via with both metals at exactly the kit's enclosure; shrink=(k, edge) pulls in one edge of metal k."""
    ly = db.Layout()
    ly.dbu = kit.DBU
    top = ly.create_cell("T")
    s = dbu(SIZE.get(via, 0.19))
    box = db.Box(0, 0, s, s)
    top.shapes(ly.layer(*kit.LAYERS[via])).insert(box)
    for k, (names, enclosure, endcap) in enumerate(LANDINGS[via]):
        c, e = dbu(enclosure), dbu(endcap if endcap is not None else enclosure)
        grow = (max(c, e), c) if endcap_axis == "x" else (c, max(c, e))
        m = box.enlarged(*grow)
        if shrink and shrink[0] == k:
            edge = shrink[1]
            m = db.Box(m.left + (GRID if edge == "left" else 0), m.bottom + (GRID if edge == "bottom" else 0),
                       m.right - (GRID if edge == "right" else 0), m.top - (GRID if edge == "top" else 0))
        top.shapes(ly.layer(*kit.LAYERS[names[0]])).insert(m)
    ly.write(str(path))
    return path


# EMITTED CELLS

@pytest.mark.parametrize("cell", CELLS)
def test_every_via_of_the_cell_lands(built, cell):
    r = check_vias(built / "gds" / f"{cell}.gds", cell)
    assert r.ok, "\n".join(r.messages)
    assert r.found


def test_metal5_pulled_in_under_the_dummy_ties_fails(built, tmp_path):
    # The kit's deck passes this layout, with the Metal5 plate's left edge 0.52 um in. By hand, the
    # four left dummy ties of seven TopVia1 each lose their Metal5, 28 of the 140.
    ly = db.Layout()
    ly.read(str(built / "gds" / "hold_cap.gds"))
    shapes = ly.cell("hold_cap_CH").shapes(ly.layer(*kit.LAYERS["Metal5"]))
    plates = list(shapes.each())
    assert len(plates) == 1
    b = plates[0].box
    shapes.replace(plates[0], db.Box(b.left + dbu(0.52), b.bottom, b.right, b.top))
    path = tmp_path / "metal5_in.gds"
    ly.write(str(path))
    r = check_vias(path, "hold_cap")
    assert not r.ok
    assert all("TopVia1" in m and "on Metal5: off the metal" in m for m in r.messages[:LISTED]), r.messages
    assert f"{28 - LISTED} more like these (28 of 140)" in r.messages[-1], r.messages


# ONE VIA AT THE LIMIT

CASES = [(via, k) for via in LANDINGS for k in range(2)]


@pytest.mark.parametrize("via, k", CASES)
def test_enclosure_at_the_limit_passes(tmp_path, via, k):
    r = check_vias(one_via(tmp_path / "v.gds", via), "T")
    assert r.ok, r.messages


@pytest.mark.parametrize("via, k", CASES)
def test_enclosure_one_grid_step_short_fails(tmp_path, via, k):
    names, enclosure, endcap = LANDINGS[via][k]
    r = check_vias(one_via(tmp_path / "v.gds", via, shrink=(k, "bottom")), "T")
    assert not r.ok
    why = "off the metal" if enclosure == 0 else f"enclosure under {enclosure} um"
    assert r.messages == [m for m in r.messages if f"{via} at" in m and f"on {' or '.join(names)}: {why}" in m]
    assert len(r.messages) == 1, r.messages


ENDCAPS = [(via, k) for via, k in CASES if LANDINGS[via][k][2] is not None]


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("via, k", ENDCAPS)
def test_endcap_one_grid_step_short_fails(tmp_path, via, k, axis):
    names, enclosure, endcap = LANDINGS[via][k]
    assert check_vias(one_via(tmp_path / "ok.gds", via, endcap_axis=axis), "T").ok
    edge = "right" if axis == "x" else "top"
    r = check_vias(one_via(tmp_path / "v.gds", via, shrink=(k, edge), endcap_axis=axis), "T")
    assert not r.ok
    assert r.messages == [m for m in r.messages if f"no pair of opposite sides with the {endcap} um endcap" in m]
    assert len(r.messages) == 1, r.messages


def test_many_faults_are_counted_past_the_listed_ones(tmp_path):
    ly = db.Layout()
    ly.dbu = kit.DBU
    top = ly.create_cell("T")
    for n in range(LISTED + 2):
        top.shapes(ly.layer(*kit.LAYERS["Via2"])).insert(db.Box(n * 1000, 0, n * 1000 + 190, 190))
    ly.write(str(tmp_path / "bare.gds"))
    r = check_vias(tmp_path / "bare.gds", "T")
    assert not r.ok
    # each via misses both metals
    assert len([m for m in r.messages if "off the metal" in m]) == 2 * LISTED
    assert [m for m in r.messages if "more like these" in m] == [
        f"Via2 on Metal2: 2 more like these ({LISTED + 2} of {LISTED + 2})",
        f"Via2 on Metal3: 2 more like these ({LISTED + 2} of {LISTED + 2})"]


# KIT'S DECK ON PLANTED VIAS

DECK_CELL = "deck"
PITCH_UM = 50.0
REACH = dbu(2.0)         # metal beyond the via on the far side, where one edge is moved
# metal around a landed via, (lower, upper), um: every metal stays above its width and area rules
MARGIN = {"Cont": (0.2, 0.1), **{f"Via{n}": (0.1, 0.1) for n in range(1, 5)}, "TopVia1": (0.15, 0.7),
          "TopVia2": (0.6, 0.6)}

# the deck's rules on each side of a via, as (via, side) with side 0 below and 1 above
DECK_SIDES = {"Cnt.c": ("Cont", 0), "Cnt.d": ("Cont", 0), "Cnt.g": ("Cont", 0),
              "Cnt.h": ("Cont", 1), "M1.c": ("Cont", 1), "M1.c1": ("Cont", 1),
              "TV1.c": ("TopVia1", 0), "TV1.d": ("TopVia1", 1), "TV2.c": ("TopVia2", 0), "TV2.d": ("TopVia2", 1)}
for n in range(1, 5):
    DECK_SIDES.update({f"V{n}.c": (f"Via{n}", 0), f"V{n}.c1": (f"Via{n}", 0),
                       f"M{n + 1}.c": (f"Via{n}", 1), f"M{n + 1}.c1": (f"Via{n}", 1)})
TOP_VIA_RULES = {("TopVia1", 0): "TV1.c", ("TopVia1", 1): "TV1.d", ("TopVia2", 0): "TV2.c", ("TopVia2", 1): "TV2.d"}


@dataclasses.dataclass
class DeckCase:
    name: str
    via: str
    sides: tuple             # how each metal is drawn: landed, without, half_on or short
    raised: frozenset        # every rule the deck raised
    deck: str = ""           # what the deck did, where it disagrees with the script

    @property
    def faulty(self):
        return {(self.via, k) for k, how in enumerate(self.sides) if how != "landed"}


def metal_box(via_box, how, margin, enclosure):
    m = dbu(margin)
    if how == "landed":
        return via_box.enlarged(m, m)
    if how == "half_on":
        return db.Box(via_box.center().x, via_box.bottom - m, via_box.right + REACH, via_box.top + m)
    if how == "short":
        return db.Box(via_box.left - dbu(enclosure) + GRID, via_box.bottom - m, via_box.right + REACH, via_box.top + m)
    raise ValueError(how)


def draw_case(cell, case):
    ly = cell.layout()
    s = dbu(SIZE.get(case.via, 0.19))
    box = db.Box(0, 0, s, s)
    cell.shapes(ly.layer(*kit.LAYERS[case.via])).insert(box)
    for k, how in enumerate(case.sides):
        names, enclosure, _ = LANDINGS[case.via][k]
        margin = MARGIN[case.via][k]
        if how != "without":
            metal = metal_box(box, how, margin, enclosure)
            cell.shapes(ly.layer(*kit.LAYERS[names[0]])).insert(metal)
            if names[0] == "Activ":
                # pSD makes the Activ a substrate tie, so that no latch-up rule fires
                cell.shapes(ly.layer(*kit.LAYERS["pSD"])).insert(metal.enlarged(dbu(0.2), dbu(0.2)))


def top_via_cases(via, k):
    """A top via with its metal on side k absent, straddled or short, the other metal landed."""
    metal, rule = LANDINGS[via][k][0][0], TOP_VIA_RULES[(via, k)]
    short = f"{rule} fired only where the via lay wholly inside {metal} with short enclosure"

    def sides(how):
        return (how, "landed") if k == 0 else ("landed", how)

    return [
        DeckCase(f"{via}_with_no_{metal}", via, sides("without"), frozenset(),
                 f"the deck raised nothing for a {via} with no {metal}, and {short}"),
        DeckCase(f"{via}_half_on_{metal}", via, sides("half_on"), frozenset(),
                 f"the deck raised nothing for a {via} straddling the {metal} edge, and {short}"),
        DeckCase(f"{via}_short_on_{metal}", via, sides("short"), frozenset({rule})),
    ]


UPPER_RULES = {"Cont": {"Cnt.h", "M1.c", "M1.c1"}, "Via1": {"M2.c1"}, "Via2": {"M3.c1"}, "Via3": {"M4.c1"},
               "Via4": {"M5.c1"}}
DECK_CASES = (
    [DeckCase(f"{via}_landed", via, ("landed", "landed"), frozenset()) for via in LANDINGS]
    + [DeckCase(f"{via}_with_no_{LANDINGS[via][1][0][0]}", via, ("landed", "without"), frozenset(rules))
       for via, rules in UPPER_RULES.items()]
    + [DeckCase(f"{via}_half_on_{LANDINGS[via][1][0][0]}", via, ("landed", "half_on"), frozenset(UPPER_RULES[via]))
       for via in ("Cont", "Via1")]
    + [c for via in ("TopVia1", "TopVia2") for k in range(2) for c in top_via_cases(via, k)]
)


def deck_params():
    return [pytest.param(c, id=c.name, marks=[pytest.mark.xfail(strict=True, reason=c.deck)] if c.deck else [])
            for c in DECK_CASES]


def script_sides(result):
    """(via, side) of every landing that the script refused."""
    sides = set()
    for message in result.messages:
        found = re.match(r"(\w+) (?:at .*? )?on (.+?): ", message)
        assert found, f"a message of no via and metal: {message}"
        via, names = found.groups()
        sides.add((via, next(k for k, side in enumerate(LANDINGS[via]) if " or ".join(side[0]) == names)))
    return sides


@pytest.fixture(scope="module")
def planted_vias(tmp_path_factory):
    """One GDS with every deck case as its own top cell, and a flat cell holding them all on a pitch."""
    return plant_cases(tmp_path_factory.mktemp("vias"), DECK_CASES, draw_case, DECK_CELL, PITCH_UM)


@pytest.fixture(scope="module")
def via_deck_raised(planted_vias, tmp_path_factory):
    """Every rule that the kit's deck raised, per case, from one run over the flat cell."""
    path, frames = planted_vias
    # No --table: a table run leaves out sg13g2_maximal.drc, which holds M1.c1 to M5.c1 and V1.c1 to V4.c1.
    flags, categories, _, log = kit_drc_flags(path, frames, DECK_CELL, tmp_path_factory.mktemp("via_deck"))
    missing = set(DECK_SIDES) - categories
    assert not missing, f"the deck did not run {sorted(missing)}: {log}"
    return flags


@pytest.mark.parametrize("case", [pytest.param(c, id=c.name) for c in DECK_CASES])
def test_script_on_deck_case(planted_vias, case):
    path, _ = planted_vias
    result = check_vias(path, case.name)
    assert script_sides(result) == case.faulty, result.messages


@pytest.mark.parametrize("case", [pytest.param(c, id=c.name) for c in DECK_CASES])
def test_deck_raises(via_deck_raised, case):
    assert via_deck_raised[case.name] == case.raised, f"the deck raised {sorted(via_deck_raised[case.name])}"


@pytest.mark.parametrize("case", deck_params())
def test_deck_agrees(planted_vias, via_deck_raised, case):
    path, _ = planted_vias
    raised = via_deck_raised[case.name]
    assert raised <= set(DECK_SIDES), f"the deck raised {sorted(raised - set(DECK_SIDES))}, which judge no landing"
    ours = script_sides(check_vias(path, case.name))
    assert {DECK_SIDES[r] for r in raised} == ours, f"the deck raised {sorted(raised)}, the script refused {sorted(ours)}"


# INPUT THAT CAN'T BE CHECKED

def test_missing_file_raises(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check_vias(tmp_path / "none.gds", "T")


def test_garbled_file_raises(tmp_path):
    p = tmp_path / "junk.gds"
    p.write_text("not a GDS stream\n")
    with pytest.raises(CheckError, match="can't be read"):
        check_vias(p, "T")


def test_cell_with_no_via_raises(tmp_path):
    ly = db.Layout()
    ly.dbu = kit.DBU
    ly.create_cell("T").shapes(ly.layer(*kit.LAYERS["Metal1"])).insert(db.Box(0, 0, 500, 500))
    ly.write(str(tmp_path / "novia.gds"))
    with pytest.raises(CheckError, match="holds no via"):
        check_vias(tmp_path / "novia.gds", "T")
