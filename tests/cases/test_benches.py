import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT, populate, replace_once

CONFIG = "signoff/shielded_sh.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RUN_LINE = re.compile(r"(?P<bench>\w+) (?P<corner>\w+) (?P<point>[^:]*): (?P<body>.*)")
FIGURE = re.compile(rf"(\w+)=({NUMBER})")
HOLD_TIME = 0.1  # s
FLOOR_MV = 0.2
END_ECHO = 'echo "end of bench"\n'


# PROJECT COPIES

@pytest.fixture(scope="module")
def project(built, tmp_path_factory):
    return populate(tmp_path_factory.mktemp("bench_project"), ROOT, built)


@pytest.fixture(scope="module")
def variant(project, tmp_path_factory):
    def make(path, old, new):
        folder = populate(tmp_path_factory.mktemp("bench_variant"), project, project / "build")
        return replace_once(folder, path, old, new)

    return make


# SIGNOFF SIM

def run_lines(folder, bench, corner=None, vin=None):
    """The body of each run line of `signoff sim`, by (corner, vin), and the folder of the run decks."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    cmd = ["signoff", "sim", CONFIG, bench]
    if corner:
        cmd += ["--corner", corner]
    if vin:
        cmd += ["--at", f"vin={vin}"]
    try:
        run = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(cmd)} timed out")
    log = f"{' '.join(cmd)} exited {run.returncode}\n{run.stdout}\n{run.stderr}"
    if run.returncode not in (0, 1):
        pytest.fail(log)

    bodies = {}
    decks = None
    for line in run.stdout.splitlines():
        if line.startswith("row ") or not line.strip():
            continue
        if line.startswith("Not a sign-off."):
            match = re.search(r"runs in (\S+)$", line)
            decks = folder / match[1] if match else None
            continue
        match = RUN_LINE.fullmatch(line)
        if not match or match["bench"] != bench:
            pytest.fail(f"unparsed line '{line}'\n{log}")
        point = dict(item.split("=", 1) for item in match["point"].split())
        key = (match["corner"], round(float(point["vin"]), 6))
        if key in bodies:
            pytest.fail(f"two runs at {key}\n{log}")
        bodies[key] = (line, match["body"])
    if not bodies:
        pytest.fail(f"no run line\n{log}")
    if decks is None or not decks.is_dir():
        pytest.fail(f"no folder of run decks named\n{log}")
    return bodies, decks


def figures(body):
    """The figures of a run line as floats, or None when the line is a void run's reason."""
    items = body.split(", ")
    matches = [FIGURE.fullmatch(item) for item in items]
    if not all(matches):
        return None
    return {match[1]: float(match[2]) for match in matches}


def sim(folder, bench, corner=None, vin=None):
    bodies, decks = run_lines(folder, bench, corner, vin)
    runs = {}
    for key, (line, body) in bodies.items():
        values = figures(body)
        if values is None:
            pytest.fail(f"void or unparsed run: {line}")
        runs[key] = values
    return runs, decks


def check_decks(decks, present=None, absent=None):
    """Every run deck of a variant holds its edit, so an unedited run can't pass for it."""
    paths = sorted(decks.glob("*/*/run.sp"))
    if not paths:
        pytest.fail(f"no run.sp under {decks}")
    for path in paths:
        text = path.read_text()
        if present is not None and present not in text:
            pytest.fail(f"{path} lacks {present!r}")
        if absent is not None and absent in text:
            pytest.fail(f"{path} still holds {absent!r}")


def pick(runs, corner, vin):
    key = (corner, round(vin, 6))
    if key not in runs:
        pytest.fail(f"no run at {corner}, VIN {vin}: {sorted(runs)}")
    return runs[key]


@pytest.fixture(scope="module")
def droop_runs(project):
    runs, _ = sim(project, "droop", corner="tt,ff_cold", vin="0.35,0.6")
    return runs


# DROOP BENCH

