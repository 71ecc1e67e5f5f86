import klayout.db as db
import pytest
import yaml

from siklet import kit, spec
from siklet.checks import kitlvs
from siklet.checks.rings import check_rings, expected_rings
from siklet.checks.wells import check_isolated_bodies

from conftest import ROOT, build_recipe, refused
from test_kit_drc import kit_drc

NEW_CELLS = ["pair_n", "pair_p", "mirror_p"]


def recipe(cell):
    return yaml.safe_load((ROOT / "cells" / f"{cell}.yaml").read_text())


def layer(ly, name):
    return ly.layer(*kit.LAYERS[name])


# EMITTED CELLS
@pytest.mark.parametrize("cell", NEW_CELLS)
def test_netlist_has_one_line_per_unit_and_no_m(built, cell):
    r = spec.load(ROOT / "cells" / f"{cell}.yaml")
    a = r.arrays[0]
    lines = [x for x in (built / "spice" / f"{cell}.spice").read_text().splitlines() if x.startswith("X")]
    slots = (a.rows + 2 * a.dummies) * (a.columns + 2 * a.dummies)
    assert len(lines) == slots
    assert not any(" m=" in x for x in lines)
    for g in a.groups():
        units = sum(row.count(g) for row in a.pattern)
        assert sum(x.startswith(f"X{a.name}_{g}") for x in lines) == units
    assert sum(x.startswith(f"X{a.name}_D") for x in lines) == slots - a.rows * a.columns
    assert all(f"ng={a.fingers}" in x and f"w={a.w:g}u" in x for x in lines)


@pytest.mark.parametrize("cell", NEW_CELLS)
def test_gates_on_one_pitch_in_one_direction(built, cell):
    ly = db.Layout()
    ly.read(str(built / "gds" / f"{cell}.gds"))
    top = ly.top_cell()
    gates = (db.Region(top.begin_shapes_rec(layer(ly, "GatPoly"))) & db.Region(top.begin_shapes_rec(
        layer(ly, "Activ")))).merged()
    boxes = [p.bbox() for p in gates.each()]
    assert boxes and all(p.is_box() for p in gates.each())
    # one gate size, and every unit placed unrotated and unmirrored
    assert len({(b.width(), b.height()) for b in boxes}) == 1
    a = spec.load(ROOT / "cells" / f"{cell}.yaml").arrays[0]
    placed = [i.trans for i in ly.cell(a.name).each_inst() if i.cell.name == f"{a.name}_unit"]
    assert len(placed) == (a.rows + 2 * a.dummies) * (a.columns + 2 * a.dummies)
    assert all(t.rot == 0 and not t.is_mirror() for t in placed)
    # unit rows share one set of x positions, each row on one pitch
    xs = sorted({b.left for b in boxes})
    ys = sorted({b.bottom for b in boxes})
    rows = {y: sorted(b.left for b in boxes if b.bottom == y) for y in ys}
    assert all(r == xs for r in rows.values())
    units = [x for k, x in enumerate(xs) if k % a.fingers == 0]
    steps = {b - a_ for a_, b in zip(units, units[1:])}
    assert len(steps) == 1, steps
    assert len(ys) == a.rows + 2 * a.dummies
    assert len({b - a_ for a_, b in zip(ys, ys[1:])}) <= 1


@pytest.mark.parametrize("cell", NEW_CELLS)
def test_rings_closed_and_contacted(built, cell):
    r = spec.load(ROOT / "cells" / f"{cell}.yaml")
    result = check_rings(built / "gds" / f"{cell}.gds", cell, expected_rings(r))
    assert result.ok, "\n".join(result.messages)
    assert result.found


# A 1:4 MIRROR AND AN ISOLATED PAIR, BUILT HERE
def test_mirror_one_to_four_builds_and_passes_the_kit_decks(tmp_path):
    d = recipe("mirror_p")
    a = d["arrays"][0]
    d["cell"] = "mirror_1to4"
    a.update(columns=5, pattern="BBABB")
    a["nets"] = {"A": {"d": "G", "g": "G", "s": "VDD", "b": "VDD"}, "B": {"d": "D1", "g": "G", "s": "VDD", "b": "VDD"},
                 "dummy": a["nets"]["dummy"]}
    d["pins"] = ["G", "D1", "VDD", "VSS"]
    run, _, out = build_recipe(tmp_path, d)
    assert run.returncode == 0, run.stderr
    lines = (out / "spice" / "mirror_1to4.spice").read_text()
    assert lines.count("XMM_A") == 1 and lines.count("XMM_B") == 4
    fired, status, log = kit_drc(out / "gds" / "mirror_1to4.gds", "mirror_1to4", tmp_path / "drc")
    assert not fired and status == 0, (fired, log)
    r = kitlvs.run(str(out / "gds" / "mirror_1to4.gds"), str(out / "cdl" / "mirror_1to4.cdl"), "mirror_1to4",
                   str(tmp_path / "lvs"))
    assert r.ok, f"{r.status}: {r.mismatches}"


