import os
import subprocess
import sys

import pytest
import yaml

from siklet import spec
from siklet.sizing import capacitor as sizing

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SWITCH = os.path.join(ROOT, "cells", "hold_switch.yaml")
GDS_HEADER = b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02"   # HEADER and the start of BGNLIB


def recipe(cell="hold_switch"):
    with open(os.path.join(ROOT, "cells", cell + ".yaml")) as f:
        return yaml.safe_load(f)


def write(tmp_path, data, name="hold_switch.yaml"):
    p = tmp_path / name
    if isinstance(data, bytes):
        p.write_bytes(data)
    else:
        p.write_text(data if isinstance(data, str) else yaml.safe_dump(data))
    return p


def write_as(tmp_path, data, raw, name="hold_switch.yaml"):
    """Write data with the placeholder '@@' spelt as raw, so a scalar reaches the loader as typed."""
    return write(tmp_path, yaml.safe_dump(data).replace("'@@'", raw), name)


def fails(path, *words):
    with pytest.raises(spec.SpecError) as e:
        spec.load(path)
    msg = str(e.value)
    assert str(path) in msg
    for w in words:
        assert w in msg, msg
    return msg


# RECIPES THAT LOAD
def test_both_recipes_load():
    for name in ("hold_cap", "hold_switch"):
        r = spec.load(os.path.join(ROOT, "cells", name + ".yaml"))
        assert r.cell == name


# KEYS AND STRUCTURE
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


def test_unknown_key(tmp_path):
    d = recipe()
    d["arrays"][0]["widht"] = 0.2
    fails(write(tmp_path, d), "arrays[0].widht", "not a known key")


def test_unknown_device_nokit(tmp_path):
    d = recipe()
    d["arrays"][0]["unit"] = "nokit"
    msg = fails(write(tmp_path, d), "arrays[0].unit", "'nokit'", "sg13_lv_nmos")
    assert "cap_cmim" in msg and "rppd" in msg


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


# KEYS GIVEN TWICE
def repeated(cell, after, extra, count=1, replace=False):
    """The recipe's own text with `extra` below its count-th line that ends in `after`, or in its
    place; returns the text and extra's line number."""
    with open(os.path.join(ROOT, "cells", cell + ".yaml")) as f:
        lines = f.read().splitlines(keepends=True)
    hits = [i for i, line in enumerate(lines) if line.split("#")[0].rstrip().endswith(after)]
    at = hits[count - 1] + (0 if replace else 1)
    return "".join(lines[:at] + [extra + "\n"] + lines[at + replace:]), at + 1


def test_repeated_dummies_are_refused(tmp_path):
    text, line = repeated("pair_p", "dummies: 1", "    dummies: 2")
    fails(write(tmp_path, text, "pair_p.yaml"), "arrays[0].dummies: is given twice",
          f"on lines {line - 1} and {line}")


@pytest.mark.parametrize("cell, after, extra, count, key", [
    ("hold_switch", "cell: hold_switch", "cell: hold_switch2", 1, "cell"),
    ("hold_switch", "pins: [A, H, SH, G1, G2, VDD, VSS]", "pins: [A, H]", 1, "pins"),
    ("hold_switch", "l: 0.13", "    l: 0.13", 2, "arrays[1].l"),
    ("pair_n", "A: {d: DA, g: GA, s: S, b: VSS}", "      A: {d: DA, g: GA, s: S, b: VSS}", 1, "arrays[0].nets.A"),
])
def test_a_key_given_twice_is_named(tmp_path, cell, after, extra, count, key):
    text, line = repeated(cell, after, extra, count)
    fails(write(tmp_path, text, cell + ".yaml"), f"{key}: is given twice, on lines {line - 1} and {line}")


def test_a_key_given_twice_on_one_line_is_named(tmp_path):
    text, line = repeated("pair_n", "B: {d: DB, g: GB, s: S, b: VSS}", "      B: {d: DB, g: GB, s: S, b: VSS, g: GA}",
                          replace=True)
    fails(write(tmp_path, text, "pair_n.yaml"), f"arrays[0].nets.B.g: is given twice, on line {line};")


def test_keys_that_differ_in_case_are_not_a_repeat(tmp_path):
    text, _ = repeated("pair_p", "dummies: 1", "    Dummies: 1")
    fails(write(tmp_path, text, "pair_p.yaml"), "arrays[0].Dummies: is not a known key")