def test_droop_matches_hand_calculation(droop_runs):
    run = pick(droop_runs, "ff_cold", 0.6)

    # The code sits half a 0.04 mV step above the zero-current point, where the 0.15/0.13 um hold
    # switch at dn = dp = 0.25 V passes 83.7 fA/mV at ff_cold, 85 C (leakage-budget study, switch.csv,
    # schematic): 0.02 mV * 83.7 fA/mV = 1.67 fA into H. Over 100 ms on the extracted 944 fF:
    # 1.67e-15 A * 0.1 s / 944e-15 F = 0.177 mV, rising.
    hand_mv = 0.02 * 83.7e-15 * 0.1 / 944e-15 * 1e3
    assert abs(run["predicted_mv"] - hand_mv) <= 0.03 * hand_mv, run

    expected_mv = run["i_h_fa"] * HOLD_TIME / run["c_h_ff"] * 1e3
    assert abs(run["predicted_mv"] - expected_mv) <= 1e-3 * abs(expected_mv), run
    assert run["droop_signed_mv"] * expected_mv > 0, run
    assert abs(run["droop_signed_mv"] - expected_mv) <= 0.1 * abs(expected_mv), run
    assert run["xcheck_err_mv"] == 0, run


def test_droop_ignores_hold_edge_time(droop_runs, variant):
    # edge three time steps later
    folder = variant("benches/hold_core.inc", "t_sample=10u", "t_sample=40u")
    moved, decks = sim(folder, "droop", corner="tt,ff_cold", vin="0.35,0.6")
    check_decks(decks, present="t_sample=40u")

    for corner, vin in (("tt", 0.35), ("ff_cold", 0.6)):
        before = pick(droop_runs, corner, vin)["droop_signed_mv"]
        after = pick(moved, corner, vin)["droop_signed_mv"]
        assert abs(after - before) < 0.005, (corner, vin, before, after)


def test_droop_and_prediction_follow_dda_offset(droop_runs, variant):
    old = "let vos_code = vos0 + trim_step / 2"
    folder = variant("benches/hold_calibrate.inc", old, old + " + 3m")
    runs, decks = sim(folder, "droop", corner="tt", vin="0.6")
    check_decks(decks, present=old + " + 3m")
    base = pick(droop_runs, "tt", 0.6)
    offset = pick(runs, "tt", 0.6)
    assert base["trim_saturated"] == 0 and offset["trim_saturated"] == 0, (base, offset)

    # about 36 fA/mV at tt, so near +11 mV over the hold
    droop_step = offset["droop_signed_mv"] - base["droop_signed_mv"]
    predicted_step = offset["predicted_mv"] - base["predicted_mv"]
    assert droop_step * base["droop_signed_mv"] > 0, (base, offset)
    assert droop_step * predicted_step > 0, (base, offset)
    assert abs(droop_step) > 0.1 and abs(predicted_step) > 0.1, (base, offset)
    assert abs(offset["droop_signed_mv"]) > abs(base["droop_signed_mv"]), (base, offset)
    assert abs(offset["predicted_mv"]) > abs(base["predicted_mv"]), (base, offset)

    assert abs(offset["droop_signed_mv"] - offset["predicted_mv"]) <= 0.3 * abs(offset["predicted_mv"]), offset
    assert offset["xcheck_err_mv"] == 0, offset


def test_missing_figure_voids_run(variant):
    line = 'echo "c_h_ff = $c_h_ff"\n'
    folder = variant("benches/droop.sp", line, "")
    bodies, decks = run_lines(folder, "droop", corner="tt", vin="0.6")
    check_decks(decks, absent=line)

    assert list(bodies) == [("tt", 0.6)], bodies
    text, body = bodies[("tt", 0.6)]
    assert figures(body) is None, text
    assert "figure c_h_ff is missing" in body, text


def test_deck_without_end_line_voids_run(variant):
    folder = variant("benches/floor.sp", END_ECHO, "")
    bodies, decks = run_lines(folder, "floor", corner="tt", vin="0.6")
    check_decks(decks, absent=END_ECHO)

    assert list(bodies) == [("tt", 0.6)], bodies
    text, body = bodies[("tt", 0.6)]
    assert figures(body) is None, text
    assert "run.log stops before the line 'end of bench'" in body, text


def test_every_deck_prints_the_end_line_last():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    decks = [bench["deck"] for bench in config["bench"]] + ["benches/settings/hold_core_survey.sp"]
    for deck in decks:
        lines = [line.strip() for line in (ROOT / deck).read_text().splitlines()]
        if lines.count(".endc") != 1:
            pytest.fail(f"{deck} has {lines.count('.endc')} .endc lines, not one")
        printing = [line for line in lines[:lines.index(".endc")] if re.match(r"(echo|print|meas)\b", line)]
        assert printing and printing[-1] == END_ECHO.strip(), (deck, printing[-3:])
        assert lines.count(END_ECHO.strip()) == 1, deck