def test_isolated_pair_has_its_body_on_the_named_net(tmp_path):
    d = recipe("pair_n")
    d["cell"] = "pair_iso"
    d["pins"] = ["DA", "DB", "GA", "GB", "S", "SB", "VDD", "VSS"]
    a = d["arrays"][0]
    a.update(well="isolated", iso_net="VDD")
    for g in a["nets"].values():
        g["b"] = "SB"
    a["nets"]["dummy"] = {"d": "SB", "g": "SB", "s": "SB", "b": "SB"}
    run, path, out = build_recipe(tmp_path, d)
    assert run.returncode == 0, run.stderr
    r = spec.load(path)
    assert expected_rings(r) == {"MN": ["ptap", "ntap", "ptap"]}
    rings = check_rings(out / "gds" / "pair_iso.gds", "pair_iso", expected_rings(r))
    assert rings.ok, "\n".join(rings.messages)
    wells = check_isolated_bodies(out / "gds" / "pair_iso.gds", "pair_iso", r)
    assert wells.ok, "\n".join(wells.messages)
    fired, status, log = kit_drc(out / "gds" / "pair_iso.gds", "pair_iso", tmp_path / "drc")
    assert not fired and status == 0, (fired, log)


# BAD DESCRIPTIONS
def test_pattern_letter_with_no_device(tmp_path):
    d = recipe("mirror_p")
    del d["arrays"][0]["nets"]["C"]
    refused(tmp_path, d, "arrays[0].nets.C", "is missing")


def test_device_with_no_pattern_letter(tmp_path):
    d = recipe("pair_p")
    d["arrays"][0]["nets"]["C"] = dict(d["arrays"][0]["nets"]["A"])
    refused(tmp_path, d, "arrays[0].nets.C", "is not a known key")


# AABB and AB put A left of B; ABAB leaves half a pitch between the groups, so a gradient along x
# still parts them. All three are refused.
@pytest.mark.parametrize("pattern, columns, rows", [("AABB", 4, 1), ("ABAB", 4, 1), ("AB", 2, 1),
                                                   ("AB/AB", 2, 2), ("AABB/BBAA/AABB", 4, 3)])
def test_pattern_that_cannot_be_centred(tmp_path, pattern, columns, rows):
    d = recipe("pair_n")
    d["arrays"][0].update(pattern=pattern, columns=columns, rows=rows)
    refused(tmp_path, d, "arrays[0].pattern", "can't be centred")


@pytest.mark.parametrize("pattern, columns, rows", [("ABBA", 4, 1), ("AB/BA", 2, 2), ("ABBA/BAAB", 4, 2)])
def test_centred_patterns_load(tmp_path, pattern, columns, rows):
    d = recipe("pair_n")
    d["arrays"][0].update(pattern=pattern, columns=columns, rows=rows)
    path = tmp_path / "pair_n.yaml"
    path.write_text(yaml.safe_dump(d))
    assert spec.load(path).arrays[0].pattern == pattern.split("/")


def test_fingers_at_and_past_the_finger_width(tmp_path):
    d = recipe("pair_p")
    d["arrays"][0].update(w=0.6, fingers=4)      # 0.15 um a finger
    path = tmp_path / "pair_p.yaml"
    path.write_text(yaml.safe_dump(d))
    assert spec.load(path).arrays[0].fingers == 4
    d["arrays"][0]["fingers"] = 5                  # 0.12 um a finger
    refused(tmp_path, d, "arrays[0].fingers", "0.12 um per finger")


@pytest.mark.parametrize("key, value, words", [("fingers", 0, "is under 1"), ("fingers", 65, "is over 64"),
                                                ("dummies", -1, "is under 0"), ("dummies", 65, "is over 64")])
def test_counts_out_of_range(tmp_path, key, value, words):
    d = recipe("pair_n")
    d["arrays"][0][key] = value
    refused(tmp_path, d, f"arrays[0].{key}", words)


def test_ntap_ring_on_a_substrate_nmos(tmp_path):
    d = recipe("pair_n")
    d["arrays"][0]["ring"] = "ntap"
    refused(tmp_path, d, "MN.ring", "needs an NWell")


def test_substrate_nmos_without_a_ring(tmp_path):
    d = recipe("pair_n")
    d["arrays"][0]["ring"] = "none"
    del d["arrays"][0]["ring_net"]
    refused(tmp_path, d, "MN.ring", "needs a guard ring")


def test_isolated_well_for_a_pmos(tmp_path):
    d = recipe("pair_p")
    d["arrays"][0].update(well="isolated", iso_net="VDD")
    refused(tmp_path, d, "arrays[0].well", "is not a well for sg13_lv_pmos")


def test_dummies_on_another_body(tmp_path):
    d = recipe("pair_p")
    d["arrays"][0]["nets"]["dummy"]["b"] = "VSS"
    refused(tmp_path, d, "MP.nets", "one body net")


def test_mirror_of_two_gate_nets(tmp_path):
    d = recipe("mirror_p")
    d["pins"].append("G2")
    d["arrays"][0]["nets"]["C"]["g"] = "G2"
    refused(tmp_path, d, "MM.nets", "one gate net")


def test_a_refused_build_keeps_what_was_built(tmp_path):
    good = recipe("pair_p")
    run, _, out = build_recipe(tmp_path, good)
    assert run.returncode == 0, run.stderr
    before = {p: p.read_bytes() for p in out.rglob("pair_p.*")}
    assert len(before) == 3
    bad = recipe("pair_p")
    bad["arrays"][0]["pattern"] = "AABB"
    run, _, _ = build_recipe(tmp_path, bad)
    assert run.returncode != 0
    assert {p: p.read_bytes() for p in out.rglob("pair_p.*")} == before
