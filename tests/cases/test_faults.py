import os
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"
CONFIG = ROOT / "signoff" / "shielded_sh.toml"
PATCHES = sorted(FAULTS.glob("*.patch"))


def targets(text):
    return re.findall(r"(?m)^\+\+\+ b/(\S+)", text)


def tree_for(tmp_path, text):
    """The files a patch changes, copied from the tree into tmp_path; a missing one fails."""
    names = targets(text)
    if not names:
        pytest.fail("the patch changes no file (no '+++ b/' line)")
    for name in names:
        source = ROOT / name
        if not source.is_file():
            pytest.fail(f"the patch changes {name}, which is not in the tree")
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, tmp_path / name)
    return tmp_path


def run(cmd, folder):
    # The ceiling keeps git from finding a repository above the copy.
    environment = os.environ | {"GIT_CEILING_DIRECTORIES": str(folder.parent)}
    for tool in ("git", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    return subprocess.run(cmd, cwd=folder, env=environment, capture_output=True, text=True)


def test_there_are_faults():
    assert PATCHES, f"no patch in {FAULTS}"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_applies_exactly(tmp_path, patch):
    folder = tree_for(tmp_path / "tree", patch.read_text())

    checked = run(["git", "apply", "--check", str(patch)], folder)
    assert checked.returncode == 0, f"git apply --check: {checked.stdout}{checked.stderr}"

    dry = run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-F0", "-i", str(patch)], folder)
    said = dry.stdout + dry.stderr
    assert dry.returncode == 0, f"patch -F0 --dry-run exited {dry.returncode}: {said}"
    for word in ("fuzz", "offset", "failed", "reject"):
        assert word not in said.lower(), f"patch -F0 --dry-run says '{word}': {said}"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_says_it_is_a_test_bug(patch):
    text = patch.read_text()
    assert text.startswith("DELIBERATE TEST BUG"), f"{patch.name} begins '{text[:40]}'"
    added = [line for line in text.splitlines() if line.startswith("+") and not line.startswith("+++")]
    assert any("DELIBERATE TEST BUG" in line for line in added), f"{patch.name} marks none of its own lines"


def fault_patches():
    config = tomllib.loads(CONFIG.read_text())
    return {fault["patch"] for fault in config.get("fault", []) if "patch" in fault}


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_is_used(patch):
    named = f"tests/faults/{patch.name}" in fault_patches()
    tests = [path for path in (ROOT / "tests" / "cases").glob("test_*.py") if path.name != "test_faults.py"]
    named = named or any(patch.name in path.read_text() for path in tests)
    assert named, f"no [[fault]] of {CONFIG.name} and no test names {patch.name}"


def test_every_fault_patch_exists():
    missing = sorted(path for path in fault_patches() if not (ROOT / path).is_file())
    assert not missing, f"{CONFIG.name} names patches that are not there: {missing}"
