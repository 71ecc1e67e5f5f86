#!/usr/bin/env python3
"""Leakage budget of the hold node: every current into H at the hold bias, per corner, VIN and candidate,
and what each term that moves with VIN costs at the decided point."""
import argparse
import csv
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from siklet.sizing import budget, hold  # noqa: E402
from siklet.sizing.decisions import DecisionError  # noqa: E402

# CORNERS AT THE ROWS' 85 C AND 1.2 V
CORNERS = {            # locked corner: (MOS section, cap section)
    "ff_cold": ("ff", "bcs"),
    "tt": ("tt", "typ"),
    "ss_hot": ("ss", "wcs"),
    "sf": ("sf", "typ"),
    "fs": ("fs", "typ"),
}
TEMPS = (85, 27)
VINS = (0.6, 0.35, 0.85)       # calibration VIN first
VDD = 1.2
T_HOLD = 0.1

# SWEEP OF SH - H
VOS_LO, VOS_HI, VOS_STEP = -40e-3, 40e-3, 0.1e-3

# SWITCH GRID
# Length at the minimum width with every level pair, then width at the minimum length.
SWITCH_L = (0.13, 0.26, 0.5, 1.0)
SWITCH_W = (0.15, 0.3, 0.5, 1.0, 1.5, 2.0)
LEVELS_DN = (0.15, 0.22, 0.25, 0.28, 0.35)
LEVELS_DP = (0.15, 0.18, 0.20, 0.22, 0.25, 0.28)
WIDE_DN = (0.22, 0.25, 0.28)
WIDE_DP = (0.22, 0.25, 0.28)

# SENSE DEVICES ON H: (name, form, W um, L um, drain current A)
SENSE = (
    ("plain_n_015_013_500n", "plain_n", 0.15, 0.13, 500e-9),
    ("plain_n_1_1_500n", "plain_n", 1.0, 1.0, 500e-9),
    ("plain_n_4_1_500n", "plain_n", 4.0, 1.0, 500e-9),
    ("boot_n_015_013_500n", "boot_n", 0.15, 0.13, 500e-9),
    ("boot_n_05_05_500n", "boot_n", 0.5, 0.5, 500e-9),
    ("boot_n_1_1_500n", "boot_n", 1.0, 1.0, 500e-9),
    ("boot_n_2_1_500n", "boot_n", 2.0, 1.0, 500e-9),
    ("boot_n_4_1_500n", "boot_n", 4.0, 1.0, 500e-9),
    ("boot_n_05_05_20n", "boot_n", 0.5, 0.5, 20e-9),
    ("boot_n_1_05_50n", "boot_n", 1.0, 0.5, 50e-9),
    ("boot_n_1_1_50n", "boot_n", 1.0, 1.0, 50e-9),
    ("boot_n_2_05_100n", "boot_n", 2.0, 0.5, 100e-9),
    ("boot_n_1_05_100n", "boot_n", 1.0, 0.5, 100e-9),
    ("boot_p_015_013_500n", "boot_p", 0.15, 0.13, 500e-9),
    ("boot_p_1_1_500n", "boot_p", 1.0, 1.0, 500e-9),
    ("boot_p_4_1_500n", "boot_p", 4.0, 1.0, 500e-9),
    ("thick_n_1_1_500n", "thick_n", 1.0, 1.0, 500e-9),
)
MODELS = {"plain_n": "sg13_lv_nmos", "boot_n": "sg13_lv_nmos", "boot_p": "sg13_lv_pmos", "thick_n": "sg13_hv_nmos"}
V_CAS = 0.15          # bootstrapped drain above its source
V_FOLD = 1.05         # plain device's drain, the fold node
PATH_SHARE = 1e-3     # of the bias, taken by the source node's DC path at 0.5 V

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def tag(x):
    return f"{round(x * 100):03d}"


def switch_benches():
    """(W, L, dn, dp) of every hold-switch bench."""
    grid = [(SWITCH_W[0], l, dn, dp) for l in SWITCH_L for dn in LEVELS_DN for dp in LEVELS_DP]
    grid += [(w, SWITCH_L[0], dn, dp) for w in SWITCH_W[1:] for dn in WIDE_DN for dp in WIDE_DP]
    return grid


# In one deck the whole grid needs source stepping at one point of fs, 27 C, which voids the run, while
# either part alone converges. The narrow part also holds the sense devices, the TG and C_H.
PARTS = ("narrow", "wide")


def part_benches(part):
    if part not in PARTS:
        raise budget.BudgetError(f"no sweep part {part!r}")
    return [b for b in switch_benches() if (b[0] == SWITCH_W[0]) == (part == "narrow")]


def tg_sizes():
    return sorted({(w, l) for w, l, _, _ in switch_benches()})


def bench_name(w, l, dn, dp):
    return f"w{tag(w)}_l{tag(l)}_dn{tag(dn)}_dp{tag(dp)}"


# The benches' pair (gmin 1e-18, abstol 1e-20) fails gmin and source stepping on this deck, even with
# ground at the held value. Every switch terminal is driven by a source, so the options only decide
# convergence. The figures come from the first set and must agree with ngspice's defaults, the second.
OPTIONS = {"tight": "gmin=1e-15 abstol=1e-15", "default": "gmin=1e-12 abstol=1e-12"}


# DECK
def source_path(bias):
    return 0.5 / (PATH_SHARE * bias)


def sense_path(name, form):
    """The sense device's instance inside the kit's subcircuit, for its op values."""
    return f"n.x_{name}.n{MODELS[form]}"


def device_pair(k, names, gates, source, bodies, w, l):
    """An lv nmos and pmos with drains on H, each through its own 0 V source."""
    lines = []
    for name, model, gate, body in zip(names, ("sg13_lv_nmos", "sg13_lv_pmos"), gates, bodies):
        lines += [f"V{name}_{k} h {name}_{k} 0",
                  f"X{name.upper()}_{k} {name}_{k} {gate} {source} {body} {model} w={w}u l={l}u ng=1"]
    return lines


