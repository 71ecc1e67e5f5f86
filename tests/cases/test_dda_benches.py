import importlib.util
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, populate, replace_once

CONFIG = "signoff/shielded_sh.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

spec = importlib.util.spec_from_file_location("post", ROOT / "benches" / "post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


# PROJECT COPIES

@pytest.fixture(scope="module")
def variant(built, tmp_path_factory):
    """A copy of signoff/, benches/ and the build with one edit of one bench file."""
    def make(path, old, new):
        folder = populate(tmp_path_factory.mktemp("dda_bench"), ROOT, built)
        return replace_once(folder, path, old, new)

    return make


def run_log(folder, bench, figures):
    """The run.log of `signoff sim BENCH --corner tt --schematic` in folder, and post's verdict on it."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--schematic"]
    try:
        run = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(cmd)} timed out")
    logs = sorted((folder / "build" / "signoff" / f"shielded_sh.sim.{bench}" / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        pytest.fail(f"{' '.join(cmd)} left {len(logs)} run logs\n{run.stdout}\n{run.stderr}")
    text = logs[0].read_text(errors="replace")
    return text, post.problem(text, figures), run.stdout


def numbers(text, name):
    return re.findall(rf"(?m)^{name}\s*=\s*{NUMBER}\s*$", text)


# LOOP

# The loop gain never reaches 0 dB below 1 kHz, and at 1 kHz it is past the dominant pole.
LOOP_FAULTS = {
    "sweep ends below unity gain": ("ac dec 40 1m 1g", "ac dec 40 1m 1k", "a measure failed", "unity crossings"),
    "sweep starts past the pole": ("ac dec 40 1m 1g", "ac dec 40 1k 1g", "figure gain_db is garbled", "not flat"),
}


@pytest.mark.parametrize("case", LOOP_FAULTS)
def test_loop_void_without_a_number(variant, case):
    old, new, verdict, reason = LOOP_FAULTS[case]
    folder = variant("benches/loop.sp", old, new)
    text, problem, stdout = run_log(folder, "loop", ["gain_db", "pm_deg"])
    assert new in (folder / "benches" / "loop.sp").read_text()
    assert problem is not None and verdict in problem, f"{problem}\n{text}"
    assert reason in text, text
    for name in ("gain_db", "pm_deg"):
        assert not numbers(text, name), f"{name} printed as a number\n{text}"
    assert "row dda_gain, met" not in stdout and "row dda_pm, met" not in stdout, stdout


# RANGE

def test_range_void_when_a_sweep_stays_in_the_window(variant):
    folder = variant("benches/range.sp", "let window = 1e-3", "let window = 2")
    text, problem, _ = run_log(folder, "range", ["range_low_v", "range_high_v"])
    assert problem is not None and "figure range_low_v is garbled" in problem, f"{problem}\n{text}"
    assert "a sweep ends within the window" in text, text
    for name in ("range_low_v", "range_high_v"):
        assert not numbers(text, name), f"{name} printed as a number\n{text}"