# FLOOR BENCH

CFLOOR = "Cfloor f vss 1p\n"


@pytest.mark.parametrize("inject", [
    "Iinject_standin vss f PWL(0 0 {t_sample} 0 {t_sample + t_edge} 20f)\n",   # on at the hold edge
    "Iinject_standin vss f 20f\n",                                             # on through sample too
], ids=["from_hold_edge", "constant"])
def test_floor_integrates_injected_current(variant, inject):
    folder = variant("benches/floor.sp", CFLOOR, CFLOOR + inject)
    runs, decks = sim(folder, "floor", corner="tt", vin="0.6")
    check_decks(decks, present=inject)

    # 20 fA * 100 ms / 1 pF, into f
    run = pick(runs, "tt", 0.6)
    assert abs(run["floor_signed_mv"] - 2.0) <= 0.2, run


def test_floor_clean_everywhere(project):
    limits = tomllib.loads((project / "signoff" / "shielded_sh.limits.toml").read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    row = next(spec for spec in limits["spec"] if spec["name"] == "sim_floor")
    points = {(corner, round(vin, 6)) for corner in corners for vin in row["at"]["vin"]}

    runs, _ = sim(project, "floor")
    assert set(runs) == points
    for key, run in runs.items():
        assert run["droop_mv"] < FLOOR_MV, (key, run)


def test_floor_fault_patch_fails_the_floor_row(project, tmp_path):
    folder = populate(tmp_path / "fault", project, project / "build")
    patch = ROOT / "tests" / "faults" / "floor_20fa.patch"
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-F0", "-i", str(patch)], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, f"{patch.name} does not apply:\n{done.stdout}{done.stderr}"
    runs, decks = sim(folder, "floor", corner="tt", vin="0.6")
    check_decks(decks, present="Iinject_fault vss f 20f")

    run = pick(runs, "tt", 0.6)
    assert run["droop_mv"] > FLOOR_MV, run
    assert abs(run["floor_signed_mv"] - 2.0) <= 0.2, run


def test_floor_sees_rshunt(variant):
    option = ".option rshunt=1e12\n"
    folder = variant("benches/floor.sp", CFLOOR, CFLOOR + option)
    runs, decks = sim(folder, "floor", corner="tt", vin="0.6")
    check_decks(decks, present=option)

    run = pick(runs, "tt", 0.6)
    assert run["droop_mv"] > FLOOR_MV, run


# RATIO BENCH

def expected_ratio(run):
    return abs(run["dv_tg_mv"]) / max(abs(run["dv_sh_mv"]), 0.05)


def test_ratio_at_fast_corner(project):
    runs, _ = sim(project, "ratio", corner="ff_cold", vin="0.85")
    run = pick(runs, "ff_cold", 0.85)

    assert run["core_droop_ratio"] >= 10, run
    assert abs(run["core_droop_ratio"] - expected_ratio(run)) <= 1e-3 * expected_ratio(run), run


def test_ratio_floors_small_droop(variant):
    old = "let vos_code = vos0 + trim_step / 2"
    folder = variant("benches/hold_calibrate.inc", old, "let vos_code = vos0")
    runs, decks = sim(folder, "ratio", corner="ff_cold", vin="0.85")
    check_decks(decks, absent=old)
    run = pick(runs, "ff_cold", 0.85)

    # on the zero-current point
    assert abs(run["dv_sh_mv"]) < 0.05, run
    floored = abs(run["dv_tg_mv"]) / 0.05
    assert abs(run["core_droop_ratio"] - floored) <= 1e-3 * floored, run


def test_floor_sees_the_switch_at_default_gmin(variant):
    # ngspice's default gmin of 1e-12 makes the stand-in switch's off resistance 1e12 ohm. With
    # 0.7 V across it in hold at VIN 0.35 V, about 0.7 pA, 70 mV in 100 ms.
    options = 'options = "gmin=1e-18 abstol=1e-20"'
    folder = variant("signoff/sim_options.toml", options, 'options = "abstol=1e-20"')
    runs, _ = sim(folder, "floor", corner="tt", vin="0.35")

    run = pick(runs, "tt", 0.35)
    assert 50 < run["droop_mv"] < 90, run
