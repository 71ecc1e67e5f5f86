#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Wordings of ngspice 45 in batch mode. Its fallback transient op can end in
# 'finished successfully' with currents that are off by decades, so the start
# of the fallback is enough to void the run.
TROUBLE = [
    (re.compile(r"transient op (started|failed)", re.I), "ngspice fell back to a transient op"),
    (re.compile(r"stepping failed", re.I), "gmin or source stepping failed"),
    (re.compile(r"gmin step failed", re.I), "gmin stepping failed"),
    (re.compile(r"timestep too small", re.I), "timestep too small"),
    (re.compile(r"doAnalyses", re.I), "doAnalyses error"),
    (re.compile(r"aborted", re.I), "simulation aborted"),
]


def trouble(text):
    """The gravest simulator complaint in a log, as (reason, line), or None."""
    lines = text.splitlines()
    for pattern, reason in TROUBLE:
        for line in lines:
            if pattern.search(line):
                return reason, line.strip()
    return None


def figure_lines(text, name):
    # a figure line starts with its name; print may put a plot name in front (tran1.x)
    start = re.compile(rf"^\s*(?:[a-z]+\d*\.)?{re.escape(name)}(?![\w.])", re.I)
    return [line.strip() for line in text.splitlines() if start.match(line)]


def figure_value(line):
    """The number of a line 'name = number', with whatever meas writes after it, or None."""
    match = re.fullmatch(rf"\S+\s*=\s*({NUMBER})(?:,-?0\.0*e\+00)?(?:\s+.*)?", line)
    return float(match[1]) if match else None


def problem(text, figures):
    """Why a run's log can't be trusted, in one line, or None for a clean log with every figure once."""
    if not text.strip():
        return "run.log is empty"

    found = trouble(text)
    if found:
        return f"{found[0]}: '{found[1][:120]}'"

    for name in figures:
        lines = figure_lines(text, name)
        if not lines:
            return f"figure {name} is missing"
        if len(lines) > 1:
            return f"figure {name} is printed {len(lines)} times"
        if figure_value(lines[0]) is None:
            return f"figure {name} is garbled: '{lines[0][:120]}'"
    return None


def main(argv):
    figures = argv[1:]
    if not figures:
        return "usage: post.py FIGURE..., with every figure that the deck prints"
    bad = [name for name in figures if not re.fullmatch(r"[A-Za-z_]\w*", name)]
    if bad:
        return f"'{bad[0]}' is not a figure name"
    if len({name.lower() for name in figures}) < len(figures):
        return "a figure is named twice on the command line"

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return "SIGNOFF_DIR is not set"
    log = Path(folder) / "run.log"
    if not log.is_file():
        return f"no run.log in {folder}"
    return problem(log.read_text(errors="replace"), figures)


if __name__ == "__main__":
    reason = main(sys.argv)
    if reason:
        print(f"post: {reason}", file=sys.stderr)
        sys.exit(1)
