import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

POST = ROOT / "benches" / "post.py"
spec = importlib.util.spec_from_file_location("post", POST)
post_module = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post_module)
FIGURES = ["droop_mv", "gate_fa"]

CLEAN = """
Note: No compatibility mode selected!


Circuit: hold droop

Doing analysis at TEMP = 85.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
droop_mv = 1.2345678900e+00
gate_fa = -2.890000000e+00
end of bench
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
    "iteration limit": ("doAnalyses: iteration limit reached\n", "iteration limit reached"),
    "too many iterations": ("doAnalyses: Too many iterations without convergence\n", "iteration limit reached"),
    "singular matrix": ("Warning: singular matrix:  check node f\n\nNote: Starting dynamic gmin stepping\n"
                        "Note: Dynamic gmin stepping completed\n", "singular matrix"),
    "matrix is singular": ("doAnalyses: matrix is singular\n", "singular matrix"),
    "no operating point": ("\nError: The operating point could not be simulated successfully.\n"
                           "    Any of the following steps may fail.!\n", "no operating point"),
    "dc solution": ("\nDC solution failed -\n", "no operating point"),
    "measure out of interval": ("\nError: measure  late  find(AT) : out of interval\n"
                                " meas tran late find v(h) at=20n failed!\n", "a measure failed"),
    "measure line": (" meas tran late find v(h) at=20n failed!\n", "a measure failed"),
    "measure of a param": ("\tmeasure 'par1'  failed\n", "a measure failed"),
    "missing vector": ("Warning from checkvalid: vector late is not available or has zero length.\n",
                       "a vector is missing"),
    "no such variable": ("Error: &late: no such variable.\n", "ngspice error"),
    "bad command": ("Error in command 'optran'\n", "ngspice error"),
    "empty netlist": ("Error: incomplete or empty netlist\n", "ngspice error"),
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
                                  "gate_fa = -2.89e+00Warning: x", "gate_fa = 1.2.3",
                                  "gate_fa = -2.89e+00 garbage nan", "gate_fa = -2.89e+00 nan",
                                  "gate_fa = -2.89e+00 from=  1.0e-03", "gate_fa = -2.89e+00 from= x to= 1.0e-01",
                                  "gate_fa = -2.89e+00 from=  1.0e-03 to=  1.0e-01 garbage",
                                  "gate_fa = -2.89e+00 at=  4.95e-09 garbage", "gate_fa = -2.89e+00 at=",
                                  "gate_fa = -2.89e+00 targ=  2.2e-09 trig=  1.5e-09",
                                  "gate_fa = -2.89e+00,1.000000e-03"])
def test_garbled_figure_fails(tmp_path, line):
    log = CLEAN.replace("gate_fa = -2.890000000e+00", line)
    fails_with(post(tmp_path, *FIGURES, log=log), "figure gate_fa is garbled")


def test_text_after_the_number_fails(tmp_path):
    log = CLEAN.replace("droop_mv = 1.2345678900e+00", "core_droop_mv = 0.44986 garbage nan")
    fails_with(post(tmp_path, "core_droop_mv", "gate_fa", log=log), "figure core_droop_mv is garbled")


def test_repeated_figure_fails(tmp_path):
    log = CLEAN.replace("gate_fa = -2.890000000e+00\n", "gate_fa = -2.890000000e+00\nGATE_FA = -2.9e+00\n")
    fails_with(post(tmp_path, *FIGURES, log=log), "figure gate_fa is printed 2 times")


def test_measure_with_window_passes(tmp_path):
    log = CLEAN.replace("droop_mv = 1.2345678900e+00", "droop_mv            =  1.234568e+00 from=  1.000000e-03 to=  1.010000e-01")
    assert post(tmp_path, *FIGURES, log=log).returncode == 0


@pytest.mark.parametrize("trailer", [" at=  4.950000e-09", ",0.000000e+00", " from=  0.000000e+00 to=  0.000000e+00",
                                     " from=  1.000000e-01 to=  1.000000e-01"])
def test_meas_and_print_trailers_pass(tmp_path, trailer):
    log = CLEAN.replace("droop_mv = 1.2345678900e+00", "droop_mv = 1.2345678900e+00" + trailer)
    done = post(tmp_path, *FIGURES, log=log)
    assert done.returncode == 0, done.stderr


def test_window_run_backwards_fails(tmp_path):
    # ngspice clips a window past the end of the run this way and prints 0
    line = "droop_mv            =  1.234568e+00 from=  1.000001e-01 to=  1.000000e-01"
    fails_with(post(tmp_path, *FIGURES, log=CLEAN.replace("droop_mv = 1.2345678900e+00", line)),
               "figure droop_mv is garbled")


@pytest.mark.parametrize("order", ["singular first", "fallback first"])
def test_gravest_complaint_is_named_in_either_order(tmp_path, order):
    singular = "Warning: singular matrix:  check node f\n"
    fallback = "Note: Transient op started\n"
    lines = singular + fallback if order == "singular first" else fallback + singular
    log = CLEAN.replace("No. of Data Rows", lines + "No. of Data Rows")
    fails_with(post(tmp_path, *FIGURES, log=log), "transient op")


# END LINE

def test_log_without_end_line_fails(tmp_path):
    log = CLEAN.replace("end of bench\n", "")
    fails_with(post(tmp_path, *FIGURES, log=log), "run.log stops before the line 'end of bench'")


def test_log_cut_in_the_last_figure_fails(tmp_path):
    log = CLEAN[:CLEAN.index("gate_fa = -2.890000000e+00") + len("gate_fa = -2.890")]
    fails_with(post(tmp_path, *FIGURES, log=log), "run.log stops before the line 'end of bench'")


def test_log_cut_anywhere_before_the_end_line_fails():
    end = CLEAN.index("end of bench") + len("end of bench")
    passed = [cut for cut in range(end) if post_module.problem(CLEAN[:cut], FIGURES) is None]
    assert not passed, [CLEAN[:cut][-40:] for cut in passed[:3]]
    assert post_module.problem(CLEAN[:end], FIGURES) is None


def test_figure_after_end_line_fails(tmp_path):
    log = CLEAN.replace("gate_fa = -2.890000000e+00\nend of bench\n", "end of bench\ngate_fa = -2.890000000e+00\n")
    fails_with(post(tmp_path, *FIGURES, log=log), "run.log goes on after 'end of bench': 'gate_fa")


def test_end_line_twice_fails(tmp_path):
    log = CLEAN.replace("end of bench\n", "end of bench\nend of bench\n")
    fails_with(post(tmp_path, *FIGURES, log=log), "'end of bench' is printed 2 times")


@pytest.mark.parametrize("tail", ["Note: Simulation executed from .control section \nWarning: x\n",
                                  "Note: Simulation executed from\n",
                                  "Note: Simulation executed from .control section\n" * 2])
def test_more_than_ngspice_note_after_end_line_fails(tmp_path, tail):
    log = CLEAN.replace("Note: Simulation executed from .control section \n", tail)
    fails_with(post(tmp_path, *FIGURES, log=log), "run.log goes on after 'end of bench'")


@pytest.mark.parametrize("tail", ["", "\n\n", "Note: Simulation executed from .control section\n\n  \n"])
def test_end_line_with_or_without_ngspice_note_passes(tmp_path, tail):
    log = CLEAN.replace("Note: Simulation executed from .control section \n", tail)
    done = post(tmp_path, *FIGURES, log=log)
    assert done.returncode == 0, done.stderr


def test_end_line_garbled_fails(tmp_path):
    log = CLEAN.replace("end of bench\n", "end of bench!\n")
    fails_with(post(tmp_path, *FIGURES, log=log), "run.log stops before the line 'end of bench'")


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
{control}
op
let gate_a = i(Vg)
print gate_a
{end}
.endc
.end
"""

