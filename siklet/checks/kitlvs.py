import dataclasses
import os
import re
import subprocess
import sys

import klayout.db as db

from .. import kit

TIMEOUT = 600   # s, per deck run

PASS_LINE = "Congratulations! Netlists match."
FAIL_PHRASES = ("netlists don't match", "netlists do not match")
SUMMARY_ROW = re.compile(r"^.*\|\s*(Status|Errors)\s*\|\s*(.*?)\s*\|\s*$", re.M)
XREF_MESSAGE = re.compile(r"M\(([EW])\s+B\('((?:[^'\\]|\\.)*)'\)")
LINE_PREFIX = re.compile(r"^.*Memory Usage \(\d+K\) : |^\d\d-\w{3}-\d{4} [\d:]+ \| \w+\s*\| ")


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


def database_path(gds, run_dir):
    # The deck names its database after the layout file, not after the top cell.
    base = os.path.basename(os.path.abspath(gds)).split(".")[0]
    return os.path.join(run_dir, f"{base}.lvsdb")


# DECK LOG

def _bare(line):
    return " ".join(LINE_PREFIX.sub("", line).strip(" |").split())


def read_log(text):
    problems = []

    # fail lines
    seen = set()
    for line in text.splitlines():
        for phrase in FAIL_PHRASES:
            if phrase in line.lower() and phrase not in seen:
                seen.add(phrase)
                problems.append(f"deck printed: {_bare(line)}")

    # summary table
    rows = SUMMARY_ROW.findall(text)
    statuses = [value for key, value in rows if key == "Status"]
    if not statuses:
        problems.append("deck printed no Status row in its summary")
    problems += [f"deck summary: Status {value}" for value in statuses if value != "PASS"]
    problems += [f"deck summary: Errors {value}" for key, value in rows if key == "Errors" and value != "0"]

    # pass line, so that an undecided run fails
    if PASS_LINE not in text:
        problems.append(f"deck printed no PASS signature ({PASS_LINE})")
    return problems


# CROSS-REFERENCE

def _name(item):
    if item is None:
        return "None"
    if isinstance(item, db.Circuit):
        return item.name
    return item.expanded_name()


def _ref_name(ref):
    if ref is None:
        return "None"
    if isinstance(ref, db.NetPinRef):
        return f"pin {ref.pin().name()}"
    if isinstance(ref, db.NetTerminalRef):
        return f"{ref.device().expanded_name()}.{ref.terminal_def().name}"
    return f"{ref.subcircuit().expanded_name()}.{ref.pin().name()}"


def _pair_problems(kind, pair, where):
    first, second = pair.first(), pair.second()
    label = f"{where}{kind} {_name(first)} / {_name(second)}"
    if first is None:
        return [f"{label}: only in the schematic"]
    if second is None:
        return [f"{label}: only in the layout"]
    if str(pair.status()) != "Match":
        return [f"{label}: {pair.status()}"]
    return []


def _unswapped(refs, paired):
    """Terminal pairs of one net less those of a matched resistor taken by its other end.
    The comparer matches a resistor either way round and then pairs its terminals by name."""
    lone_layout = [r for r in refs if r.second() is None and r.first() is not None]
    lone_schematic = [r for r in refs if r.first() is None and r.second() is not None]
    dropped = set()
    for a in lone_layout:
        device = a.first().device()
        if not isinstance(device.device_class(), db.DeviceClassResistor) or device.id() not in paired:
            continue
        ends = {a.first().terminal_id()}
        for b in lone_schematic:
            other = b.second()
            if (id(b) not in dropped and other.device().id() == paired[device.id()].id()
                    and {other.terminal_id()} | ends == {0, 1}):
                dropped |= {id(a), id(b)}
                break
    return [r for r in refs if id(r) not in dropped]


