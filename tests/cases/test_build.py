import os
import subprocess
import sys

import klayout.db as db
import pytest
import yaml

from siklet import blocks, spec

from conftest import ROOT, build_recipe, refused

CELLS = sorted(p.stem for p in (ROOT / "cells").glob("*.yaml"))
VIEWS = ("spice", "cdl", "gds")


def recipe(cell):
    return yaml.safe_load((ROOT / "cells" / f"{cell}.yaml").read_text())


def cell_names(gds):
    ly = db.Layout()
    ly.read(str(gds))
    return [c.name for c in ly.each_cell()], [c.name for c in ly.top_cells()]


def build(out, *recipes):
    return subprocess.run([sys.executable, "-m", "siklet", "build", "--out", str(out), *map(str, recipes)],
                          cwd=ROOT, capture_output=True, text=True)


def views(out, cell):
    return {kind: (out / kind / f"{cell}.{kind}").read_bytes() for kind in VIEWS}


# CELL NAMES
@pytest.mark.parametrize("cell", CELLS)
def test_no_cell_name_is_renamed(built, cell):
    names, tops = cell_names(built / "gds" / f"{cell}.gds")
    assert not [n for n in names if "$" in n], names
    assert len(set(names)) == len(names), names
    assert tops == [cell]


@pytest.mark.parametrize("cell", CELLS)
def test_the_spec_knows_every_cell_a_tiler_makes(built, cell):
    r = spec.load(ROOT / "cells" / f"{cell}.yaml")
    made = [cell] + [name for a in r.arrays for name in spec.array_cells(cell, a)]
    assert sorted(cell_names(built / "gds" / f"{cell}.gds")[0]) == sorted(made)


def test_arrays_of_one_device_get_cells_of_their_own(tmp_path):
    d = recipe("sh_tg_core")
    d["cell"] = "three_n"
    mn = d["arrays"][0]
    d["arrays"] = [dict(mn, name="MA"), dict(mn, name="MB", w=2.0), dict(mn, name="MC", w=2.0)]
    d["pins"] = ["A", "H", "G1", "VSS"]
    run, _, out = build_recipe(tmp_path, d)
    assert run.returncode == 0, run.stderr
    names, tops = cell_names(out / "gds" / "three_n.gds")
    assert sorted(names) == sorted(["three_n"] + [f"M{x}{part}" for x in "ABC" for part in ("", "_unit", "_unit_nmos")])
    assert tops == ["three_n"]


@pytest.mark.parametrize("cell, index, name, key, said", [
    ("pair_n", 0, "pair_n", "arrays[0].name", "'pair_n' would make a cell 'pair_n', as the cell itself does"),
    ("hold_switch", 1, "M1_unit", "arrays[1].name", "'M1_unit' would make a cell 'M1_unit', as arrays[0] (M1) does"),
    ("hold_switch", 1, "M1_unit_nmos", "arrays[1].name", "a cell 'M1_unit_nmos', as arrays[0] (M1) does"),
    ("sh_shielded", 0, "sh_shielded_CH", "arrays[2].name",
     "'CH' would make a cell 'sh_shielded_CH', as arrays[0] (sh_shielded_CH) does"),
    ("sh_shielded", 1, "sh_shielded__H_bottom", "arrays[1].name",
     "'sh_shielded__H_bottom' would make a cell 'sh_shielded__H_bottom', as a channel track does"),
    ("sh_tg_core", 1, "sh_tg_core_CH_unit", "arrays[2].name",
     "'CH' would make a cell 'sh_tg_core_CH_unit', as arrays[1] (sh_tg_core_CH_unit) does"),
])
def test_an_array_name_that_would_clash_is_refused(tmp_path, cell, index, name, key, said):
    d = recipe(cell)
    d["arrays"][index]["name"] = name
    err = refused(tmp_path, d, f"{key}: ", said)
    assert "Traceback" not in err


def test_a_cell_named_after_an_arrays_unit_is_refused(tmp_path):
    d = recipe("rpair")
    d["cell"] = "RP_unit"
    refused(tmp_path, d, "arrays[0].name: 'RP' would make a cell 'RP_unit', as the cell itself does")