# B1 conducts nothing at the first guess, so the first matrix is singular, and
# dynamic gmin stepping then completes.
SINGULAR = """Singular first matrix
V1 a 0 1
Vx x 0 1
B1 a f I = v(x) * (v(a) - v(f))
C2 f 0 1p
.control
set num_threads=1
op
let f_v = v(f)
echo "f_v = $&f_v"
echo "end of bench"
.endc
.end
"""

# The first measure asks for a time past the end of the run. The window of the
# third starts past it, and ngspice prints 0 with the window run backwards.
MEASURES = """Measures past the end of the run
V1 a 0 1
R1 a h 1k
C1 h 0 1p
.control
set num_threads=1
tran 1n 10n
{late}
meas tran v_mid find v(h) at=5n
meas tran v_avg avg v(h) from={start} to=30n
echo "v_mid_v = $&v_mid"
echo "end of bench"
.endc
.end
"""


def ngspice_log(folder, deck):
    ngspice, stdbuf = shutil.which("ngspice"), shutil.which("stdbuf")
    assert ngspice and stdbuf, "ngspice or stdbuf is not on PATH, so no real log can be made"
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so ngspice can't find the kit"
    spiceinit = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    assert os.path.isfile(spiceinit), f"{spiceinit} is missing"

    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    with open(folder / "run.log", "wb") as log:
        subprocess.run([stdbuf, "-oL", ngspice, "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                       env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"},
                       stdout=log, stderr=subprocess.STDOUT)
    return (folder / "run.log").read_text()


