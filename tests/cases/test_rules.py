import dataclasses
import math
import subprocess
import sys

import klayout.db as db
import pytest

from siklet import kit
from siklet.checks import rules
from siklet.checks.rings import CheckError

from conftest import ROOT, _cell_name, kit_drc_flags, plant_cases

CELLS = sorted(_cell_name(p) for p in (ROOT / "cells").glob("*.yaml"))
GRID = kit.GRID
PITCH_UM = 200.0                 # between cases in the deck's layout, past the 20 um that LU.b grows
DECK_TABLES = ("latchup", "metal1", "metaln", "topmetal2")
DECK_CELL = "deck"
RULES = {r.name: r for r in rules.SPACE_RULES}
NO_NPLUS = "no N+ Activ in any PWell"


# DRAWING

def draw(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*kit.LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def tie(cell, x1, y1, x2, y2):
    draw(cell, "Activ", x1, y1, x2, y2)
    draw(cell, "pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def nwell_ring(cell, x1, y1, x2, y2, nbulay=True):
    w = kit.ISO_RING_WIDTH
    ring = db.Region(db.DBox(x1, y1, x2, y2).to_itype(kit.DBU))
    ring -= db.Region(db.DBox(x1 + w, y1 + w, x2 - w, y2 - w).to_itype(kit.DBU))
    cell.shapes(cell.layout().layer(*kit.LAYERS["NWell"])).insert(ring)
    if nbulay:
        inset = kit.ISO_NBL_INSET
        draw(cell, "nBuLay", x1 + inset, y1 + inset, x2 - inset, y2 - inset)


def lines(cell, layer, wide, space, run, other, x=0.0):
    """A line `wide` across and a line `other` across, `space` apart over a run of `run`."""
    draw(cell, layer, x, 0, x + wide, run)
    draw(cell, layer, x + wide + space, 0, x + wide + space + other, run)


# PLANTED CASES

@dataclasses.dataclass
class Case:
    name: str
    draw: object
    rule: str
    value: float = None      # expected figure, um; None where nothing may be measured
    fails: bool = False
    place: tuple = None      # expected place, um, to one grid step
    tolerance: float = 0.0
    deck: str = ""           # what the kit's deck did, where it disagrees with the script
    raised: frozenset = None  # every rule the deck raised, where the case pins it


# SPACING CASES

def narrow_width(layer):
    return {"Metal1": kit.RULES["M1.a"], "TopMetal2": kit.RULES["TM2.a"]}.get(layer, kit.RULES["Mn.a"])


def small_space(rule):
    """A space under the rule's limit that every other rule here passes."""
    if rule.name.endswith(".f"):
        return 0.3
    return {"Metal1": kit.RULES["M1.b"], "TopMetal2": kit.RULES["TM2.b"]}.get(rule.layer, kit.RULES["Mn.b"])


def spacing_cases(rule):
    w, run, s = rule.width + GRID, rule.run + GRID, rule.space
    other, small = narrow_width(rule.layer), small_space(rule)

    def pair(wide, space, length):
        return lambda c: lines(c, rule.layer, wide, space, length, other)

    return [
        Case(f"{rule.name}_at_limit", pair(w, s, run), rule.name, s, place=(w + s / 2, run / 2)),
        Case(f"{rule.name}_under_limit", pair(w, s - GRID, run), rule.name, s - GRID, fails=True,
             place=(w + (s - GRID) / 2, run / 2)),
        Case(f"{rule.name}_width_at_threshold", pair(rule.width, small, rule.run + 1.0), rule.name),
        Case(f"{rule.name}_run_at_threshold", pair(w, small, rule.run), rule.name),
    ]


BOTH_WIDE = "the deck raised nothing for two wide lines, though it flags a wide line beside a narrow one"


def both_wide(name, rule, wide, space, run, deck=BOTH_WIDE, raised=frozenset()):
    return Case(name, lambda c: lines(c, RULES[rule].layer, wide, space, run, wide), rule, space, fails=True,
                place=(wide + space / 2, run / 2), deck=deck, raised=raised)


UNDER_M2_B = "the deck raised M2.b (0.21 um) for two wide Metal2 lines 0.20 um apart, and not M2.e"


NOTCH = "the deck raised nothing for a notch within one Metal2 polygon, with one arm wide or both"


def u_shape(cell, left, right):
    # Two Metal2 arms 0.235 apart over 2 um, joined by a bar under the notch.
    draw(cell, "Metal2", 0, 0, left, 2.5)
    draw(cell, "Metal2", left + 0.235, 0, left + 0.235 + right, 2.5)
    draw(cell, "Metal2", 0, 0, left + 0.235 + right, 0.5)


def two_spaces(worse_first, worse_left):
    # Two Metal2 pairs break M2.e, by 0.015 um and by 0.005 um.
    def fn(cell):
        worse, milder = (0.0, 5.0) if worse_left else (5.0, 0.0)
        drawn = [(worse, 0.225), (milder, 0.235)]
        for x, space in (drawn if worse_first else drawn[::-1]):
            lines(cell, "Metal2", 0.395, space, 2.0, 0.2, x)
    return fn


# LU.b CASES
WHOLLY = ("the deck flags only N+ Activ that lies wholly beyond 20 um of every tie (N+ not interacting "
          "with the ties grown by 20 um); ")


def lu(*nplus, ties=((0, 0, 1, 1),), ring=None):
    def fn(cell):
        for t in ties:
            tie(cell, *t)
        for box in nplus:
            draw(cell, "Activ", *box)
        if ring is not None:
            nwell_ring(cell, *ring)
    return fn


def two_far(worse_first, worse_left):
    # N+ boxes 2.5 um long whose far edges lie 21 um and 23 um from the tie.
    def box(far, left):
        return (-far, 0, -far + 2.5, 1) if left else (1 + far - 2.5, 0, 1 + far, 1)
    def fn(cell):
        drawn = [box(23.0, worse_left), box(21.0, not worse_left)]
        lu(*(drawn if worse_first else drawn[::-1]))(cell)
    return fn


ISOLATED = (-3, -3, 6, 6)      # NWell ring with nBuLay, its p-well from -1.95 to 4.95 um

# ALL CASES
CASES = [c for r in rules.SPACE_RULES for c in spacing_cases(r)] + [
    both_wide("M1.e_both_wide", "M1.e", 0.5, 0.2, 5.0),
    both_wide("M2.e_both_wide", "M2.e", 0.5, 0.235, 5.0),
    both_wide("M2.e_both_wide_0.22_apart", "M2.e", 0.5, 0.22, 20.0),
    both_wide("M2.e_both_wide_0.20_apart", "M2.e", 0.5, 0.2, 20.0, deck=UNDER_M2_B, raised=frozenset({"M2.b"})),
    both_wide("M1.f_both_12um_wide", "M1.f", 12.0, 0.4, 20.0),
    both_wide("M3.f_both_20um_wide", "M3.f", 20.0, 0.4, 20.0),
    both_wide("TM2.bR_both_wide", "TM2.bR", 6.0, 5.0 - GRID, 60.0),
    Case("M2.e_notch", lambda c: u_shape(c, 0.5, 0.2), "M2.e", 0.235, fails=True, place=(0.6175, 1.5),
         deck=NOTCH),
    Case("M2.e_notch_both_wide", lambda c: u_shape(c, 0.5, 0.5), "M2.e", 0.235, fails=True, place=(0.6175, 1.5),
         deck=NOTCH),
] + [
    Case(f"M2.e_worst_drawn_{'first' if first else 'second'}_{'left' if left else 'right'}",
         two_spaces(first, left), "M2.e", 0.225, fails=True, place=((0.0 if left else 5.0) + 0.5075, 1.0))
    for first in (True, False) for left in (True, False)
] + [
    Case("LU.b_at_limit", lu((20.0, 0, 21.0, 1)), "LU.b", 20.0, place=(21.0, 0.5)),
    Case("LU.b_past_limit", lu((20.005, 0, 21.005, 1)), "LU.b", 20.005, fails=True, place=(21.005, 0.5),
         deck=WHOLLY + "this box begins 19.005 um from the tie, so nothing was raised"),
    Case("LU.b_wholly_beyond_at_limit", lu((21.0, 0, 22.0, 1)), "LU.b", 21.0, fails=True, place=(22.0, 0.5),
         deck=WHOLLY + "this box begins exactly 20.000 um from the tie, so nothing was raised"),
    Case("LU.b_wholly_beyond_past_limit", lu((21.005, 0, 22.005, 1)), "LU.b", 21.005, fails=True,
         place=(22.005, 0.5)),
    # nearest corner 20.04 um from the tie, at 22.6 degrees off the x axis
    Case("LU.b_wholly_beyond_oblique", lu((19.5, 8.7, 20.5, 9.7)), "LU.b", math.hypot(19.5, 8.7), fails=True,
         place=(20.5, 9.7), tolerance=GRID,
         deck="the deck grows the ties by octagons, which reach about 21.6 um at 22.5 degrees off the axes, "
              "so it raised nothing for N+ wholly beyond 20 um there"),
    Case("LU.b_isolated_tie_outside", lu((1, 1, 2, 2), ties=((-6, 0, -5, 1),), ring=ISOLATED), "LU.b",
         fails=True, place=(1.5, 1.5),
         deck="the deck takes every area outside NWell as one PWell, so the tie outside the ring "
              "covered the N+ inside the isolated p-well and nothing was raised"),
    Case("LU.b_isolated_tie_inside", lu((1, 1, 2, 2), ties=((-6, 0, -5, 1), (3, 3, 3.5, 3.5)), ring=ISOLATED),
         "LU.b", 2 * math.sqrt(2), place=(1.0, 1.0), tolerance=GRID),
    Case("LU.b_substrate_tie_only_inside", lu((-6, 0, -5, 1), ties=((1, 1, 2, 2),), ring=ISOLATED), "LU.b",
         fails=True, place=(-5.5, 0.5),
         deck="the deck takes every area outside NWell as one PWell, so the tie inside the isolated "
              "p-well covered the substrate's N+ and nothing was raised"),
    Case("LU.b_ring_without_nbulay", lu((3, 3, 4, 4), ties=((-6, 0, -5, 1),), ring=ISOLATED + (False,)),
         "LU.b", math.hypot(9, 3), place=(4.0, 4.0), tolerance=GRID),
    # Over the whole L the distance to the tie grows with x and y, so the L's outer corner (16, 9) is
    # the farthest point, sqrt(15^2 + 8^2) = 17.000 um from the tie's corner (1, 1).
    Case("LU.b_hand_l_shape", lu((5, 0, 16, 1), (15, 1, 16, 9)), "LU.b", 17.0, place=(16.0, 9.0), tolerance=GRID),
    # Ties at both ends of the strip. The farthest N+ is on the middle line x = 16, at the top edge,
    # sqrt(15^2 + 8^2) = 17.000 um from the inner corner of either tie, and no vertex of the N+ is there.
    Case("LU.b_hand_two_ties", lu((1, 5, 31, 9), ties=((0, 0, 1, 1), (31, 0, 32, 1))), "LU.b", 17.0,
         place=(16.0, 9.0), tolerance=GRID),
] + [
    Case(f"LU.b_worst_drawn_{'first' if first else 'second'}_{'left' if left else 'right'}",
         two_far(first, left), "LU.b", 23.0, fails=True, place=(-23.0 if left else 24.0, 0.5))
    for first in (True, False) for left in (True, False)
]


def params(cases, deck=False):
    out = []
    for c in cases:
        marks = [pytest.mark.xfail(strict=True, reason=c.deck)] if deck and c.deck else []
        out.append(pytest.param(c, id=c.name, marks=marks))
    return out


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """One GDS with every case as its own top cell, and a flat cell holding them all on a pitch."""
    return plant_cases(tmp_path_factory.mktemp("rules"), CASES, lambda cell, case: case.draw(cell), DECK_CELL,
                       PITCH_UM)


@pytest.fixture(scope="module")
def deck_raised(planted, tmp_path_factory):
    """Every rule that the kit's deck raised, per case, from one run over the flat cell."""
    path, frames = planted
    # TM2.bR is a recommended rule, which the deck runs unless --no_recommended is given.
    flags, categories, reports, log = kit_drc_flags(path, frames, DECK_CELL, tmp_path_factory.mktemp("deck"),
                                                    *[f"--table={t}" for t in DECK_TABLES])
    assert reports == 1, f"the kit's DRC wrote {reports} reports: {log}"
    missing = set(rules.RULE_NAMES) - categories
    assert not missing, f"the deck did not run {sorted(missing)}: {log}"
    return flags


@pytest.fixture(scope="module")
def deck_flags(deck_raised):
    """Our rules that the kit's deck raised, per case."""
    return {name: raised & set(rules.RULE_NAMES) for name, raised in deck_raised.items()}


def failed_rules(result):
    return {f.rule for f in result.figures.values() if not f.ok}


# SCRIPT ON THE PLANTED CASES

@pytest.mark.parametrize("case", params(CASES))
def test_planted_case(planted, case):
    path, _ = planted
    result = rules.check_rules(path, case.name)
    assert failed_rules(result) == ({case.rule} if case.fails else set()), result.messages

    f = result.figures[case.rule]
    if case.value is None:
        assert f.value is None, f"{case.rule}: {f.value} um measured at {f.place}, expected nothing"
    else:
        assert f.value is not None, f"{case.rule}: nothing measured ({f.note})"
        assert abs(f.value - case.value) <= case.tolerance + 1e-9, f"{case.rule}: {f.value} um, expected {case.value}"
    if case.place is not None:
        assert f.place is not None and math.dist(f.place, case.place) <= GRID, \
            f"{case.rule}: at {f.place}, expected {case.place}"
    if case.fails:
        text = next(m for m in result.messages if m.startswith(f"{case.rule}:"))
        assert f"limit {f.limit} um" in text and rules.place_text(f.place) in text, text
        if f.value is not None:
            assert f"{f.value:.3f} um" in text, text


@pytest.mark.parametrize("case", params(CASES, deck=True))
def test_deck_agrees(planted, deck_flags, case):
    path, _ = planted
    ours = failed_rules(rules.check_rules(path, case.name))
    assert deck_flags[case.name] == ours, f"the deck raised {sorted(deck_flags[case.name])}, the script {sorted(ours)}"


@pytest.mark.parametrize("case", params([c for c in CASES if c.raised is not None]))
def test_deck_raises(deck_raised, case):
    assert deck_raised[case.name] == case.raised, f"the deck raised {sorted(deck_raised[case.name])}"


def test_cli_names_each_violation(planted, tmp_path):
    path, _ = planted
    ly = db.Layout()
    ly.read(str(path))
    for c in [c for c in ly.top_cells() if c.name != "LU.b_past_limit"]:
        ly.delete_cell_rec(c.cell_index())
    single = tmp_path / "past.gds"
    ly.write(str(single))

    p = subprocess.run([sys.executable, "-m", "siklet.checks.rules", str(single)], cwd=ROOT,
                       capture_output=True, text=True)
    lines = p.stdout.splitlines()
    assert p.returncode == 1, p.stdout + p.stderr
    assert lines[-1] == "rules: FAIL"
    assert any(line.startswith("LU.b_past_limit LU.b: N+ Activ 20.005 um from the nearest tie in the substrate")
               and "limit 20.0 um, at (21.00" in line for line in lines), p.stdout


# EMITTED CELLS

@pytest.mark.parametrize("cell", CELLS)
def test_emitted_cell_passes(built, cell):
    result = rules.check_rules(built / "gds" / f"{cell}.gds", cell)
    assert result.ok, "\n".join(result.messages)
    assert list(result.figures) == rules.RULE_NAMES
    lu_b = result.figures["LU.b"]
    assert lu_b.value is not None or lu_b.note == NO_NPLUS, lu_b


def test_cli_passes_every_emitted_gds(built):
    paths = sorted((built / "gds").glob("*.gds"))
    assert paths, f"no GDS in {built / 'gds'}"
    p = subprocess.run([sys.executable, "-m", "siklet.checks.rules", *map(str, paths)], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    lines = p.stdout.splitlines()
    assert lines[-1] == "rules: PASS"
    for path in paths:
        for rule in rules.RULE_NAMES:
            assert any(line.startswith(f"{path.stem} {rule}: ") for line in lines), f"{path.stem} {rule} not reported"


# INPUTS THAT CAN'T BE CHECKED

def garbled(tmp_path):
    good = tmp_path / "good.gds"
    ly = db.Layout()
    lu((20.0, 0, 21.0, 1))(ly.create_cell("top"))
    ly.write(str(good))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good.read_bytes()[: good.stat().st_size // 2])
    text = tmp_path / "text.gds"
    text.write_text("this is no layout\n" * 20)
    return [cut, text]


def test_missing_and_garbled_files_fail(tmp_path):
    for path in [tmp_path / "absent.gds"] + garbled(tmp_path):
        with pytest.raises(CheckError):
            rules.check_rules(path)
        p = subprocess.run([sys.executable, "-m", "siklet.checks.rules", str(path)], cwd=ROOT,
                           capture_output=True, text=True)
        assert p.returncode == 2, f"{path.name}: exit {p.returncode}\n{p.stdout}{p.stderr}"
        assert "rules: can't run" in p.stderr and "PASS" not in p.stdout


def test_missing_cell_and_unnamed_top_fail(planted):
    path, _ = planted
    with pytest.raises(CheckError, match="no cell"):
        rules.check_rules(path, "absent")
    with pytest.raises(CheckError, match="top cells"):
        rules.check_rules(path)


def test_cell_with_nothing_to_measure_fails(tmp_path):
    ly = db.Layout()
    top = ly.create_cell("top")
    draw(top, "GatPoly", 0, 0, 1, 1)
    path = tmp_path / "poly.gds"
    ly.write(str(path))
    with pytest.raises(CheckError, match="nothing can be measured"):
        rules.check_rules(path)