def test_a_merged_key_may_be_overridden(tmp_path):
    text, _ = repeated("pair_n", "nets:", "      <<: {A: {d: DB, g: GB, s: S, b: VSS}}")
    r = spec.load(write(tmp_path, text, "pair_n.yaml"))
    assert r.arrays[0].nets["A"]["d"] == "DA"


def test_a_repeated_key_builds_nothing(tmp_path):
    text, line = repeated("pair_p", "dummies: 1", "    dummies: 2")
    p = write(tmp_path, text, "pair_p.yaml")
    out = tmp_path / "build"
    r = _build(tmp_path, [p], out)
    assert r.returncode == 1
    assert f"siklet: error: {p}: arrays[0].dummies: is given twice, on lines {line - 1} and {line}" in r.stderr
    assert not out.exists() or not list(out.rglob("*.*"))


@pytest.mark.parametrize("after, extra, key", [
    ("step:", "  step: 0.08m", "trim.step"),
    ("dp:", "shield:\n  dn: 0.3", "shield"),
])
def test_a_decision_given_twice_is_named(tmp_path, after, extra, key):
    from siklet.sizing import hold
    lines = hold.DEFAULT.read_text().splitlines(keepends=True)
    at = next(i for i, line in enumerate(lines) if line.startswith(f"  {after}")) + 1
    p = write(tmp_path, "".join(lines[:at] + [extra + "\n"] + lines[at:]), "hold.yaml")
    with pytest.raises(hold.DecisionError) as caught:
        hold.load(p)
    assert str(caught.value).startswith(f"{p}: {key}: is given twice, on lines "), caught.value


def test_a_bias_decision_given_twice_is_named(tmp_path):
    from siklet.sizing import bias
    text = bias.DEFAULT.read_text().replace("ratio: 4 ", "ratio: 4\nratio: 9 ", 1)
    p = write(tmp_path, text, "bias.yaml")
    with pytest.raises(bias.DecisionError, match="ratio: is given twice, on lines"):
        bias.load(p)


# SIZES AT THE KIT MINIMUM AND ON THE GRID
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
    fails(write(tmp_path, d), "arrays[0].w: '0.145u' (0.145 um) is under the kit's minimum")


def test_l_off_grid(tmp_path):
    d = recipe()
    d["arrays"][0]["l"] = 0.1312
    fails(write(tmp_path, d), "arrays[0].l", "grid")


def test_zero_w(tmp_path):
    d = recipe()
    d["arrays"][0]["w"] = "@@"
    fails(write_as(tmp_path, d, "0"), "arrays[0].w: 0 is under the kit's minimum", ">= 0.15 um")


# NUMBERS THAT ARE NOT FINITE
@pytest.mark.parametrize("raw, problem", [
    (".nan", ".nan is not a number"),
    (".inf", ".inf is infinite"),
    ("-.inf", "-.inf is infinite"),
    ("1e400", "'1e400' overflows to infinity"),          # a string to PyYAML, too large for a float
    ("1.0e+400", "1.0e+400 overflows to infinity"),      # a YAML float that overflows
    ("1" + "0" * 400, "1" + "0" * 400 + " overflows to infinity"),
    ("nanu", "'nanu' is not a number"),
])
def test_non_finite_w(tmp_path, raw, problem):
    d = recipe()
    d["arrays"][0]["w"] = "@@"
    fails(write_as(tmp_path, d, raw), f"arrays[0].w: {problem}")


# CAPACITOR VALUE
def test_zero_value_and_missing_value_differ(tmp_path):
    d = recipe("hold_cap")
    d["arrays"][0]["value"] = "@@"
    zero = fails(write_as(tmp_path, d, "0", "zero.yaml"), "arrays[0].value: 0 is not above zero")
    del d["arrays"][0]["value"]
    missing = fails(write(tmp_path, d, "missing.yaml"), "arrays[0].value: is missing")
    assert zero.split(": ", 2)[2] != missing.split(": ", 2)[2]


@pytest.mark.parametrize("raw, words", [
    (".nan", [".nan is not a number"]),
    ("-1p", ["'-1p' is not above zero"]),
    ("1", ["1 is over what 16 units of group A can reach", "to 135.1p", "75 um (MIM.g)"]),
])
def test_bad_value(tmp_path, raw, words):
    d = recipe("hold_cap")
    d["arrays"][0]["value"] = "@@"
    fails(write_as(tmp_path, d, raw, "hold_cap.yaml"), f"arrays[0].value: {words[0]}", *words[1:])


# the 4 x 4 hold_cap array: 16 units of 75 um at most and of 1.14 um at least
VALUE_MAX_F = 16 * sizing.cmim_value(75.0, 75.0)
VALUE_MIN_F = 16 * sizing.cmim_value(1.14, 1.14)


