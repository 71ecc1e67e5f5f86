import copy
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from siklet import kit, spec
from siklet.checks.rings import CONT_GAP_MAX_UM, CheckError, check_rings, expected_rings
from siklet.checks.wells import check_isolated_bodies

from conftest import patched_copy

ROOT = Path(__file__).resolve().parents[2]
RECIPE = ROOT / "cells" / "hold_switch.yaml"
PATCH = ROOT / "tests" / "faults" / "hold_body_on_vss.patch"
CELL = "hold_switch"
GRID = int(round(kit.GRID / kit.DBU))

# Two isolated NMOS arrays with different body nets, so that the wells check must tell their wells apart.
TWO_WELLS = """\
cell: two_wells
pins: [A, H, SH, VB, G1, G3, VDD, VSS]
arrays:
  - {name: M1, unit: sg13_lv_nmos, w: 0.15, l: 0.13, fingers: 1, pattern: A, dummies: 0,
     well: isolated, iso_net: VDD, ring: ptap, ring_net: VSS, nets: {A: {d: H, g: G1, s: A, b: SH}}}
  - {name: M3, unit: sg13_lv_nmos, w: 0.15, l: 0.13, fingers: 1, pattern: A, dummies: 0,
     well: isolated, iso_net: VDD, ring: ptap, ring_net: VSS, nets: {A: {d: H, g: G3, s: A, b: VB}}}
"""


def build(tree, recipe, out):
    """`python3 -m siklet build` run in `tree`, so that tree's siklet builds; returns the GDS path."""
    env = dict(os.environ, PYTHONPATH=str(tree))
    run = subprocess.run([sys.executable, "-m", "siklet", "build", "--out", str(out), str(recipe)],
                         cwd=tree, env=env, capture_output=True, text=True)
    assert run.returncode == 0, f"siklet build in {tree} exited {run.returncode}\n{run.stdout}\n{run.stderr}"
    name = spec.load(Path(tree) / recipe).cell
    gds = Path(out) / "gds" / f"{name}.gds"
    assert gds.is_file(), f"the build wrote no {gds}"
    return gds


@pytest.fixture(scope="session")
def clean_gds(tmp_path_factory):
    return build(ROOT, RECIPE.relative_to(ROOT), tmp_path_factory.mktemp("clean"))


@pytest.fixture(scope="session")
def recipe():
    return spec.load(RECIPE)


@pytest.fixture(scope="session")
def two_wells(tmp_path_factory):
    d = tmp_path_factory.mktemp("two_wells")
    path = d / "two_wells.yaml"
    path.write_text(TWO_WELLS)
    return build(ROOT, path, d / "out"), spec.load(path)


# LAYOUT EDITS ON A COPY

def edit(src, dst, change):
    ly = db.Layout()
    ly.read(str(src))
    change(ly)
    ly.write(str(dst))
    return dst


def li(ly, name):
    return ly.layer(*kit.LAYERS[name])


def activ_rings(ly, cell):
    """The tap rings drawn in an array cell (its own Activ polygons with a hole), inside out."""
    # Merge first, because GDS stores a ring as one polygon with a cut line, not with a hole.
    polys = [p for p in db.Region(ly.cell(cell).shapes(li(ly, "Activ"))).merged().each() if p.holes()]
    return sorted(polys, key=lambda p: p.bbox().area())


def side_cut(ring, side, half=250):
    """A box across one side of a ring, at the side's middle, 2*half long."""
    o = ring.bbox()
    h = db.Polygon(list(ring.each_point_hole(0))).bbox()
    cx, cy = o.center().x, o.center().y
    return {"left": db.Box(o.left - 10, cy - half, h.left + 10, cy + half),
            "right": db.Box(h.right - 10, cy - half, o.right + 10, cy + half),
            "bottom": db.Box(cx - half, o.bottom - 10, cx + half, h.bottom + 10),
            "top": db.Box(cx - half, h.top - 10, cx + half, o.top + 10)}[side]


def cut(ly, cell, layers, box):
    """Remove `box` from the named layers of one cell (its own shapes)."""
    c = ly.cell(cell)
    for name in layers:
        shapes = c.shapes(li(ly, name))
        r = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(r)


def drop_contacts(ly, cell, box):
    """Erase the cell's own Cont squares whose centre is in `box`; returns how many."""
    shapes = ly.cell(cell).shapes(li(ly, "Cont"))
    gone = [s for s in shapes.each() if box.contains(s.bbox().center())]
    for s in gone:
        shapes.erase(s)
    return len(gone)


