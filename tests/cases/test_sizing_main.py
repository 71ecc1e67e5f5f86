import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT

# module, the file it writes, a line that makes that file stale, the decisions it reads
MODULES = [
    ("siklet.sizing.bias", "cells/bias_r.yaml", "# edited by hand\n", "cells/decisions/bias.yaml"),
    ("siklet.sizing.hold", "benches/trim.inc", "* edited by hand\n", "cells/decisions/hold.yaml"),
]


@pytest.fixture
def tree(tmp_path):
    """siklet/, cells/ and benches/ copied to tmp_path, where both modules take their ROOT."""
    tree = tmp_path / "tree"
    for part in ("siklet", "cells", "benches"):
        shutil.copytree(ROOT / part, tree / part, ignore=shutil.ignore_patterns("__pycache__"))

    # A plain run writes into the tree that siklet is imported from, so make sure that is the copy.
    found = subprocess.run([sys.executable, "-c", "import siklet; print(siklet.__file__)"], cwd=tree,
                           capture_output=True, text=True)
    assert found.returncode == 0, found.stderr
    assert Path(found.stdout.strip()).resolve() == (tree / "siklet" / "__init__.py").resolve(), found.stdout
    return tree


def sizing(tree, module, *words):
    return subprocess.run([sys.executable, "-m", module, *words], cwd=tree, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})


# CHECK AND REWRITE
@pytest.mark.parametrize("module, written, extra, decisions", MODULES)
def test_check_refuses_a_stale_file_and_a_plain_run_renews_it(tree, module, written, extra, decisions):
    committed = (ROOT / written).read_text()
    target = tree / written
    stale = committed + extra
    target.write_text(stale)

    run = sizing(tree, module, "--check")
    assert run.returncode == 1, run.stdout + run.stderr
    assert written in run.stderr and "differs" in run.stderr, run.stderr
    assert target.read_text() == stale

    run = sizing(tree, module)
    assert run.returncode == 0, run.stdout + run.stderr
    assert f"wrote {written}" in run.stdout, run.stdout
    assert target.read_text() == committed

    run = sizing(tree, module, "--check")
    assert run.returncode == 0, run.stdout + run.stderr
    assert target.read_text() == committed


@pytest.mark.parametrize("module, written, extra, decisions", MODULES)
def test_check_of_a_missing_file_fails_and_writes_none(tree, module, written, extra, decisions):
    (tree / written).unlink()
    run = sizing(tree, module, "--check")
    assert run.returncode == 1, run.stdout + run.stderr
    assert written in run.stderr and "is missing" in run.stderr, run.stderr
    assert not (tree / written).exists()


# BAD DECISIONS
@pytest.mark.parametrize("module, written, extra, decisions", MODULES)
@pytest.mark.parametrize("words", [(), ("--check",)])
def test_garbled_decisions_fail_and_keep_the_written_file(tree, module, written, extra, decisions, words):
    committed = (tree / written).read_text()
    (tree / decisions).write_text("current: [\n")
    run = sizing(tree, module, *words)
    assert run.returncode == 1, run.stdout + run.stderr
    assert str(tree / decisions) in run.stderr and "line" in run.stderr, run.stderr
    assert (tree / written).read_text() == committed


def test_a_range_under_four_sigma_fails_and_keeps_the_include(tree):
    decisions = tree / "cells" / "decisions" / "hold.yaml"
    text = decisions.read_text()
    assert "  range: 34m " in text
    decisions.write_text(text.replace("  range: 34m ", "  range: 33.56m ", 1))
    committed = (tree / "benches" / "trim.inc").read_text()
    for words in ((), ("--check",)):
        run = sizing(tree, "siklet.sizing.hold", *words)
        assert run.returncode == 1, run.stdout + run.stderr
        assert f"{decisions}: trim.range: 33.56 mV is under 4 sigma" in run.stderr, run.stderr
        assert (tree / "benches" / "trim.inc").read_text() == committed