@pytest.mark.parametrize("value_f, side", [(VALUE_MAX_F, 75.0), (VALUE_MIN_F, 1.14)])
def test_value_at_its_bound_passes(tmp_path, value_f, side):
    d = recipe("hold_cap")
    d["arrays"][0]["value"] = value_f
    a = spec.load(write(tmp_path, d, "hold_cap.yaml")).arrays[0]
    assert sizing.unit_size(a) == (side, side)


@pytest.mark.parametrize("side, word", [(75.005, "over"), (1.135, "under")])
def test_value_one_grid_step_past_its_bound(tmp_path, side, word):
    d = recipe("hold_cap")
    d["arrays"][0]["value"] = "@@"
    raw = repr(16 * sizing.cmim_value(side, side))
    fails(write_as(tmp_path, d, raw, "hold_cap.yaml"),
          f"arrays[0].value: {raw} is {word} what 16 units of group A can reach")


# SIZES AT THE KIT MAXIMUM
def test_w_far_beyond_the_kit(tmp_path):
    d = recipe()
    d["arrays"][0]["w"] = "@@"
    fails(write_as(tmp_path, d, "1e6"), "arrays[0].w: '1e6' is over the kit's maximum for sg13_lv_nmos",
          "<= 10 um")


@pytest.mark.parametrize("cell, index, key, bound", [
    ("hold_switch", 0, "w", 10.0),      # nmos_maxW
    ("hold_switch", 0, "l", 10.0),      # nmos_maxL
    ("hold_switch", 1, "w", 10.0),      # pmos_maxW
    ("hold_switch", 1, "l", 10.0),      # pmos_maxL
    ("hold_cap", 0, "w", 75.0),         # MIM.g
    ("hold_cap", 0, "l", 75.0),
])
def test_size_at_and_past_the_maximum(tmp_path, cell, index, key, bound):
    d = recipe(cell)
    a = d["arrays"][index]
    if a["unit"] == "cap_cmim":
        del a["value"]
        a["w"] = a["l"] = bound
    else:
        a[key] = bound
    assert getattr(spec.load(write(tmp_path, d, "at.yaml")).arrays[index], key) == bound
    a[key] = "@@"
    raw = f"{bound + 0.005:.3f}"
    fails(write_as(tmp_path, d, raw, "past.yaml"), f"arrays[{index}].{key}: {raw} is over the kit's maximum",
          f"<= {bound:g} um")


# COUNTS
@pytest.mark.parametrize("cell, key, lowest", [
    ("hold_cap", "rows", 1),
    ("hold_cap", "columns", 1),
    ("hold_cap", "dummies", 0),
    ("hold_switch", "fingers", 1),
])
def test_count_at_and_past_the_bound(tmp_path, cell, key, lowest):
    d = recipe(cell)
    if key == "fingers":
        d["arrays"][0]["w"] = 9.6       # 64 fingers of 0.15 um
    d["arrays"][0][key] = 64
    assert getattr(spec.load(write(tmp_path, d, "at.yaml")).arrays[0], key) == 64
    d["arrays"][0][key] = "@@"
    fails(write_as(tmp_path, d, "65", "past.yaml"), f"arrays[0].{key}: 65 is over 64", f"from {lowest} to 64")


def test_huge_count(tmp_path):
    d = recipe("hold_cap")
    d["arrays"][0]["rows"] = "@@"
    fails(write_as(tmp_path, d, "100000", "hold_cap.yaml"), "arrays[0].rows: 100000 is over 64")


# FILES THAT ARE NOT A RECIPE
def test_binary_file(tmp_path):
    fails(write(tmp_path, GDS_HEADER), "line 1: holds U+0000 at byte 0, so the file is not text")


def test_invalid_utf8(tmp_path):
    data = b"cell: hold_switch\npins: [A, H\xff]\n"
    fails(write(tmp_path, data), f"line 2: holds byte 0xff at byte {data.index(0xff)}, so the file is not UTF-8 text")


def test_empty_file(tmp_path):
    fails(write(tmp_path, ""), "(file): is empty")


def test_scalar_at_the_top(tmp_path):
    fails(write(tmp_path, "hold_switch\n"), "(file): must be a mapping, not the value 'hold_switch'")


# BUILDS FROM THE COMMAND LINE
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


