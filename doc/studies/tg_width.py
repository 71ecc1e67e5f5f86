#!/usr/bin/env python3
"""Width of the TG reference from the acquisition rule, against the shielded S/H's sample path."""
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

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(REPO / "benches"))

import leakage_budget as study  # noqa: E402
import post  # noqa: E402
from siklet.sizing import hold  # noqa: E402
from siklet.sizing.decisions import DecisionError  # noqa: E402

# RULE
# The TG's width gives the TG S/H the shielded S/H's acquisition time at tt, the worse edge of each: from the
# start of the sample edge until H stays within 0.5 mV of VIN, for a 0.5 V step of VIN up (0.35 to 0.85 V) and down.

# CORNERS
# The acquisition row fixes 1.2 V and leaves the temperature to the corner, so tt runs at its own 27 C.
# ff and ss run at 85 C for information, with the caps of the locked ff_cold and ss_hot corners.
CORNERS = {            # name: (MOS section, cap section, temperature C, VDD V, use)
    "tt": ("tt", "typ", 27, 1.2, "rule"),
    "ff": ("ff", "bcs", 85, 1.2, "information"),
    "ss": ("ss", "wcs", 85, 1.2, "information"),
}
RULE_CORNER = "tt"

# STIMULUS
VIN_LOW, VIN_HIGH = 0.35, 0.85
BAND = 0.5e-3          # V
EDGE = 100e-9          # clock and VIN edges, as the benches' stand-in clock
T_HOLD = 0.5e-6        # first hold edge, after the op's sample state at VIN_LOW
T_FIRST = 2e-6         # first sample edge, rising step
WINDOW = 10e-6         # each sample phase; H must have settled before it ends
GAP = 1.5e-6           # hold between the sample phases, with the VIN step in its middle
T_MAX = 1e-9           # most time per step, so a run takes at least 2.4e4 steps
OPTIONS = "reltol=1e-4 method=gear"        # the default reltol of 1e-3 is 0.85 mV at 0.85 V, wider than the band

# DEVICES
# M1, M2 and the TG's length come from the hold decisions. S1 and the sweep's first TG take the kit's
# least lv width.
S1_W, S1_L = 0.15, 0.13          # um
GRID = 0.005                     # um
W_TOP = 0.30                     # um, the sweep's widest TG
S2_OHMS = 1e3                    # S2 stand-in, closed in hold only
SWEEP_HALF = 1e-3                # V, H forced to either side of VIN for the on-resistances
HAND_SPAN = 1.5                  # simulated over hand RC part, either way

RUNS = REPO / "build" / "studies" / "tg_width"
TABLE = HERE / "leakage_budget" / "tg_width.csv"
EDGES = ("rise", "fall")


class StudyError(RuntimeError):
    pass


def widths():
    count = round((W_TOP - S1_W) / GRID)
    return [round(S1_W + k * GRID, 3) for k in range(count + 1)]


def tag(w):
    return f"{round(w * 1000):04d}"


def tg_paths():
    return [f"tg{tag(w)}" for w in widths()]


def timeline():
    """(sample edge, end of its phase) of the rising and the falling step, and the stop time."""
    rise = (T_FIRST, T_FIRST + WINDOW)
    fall = (rise[1] + GAP, rise[1] + GAP + WINDOW)
    return {"rise": rise, "fall": fall}, fall[1] + GAP / 2


# DECKS
def header(corner):
    mos, cap, temp, _, _ = CORNERS[corner]
    return [
        f".lib cornerMOSlv.lib mos_{mos}",
        f".lib cornerCAP.lib cap_{cap}",
        f".temp {temp}",
        f".option {OPTIONS}",
        ".include spice/hold_cap.spice",
    ]


def tg(name, a, h, w, l):
    return [f"X{name}n {h} on {a} vss sg13_lv_nmos w={w}u l={l}u ng=1",
            f"X{name}p {h} off {a} vdd sg13_lv_pmos w={w}u l={l}u ng=1"]


def hold_pair(name, a, h, sh, decided):
    w, l = decided.switch_w, decided.switch_l
    return [f"X{name}1 {h} g1 {a} {sh} sg13_lv_nmos w={w}u l={l}u ng=1",
            f"X{name}2 {h} g2 {a} {sh} sg13_lv_pmos w={w}u l={l}u ng=1"]


