"""The kit's KLayout LVS deck (run_lvs.py, deep mode) on one emitted cell against its CDL view.

Inputs: the GDS, the CDL, the top cell, a run folder.
Outputs: Result(ok, circuit status, mismatches), read from the deck's .lvsdb cross-reference.
Invariants: a missing deck, file or database, a deck crash, or a cross-reference without the top
circuit is a failure, never a pass. The deck's own exit code and summary are kept in the result.
"""
import dataclasses
import os
import subprocess
import sys

import klayout.db as db

from .. import kit


@dataclasses.dataclass
class Result:
    ok: bool
    status: str
    mismatches: list
    log: str


def deck():
    path = os.path.join(kit.klayout_tech(), "tech", "lvs", "run_lvs.py")
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: the kit's KLayout LVS deck is missing")
    return path


def read_lvsdb(path, top):
    """The cross-reference of an .lvsdb: (status of the top circuit, list of mismatch lines)."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: the LVS deck wrote no database")
    lvs = db.LayoutVsSchematic()
    lvs.read(path)
    xref = lvs.xref()
    if xref is None:
        raise RuntimeError(f"{path}: no cross-reference in the LVS database")
    found, bad = None, []
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        name = (a or b).name
        if name.lower() == top.lower():
            found = str(cp.status())
        if a is None or b is None:
            bad.append(f"circuit {name}: only in the {'schematic' if a is None else 'layout'}")
            continue
        for kind, pairs in (("net", xref.each_net_pair(cp)), ("pin", xref.each_pin_pair(cp)),
                            ("device", xref.each_device_pair(cp))):
            for p in pairs:
                if str(p.status()) not in ("Match", "MatchWithWarning"):
                    f, s = p.first(), p.second()
                    nm = lambda o: "-" if o is None else (o.name() if callable(o.name) else o.name)  # noqa: E731
                    bad.append(f"{kind} {nm(f)} / {nm(s)}: {p.status()}")
    if found is None:
        raise RuntimeError(f"{path}: the top circuit {top} is not in the cross-reference")
    return found, bad


def run(gds, cdl, top, run_dir):
    for f in (gds, cdl):
        if not os.path.isfile(f):
            raise FileNotFoundError(f"{f}: no such file")
    os.makedirs(run_dir, exist_ok=True)
    cmd = [sys.executable, deck(), f"--layout={gds}", f"--netlist={cdl}", "--run_mode=deep",
           f"--run_dir={run_dir}", f"--topcell={top}"]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(run_dir, "run_lvs.out"), "w") as f:
        f.write(log)
    status, bad = read_lvsdb(os.path.join(run_dir, f"{top}.lvsdb"), top)
    ok = status == "Match" and not bad and proc.returncode == 0
    if status == "Match" and proc.returncode != 0:
        bad.append(f"the deck exited {proc.returncode} on a matching database")
    return Result(ok, status, bad, log)
