import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from siklet import kit, spec
from siklet.checks import rings
from siklet.sizing import bias as bias_sizing
from siklet.sizing import resistor as sizing

from conftest import ROOT, build_recipe, refused

CELLS = ["bias_r", "rpair"]
CONFIG = "signoff/shielded_sh.toml"


def recipe(cell):
    return yaml.safe_load((ROOT / "cells" / f"{cell}.yaml").read_text())


# KIT VALUES
def test_kit_sheet_and_head_resistance():
    # cornerRES.lib and the rppd model, as the kit ships them
    assert sizing.sheet_ohms("typ") == 260.0
    assert sizing.sheet_ohms("bcs") < sizing.sheet_ohms("typ") < sizing.sheet_ohms("wcs")
    assert sizing.head_ohm_m() == pytest.approx(35e-6)


def test_unit_resistance_against_the_kit_netlist():
    # The kit's own IO cells netlist a 20/1 um rppd as 5.239 kohm: 260 x 20 / 1.006 + 2 x 35 = 5239.
    assert sizing.unit_ohms(1.0, 20.0) == pytest.approx(5239.0, abs=1.0)
    assert sizing.unit_length(5239.0, 1.0) == pytest.approx(20.0)


def test_unit_length_under_the_heads_fails():
    with pytest.raises(ValueError, match="under the two heads"):
        sizing.unit_length(60.0, 1.0)


def test_missing_kit_file_fails(monkeypatch, tmp_path):
    (tmp_path / kit.KIT).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sizing.KitParameterError, match="cornerRES.lib"):
        sizing.sheet_ohms()


