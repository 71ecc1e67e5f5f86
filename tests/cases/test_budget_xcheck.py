import csv
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from siklet.sizing import hold

TERMINALS = ROOT / "doc" / "studies" / "leakage_budget" / "terminals.csv"
CORNER, VIN = "ff_cold", 0.6


def study_rows():
    """Rows of the study's terminal currents at the cross-checked point, by device."""
    lines = TERMINALS.read_text().splitlines()
    assert lines[0].startswith("#")
    rows = {}
    for row in csv.DictReader(lines[1:]):
        if row["corner"] == CORNER and float(row["vin_v"]) == VIN:
            assert row["device"] not in rows, f"{TERMINALS.name}: {row['device']} repeated at {CORNER} {VIN} V"
            rows[row["device"]] = row
    assert {"m1", "m2", "sense"} <= rows.keys(), f"{TERMINALS.name}: no m1, m2 and sense rows at {CORNER} {VIN} V"
    return rows


def deck(subckt, code, decided):
    return "\n".join([
        "hold switch current into H at the study's ff_cold code",
        ".lib cornerMOSlv.lib mos_ff",
        f".include {subckt}",
        ".temp 85",
        ".option gmin=1e-15 abstol=1e-15",
        "",
        "* BIAS, GROUND AT H",
        f"Vss vss 0 {-VIN}",
        "Vdd vdd vss 1.2",
        f"Vsh sh 0 {code:.6e}",
        f"Vg1 sh g1 {decided.dn}",
        f"Vg2 g2 sh {decided.dp}",
        "",
        "* SWITCH, A ON SH; i(Vh) is the current out of the H pin into H",
        "Vh h_pin 0 0",
        "X1 sh h_pin sh g1 g2 vdd vss hold_switch",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let into_h = i(vh)",
        "echo into_h_a = $&into_h",
        ".endc",
        ".end",
        "",
    ])


def test_switch_current_into_h_matches_study(built, tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    rows = study_rows()
    code = float(rows["m1"]["code_mv"]) * 1e-3
    assert float(rows["m2"]["code_mv"]) * 1e-3 == code

    # From the study's CSV, current into H positive: -27.67 fA (m1) + 39.79 fA (m2) = 12.11 fA.
    expected = (float(rows["m1"]["into_h_fa"]) + float(rows["m2"]["into_h_fa"])) * 1e-15
    assert expected == pytest.approx(12.11e-15, rel=0.01, abs=0)

    # The study's code is the zero of switch plus sense current, so the sense device must carry the opposite.
    assert float(rows["sense"]["into_h_fa"]) * 1e-15 == pytest.approx(-expected, rel=0.01, abs=0)

    # RUN
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "deck.sp").write_text(deck(built / "spice" / "hold_switch.spice", code, hold.load()))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, env=env)
    log = run.stdout + run.stderr
    (tmp_path / "deck.log").write_text(log)
    assert run.returncode == 0, log
    for pattern in (r"Transient op started", r"stepping failed", r"(?i)\berror\b"):
        assert not re.search(pattern, log), log

    # CHECK
    found = re.findall(r"^into_h_a = (\S+)$", log, re.M)
    assert len(found) == 1, log
    assert float(found[0]) == pytest.approx(expected, rel=0.01, abs=0)