def transient_deck(corner, decided, t_max):
    vdd = CORNERS[corner][3]
    phases, t_stop = timeline()
    clock = ["0 1", f"{T_HOLD:g} 1", f"{T_HOLD + EDGE:g} 0"]
    stimulus = [f"0 {VIN_LOW}"]
    for edge, (start, end) in phases.items():
        before, after = (VIN_LOW, VIN_HIGH) if edge == "rise" else (VIN_HIGH, VIN_LOW)
        clock += [f"{start:g} 0", f"{start + EDGE:g} 1", f"{end:g} 1", f"{end + EDGE:g} 0"]
        stimulus += [f"{start - GAP / 2:g} {before}", f"{start - GAP / 2 + EDGE:g} {after}"]

    out = [f"tg width: shielded sample path beside TG S/H paths, 0.5 V steps of VIN both ways, {corner}"]
    out += header(corner)
    out += [
        "",
        "* SUPPLIES, CLOCK AND VIN; clk is 1 in sample",
        "Vss vss 0 0",
        f"Vdd vdd vss {vdd}",
        f"Vclk clk 0 PWL({' '.join(clock)})",
        f"Vvin vin 0 PWL({' '.join(stimulus)})",
        "Bon on 0 V = v(clk) * v(vdd) + (1 - v(clk)) * v(vss)",
        "Boff off 0 V = v(clk) * v(vss) + (1 - v(clk)) * v(vdd)",
        f"Bg1 g1 0 V = v(clk) * v(vdd) + (1 - v(clk)) * (v(sh) - {decided.dn})",
        f"Bg2 g2 0 V = v(clk) * v(vss) + (1 - v(clk)) * (v(sh) + {decided.dp})",
        "",
        "* SHIELDED PATH",
        *tg("S1", "vin", "a", S1_W, S1_L),
        *hold_pair("M", "a", "h", "sh", decided),
        "Edda_standin sh 0 h 0 1",
        f"Bs2_standin a sh I = (1 - v(clk)) * (v(a) - v(sh)) / {S2_OHMS:g}",
        "XCH h vss hold_cap",
        "",
        "* TG S/H PATHS",
    ]
    for w in widths():
        out += tg(f"T{tag(w)}", "vin", f"h{tag(w)}", w, decided.switch_l) + [f"XCH{tag(w)} h{tag(w)} vss hold_cap"]

    out += ["", ".control", "set num_threads=1", f"tran {t_max:g} {t_stop:g} 0 {t_max:g}"]
    nodes = {"sh": "h"} | {f"tg{tag(w)}": f"h{tag(w)}" for w in widths()}
    for path, node in nodes.items():
        out.append(f"let err_{path} = abs(v({node}) - v(vin))")
        for edge, (start, end) in phases.items():
            name = f"{path}_{edge}"
            out += [
                f"meas tran at_{name} when err_{path}={BAND:g} fall=last from={start:g} to={end:g}",
                f"meas tran left_{name} find err_{path} at={end:g}",
                f"meas tran step_{name} find err_{path} at={start:g}",
                f"let t_{name}_us = (at_{name} - {start:g}) * 1e6",
                f"let left_{name}_mv = left_{name} * 1e3",
                f"echo t_{name}_us = $&t_{name}_us",
                f"echo left_{name}_mv = $&left_{name}_mv",
                f"echo step_{name}_v = $&step_{name}",
            ]
    out += ['echo "end of bench"', ".endc", ".end", ""]
    return "\n".join(out)


def transient_figures():
    return [f"{kind}_{path}_{edge}_{unit}" for path in ["sh"] + tg_paths() for edge in EDGES
            for kind, unit in (("t", "us"), ("left", "mv"), ("step", "v"))]


def resistance_paths():
    return ["s1", "m", "sh"] + tg_paths()


