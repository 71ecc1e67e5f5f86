import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .. import kit, spec
from . import gm_id, hold
from .decisions import DecisionError, read_decisions

ROOT = Path(__file__).resolve().parents[2]
DEFAULT = ROOT / "cells" / "decisions" / "dda.yaml"

# ALLOWED VALUES
GROUP = ("l", "gm_id")
KEYS = {
    "topology": None,
    "input_cascode": GROUP,
    "tail": {"bottom": GROUP, "cascode": GROUP},
    "aux": {"gm_ratio": None, "common_mode": None, "pair": GROUP, "tail": GROUP},
    "fold": {"current": None, "source": GROUP, "cascode": GROUP},
    "load": {"bottom": GROUP, "cascode": GROUP},
    "second_stage": {"current": None, "source": GROUP, "sink": GROUP},
    "compensation": ("capacitor", "resistor"),
    "bias": ("branch", "count"),
    "bounds": {"supply": None, "headroom": None, "output_at_1v2": ("low", "high"),
               "output_at_1v08": ("low", "high")},
}
TOPOLOGIES = ("two_stage", "gain_boosted")
GM_ID_MOST = 38.0       # 1/V, q/kT at 27 C, which no device reaches
BIAS_COUNT_MOST = 20
TOLERANCE = hold.TOLERANCE

# PLAN'S TARGETS
# A decisions file may tighten these bounds, never loosen them.
SUPPLY_MOST = 6e-6                              # A
HEADROOM_LEAST = 0.1                            # V
OUTPUT = {"output_at_1v2": (1.2, 0.33, 0.87),   # VDD, lowest and highest output to reach
          "output_at_1v08": (1.08, 0.33, 0.82)}
VIN_LOW = hold.VIN_MIN

# CONDITIONS
# Every device is sized at tt and 85 C, the temperature of the droop rows. The headroom and the
# output range are taken at the worse of 27 C and 85 C.
SIZING_TEMPERATURE = 85
OP_CORNER = gm_id.CORNER
OP_VDS = gm_id.VDS
LOOP_GAIN = 1e3


@dataclasses.dataclass(frozen=True)
class Group:
    l: float            # um
    gm_id: float        # 1/V, target at the sizing temperature


@dataclasses.dataclass(frozen=True)
class Decisions:
    topology: str
    input_cascode: Group
    tail_bottom: Group
    tail_cascode: Group
    aux_gm_ratio: float
    aux_common_mode: float  # V
    aux_pair: Group
    aux_tail: Group
    fold_current: float     # A, per side
    fold_source: Group
    fold_cascode: Group
    load_bottom: Group
    load_cascode: Group
    second_current: float   # A
    second_source: Group
    second_sink: Group
    capacitor: float        # F
    resistor: float         # ohm
    bias_branch: float      # A
    bias_count: int
    supply_most: float      # A
    headroom_least: float   # V
    output: dict            # bounds key: (VDD, lowest, highest) in V
    path: str


