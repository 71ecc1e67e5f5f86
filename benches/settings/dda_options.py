#!/usr/bin/env python3
import datetime
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402
sys.path.insert(0, str(ROOT / "benches" / "settings"))
import choose_options  # noqa: E402

BENCH_INC = ROOT / "benches" / "dda_bench.inc"
INCLUDES = [ROOT / "benches" / "trim.inc", ROOT / "benches" / "dda.inc"]
NETLISTS = [ROOT / "build" / "spice" / "sh_shielded.spice", ROOT / "build" / "spice" / "dda.spice"]
PROJECT_OPTIONS = ROOT / "signoff" / "sim_options.toml"
RUNS = ROOT / "build" / "settings" / "dda"
REPORT = ROOT / "doc" / "sim_options.md"
HEADING = "## DDA benches"
SCRIPT = "benches/settings/dda_options.py"

# corner: MOS, RES and CAP sections, temperature
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27),
    "ff_cold": ("mos_ff", "res_bcs", "cap_bcs", -40),
    "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", 85),
}
VIN = 0.6
VDD = 1.2
REFERENCE = "kit"


# DECKS

def option_sets():
    """{name: .option line or ''}, the kit's own first."""
    bench = [line for line in BENCH_INC.read_text().splitlines() if line.lower().startswith(".option")]
    if len(bench) != 1:
        raise SystemExit(f"dda_options: {BENCH_INC.relative_to(ROOT)} has {len(bench)} .option lines, not one")
    found = re.search(r'(?m)^options\s*=\s*"([^"]*)"', PROJECT_OPTIONS.read_text())
    if not found:
        raise SystemExit(f"dda_options: {PROJECT_OPTIONS.relative_to(ROOT)} has no key [spice] options")
    return {REFERENCE: "", "dda": bench[0], "project": f".option {found[1]}"}


