#!/usr/bin/env python3
import concurrent.futures
import dataclasses
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402

DECK = ROOT / "benches" / "settings" / "hold_core_survey.sp"
RUNS = ROOT / "build" / "settings"
OPTIONS_FILE = ROOT / "signoff" / "sim_options.toml"
REPORT = ROOT / "doc" / "sim_options.md"
KEPT = "## DDA benches\n"
SCRIPT = "benches/settings/choose_options.py"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
VINS = ("0.35", "0.6", "0.85")
GMINS = tuple(float(f"1e-{n}") for n in range(12, 19))
ABSTOLS = tuple(float(f"1e-{n}") for n in range(12, 21))
TOLERANCE = 0.01
FLOOR_A = 1e-18   # 1e-3 fA; a smaller reference, zero included, counts as this
FIGURES = 18      # four terminals of four devices, two of the capacitor
JOBS = 4


@dataclasses.dataclass
class Outcome:
    reason: str = None    # why the pair was rejected outright
    worst: float = None   # largest relative disagreement with the default run
    where: str = ""


def label(pair):
    return "default" if pair is None else f"gmin={pair[0]:.0e} abstol={pair[1]:.0e}"


# DECKS

def figure_names(deck):
    return re.findall(r"(?im)^let\s+(\w+)\s*=\s*i\(", deck)


def substitute(pattern, replacement, text, what):
    text, count = re.subn(pattern, replacement, text)
    if count != 1:
        raise SystemExit(f"choose_options: {DECK.name} has {count} {what} lines, not one")
    return text


def deck_for(template, corner, vin, pair):
    text = substitute(r"(?m)^(\.lib\s+cornerMOSlv\.lib\s+)mos_\w+$", rf"\g<1>mos_{corner}", template, "cornerMOSlv.lib")
    text = substitute(r"(?m)^\.param vin=\S+", f".param vin={vin}", text, ".param vin")
    if pair is not None:
        text = substitute(r"(?m)^(\.temp .*)$", rf"\1\n.option gmin={pair[0]:.0e} abstol={pair[1]:.0e}", text, ".temp")
    return text


def run_deck(folder, text, spiceinit, timeout=None):
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}

    # Line buffering keeps ngspice's stderr notes from splitting a printed figure.
    with open(folder / "run.log", "wb") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    return done.returncode, (folder / "run.log").read_text(errors="replace")


# COMPARISON AND CHOICE

def disagreement(reference, candidate):
    """(worst relative difference, figure) over the reference's figures; a missing one is infinitely off."""
    worst, where = 0.0, ""
    for name, expected in reference.items():
        got = candidate.get(name)
        off = math.inf if got is None else abs(got - expected) / max(abs(expected), FLOOR_A)
        if off > worst or not where:
            worst, where = off, name
    return worst, where


def judge(reference, runs):
    """Outcome of one pair from {deck: (problem or None, figures)} of its runs, against the default's figures."""
    outcome = Outcome(worst=0.0)
    for deck, (problem, figures) in runs.items():
        if problem:
            return Outcome(reason=f"{deck}: {problem}")
        worst, name = disagreement(reference[deck], figures)
        if worst > outcome.worst or not outcome.where:
            outcome.worst, outcome.where = worst, f"{deck} {name}"
    return outcome


def accepted(outcome):
    return outcome.reason is None and outcome.worst is not None and outcome.worst <= TOLERANCE


def choose(outcomes):
    """The accepted pair of least abstol, then least gmin, or None."""
    good = [pair for pair, outcome in outcomes.items() if pair is not None and accepted(outcome)]
    return min(good, key=lambda pair: (pair[1], pair[0]), default=None)


# SURVEY