@pytest.mark.parametrize("cell, index, name", [
    ("hold_switch", 1, "M1_unit_pmos"),      # M1 makes M1_unit_nmos, not _pmos
    ("pair_n", 0, "pair_n_"),
])
def test_a_name_next_to_a_clash_builds(tmp_path, cell, index, name):
    d = recipe(cell)
    d["arrays"][index]["name"] = name
    run, _, out = build_recipe(tmp_path, d)
    assert run.returncode == 0, run.stderr
    names, _ = cell_names(out / "gds" / f"{cell}.gds")
    assert name in names and not [n for n in names if "$" in n], names


# VIEWS REPLACED TOGETHER
def changed(tmp_path):
    """pair_n with 2 um long units, so that every view differs from the committed recipe's."""
    d = recipe("pair_n")
    d["arrays"][0]["l"] = 2.0
    path = tmp_path / "pair_n.yaml"
    path.write_text(yaml.safe_dump(d, sort_keys=False))
    return path


def leftovers(out):
    return sorted(str(p.relative_to(out)) for p in out.rglob("*") if p.is_file() and p.suffix not in
                  (".spice", ".cdl", ".gds"))


def test_a_gds_target_that_is_a_folder_keeps_the_old_views(tmp_path):
    out = tmp_path / "build"
    assert build(out, "cells/pair_n.yaml").returncode == 0
    old = views(out, "pair_n")
    gds = out / "gds" / "pair_n.gds"
    gds.unlink()
    gds.mkdir()
    run = build(out, changed(tmp_path))
    assert run.returncode == 1
    assert str(gds) in run.stderr and "Traceback" not in run.stderr, run.stderr
    assert (out / "spice" / "pair_n.spice").read_bytes() == old["spice"]
    assert (out / "cdl" / "pair_n.cdl").read_bytes() == old["cdl"]
    assert gds.is_dir() and not list(gds.iterdir())
    assert leftovers(out) == []


def fail_replace(monkeypatch, kind, fail_restore=False):
    """os.replace in siklet.blocks raises for the view of `kind`, and for every later replace too
    if fail_restore."""
    real = os.replace
    state = {"failed": False}

    def replace(src, dst):
        if str(dst).endswith("." + kind) or (fail_restore and state["failed"]):
            state["failed"] = True
            raise OSError(28, "No space left on device", str(dst))
        return real(src, dst)
    monkeypatch.setattr(blocks.os, "replace", replace)


@pytest.mark.parametrize("kind", VIEWS)
def test_a_failed_replace_puts_back_every_view(monkeypatch, tmp_path, kind):
    out = tmp_path / "build"
    blocks.build(ROOT / "cells" / "pair_n.yaml", out)
    old = views(out, "pair_n")
    fail_replace(monkeypatch, kind)
    with pytest.raises(OSError, match="No space left"):
        blocks.build(changed(tmp_path), out)
    assert views(out, "pair_n") == old
    assert leftovers(out) == []


@pytest.mark.parametrize("kind", VIEWS)
def test_a_failed_first_build_leaves_no_view(monkeypatch, tmp_path, kind):
    out = tmp_path / "build"
    fail_replace(monkeypatch, kind)
    with pytest.raises(OSError, match="No space left"):
        blocks.build(ROOT / "cells" / "pair_n.yaml", out)
    assert sorted(p.name for p in out.rglob("*") if p.is_file()) == []


def test_a_view_that_cant_be_put_back_is_named_and_kept(monkeypatch, tmp_path):
    out = tmp_path / "build"
    blocks.build(ROOT / "cells" / "pair_n.yaml", out)
    old = views(out, "pair_n")
    fail_replace(monkeypatch, "gds", fail_restore=True)
    with pytest.raises(OSError, match="could not put back") as caught:
        blocks.build(changed(tmp_path), out)
    said = str(caught.value)
    assert str(out / "cdl" / "pair_n.cdl") in said and str(out / "spice" / "pair_n.spice") in said
    kept = {p.name.split(".")[1]: p.read_bytes() for p in out.rglob("*.tmp")}
    assert kept == {"spice": old["spice"], "cdl": old["cdl"]}
    assert (out / "gds" / "pair_n.gds").read_bytes() == old["gds"]


# SAME BYTES
@pytest.mark.parametrize("cell", CELLS)
def test_a_cell_built_with_the_others_matches_a_lone_build(built, tmp_path, cell):
    run = build(tmp_path, f"cells/{cell}.yaml")
    assert run.returncode == 0, run.stderr
    assert views(tmp_path, cell) == views(built, cell)
