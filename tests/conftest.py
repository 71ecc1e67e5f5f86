import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def _cell_name(yaml_path):
    """The cell a description names (its `cell:` key), else the file's stem."""
    data = yaml.safe_load(yaml_path.read_text())
    if isinstance(data, dict) and isinstance(data.get("cell"), str):
        return data["cell"]
    return yaml_path.stem


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """A folder of the session's own with gds/, spice/ and cdl/ of every cell of cells/*.yaml."""
    cells = sorted((ROOT / "cells").glob("*.yaml"))
    assert cells, "no cells/*.yaml to build"
    out = tmp_path_factory.mktemp("build")
    cmd = [sys.executable, "-m", "siklet", "build", "--out", str(out), *[str(p.relative_to(ROOT)) for p in cells]]
    run = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, f"{' '.join(cmd)} exited {run.returncode}\n{run.stdout}\n{run.stderr}"
    for yaml_path in cells:
        name = _cell_name(yaml_path)
        for kind in ("gds", "spice", "cdl"):
            path = out / kind / f"{name}.{kind}"
            assert path.is_file(), f"the build wrote no {kind}/{path.name} for {yaml_path.name}"
    return out


def patched_copy(tmp_path, patch, patched_file):
    """siklet/ and cells/ copied under tmp_path with a planted fault applied; returns the copy's root."""
    tree = tmp_path / "tree"
    ignore = shutil.ignore_patterns("__pycache__", "*.pyc")
    shutil.copytree(ROOT / "siklet", tree / "siklet", ignore=ignore)
    shutil.copytree(ROOT / "cells", tree / "cells", ignore=ignore)
    run = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tree,
                         capture_output=True, text=True)
    assert run.returncode == 0, f"the planted fault no longer applies:\n{run.stdout}\n{run.stderr}"
    assert f"patching file {patched_file}" in run.stdout, run.stdout
    assert not list(tree.rglob("*.rej")), "the patch left rejects"
    assert "DELIBERATE TEST BUG" in (tree / patched_file).read_text()
    return tree


def build_recipe(tmp_path, data):
    """`siklet build` of a recipe mapping written to tmp_path; returns (completed run, recipe path, out)."""
    path = tmp_path / f"{data['cell']}.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    out = tmp_path / "out"
    run = subprocess.run([sys.executable, "-m", "siklet", "build", "--out", str(out), str(path)],
                         cwd=ROOT, capture_output=True, text=True)
    return run, path, out


def refused(tmp_path, data, key, *words):
    """The build fails naming the file and the key, and writes nothing for the cell."""
    run, path, out = build_recipe(tmp_path, data)
    assert run.returncode != 0, run.stdout
    assert str(path) in run.stderr and key in run.stderr, run.stderr
    for w in words:
        assert w in run.stderr, run.stderr
    assert not list(out.rglob(f"{data['cell']}.*")), list(out.rglob("*"))
    return run.stderr
