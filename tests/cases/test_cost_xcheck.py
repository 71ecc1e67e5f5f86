import csv
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from siklet.sizing import hold

COSTS = ROOT / "doc" / "studies" / "leakage_budget" / "costs.csv"
CORNER, MOS, VIN = "ff_cold", "ff", 0.6
MOVE = 5e-3


def study_row():
    lines = COSTS.read_text().splitlines()
    assert lines and lines[0].startswith("#"), f"{COSTS.name} has no header line"
    rows = [row for row in csv.DictReader(lines[1:]) if row["corner"] == CORNER]
    assert len(rows) == 1, f"{COSTS.name}: {len(rows)} rows for {CORNER}"
    return rows[0]


def deck(subckt, decided, vos):
    """The netlister's hold switch and the decided sense device on H, typed here and not by the study's runner."""
    lines = [
        "G2 cost at the zero point, a second deck beside the leakage-budget runner",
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
        "",
        "* SENSE DEVICE, BODY ON SOURCE, DRAIN HELD ABOVE ITS SOURCE",
        "Vsense h_s gate 0",
        "Vh h_s 0 0",
        f"XS drain gate source source sg13_lv_nmos w={decided.sense_w}u l={decided.sense_l}u ng=1",
        f"Bcascode drain 0 V = v(source) + {decided.sense_cascode}",
        f"Itail source vss {decided.sense_bias}",
        "Rstart source vss 1e9",
        ".nodeset v(source)=-0.3",
        "",
        ".control",
        "set num_threads=1",
    ]
    for name, dp in (("low", decided.dp - MOVE), ("high", decided.dp + MOVE)):
        lines += [f"alter vg2 dc = {dp}", "op", "let into_h = i(vsw) - i(vsense)", f"echo into_h_{name}_a = $&into_h"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def test_g2_cost_at_ff_against_a_second_deck(built, tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    row = study_row()
    decided = hold.load()
    cost = float(row["g2_fa_per_mv"])

    # At the ff zero the 0.15/0.13 um switch loses about 0.6 fA per mV of G2 (doc/leakage-budget.md).
    assert 0.3 < cost < 1.2, cost

    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "deck.sp").write_text(deck(built / "spice" / "hold_switch.spice", decided,
                                           float(row["zero_mv"]) * 1e-3))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, env=env)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    for pattern in (r"Transient op started", r"stepping failed", r"(?i)\berror\b"):
        assert not re.search(pattern, log), log

    found = {}
    for name in ("low", "high"):
        values = re.findall(rf"^into_h_{name}_a = (\S+)$", log, re.M)
        assert len(values) == 1, log
        found[name] = float(values[0])

    # A current into H raises it, so a G2 further above SH must raise the current, as the study says.
    second = (found["high"] - found["low"]) / (2 * MOVE * 1e3) * 1e15
    assert second > 0
    assert second == pytest.approx(cost, rel=0.05)
