"""Bad input: each broken description fails with a message naming the file, the key and what is allowed,
and nothing is written for that cell while the other cells build as before."""
import os
import subprocess
import sys

import pytest
import yaml

from siklet import spec

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SWITCH = os.path.join(ROOT, "cells", "hold_switch.yaml")


def recipe():
    with open(SWITCH) as f:
        return yaml.safe_load(f)


def write(tmp_path, data, name="hold_switch.yaml"):
    p = tmp_path / name
    p.write_text(data if isinstance(data, str) else yaml.safe_dump(data))
    return p


def fails(path, *words):
    with pytest.raises(spec.SpecError) as e:
        spec.load(path)
    msg = str(e.value)
    assert str(path) in msg
    for w in words:
        assert w in msg, msg
    return msg


def test_both_recipes_load():
    for name in ("hold_cap", "hold_switch"):
        r = spec.load(os.path.join(ROOT, "cells", name + ".yaml"))
        assert r.cell == name


def test_missing_key(tmp_path):
    d = recipe()
    del d["arrays"][0]["l"]
    fails(write(tmp_path, d), "arrays[0].l", "missing")


def test_missing_top_key(tmp_path):
    d = recipe()
    del d["pins"]
    fails(write(tmp_path, d), "pins", "missing")


def test_garbled_yaml(tmp_path):
    p = write(tmp_path, "cell: hold_switch\npins: [A, H\narrays:\n  - {name: M1\n")
    fails(p, "not valid YAML")


def test_not_a_mapping(tmp_path):
    fails(write(tmp_path, "- just\n- a list\n"), "must be a mapping")


def test_w_just_under_minimum(tmp_path):
    d = recipe()
    d["arrays"][0]["w"] = 0.145          # one grid step under the kit's 0.15 um
    fails(write(tmp_path, d), "arrays[0].w", "under the kit's minimum", ">= 0.15 um")


def test_w_at_minimum_passes(tmp_path):
    d = recipe()
    d["arrays"][0]["w"] = 0.15
    assert spec.load(write(tmp_path, d)).arrays[0].w == 0.15


def test_w_with_suffix(tmp_path):
    d = recipe()
    d["arrays"][0]["w"] = "0.145u"
    fails(write(tmp_path, d), "arrays[0].w", "under the kit's minimum")


def test_l_off_grid(tmp_path):
    d = recipe()
    d["arrays"][0]["l"] = 0.1312
    fails(write(tmp_path, d), "arrays[0].l", "grid")


def test_unknown_device_nokit(tmp_path):
    d = recipe()
    d["arrays"][0]["unit"] = "nokit"
    msg = fails(write(tmp_path, d), "arrays[0].unit", "'nokit'", "sg13_lv_nmos")
    assert "cap_cmim" in msg and "rppd" in msg


def test_unknown_key(tmp_path):
    d = recipe()
    d["arrays"][0]["widht"] = 0.2
    fails(write(tmp_path, d), "arrays[0].widht", "not a known key")


def test_bad_ring_kind(tmp_path):
    d = recipe()
    d["arrays"][1]["ring"] = "deep"
    fails(write(tmp_path, d), "arrays[1].ring", "ptap", "ntap")


def test_net_not_a_pin(tmp_path):
    d = recipe()
    d["arrays"][0]["nets"]["A"]["b"] = "SHX"
    fails(write(tmp_path, d), "arrays[0].nets.A.b", "'SHX' is not a pin")


def test_pattern_shape(tmp_path):
    d = recipe()
    d["arrays"][0]["pattern"] = "AB/BA"
    fails(write(tmp_path, d), "arrays[0].pattern", "1 rows of 1 units")


def test_negative_dummies(tmp_path):
    d = recipe()
    d["arrays"][0]["dummies"] = -1
    fails(write(tmp_path, d), "arrays[0].dummies", "under 0")


def test_missing_file(tmp_path):
    fails(tmp_path / "nothing.yaml", "can't be read")


def _build(tmp_path, recipes, out):
    return subprocess.run([sys.executable, "-m", "siklet", "build", "--out", str(out)] + [str(r) for r in recipes],
                          cwd=ROOT, capture_output=True, text=True)


def test_bad_recipe_writes_nothing_and_others_build(tmp_path):
    out = tmp_path / "build"
    good = _build(tmp_path, [SWITCH], out)
    assert good.returncode == 0, good.stderr
    gds = out / "gds" / "hold_switch.gds"
    before = gds.stat().st_mtime_ns, gds.read_bytes()
    d = recipe()
    d["cell"] = "broken_switch"
    d["arrays"][0]["unit"] = "nokit"
    bad = write(tmp_path, d, "broken_switch.yaml")
    r = _build(tmp_path, [bad, SWITCH], out)
    assert r.returncode == 1
    assert "broken_switch.yaml: arrays[0].unit" in r.stderr
    assert not (out / "gds" / "broken_switch.gds").exists()
    assert not (out / "spice" / "broken_switch.spice").exists()
    assert not (out / "cdl" / "broken_switch.cdl").exists()
    assert gds.exists() and (out / "spice" / "hold_switch.spice").exists()
    assert not [p for p in out.rglob("*.tmp")]
    # the good cell was built again, whole
    assert gds.read_bytes() == before[1]


def test_broken_recipe_keeps_the_cell_already_built(tmp_path):
    out = tmp_path / "build"
    assert _build(tmp_path, [SWITCH], out).returncode == 0
    gds = out / "gds" / "hold_switch.gds"
    old = gds.read_bytes()
    d = recipe()
    d["arrays"][1]["w"] = 0.1
    r = _build(tmp_path, [write(tmp_path, d)], out)
    assert r.returncode == 1 and "arrays[1].w" in r.stderr
    assert gds.read_bytes() == old


def test_a_description_the_tiler_cant_draw_names_file_and_array(tmp_path):
    with open(os.path.join(ROOT, "cells", "hold_cap.yaml")) as f:
        d = yaml.safe_load(f)
    d["arrays"][0]["rows"], d["arrays"][0]["columns"] = 2, 2
    d["arrays"][0]["pattern"] = "AB/BA"       # groups not edge-adjacent: no TopMetal1 strap joins them
    d["arrays"][0]["nets"]["B"] = {"top": "H", "bottom": "VSS"}
    p = write(tmp_path, d, "hold_cap.yaml")
    r = _build(tmp_path, [p], tmp_path / "build")
    assert r.returncode == 1
    assert f"{p}: arrays.CH: group" in r.stderr and "Traceback" not in r.stderr
    assert not (tmp_path / "build" / "gds" / "hold_cap.gds").exists()