def survey():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("choose_options: PDK_ROOT is not set")
    spiceinit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SystemExit(f"choose_options: {spiceinit} is missing")
    for tool in ("ngspice", "stdbuf"):
        if not shutil.which(tool):
            raise SystemExit(f"choose_options: {tool} is not on PATH")

    template = DECK.read_text()
    names = figure_names(template)
    if len(names) != FIGURES:
        raise SystemExit(f"choose_options: {DECK.name} defines {len(names)} figures, not {FIGURES}")

    shutil.rmtree(RUNS, ignore_errors=True)
    pairs = [None] + [(gmin, abstol) for gmin in GMINS for abstol in ABSTOLS]
    work = [(pair, corner, vin) for pair in pairs for corner in CORNERS for vin in VINS]

    def one(item):
        pair, corner, vin = item
        folder = RUNS / re.sub(r"[ =]", "_", label(pair)) / f"{corner}_{vin}"
        code, text = run_deck(folder, deck_for(template, corner, vin, pair), spiceinit)
        problem = post.problem(text, names) or (f"ngspice exited {code}" if code else None)
        figures = {} if problem else {name: post.figure_value(post.figure_lines(text, name)[0]) for name in names}
        return item, problem, figures

    start = time.monotonic()
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        for (pair, corner, vin), problem, figures in pool.map(one, work):
            results.setdefault(pair, {})[f"{corner} {vin} V"] = (problem, figures)
    seconds = time.monotonic() - start
    return names, results, seconds, len(work)


# OUTPUT

def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"choose_options: git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def ngspice_version():
    done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", done.stdout)
    return found[0] if found else "ngspice (version not printed)"


def cell(outcome):
    return "rejected" if outcome.reason else f"{100 * outcome.worst:.2g} %"


def write_outputs(chosen, outcomes, floored, seconds, count):
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "benches")
    made = f"commit {commit}" + (" with uncommitted changes under benches/" if changed else "")
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    options = f"gmin={chosen[0]:.0e} abstol={chosen[1]:.0e}"

    OPTIONS_FILE.write_text(
        f"# Generated by {SCRIPT} ({made}, {date}); rerun it rather than edit this file.\n"
        "# Simulator options of every bench, chosen by the survey in doc/sim_options.md.\n"
        "[spice]\n"
        f'options = "{options}"\n')

    head = "| gmin \\ abstol | " + " | ".join(f"{value:.0e}" for value in ABSTOLS) + " |"
    rows = [head, "|" + "---|" * (len(ABSTOLS) + 1)]
    for gmin in GMINS:
        rows.append(f"| {gmin:.0e} | " + " | ".join(cell(outcomes[(gmin, abstol)]) for abstol in ABSTOLS) + " |")
    rejected = [f"- {label(pair)}: {outcome.reason}" for pair, outcome in outcomes.items() if pair and outcome.reason]
    worst = max((outcome for outcome in outcomes.values() if accepted(outcome)), key=lambda outcome: outcome.worst)

    text = f"""<!-- Generated by {SCRIPT}; rerun it rather than edit this file. -->
# Simulator options

Every bench is simulated with `{options}`, which signoff/sim_options.toml gives to signoff as `[spice] options`.
The hold node is discharged by currents of a few fA (C_H = 1 pF, so 2 mV in 100 ms is 20 fA), and the options must not move them.
Note that gmin does not reach the PSP devices, which are OSDI models, while a small abstol can make the operating point fail.
When gmin and source stepping both fail, ngspice falls back to a transient op that can end without an error and still print currents that are decades off.

## Survey

The deck benches/settings/hold_core_survey.sp holds the hold core at its hold bias and is run as an op at 85 C.
M1 (sg13_lv_nmos) and M2 (sg13_lv_pmos), both 1.0/0.13 um, have their drains on H, sources on A and bodies on SH, with A = SH = H - 1 mV, G1 = SH - 0.28 V and G2 = SH + 0.28 V.
A 1.0/0.13 um lv transmission gate is off (nmos gate and body at 0 V, pmos gate and body at 1.2 V) with both sides at VIN.
One cap_cmim of 6.4 x 6.4 um sits between VIN and ground.
Each terminal is fed through a 0 V source, which gives {FIGURES} currents per run.
The deck is run at the process corners tt, ss, ff, sf and fs, at VIN = 0.35, 0.6 and 0.85 V, which makes 15 runs for each set of options.

## Choice

Each run is first made with ngspice's own options, and then once for every pair of gmin (1e-12 to 1e-18) and abstol (1e-12 to 1e-20) in decade steps.
A pair is rejected when any of its logs fails the checks of benches/post.py (a transient op, failed gmin or source stepping, timestep too small, an iteration limit, a singular matrix, no operating point, a doAnalyses error, an aborted run, a failed measure, a missing vector or any other ngspice error, a log that does not end on the deck's end line, a missing, repeated or garbled figure) or ngspice exits non-zero.
Otherwise its disagreement is the largest |I - I_default| / max(|I_default|, 1e-3 fA) over all {len(CORNERS) * len(VINS) * FIGURES} currents, and it passes at 1 % or less.
The floor of 1e-3 fA applies to these currents: {floored}.
Of the passing pairs, the one with the smallest abstol is kept, and then the one with the smallest gmin.
The default options themselves must give clean logs, or no pair is chosen.

## Results

Run of {made} on {date}, {ngspice_version()}: {count} op runs in {seconds:.0f} s on {JOBS} processes.
The table gives the worst disagreement of each pair with the default run.
The largest disagreement of an accepted pair is {100 * worst.worst:.2g} % ({worst.where}).

{chr(10).join(rows)}

{"The rejected pairs, each with its first failing run:" if rejected else "No pair was rejected."}

{chr(10).join(rejected)}

## Limits

Every node of the survey is held by a source, so it shows how abstol settles the branch currents at a fixed bias.
A node that the circuit sets itself (a loop's output, or H during a hold) settles within vntol and reltol instead, which stay at ngspice's defaults.
The deck holds lv devices only, and the cap_cmim model has no leakage, so its two currents are exactly 0.
A bench whose post is benches/post.py turns a circuit that these options do not suit into a voided run rather than a wrong figure.
"""
    # benches/settings/dda_options.py owns the report's last section
    kept = ""
    if REPORT.is_file() and KEPT in REPORT.read_text():
        kept = "\n" + KEPT + REPORT.read_text().split(KEPT, 1)[1]
    REPORT.write_text(re.sub(r"\n{3,}", "\n\n", text).rstrip("\n") + "\n" + kept)


