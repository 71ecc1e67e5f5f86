import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from siklet import kit, spec
from siklet.checks.centroid import SIDES, check_centroids, checked_arrays, main
from siklet.checks.rings import CheckError

from conftest import cell_params, patched_copy

ROOT = Path(__file__).resolve().parents[2]
GRID_UM = kit.GRID
PAIR_P = ROOT / "cells" / "pair_p.yaml"
PAIR_N = ROOT / "cells" / "pair_n.yaml"


def matched_recipes():
    """Recipes of cells/ with a MOS array of more than one unit or with dummies."""
    return [p for p in sorted((ROOT / "cells").glob("*.yaml")) if checked_arrays(spec.load(p))]


RECIPES = matched_recipes()


def gds_of(built, recipe_path):
    return built / "gds" / f"{spec.load(recipe_path).cell}.gds"


def edited(built, recipe_path, out, edit):
    """A copy of a built layout after edit(layout, top cell)."""
    ly = db.Layout()
    ly.read(str(gds_of(built, recipe_path)))
    edit(ly, ly.cell(spec.load(recipe_path).cell))
    ly.write(str(out))
    return out


def slots(ly, array):
    """Unit instances of an array cell by (row, column), bottom left first, and the x pitch in dbu."""
    cell = ly.cell(array)
    insts = [i for i in cell.each_inst() if i.cell.name == f"{array}_unit"]
    xs = sorted({i.trans.disp.x for i in insts})
    ys = sorted({i.trans.disp.y for i in insts})
    steps = {b - a for a, b in zip(xs, xs[1:])}
    assert len(steps) == 1, f"{array} units are not on one x pitch: {sorted(steps)}"
    at = {(ys.index(i.trans.disp.y), xs.index(i.trans.disp.x)): i for i in insts}
    return at, steps.pop()


def moved(row, column, dx, dy=0):
    """An edit that moves pair_p's unit at (row, column) by (dx, dy) dbu."""
    def edit(ly, top):
        at, _ = slots(ly, "MP")
        at[(row, column)].transform(db.Trans(db.Vector(dx, dy)))
    return edit


def recipe_variant(tmp_path, old, new):
    """pair_p.yaml with one piece of text replaced."""
    text = PAIR_P.read_text()
    assert old in text
    path = tmp_path / "pair_p.yaml"
    path.write_text(text.replace(old, new))
    return path


# BUILT CELLS

def test_new_cells_are_checked():
    assert {"pair_n", "pair_p", "mirror_p"} <= {p.stem for p in RECIPES}


@pytest.mark.parametrize("recipe_path", cell_params(RECIPES, "centroid", key=lambda p: p.stem))
def test_every_group_measured_and_centred(built, recipe_path):
    recipe = spec.load(recipe_path)
    result = check_centroids(gds_of(built, recipe_path), recipe_path)
    assert result.ok, "\n".join(result.messages)
    for array in checked_arrays(recipe):
        report = result.arrays[array.name]
        assert set(report.groups) == set(array.nets)
        for letter in array.groups():
            group = report.groups[letter]
            assert group.gates == sum(row.count(letter) for row in array.pattern) * array.fingers
            assert abs(group.dx) <= GRID_UM and abs(group.dy) <= GRID_UM


@pytest.mark.parametrize("recipe_path", cell_params(RECIPES, "centroid", key=lambda p: p.stem))
def test_dummies_equal_on_every_side(built, recipe_path):
    result = check_centroids(gds_of(built, recipe_path), recipe_path)
    for array in checked_arrays(spec.load(recipe_path)):
        assert result.arrays[array.name].sides == {side: array.dummies for side in SIDES}


# PLANTED SHIFTS
# pair_p is one row ABBA with one dummy ring, so its middle row of slots reads D A B B A D at pitch p
# with unit centres at -2.5p .. +2.5p (columns 0 to 5, middle row 1 of rows 0 to 2).
#
# A at +1.5p moved by -p lands exactly on the B unit at +0.5p. Its shapes merge with B's, and the
# merged gate still hangs on B's stubs (GB, DB, S) while A's own stubs at +1.5p dangle. So the moved
# gate joins group B, which keeps two gates at -0.5p and +0.5p (centroid 0). A is left with its unit
# at -1.5p, so A measures dx = -1.5p and one finger short. With p = 2.900 um that is -4.350 um.
#
# B at +0.5p moved by +p lands on the A unit at +1.5p the same way. A keeps its centroid of 0 and B
# is left at -0.5p, so B measures dx = -0.5p = -1.450 um and one finger short.

