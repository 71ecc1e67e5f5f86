import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from siklet import blocks, kit, route, spec, units
from siklet.arrays import capacitor as tiler
from siklet.checks import capvalue, dummies, kitlvs
from siklet.route import pin
from siklet.sizing import capacitor as sizing

ROOT = Path(__file__).resolve().parents[2]
RECIPE = ROOT / "cells" / "hold_cap.yaml"
CONFIG = "signoff/shielded_sh.toml"
C_H_F = 1e-12


@pytest.fixture(scope="module")
def recipe():
    return spec.load(RECIPE)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """hold_cap built the way make builds it, into a folder of the test's own."""
    out = tmp_path_factory.mktemp("hold_cap")
    r, sp, gds, notes = blocks.build(str(RECIPE), str(out))
    return {"recipe": r, "spice": sp, "gds": gds, "notes": notes["CH"], "out": out}


def _without_units(gds, out, pick):
    """A copy of a built layout with the unit instances that pick(boxes) chooses deleted."""
    ly = db.Layout()
    ly.read(gds)
    arr = ly.cell("hold_cap_CH")
    insts = [i for i in arr.each_inst() if i.cell.name.endswith("_unit")]
    boxes = [i.bbox() for i in insts]
    doomed = pick(boxes)
    assert doomed, "the test picked no unit to delete"
    others = [i.cell_inst.dup() for i in arr.each_inst() if not i.cell.name.endswith("_unit")]
    kept = [i.cell_inst.dup() for i, b in zip(insts, boxes) if b not in doomed]
    arr.clear_insts()
    for ci in others + kept:
        arr.insert(ci)
    ly.write(str(out))
    return str(out)


def _with_pins(ly, b, out):
    """A lone array under a top cell hold_cap with its pins, as blocks.compose draws a lone array."""
    top = ly.create_cell("hold_cap")
    top.insert(db.CellInstArray(b.cell.cell_index(), db.Trans()))
    for p in b.ports:
        if p.edge == "pin":
            pin(top, p.net, p.metal, *p.box)
    ly.write(str(out))
    return str(out)


def _column(side):
    def pick(boxes):
        x = (min if side == "left" else max)(b.left for b in boxes)
        return [b for b in boxes if b.left == x]
    return pick


def _row(side):
    def pick(boxes):
        y = (min if side == "bottom" else max)(b.bottom for b in boxes)
        return [b for b in boxes if b.bottom == y]
    return pick


# SIZING

def test_unit_value_is_the_kit_relation():
    # 6.4 x 6.4 um, 40.96 um^2 x 1.5 fF + 25.6 um x 40 aF = 62.464 fF
    assert sizing.cmim_value(6.4, 6.4) == pytest.approx(62.464e-15, rel=1e-12, abs=0)


def test_unit_value_agrees_with_the_kit_model_in_ngspice(tmp_path):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the model can't be asked, so this fails"
    models = os.path.join(kit.pdk_root(), "libs.tech", "ngspice", "models")
    deck = tmp_path / "cmim_unit.sp"
    deck.write_text("cap_cmim unit value, 6.4 x 6.4 um, typical\n"
                    f".lib {models}/cornerCAP.lib cap_typ\n"
                    f".include {models}/capacitors_mod.lib\n"
                    "X1 H 0 cap_cmim w=6.4u l=6.4u\nV1 H 0 dc 0 ac 1\n"
                    ".control\nac lin 1 1meg 1meg\nlet c_unit_f = -imag(i(v1))/(2*pi*1e6)\n"
                    "echo c_unit_f = $&c_unit_f\n.endc\n.end\n")
    p = subprocess.run([exe, "-b", str(deck)], capture_output=True, text=True, timeout=120)
    m = re.search(r"^c_unit_f = (\S+)", p.stdout, re.M)
    assert m, f"ngspice printed no c_unit_f: {p.stdout[-1500:]}{p.stderr[-1500:]}"
    assert float(m.group(1)) == pytest.approx(sizing.cmim_value(6.4, 6.4), rel=1e-4, abs=0)


def test_unit_side_solves_1pF_over_16_on_the_grid():
    side_um = sizing.unit_side(C_H_F, 16)
    assert side_um == 6.4
    assert abs(kit.snap(side_um) - side_um) < 1e-12