def devices():
    """The DDA's MOS groups (MAIN_A, SERVO ...) with the instance paths of their units, dummies left out."""
    groups = {}
    for line in NETLISTS[1].read_text().splitlines():
        word = line.split()
        if len(word) < 6 or not word[0].startswith("X") or word[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        group = re.sub(r"(_[A-Z])\d+$", r"\1", word[0][1:])   # XMAIN_A1 is group MAIN_A, XSTAGE2 stands alone
        if group.endswith("_D"):
            continue
        groups.setdefault(group, []).append(f"@n.xdut.{word[0].lower()}.n{word[5]}")
    return groups


def deck(corner, option_line, groups):
    mos, res, cap, temp = CORNERS[corner]
    bench = "\n".join(line for line in BENCH_INC.read_text().splitlines() if not line.lower().startswith(".option"))
    parts = [
        f"DDA op at {corner}, {temp} C, VIN {VIN} V",
        f".lib cornerMOSlv.lib {mos}",
        f".lib cornerRES.lib {res}",
        f".lib cornerCAP.lib {cap}",
        f".temp {temp}",
        option_line,
        f".param vdd={VDD}",
        *(path.read_text() for path in NETLISTS + INCLUDES),
        bench,
        "Vstep_standin hstep 0 0",
        "Vramp_standin vramp 0 0",
        ".control",
        "set num_threads=1",
        f"alter vvin dc = {VIN}",
        "op",
        "let sh_minus_h_uv = (v(sh) - v(h)) * 1e6",
        'echo "sh_minus_h_uv = $&sh_minus_h_uv"',
        "let sense_ige_fa = (@n.xdut.xmain_a1.nsg13_lv_nmos[ige] + @n.xdut.xmain_a2.nsg13_lv_nmos[ige]) * 1e15",
        'echo "sense_ige_fa = $&sense_ige_fa"',
    ]
    for group, paths in groups.items():
        name = f"ids_{group.lower()}_na"
        parts.append(f"let {name} = ({' + '.join(f'{path}[ids]' for path in paths)}) * 1e9")
        parts.append(f'echo "{name} = $&{name}"')
    parts += ['echo "end of bench"', ".endc", ".end", ""]
    return "\n".join(parts)


def route(text):
    """How the op was reached, from ngspice's notes."""
    steps = []
    if re.search(r"singular matrix", text, re.I):
        steps.append("singular matrix")
    if re.search(r"gmin stepping failed", text, re.I):
        steps.append("gmin stepping failed")
    if re.search(r"source stepping completed", text, re.I):
        steps.append("source stepping")
    if re.search(r"source stepping failed", text, re.I):
        steps.append("source stepping failed")
    if re.search(r"transient op", text, re.I):
        steps.append("transient op")
    return ", ".join(steps) or "direct"


def run(folder, text, spiceinit):
    shutil.rmtree(folder, ignore_errors=True)
    return choose_options.run_deck(folder, text, spiceinit, timeout=600)


def figures(text, names):
    """{name: value} of the figures printed once and whole, or None; the log's troubles are judged apart."""
    values = {}
    for name in names:
        lines = post.figure_lines(text, name)
        value = post.figure_value(lines[0]) if len(lines) == 1 else None
        if value is None:
            return None
        values[name] = value
    return values


# OUTPUT

def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"dda_options: git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def worst_current(reference, values):
    """(largest |I - I_kit| / |I_kit| in %, group) over the branch currents."""
    worst, where = 0.0, ""
    for name, expected in reference.items():
        if not name.startswith("ids_"):
            continue
        off = abs(values[name] - expected) / max(abs(expected), 1e-6) * 100
        if off >= worst:
            worst, where = off, name[4:-3].upper()
    return worst, where


def section(rows, bench_line, made, date, count):
    table = ["| corner | options | how the op was reached | post.py | SH - H, uV | change from kit, uV | "
             "sense ige, fA | worst branch current change from kit |",
             "|---|---|---|---|---|---|---|---|"]
    table += rows
    corners = ", ".join(f"{name} at {values[3]} C" for name, values in CORNERS.items())
    return f"""{HEADING}

The DDA decks override the project's options with `{bench_line.removeprefix(".option ")}` in benches/dda_bench.inc.
With the project's options ngspice fails gmin and source stepping on the DDA and falls back to a transient op, which voids every run.
The direct iteration did not converge on the DDA in any of our runs, and gmin stepping fails even at the kit's own options.
The first matrix of the direct iteration can also be singular at the nulling resistor's rppd string, which voids the run, so the DDA decks go straight to source stepping (gminsteps=0 noopiter).
Note that abstol 1e-15 leaves an ammeter's reading uncertain by about 1 fA, so the benches read the sense device's gate current from the model (ige) and never from a meter.

The survey runs the DDA's op at VIN {VIN} V and VDD {VDD} V with the benches' own stand-ins at {corners}.
Each corner is run without any .option line (the kit's defaults), with the DDA decks' line and with the project's options.
SH - H, the sense device's ige and the drain current of every device group of the DDA (dummies left out) are compared with the kit's run.
A run that post.py voids is still compared, so the table shows what a voided run would have printed.

{chr(10).join(table)}

Run of {made} on {date}: {count} op runs of `python3 {SCRIPT}`, whose decks and logs are in build/settings/dda/.
"""


def main():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("dda_options: PDK_ROOT is not set")
    spiceinit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    for path in [spiceinit, BENCH_INC, *INCLUDES, *NETLISTS]:
        if not path.is_file():
            raise SystemExit(f"dda_options: {path} is missing (run make for build/spice)")

    sets = option_sets()
    groups = devices()
    names = ["sh_minus_h_uv", "sense_ige_fa"] + [f"ids_{group.lower()}_na" for group in groups]
    rows = []
    count = 0
    for corner in CORNERS:
        reference = None
        for label, line in sets.items():
            code, text = run(RUNS / f"{corner}_{label}", deck(corner, line, groups), spiceinit)
            count += 1
            values = None if code else figures(text, names)
            shown = line.removeprefix(".option ") or "none (kit)"
            if label == REFERENCE:
                if values is None:
                    raise SystemExit(f"dda_options: the run at {corner} with the kit's options gave no op")
                reference = values
            if values is None:
                rows.append(f"| {corner} | {shown} | {route(text)}, no op | void | | | | |")
            else:
                verdict = post.problem(text, names)
                worst, where = worst_current(reference, values)
                change = "reference" if label == REFERENCE else f"{worst:.2g} % ({where})"
                rows.append(f"| {corner} | {shown} | {route(text)} | {'void' if verdict else 'clean'} | "
                            f"{values['sh_minus_h_uv']:.4f} | "
                            f"{values['sh_minus_h_uv'] - reference['sh_minus_h_uv']:+.4f} | "
                            f"{values['sense_ige_fa']:.4f} | {change} |")
            print(rows[-1])

    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--", "benches", "cells", "siklet")
    made = f"commit {commit}" + (" with uncommitted changes under benches/, cells/ or siklet/" if dirty else "")
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    # Replace our own section at the end of the report, keeping what choose_options.py wrote.
    text = REPORT.read_text()
    head = text.split(f"\n{HEADING}\n")[0].rstrip("\n")
    REPORT.write_text(head + "\n\n" + section(rows, sets["dda"], made, date, count))
    print(f"wrote {REPORT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