# READING
def load(path=DEFAULT):
    """Read and check the DDA decisions; raise DecisionError naming the file and the key."""
    raw = read_decisions(path, KEYS)

    def number(key, lo=0.0, hi=math.inf, unit="V", why="", scale=1.0, shown=1.0):
        """A value above zero within lo to hi; bounds and messages are in unit, shown times the SI value."""
        if hi == math.inf:
            allowed = f"above 0 {unit}"
        else:
            allowed = f"{lo:g} to {hi:g} {unit}" if lo else f"above 0 up to {hi:g} {unit}"
        try:
            x = spec._num(path, key, raw[key], scale, allowed)
        except spec.SpecError as e:
            raise DecisionError(path, key, e.problem, e.allowed) from None
        said = spec._shown(raw[key])
        if x <= 0:
            raise DecisionError(path, key, f"{said} is not above zero", allowed)
        x_shown = x * shown
        if x_shown < lo * (1 - TOLERANCE) or x_shown > hi * (1 + TOLERANCE):
            problem = f"{said} is {'under' if x_shown < lo else 'over'} {lo if x_shown < lo else hi:g} {unit}"
            raise DecisionError(path, key, f"{problem}. {why}" if why else problem, allowed)
        return x

    def group(key, unit):
        l = number(f"{key}.l", kit.MIN_SIZE[unit]["l"], spec.MAX_SIZE[unit]["l"], "um",
                   "These are the kit's lv MOS PCell limits", scale=1e6)
        return Group(l, number(f"{key}.gm_id", hi=GM_ID_MOST, unit="/V",
                               why="No device passes q/kT at 27 C"))

    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    topology = raw["topology"]
    if topology not in TOPOLOGIES:
        raise DecisionError(path, "topology", f"{spec._shown(topology)} is not a topology", ", ".join(TOPOLOGIES))
    try:
        count = spec._int(path, "bias.count", raw["bias.count"], 0, BIAS_COUNT_MOST)
    except spec.SpecError as e:
        raise DecisionError(path, "bias.count", e.problem, e.allowed) from None

    target = "The plan's target is the loosest bound allowed"
    output = {}
    for key, (vdd, low, high) in OUTPUT.items():
        output[key] = (vdd, number(f"bounds.{key}.low", hi=low, why=target),
                       number(f"bounds.{key}.high", high, vdd, why=target))

    return Decisions(
        topology=topology,
        input_cascode=group("input_cascode", nmos),
        tail_bottom=group("tail.bottom", nmos),
        tail_cascode=group("tail.cascode", nmos),
        aux_gm_ratio=number("aux.gm_ratio", hi=1.0, unit="(of the main pair's gm)",
                            why="The auxiliary pair is never stronger than the main pair"),
        aux_common_mode=number("aux.common_mode", hi=hold.VDD_MIN, why="VB and VN stay within the lowest supply"),
        aux_pair=group("aux.pair", nmos),
        aux_tail=group("aux.tail", nmos),
        fold_current=number("fold.current", unit="A"),
        fold_source=group("fold.source", pmos),
        fold_cascode=group("fold.cascode", pmos),
        load_bottom=group("load.bottom", nmos),
        load_cascode=group("load.cascode", nmos),
        second_current=number("second_stage.current", unit="A"),
        second_source=group("second_stage.source", pmos),
        second_sink=group("second_stage.sink", nmos),
        capacitor=number("compensation.capacitor", unit="F"),
        resistor=number("compensation.resistor", unit="ohm"),
        bias_branch=number("bias.branch", unit="A"),
        bias_count=count,
        supply_most=number("bounds.supply", hi=SUPPLY_MOST * 1e6, unit="uA", why=target, shown=1e6),
        headroom_least=number("bounds.headroom", HEADROOM_LEAST, VIN_LOW, why=target),
        output=output,
        path=str(path),
    )


def lengths(decisions):
    """Every L of the decisions in um, for the gm/ID tables."""
    return [value.l for value in vars(decisions).values() if isinstance(value, Group)]


# SIZED DESIGN
@dataclasses.dataclass(frozen=True)
class Device:
    kind: str           # nmos or pmos
    count: int          # devices of the group
    w: float            # um
    l: float            # um
    current: float      # A, each
    gm_id: float        # 1/V, at the sizing temperature
    gm: float           # S
    gds: float          # S
    vstar: dict         # temperature: 2 ID / gm in V


