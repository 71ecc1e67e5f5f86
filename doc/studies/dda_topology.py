#!/usr/bin/env python3
"""DDA topology study: the lv devices' intrinsic gain, and three first-pass DDAs as the S/H's follower."""
import argparse
import csv
import datetime
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "benches"))

import post  # noqa: E402
from siklet.sizing import hold  # noqa: E402
from siklet.sizing.decisions import DecisionError  # noqa: E402

OUT = REPO / "doc" / "studies" / "dda_topology"
BUDGET = REPO / "doc" / "studies" / "leakage_budget" / "summary.csv"

# CONDITIONS
CORNERS = ("ff", "tt", "ss")
TEMPERATURE = 85
GAIN_CONDITIONS = (("ff", 85), ("tt", 85), ("ss", 85), ("tt", 27))
VDD = 1.2
VINS = (0.35, 0.6, 0.85)
VIN_REF = 0.6

# The tracking figures are differences of tens of uV, so reltol and vntol sit far below ngspice's defaults.
# Gmin stepping fails on the servoed cascodes and source stepping then converges, so the ops go straight
# to source stepping (gminsteps=0), which gives the same op to a few nV on the other decks.
OPTIONS = "gminsteps=0 gmin=1e-15 abstol=1e-15 reltol=1e-6 vntol=1e-10"
TRAN_OPTIONS = "gminsteps=0 gmin=1e-15 abstol=1e-15 reltol=1e-5 vntol=1e-8"
# The gain sweep holds every node by a source. Its first op falls through stepping at abstol 1e-15 on the
# 1/8 um pmos at ff, so it keeps ngspice's abstol.
GAIN_OPTIONS = "abstol=1e-12 reltol=1e-5"

# INTRINSIC GAIN GRID
GAIN_DEVICES = (        # (model, drain current A, W um), as the DDA will use them
    ("nmos", 50e-9, 1.0),
    ("nmos", 100e-9, 1.0),
    ("pmos", 100e-9, 1.0),
    ("pmos", 2e-6, 4.0),
)
GAIN_L = (0.13, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)
GAIN_VDS = (0.15, 0.3, 0.45, 0.6)
GAIN_SWEEP = (-0.3, 1.0, 0.5e-3)       # V of |Vgs|, from below zero because the least Vgs is under 0.1 V at ff

# FIRST PASS BESIDE THE DECIDED DEVICES
# The main pair, fold sources, load mirror, Miller capacitor and sense cascode voltage come from
# cells/decisions/hold.yaml; these are the devices the decisions do not hold yet.
INPUT_CASCODE = (1.0, 4.0)      # um, nmos, body on the common source
PMOS_CASCODE = (1.0, 1.0)
MIRROR_CASCODE = (1.0, 1.0)
TAIL_CASCODE = (4.0, 4.0)
TAIL_BOTTOM = (1.0, 4.0)
TAIL_BOTTOM_VDS = 0.12          # V, set by the tail cascode's bias
FOLD_VDS = 0.15                 # V across the fold sources, set by the pmos cascodes' bias
SECOND_STAGE = (4.0, 1.0)       # um, pmos common source
SECOND_SINK = (4.0, 2.0)        # um, nmos
SECOND_CURRENT = 2.5e-6         # A
NULLING_R = 300e3               # ohm
BOOST_GAIN = 100                # 40 dB per boosting amplifier
SERVO_GAIN = 100                # 40 dB, the input cascodes' servo where a case has it

# IDEAL AMPLIFIERS OF THE SERVO AND THE BOOSTED CASCODES
# Each has one pole, with unity gain near one device's gm over a cascode gate's capacitance. At 2 MHz the
# servo came out of its clamp so slowly after a step that the two-stage DDA took 6 us to settle.
AMPLIFIER_SWING = 0.3           # V either side of the bias the amplifier works around
AMPLIFIER_UGF = 10e6            # Hz
AMPLIFIER_R = 1e6               # ohm, with a capacitor that sets the pole
LOAD_C = 1e-12                  # F on SH
AMMETER_SLACK = 2e-15           # A, twice the ops' abstol