def side_between_corners(ring, side):
    o = ring.bbox()
    h = db.Polygon(list(ring.each_point_hole(0))).bbox()
    return {"left": db.Box(o.left, h.bottom, h.left, h.top), "right": db.Box(h.right, h.bottom, o.right, h.top),
            "bottom": db.Box(h.left, o.bottom, h.right, h.bottom), "top": db.Box(h.left, h.top, h.right, o.top)}[side]


def failing(result, *words):
    """Messages that carry all of `words`."""
    return [m for m in result.messages if all(w in m for w in words)]


# BUILT CELL

def test_expected_rings_follow_the_recipe(recipe):
    assert expected_rings(recipe) == {"M1": ["ptap", "ntap", "ptap"], "M2": ["ntap", "ptap"]}


def test_hold_switch_rings_pass(clean_gds, recipe):
    r = check_rings(clean_gds, CELL, expected_rings(recipe))
    assert r.ok, "\n".join(r.messages)
    assert len(r.found) == 5


def test_hold_switch_isolated_body_passes(clean_gds, recipe):
    r = check_isolated_bodies(clean_gds, CELL, recipe)
    assert r.ok, "\n".join(r.messages)
    assert len(r.found) == 1 and "['SH']" in r.found[0]


@pytest.mark.parametrize("expected", [{"M1": ["ntap", "ptap", "ptap"], "M2": ["ntap", "ptap"]},
                                      {"M1": ["ptap", "ntap", "ptap"], "M2": ["ptap", "ntap"]}])
def test_rings_in_the_wrong_order_fail(clean_gds, expected):
    r = check_rings(clean_gds, CELL, expected)
    assert not r.ok
    wrong = [d for d in expected if expected[d] != {"M1": ["ptap", "ntap", "ptap"], "M2": ["ntap", "ptap"]}[d]]
    assert [m.split()[0] for m in r.messages] == wrong


def test_a_gate_of_no_expected_device_fails(clean_gds):
    r = check_rings(clean_gds, CELL, {"M1": ["ptap", "ntap", "ptap"]})
    assert not r.ok and failing(r, "belongs to no device")


# RING CUT OPEN

@pytest.mark.parametrize("cell, ring, name", [("M1", 0, "ring 1 of 3 (ptap)"), ("M1", 2, "ring 3 of 3 (ptap)"),
                                              ("M2", 1, "ring 2 of 2 (ptap)")])
def test_cut_ring_fails(clean_gds, recipe, tmp_path, cell, ring, name):
    def change(ly):
        cut(ly, cell, ["Activ"], side_cut(activ_rings(ly, cell)[ring], "left"))
    gds = edit(clean_gds, tmp_path / "cut.gds", change)
    r = check_rings(gds, CELL, expected_rings(recipe))
    assert not r.ok
    hits = failing(r, f"{cell} gate 1", name, "open", "left side")
    assert hits, "\n".join(r.messages)
    # only the cut ring open
    assert all(name in m for m in failing(r, "open")), "\n".join(r.messages)


# SIDE WITHOUT CONTACTS

@pytest.mark.parametrize("cell, ring, side, name", [("M1", 1, "right", "ring 2 of 3 (ntap)"),
                                                    ("M1", 0, "top", "ring 1 of 3 (ptap)"),
                                                    ("M2", 0, "left", "ring 1 of 2 (ntap)")])
def test_side_without_contacts_fails(clean_gds, recipe, tmp_path, cell, ring, side, name):
    def change(ly):
        assert drop_contacts(ly, cell, side_between_corners(activ_rings(ly, cell)[ring], side)) > 0
    gds = edit(clean_gds, tmp_path / "nocont.gds", change)
    r = check_rings(gds, CELL, expected_rings(recipe))
    assert not r.ok
    assert failing(r, f"{cell} gate 1", name, f"{side} side: no Cont"), "\n".join(r.messages)
    assert all(name in m and f"{side} side" in m for m in r.messages), "\n".join(r.messages)


def test_metal1_cut_fails(clean_gds, recipe, tmp_path):
    def change(ly):
        cut(ly, "M1", ["Metal1"], side_cut(activ_rings(ly, "M1")[2], "right", half=100))
    r = check_rings(edit(clean_gds, tmp_path / "nom1.gds", change), CELL, expected_rings(recipe))
    assert not r.ok
    assert failing(r, "ring 3 of 3 (ptap)", "right side: Metal1 gap"), "\n".join(r.messages)