def sweep_deck(corner, temp, options, part="narrow"):
    mos, cap = CORNERS[corner]
    narrow = part == "narrow"
    out = [
        f"leakage budget: hold switch grid ({part} part){', sense devices and TG reference' if narrow else ''} "
        "at the hold bias",
        f".lib cornerMOSlv.lib mos_{mos}",
        f".lib cornerMOShv.lib mos_{mos}",
        f".lib cornerCAP.lib cap_{cap}",
        f".temp {temp}",
        f".option {options}",
        ".include spice/hold_cap.spice",
        "",
        "* BIAS",
        "* Ground is at the held value, so H sits at 0 V. With H at 0.35 to 0.85 V against ground and abstol",
        "* 1e-20, the op fails to converge.",
        "Vh h 0 0",
        f"Vss vss 0 {-VINS[0]}",
        f"Vdd vdd vss {VDD}",
        "Vos sh h 0",
        "Vatg atg h 0",
    ]
    for dn in sorted(set(LEVELS_DN + WIDE_DN)):
        out.append(f"Vdn{tag(dn)} sh g1_{tag(dn)} {dn}")
    for dp in sorted(set(LEVELS_DP + WIDE_DP)):
        out.append(f"Vdp{tag(dp)} g2_{tag(dp)} sh {dp}")

    out += ["", "* HOLD SWITCHES, A = SH, BODIES ON SH; the drain source measures the current out of H"]
    saves = []
    for w, l, dn, dp in part_benches(part):
        k = bench_name(w, l, dn, dp)
        out += device_pair(k, ("n", "p"), (f"g1_{tag(dn)}", f"g2_{tag(dp)}"), "sh", ("sh", "sh"), w, l)
        saves += [f"i(Vn_{k})", f"i(Vp_{k})"]
    if not narrow:
        return "\n".join(out + ["", ".save " + " ".join(saves), ""] + sweep_control(part) + [".endc", ".end", ""])

    out += ["", "* SENSE DEVICES, GATE ON H"]
    for name, form, w, l, bias in SENSE:
        out.append(f"Vg_{name} h g_{name} 0")
        d, g, s = f"d_{name}", f"g_{name}", f"s_{name}"
        if form not in MODELS:
            raise budget.BudgetError(f"sense device {name}: unknown form {form}")
        body = "vss" if form == "plain_n" else s
        out.append(f"X_{name} {d} {g} {s} {body} {MODELS[form]} w={w}u l={l}u ng=1")
        if form == "plain_n":
            out.append(f"Vd_{name} {d} vss {V_FOLD}")
        else:
            out.append(f"B_{name} {d} 0 V = v({s}) {'-' if form == 'boot_p' else '+'} {V_CAS}")
        if form == "boot_p":
            out.append(f"I_{name} vdd {s} {bias:g}")
        else:
            out.append(f"I_{name} {s} vss {bias:g}")
        # The resistor gives the source node a DC path at the first iteration. Without the nodeset, Newton
        # can settle on a source far above the rail, fed by gate tunnelling.
        out.append(f"R_{name} {s} {'vdd' if form == 'boot_p' else 'vss'} {source_path(bias):.4g}")
        out.append(f".nodeset v({s})={0.3 if form == 'boot_p' else -0.3}")
        saves += [f"i(Vg_{name})", f"v({s})", f"@{sense_path(name, form)}[gm]"]

    out += ["", "* TG REFERENCE, OFF, GATES AND BODIES ON THE RAILS, INPUT SIDE AT VIN"]
    for w, l in tg_sizes():
        k = f"w{tag(w)}_l{tag(l)}"
        out += device_pair(k, ("tn", "tp"), ("vss", "vdd"), "atg", ("vss", "vdd"), w, l)
        saves += [f"i(Vtn_{k})", f"i(Vtp_{k})"]

    out += [
        "",
        "* HOLD CAPACITOR, NETLISTER'S VIEW, AT 0 V DC",
        "Vch ch 0 0 ac 1",
        "XCH ch 0 hold_cap",
        "",
        ".save " + " ".join(saves + ["i(Vch)"]),
        "",
    ]
    out += sweep_control(part) + [
        "ac lin 1 1k 1k",
        "let c_h = -imag(i(vch)) / (2 * pi * 1k)",
        "echo c_h_f = $&c_h",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(out)


def sweep_control(part):
    out = [".control", "set num_threads=1", "set filetype=ascii"]
    for vin in VINS:
        out += [
            f"alter vss dc = {-vin}",
            f"dc vos {VOS_LO} {VOS_HI} {VOS_STEP}",
            f"write sweep_{part}_vin{tag(vin)}.raw",
        ]
    return out


# RUN
def build_cap(root):
    """hold_cap's spice view, built once: the kit's PCell loader writes fixed names in /tmp, so builds
    that run at the same time collide."""
    out = root / "cells"
    if out.exists():
        shutil.rmtree(out)
    build = subprocess.run([sys.executable, "-m", "siklet", "build", "--out", str(out), "cells/hold_cap.yaml"],
                           cwd=REPO, capture_output=True, text=True)
    if build.returncode or not (out / "spice" / "hold_cap.spice").is_file():
        raise budget.BudgetError(f"siklet build of cells/hold_cap.yaml failed: {build.stderr.strip()}")


def commit_id():
    try:
        head = subprocess.run(["git", "-C", str(REPO), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        # The tables this runner writes don't count as a change.
        dirty = subprocess.run(["git", "-C", str(REPO), "status", "--porcelain", "--", "doc/studies",
                                "siklet", "cells", "signoff", ":!doc/studies/leakage_budget"],
                               capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("+uncommitted" if dirty else "")


def check_log(log_path):
    """Reasons that void a run, from its ngspice log."""
    try:
        text = log_path.read_text(errors="replace")
    except OSError as e:
        raise budget.BudgetError(f"{log_path}: no log ({e})") from e
    reasons = []
    for pattern, what in ((r"Transient op started", "a transient op"),
                          (r"stepping failed", "failed stepping"),
                          (r"(?i)\berror\b", "an error"),
                          (r"(?i)timestep too small|aborted", "an aborted analysis"),
                          (r"(?i)warning", "a warning")):
        m = re.search(pattern, text)
        if m:
            line = text[max(0, text.rfind("\n", 0, m.start()) + 1):text.find("\n", m.start())]
            reasons.append(f"log shows {what}: '{line.strip()}'")
    return reasons


def run_corner(corner, temp, root, options="tight", part="narrow"):
    run = root / f"{corner}_{temp}c_{options}_{part}"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    shutil.copytree(root / "cells" / "spice", run / "spice")
    shutil.copy(Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    (run / "sweep.sp").write_text(sweep_deck(corner, temp, OPTIONS[options], part))
    with open(run / "sweep.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT,
                            env=env).returncode
    reasons = check_log(run / "sweep.log")
    if rc:
        reasons.insert(0, f"ngspice exit code {rc}")
    if reasons:
        raise budget.BudgetError(f"{corner} {temp} C, {run / 'sweep.log'}: " + "; ".join(reasons))
    sweeps = {vin: budget.read_raw(run / f"sweep_{part}_vin{tag(vin)}.raw") for vin in VINS}
    if part != "narrow":
        return {"sweeps": sweeps, "run": run}
    found = re.findall(r"^c_h_f = (\S+)$", (run / "sweep.log").read_text(), re.M)
    if len(found) != 1 or not NUMBER.match(found[0]):
        raise budget.BudgetError(f"{corner} {temp} C: c_h_f missing, repeated or garbled in sweep.log")
    return {"c_h": float(found[0]), "sweeps": sweeps, "run": run}


def merge_parts(parts):
    """One result from the runs of every part of a corner: C_H from the narrow part, the vectors of all."""
    out = {"c_h": parts["narrow"]["c_h"], "run": parts["narrow"]["run"], "sweeps": {}}
    for vin in VINS:
        merged = {}
        for part, result in parts.items():
            data = result["sweeps"][vin]
            if merged and data["v(v-sweep)"] != merged["v(v-sweep)"]:
                raise budget.BudgetError(f"{result['run']}: its sweep of SH - H at VIN {vin} differs from the "
                                         "narrow part's")
            merged.update(data)
        out["sweeps"][vin] = merged
    return out


# ANALYSIS
def currents(result):
    """Currents into H (A) per VIN as lists over the SH - H sweep, and the sense devices' Vgs and gm."""
    out = {"vos": None, "switch": {}, "sense": {}, "vgs": {}, "gm": {}, "tg": {}}
    for vin, data in result["sweeps"].items():
        xs = data["v(v-sweep)"]
        if out["vos"] is None:
            out["vos"] = xs
        elif xs != out["vos"]:
            raise budget.BudgetError(f"{result['run']}: the sweeps of SH - H differ between VIN")
        for w, l, dn, dp in switch_benches():
            k = bench_name(w, l, dn, dp)
            out["switch"].setdefault(k, {})[vin] = [-(a + b) for a, b in
                                                    zip(data[f"i(vn_{k})"], data[f"i(vp_{k})"])]
        for name, form, *_ in SENSE:
            gate = data[f"i(vg_{name})"]
            # The sense device's bias does not follow SH, so its current must not move over the sweep.
            if max(gate) - min(gate) > 1e-3 * max(abs(g) for g in gate) + 1e-19:
                raise budget.BudgetError(f"{result['run']}: {name} gate current moves with SH - H")
            out["sense"].setdefault(name, {})[vin] = -gate[len(gate) // 2]
            source = data[f"v(s_{name})"][len(gate) // 2]
            vgs = source if form == "boot_p" else -source
            if not 0.0 < vgs < 0.9:
                raise budget.BudgetError(f"{result['run']}: {name} settled at |Vgs| = {vgs:.3f} V at VIN {vin}")
            out["vgs"].setdefault(name, {})[vin] = vgs
            gm = data[f"@{sense_path(name, form)}[gm]"][len(gate) // 2]
            if not gm > 0:
                raise budget.BudgetError(f"{result['run']}: {name} gm is {gm:g} S at VIN {vin}")
            out["gm"].setdefault(name, {})[vin] = gm
        for w, l in tg_sizes():
            k = f"w{tag(w)}_l{tag(l)}"
            out["tg"].setdefault(k, {})[vin] = -(data[f"i(vtn_{k})"][0] + data[f"i(vtp_{k})"][0])
    return out


def candidates():
    """Sense candidates as lists of SENSE names whose gate currents add on H."""
    names = {"none": []}
    for name, form, *_ in SENSE:
        names[name] = [name]
        if form == "boot_n":
            partner = name.replace("boot_n", "boot_p")
            if any(p == partner for p, *_ in SENSE):
                names[name.replace("boot_n", "pair_np")] = [name, partner]
    return names


def total_budget(cur, c_h, bench, sense_names, step, code_limit, t_hold=T_HOLD):
    """Zero-current code at the calibration VIN, clipped to the trim range, its slope, and the
    current at each VIN with that code held, half a step to either side."""
    xs = cur["vos"]
    sense = {vin: sum(cur["sense"][n][vin] for n in sense_names) for vin in VINS}
    total = {vin: [i + sense[vin] for i in cur["switch"][bench][vin]] for vin in VINS}
    row = {}
    try:
        vos0 = budget.zero_crossing(xs, total[VINS[0]])
        row["found"] = 1
    except budget.NoCrossing:
        ends = (total[VINS[0]][0], total[VINS[0]][-1])
        vos0 = xs[0] if abs(ends[0]) < abs(ends[1]) else xs[-1]
        row["found"] = 0
    code = min(max(vos0, -code_limit, xs[0]), code_limit, xs[-1])
    row["saturated"] = int(not row["found"] or code != vos0)
    row["vos0_mv"] = vos0 * 1e3
    row["code_mv"] = code * 1e3
    row["slope_fa_per_mv"] = budget.slope(xs, total[VINS[0]], code, 0.5e-3) * 1e15 * 1e-3
    worst_mv = 0.0
    for vin in VINS:
        at_code = budget.interpolate(xs, total[vin], code)
        codes = [min(max(code + side * step / 2, -code_limit, xs[0]), code_limit, xs[-1]) for side in (-1, 1)]
        off = budget.worst([budget.interpolate(xs, total[vin], c) for c in codes], key=lambda i: i)
        row[f"i_code_fa_vin{tag(vin)}"] = at_code * 1e15
        row[f"i_half_step_fa_vin{tag(vin)}"] = off * 1e15
        worst_mv = max(worst_mv, abs(budget.droop_mv(off, t_hold, c_h)))
    row["droop_worst_mv"] = worst_mv
    return row


# TERMINAL CURRENTS OF THE DECIDED DESIGN
OPVARS = ("ide", "ise", "ids", "igd", "igs", "igb", "ijd", "ijs", "igidl", "igisl", "iavl")


def terminal_deck(corner, decided, vos):
    """Op at each VIN of M1, M2, the sense device and the TG at the decided sizes, SH - H = vos."""
    mos, _ = CORNERS[corner]
    w, l, sw, sl = decided.switch_w, decided.switch_l, decided.sense_w, decided.sense_l
    out = [
        "leakage budget: terminal currents of the decided hold switch, sense device and TG",
        f".lib cornerMOSlv.lib mos_{mos}",
        ".temp 85",
        f".option {OPTIONS['tight']}",
        "Vh h 0 0",
        f"Vss vss 0 {-VINS[0]}",
        f"Vdd vdd vss {VDD}",
        f"Vos sh h {vos}",
        "Vatg atg h 0",
        f"Vdn sh g1 {decided.dn}",
        f"Vdp g2 sh {decided.dp}",
        "Vm1 h d1 0",
        f"XM1 d1 g1 sh sh sg13_lv_nmos w={w}u l={l}u ng=1",
        "Vm2 h d2 0",
        f"XM2 d2 g2 sh sh sg13_lv_pmos w={w}u l={l}u ng=1",
        "Vsense h gs 0",
        f"XS ds gs ss ss sg13_lv_nmos w={sw}u l={sl}u ng=1",
        f"BS ds 0 V = v(ss) + {decided.sense_cascode}",
        f"IS ss vss {decided.sense_bias:g}",
        f"RS ss vss {source_path(decided.sense_bias):.4g}",
        ".nodeset v(ss)=-0.3",
        "Vtn h tn 0",
        f"XTN tn vss atg vss sg13_lv_nmos w={w}u l={l}u ng=1",
        "Vtp h tp 0",
        f"XTP tp vdd atg vdd sg13_lv_pmos w={w}u l={l}u ng=1",
        ".control",
        "set num_threads=1",
    ]
    devices = {"m1": "n.xm1.nsg13_lv_nmos", "m2": "n.xm2.nsg13_lv_pmos", "sense": "n.xs.nsg13_lv_nmos",
               "tgn": "n.xtn.nsg13_lv_nmos", "tgp": "n.xtp.nsg13_lv_pmos"}
    meters = {"m1": "vm1", "m2": "vm2", "sense": "vsense", "tgn": "vtn", "tgp": "vtp"}
    for vin in VINS:
        out += [f"alter vss dc = {-vin}", "op"]
        for dev, path in devices.items():
            out.append(f"let meter = i({meters[dev]})")
            out.append(f"echo {dev}_meter_vin{tag(vin)} = $&meter")
            for var in OPVARS:
                out.append(f"let x = @{path}[{var}]")
                out.append(f"echo {dev}_{var}_vin{tag(vin)} = $&x")
    out += [".endc", ".end", ""]
    return "\n".join(out)


MECHANISMS = ("into_h", "channel", "gate", "junction", "gidl", "side")


def mechanisms(op, meter, pmos, where):
    """Current into H of a device whose drain or source (PSP may swap them) is on H, split into channel,
    gate, junction and GIDL parts by the model's own operating-point values. The parts must add up to
    the ammeter's reading."""
    sign = -1.0 if pmos else 1.0          # PSP reports a pmos in n-type signs
    sides = {
        "d": {"total": op["ide"], "channel": op["ids"] + op["iavl"], "gate": -op["igd"], "junction": -op["ijd"],
              "gidl": op["igidl"]},
        "s": {"total": op["ise"], "channel": -op["ids"], "gate": -op["igs"], "junction": -op["ijs"],
              "gidl": op["igisl"]},
    }
    for side in ("d", "s"):
        part = sides[side]
        if abs(sign * part["total"] - meter) <= 1e-3 * abs(meter) + 1e-17:
            out = {k: -sign * part[k] for k in ("channel", "gate", "junction", "gidl")}
            out["into_h"] = -meter
            if abs(sum(out[k] for k in ("channel", "gate", "junction", "gidl")) - out["into_h"]) > \
                    1e-3 * abs(meter) + 1e-17:
                raise budget.BudgetError(f"{where}: the parts of the {side} current do not add up to the ammeter's")
            out["side"] = side
            return out
    raise budget.BudgetError(f"{where}: neither drain nor source current matches the ammeter on H")


def parse_figures(log_path, names):
    text = log_path.read_text(errors="replace")
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
        if len(found) != 1 or not NUMBER.match(found[0]):
            raise budget.BudgetError(f"{log_path}: figure {name} missing, repeated or garbled")
        figures[name] = float(found[0])
    return figures


def run_deck(run, deck_name, text, figure_names):
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    shutil.copy(Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    (run / f"{deck_name}.sp").write_text(text)
    log_path = run / f"{deck_name}.log"
    with open(log_path, "w") as log:
        rc = subprocess.run(["ngspice", "-b", f"{deck_name}.sp"], cwd=run, stdout=log,
                            stderr=subprocess.STDOUT, env=env).returncode
    reasons = check_log(log_path)
    if rc:
        reasons.insert(0, f"ngspice exit code {rc}")
    if reasons:
        raise budget.BudgetError(f"{log_path}: " + "; ".join(reasons))
    return parse_figures(log_path, figure_names)


def terminal_names():
    return [f"{dev}_{var}_vin{tag(vin)}" for vin in VINS for dev in ("m1", "m2", "sense", "tgn", "tgp")
            for var in ("meter",) + OPVARS]



# COSTS OF THE TERMS THAT MOVE WITH VIN, AT THE DECIDED POINT'S ZERO
COST_VIN = 0.6
VOS_MOVE = 0.1e-3       # SH - H, each side
LEVEL_MOVE = 5e-3       # dn, dp and the sense device's Vds, each side
BIAS_MOVE = 0.01        # sense current, relative, each side
COSTS = (               # cost, allocation it draws on, share of that allocation
    ("half_step_fa", "half_step", 1.0),
    ("tracking_fa_per_uv", "tracking", 1.0),
    ("sense_vds_fa_per_mv", "sense", 0.5),
    ("sense_current_fa_per_pct", "sense", 0.5),
    ("g2_fa_per_mv", "g2", 1.0),
    ("g1_fa_per_mv", "g1", 1.0),
)
TRACKING_SPAN = 0.25    # V of VIN either side of the calibration VIN


def cost_points(decided):
    """(name, SH - H from the zero, dn, dp, sense Vds, sense current) of each op."""
    dn, dp, vds, bias, half = decided.dn, decided.dp, decided.sense_cascode, decided.sense_bias, decided.trim_step / 2
    return (
        ("zero", 0.0, dn, dp, vds, bias),
        ("step_low", -half, dn, dp, vds, bias),
        ("step_high", half, dn, dp, vds, bias),
        ("vos_low", -VOS_MOVE, dn, dp, vds, bias),
        ("vos_high", VOS_MOVE, dn, dp, vds, bias),
        ("vds_low", 0.0, dn, dp, vds - LEVEL_MOVE, bias),
        ("vds_high", 0.0, dn, dp, vds + LEVEL_MOVE, bias),
        ("bias_low", 0.0, dn, dp, vds, bias * (1 - BIAS_MOVE)),
        ("bias_high", 0.0, dn, dp, vds, bias * (1 + BIAS_MOVE)),
        ("dp_low", 0.0, dn, dp - LEVEL_MOVE, vds, bias),
        ("dp_high", 0.0, dn, dp + LEVEL_MOVE, vds, bias),
        ("dn_low", 0.0, dn - LEVEL_MOVE, dp, vds, bias),
        ("dn_high", 0.0, dn + LEVEL_MOVE, dp, vds, bias),
    )


def cost_deck(corner, decided, vos0, options):
    """Ops of M1, M2 and the sense device together at SH - H = vos0 (their zero), each cause moved."""
    mos, _ = CORNERS[corner]
    w, l = decided.switch_w, decided.switch_l
    out = [
        "leakage budget: what each term that moves with VIN costs at the decided point's zero",
        f".lib cornerMOSlv.lib mos_{mos}",
        ".temp 85",
        f".option {OPTIONS[options]}",
        "",
        "* BIAS, GROUND AT H; Vm measures the current out of H into every device on it",
        "Vh h 0 0",
        "Vm h hn 0",
        f"Vss vss 0 {-COST_VIN}",
        f"Vdd vdd vss {VDD}",
        f"Vos sh h {vos0:.9g}",
        f"Vdn sh g1 {decided.dn:g}",
        f"Vdp g2 sh {decided.dp:g}",
        "",
        "* HOLD SWITCHES AND SENSE DEVICE",
        f"XM1 hn g1 sh sh sg13_lv_nmos w={w}u l={l}u ng=1",
        f"XM2 hn g2 sh sh sg13_lv_pmos w={w}u l={l}u ng=1",
        f"XS ds hn ss ss sg13_lv_nmos w={decided.sense_w}u l={decided.sense_l}u ng=1",
        "Ecas dx 0 ss 0 1",
        f"Vcas ds dx {decided.sense_cascode:g}",
        f"IS ss vss {decided.sense_bias:g}",
        f"RS ss vss {source_path(decided.sense_bias):.4g}",
        ".nodeset v(ss)=-0.3",
        "",
        ".control",
        "set num_threads=1",
    ]
    for name, offset, dn, dp, vds, bias in cost_points(decided):
        out += [
            f"alter vos dc = {vos0 + offset:.9g}",
            f"alter vdn dc = {dn:.9g}",
            f"alter vdp dc = {dp:.9g}",
            f"alter vcas dc = {vds:.9g}",
            f"alter is dc = {bias:.9g}",
            "op",
            "let i_fa = -i(vm) * 1e15",
            f"echo cost_{name}_fa = $&i_fa",
        ]
    out += [".endc", ".end", ""]
    return "\n".join(out)


def cost_names(decided):
    return [f"cost_{name}_fa" for name, *_ in cost_points(decided)]


SENSE_COPIES = ("nominal", "vds_low", "vds_high", "bias_low", "bias_high")


def sense_cost_deck(corner, options):
    """Op of every design point's sense device, each in five copies: as biased, its Vds and its current moved."""
    mos, _ = CORNERS[corner]
    out = [
        "leakage budget: sense devices' gate current against their Vds and current",
        f".lib cornerMOSlv.lib mos_{mos}",
        ".temp 85",
        f".option {OPTIONS[options]}",
        "Vh h 0 0",
        f"Vss vss 0 {-COST_VIN}",
    ]
    for name, _, w, l, bias in point_sense():
        moves = {"nominal": (V_CAS, bias),
                 "vds_low": (V_CAS - LEVEL_MOVE, bias), "vds_high": (V_CAS + LEVEL_MOVE, bias),
                 "bias_low": (V_CAS, bias * (1 - BIAS_MOVE)), "bias_high": (V_CAS, bias * (1 + BIAS_MOVE))}
        out.append("")
        for copy in SENSE_COPIES:
            vds, current = moves[copy]
            k = f"{name}_{copy}"
            out += [f"Vg_{k} h g_{k} 0",
                    f"X_{k} d_{k} g_{k} s_{k} s_{k} sg13_lv_nmos w={w}u l={l}u ng=1",
                    f"B_{k} d_{k} 0 V = v(s_{k}) + {vds:.9g}",
                    f"I_{k} s_{k} vss {current:.9g}",
                    f"R_{k} s_{k} vss {source_path(bias):.4g}",
                    f".nodeset v(s_{k})=-0.3"]
    out += ["", ".control", "set num_threads=1", "op"]
    for name, *_ in point_sense():
        for copy in SENSE_COPIES:
            k = f"{name}_{copy}"
            out += [f"let x = -i(vg_{k}) * 1e15", f"echo sense_{k}_fa = $&x"]
    out += [".endc", ".end", ""]
    return "\n".join(out)


def sense_cost_names():
    return [f"sense_{name}_{copy}_fa" for name, *_ in point_sense() for copy in SENSE_COPIES]


def sense_costs(fig, name):
    """fA per mV of Vds and per 1 % of current of one sense device, from sense_cost_deck()'s figures."""
    f = {copy: fig[f"sense_{name}_{copy}_fa"] for copy in SENSE_COPIES}
    return {"vds_fa_per_mv": (f["vds_high"] - f["vds_low"]) / (2 * LEVEL_MOVE * 1e3),
            "current_fa_per_pct": (f["bias_high"] - f["bias_low"]) / (2 * BIAS_MOVE * 100)}


def costs(fig):
    """Cost of each cause, in fA per its unit, from the ops around the zero (figures in fA). The half
    step is the worse side, measured from the current at the zero."""
    f = {name[len("cost_"):-len("_fa")]: value for name, value in fig.items()}
    zero = f["zero"]
    return {
        "i_zero_fa": zero,
        "half_step_fa": budget.worst([f["step_low"] - zero, f["step_high"] - zero], key=lambda i: i),
        "tracking_fa_per_uv": (f["vos_high"] - f["vos_low"]) / (2 * VOS_MOVE * 1e6),
        "sense_vds_fa_per_mv": (f["vds_high"] - f["vds_low"]) / (2 * LEVEL_MOVE * 1e3),
        "sense_current_fa_per_pct": (f["bias_high"] - f["bias_low"]) / (2 * BIAS_MOVE * 100),
        "g2_fa_per_mv": (f["dp_high"] - f["dp_low"]) / (2 * LEVEL_MOVE * 1e3),
        # G1 - SH is -dn
        "g1_fa_per_mv": (f["dn_low"] - f["dn_high"]) / (2 * LEVEL_MOVE * 1e3),
    }


def targets(per_corner, allocation, step):
    """Each allocation over its cost at the worst corner, and what the targets spend at every corner.
    per_corner maps a corner to costs(); allocation is hold's, in A; step in V."""
    worst, amount = {}, {}
    for key, share, part in COSTS:
        corner = budget.worst(per_corner, key=lambda c: per_corner[c][key])
        cost = abs(per_corner[corner][key])
        if cost == 0:
            raise budget.BudgetError(f"{key} is zero at every corner, so it sets no target")
        worst[key] = (corner, per_corner[corner][key])
        amount[key] = part * getattr(allocation, share) * 1e15 / cost
    uv = amount["tracking_fa_per_uv"]
    out = {
        "step_mv": amount["half_step_fa"] * step * 1e3,
        "tracking_uv": uv,
        "tracking_db": 20 * math.log10(TRACKING_SPAN / (uv * 1e-6)),
        "sense_vds_mv": amount["sense_vds_fa_per_mv"],
        "sense_current_pct": amount["sense_current_fa_per_pct"],
        "g2_mv": amount["g2_fa_per_mv"],
        "g1_mv": amount["g1_fa_per_mv"],
    }
    spent = {c: sum(abs(per_corner[c][key]) * amount[key] for key, *_ in COSTS) for c in per_corner}
    return out, worst, spent


# TAIL HEADROOM OF THE SENSE DEVICES
LIMITS = REPO / "signoff" / "shielded_sh.limits.toml"
HEADROOM_VIN = 0.35
CROSSING = ("ss_cold_crossing", "ss", 1.08, -40.0)     # DR19
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def headroom_cases(path=LIMITS):
    """{case: (process, VDD, temperature)} for every locked corner at its own conditions, and the crossing."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as e:
        raise budget.BudgetError(f"{path}: can't be read ({e.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise budget.BudgetError(f"{path}: not TOML ({e})") from None
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise budget.BudgetError(f"{path}: corner: no [[corner]] tables")
    cases = {}
    for k, corner in enumerate(corners, 1):
        if not isinstance(corner, dict):
            raise budget.BudgetError(f"{path}: corner {k}: not a table")
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise budget.BudgetError(f"{path}: corner {k}: {key} is missing")
        name = corner["name"]
        if corner["process"] not in PROCESSES:
            raise budget.BudgetError(f"{path}: corner {name}: process {corner['process']!r} is not one of "
                                     f"{', '.join(PROCESSES)}")
        for key in ("vdd", "temp"):
            if isinstance(corner[key], bool) or not isinstance(corner[key], (int, float)):
                raise budget.BudgetError(f"{path}: corner {name}: {key} {corner[key]!r} is not a number")
        if name in CORNERS and CORNERS[name][0] != corner["process"]:
            raise budget.BudgetError(f"{path}: corner {name}: process {corner['process']} is not the study's "
                                     f"{CORNERS[name][0]}")
        cases[name] = (corner["process"], float(corner["vdd"]), float(corner["temp"]))
    if sorted(cases) != sorted(CORNERS):
        raise budget.BudgetError(f"{path}: corner: {', '.join(sorted(cases))} are not the study's "
                                 f"{', '.join(sorted(CORNERS))}")
    cases[CROSSING[0]] = CROSSING[1:]
    return cases


def headroom_deck(process, temp, devices):
    """Op of bootstrapped sense devices (name, W, L, current) at VIN 0.35 V: each source above VSS with its
    own current. The bias is ideal, so the supply does not enter. Newton finds every source from a start
    below VSS, while a start above it leaves the smallest device off at tt."""
    out = [
        "leakage budget: tail headroom of the sense devices at the lowest VIN",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp:g}",
        f".option {OPTIONS['tight']}",
        "Vh h 0 0",
        f"Vss vss 0 {-HEADROOM_VIN}",
    ]
    for name, w, l, bias in devices:
        out += [f"X_{name} d_{name} h s_{name} s_{name} sg13_lv_nmos w={w}u l={l}u ng=1",
                f"B_{name} d_{name} 0 V = v(s_{name}) + {V_CAS}",
                f"I_{name} s_{name} vss {bias:g}",
                f"R_{name} s_{name} vss {source_path(bias):.4g}",
                f".nodeset v(s_{name})={-HEADROOM_VIN - 0.15:g}"]
    out += [".control", "set num_threads=1", "op"]
    for name, *_ in devices:
        out += [f"let x = v(s_{name}) - v(vss)", f"echo headroom_{name}_v = $&x",
                f"let x = -v(s_{name})", f"echo vgs_{name}_v = $&x",
                f"let x = @n.x_{name}.nsg13_lv_nmos[ids]", f"echo ids_{name}_a = $&x"]
    out += [".endc", ".end", ""]
    return "\n".join(out)


def headroom_devices(decided_name):
    """Every design point's sense device, and the decided one; all must be bootstrapped nmos."""
    devices = point_sense() + [s for s in SENSE if s[0] == decided_name and s not in point_sense()]
    for name, form, *_ in devices:
        if form != "boot_n":
            raise budget.BudgetError(f"sense device {name}: the headroom deck holds bootstrapped nmos only")
    return [(name, w, l, bias) for name, _, w, l, bias in devices]


def headroom_names(devices):
    return [f"{kind}_{name}_{unit}" for name, *_ in devices for kind, unit in
            (("headroom", "v"), ("vgs", "v"), ("ids", "a"))]


def headroom_figures(fig, devices, where):
    """{name: (headroom V, Vgs V, current A)}. Each device must carry its own current within 1 %, beside
    what the source's DC path takes, or Newton found a wrong solution."""
    out = {}
    for name, _, _, bias in devices:
        ids = fig[f"ids_{name}_a"]
        if not abs(ids - bias) <= 0.01 * bias:
            raise budget.BudgetError(f"{where}: {name} carries {ids:.4g} A, not {bias:.4g} A")
        out[name] = (fig[f"headroom_{name}_v"], fig[f"vgs_{name}_v"], ids)
    return out


def least(items, key):
    """The item of least key(item); the first of equals."""
    items = list(items)
    if not items:
        raise budget.BudgetError("nothing to pick the least of")
    best = items[0]
    for item in items[1:]:
        if key(item) < key(best):
            best = item
    return best


# DESIGN POINTS: SWITCH WIDTH, dn, dp AND SENSE DEVICE
SETTLE_STEP, SETTLE_BAND, SETTLE_TIME = 0.5, 0.5e-3, 4e-6     # V, V, s: the DDA's settling target
HEADROOM_CASES = ((1.2, 0.85), (1.08, 0.8))                    # (VDD, VIN) where G2 is highest
SENSE_HEADROOM_FLOOR = 0.1     # V, the sense source above VSS at the lowest VIN, as the first budget set it
TOLERANCE = 1e-9


def point_benches():
    return [b for b in switch_benches() if b[1] == SWITCH_L[0]]


def point_sense():
    return [s for s in SENSE if s[1] == "boot_n"]


def settling_s(c_miller, i_sense, gm):
    """Slewing on the tail current (twice the sense current), then linear settling at gm / C."""
    return SETTLE_STEP * c_miller / (2 * i_sense) + math.log(SETTLE_STEP / SETTLE_BAND) * c_miller / gm


def gm_needed(c_miller, i_sense, t=SETTLE_TIME):
    """Least gm for settling within t; infinite when slewing alone takes t."""
    left = t - SETTLE_STEP * c_miller / (2 * i_sense)
    if left <= 0:
        return math.inf
    return math.log(SETTLE_STEP / SETTLE_BAND) * c_miller / left


def least_gm(cur_by_corner, name):
    """Least gm of a sense device over corners and VIN, and where."""
    cases = [(c, vin) for c in cur_by_corner for vin in VINS]
    corner, vin = least(cases, key=lambda cv: cur_by_corner[cv[0]]["gm"][name][cv[1]])
    return cur_by_corner[corner]["gm"][name][vin], corner


def headrooms(dn, dp):
    """G2 below VDD at each HEADROOM_CASES point, and G1 above VSS at the lowest VIN, in V."""
    return [round(vdd - vin - dp, 9) for vdd, vin in HEADROOM_CASES] + [round(HEADROOM_VIN - dn, 9)]


def point_figures(per_corner, allocation, step, dn, dp, c_miller, i_sense, gm, sense_room, sense_cost):
    """What a design point asks and leaves, from total_budget() rows per corner at 85 C. sense_cost maps
    each corner to sense_costs() of the point's sense device."""
    corner = budget.worst(per_corner, key=lambda c: per_corner[c]["slope_fa_per_mv"])
    slope = abs(per_corner[corner]["slope_fa_per_mv"])
    if slope == 0:
        raise budget.BudgetError("slope is zero at every corner")
    tracking_uv = allocation.tracking * 1e15 / slope * 1e3
    room = headrooms(dn, dp)
    needs = {}
    for key in ("vds_fa_per_mv", "current_fa_per_pct"):
        worst = abs(sense_cost[budget.worst(sense_cost, key=lambda c: sense_cost[c][key])][key])
        needs[key] = math.inf if worst == 0 else 0.5 * allocation.sense * 1e15 / worst
    out = {
        "saturated": sum(per_corner[c]["saturated"] for c in per_corner),
        "worst_slope_fa_per_mv": slope,
        "worst_slope_corner": corner,
        "step_needed_mv": 2 * allocation.half_step * 1e15 / slope,
        "tracking_uv": tracking_uv,
        "loop_gain_db": 20 * math.log10(TRACKING_SPAN / (tracking_uv * 1e-6)),
        "sense_vds_mv": needs["vds_fa_per_mv"],
        "sense_current_pct": needs["current_fa_per_pct"],
        "g2_headroom_v": room[:2],
        "g1_headroom_v": room[2],
        "settle_us": settling_s(c_miller, i_sense, gm) * 1e6,
        "gm_needed_us": gm_needed(c_miller, i_sense) * 1e6,
    }
    out["meets"] = int(out["saturated"] == 0
                       and step * 1e3 <= out["step_needed_mv"] * (1 + TOLERANCE)
                       and min(room) >= 0
                       and sense_room >= SENSE_HEADROOM_FLOOR * (1 - TOLERANCE)
                       and out["settle_us"] <= SETTLE_TIME * 1e6 * (1 + TOLERANCE))
    return out


def worst_droop(rows):
    """The corner of greatest droop_worst_mv among total_budget() rows by corner, and that droop."""
    corner = budget.worst(rows, key=lambda c: rows[c]["droop_worst_mv"])
    return corner, rows[corner]["droop_worst_mv"]


# OUTPUT
AGREE_REL, AGREE_ABS = 0.01, 0.2e-15    # tight options against ngspice's defaults
OUT = REPO / "doc" / "studies" / "leakage_budget"
T_HOLD_10S = 10.0


def share_of_band(a, b):
    return abs(a - b) / (AGREE_REL * abs(a) + AGREE_ABS)


def agreement(tight, default):
    """Worst current difference between the option sets, as a share of the band; over 1 fails."""
    worst = (0.0, "")
    for group in ("switch", "sense", "tg"):
        for name, per_vin in tight["cur"][group].items():
            for vin, values in per_vin.items():
                other = default["cur"][group][name][vin]
                pairs = zip(values, other) if isinstance(values, list) else [(values, other)]
                for a, b in pairs:
                    share = share_of_band(a, b)
                    if share > worst[0]:
                        worst = (share, f"{group} {name} VIN {vin}: {a:.4g} A against {b:.4g} A")
    return worst


def cost_agreement(tight, default):
    """As agreement(), for the cost ops' figures in fA."""
    worst = (0.0, "")
    for name, a in tight.items():
        share = share_of_band(a * 1e-15, default[name] * 1e-15)
        if share > worst[0]:
            worst = (share, f"{name}: {a:.4g} fA against {default[name]:.4g} fA")
    return worst


def decided_sense(decided):
    form = {"bootstrapped_nmos": "boot_n", "plain_nmos": "plain_n"}.get(decided.sense_topology)
    for name, f, w, l, bias in SENSE:
        if (f == form and abs(w - decided.sense_w) < 1e-9 and abs(l - decided.sense_l) < 1e-9
                and abs(bias - decided.sense_bias) <= 1e-6 * bias):
            return name
    raise budget.BudgetError(f"{decided.path}: sense {decided.sense_topology} {decided.sense_w}/"
                             f"{decided.sense_l} um at {decided.sense_bias:g} A is not among the study's sense "
                             "devices")


def write_csv(name, header, rows, stamp):
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / name, "w", newline="") as f:
        f.write(f"# {stamp}\n")
        writer = csv.writer(f, lineterminator="\n")
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{v:.6g}" if isinstance(v, float) else v for v in row])


def check_decided(decided, code_limit):
    """The decided point must be one the sweeps hold; returns its switch bench and sense device."""
    sense_name = decided_sense(decided)
    if abs(decided.sense_cascode - V_CAS) > 1e-9:
        raise budget.BudgetError(f"{decided.path}: sense cascode {decided.sense_cascode} V differs from the "
                                 f"sweep's {V_CAS} V")
    bench = bench_name(decided.switch_w, decided.switch_l, decided.dn, decided.dp)
    if bench not in {bench_name(*b) for b in switch_benches()}:
        raise budget.BudgetError(f"{decided.path}: switch {bench} is not in the study's grid")
    if code_limit > min(-VOS_LO, VOS_HI) * (1 + TOLERANCE):
        raise budget.BudgetError(f"{decided.path}: the trim range +/-{code_limit * 1e3:g} mV reaches past the "
                                 f"sweep of SH - H ({VOS_LO * 1e3:g} to {VOS_HI * 1e3:g} mV)")
    return bench, sense_name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--root", type=Path, default=REPO / "build" / "studies" / "leakage_budget")
    parser.add_argument("--decisions", type=Path, default=hold.DEFAULT)
    args = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        sys.exit("leakage_budget: PDK_ROOT must name the kit root")

    decided = hold.load(args.decisions)
    code_limit = hold.trim_range(decided)
    step = decided.trim_step
    allocation = decided.allocation
    bench, sense_name = check_decided(decided, code_limit)
    cases = headroom_cases()
    commit = commit_id()
    stamp = (f"generated by doc/studies/leakage_budget.py at commit {commit}, "
             f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC; rerun it rather than edit")

    # SWEEPS
    build_cap(args.root)
    jobs = [(c, t, o, p) for t in TEMPS for c in CORNERS for o in OPTIONS for p in PARTS]
    with ThreadPoolExecutor(args.jobs) as pool:
        runs = dict(zip(jobs, pool.map(lambda j: run_corner(j[0], j[1], args.root, j[2], j[3]), jobs)))
    results = {}
    for corner, temp, options, part in jobs:
        if part == PARTS[0]:
            run = merge_parts({p: runs[(corner, temp, options, p)] for p in PARTS})
            results[(corner, temp, options)] = {"c_h": run["c_h"], "cur": currents(run)}
    worst_share = (0.0, "")
    for corner in CORNERS:
        for temp in TEMPS:
            share = agreement(results[(corner, temp, "tight")], results[(corner, temp, "default")])
            if share[0] > worst_share[0]:
                worst_share = (share[0], f"{corner} {temp} C, {share[1]}")
    if worst_share[0] > 1:
        raise budget.BudgetError(f"options disagree beyond {AGREE_REL:.0%} + {AGREE_ABS * 1e15:g} fA: "
                                 f"{worst_share[1]}")
    tight = {(c, t): results[(c, t, "tight")] for c in CORNERS for t in TEMPS}
    hot = {c: tight[(c, 85)]["cur"] for c in CORNERS}

    # SWITCH, SENSE AND TG TABLES
    rows = []
    for (corner, temp), r in tight.items():
        for w, l, dn, dp in switch_benches():
            k = bench_name(w, l, dn, dp)
            row = total_budget(r["cur"], r["c_h"], k, [], step, abs(VOS_LO))
            rows.append([corner, temp, w, l, dn, dp, row["found"], row["vos0_mv"], row["slope_fa_per_mv"]])
    write_csv("switch.csv", ["corner", "temp_c", "w_um", "l_um", "dn_v", "dp_v", "zero_found", "vos0_mv",
                             "slope_fa_per_mv"], rows, stamp)

    rows = []
    for (corner, temp), r in tight.items():
        for name, form, w, l, bias in SENSE:
            rows.append([corner, temp, name, form, w, l, bias * 1e9]
                        + [r["cur"]["sense"][name][v] * 1e15 for v in sorted(VINS)]
                        + [r["cur"]["vgs"][name][v] for v in sorted(VINS)]
                        + [r["cur"]["gm"][name][v] * 1e6 for v in sorted(VINS)])
    write_csv("sense.csv", ["corner", "temp_c", "device", "form", "w_um", "l_um", "bias_na"]
              + [f"i_fa_vin{tag(v)}" for v in sorted(VINS)] + [f"vgs_v_vin{tag(v)}" for v in sorted(VINS)]
              + [f"gm_us_vin{tag(v)}" for v in sorted(VINS)], rows, stamp)

    rows = []
    for (corner, temp), r in tight.items():
        for w, l in tg_sizes():
            tg = r["cur"]["tg"][f"w{tag(w)}_l{tag(l)}"]
            rows.append([corner, temp, w, l, r["c_h"] * 1e15] + [tg[v] * 1e15 for v in sorted(VINS)]
                        + [(tg[v] + r["cur"]["sense"][sense_name][v]) * 1e15 for v in sorted(VINS)])
    write_csv("tg.csv", ["corner", "temp_c", "w_um", "l_um", "c_h_ff"]
              + [f"tg_fa_vin{tag(v)}" for v in sorted(VINS)]
              + [f"tg_with_sense_fa_vin{tag(v)}" for v in sorted(VINS)], rows, stamp)

    # CANDIDATES AT THE DECIDED SWITCH, AND THE 10 S ROW AT 27 C
    rows, droop10 = [], {}
    cands = candidates()
    for (corner, temp), r in tight.items():
        t_hold = T_HOLD if temp == 85 else T_HOLD_10S
        for cand, names in cands.items():
            row = total_budget(r["cur"], r["c_h"], bench, names, step, code_limit, t_hold)
            if temp == 27:
                droop10.setdefault(cand, {})[corner] = row
            rows.append([corner, temp, cand, t_hold, r["c_h"] * 1e15, row["found"], row["saturated"],
                         row["vos0_mv"], row["code_mv"], row["slope_fa_per_mv"]]
                        + [row[f"i_code_fa_vin{tag(v)}"] for v in sorted(VINS)]
                        + [row[f"i_half_step_fa_vin{tag(v)}"] for v in sorted(VINS)] + [row["droop_worst_mv"]])
    write_csv("candidates.csv", ["corner", "temp_c", "candidate", "t_hold_s", "c_h_ff", "zero_found",
                                 "saturated", "vos0_mv", "code_mv", "slope_fa_per_mv"]
              + [f"i_code_fa_vin{tag(v)}" for v in sorted(VINS)]
              + [f"i_half_step_fa_vin{tag(v)}" for v in sorted(VINS)] + ["droop_worst_mv"], rows, stamp)
    worst10 = {cand: worst_droop(by_corner) for cand, by_corner in droop10.items() if cand != "none"}
    best10 = least(worst10, key=lambda cand: worst10[cand][1])

    # OP RUNS: COSTS, TERMINALS, HEADROOM
    zeros, codes = {}, {}
    for corner in CORNERS:
        r = tight[(corner, 85)]
        row = total_budget(r["cur"], r["c_h"], bench, [sense_name], step, code_limit)
        if not row["found"]:
            raise budget.BudgetError(f"{corner}: the decided point has no zero in the sweep of SH - H")
        zeros[corner], codes[corner] = row["vos0_mv"] * 1e-3, row["code_mv"] * 1e-3
    decks = {}
    for corner in CORNERS:
        for options in OPTIONS:
            decks[("cost", corner, options)] = (args.root / f"cost_{corner}_{options}", "cost",
                                                cost_deck(corner, decided, zeros[corner], options),
                                                cost_names(decided))
            decks[("sense", corner, options)] = (args.root / f"sense_{corner}_{options}", "sense",
                                                 sense_cost_deck(corner, options), sense_cost_names())
        decks[("terminals", corner)] = (args.root / f"terminals_{corner}", "terminals",
                                        terminal_deck(corner, decided, codes[corner]), terminal_names())
    devices = headroom_devices(sense_name)
    for case, (process, _, temp) in cases.items():
        decks[("headroom", case)] = (args.root / f"headroom_{case}", "headroom",
                                     headroom_deck(process, temp, devices), headroom_names(devices))
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {k: pool.submit(run_deck, *deck) for k, deck in decks.items()}
        figures = {k: f.result() for k, f in futures.items()}
    for corner in CORNERS:
        for kind in ("cost", "sense"):
            share = cost_agreement(figures[(kind, corner, "tight")], figures[(kind, corner, "default")])
            if share[0] > worst_share[0]:
                worst_share = (share[0], f"{corner} {kind} ops, {share[1]}")
    if worst_share[0] > 1:
        raise budget.BudgetError(f"options disagree beyond {AGREE_REL:.0%} + {AGREE_ABS * 1e15:g} fA: "
                                 f"{worst_share[1]}")
    sense_cost = {name: {c: sense_costs(figures[("sense", c, "tight")], name) for c in CORNERS}
                  for name, *_ in point_sense()}

    # DESIGN POINTS
    rows, points10, meeting = [], {}, []
    room = {case: headroom_figures(figures[("headroom", case)], devices, f"headroom {case}") for case in cases}
    sense_room = {}
    for name, *_ in devices:
        case = least(CORNERS, key=lambda c: room[c][name][0])
        sense_room[name] = (room[case][name][0], case)
    for w, l, dn, dp in point_benches():
        k = bench_name(w, l, dn, dp)
        for name, *_, bias in point_sense():
            per_corner, cold = {}, {}
            for corner in CORNERS:
                r = tight[(corner, 85)]
                per_corner[corner] = total_budget(r["cur"], r["c_h"], k, [name], step, code_limit)
                r = tight[(corner, 27)]
                cold[corner] = total_budget(r["cur"], r["c_h"], k, [name], step, code_limit, T_HOLD_10S)
            gm, gm_corner = least_gm(hot, name)
            fig = point_figures(per_corner, allocation, step, dn, dp, decided.miller, bias, gm,
                                sense_room[name][0], sense_cost[name])
            corner10, mv10 = points10[f"{k}+{name}"] = worst_droop(cold)
            if fig["meets"]:
                meeting.append(f"{k}+{name}")
            rows.append([w, l, dn, dp, name, bias * 1e9]
                        + [per_corner[c]["vos0_mv"] for c in CORNERS]
                        + [per_corner[c]["slope_fa_per_mv"] for c in CORNERS]
                        + [fig["saturated"], fig["worst_slope_fa_per_mv"], fig["worst_slope_corner"],
                           fig["step_needed_mv"], fig["tracking_uv"], fig["loop_gain_db"], fig["sense_vds_mv"],
                           fig["sense_current_pct"]]
                        + fig["g2_headroom_v"]
                        + [fig["g1_headroom_v"], sense_room[name][0], sense_room[name][1], gm * 1e6, gm_corner,
                           fig["settle_us"], fig["gm_needed_us"], mv10, corner10, fig["meets"]])
    write_csv("points.csv", ["w_um", "l_um", "dn_v", "dp_v", "sense", "sense_bias_na"]
              + [f"zero_mv_{c}" for c in CORNERS] + [f"slope_fa_per_mv_{c}" for c in CORNERS]
              + ["saturated_corners", "worst_slope_fa_per_mv", "worst_slope_corner", "step_needed_mv",
                 "tracking_uv", "loop_gain_db", "sense_vds_mv", "sense_current_pct"]
              + [f"g2_headroom_v_vdd{tag(vdd)}_vin{tag(vin)}" for vdd, vin in HEADROOM_CASES]
              + [f"g1_headroom_v_vin{tag(HEADROOM_VIN)}", "sense_headroom_least_v", "sense_headroom_corner",
                 "sense_gm_least_us", "sense_gm_corner", "settle_us", "gm_needed_us", "droop10_worst_mv",
                 "droop10_corner", "meets"], rows, stamp)
    rows = [[c, name] + [sense_cost[name][c][k] for k in ("vds_fa_per_mv", "current_fa_per_pct")]
            for name, *_ in point_sense() for c in CORNERS]
    write_csv("sense_costs.csv", ["corner", "device", "vds_fa_per_mv", "current_fa_per_pct"], rows, stamp)


    # COST TABLE AND TARGETS
    per_corner = {corner: costs(figures[("cost", corner, "tight")]) for corner in CORNERS}
    target, worst, spent = targets(per_corner, allocation, step)
    keys = ["i_zero_fa"] + [key for key, *_ in COSTS]
    rows = [[corner, tight[(corner, 85)]["c_h"] * 1e15, zeros[corner] * 1e3] + [per_corner[corner][k] for k in keys]
            + [spent[corner], budget.droop_mv(spent[corner] * 1e-15, T_HOLD, tight[(corner, 85)]["c_h"])]
            for corner in CORNERS]
    write_csv("costs.csv", ["corner", "c_h_ff", "zero_mv"] + keys + ["spent_at_targets_fa", "droop_at_targets_mv"],
              rows, stamp)

    # TERMINALS
    rows = []
    for corner in CORNERS:
        fig = figures[("terminals", corner)]
        for vin in sorted(VINS):
            for dev in ("m1", "m2", "tgn", "tgp"):
                parts = mechanisms({var: fig[f"{dev}_{var}_vin{tag(vin)}"] for var in OPVARS},
                                   fig[f"{dev}_meter_vin{tag(vin)}"], dev in ("m2", "tgp"), f"{corner} {dev} VIN {vin}")
                rows.append([corner, vin, dev, codes[corner] * 1e3] + [parts[k] * 1e15 for k in MECHANISMS[:-1]]
                            + [parts["side"]])
            gate = -fig[f"sense_meter_vin{tag(vin)}"]
            rows.append([corner, vin, "sense", codes[corner] * 1e3, gate * 1e15, 0.0, gate * 1e15, 0.0, 0.0, "gate"])
    write_csv("terminals.csv", ["corner", "vin_v", "device", "code_mv"] + [f"{k}_fa" for k in MECHANISMS[:-1]]
              + ["h_side"], rows, stamp)

    # HEADROOM
    rows = [[case, process, temp, vdd, HEADROOM_VIN, name] + list(room[case][name][:2]) + [room[case][name][2] * 1e9]
            for name, *_ in devices for case, (process, vdd, temp) in cases.items()]
    write_csv("headroom.csv", ["case", "process", "temp_c", "vdd_v", "vin_v", "device", "headroom_v", "vgs_v",
                               "ids_na"], rows, stamp)

    # SUMMARY
    gm, gm_corner = least_gm(hot, sense_name)
    summary = [
        ("decided_switch", bench), ("decided_sense", sense_name),
        ("trim_step_mv", step * 1e3), ("trim_range_mv", code_limit * 1e3),
    ]
    summary += [(f"allocation_{name}_fa", getattr(allocation, name) * 1e15) for name in hold.KEYS["allocation"]]
    summary += [("allocation_sum_fa", allocation.total * 1e15)]
    for key, *_ in COSTS:
        summary += [(f"worst_{key}", worst[key][1]), (f"worst_{key}_corner", worst[key][0])]
    summary += [(f"target_{key}", value) for key, value in target.items()]
    spent_corner = budget.worst(spent, key=lambda c: spent[c])
    summary += [
        ("spent_at_targets_worst_fa", spent[spent_corner]), ("spent_at_targets_worst_corner", spent_corner),
        ("decided_step_within_target", int(step * 1e3 <= target["step_mv"] * (1 + TOLERANCE))),
        ("decided_sense_gm_least_us", gm * 1e6), ("decided_sense_gm_corner", gm_corner),
        ("decided_settle_us", settling_s(decided.miller, decided.sense_bias, gm) * 1e6),
        ("points_meeting", len(meeting)),
        ("droop10_best_candidate", best10), ("droop10_best_candidate_corner", worst10[best10][0]),
        ("droop10_best_candidate_mv", worst10[best10][1]),
        ("droop10_decided_corner", worst10[sense_name][0]), ("droop10_decided_mv", worst10[sense_name][1]),
    ]
    for label, names in (("point", points10), ("meeting_point", meeting)):
        best = least(names, key=lambda k: points10[k][1]) if names else "none"
        summary += [(f"droop10_best_{label}", best),
                    (f"droop10_best_{label}_corner", points10[best][0] if names else "none"),
                    (f"droop10_best_{label}_mv", points10[best][1] if names else math.nan)]
    summary += [
        ("headroom_least_v", sense_room[sense_name][0]), ("headroom_least_corner", sense_room[sense_name][1]),
        (f"headroom_{CROSSING[0]}_v", room[CROSSING[0]][sense_name][0]),
        ("options_worst_share_of_band", worst_share[0]), ("options_worst_case", worst_share[1]),
    ]
    write_csv("summary.csv", ["figure", "value"], summary, stamp)
    for key, value in summary:
        print(f"{key} = {value}")
    print("points in range, within the step and with headroom and settling at every corner: "
          + (", ".join(meeting) or "none"))


def cli(argv=None):
    try:
        main(argv)
    except (budget.BudgetError, DecisionError) as e:
        sys.exit(f"leakage_budget: {e}")


if __name__ == "__main__":
    cli()
