#!/usr/bin/env python3
"""Input-referred offset of the DDA's first pass: Monte Carlo of its first stage against the hand sigma."""
import argparse
import csv
import datetime
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "benches"))

import post  # noqa: E402
from siklet.sizing import hold  # noqa: E402

# CONDITIONS
SAMPLES = 40
SEED = 20261224
TEMPERATURE = 85
VDD = 1.2
OPTIONS = "gmin=1e-15 abstol=1e-15"
CATCH_SHARE = 0.05      # mc_yield asks 0.95 of its 40 samples

# NULLING SWEEP
# Every partner's gate sits at VIN plus one swept source, and each stage's offset is where its
# branch imbalance crosses zero. A high-gain loop on each gate was tried first, but its op fell
# through gmin and source stepping and settled with the gates on their clamp.
SWEEP = 0.12            # V either side of VIN
SWEEP_STEP = 0.5e-3     # V

OUT = REPO / "doc" / "studies" / "dda_offset"
KINDS = ("whole", "halved")


class StudyError(RuntimeError):
    pass


def commit_id():
    try:
        head = subprocess.run(["git", "-C", str(REPO), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        # The table this script writes doesn't count as a change.
        dirty = subprocess.run(["git", "-C", str(REPO), "status", "--porcelain", "--", "doc/studies/dda_offset.py",
                                "siklet", "cells/decisions", "benches"],
                               capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("+uncommitted" if dirty else "")


# DECK
def bias_lines(decided):
    """Fold and load gate voltages at their decided currents and Vds, from the sizing op."""
    op = hold.operating_point(decided)
    return ["* bias voltages of the mismatch-free devices", f"Vbp vbp 0 {op['vg_fold']:.9g}",
            f"Vbn vbn 0 {op['vg_load']:.9g}"]


def stage_lines(decided, name, partner_w):
    """One first stage: the main pair on an ideal tail, drains held by ideal cascodes, and fold and
    load devices on the bias voltages. The partner's gate follows the sweep."""
    w, l, vin = decided.sense_w, decided.sense_l, decided.cal_vin
    cascode = decided.sense_cascode
    fold, load = decided.fold, decided.load
    body = f"t_{name}" if decided.sense_topology == "bootstrapped_nmos" else "0"
    lines = [f"* stage {name}", f"IT_{name} t_{name} 0 {2 * decided.sense_bias:g}"]
    for side, gate, width in (("h", "vin", w), ("p", f"gp_{name}", partner_w)):
        n = f"{name}_{side}"
        lines += [
            f"XM_{n} dm_{n} {gate} t_{name} {body} sg13_lv_nmos w={width:g}u l={l:g}u ng=1",
            f"VM_{n} dm_{n} cm_{n} 0",
            f"BM_{n} cm_{n} 0 V = v(t_{name}) + {cascode:g}",
            f"XF_{n} df_{n} vbp vdd vdd sg13_lv_pmos w={fold.w:g}u l={fold.l:g}u ng=1",
            f"VF_{n} df_{n} 0 {VDD - hold.RAIL_VDS:g}",
            f"XL_{n} dl_{n} vbn 0 0 sg13_lv_nmos w={load.w:g}u l={load.l:g}u ng=1",
            f"VL_{n} dl_{n} 0 {hold.RAIL_VDS:g}",
        ]

    # Each meter reads its current positive into the cascode node, so a side's branch current
    # (fold less main less load) is the sum of its three meters.
    branch = {side: f"(i(VF_{name}_{side}) + i(VM_{name}_{side}) + i(VL_{name}_{side}))" for side in "hp"}
    lines += [
        f"BI_{name} imb_{name} 0 V = {branch['h']} - {branch['p']}",
        f"EG_{name} gp_{name} vin sweep 0 1",
        f".nodeset v(t_{name})={vin - 0.15:g}",
    ]
    return lines


def deck(decided):
    out = [
        "DDA first pass: first-stage offset with the kit's mismatch, partner whole and halved",
        ".lib cornerMOSlv.lib mos_tt_mismatch",
        f".temp {TEMPERATURE}",
        f".option seed={SEED} {OPTIONS}",
        f"Vdd vdd 0 {VDD}",
        f"Vin vin 0 {decided.cal_vin:g}",
        "Vsweep sweep 0 0",
        "",
    ] + bias_lines(decided) + [""]
    for kind, partner_w in (("whole", decided.sense_w), ("halved", decided.sense_w / 2)):
        for k in range(SAMPLES):
            out += stage_lines(decided, f"{kind}{k}", partner_w)
    out += [
        "",
        ".control",
        "set num_threads=1",
        f"dc Vsweep {-SWEEP:g} {SWEEP:g} {SWEEP_STEP:g}",
    ]
    for kind in KINDS:
        for k in range(SAMPLES):
            out.append(f"meas dc null_{kind}{k} when v(imb_{kind}{k})=0")
    out += ["echo end of bench", ".endc", ".end", ""]
    return "\n".join(out)


def figure_names():
    return [f"null_{kind}{k}" for kind in KINDS for k in range(SAMPLES)]


# RUN
def run(root, text):
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    shutil.copy(Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", root / ".spiceinit")
    (root / "offset.sp").write_text(text)
    log_path = root / "offset.log"
    try:
        with open(log_path, "w") as log:
            rc = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=root, stdout=log, stderr=subprocess.STDOUT,
                                env=env).returncode
    except OSError as e:
        raise StudyError(f"ngspice did not run {root / 'offset.sp'}: {e}") from None
    log_text = log_path.read_text(errors="replace")
    names = figure_names()
    why = post.problem(log_text, names)
    if rc or why:
        raise StudyError(f"{log_path}: {why or f'ngspice exit code {rc}'}")
    return {name: post.figure_value(post.figure_lines(log_text, name)[0]) for name in names}


# FIGURES
def spread(values):
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((x - mean) ** 2 for x in values) / (len(values) - 1))


def saturates(offset, zero, half_range):
    """The code that cancels an offset lies at zero - offset, and saturates past the half range."""
    return abs(zero - offset) > half_range


def caught(saturated, samples):
    """The halved fault is caught when more than CATCH_SHARE of its samples saturate the trim."""
    return saturated > CATCH_SHARE * samples


def write_csv(path, header, rows, stamp):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        f.write(f"# {stamp}\n")
        writer = csv.writer(f, lineterminator="\n")
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{v:.6g}" if isinstance(v, float) else v for v in row])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=REPO / "build" / "studies" / "dda_offset")
    parser.add_argument("--zero-mv", type=float, default=0.0,
                        help="zero-current code of the hold core at tt, 85 C and the calibration VIN, in mV")
    parser.add_argument("--zero-from", default="not given, taken as 0",
                        help="where --zero-mv comes from, for the table's header")
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("dda_offset: PDK_ROOT must name the kit root")

    try:
        decided = hold.load()
        terms = hold.offset_terms(decided)
        half_range = hold.trim_range(decided)
        op = hold.operating_point(decided)
    except (hold.DecisionError, RuntimeError) as e:
        sys.exit(f"dda_offset: {e}")
    sigma_hand = math.sqrt(sum(t ** 2 for t in terms.values()))
    zero = args.zero_mv * 1e-3

    commit = commit_id()
    try:
        figures = run(args.root, deck(decided))
    except StudyError as e:
        sys.exit(f"dda_offset: {e}")

    # the partner's gate is VIN plus the sweep, so the offset V(H side) - V(partner) is minus the null
    offsets = {kind: [-figures[f"null_{kind}{k}"] for k in range(SAMPLES)] for kind in KINDS}
    saturated = {kind: sum(saturates(x, zero, half_range) for x in offsets[kind]) for kind in KINDS}
    mean_whole, sigma_whole = spread(offsets["whole"])
    mean_halved, sigma_halved = spread(offsets["halved"])

    stamp = (f"generated by doc/studies/dda_offset.py at commit {commit}, "
             f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC; rerun it rather than edit")
    rows = []
    for k in range(SAMPLES):
        row = [k]
        for kind in KINDS:
            x = offsets[kind][k]
            row += [x * 1e3, (zero - x) * 1e3, int(saturates(x, zero, half_range))]
        rows.append(row)
    write_csv(OUT / "offset.csv", ["sample", "offset_whole_mv", "code_whole_mv", "saturated_whole",
                                   "offset_halved_mv", "code_halved_mv", "saturated_halved"], rows, stamp)

    summary = [(f"hand_{name}_mv", t * 1e3) for name, t in terms.items()] + [
        ("sigma_hand_mv", sigma_hand * 1e3),
        ("sigma_mc_mv", sigma_whole * 1e3),
        ("mc_over_hand", sigma_whole / sigma_hand),
        ("mean_whole_mv", mean_whole * 1e3),
        ("mean_halved_mv", mean_halved * 1e3),
        ("sigma_halved_mv", sigma_halved * 1e3),
        ("halved_shift_mv", (mean_halved - mean_whole) * 1e3),
        ("trim_range_mv", half_range * 1e3),
        ("trim_codes", hold.trim_codes(decided)),
        ("zero_tt_mv", args.zero_mv),
        ("zero_tt_from", args.zero_from),
        ("saturated_whole", saturated["whole"]),
        ("saturated_halved", saturated["halved"]),
        ("yield_whole", 1 - saturated["whole"] / SAMPLES),
        ("yield_halved", 1 - saturated["halved"] / SAMPLES),
        ("halved_caught", "yes" if caught(saturated["halved"], SAMPLES) else "no"),
        ("bias_vbp_v", op["vg_fold"]),
        ("bias_vbn_v", op["vg_load"]),
    ]
    write_csv(OUT / "summary.csv", ["figure", "value"], summary, stamp)
    for key, value in summary:
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