# CONTACT GAP LIMIT ON A DRAWN RING

def ring_layout(path, gaps):
    """One NMOS gate in one ptap ring (7 um square), Cont at minimum pitch, one gap per side in `gaps` (dbu)."""
    ly = db.Layout()
    ly.dbu = kit.DBU
    top, dev = ly.create_cell("T"), ly.create_cell("M1")
    top.insert(db.CellInstArray(dev.cell_index(), db.Trans()))
    s = lambda n: dev.shapes(li(ly, n))  # noqa: E731
    s("Activ").insert(db.Box(0, 0, 1000, 300))
    s("GatPoly").insert(db.Box(435, -180, 565, 480))
    o, w = db.Box(-3000, -3000, 4000, 4000), 300
    i = o.enlarged(-w, -w)
    ring = db.Region(o) - db.Region(i)
    s("Activ").insert(ring)
    s("Metal1").insert(ring)
    s("pSD").insert(db.Region(o.enlarged(30, 30)) - db.Region(i.enlarged(-30, -30)))
    size, pitch, enc = 160, 340, 70

    def row(lo, hi, gap):
        """Starts of Cont along [lo, hi]; one gap of `gap` between neighbours near the middle."""
        starts, x, mid = [], lo, (lo + hi) // 2
        while x + size <= hi:
            starts.append(x)
            x += pitch if not (gap and x < mid <= x + pitch) else size + gap
        return starts

    for side in ("bottom", "top"):
        y = o.bottom + enc if side == "bottom" else o.top - enc - size
        for x in row(o.left + enc, o.right - enc, gaps.get(side)):
            s("Cont").insert(db.Box(x, y, x + size, y + size))
    for side in ("left", "right"):
        x = o.left + enc if side == "left" else o.right - enc - size
        for y in row(i.bottom + 110, i.top - 110, gaps.get(side)):
            s("Cont").insert(db.Box(x, y, x + size, y + size))
    ly.write(str(path))
    return path


LIMIT = int(round(CONT_GAP_MAX_UM / kit.DBU))


@pytest.mark.parametrize("side", ["bottom", "left"])
def test_contact_gap_at_the_limit_passes(tmp_path, side):
    r = check_rings(ring_layout(tmp_path / "ring.gds", {side: LIMIT}), "T", {"M1": ["ptap"]})
    assert r.ok, "\n".join(r.messages)
    assert f"longest Cont gap {CONT_GAP_MAX_UM:.3f} um" in r.found[0]


@pytest.mark.parametrize("side", ["bottom", "left"])
def test_contact_gap_one_grid_step_past_the_limit_fails(tmp_path, side):
    r = check_rings(ring_layout(tmp_path / "ring.gds", {side: LIMIT + GRID}), "T", {"M1": ["ptap"]})
    assert not r.ok
    assert failing(r, "ring 1 of 1 (ptap)", f"{side} side: Cont gap of 1.005 um"), "\n".join(r.messages)


@pytest.mark.parametrize("gaps, bad", [({"bottom": LIMIT + GRID, "top": 500}, "bottom"),
                                       ({"bottom": 500, "top": LIMIT + GRID}, "top")])
def test_contact_gap_names_the_side_in_either_order(tmp_path, gaps, bad):
    r = check_rings(ring_layout(tmp_path / "ring.gds", gaps), "T", {"M1": ["ptap"]})
    assert not r.ok
    assert [m for m in r.messages if "Cont gap" in m] == failing(r, f"{bad} side: Cont gap of 1.005 um")
    assert len(r.messages) == 1, "\n".join(r.messages)


# UNREADABLE INPUT

@pytest.fixture
def garbled(tmp_path):
    p = tmp_path / "hold_switch.gds"
    p.write_text("this is a text file, not a GDS stream\n")
    return p


