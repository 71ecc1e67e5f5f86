"""The repository's own invariants: README, CI script, sign-off configuration and lock.

Invariants:
- The README names the sign-off command and its one signed-off verdict, SIGNOFF PASS.
- .ci/run names no folder outside the clone; only `signoff lock` reads the lock beside it.
- No file of the set-up names a path of one machine; the kit is $PDK_ROOT.
- signoff/shielded_sh.toml includes the locked limits file, and signoff reads it.
- signoff/shielded_sh.limits.toml and signoff/pending stand as the lock allows (`signoff lock`).
"""
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/shielded_sh.toml"
LIMITS = "signoff/shielded_sh.limits.toml"
SETUP_FILES = ["README.md", "Makefile", "pyproject.toml", ".ci/run", ".gitignore", CONFIG]
# spelled in parts, so that this file names none of them itself
SHARED = "/".join(["..", "shared"])
MACHINE_PATHS = ["/" + p for p in ("work/", "root/", "opt/pdk", "opt/signoff")] + [SHARED]


def _signoff():
    exe = shutil.which("signoff")
    assert exe, "signoff is not on PATH: the sign-off can't run, so this fails"
    return exe


def test_readme_names_signoff_and_its_verdict():
    text = (ROOT / "README.md").read_text()
    assert "signoff" in text
    assert "SIGNOFF PASS" in text


def test_readme_gives_the_two_commands():
    text = (ROOT / "README.md").read_text()
    assert "make test" in text
    assert "\n    make\n" in text or "`make`" in text


def test_ci_run_names_no_shared_folder():
    text = (ROOT / ".ci/run").read_text()
    assert SHARED not in text
    assert "/".join(["shared", "lock"]) not in text


def test_ci_run_calls_the_readme_test_command():
    assert "make test" in (ROOT / ".ci/run").read_text()


@pytest.mark.parametrize("name", SETUP_FILES)
def test_setup_file_names_no_machine_path(name):
    text = (ROOT / name).read_text()
    found = [p for p in MACHINE_PATHS if p in text]
    assert not found, f"{name} names {found}; use $PDK_ROOT, $ROOT or a repo-relative path"


def test_config_includes_the_locked_limits():
    data = tomllib.loads((ROOT / CONFIG).read_text())
    include = data.get("include")
    includes = include if isinstance(include, list) else [include]
    assert LIMITS in includes, f"{CONFIG} includes {include!r}, not {LIMITS}"


def test_config_names_the_built_cells():
    data = tomllib.loads((ROOT / CONFIG).read_text())
    assert data["library"]["cells"] == ["hold_cap", "hold_switch"]
    ports = {c["name"]: c["ports"] for c in data["cell"]}
    assert ports == {"hold_cap": "H VSS", "hold_switch": "A H SH G1 G2 VDD VSS"}


def test_config_validates():
    run = subprocess.run([_signoff(), "validate", CONFIG], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, f"signoff validate exited {run.returncode}\n{run.stdout}\n{run.stderr}"


def test_lock_holds():
    # signoff lock compares the project with the locked copy beside the clone; it judges, not this test
    run = subprocess.run([_signoff(), "lock"], cwd=ROOT, capture_output=True, text=True)
    out = run.stdout + run.stderr
    lines = out.strip().splitlines()
    assert run.returncode == 0, f"signoff lock exited {run.returncode}\n{out}"
    assert lines and lines[-1].startswith("LOCK PASS"), f"signoff lock ended on {lines[-1:]}\n{out}"
