#!/usr/bin/env python3
"""Leakage budget of the hold node: every current into H at the hold bias, per corner, VIN and candidate."""
import argparse
import csv
import datetime
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from siklet.sizing import budget  # noqa: E402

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
LEVELS_DN = (0.15, 0.23, 0.28, 0.35)
LEVELS_DP = (0.15, 0.20, 0.23, 0.28)
WIDE_DN = (0.23, 0.28, 0.35)
WIDE_DP = (0.20, 0.23, 0.28)

# SENSE DEVICES ON H: (name, form, W, L)
SENSE = (
    ("plain_n_015_013", "plain_n", 0.15, 0.13),
    ("plain_n_1_1", "plain_n", 1.0, 1.0),
    ("plain_n_4_1", "plain_n", 4.0, 1.0),
    ("boot_n_015_013", "boot_n", 0.15, 0.13),
    ("boot_n_05_05", "boot_n", 0.5, 0.5),
    ("boot_n_1_1", "boot_n", 1.0, 1.0),
    ("boot_n_2_1", "boot_n", 2.0, 1.0),
    ("boot_n_4_1", "boot_n", 4.0, 1.0),
    ("boot_p_015_013", "boot_p", 0.15, 0.13),
    ("boot_p_1_1", "boot_p", 1.0, 1.0),
    ("boot_p_4_1", "boot_p", 4.0, 1.0),
    ("thick_n_1_1", "thick_n", 1.0, 1.0),
)
I_BIAS = 0.5e-6       # sense device drain current
V_CAS = 0.15          # bootstrapped drain above its source
V_FOLD = 1.05         # plain device's drain, the fold node

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def tag(x):
    return f"{round(x * 100):03d}"


def switch_benches():
    """(W, L, dn, dp) of every hold-switch bench."""
    grid = [(SWITCH_W[0], l, dn, dp) for l in SWITCH_L for dn in LEVELS_DN for dp in LEVELS_DP]
    grid += [(w, SWITCH_L[0], dn, dp) for w in SWITCH_W[1:] for dn in WIDE_DN for dp in WIDE_DP]
    return grid


def tg_sizes():
    return sorted({(w, l) for w, l, _, _ in switch_benches()})


def bench_name(w, l, dn, dp):
    return f"w{tag(w)}_l{tag(l)}_dn{tag(dn)}_dp{tag(dp)}"


# The benches' pair (gmin 1e-18, abstol 1e-20) fails gmin and source stepping on this deck, even with
# ground at the held value. Every switch terminal is driven by a source, so the options only decide
# convergence. The figures come from the first set and must agree with ngspice's defaults, the second.
OPTIONS = {"tight": "gmin=1e-15 abstol=1e-15", "default": "gmin=1e-12 abstol=1e-12"}


# DECK
def device_pair(k, names, gates, source, bodies, w, l):
    """An lv nmos and pmos with drains on H, each through its own 0 V source."""
    lines = []
    for name, model, gate, body in zip(names, ("sg13_lv_nmos", "sg13_lv_pmos"), gates, bodies):
        lines += [f"V{name}_{k} h {name}_{k} 0",
                  f"X{name.upper()}_{k} {name}_{k} {gate} {source} {body} {model} w={w}u l={l}u ng=1"]
    return lines