@dataclasses.dataclass(frozen=True)
class Design:
    devices: dict       # group name: Device
    branch: float       # A, each side's load branch
    supply: float       # A
    source: dict        # temperature: sense source above VSS at the lowest VIN, V
    tail_vstar: dict    # temperature: V* of both tail devices, V
    aux_source: dict    # temperature: auxiliary pair's common source above VSS, V
    output: dict        # bounds key: (VDD, lowest, highest output) in V
    gain1: float        # V/V
    gain2: float        # V/V
    unity_hz: float
    aux_reach: float    # auxiliary tail current over the main pair's current at the trim's end
    offset_terms: dict  # device and cause: V, one sigma, input-referred
    trim_range: float   # V, half range, from the hold decisions
    trim_sigmas: float
    hold_path: str

    @property
    def offset(self):
        return math.sqrt(sum(term ** 2 for term in self.offset_terms.values()))

    @property
    def loop_db(self):
        return 20 * math.log10(self.gain1 * self.gain2)

    @property
    def headroom(self):
        return least(self.source)

    @property
    def saturation(self):
        return least({temp: self.source[temp] - self.tail_vstar[temp] for temp in self.source})

    @property
    def aux_saturation(self):
        return least({temp: self.aux_source[temp] - self.devices["aux.tail"].vstar[temp] for temp in self.aux_source})


def least(values):
    """(least value, its key) of a mapping."""
    key = min(values, key=lambda k: values[k])
    return values[key], key


def greatest(values):
    key = max(values, key=lambda k: values[k])
    return values[key], key