def floored_figures(reference):
    """The figures whose default value is under the floor somewhere, with how often and whether exactly 0."""
    counts = {}
    for figures in reference.values():
        for name, value in figures.items():
            if abs(value) < FLOOR_A:
                under, zero = counts.get(name, (0, 0))
                counts[name] = (under + 1, zero + (value == 0))
    if not counts:
        return "none"
    parts = []
    for name, (under, zero) in counts.items():
        how = "exactly 0" if zero == under else f"under 1e-3 fA ({zero} exactly 0)"
        parts.append(f"{name} ({how} in {under} of {len(reference)} runs)")
    return ", ".join(parts)


def main():
    names, results, seconds, count = survey()

    reference = {}
    for deck, (problem, figures) in results.pop(None).items():
        if problem:
            raise SystemExit(f"choose_options: the default run at {deck} is not clean: {problem}")
        reference[deck] = figures

    outcomes = {pair: judge(reference, runs) for pair, runs in results.items()}
    chosen = choose(outcomes)
    for pair, outcome in outcomes.items():
        print(f"{label(pair):28} {outcome.reason or f'{100 * outcome.worst:.3g} % at {outcome.where}'}")
    print(f"{count} runs in {seconds:.1f} s")
    if chosen is None:
        raise SystemExit("choose_options: no pair agrees with the default run within 1 %")

    write_outputs(chosen, outcomes, floored_figures(reference), seconds, count)
    print(f"chosen: {label(chosen)}")


if __name__ == "__main__":
    main()