def resistance_deck(corner, decided):
    """On-resistance of each path at the settled point of each step and C_H from an ac of hold_cap."""
    vdd = CORNERS[corner][3]
    out = [f"tg width: on-resistances at the settled points and C_H, {corner}"]
    out += header(corner)
    out += [
        "",
        "* SAMPLE STATE; every H is forced to VIN + vx through its own ammeter",
        "Vss vss 0 0",
        f"Vdd vdd vss {vdd}",
        f"Vvin vin 0 {VIN_LOW}",
        "Vx hf vin 0",
        f"Von on 0 {vdd}",
        "Voff off 0 0",
        f"Vg1 g1 0 {vdd}",
        "Vg2 g2 0 0",
        "",
        "* S1 ALONE, M1 AND M2 ALONE FROM VIN, THE WHOLE SHIELDED PATH",
        "Vm_s1 hf h_s1 0",
        *tg("S1", "vin", "h_s1", S1_W, S1_L),
        "Vm_m hf h_m 0",
        *hold_pair("M", "vin", "h_m", "h_m", decided),
        "Vm_sh hf h_sh 0",
        *tg("P1", "vin", "a_sh", S1_W, S1_L),
        *hold_pair("P", "a_sh", "h_sh", "h_sh", decided),
        "",
        "* TG PATHS",
    ]
    for w in widths():
        out += [f"Vm_tg{tag(w)} hf h_tg{tag(w)} 0"] + tg(f"T{tag(w)}", "vin", f"h_tg{tag(w)}", w, decided.switch_l)
    out += [
        "",
        "* C_H",
        "Vch ch 0 0 ac 1",
        "XCH ch vss hold_cap",
        "",
        ".control",
        "set num_threads=1",
        "ac lin 1 1k 1k",
        "let c_h_ff = -imag(i(vch)) / (2 * pi * 1k) * 1e15",
        "echo c_h_ff = $&c_h_ff",
    ]
    for vin, edge in ((VIN_HIGH, "rise"), (VIN_LOW, "fall")):
        out += [f"alter vvin dc = {vin}", f"dc vx {-SWEEP_HALF:g} {SWEEP_HALF:g} {SWEEP_HALF:g}"]
        for path in resistance_paths():
            out += [f"let r = {2 * SWEEP_HALF:g} / (i(vm_{path})[2] - i(vm_{path})[0]) / 1e3",
                    f"echo r_{path}_{edge}_kohm = $&r"]
    out += ['echo "end of bench"', ".endc", ".end", ""]
    return "\n".join(out)


def resistance_figures():
    return ["c_h_ff"] + [f"r_{path}_{edge}_kohm" for path in resistance_paths() for edge in EDGES]


# RUNS
def build_cap(root):
    """hold_cap's spice view, built once: the kit's PCell loader writes fixed names in /tmp, so builds at
    the same time collide."""
    out = root / "cells"
    shutil.rmtree(out, ignore_errors=True)
    build = subprocess.run([sys.executable, "-m", "siklet", "build", "--out", str(out), "cells/hold_cap.yaml"],
                           cwd=REPO, capture_output=True, text=True)
    if build.returncode or not (out / "spice" / "hold_cap.spice").is_file():
        raise StudyError(f"siklet build of cells/hold_cap.yaml failed: {build.stderr.strip()}")
    return out / "spice"


def run_deck(folder, text, names, spice):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copytree(spice, folder / "spice")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    shutil.copy(Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                            env=env).returncode
    text = (folder / "run.log").read_text(errors="replace")
    reason = post.problem(text, names)
    if rc:
        reason = f"ngspice exit code {rc}" + (f"; {reason}" if reason else "")
    if reason:
        raise StudyError(f"{folder / 'run.log'}: {reason}")
    return {name: post.figure_value(post.figure_lines(text, name)[0]) for name in names}


# ANALYSIS
def acquisition(fig, path, where):
    """Acquisition time of one path per edge and the worse of the two, in us."""
    out = {}
    for edge in EDGES:
        step = fig[f"step_{path}_{edge}_v"]
        if not 0.45 < step < 0.55:
            raise StudyError(f"{where} {path} {edge}: H starts {step:.4f} V from VIN at the sample edge, "
                             "not about 0.5 V")
        left = fig[f"left_{path}_{edge}_mv"]
        if left >= BAND * 1e3:
            raise StudyError(f"{where} {path} {edge}: H is still {left:.3f} mV from VIN at the end of the "
                             "sample phase")
        t = fig[f"t_{path}_{edge}_us"]
        if not 0 < t < WINDOW * 1e6:
            raise StudyError(f"{where} {path} {edge}: settling time {t:g} us lies outside the sample phase")
        out[edge] = t
    out["worse"] = max(out["rise"], out["fall"])
    return out