@pytest.mark.parametrize("value, n", [(0.0, 16), (-1e-12, 16), (1e-12, 0), (1e-16, 1), (1e-9, 1)])
def test_unit_side_refuses_what_the_kit_cant_draw(value, n):
    with pytest.raises(ValueError):
        sizing.unit_side(value, n)


@pytest.mark.parametrize("w, l", [(0.0, 6.4), (6.4, 0.0), (0.0, 0.0), (-6.4, 6.4), (6.4, -6.4), (-1.0, -1.0)])
def test_unit_value_refuses_a_side_not_over_zero(w, l):
    with pytest.raises(ValueError, match="both must be > 0"):
        sizing.cmim_value(w, l)


@pytest.mark.parametrize("value_f, side_um", [(62.464e-15, 6.4), (10e-15, 2.53), (100e-15, 8.11), (1e-12, 25.765)])
def test_unit_side_of_one_unit_gives_its_value(value_f, side_um):
    side = sizing.unit_side(value_f, 1)
    assert side == side_um
    # rounding the side to the grid moves the value by at most half a grid step's worth
    half_step_f = sizing.cmim_value(side + kit.GRID / 2, side + kit.GRID / 2) - sizing.cmim_value(side, side)
    assert abs(sizing.cmim_value(side, side) - value_f) <= half_step_f


def test_drawn_value_of_hold_cap_within_2_percent(recipe):
    c_f = sizing.drawn_value(recipe.arrays[0])
    assert abs(c_f / C_H_F - 1) <= 0.02, f"drawn C_H {c_f * 1e15:.2f} fF"


# TILER

def test_one_spice_line_per_unit(built):
    text = Path(built["spice"]).read_text()
    lines = [l for l in text.splitlines() if l.startswith("X")]
    active = [l for l in lines if l.split()[1:3] == ["H", "VSS"]]
    dummy = [l for l in lines if l.split()[1:3] == ["VSS", "VSS"]]
    assert len(active) == 16 and len(dummy) == 20 and len(lines) == 36
    assert all(" cap_cmim w=6.400u l=6.400u" in l and " m=" not in l for l in lines)
    assert ".subckt hold_cap H VSS" in text


def test_notes_and_pitch_keep_the_rules(built):
    n = built["notes"]
    assert (n["rows"], n["columns"], n["dummies"]) == (4, 4, 1)
    assert n["unit_w_um"] == n["unit_l_um"] == 6.4
    for p in (n["pitch_x_um"], n["pitch_y_um"]):
        assert p - n["unit_w_um"] >= kit.RULES["MIM.b"] - 1e-9
        assert p - (n["unit_w_um"] - 0.1) >= kit.RULES["TM1.b"] - 1e-9   # the PCell's plate is 0.05 inside
    assert abs(n["c_drawn_f"]["A"] / C_H_F - 1) <= 0.02


def test_uneven_groups_are_refused(recipe, tmp_path):
    a = spec.parse_array(recipe.path, "arrays[0]",
                         {"name": "CH", "unit": "cap_cmim", "value": "1p", "fingers": 1, "rows": 2, "columns": 2,
                          "pattern": "AB/BA", "dummies": 1, "ring": "none",
                          "nets": {"A": {"top": "H", "bottom": "VSS"}, "B": {"top": "VSS", "bottom": "VSS"},
                                   "dummy": {"top": "VSS", "bottom": "VSS"}}}, ["H", "VSS"])
    with pytest.raises(ValueError, match="not edge-adjacent"):
        tiler.compile(units.new_layout(), a, recipe)


# DUMMIES CHECK

def test_hold_cap_dummies_pass(built):
    r = dummies.check(built["gds"], "H", "VSS", "hold_cap")
    assert r.ok, r.message
    assert (r.active, r.dummies, r.left, r.right, r.bottom, r.top) == (16, 20, 1, 1, 1, 1)


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_one_side_short_by_one_dummy_fails(built, tmp_path, side):
    pick = _column(side) if side in ("left", "right") else _row(side)
    gds = _without_units(built["gds"], tmp_path / f"short_{side}.gds", pick)
    r = dummies.check(gds, "H", "VSS", "hold_cap")
    assert not r.ok
    assert getattr(r, side) == 0 and f"short on the {side}" in r.message, r.message