def test_bad_numbers_and_files_end_in_named_errors(tmp_path):
    def switch_with(key, raw):
        d = recipe()
        d["cell"] = "bad_" + key.replace(".", "_")
        d["arrays"][0][key] = "@@"
        return yaml.safe_dump(d).replace("'@@'", raw)

    def cap_with(key, raw):
        d = recipe("hold_cap")
        d["cell"] = "bad_cap_" + key
        d["arrays"][0][key] = "@@"
        return yaml.safe_dump(d).replace("'@@'", raw)

    cases = [   # file name, contents, key and value as the message must give them
        ("nan.yaml", switch_with("w", ".nan"), "arrays[0].w: .nan"),
        ("inf.yaml", switch_with("w", ".inf"), "arrays[0].w: .inf"),
        ("minus_inf.yaml", switch_with("w", "-.inf"), "arrays[0].w: -.inf"),
        ("overflow.yaml", switch_with("w", "1e400"), "arrays[0].w: '1e400'"),
        ("nanu.yaml", switch_with("w", "nanu"), "arrays[0].w: 'nanu'"),
        ("zero_w.yaml", switch_with("w", "0"), "arrays[0].w: 0 "),
        ("huge_w.yaml", switch_with("w", "1e6"), "arrays[0].w: '1e6'"),
        ("zero_value.yaml", cap_with("value", "0"), "arrays[0].value: 0 "),
        ("farad.yaml", cap_with("value", "1"), "arrays[0].value: 1 "),
        ("rows.yaml", cap_with("rows", "100000"), "arrays[0].rows: 100000 "),
        ("binary.gds", GDS_HEADER, "line 1: holds U+0000"),
        ("latin1.yaml", "cell: hold_sw\u00e4tch\n".encode("latin-1"), "line 1: holds byte 0xe4"),
        ("empty.yaml", "", "(file): is empty"),
        ("scalar.yaml", "hold_switch\n", "(file): must be a mapping, not the value 'hold_switch'"),
    ]
    paths = [write(tmp_path, text, name) for name, text, _ in cases]
    out = tmp_path / "build"
    r = _build(tmp_path, paths + [SWITCH], out)
    assert r.returncode == 1
    assert "Traceback" not in r.stderr, r.stderr
    lines = r.stderr.splitlines()
    assert len(lines) == len(cases), r.stderr
    for p, (_, _, said) in zip(paths, cases):
        assert any(line.startswith(f"siklet: error: {p}: {said}") for line in lines), (said, r.stderr)

    # only the good cell was written
    assert "built hold_switch" in r.stdout
    assert sorted(str(f.relative_to(out)) for f in out.rglob("*") if f.is_file()) == \
        ["cdl/hold_switch.cdl", "gds/hold_switch.gds", "spice/hold_switch.spice"]


def test_a_description_the_tiler_cant_draw_names_file_and_array(tmp_path):
    d = recipe("hold_cap")
    d["arrays"][0]["rows"], d["arrays"][0]["columns"] = 2, 2
    d["arrays"][0]["pattern"] = "AB/BA"       # groups not edge-adjacent, so no TopMetal1 strap joins them
    d["arrays"][0]["nets"]["B"] = {"top": "H", "bottom": "VSS"}
    p = write(tmp_path, d, "hold_cap.yaml")
    r = _build(tmp_path, [p], tmp_path / "build")
    assert r.returncode == 1
    assert f"{p}: arrays.CH: group" in r.stderr and "Traceback" not in r.stderr
    assert not (tmp_path / "build" / "gds" / "hold_cap.gds").exists()


# INNER NETS
def test_inner_net_that_is_a_pin(tmp_path):
    d = recipe()
    d["inner"] = ["SH"]
    fails(write(tmp_path, d), "inner", "names the pin SH")


def test_inner_net_twice(tmp_path):
    d = recipe()
    d["inner"] = ["X", "X"]
    fails(write(tmp_path, d), "inner", "names a net twice")


def test_inner_not_a_list(tmp_path):
    d = recipe()
    d["inner"] = "X"
    fails(write(tmp_path, d), "inner", "must be a list")


def test_net_neither_pin_nor_inner(tmp_path):
    d = recipe()
    d["inner"] = ["X"]
    d["arrays"][0]["nets"]["A"]["b"] = "Y"
    fails(write(tmp_path, d), "arrays[0].nets.A.b", "'Y' is not a pin or an inner net")


def test_inner_net_loads(tmp_path):
    d = recipe()
    d["inner"] = ["X"]
    d["arrays"][0]["nets"]["A"]["b"] = "X"
    r = spec.load(write(tmp_path, d))
    assert r.inner == ["X"] and r.nets == r.pins + ["X"]
