import tomllib
from pathlib import Path

import pytest

from siklet import spec

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/shielded_sh.toml"
LIMITS = "signoff/shielded_sh.limits.toml"
SETUP_FILES = ["README.md", "Makefile", "pyproject.toml", ".ci/run", ".gitignore", CONFIG]
# spelled in parts, so that this file names none of them itself
SHARED = "/".join(["..", "shared"])
MACHINE_PATHS = ["/" + p for p in ("work/", "root/", "opt/pdk", "opt/signoff")] + [SHARED]
RECIPES = sorted((ROOT / "cells").glob("*.yaml"))


def _config():
    return tomllib.loads((ROOT / CONFIG).read_text())


# README AND CI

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


# SIGN-OFF CONFIGURATION

def test_config_includes_the_locked_limits():
    include = _config().get("include")
    includes = include if isinstance(include, list) else [include]
    assert LIMITS in includes, f"{CONFIG} includes {include!r}, not {LIMITS}"


@pytest.mark.parametrize("recipe", RECIPES, ids=lambda p: p.stem)
def test_every_cell_is_signed_off_with_its_pins(recipe):
    r = spec.load(recipe)
    config = _config()
    assert r.cell in config["library"]["cells"], f"{r.cell} is not in [library] cells of {CONFIG}"
    ports = {c["name"]: c.get("ports") for c in config.get("cell", [])}
    assert ports.get(r.cell) == " ".join(r.pins), f"{CONFIG}: ports of {r.cell} are {ports.get(r.cell)!r}"