@pytest.mark.parametrize("side", ["left", "right"])
def test_two_rings_one_side_short_by_one_fails(recipe, tmp_path, side):
    # just past the limit, 2 rings everywhere but 1 on one side
    a = spec.load(RECIPE).arrays[0]
    a.dummies = 2
    ly = units.new_layout()
    b = tiler.compile(ly, a, recipe)
    full = _with_pins(ly, b, tmp_path / "two_rings.gds")
    ok = dummies.check(str(full), "H", "VSS", "hold_cap")
    assert ok.ok and ok.left == ok.right == ok.bottom == ok.top == 2, ok.message
    gds = _without_units(str(full), tmp_path / f"two_short_{side}.gds", _column(side))
    r = dummies.check(gds, "H", "VSS", "hold_cap")
    counts = {"left": 2, "right": 2, "bottom": 2, "top": 2, side: 1}
    assert not r.ok and (r.left, r.right, r.bottom, r.top) == tuple(counts.values()), r.message
    assert "dummy rings unequal" in r.message and f"short on the {side}" in r.message, r.message
    assert ", ".join(f"{k} {v}" for k, v in counts.items()) in r.message, r.message


def test_active_block_with_a_hole_fails(built, tmp_path):
    def pick(boxes):
        xs = sorted({b.left for b in boxes})
        ys = sorted({b.bottom for b in boxes})
        return [b for b in boxes if b.left == xs[2] and b.bottom == ys[2]]
    gds = _without_units(built["gds"], tmp_path / "hole.gds", pick)
    r = dummies.check(gds, "H", "VSS", "hold_cap")
    assert not r.ok and "not full" in r.message, r.message


def test_floating_dummy_top_plates_fail(built, tmp_path):
    # without their TopVia1 ties the dummies' top plates float, on neither H nor VSS
    ly = db.Layout()
    ly.read(built["gds"])
    ly.clear_layer(ly.layer(*kit.LAYERS["TopVia1"]))
    gds = tmp_path / "floating.gds"
    ly.write(str(gds))
    r = dummies.check(str(gds), "H", "VSS", "hold_cap")
    assert not r.ok and "unlabelled net" in r.message, r.message


def test_no_dummies_array_builds_and_fails_the_check(recipe, tmp_path):
    a = spec.load(RECIPE).arrays[0]
    a.dummies = 0
    del a.nets["dummy"]
    ly = units.new_layout()
    b = tiler.compile(ly, a, recipe)
    pins = [p for p in b.ports if p.edge == "pin"]
    assert len(b.devices) == 16 and pins and all(p.box[3] > p.box[1] for p in pins)
    gds = _with_pins(ly, b, tmp_path / "bare.gds")
    r = dummies.check(str(gds), "H", "VSS", "hold_cap")
    assert not r.ok and "no dummy ring" in r.message, r.message


def test_dummies_check_fails_on_bad_input(built, tmp_path):
    # missing file
    assert not dummies.check(str(tmp_path / "nothing.gds")).ok
    # garbled file
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    r = dummies.check(str(junk))
    assert not r.ok and r.message, r.message
    # empty layout
    ly = units.new_layout()
    ly.create_cell("hold_cap")
    empty = tmp_path / "empty.gds"
    ly.write(str(empty))
    assert not dummies.check(str(empty), topcell="hold_cap").ok
    # no MIM
    ly = db.Layout()
    ly.read(built["gds"])
    ly.clear_layer(ly.layer(*kit.LAYERS["MIM"]))
    nomim = tmp_path / "nomim.gds"
    ly.write(str(nomim))
    r = dummies.check(str(nomim), topcell="hold_cap")
    assert not r.ok and "no MIM" in r.message, r.message
    # no H label
    ly = db.Layout()
    ly.read(built["gds"])
    for name in ("TopMetal1.text", "TopMetal2.text"):
        ly.clear_layer(ly.layer(*kit.LAYERS[name]))
    nolabel = tmp_path / "nolabel.gds"
    ly.write(str(nolabel))
    r = dummies.check(str(nolabel), topcell="hold_cap")
    assert not r.ok and "no label H" in r.message, r.message
    # a top cell that is not there
    assert not dummies.check(built["gds"], topcell="nokit_cell").ok


