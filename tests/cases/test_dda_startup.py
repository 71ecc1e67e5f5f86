import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT

CONFIG = "signoff/shielded_sh.toml"
PATCH = ROOT / "tests" / "faults" / "dda_no_startup.patch"
GOAL_US = 20.0          # the cell:dda row: SH within 1 mV of its settled value within 20 us
RUN_LINE = re.compile(r"^startup tt: (.*)$", re.M)


def project_copy(tree, skip):
    """siklet/, cells/, benches/ and the sign-off configuration with its includes, copied to tree."""
    avoid = {Path(folder).resolve() for folder in (tree, *skip)}

    def ignore(folder, names):
        return {name for name in names if name == "__pycache__" or (Path(folder) / name).resolve() in avoid}

    for part in ("siklet", "cells", "benches"):
        shutil.copytree(ROOT / part, tree / part, ignore=ignore)
    included = tomllib.loads((ROOT / CONFIG).read_text()).get("include", [])
    for name in [CONFIG, *([included] if isinstance(included, str) else included)]:
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tree / name)


def startup_at_tt(tree):
    """(figures of the start-up bench at tt on the schematic, signoff's output) in a built copy."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    build = subprocess.run([sys.executable, "-m", "siklet", "build", "--out", "build", "cells/dda.yaml",
                            "cells/sh_shielded.yaml"], cwd=tree, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    sim = subprocess.run(["signoff", "sim", CONFIG, "startup", "--corner", "tt", "--schematic"], cwd=tree,
                         capture_output=True, text=True, timeout=1200)
    said = sim.stdout + sim.stderr
    found = RUN_LINE.findall(sim.stdout)
    figures = {}
    if len(found) == 1:
        figures = {name: float(value) for name, value in re.findall(r"(\w+)=([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)(?=,|$)", found[0])}
    return sim.returncode, figures, said


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    tree = tmp_path_factory.mktemp("startup_clean") / "tree"
    project_copy(tree, [tmp_path_factory.getbasetemp()])
    return startup_at_tt(tree)


@pytest.fixture(scope="module")
def faulty(tmp_path_factory):
    tree = tmp_path_factory.mktemp("startup_fault") / "tree"
    project_copy(tree, [tmp_path_factory.getbasetemp()])
    run = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=tree,
                         capture_output=True, text=True)
    assert run.returncode == 0, f"the planted fault no longer applies:\n{run.stdout}\n{run.stderr}"
    assert not list(tree.rglob("*.rej")), "the patch left rejects"
    recipe = (tree / "cells" / "dda.yaml").read_text()
    assert "DELIBERATE TEST BUG" in recipe and "input servo feed" not in recipe
    return startup_at_tt(tree)


def test_clean_copy_starts_within_the_goal(clean):
    status, figures, said = clean
    assert status == 0, said[-3000:]
    assert "startup_us" in figures, said[-3000:]
    cases = [name for name in figures if name.startswith("startup_us_")]
    assert len(cases) == 4, cases
    assert 0 < figures["startup_us"] <= GOAL_US, figures
    assert figures["startup_us"] == max(figures[name] for name in cases)


def test_copy_without_the_servo_feed_fails(faulty):
    # Void (no startup_us) or a figure past the goal; a run that found the DDA started fails here.
    status, figures, said = faulty
    if "startup_us" in figures:
        assert figures["startup_us"] > GOAL_US, figures
    else:
        assert "startup:" in said or status != 0, said[-3000:]