def read_lvsdb(path, top):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: the LVS deck wrote no database under this name")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path}: unreadable LVS database ({error})") from error
    xref = lvs.xref()
    if xref is None or xref.circuit_count() == 0:
        raise ValueError(f"{path}: no cross-reference in the LVS database")

    status, problems = None, []
    for circuit in xref.each_circuit_pair():
        layout, schematic = circuit.first(), circuit.second()
        name = (layout or schematic).name
        if name.lower() == top.lower():
            status = str(circuit.status())
        if layout is None or schematic is None:
            problems.append(f"circuit {name}: only in the {'schematic' if layout is None else 'layout'}")
            continue
        if str(circuit.status()) != "Match":
            problems.append(f"circuit {name}: {circuit.status()}")

        where = f"{name}: "
        paired = {pair.first().id(): pair.second() for pair in xref.each_device_pair(circuit)
                  if pair.first() is not None and pair.second() is not None and str(pair.status()) == "Match"}
        for kind, pairs in (("pin", xref.each_pin_pair(circuit)), ("device", xref.each_device_pair(circuit)),
                            ("subcircuit", xref.each_subcircuit_pair(circuit))):
            for pair in pairs:
                problems += _pair_problems(kind, pair, where)

        for net in xref.each_net_pair(circuit):
            problems += _pair_problems("net", net, where)
            if net.first() is not None and "," in net.first().name:
                labels = ", ".join(net.first().name.split(","))
                problems.append(f"{where}layout net {net.first().name} joins the labels {labels}")
            if net.first() is None or net.second() is None:
                continue
            terminals = _unswapped(list(xref.each_net_terminal_pair(net)), paired)
            for refs in (terminals, xref.each_net_pin_pair(net), xref.each_net_subcircuit_pin_pair(net)):
                for ref in refs:
                    if ref.first() is None:
                        problems.append(f"{where}net {_name(net.first())}: {_ref_name(ref.second())} "
                                        "only in the schematic")
                    elif ref.second() is None:
                        problems.append(f"{where}net {_name(net.first())}: {_ref_name(ref.first())} "
                                        "only in the layout")

    # The comparer's own messages, port mismatches among them, are in the file but not in the API.
    with open(path, errors="replace") as f:
        text = f.read()
    section = text.find("\nZ(")
    if section < 0:
        problems.append(f"{path}: no cross-reference section Z( to read the comparer's messages from")
    for severity, message in XREF_MESSAGE.findall(text[section:] if section >= 0 else ""):
        if severity == "E":
            problems.append("cross-reference error: " + re.sub(r"\\(.)", r"\1", message))
    for entry in lvs.each_log_entry():
        if entry.severity == db.Severity.Error:
            problems.append(f"extraction error: {entry.message}")

    if status is None:
        raise ValueError(f"{path}: the top circuit {top} is not in the cross-reference")
    return status, problems


# RUN

def run(gds, cdl, top, run_dir, timeout=TIMEOUT):
    for path in (gds, cdl):
        if not os.path.isfile(path):
            raise FileNotFoundError(f"{path}: no such file")
    os.makedirs(run_dir, exist_ok=True)

    # Remove a database left by an earlier run in this folder, so that it is not read as this run's.
    database = database_path(gds, run_dir)
    if os.path.exists(database):
        os.remove(database)

    cmd = [sys.executable, deck(), f"--layout={gds}", f"--netlist={cdl}", "--run_mode=deep",
           f"--run_dir={run_dir}", f"--topcell={top}"]
    problems = []
    try:
        proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
        log = proc.stdout
        if proc.returncode != 0:
            problems.append(f"deck exited {proc.returncode}")
    except subprocess.TimeoutExpired as error:
        log = error.stdout or ""
        if isinstance(log, bytes):
            log = log.decode(errors="replace")
        problems.append(f"deck gave no result within {timeout} s")
    with open(os.path.join(run_dir, "run_lvs.out"), "w") as f:
        f.write(log)

    problems += read_log(log)
    try:
        status, found = read_lvsdb(database, top)
    except (OSError, ValueError) as error:
        status, found = "no database", [str(error)]
    problems += found
    return Result(status == "Match" and not problems, status, problems, log)