# KIT LVS

def test_kit_lvs_fails_on_a_unit_moved_off_H(built, tmp_path):
    # one active unit moved to VSS in the CDL view only
    cdl = Path(built["out"]) / "cdl" / "hold_cap.cdl"
    text = cdl.read_text()
    bad = tmp_path / "bad.cdl"
    bad.write_text(re.sub(r"^(CCH_r\S+) H VSS", r"\1 VSS VSS", text, count=1, flags=re.M))
    assert bad.read_text() != text
    r = kitlvs.run(built["gds"], str(bad), "hold_cap", str(tmp_path / "lvs_bad"))
    assert not r.ok, "the kit's LVS matched a schematic with 15 units on H"


# EXTRACTED C_H AGAINST THE HAND VALUE (DR10)

def test_extracted_c_h_against_hand(recipe, built, tmp_path):
    exe = shutil.which("signoff")
    assert exe, "signoff is not on PATH: the extraction can't run, so this fails"
    assert (ROOT / CONFIG).is_file(), f"{CONFIG} is missing: the extraction can't run, so this fails"

    # signoff extract reads only the config, the limits file it includes, and the config's build/gds and
    # build/spice from its working folder. It needs no git checkout, so a bare copy under tmp_path will do.
    project = tmp_path / "project"
    (project / "signoff").mkdir(parents=True)
    for toml in (ROOT / "signoff").glob("*.toml"):
        shutil.copy(toml, project / "signoff")
    for kind in ("gds", "spice"):
        shutil.copytree(Path(built["out"]) / kind, project / "build" / kind)
    out = project / "build" / "extracted" / "hold_cap.spice"

    p = subprocess.run([exe, "extract", CONFIG, "hold_cap"], cwd=project, capture_output=True, text=True,
                       timeout=900)
    assert p.returncode == 0 and out.is_file(), f"signoff extract failed: {p.stdout[-2000:]}{p.stderr[-2000:]}"
    a = recipe.arrays[0]
    w, l = sizing.unit_size(a)
    # 16 x (40.96 um^2 x 1.5 fF/um^2 + 25.6 um x 40 aF/um) = 999.424 fF
    assert capvalue.hand_value(16, 6.4, 6.4) == pytest.approx(999.424e-15, rel=1e-9, abs=0)
    r = capvalue.check(str(out), sizing.group_units(a), w, l, "H", "VSS")
    assert r.ok, r.message
    ex = capvalue.parse_extracted(str(out))
    assert len(ex.units) == 16 and ex.reversed_units == 0, r.message


# CAPVALUE PARSER AND LIMITS

HAND_F = 16 * 62.464e-15


@pytest.mark.parametrize("ratio, ok", [(1.0, True), (1.0999, True), (1.1001, False), (0.9001, True),
                                       (0.8999, False), (2.0, False), (0.5, False)])
def test_compare_limits(ratio, ok):
    assert capvalue.compare(HAND_F * ratio, HAND_F).ok is ok


def test_compare_refuses_a_hand_value_of_zero():
    assert not capvalue.compare(1e-12, 0.0).ok


def _netlist(tmp_path, body, name="x.spice"):
    p = tmp_path / name
    p.write_text("* test netlist\n.subckt hold_cap H VSS\n" + body + ".ends hold_cap\n")
    return str(p)


UNIT = "X{k} H VSS cap_cmim l=6.4u w=6.4u\n"


def test_check_passes_16_units_and_a_parasitic(tmp_path):
    body = "".join(UNIT.format(k=k) for k in range(16)) + "Cw0 H VSS 2.78e-14\nCw1 H sub 1.4e-16\n"
    r = capvalue.check(_netlist(tmp_path, body), 16, 6.4, 6.4)
    assert r.ok and r.ratio == pytest.approx((HAND_F + 27.8e-15) / HAND_F), r.message


