"""Shared fixtures of Siklet's tests.

Parts:
- ROOT on sys.path, so `import siklet` reads this work tree.
- built: the cells of cells/*.yaml built once per session into build/.
"""
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

BUILD = ROOT / "build"


def _cell_name(yaml_path):
    """The cell a description names (its `cell:` key), else the file's stem."""
    data = yaml.safe_load(yaml_path.read_text())
    if isinstance(data, dict) and isinstance(data.get("cell"), str):
        return data["cell"]
    return yaml_path.stem


def _outputs(yaml_path):
    name = _cell_name(yaml_path)
    return (BUILD / "gds" / f"{name}.gds", BUILD / "spice" / f"{name}.spice")


def _stale():
    """True when a cell's GDS or netlist is missing or older than its YAML or the library's code."""
    cells = sorted((ROOT / "cells").glob("*.yaml"))
    sources = cells + sorted((ROOT / "siklet").rglob("*.py"))
    newest = max((p.stat().st_mtime for p in sources), default=0.0)
    for yaml_path in cells:
        for out in _outputs(yaml_path):
            if not out.exists() or out.stat().st_mtime < newest:
                return True
    return False


@pytest.fixture(scope="session")
def built():
    """The build folder, with every cell of cells/*.yaml built; a failed build fails the test."""
    cells = sorted((ROOT / "cells").glob("*.yaml"))
    assert cells, "no cells/*.yaml to build"
    if _stale():
        cmd = [sys.executable, "-m", "siklet", "build", "--out", "build", *[str(p.relative_to(ROOT)) for p in cells]]
        run = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        assert run.returncode == 0, (
            f"{' '.join(cmd)} exited {run.returncode}\n{run.stdout}\n{run.stderr}"
        )
    for yaml_path in cells:
        for out in _outputs(yaml_path):
            assert out.is_file(), f"the build wrote no {out.relative_to(ROOT)}"
    return BUILD
