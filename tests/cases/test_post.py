import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

POST = ROOT / "benches" / "post.py"
FIGURES = ["droop_mv", "gate_fa"]

CLEAN = """
Note: No compatibility mode selected!


Circuit: hold droop

Doing analysis at TEMP = 85.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
droop_mv = 1.2345678900e+00
gate_fa = -2.890000000e+00
Note: Simulation executed from .control section 
"""

# Lines as ngspice 45 writes them in batch mode
FALLBACK = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""
TROUBLE = {
    "transient op": ("Note: Transient op started\nNote: Transient op finished successfully\n", "transient op"),
    "gmin stepping only": ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                           "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                           "Note: Starting source stepping\n", "stepping failed"),
    "old gmin wording": ("Warning: Gmin stepping failed\n", "stepping failed"),
    "source stepping": ("Warning: source stepping failed\n", "stepping failed"),
    "timestep": ("Error: Transient op failed, timestep too small\n", "transient op"),
    "tran timestep": ("doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22: trouble with node \"h\"\n",
                      "timestep too small"),
    "doAnalyses": ("doAnalyses: iteration limit reached\n", "doAnalyses"),
    "aborted": ("op simulation(s) aborted\n", "aborted"),
}


def post(folder, *figures, log=None):
    if log is not None:
        (folder / "run.log").write_text(log)
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(POST), *figures], env=environment, capture_output=True, text=True)


def fails_with(done, words):
    assert done.returncode == 1, f"post exited {done.returncode}: {done.stdout}{done.stderr}"
    assert done.stdout == ""
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, f"post gave {len(lines)} lines: {done.stderr}"
    assert words.lower() in lines[0].lower(), f"'{words}' is not in the reason '{lines[0]}'"


# SYNTHETIC LOGS

def test_clean_log_passes_silently(tmp_path):
    done = post(tmp_path, *FIGURES, log=CLEAN)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "" and done.stderr == ""


def test_transient_op_fails(tmp_path):
    log = CLEAN.replace("Using SPARSE 1.3 as Direct Linear Solver\n", "Using SPARSE 1.3 as Direct Linear Solver\n" + FALLBACK)
    fails_with(post(tmp_path, *FIGURES, log=log), "transient op")


@pytest.mark.parametrize("case", TROUBLE)
def test_each_simulator_complaint_fails(tmp_path, case):
    lines, words = TROUBLE[case]
    log = CLEAN.replace("No. of Data Rows", lines + "No. of Data Rows")
    fails_with(post(tmp_path, *FIGURES, log=log), words)


def test_missing_figure_fails(tmp_path):
    log = CLEAN.replace("gate_fa = -2.890000000e+00\n", "")
    fails_with(post(tmp_path, *FIGURES, log=log), "figure gate_fa is missing")


@pytest.mark.parametrize("line", ["gate_fa = nan", "gate_fa = failed", "gate_fa =", "gate_fa -2.89e+00",
                                  "gate_fa = -2.89e+00Warning: x", "gate_fa = 1.2.3"])
def test_garbled_figure_fails(tmp_path, line):
    log = CLEAN.replace("gate_fa = -2.890000000e+00", line)
    fails_with(post(tmp_path, *FIGURES, log=log), "figure gate_fa is garbled")


def test_repeated_figure_fails(tmp_path):
    log = CLEAN.replace("gate_fa = -2.890000000e+00\n", "gate_fa = -2.890000000e+00\nGATE_FA = -2.9e+00\n")
    fails_with(post(tmp_path, *FIGURES, log=log), "figure gate_fa is printed 2 times")


def test_measure_with_window_passes(tmp_path):
    log = CLEAN.replace("droop_mv = 1.2345678900e+00", "droop_mv            =  1.234568e+00 from=  1.000000e-03 to=  1.010000e-01")
    assert post(tmp_path, *FIGURES, log=log).returncode == 0


def test_missing_log_fails(tmp_path):
    fails_with(post(tmp_path, *FIGURES), "no run.log")


def test_empty_log_fails(tmp_path):
    fails_with(post(tmp_path, *FIGURES, log="\n"), "run.log is empty")


def test_no_figure_named_fails(tmp_path):
    fails_with(post(tmp_path, log=CLEAN), "usage")


def test_unset_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(POST), *FIGURES], env=environment, capture_output=True, text=True)
    fails_with(done, "SIGNOFF_DIR is not set")


# REAL NGSPICE LOGS

# Two idle hv devices make gmin and source stepping fail at abstol 1e-20, and
# the fallback then prints a gate current of some nA instead of about 0.
TINY = """Two idle hv devices{title}
.lib cornerMOShv.lib mos_tt
{option}
Vg g 0 0.6
Vs s 0 0
Vd d 0 1.2
XM3 s g s 0 sg13_hv_nmos w=2u l=1u
XM4 d g d d sg13_hv_pmos w=2u l=1u
.control
set num_threads=1
op
let gate_a = i(Vg)
print gate_a
.endc
.end
"""


def ngspice_log(folder, option):
    ngspice, stdbuf = shutil.which("ngspice"), shutil.which("stdbuf")
    assert ngspice and stdbuf, "ngspice or stdbuf is not on PATH, so no real log can be made"
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so ngspice can't find the kit"
    spiceinit = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    assert os.path.isfile(spiceinit), f"{spiceinit} is missing"

    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(TINY.format(title=", " + option if option else "", option=option))
    with open(folder / "run.log", "wb") as log:
        subprocess.run([stdbuf, "-oL", ngspice, "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                       env=os.environ | {"PDK": "ihp-sg13g2"}, stdout=log, stderr=subprocess.STDOUT)
    return (folder / "run.log").read_text()


def test_real_clean_log_passes(tmp_path):
    text = ngspice_log(tmp_path, "")
    assert "gate_a = " in text, text
    done = post(tmp_path, "gate_a")
    assert done.returncode == 0, f"{done.stderr}\n{text}"
    assert done.stdout == "" and done.stderr == ""


def test_real_transient_op_fails(tmp_path):
    text = ngspice_log(tmp_path, ".option abstol=1e-20")
    assert "Note: Transient op started" in text, f"ngspice took no transient op this time:\n{text}"
    assert "gate_a = " in text
    fails_with(post(tmp_path, "gate_a"), "transient op")