def test_check_fails_a_doubled_capacitor(tmp_path):
    # every unit extracted twice, as the kit's reports say Magic once did
    body = "".join(UNIT.format(k=k) for k in range(32))
    r = capvalue.check(_netlist(tmp_path, body), 16, 6.4, 6.4)
    assert not r.ok and r.ratio == pytest.approx(2.0), r.message


def test_check_reads_continuation_lines_and_suffixes(tmp_path):
    body = "".join(f"X{k} H VSS cap_cmim\n+ l=6400n w=0.0064m\n" for k in range(16)) + "C1 VSS H 1f\n"
    r = capvalue.check(_netlist(tmp_path, body), 16, 6.4, 6.4)
    assert r.ok and r.c_extracted_f == pytest.approx(HAND_F + 1e-15, rel=1e-6, abs=0), r.message


@pytest.mark.parametrize("bad", ["Cw0 H VSS twelve\n", "X99 H VSS cap_cmim l=6.4u w=abc\n",
                                 "X99 H VSS cap_cmim l=6.4u\n", "X99 H VSS cap_cmim l=6.4u w=6.4u m=2\n",
                                 "X99 H VSS VSS cap_cmim l=6.4u w=6.4u\n", "Cw0 H\n", "4 H VSS 1f\n",
                                 "X99 H VSS cap_cmim l= w=6.4u\n"])
def test_check_fails_an_unparsable_line(tmp_path, bad):
    body = "".join(UNIT.format(k=k) for k in range(16)) + bad
    r = capvalue.check(_netlist(tmp_path, body), 16, 6.4, 6.4)
    assert not r.ok and "can't be read" in r.message, r.message


def test_check_fails_a_missing_or_empty_netlist(tmp_path):
    assert not capvalue.check(str(tmp_path / "none.spice"), 16, 6.4, 6.4).ok
    r = capvalue.check(_netlist(tmp_path, "R1 H VSS 1k\n"), 16, 6.4, 6.4)
    assert not r.ok and "no cap_cmim" in r.message, r.message


# H EXIT ON TOPMETAL2

