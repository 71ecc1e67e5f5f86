import os

import pytest

from siklet import blocks, netlist

from conftest import ROOT

RECIPES = sorted((ROOT / "cells").glob("*.yaml"))


@pytest.mark.parametrize("recipe", RECIPES, ids=[p.stem for p in RECIPES])
def test_emitted_files_carry_no_machine_path(recipe, tmp_path):
    out = tmp_path / "build"
    built, _, _, _ = blocks.build(str(recipe.resolve()), str(out))
    emitted = [out / kind / f"{built.cell}.{kind}" for kind in ("spice", "cdl", "gds")]
    folders = {str(tmp_path), os.path.realpath(tmp_path), str(ROOT), os.path.realpath(ROOT)}
    for path in emitted:
        data = path.read_bytes()
        assert data, f"{path.name} is empty"
        found = sorted(f for f in folders if f.encode() in data)
        assert not found, f"{path.name} carries {found}"


@pytest.mark.parametrize("view", [netlist.subckt, netlist.cdl])
def test_header_names_the_recipe_file_only(view, tmp_path):
    source = tmp_path / "cells" / "hold_cap.yaml"
    text = view("hold_cap", ["H", "VSS"], ["X1 H VSS cap_cmim w=6.4u l=6.4u"], str(source))
    header = text.splitlines()[0]
    assert header.startswith("* hold_cap: written by siklet.netlist")
    assert header.endswith(" from hold_cap.yaml; do not edit"), header
    assert str(tmp_path) not in text


def test_emitted_files_take_the_usual_mode(tmp_path):
    out = tmp_path / "build"
    blocks.build(str(ROOT / "cells" / "hold_switch.yaml"), str(out))
    modes = {p.name: p.stat().st_mode & 0o777 for p in out.rglob("hold_switch.*")}
    umask = os.umask(0o022)
    os.umask(umask)
    assert len(modes) == 3 and set(modes.values()) == {0o666 & ~umask}, modes