def sweep_deck(corner, temp, options):
    mos, cap = CORNERS[corner]
    out = [
        "leakage budget: hold switch grid, sense devices and TG reference at the hold bias",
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
    for dn in LEVELS_DN:
        out.append(f"Vdn{tag(dn)} sh g1_{tag(dn)} {dn}")
    for dp in LEVELS_DP:
        out.append(f"Vdp{tag(dp)} g2_{tag(dp)} sh {dp}")

    out += ["", "* HOLD SWITCHES, A = SH, BODIES ON SH; the drain source measures the current out of H"]
    saves = []
    for w, l, dn, dp in switch_benches():
        k = bench_name(w, l, dn, dp)
        out += device_pair(k, ("n", "p"), (f"g1_{tag(dn)}", f"g2_{tag(dp)}"), "sh", ("sh", "sh"), w, l)
        saves += [f"i(Vn_{k})", f"i(Vp_{k})"]

    out += ["", "* SENSE DEVICES, GATE ON H"]
    for name, form, w, l in SENSE:
        out.append(f"Vg_{name} h g_{name} 0")
        d, g, s = f"d_{name}", f"g_{name}", f"s_{name}"
        if form == "plain_n":
            out += [f"X_{name} {d} {g} {s} vss sg13_lv_nmos w={w}u l={l}u ng=1",
                    f"Vd_{name} {d} vss {V_FOLD}", f"I_{name} {s} vss {I_BIAS}"]
        elif form == "boot_n":
            out += [f"X_{name} {d} {g} {s} {s} sg13_lv_nmos w={w}u l={l}u ng=1",
                    f"B_{name} {d} 0 V = v({s}) + {V_CAS}", f"I_{name} {s} vss {I_BIAS}"]
        elif form == "boot_p":
            out += [f"X_{name} {d} {g} {s} {s} sg13_lv_pmos w={w}u l={l}u ng=1",
                    f"B_{name} {d} 0 V = v({s}) - {V_CAS}", f"I_{name} vdd {s} {I_BIAS}"]
        elif form == "thick_n":
            out += [f"X_{name} {d} {g} {s} {s} sg13_hv_nmos w={w}u l={l}u ng=1",
                    f"B_{name} {d} 0 V = v({s}) + {V_CAS}", f"I_{name} {s} vss {I_BIAS}"]
        else:
            raise budget.BudgetError(f"sense device {name}: unknown form {form}")
        # A 1 Gohm path gives the source node a DC path at the first iteration; it takes 0.1 % of the bias.
        # Without the nodeset, Newton can settle on a source far above the rail, fed by gate tunnelling.
        out.append(f"R_{name} {s} {'vdd' if form == 'boot_p' else 'vss'} 1e9")
        out.append(f".nodeset v({s})={0.3 if form == 'boot_p' else -0.3}")
        saves += [f"i(Vg_{name})", f"v({s})"]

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
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
    ]
    for vin in VINS:
        out += [
            f"alter vss dc = {-vin}",
            f"dc vos {VOS_LO} {VOS_HI} {VOS_STEP}",
            f"write sweep_vin{tag(vin)}.raw",
        ]
    out += [
        "ac lin 1 1k 1k",
        "let c_h = -imag(i(vch)) / (2 * pi * 1k)",
        "echo c_h_f = $&c_h",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(out)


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


def run_corner(corner, temp, root, options="tight"):
    run = root / f"{corner}_{temp}c_{options}"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    shutil.copytree(root / "cells" / "spice", run / "spice")
    shutil.copy(Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    (run / "sweep.sp").write_text(sweep_deck(corner, temp, OPTIONS[options]))
    with open(run / "sweep.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT,
                            env=env).returncode
    reasons = check_log(run / "sweep.log")
    if rc:
        reasons.insert(0, f"ngspice exit code {rc}")
    if reasons:
        raise budget.BudgetError(f"{corner} {temp} C, {run / 'sweep.log'}: " + "; ".join(reasons))
    found = re.findall(r"^c_h_f = (\S+)$", (run / "sweep.log").read_text(), re.M)
    if len(found) != 1 or not NUMBER.match(found[0]):
        raise budget.BudgetError(f"{corner} {temp} C: c_h_f missing, repeated or garbled in sweep.log")
    sweeps = {vin: budget.read_raw(run / f"sweep_vin{tag(vin)}.raw") for vin in VINS}
    return {"c_h": float(found[0]), "sweeps": sweeps, "run": run}


# ANALYSIS
def currents(result):
    """Currents into H (A) per VIN as lists over the SH - H sweep, and the sense devices' Vgs."""
    out = {"vos": None, "switch": {}, "sense": {}, "vgs": {}, "tg": {}}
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
        for name, form, _, _ in SENSE:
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
        for w, l in tg_sizes():
            k = f"w{tag(w)}_l{tag(l)}"
            out["tg"].setdefault(k, {})[vin] = -(data[f"i(vtn_{k})"][0] + data[f"i(vtp_{k})"][0])
    return out


def candidates():
    """Sense candidates as lists of SENSE names whose gate currents add on H."""
    names = {"none": []}
    for name, form, w, l in SENSE:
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
        f"IS ss vss {decided.sense_bias}",
        "RS ss vss 1e9",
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


# MAIN PAIR MISMATCH AND THE HALVED PARTNER
MC_SAMPLES = 40
MC_SEED = 20261224


def mismatch_deck(decided):
    """Main pairs at tt with the kit's mismatch, 85 C: forty with the partner whole, forty with it halved."""
    w, l = decided.sense_w, decided.sense_l
    out = [
        "leakage budget: main-pair offset with mismatch, partner whole and halved",
        ".lib cornerMOSlv.lib mos_tt_mismatch",
        ".temp 85",
        f".option seed={MC_SEED} {OPTIONS['tight']}",
        f"Vin in 0 {VINS[0]}",
    ]
    for kind, partner_w in (("whole", w), ("halved", w / 2)):
        for k in range(MC_SAMPLES):
            for side, width in (("h", w), ("p", partner_w)):
                n = f"{kind}_{k}_{side}"
                out += [f"X_{n} d_{n} in s_{n} s_{n} sg13_lv_nmos w={width}u l={l}u ng=1",
                        f"B_{n} d_{n} 0 V = v(s_{n}) + {decided.sense_cascode}",
                        f"I_{n} s_{n} 0 {decided.sense_bias}",
                        f"R_{n} s_{n} 0 1e9",
                        f".nodeset v(s_{n})={VINS[0] - 0.2}"]
    out += [".control", "set num_threads=1", "op"]
    for kind in ("whole", "halved"):
        for k in range(MC_SAMPLES):
            out += [f"let x = v(s_{kind}_{k}_h) - v(s_{kind}_{k}_p)", f"echo offset_{kind}_{k} = $&x"]
    out += [".endc", ".end", ""]
    return "\n".join(out)


def mismatch_names():
    return [f"offset_{kind}_{k}" for kind in ("whole", "halved") for k in range(MC_SAMPLES)]


# OUTPUT
AGREE_REL, AGREE_ABS = 0.01, 0.2e-15    # tight options against ngspice's defaults
OUT = REPO / "doc" / "studies" / "leakage_budget"
T_HOLD_10S = 10.0


def agreement(tight, default):
    """Worst current difference between the option sets, as a share of the band; over 1 fails."""
    worst = (0.0, "")
    for group in ("switch", "sense", "tg"):
        for name, per_vin in tight["cur"][group].items():
            for vin, values in per_vin.items():
                other = default["cur"][group][name][vin]
                pairs = zip(values, other) if isinstance(values, list) else [(values, other)]
                for a, b in pairs:
                    share = abs(a - b) / (AGREE_REL * abs(a) + AGREE_ABS)
                    if share > worst[0]:
                        worst = (share, f"{group} {name} VIN {vin}: {a:.4g} A against {b:.4g} A")
    return worst


def decided_sense(decided):
    form = {"bootstrapped_nmos": "boot_n", "plain_nmos": "plain_n"}.get(decided.sense_topology)
    for name, f, w, l in SENSE:
        if f == form and abs(w - decided.sense_w) < 1e-9 and abs(l - decided.sense_l) < 1e-9:
            return name
    raise budget.BudgetError(f"{decided.path}: sense {decided.sense_topology} {decided.sense_w}/"
                             f"{decided.sense_l} um is not among the study's sense devices")


def write_csv(name, header, rows, stamp):
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / name, "w", newline="") as f:
        f.write(f"# {stamp}\n")
        writer = csv.writer(f, lineterminator="\n")
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{v:.6g}" if isinstance(v, float) else v for v in row])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--root", type=Path, default=REPO / "build" / "studies" / "leakage_budget")
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("leakage_budget: PDK_ROOT must name the kit root")

    from siklet.sizing import hold
    decided = hold.load()
    code_limit = hold.trim_range(decided)
    step = decided.trim_step
    sense_name = decided_sense(decided)
    if abs(decided.sense_bias - I_BIAS) > 1e-12 or abs(decided.sense_cascode - V_CAS) > 1e-9:
        raise budget.BudgetError(f"{decided.path}: sense bias {decided.sense_bias} A and cascode "
                                 f"{decided.sense_cascode} V differ from the sweep's {I_BIAS} A and {V_CAS} V")
    bench = bench_name(decided.switch_w, decided.switch_l, decided.dn, decided.dp)
    if bench not in {bench_name(*b) for b in switch_benches()}:
        raise budget.BudgetError(f"{decided.path}: switch {bench} is not in the study's grid")
    commit = commit_id()
    stamp = (f"generated by doc/studies/leakage_budget.py at commit {commit}, "
             f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC; rerun it rather than edit")

    # SWEEPS
    build_cap(args.root)
    jobs = [(c, t, o) for t in TEMPS for c in CORNERS for o in OPTIONS]
    with ThreadPoolExecutor(args.jobs) as pool:
        runs = dict(zip(jobs, pool.map(lambda j: run_corner(j[0], j[1], args.root, j[2]), jobs)))
    results = {}
    for (corner, temp, options), run in runs.items():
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

    # TABLES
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
        for name, form, w, l in SENSE:
            rows.append([corner, temp, name, form, w, l]
                        + [r["cur"]["sense"][name][v] * 1e15 for v in sorted(VINS)]
                        + [r["cur"]["vgs"][name][v] for v in sorted(VINS)])
    write_csv("sense.csv", ["corner", "temp_c", "device", "form", "w_um", "l_um"]
              + [f"i_fa_vin{tag(v)}" for v in sorted(VINS)] + [f"vgs_v_vin{tag(v)}" for v in sorted(VINS)],
              rows, stamp)

    rows = []
    for (corner, temp), r in tight.items():
        for w, l in tg_sizes():
            tg = r["cur"]["tg"][f"w{tag(w)}_l{tag(l)}"]
            rows.append([corner, temp, w, l, r["c_h"] * 1e15] + [tg[v] * 1e15 for v in sorted(VINS)]
                        + [(tg[v] + r["cur"]["sense"][sense_name][v]) * 1e15 for v in sorted(VINS)])
    write_csv("tg.csv", ["corner", "temp_c", "w_um", "l_um", "c_h_ff"]
              + [f"tg_fa_vin{tag(v)}" for v in sorted(VINS)]
              + [f"tg_with_sense_fa_vin{tag(v)}" for v in sorted(VINS)], rows, stamp)

    rows = []
    cands = candidates()
    for (corner, temp), r in tight.items():
        t_hold = T_HOLD if temp == 85 else T_HOLD_10S
        for cand, names in cands.items():
            row = total_budget(r["cur"], r["c_h"], bench, names, step, code_limit, t_hold)
            rows.append([corner, temp, cand, t_hold, r["c_h"] * 1e15, row["found"], row["saturated"],
                         row["vos0_mv"], row["code_mv"], row["slope_fa_per_mv"]]
                        + [row[f"i_code_fa_vin{tag(v)}"] for v in sorted(VINS)]
                        + [row[f"i_half_step_fa_vin{tag(v)}"] for v in sorted(VINS)] + [row["droop_worst_mv"]])
    write_csv("candidates.csv", ["corner", "temp_c", "candidate", "t_hold_s", "c_h_ff", "zero_found",
                                 "saturated", "vos0_mv", "code_mv", "slope_fa_per_mv"]
              + [f"i_code_fa_vin{tag(v)}" for v in sorted(VINS)]
              + [f"i_half_step_fa_vin{tag(v)}" for v in sorted(VINS)] + ["droop_worst_mv"], rows, stamp)

    # TERMINALS AND MISMATCH
    codes = {}
    for corner in CORNERS:
        r = tight[(corner, 85)]
        codes[corner] = total_budget(r["cur"], r["c_h"], bench, [sense_name], step, code_limit)["code_mv"] * 1e-3
    term_jobs = {corner: (args.root / f"terminals_{corner}", terminal_deck(corner, decided, codes[corner]))
                 for corner in CORNERS}
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {c: pool.submit(run_deck, run, "terminals", deck, terminal_names())
                   for c, (run, deck) in term_jobs.items()}
        futures["mc"] = pool.submit(run_deck, args.root / "mismatch", "mismatch", mismatch_deck(decided),
                                    mismatch_names())
        figures = {k: f.result() for k, f in futures.items()}

    rows = []
    for corner in CORNERS:
        fig = figures[corner]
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

    mc = figures["mc"]
    vos0_tt = codes["tt"]
    rows, saturated = [], {"whole": 0, "halved": 0}
    for k in range(MC_SAMPLES):
        row = [k]
        for kind in ("whole", "halved"):
            offset = mc[f"offset_{kind}_{k}"]
            need = vos0_tt - offset
            sat = int(abs(need) > code_limit)
            saturated[kind] += sat
            row += [offset * 1e3, need * 1e3, sat]
        rows.append(row)
    write_csv("mismatch.csv", ["sample", "offset_whole_mv", "code_whole_mv", "saturated_whole",
                               "offset_halved_mv", "code_halved_mv", "saturated_halved"], rows, stamp)

    whole = [mc[f"offset_whole_{k}"] for k in range(MC_SAMPLES)]
    halved = [mc[f"offset_halved_{k}"] for k in range(MC_SAMPLES)]
    mean_w, mean_h = sum(whole) / MC_SAMPLES, sum(halved) / MC_SAMPLES
    sigma_sim = (sum((x - mean_w) ** 2 for x in whole) / (MC_SAMPLES - 1)) ** 0.5
    summary = [
        ("decided_switch", bench), ("decided_sense", sense_name),
        ("trim_step_mv", step * 1e3), ("trim_range_mv", code_limit * 1e3),
        ("pair_sigma_hand_mv", hold.pair_sigma(decided) * 1e3), ("pair_sigma_mc_mv", sigma_sim * 1e3),
        ("halved_shift_mv", (mean_h - mean_w) * 1e3),
        ("mc_yield_whole", 1 - saturated["whole"] / MC_SAMPLES),
        ("mc_yield_halved", 1 - saturated["halved"] / MC_SAMPLES),
        ("options_worst_share_of_band", worst_share[0]), ("options_worst_case", worst_share[1]),
    ]
    write_csv("summary.csv", ["figure", "value"], summary, stamp)
    for key, value in summary:
        print(f"{key} = {value}")


if __name__ == "__main__":
    try:
        main()
    except budget.BudgetError as e:
        sys.exit(f"leakage_budget: {e}")
