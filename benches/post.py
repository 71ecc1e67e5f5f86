#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Every deck echoes this as the last thing it prints, so a log that lacks it is cut.
END_LINE = "end of bench"
NGSPICE_DONE = "Note: Simulation executed from .control section"

# A figure is 'name = number', and print adds ',0.000000e+00' to a real value of a
# complex plot. Of meas's own trailers only a window or a position is taken.
FIGURE = re.compile(rf"\S+\s*=\s*(?P<value>{NUMBER})(?:,-?0\.0*e\+00)?"
                    rf"(?:\s+from=\s*(?P<start>{NUMBER})\s+to=\s*(?P<stop>{NUMBER})|\s+at=\s*{NUMBER})?")

# Wordings of ngspice 45 in batch mode, gravest first. Its fallback transient op
# can end in 'finished successfully' with currents that are off by decades, so
# the start of the fallback is enough to void the run.
TROUBLE = [
    (re.compile(r"transient op (started|failed)", re.I), "ngspice fell back to a transient op"),
    (re.compile(r"stepping failed", re.I), "gmin or source stepping failed"),
    (re.compile(r"gmin step failed", re.I), "gmin stepping failed"),
    (re.compile(r"timestep too small", re.I), "timestep too small"),
    (re.compile(r"iteration limit reached|too many iterations", re.I), "iteration limit reached"),
    (re.compile(r"singular matrix|matrix is singular", re.I), "singular matrix"),
    (re.compile(r"operating point could not be simulated|dc solution failed", re.I), "no operating point"),
    (re.compile(r"doAnalyses", re.I), "doAnalyses error"),
    (re.compile(r"aborted", re.I), "simulation aborted"),
    (re.compile(r"^\s*(?:error: measure\b|meas\w*\s.*\bfailed!?\s*$|measure '\w+'\s+failed)", re.I),
     "a measure failed"),
    (re.compile(r"warning from checkvalid", re.I), "a vector is missing"),
    (re.compile(r"^\s*error\b", re.I), "ngspice error"),
]


def trouble(text):
    """The gravest simulator complaint in a log, as (reason, line), or None."""
    lines = text.splitlines()
    for pattern, reason in TROUBLE:
        for line in lines:
            if pattern.search(line):
                return reason, line.strip()
    return None


def ending(text):
    """Why the log does not end with the end line, or None."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines and lines[-1] == NGSPICE_DONE:
        lines.pop()
    count = lines.count(END_LINE)
    if count == 0:
        return f"run.log stops before the line '{END_LINE}'"
    if count > 1:
        return f"'{END_LINE}' is printed {count} times"
    if lines[-1] != END_LINE:
        return f"run.log goes on after '{END_LINE}': '{lines[-1][:120]}'"
    return None


def figure_lines(text, name):
    # a figure line starts with its name; print may put a plot name in front (tran1.x)
    start = re.compile(rf"^\s*(?:[a-z]+\d*\.)?{re.escape(name)}(?![\w.])", re.I)
    return [line.strip() for line in text.splitlines() if start.match(line)]


def figure_value(line):
    """The number of a line 'name = number', or None for anything else on the line or a window run backwards."""
    match = FIGURE.fullmatch(line.strip())
    if not match:
        return None
    if match["start"] is not None and float(match["start"]) > float(match["stop"]):
        return None
    return float(match["value"])


def problem(text, figures):
    """Why a run's log can't be trusted, in one line, or None for a whole, clean log with every figure once."""
    if not text.strip():
        return "run.log is empty"

    found = trouble(text)
    if found:
        return f"{found[0]}: '{found[1][:120]}'"

    cut = ending(text)
    if cut:
        return cut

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