# LOOP BREAK
# The inductor is a short at DC and the capacitor an open, so the op is the closed loop. From the lowest
# frequency up the inductor must stay far above the amplifier's output resistance (1e12 ohm with boosting).
BREAK_L = 1e21
BREAK_C = 1e21
AC_START, AC_STOP, AC_POINTS = 1e-5, 1e9, 20
FLAT_DB = 0.05          # the gain at the two lowest decades must agree, or the break is not open

# SETTLING
STEP_LOW, STEP_HIGH = 0.35, 0.85
STEP_AT, STEP_WIDTH = 2e-6, 20e-6
STEP_EDGE = 10e-9
SETTLE_BAND = 0.5e-3
TRAN_STEP = 10e-9

# TAIL VARIANTS
# The sense current's drift over VIN comes from the tail, whose cascode has least room at ss and VIN 0.35 V.
# The chosen case is rerun with each tail: (bottom device's Vds V, cascode W/L um, bottom W/L um).
TAIL_BOTTOM_VDS_STEPS = (0.10, 0.12, 0.14, 0.16)
TAIL_CASCODES = ((4.0, 4.0), (8.0, 4.0))
TAIL_BOTTOMS = ((1.0, 4.0), (2.0, 8.0))

# CASES: (name, topology, input cascode gate)
CASES = (
    ("single", "single", "shift"),
    ("two_stage", "two_stage", "shift"),
    ("boosted", "boosted", "shift"),
    ("two_stage_servo", "two_stage", "servo"),
)
TAIL_CASE = CASES[3]

# PLAN TARGETS
# The tracking and sense targets are read from the leakage budget's summary, and the sense gate current's
# allocation from the hold decisions.
GAIN_TARGET_DB = 80
PM_TARGET_DEG = 60
SETTLE_TARGET = 4e-6
SUPPLY_TARGET = 6e-6


class StudyError(RuntimeError):
    pass


def tag(vin):
    return f"v{round(vin * 100):03d}"


def tail_variants():
    return [(v, c, b) for v in TAIL_BOTTOM_VDS_STEPS for c in TAIL_CASCODES for b in TAIL_BOTTOMS]


def variant_name(variant):
    bottom_vds, cascode, bottom = variant
    return f"b{round(bottom_vds * 1000):03d}_c{cascode[0]:g}x{cascode[1]:g}_b{bottom[0]:g}x{bottom[1]:g}"