def size(decisions, hold_decisions=None, tables=None, pdk_root=None):
    """Every device's W, current, gm and gds, and the design's figures; refuses a design past its bounds.

    W: the gm/ID method, W = ID / (ID/W), where the table gives ID/W at the decided gm/ID, 85 C.
    gm = (gm/ID) ID and gds = (gds/ID) ID, read back from the table at the snapped W.
    V*: 2 ID / gm, the square law's Vgs - Vt (thesis 4.3), taken as each device's Vdsat (4.4 with
    A_bulk = 1).
    Headroom: the sense source at the lowest VIN, VIN - Vgs (thesis 3.8), Vgs from an op of the kit's
    models at the sense device's own drain Vds, against the tail's V* sum.
    Output range: V* of the sink above VSS and V* of the pmos source below VDD (thesis 3.9, 3.10).
    Gain: first stage gm1 ro, ro the pmos cascode's gain times the fold node's resistance (fold source,
    auxiliary drain and cascoded main drain) beside the load cascode's gain times its bottom device's
    rds (thesis 3.11 to 3.14); second stage gm / (gds of source + gds of sink).
    Unity-gain frequency: gm1 / (2 pi Cc).
    Offset: each device's Vt and beta mismatch referred to the input, as siklet.sizing.hold does."""
    if decisions.topology != "two_stage":
        raise DecisionError(decisions.path, "topology", f"{decisions.topology} is not sized here", "two_stage")
    hold_decisions = hold_decisions or hold.load()
    if hold_decisions.sense_topology not in hold.NMOS:
        raise DecisionError(hold_decisions.path, "sense.topology",
                            f"{hold_decisions.sense_topology} is not an nmos main pair", ", ".join(hold.NMOS))
    tables = tables or gm_id.load()
    path = decisions.path
    temps = gm_id.TEMPERATURES
    hot = SIZING_TEMPERATURE
    devices = {}

    def read(kind, l, density, key):
        return {temp: tables.at(kind, temp, l, density, (path, key)) for temp in temps}

    def device(name, key, kind, count, current, group):
        unit = gm_id.DEVICES[kind]
        for temp in temps:
            tables.curve(kind, temp, group.l, (path, f"{key}.l"))
        density = tables.density(kind, hot, group.l, group.gm_id, (path, f"{key}.gm_id"))
        w = kit.snap(current / density)
        lo, hi = kit.MIN_SIZE[unit]["w"], spec.MAX_SIZE[unit]["w"]
        if not lo - 1e-9 <= w <= hi + 1e-9:
            raise DecisionError(path, f"{key}.gm_id", f"gm/ID {group.gm_id:g} /V at {current * 1e9:.4g} nA and "
                                f"L = {group.l:g} um gives W = {current / density:.4g} um",
                                f"a gm/ID whose W lies within the kit's {lo:g} to {hi:g} um")
        points = read(kind, group.l, current / w, f"{key}.gm_id")
        devices[name] = Device(kind, count, w, group.l, current, points[hot].gm_id,
                               points[hot].gm_id * current, points[hot].gds_id * current,
                               {temp: 2 / points[temp].gm_id for temp in temps})
        return points

    # main pair, as the hold decisions give it
    main_current = hold_decisions.sense_bias
    main_points = {temp: tables.at("nmos", temp, hold_decisions.sense_l, main_current / hold_decisions.sense_w,
                                   (hold_decisions.path, "sense")) for temp in temps}
    main_gm = main_points[hot].gm_id * main_current
    devices["main"] = Device("nmos", 2, hold_decisions.sense_w, hold_decisions.sense_l, main_current,
                             main_points[hot].gm_id, main_gm, main_points[hot].gds_id * main_current,
                             {temp: 2 / main_points[temp].gm_id for temp in temps})

    # first stage
    device("input_cascode", "input_cascode", "nmos", 2, main_current, decisions.input_cascode)
    device("tail.bottom", "tail.bottom", "nmos", 1, 2 * main_current, decisions.tail_bottom)
    device("tail.cascode", "tail.cascode", "nmos", 1, 2 * main_current, decisions.tail_cascode)
    aux_current = decisions.aux_gm_ratio * main_gm / decisions.aux_pair.gm_id
    aux_points = device("aux.pair", "aux.pair", "nmos", 2, aux_current, decisions.aux_pair)
    device("aux.tail", "aux.tail", "nmos", 1, 2 * aux_current, decisions.aux_tail)
    branch = decisions.fold_current - main_current - aux_current
    if branch <= 0:
        raise DecisionError(path, "fold.current", f"{decisions.fold_current * 1e9:.4g} nA leaves the load branch "
                            f"{branch * 1e9:.4g} nA after the main ({main_current * 1e9:.4g} nA) and auxiliary "
                            f"({aux_current * 1e9:.4g} nA) devices",
                            f"more than {(main_current + aux_current) * 1e9:.4g} nA")
    device("fold.source", "fold.source", "pmos", 2, decisions.fold_current, decisions.fold_source)
    device("fold.cascode", "fold.cascode", "pmos", 2, branch, decisions.fold_cascode)
    device("load.bottom", "load.bottom", "nmos", 2, branch, decisions.load_bottom)
    device("load.cascode", "load.cascode", "nmos", 2, branch, decisions.load_cascode)

    # second stage
    device("second.source", "second_stage.source", "pmos", 1, decisions.second_current, decisions.second_source)
    device("second.sink", "second_stage.sink", "nmos", 1, decisions.second_current, decisions.second_sink)

    # supply
    # The tails return through the fold sources, so VDD carries both fold sources, the second stage
    # and the bias branches.
    supply = 2 * decisions.fold_current + decisions.second_current + decisions.bias_count * decisions.bias_branch

    # headroom
    source = {temp: VIN_LOW - sense_vgs(hold_decisions, temp, pdk_root) for temp in temps}
    tail_vstar = {temp: devices["tail.bottom"].vstar[temp] + devices["tail.cascode"].vstar[temp] for temp in temps}
    aux_source = {temp: decisions.aux_common_mode - aux_points[temp].vgs for temp in temps}

    # output range
    output = {}
    for key, (vdd, _, _) in decisions.output.items():
        low = greatest(devices["second.sink"].vstar)[0]
        high = vdd - greatest(devices["second.source"].vstar)[0]
        output[key] = (vdd, low, high)

    # gain
    d = devices
    main_path = d["main"].gds * d["input_cascode"].gds / d["input_cascode"].gm
    fold_node = d["fold.source"].gds + d["aux.pair"].gds + main_path
    up = d["fold.cascode"].gm / d["fold.cascode"].gds / fold_node
    down = d["load.cascode"].gm / d["load.cascode"].gds / d["load.bottom"].gds
    gain1 = main_gm * up * down / (up + down)
    gain2 = d["second.source"].gm / (d["second.source"].gds + d["second.sink"].gds)
    unity_hz = main_gm / (2 * math.pi * decisions.capacitor)

    # trim
    design = Design(devices, branch, supply, source, tail_vstar, aux_source, output, gain1, gain2, unity_hz,
                    aux_reach=2 * aux_current / (main_gm * hold_decisions.trim_range),
                    offset_terms=offset_terms(devices, pdk_root), trim_range=hold_decisions.trim_range,
                    trim_sigmas=hold_decisions.trim_sigmas, hold_path=hold_decisions.path)
    check(design, decisions)
    return design


