#!/usr/bin/env python3
"""What each mV of shield level costs on H at the hold switch's zero-current point, per corner at 85 C."""
import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import leakage_budget as study  # noqa: E402

REPO = study.REPO
RUNS = REPO / "build" / "studies" / "level_cost"
TABLE = HERE / "leakage_budget" / "level_cost.csv"
TEMP = 85
VIN = 0.6
LEVEL = 0.28             # dn = dp as decided
MOVE = 5e-3              # each level moved by this much to either side
VOS_SPAN, VOS_STEP = 10e-3, 0.05e-3
AGREE = (0.01, 0.2e-15)  # tight against default options: relative, absolute (A)

# Points of the op runs after the zero is found: (name, dn, dp, SH - H offset from the zero)
POINTS = (
    ("zero", LEVEL, LEVEL, 0.0),
    ("dp_low", LEVEL, LEVEL - MOVE, 0.0),
    ("dp_high", LEVEL, LEVEL + MOVE, 0.0),
    ("dn_low", LEVEL - MOVE, LEVEL, 0.0),
    ("dn_high", LEVEL + MOVE, LEVEL, 0.0),
    ("vos_low", LEVEL, LEVEL, -0.5e-3),
    ("vos_high", LEVEL, LEVEL, 0.5e-3),
)


def deck(mos, options):
    lines = [
        "level cost: hold switch alone at its zero-current point, shield levels moved to either side",
        f".lib cornerMOSlv.lib mos_{mos}",
        f".temp {TEMP}",
        f".option {options}",
        ".include spice/hold_switch.spice",
        "",
        "* Ground is at H, and Vm measures the switch's current out of H.",
        "Vh h 0 0",
        "Vm h hsw 0",
        f"Vss vss 0 {-VIN}",
        "Vdd vdd vss 1.2",
        "Vos sh h 0",
        f"Vdn sh g1 {LEVEL}",
        f"Vdp g2 sh {LEVEL}",
        "Xsw sh hsw sh g1 g2 vdd vss hold_switch",
        "",
        ".control",
        "set num_threads=1",
        f"dc vos {-VOS_SPAN} {VOS_SPAN} {VOS_STEP}",
        "meas dc vos0 when i(vm)=0 cross=1",
        "let vos0_mv = vos0 * 1e3",
        "echo vos0_mv = $&vos0_mv",
        "set vos0 = \"$&vos0\"",
    ]
    for name, dn, dp, offset in POINTS:
        lines += [
            f"alter vdn dc = {dn}",
            f"alter vdp dc = {dp}",
            f"let vos_here = $vos0 + {offset}",
            "alter vos dc = $&vos_here",
            "op",
            "let i_fa = -i(vm) * 1e15",
            f"echo i_{name}_fa = $&i_fa",
        ]
    lines += ["echo level_cost done", ".endc", ".end", ""]
    return "\n".join(lines)


FIGURES = ["vos0_mv"] + [f"i_{name}_fa" for name, *_ in POINTS]


def figures(log):
    text = log.read_text(errors="replace")
    out = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1 or not study.NUMBER.match(found[0]):
            raise SystemExit(f"level_cost: {log}: figure {name} missing, repeated or garbled")
        out[name] = float(found[0])
    if not re.search(r"^level_cost done$", text, re.M):
        raise SystemExit(f"level_cost: {log}: the run did not reach its last line")
    return out


def run(corner, options, spice):
    mos = study.CORNERS[corner][0]
    folder = RUNS / f"{corner}_{options}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copytree(spice, folder / "spice")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    shutil.copy(Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "level.sp").write_text(deck(mos, study.OPTIONS[options]))
    with open(folder / "level.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "level.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                            env=env).returncode
    reasons = study.check_log(folder / "level.log")
    if rc:
        reasons.insert(0, f"ngspice exit code {rc}")
    if reasons:
        raise SystemExit(f"level_cost: {folder / 'level.log'}: " + "; ".join(reasons))
    return figures(folder / "level.log")


def costs(f):
    """fA per mV of each cause, from the op points around the zero."""
    per_mv = 2 * MOVE * 1e3
    return {
        "vos0_mv": f["vos0_mv"],
        "i_zero_fa": f["i_zero_fa"],
        "sh_minus_h_fa_per_mv": f["i_vos_high_fa"] - f["i_vos_low_fa"],
        "g2_fa_per_mv": (f["i_dp_high_fa"] - f["i_dp_low_fa"]) / per_mv,
        "g1_fa_per_mv": (f["i_dn_low_fa"] - f["i_dn_high_fa"]) / per_mv,
        "i_dp_low_fa": f["i_dp_low_fa"],
        "i_dp_high_fa": f["i_dp_high_fa"],
    }


def main():
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("level_cost: PDK_ROOT is not set")
    RUNS.mkdir(parents=True, exist_ok=True)
    build = subprocess.run([sys.executable, "-m", "siklet", "build", "--out", str(RUNS / "cells"),
                            "cells/hold_switch.yaml"], cwd=REPO, capture_output=True, text=True)
    spice = RUNS / "cells" / "spice"
    if build.returncode or not (spice / "hold_switch.spice").is_file():
        raise SystemExit(f"level_cost: siklet build of cells/hold_switch.yaml failed: {build.stderr.strip()}")

    work = [(corner, options) for corner in study.CORNERS for options in study.OPTIONS]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = dict(zip(work, pool.map(lambda item: run(*item, spice), work)))

    # every current with the tight options must agree with ngspice's defaults
    for corner in study.CORNERS:
        tight, default = results[(corner, "tight")], results[(corner, "default")]
        for name in FIGURES[1:]:
            a, b = tight[name] * 1e-15, default[name] * 1e-15
            if abs(a - b) > AGREE[0] * abs(b) + AGREE[1]:
                raise SystemExit(f"level_cost: {corner} {name}: {tight[name]:.4g} fA against {default[name]:.4g} "
                                 "fA with the default options")

    rows = [{"corner": corner} | {k: f"{v:.4g}" for k, v in costs(results[(corner, "tight")]).items()}
            for corner in study.CORNERS]
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with open(TABLE, "w", newline="") as f:
        f.write(f"# doc/studies/level_cost.py at commit {study.commit_id()}, {TEMP} C, VIN {VIN} V, hold_switch "
                f"from cells/hold_switch.yaml, dn = dp = {LEVEL} V, levels moved by +/-{MOVE * 1e3:g} mV\n")
        writer = csv.DictWriter(f, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print("  ".join(f"{k} {v}" for k, v in row.items()))
    print(f"wrote {TABLE.relative_to(REPO)}")


if __name__ == "__main__":
    main()