def hand_rc_us(r_kohm, c_ff):
    """RC settling of the whole step into the band, with R at the settled point."""
    return r_kohm * c_ff * 1e-6 * math.log((VIN_HIGH - VIN_LOW) / BAND)


def rule_width(times, t_target):
    """The TG width on the grid nearest the target time at its least crossing, or the least width when
    every TG is the faster, as (width, how it was found).
    The kit's lv devices carry less current per um at 0.18 um than at 0.15 um, so the time is not
    monotonic in W and every crossing is looked for."""
    ws = widths()
    for low, high in zip(ws, ws[1:]):
        a, b = times[low] - t_target, times[high] - t_target
        if a * b <= 0:
            return (low if abs(a) <= abs(b) else high), "crossing"
    if all(times[w] < t_target for w in ws):
        return ws[0], "least width, every TG faster"
    raise StudyError(f"every TG up to {W_TOP} um is slower than the shielded path's {t_target:.4f} us")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--root", type=Path, default=RUNS)
    parser.add_argument("--decisions", type=Path, default=hold.DEFAULT)
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        raise StudyError("PDK_ROOT must name the kit root")
    try:
        decided = hold.load(args.decisions)
    except DecisionError as e:
        raise StudyError(str(e)) from None
    spice = build_cap(args.root)

    # SIMULATIONS
    # The tt transient runs again at half the step, and every time must agree with the first run's.
    jobs = {(corner, "tran"): (transient_deck(corner, decided, T_MAX), transient_figures()) for corner in CORNERS}
    jobs[(RULE_CORNER, "tran_fine")] = (transient_deck(RULE_CORNER, decided, T_MAX / 2), transient_figures())
    jobs |= {(corner, "onres"): (resistance_deck(corner, decided), resistance_figures()) for corner in CORNERS}
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {key: pool.submit(run_deck, args.root / f"{key[0]}_{key[1]}", text, names, spice)
                   for key, (text, names) in jobs.items()}
        fig = {key: future.result() for key, future in futures.items()}

    coarse, fine = fig[(RULE_CORNER, "tran")], fig[(RULE_CORNER, "tran_fine")]
    for path in ["sh"] + tg_paths():
        for edge in EDGES:
            a, b = coarse[f"t_{path}_{edge}_us"], fine[f"t_{path}_{edge}_us"]
            if abs(a - b) > 0.005 * b:
                raise StudyError(f"{RULE_CORNER} {path} {edge}: {a:.4f} us at a {T_MAX * 1e9:g} ns step against "
                                 f"{b:.4f} us at half of it")

    # RULE PER CORNER
    results = {}
    for corner in CORNERS:
        onres = fig[(corner, "onres")]
        times = {path: acquisition(fig[(corner, "tran")], path, corner) for path in ["sh"] + tg_paths()}
        picked = rule_width({w: times[f"tg{tag(w)}"]["worse"] for w in widths()}, times["sh"]["worse"])
        results[corner] = (times, onres, picked)

    # HAND CHECKS
    # The shielded path is S1 and the hold pair in series. The switches conduct from about the end of the
    # sample edge, so each simulated time less the edge must lie within HAND_SPAN of its RC figure.
    for corner, (times, onres, _) in results.items():
        c_ff = onres["c_h_ff"]
        for edge in EDGES:
            parts = onres[f"r_s1_{edge}_kohm"] + onres[f"r_m_{edge}_kohm"]
            whole = onres[f"r_sh_{edge}_kohm"]
            if abs(parts - whole) > 0.01 * whole:
                raise StudyError(f"{corner} {edge}: S1 and M1 || M2 give {parts:.3f} kohm in series, the whole "
                                 f"path {whole:.3f} kohm")
            for path in ["sh"] + tg_paths():
                share = (times[path][edge] - EDGE * 1e6) / hand_rc_us(onres[f"r_{path}_{edge}_kohm"], c_ff)
                if not 1 / HAND_SPAN < share < HAND_SPAN:
                    raise StudyError(f"{corner} {path} {edge}: {times[path][edge]:.4f} us simulated, {share:.2f} "
                                     "times the edge and RC figure")

    # TABLE
    rows = []
    for corner, (times, onres, (w_pick, _)) in results.items():
        mos, _, temp, vdd, use = CORNERS[corner]
        c_ff = onres["c_h_ff"]
        for w in [None] + widths():
            path = "sh" if w is None else f"tg{tag(w)}"
            r = {edge: onres[f"r_{path}_{edge}_kohm"] for edge in EDGES}
            rows.append({
                "corner": corner, "process": mos, "temp_c": temp, "vdd_v": vdd, "use": use,
                "path": "shielded" if w is None else "tg",
                "w_um": decided.switch_w if w is None else w, "l_um": decided.switch_l, "c_h_ff": c_ff,
                "t_rise_us": times[path]["rise"], "t_fall_us": times[path]["fall"],
                "t_acq_us": times[path]["worse"], "t_over_shielded": times[path]["worse"] / times["sh"]["worse"],
                "r_rise_kohm": r["rise"], "r_fall_kohm": r["fall"],
                "hand_rise_us": EDGE * 1e6 + hand_rc_us(r["rise"], c_ff),
                "hand_fall_us": EDGE * 1e6 + hand_rc_us(r["fall"], c_ff),
                "picked": int(w is not None and w == w_pick),
            })
    stamp = (f"generated by doc/studies/tg_width.py at commit {study.commit_id()}, "
             f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC; rerun it rather than edit")
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with open(TABLE, "w", newline="") as f:
        f.write(f"# {stamp}\n")
        writer = csv.DictWriter(f, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({k: f"{v:.6g}" if isinstance(v, float) else v for k, v in row.items()})

    # PRINTOUT
    unit = f"tg{tag(S1_W)}"
    for corner, (times, onres, (w_pick, how)) in results.items():
        _, _, temp, vdd, use = CORNERS[corner]
        c_ff = onres["c_h_ff"]
        print(f"{corner}, {temp} C, {vdd} V, C_H {c_ff:.1f} fF ({use})")
        for edge in EDGES:
            r_s1, r_m, r_sh, r_tg = (onres[f"r_{path}_{edge}_kohm"] for path in ("s1", "m", "sh", unit))
            print(f"  {edge}: R of S1 {r_s1:.2f}, M1 || M2 {r_m:.2f}, shielded {r_sh:.2f}, TG {S1_W} um {r_tg:.2f} "
                  f"kohm; RC {r_sh * c_ff * 1e-3:.2f} and {r_tg * c_ff * 1e-3:.2f} ns; edge and RC x ln(1000) "
                  f"{EDGE * 1e6 + hand_rc_us(r_sh, c_ff):.3f} and {EDGE * 1e6 + hand_rc_us(r_tg, c_ff):.3f} us; "
                  f"simulated {times['sh'][edge]:.3f} and {times[unit][edge]:.3f} us")
        t_sh = times["sh"]["worse"]
        slowest = max(widths(), key=lambda w: times[f"tg{tag(w)}"]["worse"])
        print(f"  worse edge: shielded {t_sh:.3f} us; TG {S1_W} um {times[unit]['worse']:.3f} us "
              f"({times[unit]['worse'] / t_sh:.3f}); slowest TG {slowest} um "
              f"{times[f'tg{tag(slowest)}']['worse']:.3f} us ({times[f'tg{tag(slowest)}']['worse'] / t_sh:.3f}); "
              f"TG {W_TOP} um {times[f'tg{tag(W_TOP)}']['worse']:.3f} us")
        print(f"  rule: {w_pick} um ({how}), {(t_sh - times[f'tg{tag(w_pick)}']['worse']) * 1e3:.0f} ns sooner "
              "than the shielded path")
    print(f"W_TG = {results[RULE_CORNER][2][0]} um at {RULE_CORNER}")
    print(f"wrote {TABLE.relative_to(REPO)}")


if __name__ == "__main__":
    try:
        main()
    except StudyError as e:
        sys.exit(f"tg_width: {e}")