def _nets_of(gds, layer):
    """Net label of every polygon of `layer` in hold_cap, from the top plate's path up to TopMetal2."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("hold_cap")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    stack = ["MIM", "Vmim", "TopMetal1", "TopVia2", "TopMetal2"]
    regions = {n: l2n.make_layer(ly.layer(*kit.LAYERS[n]), n) for n in stack + ["Metal5", "TopVia1"]}
    for r in regions.values():
        l2n.connect(r)
    for a, b in zip(stack, stack[1:]):
        l2n.connect(regions[a], regions[b])
    l2n.connect(regions["Metal5"], regions["TopVia1"])
    l2n.connect(regions["TopVia1"], regions["TopMetal1"])
    for metal in ("TopMetal1", "TopMetal2", "Metal5"):
        l2n.connect(regions[metal], l2n.make_text_layer(ly.layer(*kit.LAYERS[metal + ".text"]), metal + "_text"))
    l2n.extract_netlist()
    polys = db.Region(top.begin_shapes_rec(ly.layer(*kit.LAYERS[layer]))).merged()
    out = []
    for p in polys.each():
        probe = next(db.Region(p).decompose_trapezoids_to_region().each()).bbox().center()
        net = l2n.probe_net(regions[layer], probe)
        out.append((p.bbox(), net.name if net is not None else None))
    return ly, top, out


def test_h_pin_reaches_the_cell_edge_on_topmetal2(built):
    ly, top, stripes = _nets_of(built["gds"], "TopMetal2")
    edge = top.bbox()
    assert len(stripes) == 4 and {net for _, net in stripes} == {"H"}, stripes
    # each stripe spans the cell, so H reaches the top and the bottom edge in every active column
    assert all(b.bottom == edge.bottom and b.top == edge.top for b, _ in stripes), stripes
    pins = db.Region(top.begin_shapes_rec(ly.layer(*kit.LAYERS["TopMetal2.pin"])))
    texts = [s for s in top.shapes(ly.layer(*kit.LAYERS["TopMetal2.text"])).each() if s.is_text()]
    assert [t.text_string for t in texts] == ["H"]
    holding = [p for p in pins.each() if p.bbox().contains(texts[0].text_pos)]
    assert len(holding) == 1 and holding[0].bbox().top == edge.top, holding


def test_topmetal2_stripes_keep_the_array_symmetric(built):
    _, top, stripes = _nets_of(built["gds"], "TopMetal2")
    centre = top.bbox().center().x
    lefts = sorted(centre - b.center().x for b, _ in stripes)
    assert lefts == sorted(-x for x in lefts), lefts
    ly = db.Layout()
    ly.read(built["gds"])
    vias = db.Region(ly.cell("hold_cap").begin_shapes_rec(ly.layer(*kit.LAYERS["TopVia2"])))
    assert vias.count() == 16 * tiler.TV2_PER_SIDE ** 2


def test_h_label_on_topmetal2_alone_names_the_active_units(built, tmp_path):
    # no H text on any other layer, so the check must read TopMetal2's
    ly = db.Layout()
    ly.read(built["gds"])
    for name in ("TopMetal1.text", "Metal5.text"):
        shapes = ly.cell("hold_cap").shapes(ly.layer(*kit.LAYERS[name]))
        assert not [s for s in shapes.each() if s.is_text() and s.text_string == "H"]
    r = dummies.check(built["gds"], "H", "VSS", "hold_cap")
    assert r.ok and r.active == 16, r.message
    moved = tmp_path / "h_on_tm2_drawing.gds"
    texts = ly.cell("hold_cap").shapes(ly.layer(*kit.LAYERS["TopMetal2.text"]))
    label = [s for s in texts.each() if s.is_text()][0].text
    texts.clear()
    ly.cell("hold_cap").shapes(ly.layer(*kit.LAYERS["TopMetal2"])).insert(label)
    ly.write(str(moved))
    r = dummies.check(str(moved), "H", "VSS", "hold_cap")
    assert not r.ok and "no label H" in r.message, r.message


def test_a_column_of_two_top_nets_is_refused(recipe):
    a = spec.parse_array(recipe.path, "arrays[0]",
                         {"name": "CH", "unit": "cap_cmim", "value": "1p", "fingers": 1, "rows": 2, "columns": 2,
                          "pattern": "AA/BB", "dummies": 1, "ring": "none",
                          "nets": {"A": {"top": "H", "bottom": "VSS"}, "B": {"top": "X", "bottom": "VSS"},
                                   "dummy": {"top": "VSS", "bottom": "VSS"}}}, ["H", "X", "VSS"])
    with pytest.raises(ValueError, match=r"column 1 holds top plates on \['H', 'X'\]"):
        tiler.compile(units.new_layout(), a, recipe)


def test_exit_vias_shrink_with_the_plate():
    # 6.3 um plate, two TopVia2 a side, stripe 2 x 0.9 + 1.06 + 2 x 0.5 = 3.86 um
    assert tiler.exit_vias(6.3) == (2, 3.86)
    # 2.5 um plate, one via, the stripe at TM2.a
    assert tiler.exit_vias(2.5) == (1, kit.RULES["TM2.a"])
    assert tiler.exit_vias(1.9) == (1, kit.RULES["TM2.a"])
    with pytest.raises(ValueError, match="holds no TopVia2"):
        tiler.exit_vias(1.895)


# EDGE STUBS FOR A COMPOSED CELL

COMPOSED = ["sh_shielded", "sh_tg_core"]


@pytest.fixture(scope="module")
def composed(tmp_path_factory):
    """The composed cells that hold the hold_cap array, built into a folder of the test's own."""
    out = tmp_path_factory.mktemp("composed")
    return {cell: blocks.build(str(ROOT / "cells" / f"{cell}.yaml"), str(out))[2] for cell in COMPOSED}