@pytest.mark.parametrize("column, step, short, hand, other", [(4, -1, "A", -1.5, "B"), (3, +1, "B", -0.5, "A")])
def test_unit_moved_one_pitch_fails(built, tmp_path, column, step, short, hand, other):
    ly = db.Layout()
    ly.read(str(gds_of(built, PAIR_P)))
    _, pitch = slots(ly, "MP")
    gds = edited(built, PAIR_P, tmp_path / "shifted.gds", moved(1, column, step * pitch))
    result = check_centroids(gds, PAIR_P)
    assert not result.ok
    groups = result.arrays["MP"].groups
    assert pitch * kit.DBU == pytest.approx(2.9)
    assert abs(groups[short].dx - hand * pitch * kit.DBU) <= GRID_UM
    assert groups[short].gates == 1
    assert groups[other].gates == 2 and abs(groups[other].dx) <= GRID_UM
    assert f"MP group {short}: 1 gate finger(s), expected 2 (2 units of 1 finger(s))" in result.messages
    assert any(m.startswith(f"MP group {short}: centroid at") for m in result.messages)


# One A unit of two moved by d moves A's centroid by d/2, so 10 nm is on the 5 nm limit and 12 nm past it.
@pytest.mark.parametrize("dx, dy, ok", [(10, 0, True), (12, 0, False), (-12, 0, False), (-10, 0, True),
                                        (0, 10, True), (0, 12, False), (0, -12, False)])
def test_centroid_limit(built, tmp_path, dx, dy, ok):
    gds = edited(built, PAIR_P, tmp_path / "nudged.gds", moved(1, 1, dx, dy))
    result = check_centroids(gds, PAIR_P)
    a = result.arrays["MP"].groups["A"]
    assert (a.dx, a.dy) == (pytest.approx(dx / 2 * kit.DBU), pytest.approx(dy / 2 * kit.DBU))
    assert result.ok == ok, "\n".join(result.messages)
    if not ok:
        assert result.messages == [f"MP group A: centroid at ({a.dx:+.4f}, {a.dy:+.4f}) um from the array's "
                                   f"origin, limit {kit.GRID} um in x and y"]


# pair_n has 4 rows and 6 columns of slots, the pattern in rows 1..2 and columns 1..4.
@pytest.mark.parametrize("side, picked", [("left", lambda r, c: c == 0), ("right", lambda r, c: c == 5),
                                          ("bottom", lambda r, c: r == 0), ("top", lambda r, c: r == 3)])
def test_dummies_missing_on_one_side(built, tmp_path, side, picked):
    def edit(ly, top):
        at, _ = slots(ly, "MN")
        for (r, c), inst in at.items():
            if picked(r, c):
                inst.delete()

    result = check_centroids(edited(built, PAIR_N, tmp_path / "side.gds", edit), PAIR_N)
    assert not result.ok
    assert result.arrays["MN"].sides == {s: 0 if s == side else 1 for s in SIDES}
    shown = ", ".join(f"{s} {0 if s == side else 1}" for s in SIDES)
    assert f"MN: dummy units {shown}, expected 1 on every side" in result.messages
    assert any(m.startswith("MN group dummy:") for m in result.messages)
    assert result.arrays["MN"].groups["A"].gates == 8


# CONNECTIVITY

def test_relabelled_drain_matches_no_group(built, tmp_path):
    def edit(ly, top):
        for shape in top.shapes(ly.layer(*kit.LAYERS["Metal3.text"])).each():
            if shape.text_string == "DA":
                shape.text_string = "DX"

    result = check_centroids(edited(built, PAIR_P, tmp_path / "relabelled.gds", edit), PAIR_P)
    assert not result.ok
    lost = [m for m in result.messages if "gate on GA, diffusion on" in m and "matches no group of MP" in m]
    assert len(lost) == 2 and all("DX" in m for m in lost)
    assert result.arrays["MP"].groups["A"].gates == 0


def test_gate_of_two_groups_fails(built, tmp_path):
    recipe = recipe_variant(tmp_path, "B: {d: DB, g: GB, s: S, b: VDD}", "B: {d: DA, g: GA, s: S, b: VDD}")
    result = check_centroids(gds_of(built, PAIR_P), recipe)
    assert not result.ok
    assert sum("matches groups A, B of MP" in m for m in result.messages) == 2


def test_no_gate_fails(built, tmp_path):
    def edit(ly, top):
        ly.clear_layer(ly.layer(*kit.LAYERS["GatPoly"]))

    result = check_centroids(edited(built, PAIR_P, tmp_path / "no_poly.gds", edit), PAIR_P)
    assert not result.ok
    assert "MP: no gate (GatPoly AND Activ) in its cell, so nothing was measured" in result.messages


def test_recipe_without_matched_array_fails(built):
    recipe = ROOT / "cells" / "hold_switch.yaml"
    result = check_centroids(gds_of(built, recipe), recipe)
    assert not result.ok and not result.arrays


# INPUTS THAT CAN'T BE CHECKED