def commit_id():
    try:
        head = subprocess.run(["git", "-C", str(REPO), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        # the tables this script writes don't count as a change
        dirty = subprocess.run(["git", "-C", str(REPO), "status", "--porcelain", "--",
                                "doc/studies/dda_topology.py", "siklet", "cells/decisions", "benches",
                                "doc/studies/leakage_budget"],
                               capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("+uncommitted" if dirty else "")


def budget_targets(path=BUDGET):
    """The tracking (V), sense Vds (V) and sense current (fraction) targets of the leakage budget's summary."""
    keys = {"tracking": ("target_tracking_uv", 1e-6), "vds": ("target_sense_vds_mv", 1e-3),
            "current": ("target_sense_current_pct", 1e-2)}
    try:
        lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    except OSError as e:
        raise StudyError(f"{path}: can't be read ({e.strerror})") from None
    rows = {}
    for row in csv.reader(lines[1:]):
        if len(row) != 2:
            raise StudyError(f"{path}: line {row!r} is not 'figure,value'")
        rows.setdefault(row[0], []).append(row[1])
    out = {}
    for name, (key, scale) in keys.items():
        found = rows.get(key, [])
        if len(found) != 1:
            raise StudyError(f"{path}: {key} is given {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise StudyError(f"{path}: {key} = {found[0]!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise StudyError(f"{path}: {key} = {found[0]} is not above zero")
        out[name] = value * scale
    return out


# INTRINSIC GAIN DECK
def gain_name(model, current, l, vds):
    return f"{model}_{round(current * 1e9)}n_l{round(l * 100):03d}_d{round(vds * 100):03d}"


def gain_points():
    return [(model, current, w, l, vds) for model, current, w in GAIN_DEVICES for l in GAIN_L for vds in GAIN_VDS]


def gain_deck(process, temp):
    """One dc sweep of a shared gate voltage over every device, each drain held at its Vds; each device's
    gm, gds and Vgs are read where its current crosses the wanted one."""
    out = [
        "DDA topology study: intrinsic gain of the lv devices at the DDA's currents",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        f".option {GAIN_OPTIONS}",
        f"Vdd vdd 0 {VDD:g}",
        "Vg vgs 0 0",
        "Egp gp 0 vdd vgs 1",
        "",
        "* BODIES ON THE SOURCES",
    ]
    saves = []
    for model, current, w, l, vds in gain_points():
        k = gain_name(model, current, l, vds)
        if model == "nmos":
            out += [f"X{k} d{k} vgs 0 0 sg13_lv_nmos w={w:g}u l={l:g}u ng=1", f"V{k} d{k} 0 {vds:g}"]
        else:
            out += [f"X{k} d{k} gp vdd vdd sg13_lv_pmos w={w:g}u l={l:g}u ng=1", f"V{k} d{k} 0 {VDD - vds:g}"]
        saves += [f"{device_of(k, model)}[{p}]" for p in ("gm", "gds", "ids", "vdss")]
    out += ["", ".save v(vgs) " + " ".join(saves), "", ".control", "set num_threads=1",
            f"dc Vg {GAIN_SWEEP[0]:g} {GAIN_SWEEP[1]:g} {GAIN_SWEEP[2]:g}"]
    for model, current, w, l, vds in gain_points():
        k = gain_name(model, current, l, vds)
        device = device_of(k, model)
        out += [f"meas dc vgs_{k} when {device}[ids]={current:g} cross=1",
                f"meas dc gm_{k} find {device}[gm] when {device}[ids]={current:g} cross=1",
                f"meas dc gds_{k} find {device}[gds] when {device}[ids]={current:g} cross=1",
                f"meas dc vdss_{k} find {device}[vdss] when {device}[ids]={current:g} cross=1"]
    out += ["echo end of bench", ".endc", ".end", ""]
    return "\n".join(out)


def device_of(k, model):
    return f"@n.x{k.lower()}.nsg13_lv_{model}"


def gain_figure_names():
    return [f"{kind}_{gain_name(m, i, l, v)}" for m, i, _, l, v in gain_points()
            for kind in ("vgs", "gm", "gds", "vdss")]


def gain_rows(figures, process, temp):
    rows = []
    for model, current, w, l, vds in gain_points():
        k = gain_name(model, current, l, vds)
        gm, gds = figures[f"gm_{k}"], figures[f"gds_{k}"]
        if not (gm > 0 and gds > 0):
            raise StudyError(f"{process} {temp} C, {k}: gm = {gm:g} and gds = {gds:g} must both be above zero")
        rows.append({"process": process, "temp_c": temp, "model": model, "id_na": current * 1e9, "w_um": w,
                     "l_um": l, "vds_v": vds, "vgs_v": figures[f"vgs_{k}"], "vdsat_v": figures[f"vdss_{k}"],
                     "saturated": int(vds >= figures[f"vdss_{k}"]), "gm_us": gm * 1e6, "gds_ns": gds * 1e9,
                     "gm_gds": gm / gds, "gm_id": gm / current})
    return rows


# DDA DECKS
def mos(name, d, g, s, b, model, size):
    return f"X{name} {d} {g} {s} {b} sg13_lv_{model} w={size[0]:g}u l={size[1]:g}u ng=1"


def amplifier(name, out, centre, plus, minus, gain):
    """An ideal amplifier of the given gain around its centre node's voltage, with one pole that puts its
    unity gain at AMPLIFIER_UGF. A tanh holds its swing within AMPLIFIER_SWING, so that Newton can't settle
    on a gate far outside the rails, while the slope at zero input stays the full gain."""
    capacitance = gain / (2 * math.pi * AMPLIFIER_UGF * AMPLIFIER_R)
    return [f"{name} {out}_raw 0 V = v({centre}) + {AMPLIFIER_SWING:g} * tanh({gain:g} * ({plus} - {minus}) / "
            f"{AMPLIFIER_SWING:g})",
            f"R{name[1:]} {out}_raw {out} {AMPLIFIER_R:g}",
            f"C{name[1:]} {out} 0 {capacitance:.6g}"]


def dda_netlist(decided, topology, gate, loop, tail=None):
    """One first-pass DDA as the S/H's follower: the sense device's gate on H, its partner's on fb, the
    output SH. loop is 'break' (fb reaches SH through the large inductor, an ac source through the large
    capacitor) or 'closed' (fb is SH). tail replaces the first pass's tail by (bottom Vds, cascode, bottom)."""
    if topology not in ("single", "two_stage", "boosted") or gate not in ("shift", "servo"):
        raise StudyError(f"no DDA {topology} with a {gate} cascode gate")
    tail_vds, tail_cascode, tail_bottom = tail or (TAIL_BOTTOM_VDS, TAIL_CASCODE, TAIL_BOTTOM)
    sense = (decided.sense_w, decided.sense_l)
    fold = (decided.fold.w, decided.fold.l)
    load = (decided.load.w, decided.load.l)
    i_main, i_fold, i_load = decided.sense_bias, decided.fold.bias, decided.load.bias
    shift = decided.sense_cascode
    if abs(i_fold - i_main - i_load) > 1e-3 * i_fold:
        raise StudyError(f"{decided.path}: the fold current {i_fold:g} A is not the main ({i_main:g} A) and "
                         f"load ({i_load:g} A) currents together")

    out = [
        "* SUPPLIES",
        f"Vdd vdd 0 {VDD:g}",
        f"Vbias_standin vddb 0 {VDD:g}",
        "",
        "* MAIN PAIR, ONE ISOLATED P-WELL ON THE COMMON SOURCE",
        mos("MS", "ds", "h", "cs", "cs", "nmos", sense),
        mos("MP", "dp", "fb", "cs", "cs", "nmos", sense),
        "",
        "* INPUT CASCODES",
        "* The gate follows the common source by the cascode voltage and a replica's Vgs at the main current,",
        "* the replica's body sitting the same cascode voltage below its source.",
        mos("CS", "fs", "gcs", "ds", "cs", "nmos", INPUT_CASCODE),
        mos("CP", "fp", "gcp", "dp", "cs", "nmos", INPUT_CASCODE),
        mos("CR", "crg", "crg", "crs", "0", "nmos", INPUT_CASCODE),
        f"Icr_standin vddb crg {i_main:g}",
        f"Vcr_standin crs 0 {shift:g}",
        f"Bshift_standin gc 0 V = v(cs) + {shift:g} + v(crg) - v(crs)",
    ]
    if gate == "shift":
        out += ["Vgcs_standin gcs gc 0", "Vgcp_standin gcp gc 0"]
    else:
        out += (amplifier("Bservo_s_standin", "gcs", "gc", f"v(cs) + {shift:g}", "v(ds)", SERVO_GAIN)
                + amplifier("Bservo_p_standin", "gcp", "gc", f"v(cs) + {shift:g}", "v(dp)", SERVO_GAIN))

    out += [
        "",
        "* CASCODED TAIL",
        mos("TC", "cs", "vtc", "tx", "0", "nmos", tail_cascode),
        mos("TB", "tx", "vtb", "0", "0", "nmos", tail_bottom),
        mos("TRC", "vtb", "vtc", "trx", "0", "nmos", tail_cascode),
        mos("TRB", "trx", "vtb", "0", "0", "nmos", tail_bottom),
        f"Itail_standin vddb vtb {2 * i_main:g}",
        mos("TRD", "vtc", "vtc", "tcs", "0", "nmos", tail_cascode),
        f"Itc_standin vddb vtc {2 * i_main:g}",
        f"Vtc_standin tcs 0 {tail_vds:g}",
        "",
        "* FOLD SOURCES AND PMOS CASCODES",
        mos("FS", "fs", "vbp", "vdd", "vdd", "pmos", fold),
        mos("FP", "fp", "vbp", "vdd", "vdd", "pmos", fold),
        mos("FR", "vbp", "vbp", "vddb", "vddb", "pmos", fold),
        f"Ifold_standin vbp 0 {i_fold:g}",
        mos("PS", "os", "gps", "fs", "vdd", "pmos", PMOS_CASCODE),
        mos("PP", "op", "gpp", "fp", "vdd", "pmos", PMOS_CASCODE),
        mos("PR", "vbpc", "vbpc", "pcs", "vddb", "pmos", PMOS_CASCODE),
        f"Ipc_standin vbpc 0 {i_load:g}",
        f"Vpc_standin pcs 0 {VDD - FOLD_VDS:g}",
    ]
    if topology == "boosted":
        out += (amplifier("Bboost_s_standin", "gps", "vbpc", "v(pcs)", "v(fs)", BOOST_GAIN)
                + amplifier("Bboost_p_standin", "gpp", "vbpc", "v(pcs)", "v(fp)", BOOST_GAIN))
    else:
        out += ["Vgps_standin gps vbpc 0", "Vgpp_standin gpp vbpc 0"]

    # The single stage takes SH from the partner's side, where the partner's own gate inverts. The two-stage
    # DDA's second stage inverts, so its first stage takes the sense device's side.
    ref, mid = ("op", "os") if topology == "two_stage" else ("os", "op")
    out += [
        "",
        "* STACKED CASCODE LOAD MIRROR",
        mos("NCR", ref, ref, "nr", "0", "nmos", MIRROR_CASCODE),
        mos("NBR", "nr", "nr", "0", "0", "nmos", load),
        mos("NCO", mid, "gno", "no", "0", "nmos", MIRROR_CASCODE),
        mos("NBO", "no", "nr", "0", "0", "nmos", load),
    ]
    if topology == "boosted":
        out += amplifier("Bboost_n_standin", "gno", ref, "v(nr)", "v(no)", BOOST_GAIN)
    else:
        out += [f"Vgno_standin gno {ref} 0"]

    if topology == "two_stage":
        out += [
            "",
            "* SECOND STAGE AND MILLER COMPENSATION",
            mos("SS", "sh", mid, "vdd", "vdd", "pmos", SECOND_STAGE),
            mos("SK", "sh", "vbs", "0", "0", "nmos", SECOND_SINK),
            mos("SKR", "vbs", "vbs", "0", "0", "nmos", SECOND_SINK),
            f"Isk_standin vddb vbs {SECOND_CURRENT:g}",
            f"Rnull_standin {mid} cz {NULLING_R:g}",
            f"Cmiller_standin cz sh {decided.miller:g}",
        ]
    else:
        out += ["", "* OUTPUT", f"Vout sh {mid} 0"]

    out += ["", "* LOAD AND LOOP", f"Cload sh 0 {LOAD_C:g}"]
    if loop == "break":
        out += [f"Lbreak sh fb {BREAK_L:g}", f"Cbreak fb inj {BREAK_C:g}", "Vinj inj 0 dc 0 ac 1"]
    else:
        out += ["Vclose sh fb 0"]
    return out


OP_FIGURES = ("err", "vds", "ids", "idp", "ige", "igate", "idd", "cs", "tx", "fold", "gate", "g0", "g1", "ugf", "pm")


def loop_deck(decided, case, process, tail=None):
    _, topology, gate = case
    out = [
        f"DDA topology study: {case[0]}, op and open loop at VIN {', '.join(f'{v:g}' for v in VINS)} V",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {TEMPERATURE}",
        f".option {OPTIONS}",
        f"Vin h 0 {VIN_REF:g}",
        "",
    ] + dda_netlist(decided, topology, gate, "break", tail) + ["", ".control", "set num_threads=1"]
    for vin in VINS:
        t = tag(vin)
        out += [
            f"alter vin dc = {vin:g}",
            "op",
            "let x = v(sh) - v(h)", f"echo err_{t} = $&x",
            "let x = v(ds) - v(cs)", f"echo vds_{t} = $&x",
            "let x = @n.xms.nsg13_lv_nmos[ids]", f"echo ids_{t} = $&x",
            "let x = @n.xmp.nsg13_lv_nmos[ids]", f"echo idp_{t} = $&x",
            "let x = @n.xms.nsg13_lv_nmos[ige]", f"echo ige_{t} = $&x",
            "let x = i(vin)", f"echo igate_{t} = $&x",
            "let x = -i(vdd)", f"echo idd_{t} = $&x",
            "let x = v(cs)", f"echo cs_{t} = $&x",
            "let x = v(tx)", f"echo tx_{t} = $&x",
            "let x = v(fs)", f"echo fold_{t} = $&x",
            "let x = v(gcs)", f"echo gate_{t} = $&x",
            f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
            "let lg = -v(sh) / v(fb)",
            "let lgdb = db(lg)",
            "let lgph = cph(lg) * 180 / pi",
            f"meas ac g0_{t} find lgdb at={AC_START:g}",
            f"meas ac g1_{t} find lgdb at={AC_START * 10:g}",
            f"meas ac ugf_{t} when lgdb=0 cross=1",
            f"meas ac phu_{t} find lgph at=ugf_{t}",
            f"let x = 180 + phu_{t}", f"echo pm_{t} = $&x",
        ]
    out += ["echo end of bench", ".endc", ".end", ""]
    return "\n".join(out)


def loop_figure_names():
    return [f"{name}_{tag(vin)}" for vin in VINS for name in OP_FIGURES]


def tran_deck(decided, case, process):
    _, topology, gate = case
    up, down = STEP_AT, STEP_AT + STEP_WIDTH
    end = down + STEP_WIDTH
    out = [
        f"DDA topology study: {case[0]}, settling of a {STEP_HIGH - STEP_LOW:g} V step of VIN, both edges",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {TEMPERATURE}",
        f".option {TRAN_OPTIONS}",
        f"Vin h 0 pulse({STEP_LOW:g} {STEP_HIGH:g} {up:g} {STEP_EDGE:g} {STEP_EDGE:g} {STEP_WIDTH - STEP_EDGE:g} "
        f"{2 * STEP_WIDTH:g})",
        "",
    ] + dda_netlist(decided, topology, gate, "closed") + [
        "",
        ".control",
        "set num_threads=1",
        f"tran {TRAN_STEP:g} {end:g} 0 {TRAN_STEP:g}",
    ]
    # Each edge's settled value is SH at the end of its window, and the settling time runs from the edge
    # to the last time SH enters the band around it.
    for edge, start, stop in (("rise", up, down), ("fall", down, end)):
        out += [
            f"meas tran fin_{edge} find v(sh) at={stop - TRAN_STEP:g}",
            f"let e_{edge} = abs(v(sh) - fin_{edge})",
            f"meas tran tin_{edge} when e_{edge}={SETTLE_BAND:g} cross=last from={start:g} to={stop - TRAN_STEP:g}",
            f"let x = tin_{edge} - {start:g}", f"echo settle_{edge} = $&x",
        ]
    out += ["echo end of bench", ".endc", ".end", ""]
    return "\n".join(out)


def tran_figure_names():
    return [f"settle_{edge}" for edge in ("rise", "fall")]


# RUN
def run(folder, text, names):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    shutil.copy(Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    log_path = folder / "deck.log"
    try:
        with open(log_path, "w") as log:
            rc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=env).returncode
    except OSError as e:
        raise StudyError(f"ngspice did not run {folder / 'deck.sp'}: {e}") from None
    log_text = log_path.read_text(errors="replace")
    why = post.problem(log_text, names)
    if rc or why:
        raise StudyError(f"{log_path}: {why or f'ngspice exit code {rc}'}")
    return {name: post.figure_value(post.figure_lines(log_text, name)[0]) for name in names}


# FIGURES
def spread(values):
    return max(values) - min(values)


def loop_rows(figures, case, process):
    rows = []
    for vin in VINS:
        t = tag(vin)
        where = f"{case[0]}, {process}, VIN {vin:g} V"
        f = {name: figures[f"{name}_{t}"] for name in OP_FIGURES}
        if abs(f["g0"] - f["g1"]) > FLAT_DB:
            raise StudyError(f"{where}: the loop gain is {f['g0']:.3f} dB at {AC_START:g} Hz and {f['g1']:.3f} dB "
                             "a decade above, so it is not flat at DC")
        # The gate current is the model's value, because the ammeter on H is converged only to abstol.
        gate = -f["ige"]
        if abs(gate - f["igate"]) > AMMETER_SLACK:
            raise StudyError(f"{where}: the sense gate draws {gate * 1e15:.3f} fA by the model and "
                             f"{f['igate'] * 1e15:.3f} fA by the ammeter on H")
        rows.append({"case": case[0], "process": process, "vin_v": vin, "sh_minus_h_mv": f["err"] * 1e3,
                     "loop_gain_db": f["g0"], "ugf_khz": f["ugf"] * 1e-3, "pm_deg": f["pm"],
                     "sense_vds_v": f["vds"], "sense_id_na": f["ids"] * 1e9, "partner_id_na": f["idp"] * 1e9,
                     "sense_gate_into_h_fa": gate * 1e15, "supply_ua": f["idd"] * 1e6,
                     "common_source_v": f["cs"], "tail_bottom_vds_v": f["tx"],
                     "tail_cascode_vds_v": f["cs"] - f["tx"], "sense_cascode_gate_v": f["gate"],
                     "sense_cascode_vds_v": f["fold"] - f["cs"] - f["vds"]})
    ref = next(r for r in rows if r["vin_v"] == VIN_REF)
    for r in rows:
        r["tracking_uv"] = (r["sh_minus_h_mv"] - ref["sh_minus_h_mv"]) * 1e3
    return rows


def drifts(rows):
    """Worst tracking (V), sense Vds change (V), sense current change (fraction of its value at VIN_REF)
    and sense gate current change (A) over VIN."""
    ref = next(r for r in rows if r["vin_v"] == VIN_REF)
    return {"tracking": max(abs(r["tracking_uv"]) for r in rows) * 1e-6,
            "vds": spread([r["sense_vds_v"] for r in rows]),
            "current": spread([r["sense_id_na"] for r in rows]) / ref["sense_id_na"],
            "gate": spread([r["sense_gate_into_h_fa"] for r in rows]) * 1e-15}


def misses(checks):
    """Names of the (name, value, limit, 'max' or 'min') checks that fail."""
    return " ".join(name for name, value, limit, kind in checks
                    if (value > limit if kind == "max" else value < limit)) or "none"


def summary_row(rows, settle, case, process, targets):
    d = drifts(rows)
    gain = min(r["loop_gain_db"] for r in rows)
    pm = min(r["pm_deg"] for r in rows)
    supply = max(r["supply_ua"] for r in rows) * 1e-6
    slowest = max(settle.values())
    low = next(r for r in rows if r["vin_v"] == min(VINS))
    checks = [("tracking", d["tracking"], targets["tracking"], "max"),
              ("gain", gain, GAIN_TARGET_DB, "min"),
              ("margin", pm, PM_TARGET_DEG, "min"),
              ("sense_vds", d["vds"], targets["vds"], "max"),
              ("sense_current", d["current"], targets["current"], "max"),
              ("sense_gate", d["gate"], targets["gate"], "max"),
              ("settling", slowest, SETTLE_TARGET, "max"),
              ("supply", supply, SUPPLY_TARGET, "max")]
    return {"case": case[0], "process": process, "tracking_worst_uv": d["tracking"] * 1e6,
            "loop_gain_least_db": gain, "pm_least_deg": pm, "sense_vds_change_mv": d["vds"] * 1e3,
            "sense_id_change_pct": d["current"] * 100, "sense_gate_change_fa": d["gate"] * 1e15,
            "supply_most_ua": supply * 1e6, "settle_rise_us": settle["rise"] * 1e6,
            "settle_fall_us": settle["fall"] * 1e6, "common_source_at_vin035_v": low["common_source_v"],
            "tail_cascode_at_vin035_v": low["tail_cascode_vds_v"], "misses": misses(checks)}


def tail_row(rows, variant, process, targets):
    d = drifts(rows)
    low = next(r for r in rows if r["vin_v"] == min(VINS))
    bottom_vds, cascode, bottom = variant
    return {"bottom_vds_v": bottom_vds, "cascode_um": f"{cascode[0]:g}/{cascode[1]:g}",
            "bottom_um": f"{bottom[0]:g}/{bottom[1]:g}", "process": process,
            "sense_id_change_pct": d["current"] * 100, "tracking_worst_uv": d["tracking"] * 1e6,
            "sense_gate_change_fa": d["gate"] * 1e15, "tail_bottom_at_vin035_v": low["tail_bottom_vds_v"],
            "tail_cascode_at_vin035_v": low["tail_cascode_vds_v"],
            "misses": misses([("sense_current", d["current"], targets["current"], "max"),
                              ("tracking", d["tracking"], targets["tracking"], "max")])}


def gain_ranges(rows):
    """gm/gds and gm/ID over L and Vds of each device and condition, saturated points only."""
    out = []
    for model, current, w in GAIN_DEVICES:
        for process, temp in GAIN_CONDITIONS:
            mine = [r for r in rows if r["model"] == model and math.isclose(r["id_na"], current * 1e9)
                    and r["process"] == process and r["temp_c"] == temp]
            held = [r for r in mine if r["saturated"]]
            if not held:
                raise StudyError(f"{model} at {current:g} A, {process} {temp} C: no point of the grid is saturated")
            low = min(held, key=lambda r: r["gm_gds"])
            high = max(held, key=lambda r: r["gm_gds"])
            out.append({"model": model, "id_na": current * 1e9, "w_um": w, "process": process, "temp_c": temp,
                        "points": len(mine), "saturated": len(held),
                        "gm_gds_least": low["gm_gds"], "least_at": f"L {low['l_um']:g} um, Vds {low['vds_v']:g} V",
                        "gm_gds_most": high["gm_gds"], "most_at": f"L {high['l_um']:g} um, Vds {high['vds_v']:g} V",
                        "gm_id_least": min(r["gm_id"] for r in held), "gm_id_most": max(r["gm_id"] for r in held)})
    return out


def write_csv(path, rows, stamp):
    path.parent.mkdir(parents=True, exist_ok=True)
    header = list(rows[0])
    with open(path, "w", newline="") as f:
        f.write(f"# {stamp}\n")
        writer = csv.writer(f, lineterminator="\n")
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{row[k]:.6g}" if isinstance(row[k], float) else row[k] for k in header])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--root", type=Path, default=REPO / "build" / "studies" / "dda_topology")
    parser.add_argument("--decisions", type=Path, default=hold.DEFAULT)
    args = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        sys.exit("dda_topology: PDK_ROOT must name the kit root")
    try:
        decided = hold.load(args.decisions)
        targets = dict(budget_targets(), gate=decided.allocation.sense)
    except (DecisionError, StudyError) as e:
        sys.exit(f"dda_topology: {e}")
    commit = commit_id()

    jobs = [("gain", (p, t), None) for p, t in GAIN_CONDITIONS]
    jobs += [(kind, (case, p), None) for case in CASES for p in CORNERS for kind in ("loop", "tran")]
    jobs += [("loop", (TAIL_CASE, p), variant) for variant in tail_variants() for p in CORNERS]

    def one(job):
        kind, key, variant = job
        if kind == "gain":
            process, temp = key
            return run(args.root / f"gain_{process}_{temp}c", gain_deck(process, temp), gain_figure_names())
        case, process = key
        if variant is None:
            folder = args.root / f"{case[0]}_{process}_{kind}"
            if kind == "loop":
                return run(folder, loop_deck(decided, case, process), loop_figure_names())
            return run(folder, tran_deck(decided, case, process), tran_figure_names())
        folder = args.root / f"tail_{variant_name(variant)}_{process}"
        return run(folder, loop_deck(decided, case, process, tail=variant), loop_figure_names())

    try:
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            results = dict(zip(jobs, pool.map(one, jobs)))
        gain = [row for (kind, key, _), fig in results.items() if kind == "gain" for row in gain_rows(fig, *key)]
        ranges = gain_ranges(gain)
        follower, summary, tail = [], [], []
        for case in CASES:
            for process in CORNERS:
                rows = loop_rows(results[("loop", (case, process), None)], case, process)
                tran = results[("tran", (case, process), None)]
                settle = {edge: tran[f"settle_{edge}"] for edge in ("rise", "fall")}
                follower += rows
                summary.append(summary_row(rows, settle, case, process, targets))
        for variant in tail_variants():
            for process in CORNERS:
                rows = loop_rows(results[("loop", (TAIL_CASE, process), variant)], TAIL_CASE, process)
                tail.append(tail_row(rows, variant, process, targets))
    except StudyError as e:
        sys.exit(f"dda_topology: {e}")

    stamp = (f"generated by doc/studies/dda_topology.py at commit {commit}, "
             f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC; rerun it rather than edit")
    write_csv(OUT / "intrinsic_gain.csv", gain, stamp)
    write_csv(OUT / "intrinsic_ranges.csv", ranges, stamp)
    write_csv(OUT / "follower.csv", follower, stamp)
    write_csv(OUT / "summary.csv", summary, stamp)
    write_csv(OUT / "tail.csv", tail, stamp)
    for row in summary + tail:
        print(" ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}" for k, v in row.items()))


if __name__ == "__main__":
    main()
