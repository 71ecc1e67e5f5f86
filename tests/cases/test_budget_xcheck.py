import csv
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from siklet.sizing import hold

STUDY = ROOT / "doc" / "studies" / "leakage_budget"
TERMINALS = STUDY / "terminals.csv"
COSTS = STUDY / "costs.csv"
CORNER, MOS, VIN = "ff_cold", "ff", 0.6
MOVE = 5e-3   # V, the level moved to either side


def table(path):
    lines = path.read_text().splitlines()
    assert lines and lines[0].startswith("#"), f"{path.name} has no header line"
    return list(csv.DictReader(lines[1:]))


def study_rows():
    """Rows of the study's terminal currents at the cross-checked point, by device."""
    rows = {}
    for row in table(TERMINALS):
        if row["corner"] == CORNER and float(row["vin_v"]) == VIN:
            assert row["device"] not in rows, f"{TERMINALS.name}: {row['device']} repeated at {CORNER} {VIN} V"
            rows[row["device"]] = row
    assert {"m1", "m2", "sense"} <= rows.keys(), f"{TERMINALS.name}: no m1, m2 and sense rows at {CORNER} {VIN} V"
    return rows


def cost_row():
    rows = [row for row in table(COSTS) if row["corner"] == CORNER]
    assert len(rows) == 1, f"{COSTS.name}: {len(rows)} rows for {CORNER}"
    return rows[0]


# DECKS TYPED HERE, NOT BY THE STUDY'S RUNNER
def deck(title, subckt, vos, decided, sense, control):
    """The netlister's hold switch at the hold bias with ground at H, SH - H = vos; its current into H
    is i(vsw). With sense, the decided sense device's gate is on H too, and its current into H is -i(vsense)."""
    lines = [
        title,
        f".lib cornerMOSlv.lib mos_{MOS}",
        f".include {subckt}",
        ".temp 85",
        ".option gmin=1e-15 abstol=1e-15",
        "",
        "* BIAS, GROUND AT H",
        f"Vss vss 0 {-VIN}",
        "Vdd vdd vss 1.2",
        f"Vsh sh 0 {vos:.6e}",
        f"Vg1 sh g1 {decided.dn}",
        f"Vg2 g2 sh {decided.dp}",
        "",
        "* SWITCH, A ON SH",
        "Vsw h_sw 0 0",
        "X1 sh h_sw sh g1 g2 vdd vss hold_switch",
    ]
    if sense:
        lines += [
            "",
            "* SENSE DEVICE, BODY ON SOURCE, DRAIN HELD ABOVE ITS SOURCE",
            "Vh h_s 0 0",
            "Vsense h_s gate 0",
            f"XS drain gate source source sg13_lv_nmos w={decided.sense_w}u l={decided.sense_l}u ng=1",
            f"Bcascode drain 0 V = v(source) + {decided.sense_cascode}",
            f"Itail source vss {decided.sense_bias}",
            "Rstart source vss 1e9",
            ".nodeset v(source)=-0.3",
        ]
    return "\n".join(lines + ["", ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def run_op(tmp_path, text, names):
    """ngspice on text in tmp_path; the figures 'name = number' it prints, each once."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "deck.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, env=env)
    log = run.stdout + run.stderr
    (tmp_path / "deck.log").write_text(log)
    assert run.returncode == 0, log
    for pattern in (r"Transient op started", r"stepping failed", r"(?i)\berror\b"):
        assert not re.search(pattern, log), log
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)$", log, re.M)
        assert len(values) == 1, log
        found[name] = float(values[0])
    return found


# TERMINAL CURRENT
def test_switch_current_into_h_matches_study(built, tmp_path):
    rows = study_rows()
    code = float(rows["m1"]["code_mv"]) * 1e-3
    assert float(rows["m2"]["code_mv"]) * 1e-3 == code

    # From the study's CSV, current into H positive: -27.67 fA (m1) + 39.79 fA (m2) = 12.11 fA.
    expected = (float(rows["m1"]["into_h_fa"]) + float(rows["m2"]["into_h_fa"])) * 1e-15
    assert expected == pytest.approx(12.11e-15, rel=0.01, abs=0)

    # The study's code is the zero of switch plus sense current, so the sense device must carry the opposite.
    assert float(rows["sense"]["into_h_fa"]) * 1e-15 == pytest.approx(-expected, rel=0.01, abs=0)

    control = ["op", "let into_h = i(vsw)", "echo into_h_a = $&into_h"]
    text = deck("hold switch current into H at the study's ff_cold code", built / "spice" / "hold_switch.spice",
                code, hold.load(), False, control)
    found = run_op(tmp_path, text, ["into_h_a"])
    assert found["into_h_a"] == pytest.approx(expected, rel=0.01, abs=0)


# G2 COST
def test_g2_cost_at_ff_against_a_second_deck(built, tmp_path):
    row = cost_row()
    decided = hold.load()
    cost = float(row["g2_fa_per_mv"])

    # At the ff zero the 0.15/0.13 um switch loses about 0.6 fA per mV of G2 (doc/leakage-budget.md).
    assert 0.3 < cost < 1.2, cost

    control = []
    for name, dp in (("low", decided.dp - MOVE), ("high", decided.dp + MOVE)):
        control += [f"alter vg2 dc = {dp}", "op", "let into_h = i(vsw) - i(vsense)", f"echo into_h_{name}_a = $&into_h"]
    text = deck("G2 cost at the zero point, a second deck beside the leakage-budget runner",
                built / "spice" / "hold_switch.spice", float(row["zero_mv"]) * 1e-3, decided, True, control)
    found = run_op(tmp_path, text, ["into_h_low_a", "into_h_high_a"])

    # A current into H raises it, so a G2 further above SH must raise the current, as the study says.
    second = (found["into_h_high_a"] - found["into_h_low_a"]) / (2 * MOVE * 1e3) * 1e15
    assert second > 0
    assert second == pytest.approx(cost, rel=0.05)