def test_missing_gds(tmp_path):
    with pytest.raises(CheckError, match="missing.gds: no such file"):
        check_centroids(tmp_path / "missing.gds", PAIR_P)


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(CheckError, match="garbled.gds: can't be read as a layout"):
        check_centroids(path, PAIR_P)


def test_truncated_gds(built, tmp_path):
    path = tmp_path / "truncated.gds"
    data = gds_of(built, PAIR_P).read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(CheckError, match="truncated.gds: can't be read as a layout"):
        check_centroids(path, PAIR_P)


def test_array_not_in_gds(built, tmp_path):
    recipe = recipe_variant(tmp_path, "name: MP", "name: MQ")
    with pytest.raises(CheckError, match="no cell 'MQ'"):
        check_centroids(gds_of(built, PAIR_P), recipe)


def test_top_cell_not_in_gds(built, tmp_path):
    recipe = recipe_variant(tmp_path, "cell: pair_p", "cell: pair_q")
    with pytest.raises(CheckError, match="no cell 'pair_q'"):
        check_centroids(gds_of(built, PAIR_P), recipe)


def test_array_cell_not_placed(built, tmp_path):
    def edit(ly, top):
        top.clear_insts()

    with pytest.raises(CheckError, match="'MP' is placed 0 times under pair_p"):
        check_centroids(edited(built, PAIR_P, tmp_path / "unplaced.gds", edit), PAIR_P)


def test_missing_recipe(built, tmp_path):
    with pytest.raises(CheckError, match="missing.yaml: the recipe can't be loaded"):
        check_centroids(gds_of(built, PAIR_P), tmp_path / "missing.yaml")


def test_garbled_recipe(built, tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_bytes(random.Random(2).randbytes(512))
    with pytest.raises(CheckError, match="garbled.yaml: the recipe can't be loaded"):
        check_centroids(gds_of(built, PAIR_P), path)


# COMMAND LINE

def test_cli_pass(built, capsys):
    assert main([str(gds_of(built, PAIR_P)), str(PAIR_P)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "MP A: 2 units, 2 of 2 gate fingers, centroid dx +0.0000 dy +0.0000 um" in out
    assert "MP dummies: left 1, right 1, bottom 1, top 1 (recipe 1)" in out
    assert out[-1] == "centroid: PASS"


def test_cli_fail(built, tmp_path, capsys):
    gds = edited(built, PAIR_P, tmp_path / "nudged.gds", moved(1, 1, 12))
    assert main([str(gds), str(PAIR_P)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[-2].startswith("MP group A: centroid at (+0.0060, +0.0000) um")
    assert out[-1] == "centroid: FAIL"


def test_cli_cant_run(tmp_path):
    run = subprocess.run([sys.executable, "-m", "siklet.checks.centroid", str(tmp_path / "missing.gds"),
                          str(PAIR_P)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    assert "centroid: can't run:" in run.stderr and "missing.gds: no such file" in run.stderr


# PLANTED FAULT, ONE UNIT A PITCH OFF ITS SLOT
PATCH = ROOT / "tests" / "faults" / "pair_finger_shifted.patch"


def test_finger_shift_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].startswith("DELIBERATE TEST BUG")


def test_patched_copy_fails_by_the_hand_offset(tmp_path):
    tree = patched_copy(tmp_path, PATCH, "siklet/arrays/pair.py")
    run = subprocess.run([sys.executable, "-m", "siklet", "build", "--out", str(tree / "build"), "cells/pair_n.yaml"],
                         cwd=tree, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    ly = db.Layout()
    ly.read(str(tree / "build" / "gds" / "pair_n.gds"))
    placed = sorted({(i.trans.disp.x, i.trans.disp.y) for i in ly.cell("MN").each_inst()})
    pitch_x = (sorted({x for x, _ in placed})[1] - sorted({x for x, _ in placed})[0]) * kit.DBU
    pitch_y = (sorted({y for _, y in placed})[1] - sorted({y for _, y in placed})[0]) * kit.DBU

    # By hand: pair_n is ABBA over BAAB with one ring of dummies, so its slots sit at x = (c - 2.5) p
    # and y = (r - 1.5) q. The patch draws the first A unit, bottom pattern row, column 2 at
    # (-0.5 p, -0.5 q), one pitch left, onto the B unit at (-1.5 p, -0.5 q), where it merges with B.
    # A keeps (0.5 p, -0.5 q), (-1.5 p, 0.5 q) and (1.5 p, 0.5 q): its centroid moves to (p / 6, q / 6)
    # and it is one unit (two fingers) short.
    result = check_centroids(tree / "build" / "gds" / "pair_n.gds", tree / "cells" / "pair_n.yaml")
    assert not result.ok
    a = result.arrays["MN"].groups["A"]
    assert a.gates == 6 and a.expected == 8
    assert abs(a.dx - pitch_x / 6) <= kit.GRID and abs(a.dy - pitch_y / 6) <= kit.GRID, (a, pitch_x, pitch_y)