def offset_terms(devices, pdk_root=None):
    """One-sigma input-referred offset in V of the main and auxiliary pairs, fold sources and load
    mirror, by device and cause. A device's Vt error moves its branch by gm dVt and its beta error by
    I dbeta/beta, and the main pair refers either to its input through its own gm. Both sides count,
    hence sqrt(2)."""
    main = devices["main"]
    terms = {}
    for name in ("main", "aux.pair", "fold.source", "load.bottom"):
        d = devices[name]
        sigma_vt, sigma_beta = hold.device_sigmas(d.kind, d.w, d.l, pdk_root)
        terms[f"{name} vt"] = math.sqrt(2) * d.gm / main.gm * sigma_vt
        terms[f"{name} beta"] = math.sqrt(2) * d.current * sigma_beta / main.gm
    return terms


# BOUNDS
def check(design, decisions):
    """Refuse a design past a bound, naming the decisions file and the bound or the decision."""
    path = decisions.path

    supply = design.supply
    if supply > decisions.supply_most * (1 + TOLERANCE):
        raise DecisionError(path, "bounds.supply", f"the branches draw {supply * 1e6:.4g} uA (fold sources, "
                            "second stage and bias)", f"at most {decisions.supply_most * 1e6:g} uA")

    room, temp = design.headroom
    if room < decisions.headroom_least * (1 - TOLERANCE):
        raise DecisionError(path, "bounds.headroom", f"the sense source sits {room:.4g} V above VSS at VIN "
                            f"{VIN_LOW:g} V and {temp} C", f"at least {decisions.headroom_least:g} V")
    margin, temp = design.saturation
    if margin < 0:
        raise DecisionError(path, "tail", f"the tail devices' V* add to {design.tail_vstar[temp]:.4g} V at {temp} C, "
                            f"over the {design.source[temp]:.4g} V under the sense source at VIN {VIN_LOW:g} V",
                            "gm/ID targets that keep both tail devices saturated")
    margin, temp = design.aux_saturation
    if margin < 0:
        raise DecisionError(path, "aux.common_mode", f"the auxiliary tail's V* "
                            f"({design.devices['aux.tail'].vstar[temp]:.4g} V at {temp} C) is over the "
                            f"{design.aux_source[temp]:.4g} V under the auxiliary pair's source",
                            "a common mode that keeps the auxiliary tail saturated")

    for key, (vdd, low, high) in design.output.items():
        _, want_low, want_high = decisions.output[key]
        if low > want_low * (1 + TOLERANCE) or high < want_high * (1 - TOLERANCE):
            raise DecisionError(path, f"bounds.{key}", f"the second stage reaches {low:.4g} to {high:.4g} V at "
                                f"VDD {vdd:g} V", f"{want_low:g} to {want_high:g} V or wider")

    if design.aux_reach < 1:
        raise DecisionError(path, "aux.gm_ratio", f"the auxiliary tail carries {design.aux_reach:.3g} of what the "
                            f"main pair draws at the trim's end (+/-{design.trim_range * 1e3:g} mV)",
                            "a ratio whose auxiliary tail reaches the whole trim range")
    least_range = design.trim_sigmas * design.offset
    if design.trim_range < least_range * (1 - TOLERANCE):
        raise DecisionError(design.hold_path, "trim.range", f"{design.trim_range * 1e3:.5g} mV is under "
                            f"{design.trim_sigmas:g} sigma of the sized DDA's input offset (sigma "
                            f"{design.offset * 1e3:.4g} mV, {path})", f"at least {least_range * 1e3:.5g} mV")