@pytest.fixture
def truncated(clean_gds, tmp_path):
    p = tmp_path / "truncated.gds"
    data = clean_gds.read_bytes()
    p.write_bytes(data[: len(data) // 2])
    return p


def test_missing_file_raises(tmp_path, recipe):
    with pytest.raises(CheckError, match="no such file"):
        check_rings(tmp_path / "none.gds", CELL, expected_rings(recipe))
    with pytest.raises(CheckError, match="no such file"):
        check_isolated_bodies(tmp_path / "none.gds", CELL, recipe)


@pytest.mark.parametrize("which", ["garbled", "truncated"])
def test_unreadable_gds_raises(request, recipe, which):
    path = request.getfixturevalue(which)
    with pytest.raises(CheckError):
        check_rings(path, CELL, expected_rings(recipe))
    with pytest.raises(CheckError):
        check_isolated_bodies(path, CELL, recipe)


def test_missing_cell_raises(clean_gds, recipe):
    with pytest.raises(CheckError, match="no cell 'nocell'"):
        check_rings(clean_gds, "nocell", expected_rings(recipe))
    with pytest.raises(CheckError, match="no cell 'nocell'"):
        check_isolated_bodies(clean_gds, "nocell", recipe)


def test_empty_expected_raises(clean_gds):
    with pytest.raises(CheckError):
        check_rings(clean_gds, CELL, {})
    with pytest.raises(CheckError):
        check_rings(clean_gds, CELL, {"M1": ["ptap", "deep"]})


# PLANTED FAULT, ISOLATED BODY ON VSS

def test_patch_says_it_is_a_test_bug():
    first = PATCH.read_text().splitlines()[0]
    assert first.startswith("DELIBERATE TEST BUG"), first


def test_body_on_vss_fails_the_wells_check(tmp_path, recipe):
    tree = patched_copy(tmp_path, PATCH, "siklet/arrays/mos.py")
    gds = build(tree, "cells/hold_switch.yaml", tree / "build")
    assert check_rings(gds, CELL, expected_rings(recipe)).ok, "the fault must change the body net, not the rings"
    r = check_isolated_bodies(gds, CELL, recipe)
    assert not r.ok, "the wells check passed the body on VSS"
    assert failing(r, "p-well 1 at", "(M1)", "found VSS", "expected SH"), "\n".join(r.messages)


# OTHER WELLS CHECK FAILURES

def body_ring(ly):
    return activ_rings(ly, "M1")[0]


def test_well_with_no_tap_fails(clean_gds, recipe, tmp_path):
    def change(ly):
        cut(ly, "M1", ["Activ"], body_ring(ly).bbox())
    r = check_isolated_bodies(edit(clean_gds, tmp_path / "notap.gds", change), CELL, recipe)
    assert not r.ok and failing(r, "p-well 1 at", "no ptap", "expected SH"), "\n".join(r.messages)


def test_tap_on_an_unlabelled_net_fails(clean_gds, recipe, tmp_path):
    def change(ly):
        texts = ly.cell(CELL).shapes(li(ly, "Metal3.text"))
        sh = [s for s in texts.each() if s.is_text() and s.text.string == "SH"]
        assert len(sh) == 1
        texts.erase(sh[0])
    r = check_isolated_bodies(edit(clean_gds, tmp_path / "nolabel.gds", change), CELL, recipe)
    assert not r.ok and failing(r, "p-well 1 at", "unlabelled", "expected SH"), "\n".join(r.messages)


def split_body(ly, tie_net=None):
    """Cut the body ring (Activ, Metal1, Cont) across its top and bottom; tie its right half to tie_net."""
    ring = body_ring(ly)
    for side in ("top", "bottom"):
        box = side_cut(ring, side, half=300)
        cut(ly, "M1", ["Activ", "Metal1"], box)
        drop_contacts(ly, "M1", box)
    if tie_net:
        # a via stack from the right half's Metal1 to a labelled Metal3 pad, in the array's frame
        o = ring.bbox()
        x, y = o.right - 150, o.center().y
        c = ly.cell("M1")
        for name, h in (("Via1", 95), ("Metal2", 200), ("Via2", 95), ("Metal3", 200)):
            c.shapes(li(ly, name)).insert(db.Box(x - h, y - h, x + h, y + h))
        c.shapes(li(ly, "Metal3.text")).insert(db.Text(tie_net, db.Trans(db.Point(x, y))))


def test_tap_half_on_no_net_fails(clean_gds, recipe, tmp_path):
    r = check_isolated_bodies(edit(clean_gds, tmp_path / "half.gds", split_body), CELL, recipe)
    assert not r.ok and failing(r, "p-well 1 at", "unlabelled", "SH"), "\n".join(r.messages)


def test_taps_on_two_nets_fail(clean_gds, recipe, tmp_path):
    gds = edit(clean_gds, tmp_path / "two.gds", lambda ly: split_body(ly, "VB"))
    r = check_isolated_bodies(gds, CELL, recipe)
    assert not r.ok
    assert failing(r, "p-well 1 at", "2 nets", "SH", "VB", "expected SH"), "\n".join(r.messages)


def test_no_isolated_well_fails(clean_gds, recipe, tmp_path):
    def change(ly):
        ly.cell("M1").shapes(li(ly, "nBuLay")).clear()
    r = check_isolated_bodies(edit(clean_gds, tmp_path / "nonbl.gds", change), CELL, recipe)
    assert not r.ok and failing(r, "M1: isolated in the recipe", "no p-well over nBuLay",
                                "body tie can't be checked"), "\n".join(r.messages)


def test_two_wells_pass(two_wells):
    gds, rec = two_wells
    r = check_isolated_bodies(gds, "two_wells", rec)
    assert r.ok, "\n".join(r.messages)
    assert len(r.found) == 2
    r = check_rings(gds, "two_wells", expected_rings(rec))
    assert r.ok, "\n".join(r.messages)


@pytest.mark.parametrize("array, wrong, well, found", [("M1", "VB", "p-well 1 at", "SH"),
                                                       ("M3", "SH", "p-well 2 at", "VB")])
def test_wrong_body_net_names_its_well_in_either_order(two_wells, array, wrong, well, found):
    gds, rec = two_wells
    rec = copy.deepcopy(rec)
    next(a for a in rec.arrays if a.name == array).nets["A"]["b"] = wrong
    r = check_isolated_bodies(gds, "two_wells", rec)
    assert not r.ok
    assert len(r.messages) == 1, "\n".join(r.messages)
    assert failing(r, well, f"({array})", f"found {found}", f"expected {wrong}"), "\n".join(r.messages)


# COMPOSED CELLS

COMPOSED = ["sh_shielded", "sh_tg_core"]


@pytest.mark.parametrize("cell", COMPOSED)
def test_composed_cell_rings_pass(built, cell):
    rec = spec.load(ROOT / "cells" / f"{cell}.yaml")
    expected = expected_rings(rec)
    assert expected == {"sh_shielded": {"M1": ["ptap", "ntap", "ptap"], "M2": ["ntap", "ptap"]},
                        "sh_tg_core": {"MN": ["ptap"], "MP": ["ntap", "ptap"]}}[cell]
    r = check_rings(built / "gds" / f"{cell}.gds", cell, expected)
    assert r.ok, "\n".join(r.messages)
    assert len(r.found) == sum(len(k) for k in expected.values()), r.found
    assert all("closed, contacted" in f for f in r.found), r.found


def test_sh_shielded_isolated_body_passes(built):
    rec = spec.load(ROOT / "cells" / "sh_shielded.yaml")
    r = check_isolated_bodies(built / "gds" / "sh_shielded.gds", "sh_shielded", rec)
    assert r.ok, "\n".join(r.messages)
    assert len(r.found) == 1 and "(M1)" in r.found[0] and "['SH']" in r.found[0], r.found


def test_sh_shielded_body_read_from_its_own_track(built):
    # the recipe moved to VSS while the layout keeps SH, so the check must read the composed cell's taps
    rec = copy.deepcopy(spec.load(ROOT / "cells" / "sh_shielded.yaml"))
    next(a for a in rec.arrays if a.name == "M1").nets["A"]["b"] = "VSS"
    r = check_isolated_bodies(built / "gds" / "sh_shielded.gds", "sh_shielded", rec)
    assert not r.ok
    assert failing(r, "p-well 1 at", "(M1)", "found SH", "expected VSS"), "\n".join(r.messages)


def test_sh_tg_core_has_no_isolated_well(built):
    # MN sits in the substrate, so no p-well over nBuLay may turn up
    rec = spec.load(ROOT / "cells" / "sh_tg_core.yaml")
    r = check_isolated_bodies(built / "gds" / "sh_tg_core.gds", "sh_tg_core", rec)
    assert r.ok and r.found == [], (r.messages, r.found)
    ly = db.Layout()
    ly.read(str(built / "gds" / "sh_tg_core.gds"))
    assert db.Region(ly.cell("sh_tg_core").begin_shapes_rec(li(ly, "nBuLay"))).is_empty()