# BIAS RESISTOR
def test_bias_recipe_is_what_the_decisions_give():
    run = subprocess.run([sys.executable, "-m", "siklet.sizing.bias", "--check"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


def test_bias_resistance_by_hand():
    # gm = 2 (1 - 1/sqrt(K)) / R with K = 4 gives R = 1 / gm. M1 is 2/2 um at 1 uA, tt, 27 C, and
    # gm/ID of about 18 /V there (moderate inversion) puts gm near 18 uS and R near 55 kohm.
    b = bias_sizing.load()
    gm = bias_sizing.gm_of_m1(b)
    assert 10 <= gm / b.current <= 30, gm
    assert bias_sizing.resistance(b, gm) == pytest.approx(1 / gm)


def test_unit_count_around_one_unit():
    b = bias_sizing.load()
    one = sizing.unit_ohms(b.res_w, b.res_max_l)
    assert bias_sizing.unit_count(b, one * 0.99) == 1
    assert bias_sizing.unit_count(b, one) == 1
    assert bias_sizing.unit_count(b, one * 1.01) == 2
    assert bias_sizing.unit_count(b, 2 * one) == 2
    assert bias_sizing.unit_count(b, 2 * one * 1.01) == 3


def test_beta_multiplier_runs_near_its_current(tmp_path):
    # A second simulation: the cell itself, M2 four times M1, a 1:1 pmos mirror and the sized R,
    # must settle near 1 uA. Square law and moderate inversion differ, so 30 % is allowed, which
    # still catches a factor of 2.
    b = bias_sizing.load()
    r = bias_sizing.resistance(b, bias_sizing.gm_of_m1(b))
    run = tmp_path / "beta"
    run.mkdir()
    shutil.copy(os.path.join(kit.pdk_root(), "libs.tech", "ngspice", ".spiceinit"), run / ".spiceinit")
    (run / "beta.sp").write_text(
        "beta multiplier at tt, 27 C\n.lib cornerMOSlv.lib mos_tt\n.temp 27\nVdd vdd 0 1.2\n"
        f"XM1 a a 0 0 sg13_lv_nmos w={b.nmos_w}u l={b.nmos_l}u\n"
        + "".join(f"XM2_{k} b a s 0 sg13_lv_nmos w={b.nmos_w}u l={b.nmos_l}u\n" for k in range(int(b.ratio)))
        + f"Rs s 0 {r}\nXP1 a b vdd vdd sg13_lv_pmos w=4u l=2u\nXP2 b b vdd vdd sg13_lv_pmos w=4u l=2u\n"
        ".nodeset v(a)=0.3 v(b)=0.8\n.control\nset num_threads=1\nop\nlet i_ua = v(s) / "
        f"{r} * 1e6\necho i_ua = $&i_ua\n.endc\n.end\n")
    p = subprocess.run(["ngspice", "-b", "beta.sp"], cwd=run, capture_output=True, text=True,
                       env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    found = re.findall(r"^i_ua = (\S+)$", p.stdout, re.M)
    assert p.returncode == 0 and len(found) == 1, p.stdout[-1500:] + p.stderr[-500:]
    assert float(found[0]) == pytest.approx(b.current * 1e6, rel=0.30), found


# EXTRACTED RESISTANCE
def project_copy(source, tree, skip=()):
    """What signoff sim needs to build and run a bench, copied from source to tree: siklet/, cells/,
    benches/, and the sign-off configuration with its includes."""
    # A temporary folder may lie inside the checkout, and copying it would copy the copy into itself.
    avoid = {Path(folder).resolve() for folder in (tree, *skip)}

    def ignore(folder, names):
        return {name for name in names if name == "__pycache__" or (Path(folder) / name).resolve() in avoid}

    for part in ("siklet", "cells", "benches"):
        shutil.copytree(source / part, tree / part, ignore=ignore)
    included = tomllib.loads((source / CONFIG).read_text()).get("include", [])
    for name in [CONFIG, *([included] if isinstance(included, str) else included)]:
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, tree / name)


@pytest.mark.parametrize("inside", [".", "benches"])
@pytest.mark.parametrize("skipped", [True, False])
def test_project_copy_never_copies_into_itself(tmp_path, inside, skipped):
    checkout = tmp_path / "checkout"
    project_copy(ROOT, checkout)
    base = checkout / inside / "pytest-of-siklet"
    tree = base / "rstring0" / "copied-tree"
    base.mkdir()
    (base / "stray.txt").write_text("left by another test\n")

    project_copy(checkout, tree, skip=[base] if skipped else [])
    copied = [path.relative_to(tree) for path in tree.rglob("*")]
    assert not [path for path in copied if "copied-tree" in path.parts], copied
    if skipped:
        assert not [path for path in copied if "pytest-of-siklet" in path.parts], copied
    for needed in (CONFIG, "signoff/shielded_sh.limits.toml", "signoff/sim_options.toml", "benches/rstring.sp",
                   "benches/post.py", "cells/bias_r.yaml", "cells/rpair.yaml", "siklet/__main__.py"):
        assert (tree / needed).is_file(), needed


@pytest.fixture(scope="module")
def rstring(tmp_path_factory):
    """signoff sim of the rstring bench at tt on the Magic-extracted cells, in a copy of the project."""
    tree = tmp_path_factory.mktemp("rstring") / "tree"
    project_copy(ROOT, tree, skip=[tmp_path_factory.getbasetemp()])
    run = subprocess.run([sys.executable, "-m", "siklet", "build", "--out", "build", "cells/bias_r.yaml",
                          "cells/rpair.yaml"], cwd=tree, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    sim = subprocess.run(["signoff", "sim", CONFIG, "rstring", "--corner", "tt"], cwd=tree,
                         capture_output=True, text=True, timeout=600)
    line = next((x for x in sim.stdout.splitlines() if x.startswith("rstring tt:")), None)
    assert sim.returncode == 0 and line, sim.stdout[-2000:] + sim.stderr[-2000:]
    assert "Extracted netlists" in sim.stdout
    return {k: float(v) for k, v in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


def test_bias_string_against_squares_and_heads(rstring):
    # By hand: the recipe asks 55.165 kohm of six 1 um units, 9194 ohm each. Less two 35 ohm heads
    # that is 9124 ohm of body, 35.30 um at 260 ohm per square over the model's 1.006 um width.
    # Six such units: 6 x (260 x 35.30 / 1.006 + 70) = 55.16 kohm.
    r = spec.load(ROOT / "cells" / "bias_r.yaml").arrays[0]
    n = sum(row.count("A") for row in r.pattern)
    assert (n, r.w) == (6, 1.0)
    assert sizing.unit_length(r.value / n, r.w) == pytest.approx(35.30, abs=0.01)
    assert rstring["r_bias_kohm"] == pytest.approx(6 * (260.0 * 35.30 / 1.006 + 70.0) / 1e3, rel=0.10), rstring


def test_pair_strings_by_hand_and_equal(rstring):
    # Two 1/10 um units each: 2 x (260 x 10 / 1.006 + 70) = 5309 ohm.
    hand = 2 * (260.0 * 10.0 / 1.006 + 70.0) / 1e3
    assert rstring["r_pair_a_kohm"] == pytest.approx(hand, rel=0.10)
    assert rstring["r_pair_a_kohm"] == pytest.approx(rstring["r_pair_b_kohm"], rel=1e-6)


# LAYOUT
@pytest.mark.parametrize("cell", CELLS)
def test_dummies_equal_on_every_side(built, cell):
    ly = db.Layout()
    ly.read(str(built / "gds" / f"{cell}.gds"))
    top = ly.top_cell()
    a = spec.load(ROOT / "cells" / f"{cell}.yaml").arrays[0]
    body = db.Region(top.begin_shapes_rec(ly.layer(128, 0))).merged()    # PolyRes, one per unit
    boxes = sorted(p.bbox() for p in body.each())
    assert len(boxes) == (a.rows + 2 * a.dummies) * (a.columns + 2 * a.dummies)
    # units whose heads join the string nets lie in the middle row, between dummy columns
    xs = sorted({b.center().x for b in boxes})
    ys = sorted({b.center().y for b in boxes})
    assert len(xs) == a.columns + 2 * a.dummies and len(ys) == 1 + 2 * a.dummies
    assert len({b - c for c, b in zip(xs, xs[1:])}) == 1
    assert len({b - c for c, b in zip(ys, ys[1:])}) <= 1


@pytest.mark.parametrize("cell", CELLS)
def test_guard_ring_closed_and_contacted(built, cell):
    # The rings check walks out from gates; an rppd array has none, so its one ring is found around
    # the resistor bodies and given the same Cont and Metal1 tests.
    ly, top = rings.read_cell(built / "gds" / f"{cell}.gds", cell)
    activ, psd, nwell = (rings.region(ly, top, n) for n in ("Activ", "pSD", "NWell"))
    # The dummies' Metal1 bars join the ring's, so the Metal1 is asked to close around one body only.
    bodies = sorted(db.Region(top.begin_shapes_rec(ly.layer(128, 0))).merged().each(),    # PolyRes
                    key=lambda p: (p.bbox().center().y, p.bbox().center().x))
    body = bodies[len(bodies) // 2].bbox()
    around = [p for p in ((activ & psd) - nwell).merged().each() if rings.hole_holding(p, body)]
    assert len(around) == 1, f"{len(around)} ptap rings around the strings"
    hole = rings.hole_holding(around[0], body)
    m1 = rings.region(ly, top, "Metal1")
    m1_closed = db.Region([p for p in m1.each() if rings.hole_holding(p, body) is not None])
    faults, _ = rings.contact_faults(around[0], hole, rings.region(ly, top, "Cont"), m1, m1_closed,
                                     int(round(rings.CONT_GAP_MAX_UM / kit.DBU)))
    assert not faults, faults


# BAD DESCRIPTIONS
@pytest.mark.parametrize("columns", [0, -1])
def test_zero_or_negative_units(tmp_path, columns):
    d = recipe("rpair")
    d["arrays"][0]["columns"] = columns
    refused(tmp_path, d, "arrays[0].columns", "is under 1")


# 10 ohm is less than the heads of one unit; 10 Mohm over six 1 um units needs 6.4 mm each.
@pytest.mark.parametrize("value, words", [("10", "under the two heads"), ("10000k", "would each be")])
def test_target_that_no_unit_reaches(tmp_path, value, words):
    d = recipe("bias_r")
    d["arrays"][0]["value"] = value
    refused(tmp_path, d, "arrays[0].value", "out of reach", words)


def test_value_and_length_together(tmp_path):
    d = recipe("bias_r")
    d["arrays"][0]["l"] = 10.0
    refused(tmp_path, d, "arrays[0].l", "l or value")


@pytest.mark.parametrize("pattern", ["AABB", "ABAB", "AB"])
def test_pattern_that_cannot_be_centred(tmp_path, pattern):
    d = recipe("rpair")
    d["arrays"][0].update(pattern=pattern, columns=len(pattern))
    refused(tmp_path, d, "arrays[0].pattern", "can't be centred")


def test_strings_in_two_rows(tmp_path):
    d = recipe("rpair")
    d["arrays"][0].update(pattern="AB/BA", columns=2, rows=2)
    refused(tmp_path, d, "RP.rows", "one row")


def test_dummies_off_the_ring(tmp_path):
    d = recipe("rpair")
    d["arrays"][0]["nets"]["dummy"] = {"p": "RA1", "n": "VSS"}
    refused(tmp_path, d, "RP.nets.dummy", "another net than the ring")


# BIAS DECISIONS
def bias_file(tmp_path, edit):
    data = yaml.safe_load(bias_sizing.DEFAULT.read_text())
    edit(data)
    path = tmp_path / "bias.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


@pytest.mark.parametrize("edit, key", [
    (lambda d: d.pop("ratio"), "ratio"),
    (lambda d: d.update(spare=1), "spare"),
    (lambda d: d.update(current="101u"), "current"),       # just past 100 uA
    (lambda d: d.update(current=".nan"), "current"),
    (lambda d: d["nmos"].update(l=0.125), "nmos.l"),       # one grid step under the kit's minimum
    (lambda d: d["resistor"].update(dummies=5), "resistor.dummies"),
])
def test_bad_bias_decisions(tmp_path, edit, key):
    path = bias_file(tmp_path, edit)
    with pytest.raises(bias_sizing.DecisionError) as e:
        bias_sizing.load(path)
    assert str(path) in str(e.value) and key in str(e.value)


def test_bias_decisions_at_the_bounds(tmp_path):
    path = bias_file(tmp_path, lambda d: (d.update(current="100u"), d["nmos"].update(l=0.13)))
    b = bias_sizing.load(path)
    assert (b.current, b.nmos_l) == (pytest.approx(100e-6), 0.13)


def test_missing_bias_decisions(tmp_path):
    with pytest.raises(bias_sizing.DecisionError, match="can't be read"):
        bias_sizing.load(tmp_path / "bias.yaml")