# SENSE DEVICE
def sense_deck(hold_decisions, temp):
    """One op of the sense device at the lowest VIN, its own current and drain Vds, body on source.
    Without the nodeset the op settles with the source near 6 V, fed by the gate's tunnelling."""
    d = hold_decisions
    return "\n".join([
        f"Vgs of the sense device at VIN {VIN_LOW:g} V and {temp} C",
        f".lib cornerMOSlv.lib {OP_CORNER}",
        f".temp {temp}",
        f"Vg g 0 {VIN_LOW:g}",
        f"XM d g s s sg13_lv_nmos w={d.sense_w:g}u l={d.sense_l:g}u ng=1",
        f"Bd d 0 V = v(s) + {d.sense_cascode:g}",
        f"Is s 0 {d.sense_bias:g}",
        f".nodeset v(s)={VIN_LOW - 0.2:g}",
        ".control",
        "set num_threads=1",
        "op",
        "let vgs = v(g) - v(s)",
        "let ids = @n.xm.nsg13_lv_nmos[ids]",
        "echo op vgs $&vgs",
        "echo op ids $&ids",
        "echo end of op",
        ".endc",
        ".end",
        ""])


_OP_CACHE = {}


def sense_vgs(hold_decisions, temp, pdk_root=None):
    """Vgs in V of the sense device at the lowest VIN, from an op of the kit's models."""
    deck = sense_deck(hold_decisions, temp)
    log = run_op(deck, "the sense device's op", pdk_root)
    values = {}
    for name in ("vgs", "ids"):
        found = re.findall(rf"^op {name} (\S+)$", log, re.M)
        if len(found) != 1:
            raise RuntimeError(f"ngspice printed the sense device's {name} {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise RuntimeError(f"ngspice printed the sense device's {name} = {found[0]}") from None
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise RuntimeError(f"ngspice printed the sense device's {name} = {found[0]}")
    if abs(values["ids"] / hold_decisions.sense_bias - 1) > 0.01:
        raise RuntimeError(f"the sense device's op carried {values['ids']:.4g} A, not {hold_decisions.sense_bias:g} A")
    return values["vgs"]


def run_op(deck, what, pdk_root=None):
    """ngspice's log of one deck run in a folder of its own; a failed run is an error."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise DecisionError(Path("$PDK_ROOT") / kit.KIT, "PDK_ROOT", "is not set", f"the folder that holds {kit.KIT}")
    key = (deck, str(root))
    if key in _OP_CACHE:
        return _OP_CACHE[key]
    spiceinit = Path(root, kit.KIT, "libs.tech", "ngspice", ".spiceinit")
    run = Path(tempfile.mkdtemp(prefix="siklet_dda_"))
    try:
        try:
            shutil.copy(spiceinit, run / ".spiceinit")
        except OSError as e:
            raise DecisionError(spiceinit, "(file)", f"can't be read: {e.strerror}") from None
        (run / "op.sp").write_text(deck)
        env = dict(os.environ, PDK_ROOT=str(root), PDK=kit.KIT, OMP_NUM_THREADS="1")
        try:
            p = subprocess.run(["ngspice", "-b", "op.sp"], cwd=run, capture_output=True, text=True, env=env)
        except OSError as e:
            raise RuntimeError(f"ngspice did not run {what}: {e}") from None
    finally:
        shutil.rmtree(run, ignore_errors=True)
    log = p.stdout + p.stderr
    if (p.returncode or not re.search(r"^end of op$", log, re.M)
            or re.search(r"(?i)\berror\b|stepping failed|Transient op|singular|iteration limit", log)):
        raise RuntimeError(f"ngspice gave no result of {what} (exit {p.returncode}): {log[-800:]}")
    _OP_CACHE[key] = log
    return log


# DEVICE OPERATING POINTS
def op_deck(design, temp=SIZING_TEMPERATURE):
    """One op of every sized group's device at its own W, L and current, |Vds| at the table's bias."""
    vdd = hold.OP_VDD
    lines = [f"gm and gds of the DDA's sized devices at {temp} C", f".lib cornerMOSlv.lib {OP_CORNER}",
             f".temp {temp}", f"Vdd vdd 0 {vdd:g}", ""]
    names = []
    for k, (name, d) in enumerate(design.devices.items()):
        unit = gm_id.DEVICES[d.kind]
        lines.append(f"* {name}")
        if d.kind == "nmos":
            lines += [f"X{k} d{k} g{k} 0 0 {unit} w={d.w:g}u l={d.l:g}u ng=1",
                      f"I{k} 0 d{k} {d.current:.6g}",
                      f"B{k} g{k} 0 V = max(0, min({vdd:g}, 0.4 + {LOOP_GAIN:g} * (v(d{k}) - {OP_VDS:g})))"]
        else:
            lines += [f"X{k} d{k} g{k} vdd vdd {unit} w={d.w:g}u l={d.l:g}u ng=1",
                      f"I{k} d{k} 0 {d.current:.6g}",
                      f"B{k} g{k} 0 V = max(0, min({vdd:g}, {vdd - 0.4:g} + {LOOP_GAIN:g} * "
                      f"(v(d{k}) - {vdd - OP_VDS:g})))"]
        names.append((name, k, unit))
    lines += ["", ".control", "set num_threads=1", "op"]
    for name, k, unit in names:
        vds = f"v(d{k})" if unit.endswith("nmos") else f"v(vdd) - v(d{k})"
        lines += [f"let gm{k} = @n.x{k}.n{unit}[gm]", f"let gds{k} = @n.x{k}.n{unit}[gds]", f"let vds{k} = {vds}",
                  f"echo op {k} gm $&gm{k}", f"echo op {k} gds $&gds{k}", f"echo op {k} vds $&vds{k}"]
    return "\n".join(lines + ["echo end of op", ".endc", ".end", ""])


def operating_point(design, temp=SIZING_TEMPERATURE, pdk_root=None):
    """{group name: (gm, gds)} in S from one ngspice op of the kit's models; a failed or garbled run is
    an error, and so is a gate loop that left its drain off the table's Vds."""
    log = run_op(op_deck(design, temp), "the DDA's devices", pdk_root)
    out = {}
    for k, name in enumerate(design.devices):
        values = {}
        for figure in ("gm", "gds", "vds"):
            found = re.findall(rf"^op {k} {figure} (\S+)$", log, re.M)
            if len(found) != 1:
                raise RuntimeError(f"ngspice printed {figure} of {name} {len(found)} times")
            try:
                values[figure] = float(found[0])
            except ValueError:
                raise RuntimeError(f"ngspice printed {figure} of {name} = {found[0]}") from None
            if not math.isfinite(values[figure]) or values[figure] <= 0:
                raise RuntimeError(f"ngspice printed {figure} of {name} = {found[0]}")
        if abs(values["vds"] - OP_VDS) > 1e-3:
            raise RuntimeError(f"the op left {name} at {values['vds']:.4g} V across it, not {OP_VDS:g} V")
        out[name] = (values["gm"], values["gds"])
    return out


# REPORT
def report(design, decisions, op=None):
    lines = [f"DDA sized at tt, {SIZING_TEMPERATURE} C, from {_relative(decisions.path)} and "
             f"{_relative(design.hold_path)}",
             "",
             f"{'group':<14} {'kind':<5} {'n':>2} {'W um':>6} {'L um':>5} {'I nA':>7} {'gm/ID':>6} "
             f"{'gm uS':>7} {'gds nS':>8} {'gm/gds':>7}" + (f" {'op gm/gds':>9}" if op else "")]
    for name, d in design.devices.items():
        line = (f"{name:<14} {d.kind:<5} {d.count:>2} {d.w:>6.3f} {d.l:>5.2f} {d.current * 1e9:>7.4g} {d.gm_id:>6.2f} "
                f"{d.gm * 1e6:>7.4g} {d.gds * 1e9:>8.4g} {d.gm / d.gds:>7.4g}")
        if op:
            gm, gds = op[name]
            line += f" {gm / gds:>9.4g}"
        lines.append(line)
    room, room_temp = design.headroom
    margin, margin_temp = design.saturation
    aux_margin, aux_temp = design.aux_saturation
    lines += [
        "",
        f"load branch {design.branch * 1e9:.4g} nA per side",
        f"supply {design.supply * 1e6:.4g} uA, bound {decisions.supply_most * 1e6:g} uA "
        f"(margin {(decisions.supply_most - design.supply) * 1e6:.4g} uA)",
        f"sense source at VIN {VIN_LOW:g} V: " + ", ".join(f"{v:.4g} V at {t} C" for t, v in design.source.items())
        + f"; least {room:.4g} V ({room_temp} C), bound {decisions.headroom_least:g} V",
        "tail V* sum: " + ", ".join(f"{v:.4g} V at {t} C" for t, v in design.tail_vstar.items())
        + f"; least margin {margin:.4g} V ({margin_temp} C)",
        f"auxiliary tail margin at {decisions.aux_common_mode:g} V common mode: {aux_margin:.4g} V ({aux_temp} C)",
    ]
    for key, (vdd, low, high) in design.output.items():
        _, want_low, want_high = decisions.output[key]
        lines.append(f"output range at VDD {vdd:g} V: {low:.4g} to {high:.4g} V, bound {want_low:g} to {want_high:g} V "
                     f"(margins {want_low - low:.4g} and {high - want_high:.4g} V)")
    lines += [
        f"gain: first stage {20 * math.log10(design.gain1):.1f} dB, "
        f"second stage {20 * math.log10(design.gain2):.1f} dB, loop {design.loop_db:.1f} dB",
        f"unity-gain frequency gm1 / (2 pi Cc) = {design.unity_hz / 1e6:.4g} MHz",
        f"auxiliary gm {design.devices['aux.pair'].gm / design.devices['main'].gm:.3g} of the main pair's, its tail "
        f"{design.aux_reach:.3g} times the trim end's current",
        f"input offset sigma {design.offset * 1e3:.4g} mV, {design.trim_sigmas:g} sigma "
        f"{design.trim_sigmas * design.offset * 1e3:.4g} mV against the +/-{design.trim_range * 1e3:g} mV trim",
        "  " + ", ".join(f"{name} {term * 1e3:.3g}" for name, term in design.offset_terms.items()) + " mV",
    ]
    return "\n".join(lines) + "\n"


def _relative(path):
    where = Path(path).resolve()
    return where.relative_to(ROOT).as_posix() if where.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siklet.sizing.dda",
                                     description="Size the DDA from its decisions and print the table.")
    parser.add_argument("--no-op", action="store_true", help="skip the op of the kit's models beside the table")
    args = parser.parse_args(argv)
    try:
        decisions = load()
        design = size(decisions)
        op = None if args.no_op else operating_point(design)
    except DecisionError as e:
        sys.exit(str(e))
    except RuntimeError as e:
        sys.exit(f"siklet.sizing.dda: {e}")
    print(report(design, decisions, op), end="")


if __name__ == "__main__":
    main()