def test_tiler_offers_edge_stubs_per_net(recipe, built):
    ly = units.new_layout()
    b = tiler.compile(ly, spec.load(RECIPE).arrays[0], recipe)
    bb = b.cell.dbbox()
    h = [p for p in b.ports if p.net == "H" and p.edge == "bottom"]
    vss = [p for p in b.ports if p.net == "VSS" and p.edge == "bottom"]

    # one TopMetal2 stub per active column, the stripes' own x and width
    _, _, stripes = _nets_of(built["gds"], "TopMetal2")
    assert sorted(p.x for p in h) == sorted(round(s.center().x * kit.DBU, 3) for s, _ in stripes)
    assert {(p.metal, p.w) for p in h} == {("TopMetal2", 3.86)}

    # The dummy tabs reach the array's edge, so channel pads keep TM1.b off it. The Metal5 plate
    # stops 0.32 um inside the edge, past M5.b.
    assert all(p.clear == {"TopMetal1": kit.RULES["TM1.b"], "Metal5": 0.0} for p in h + vss), h + vss

    # VSS climbs from Metal4 onto the Metal5 margin below the bottom row, in the two outer column gaps
    assert len(vss) == 2 and {(p.metal, p.onto) for p in vss} == {("Metal4", "Metal5")}
    assert vss[0].x + vss[1].x == pytest.approx(bb.left + bb.right, abs=kit.GRID)
    box = next(p.box for p in b.ports if p.net == "VSS" and p.edge == "pin")
    assert all(box[1] < p.land < box[3] for p in vss), (box, vss)
    mims = db.Region(b.cell.begin_shapes_rec(ly.layer(*kit.LAYERS["MIM"])))
    ties = db.Region(b.cell.begin_shapes_rec(ly.layer(*kit.LAYERS["TopVia1"])))
    x1, y1, x2, y2 = route.stack_pads("Metal4", "Metal5")["Metal5"]
    for p in vss:
        pad = db.Region(db.DBox(p.x + x1, p.land + y1, p.x + x2, p.land + y2).to_itype(kit.DBU))
        assert pad.interacting(mims).is_empty() and pad.interacting(ties).is_empty(), p


@pytest.mark.parametrize("cell", COMPOSED)
def test_composed_cell_dummies_pass(composed, cell):
    gds = composed[cell]
    r = dummies.check(gds, "H", "VSS", cell)
    assert r.ok, r.message
    assert (r.active, r.dummies, r.left, r.right, r.bottom, r.top) == (16, 20, 1, 1, 1, 1)


@pytest.mark.parametrize("via", ["Via3", "Via4"])
@pytest.mark.parametrize("cell", COMPOSED)
def test_composed_cell_dummies_need_the_path_to_the_metal3_label(composed, cell, via, tmp_path):
    # the labels sit on the Metal3 tracks only, so without the via the plates are on unlabelled nets
    ly = db.Layout()
    ly.read(composed[cell])
    for name in ("TopMetal1.text", "TopMetal2.text", "Metal5.text"):
        assert db.Region(ly.cell(cell).begin_shapes_rec(ly.layer(*kit.LAYERS[name]))).is_empty()
    ly.clear_layer(ly.layer(*kit.LAYERS[via]))
    gds = tmp_path / f"{cell}_no_{via}.gds"
    ly.write(str(gds))
    r = dummies.check(str(gds), "H", "VSS", cell)
    assert not r.ok and "top plate on an unlabelled net" in r.message, r.message


@pytest.mark.parametrize("cell", COMPOSED)
def test_channel_pads_keep_off_the_tabs_and_the_plate(composed, cell):
    ly = db.Layout()
    ly.read(composed[cell])
    top = ly.cell(cell)
    arr = next(i for i in top.each_inst() if i.cell.name == f"{cell}_CH")
    inside, outside = {}, {}
    for name in ("TopMetal1", "Metal5"):
        li = ly.layer(*kit.LAYERS[name])
        inside[name] = db.Region(arr.cell.begin_shapes_rec(li)).transformed(arr.cplx_trans)
        # the VSS stubs' Metal5 pads inside the array land on the plate by design
        outside[name] = db.Region(top.shapes(li)).not_interacting(db.Region(arr.bbox()))
    # four exit stacks, one per active column, each with a TopMetal1 and a Metal5 pad
    assert outside["TopMetal1"].count() == 4 and outside["Metal5"].count() == 4
    rules = {"TopMetal1": kit.RULES["TM1.b"], "Metal5": kit.RULES["M5.b"]}
    for name, space in rules.items():
        near = outside[name].separation_check(inside[name], int(round(space / kit.DBU)))
        assert near.is_empty(), f"{name} pads under {space} um from the array's own {name}"
        assert (outside[name] & inside[name]).is_empty()