def tiny(option="", control="", end='echo "end of bench"'):
    return TINY.format(title=", " + option if option else "", option=option, control=control, end=end)


def test_real_clean_log_passes(tmp_path):
    text = ngspice_log(tmp_path, tiny())
    assert "gate_a = " in text, text
    done = post(tmp_path, "gate_a")
    assert done.returncode == 0, f"{done.stderr}\n{text}"
    assert done.stdout == "" and done.stderr == ""


def test_real_transient_op_fails(tmp_path):
    text = ngspice_log(tmp_path, tiny(".option abstol=1e-20"))
    assert "Note: Transient op started" in text, f"ngspice took no transient op this time:\n{text}"
    assert "gate_a = " in text
    fails_with(post(tmp_path, "gate_a"), "transient op")


def test_real_singular_matrix_fails(tmp_path):
    text = ngspice_log(tmp_path, SINGULAR)
    assert "Warning: singular matrix:  check node f" in text, text
    assert "f_v = 1\n" in text and "stepping failed" not in text, text
    fails_with(post(tmp_path, "f_v"), "singular matrix")


def test_real_iteration_limit_fails(tmp_path):
    # no stepping and no transient op, so the plain iteration gives up
    text = ngspice_log(tmp_path, tiny(".option abstol=1e-20", control="optran 1 0 0 0 10u 0"))
    assert "doAnalyses: Too many iterations without convergence" in text, text
    assert "stepping" not in text and "Transient op" not in text, text
    fails_with(post(tmp_path, "gate_a"), "iteration limit reached")


def test_real_failed_measure_fails(tmp_path):
    text = ngspice_log(tmp_path, MEASURES.format(late="meas tran v_late find v(h) at=20n", start="1n"))
    assert "meas tran v_late find v(h) at=20n failed!" in text, text
    assert "v_mid_v = 1\n" in text, text
    fails_with(post(tmp_path, "v_mid_v"), "a measure failed")


def test_real_measures_within_the_run_pass(tmp_path):
    text = ngspice_log(tmp_path, MEASURES.format(late="", start="1n"))
    assert "from=  1.000000e-09 to=  1.000000e-08" in text, text
    done = post(tmp_path, "v_mid_v", "v_avg")
    assert done.returncode == 0, f"{done.stderr}\n{text}"


def test_real_window_past_the_end_fails(tmp_path):
    text = ngspice_log(tmp_path, MEASURES.format(late="", start="20n"))
    assert "from=  2.000000e-08 to=  1.000000e-08" in text, text
    fails_with(post(tmp_path, "v_mid_v", "v_avg"), "figure v_avg is garbled")


def test_real_log_without_end_line_fails(tmp_path):
    text = ngspice_log(tmp_path, tiny(end=""))
    assert "gate_a = " in text and "Note: Simulation executed from .control section" in text, text
    fails_with(post(tmp_path, "gate_a"), "run.log stops before the line 'end of bench'")


def test_real_log_cut_anywhere_before_the_end_line_fails(tmp_path):
    text = ngspice_log(tmp_path, tiny())
    end = text.index("end of bench") + len("end of bench")
    assert post_module.problem(text, ["gate_a"]) is None, text
    passed = [cut for cut in range(end) if post_module.problem(text[:cut], ["gate_a"]) is None]
    assert not passed, [text[:cut][-40:] for cut in passed[:3]]

    figure = text.index("gate_a = ")
    (tmp_path / "run.log").write_text(text[:figure + len("gate_a = 1.2")])
    fails_with(post(tmp_path, "gate_a"), "run.log stops before the line 'end of bench'")
