import argparse
import bisect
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
from . import gm_id, hold, resistor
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
    "levels": {"unit": None, "input_servo": ("l",), "tail_servo": ("l", "vds"), "fold_gate": ("l", "vds")},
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
VIN_HIGH = hold.VIN_MAX_AT_VDD_MIN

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
class Level:
    l: float            # um
    vds: float          # V, the drain voltage the level holds, at tt and the sizing temperature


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
    level_unit: float       # A, one unit of the bias mirrors
    input_servo_l: float    # um
    tail_servo: Level
    fold_gate: Level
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

    def level_l(key, unit):
        return number(f"{key}.l", kit.MIN_SIZE[unit]["l"], spec.MAX_SIZE[unit]["l"], "um",
                      "These are the kit's lv MOS PCell limits", scale=1e6)

    def group(key, unit):
        return Group(level_l(key, unit), number(f"{key}.gm_id", hi=GM_ID_MOST, unit="/V",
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
        level_unit=number("levels.unit", unit="A"),
        input_servo_l=level_l("levels.input_servo", nmos),
        tail_servo=Level(level_l("levels.tail_servo", nmos),
                         number("levels.tail_servo.vds", hi=VIN_LOW, why="The tail sits under the sense source")),
        fold_gate=Level(level_l("levels.fold_gate", pmos),
                        number("levels.fold_gate.vds", hi=hold.VDD_MIN - VIN_HIGH,
                               why="The fold node stays above the sense drain at the highest VIN")),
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


# RECIPE
RECIPE = ROOT / "cells" / "dda.yaml"
BENCH_INC = ROOT / "benches" / "dda.inc"
PINS = ("H", "SH", "VB", "VN", "IBN", "IBP", "VDD", "VSS")
INNER = ("CS", "DS", "DP", "GC", "FS", "FP", "PC", "OS", "OP", "LR", "LO", "TX", "TC", "CA", "SK", "CZ")
INPUT_SERVO_UNITS = 1   # of the pmos mirror, the input servo's feed
TAIL_SERVO_UNITS = 2    # of the pmos mirror, the tail servo's feed
SINK_RATIO = 10         # second-stage sink units per unit of its diode
# The mos tiler leaves Via1 short of V1.a on units of an odd number of grid steps (0.475 and
# 0.845 um were flagged), so every MOS unit W is a whole number of 10 nm.
W_STEP = 0.01           # um
RESISTOR_W = 0.5        # um, the kit's least rppd width
RESISTOR_MAX_L = 50.0   # um, the longest unit of the nulling resistor
MOS_UNIT = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


@dataclasses.dataclass(frozen=True)
class Part:
    """One array of the recipe. Its group letters skip D, which the netlister gives the dummies."""
    name: str
    kind: str           # nmos, pmos, cap_cmim or rppd
    w: float            # um, one unit
    l: float            # um, one unit; 0 where value sets it
    groups: dict        # letter: (unit count, {terminal: net}, what it is)
    body: str           # body net of a MOS array
    well: str = ""      # isolated for an nmos in its own p-well
    value: float = 0.0  # F or ohm, of a cap_cmim or rppd array


@dataclasses.dataclass(frozen=True)
class Plan:
    parts: list
    supply: float       # A from VDD, both references included
    levels: dict        # level name: (W um, L um, A, what sets it)


def density_at_vgs(tables, kind, temp, l, vgs, where):
    """ID/W in A/um at which the device's Vgs (Vsg of a pmos) is vgs, log-linear between the table's rows."""
    rows = tables.curve(kind, temp, l, where)
    if not rows[0].vgs <= vgs <= rows[-1].vgs:
        raise DecisionError(where[0], where[1], f"a Vgs of {vgs:.4g} V of the lv {kind} at L = {l:g} um and {temp} C "
                            "is outside the table", f"{rows[0].vgs:.4g} to {rows[-1].vgs:.4g} V")
    at = min(max(bisect.bisect_left([row.vgs for row in rows], vgs), 1), len(rows) - 1)
    lower, upper = rows[at - 1], rows[at]
    share = (vgs - lower.vgs) / (upper.vgs - lower.vgs)
    return math.exp(math.log(lower.density) + share * (math.log(upper.density) - math.log(lower.density)))


def plan(design, decisions, hold_decisions=None, tables=None):
    """The DDA's arrays from the sized devices, with the bias levels that the cell makes itself.

    Every current of the cell is a whole number of units of levels.unit, mirrored from the bench's
    references into IBN (an nmos diode) and out of IBP (a pmos diode):
    - tail and sinks: the nmos mirror on IBN. Its unit is the tail bottom's W scaled to one unit of
      current, and it sinks the tail, the auxiliary tail and the fold gate's branch.
    - fold sources: the pmos mirror on IBP. Its unit is the fold source's W scaled likewise, and it
      feeds the fold, both servos and the second stage's sink diode.
    - input cascode gate GC: the input servo, an nmos on the common source with its gate on the sense
      drain, pulls GC down until its own Vgs, which is the sense device's Vds, passes its feed current.
      It is sized so that this Vgs is sense.cascode of the hold decisions, and the tail carries its feed
      on top of the main pair's current.
    - tail cascode gate TC: the tail servo, an nmos on VSS with its gate on the tail's middle node,
      holds that node at levels.tail_servo.vds, so the tail current does not follow VIN.
    - fold cascode gate PC: a pmos diode from VDD on one branch of the nmos mirror, whose Vsg is the
      fold cascode's plus levels.fold_gate.vds, the fold sources' Vds.
    - start-up: the fold sources carry more than the tail and the auxiliary tail draw, so the fold
      nodes can't sit collapsed with the input servo off; a plan without that margin is refused.
    - load cascode gate: the stacked load mirror's own diode on the partner's side.
    - second-stage sink gate SK: an nmos diode on a tenth of the stage's current from the pmos mirror."""
    hold_decisions = hold_decisions or hold.load()
    tables = tables or gm_id.load()
    path = decisions.path
    d = design.devices
    hot = SIZING_TEMPERATURE
    unit = decisions.level_unit

    def units(current, why):
        count = round(current / unit)
        if count < 1 or abs(count * unit - current) > 0.1 * current:
            raise DecisionError(path, "levels.unit", f"{unit * 1e9:.4g} nA units give {why} "
                                f"({current * 1e9:.4g} nA) {current / unit:.3g} units",
                                "a unit current that divides every branch to within 10 %")
        return count

    def scaled(device, count):
        w = unit_w(device.w * unit / device.current)
        return check_w(w, device.kind, f"{count} units of {unit * 1e9:g} nA")

    def check_w(w, kind, why, key="levels.unit"):
        lo, hi = kit.MIN_SIZE[MOS_UNIT[kind]]["w"], spec.MAX_SIZE[MOS_UNIT[kind]]["w"]
        if not lo - 1e-9 <= w <= hi + 1e-9:
            raise DecisionError(path, key, f"{why} give a unit W of {w:g} um", f"{lo:g} to {hi:g} um")
        return w

    def sized_at_vgs(kind, l, current, vgs, key):
        density = density_at_vgs(tables, kind, hot, l, vgs, (path, key))
        return check_w(unit_w(current / density), kind, f"{current * 1e9:.4g} nA at Vgs {vgs:.4g} V", key)

    # COUNTS
    main_current = d["main"].current
    servo = INPUT_SERVO_UNITS * unit
    n_ref = units(decisions.bias_branch, "the reference current")
    n_tail = units(2 * main_current, "the main pair's current") + INPUT_SERVO_UNITS
    n_aux = units(d["aux.tail"].current, "the auxiliary tail")
    n_fold = units(decisions.fold_current, "the fold current")
    n_sink = units(decisions.second_current / SINK_RATIO, "the second stage's sink diode")
    n_gate = n_ref
    fold = n_fold * unit
    load_branch = fold - (n_tail * unit - servo) / 2 - n_aux * unit / 2
    if load_branch <= 0:
        raise DecisionError(path, "fold.current", f"the fold leaves the load branch {load_branch * 1e9:.4g} nA",
                            "a fold current above the main pair's and the auxiliary pair's")

    # START-UP
    # With the sense drain collapsed onto the common source the input servo is off, the tail takes
    # its feed's share from the fold, and the fold nodes stay down unless the fold sources carry more
    # than the tail and the auxiliary tail draw.
    spare = 2 * fold - (n_tail + n_aux) * unit
    if spare <= 0:
        raise DecisionError(path, "fold.current", f"the fold sources carry {2 * fold * 1e9:.4g} nA against "
                            f"{(n_tail + n_aux) * unit * 1e9:.4g} nA of tail and auxiliary tail, so the fold "
                            "nodes can stay collapsed at power-up", "a fold that carries more than both tails")

    # LEVEL DEVICES
    servo_w = sized_at_vgs("nmos", decisions.input_servo_l, servo, hold_decisions.sense_cascode,
                           "levels.input_servo.l")
    tail_feed = TAIL_SERVO_UNITS * unit
    tail_w = sized_at_vgs("nmos", decisions.tail_servo.l, tail_feed, decisions.tail_servo.vds,
                          "levels.tail_servo.l")
    fold_cascode = d["fold.cascode"]
    cascode_vsg = tables.at("pmos", hot, fold_cascode.l, fold_cascode.current / fold_cascode.w,
                            (path, "fold.cascode")).vgs
    gate_current = n_gate * unit
    gate_w = sized_at_vgs("pmos", decisions.fold_gate.l, gate_current, cascode_vsg + decisions.fold_gate.vds,
                          "levels.fold_gate.l")
    levels = {
        "input servo": (servo_w, decisions.input_servo_l, servo, f"Vgs {hold_decisions.sense_cascode:g} V"),
        "tail servo": (tail_w, decisions.tail_servo.l, tail_feed, f"Vgs {decisions.tail_servo.vds:g} V"),
        "fold gate": (gate_w, decisions.fold_gate.l, gate_current,
                      f"Vsg {cascode_vsg:.4g} + {decisions.fold_gate.vds:g} V"),
    }

    # ARRAYS
    def half(device):
        return unit_w(device.w / 2)

    load_b, load_c = d["load.bottom"], d["load.cascode"]
    parts = [
        Part("MAIN", "nmos", half(d["main"]), d["main"].l, {
            "A": (2, {"d": "DS", "g": "H", "s": "CS"}, "sense device"),
            "B": (2, {"d": "DP", "g": "SH", "s": "CS"}, "partner")}, "CS", "isolated"),
        Part("CASC", "nmos", half(d["input_cascode"]), d["input_cascode"].l, {
            "A": (2, {"d": "FS", "g": "GC", "s": "DS"}, "sense cascode"),
            "B": (2, {"d": "FP", "g": "GC", "s": "DP"}, "partner cascode")}, "CS", "isolated"),
        Part("SERVO", "nmos", servo_w, decisions.input_servo_l, {
            "A": (1, {"d": "GC", "g": "DS", "s": "CS"}, "input servo")}, "CS", "isolated"),
        Part("NBIAS", "nmos", scaled(d["tail.bottom"], n_tail), d["tail.bottom"].l, {
            "A": (n_ref, {"d": "IBN", "g": "IBN", "s": "VSS"}, "IBN diode"),
            "B": (n_tail, {"d": "TX", "g": "IBN", "s": "VSS"}, "tail bottom"),
            "C": (n_aux, {"d": "CA", "g": "IBN", "s": "VSS"}, "auxiliary tail"),
            "E": (n_gate, {"d": "PC", "g": "IBN", "s": "VSS"}, "fold gate branch")}, "VSS"),
        Part("TAILC", "nmos", unit_w(d["tail.cascode"].w), d["tail.cascode"].l, {
            "A": (1, {"d": "CS", "g": "TC", "s": "TX"}, "tail cascode")}, "VSS"),
        Part("TSERVO", "nmos", tail_w, decisions.tail_servo.l, {
            "A": (1, {"d": "TC", "g": "TX", "s": "VSS"}, "tail servo")}, "VSS"),
        Part("AUX", "nmos", half(d["aux.pair"]), d["aux.pair"].l, {
            "A": (2, {"d": "FS", "g": "VB", "s": "CA"}, "auxiliary on VB"),
            "B": (2, {"d": "FP", "g": "VN", "s": "CA"}, "auxiliary on VN")}, "VSS"),
        Part("PBIAS", "pmos", scaled(d["fold.source"], n_fold), d["fold.source"].l, {
            "A": (n_ref, {"d": "IBP", "g": "IBP", "s": "VDD"}, "IBP diode"),
            "B": (n_fold, {"d": "FS", "g": "IBP", "s": "VDD"}, "fold source, sense side"),
            "C": (n_fold, {"d": "FP", "g": "IBP", "s": "VDD"}, "fold source, partner side"),
            "E": (INPUT_SERVO_UNITS, {"d": "GC", "g": "IBP", "s": "VDD"}, "input servo feed"),
            "F": (TAIL_SERVO_UNITS, {"d": "TC", "g": "IBP", "s": "VDD"}, "tail servo feed"),
            "G": (n_sink, {"d": "SK", "g": "IBP", "s": "VDD"}, "second-stage sink diode feed")}, "VDD"),
        Part("FGATE", "pmos", gate_w, decisions.fold_gate.l, {
            "A": (1, {"d": "PC", "g": "PC", "s": "VDD"}, "fold gate diode")}, "VDD"),
        Part("FOLDC", "pmos", half(fold_cascode), fold_cascode.l, {
            "A": (2, {"d": "OS", "g": "PC", "s": "FS"}, "fold cascode, sense side"),
            "B": (2, {"d": "OP", "g": "PC", "s": "FP"}, "fold cascode, partner side")}, "VDD"),
    ]
    load = {"A": (2, {"d": "OP", "g": "OP", "s": "LR"}, "load cascode diode"),
            "B": (2, {"d": "OS", "g": "OP", "s": "LO"}, "load cascode"),
            "C": (2, {"d": "LR", "g": "LR", "s": "VSS"}, "load bottom diode"),
            "E": (2, {"d": "LO", "g": "LR", "s": "VSS"}, "load bottom")}
    if (load_b.w, load_b.l) == (load_c.w, load_c.l):
        parts.append(Part("LOAD", "nmos", half(load_b), load_b.l, load, "VSS"))
    else:
        parts.append(Part("LOADC", "nmos", half(load_c), load_c.l, {k: load[k] for k in "AB"}, "VSS"))
        parts.append(Part("LOADB", "nmos", half(load_b), load_b.l, {"A": load["C"], "B": load["E"]}, "VSS"))
    sink_w = check_w(unit_w(d["second.sink"].w / SINK_RATIO), "nmos", f"{SINK_RATIO} sink units",
                     "second_stage.sink.gm_id")
    parts += [
        Part("STAGE2", "pmos", unit_w(d["second.source"].w), d["second.source"].l, {
            "A": (1, {"d": "SH", "g": "OS", "s": "VDD"}, "second-stage source")}, "VDD"),
        Part("SINK", "nmos", sink_w, d["second.sink"].l, {
            "A": (1, {"d": "SK", "g": "SK", "s": "VSS"}, "sink diode"),
            "B": (SINK_RATIO, {"d": "SH", "g": "SK", "s": "VSS"}, "second-stage sink")}, "VSS"),
        Part("RZ", "rppd", RESISTOR_W, 0.0, {"A": (resistor_units(decisions.resistor), {"p": "OS", "n": "CZ"},
                                                  "nulling resistor")}, "VSS", value=decisions.resistor),
        Part("CC", "cap_cmim", 0.0, 0.0, {"A": (1, {"top": "CZ", "bottom": "SH"}, "Miller capacitor")}, "",
             value=decisions.capacitor),
    ]

    # SUPPLY
    # VDD carries the pmos mirror's outputs, the second stage, and the IBN reference's stand-in.
    supply = (2 * n_ref + 2 * n_fold + INPUT_SERVO_UNITS + TAIL_SERVO_UNITS + n_sink + n_gate) * unit \
        + SINK_RATIO * n_sink * unit
    if supply > decisions.supply_most * (1 + TOLERANCE):
        raise DecisionError(path, "bounds.supply", f"the cell's branches draw {supply * 1e6:.4g} uA",
                            f"at most {decisions.supply_most * 1e6:g} uA")
    return Plan(parts, supply, levels)


def resistor_units(ohms):
    """Fewest rppd units of RESISTOR_W whose length stays within RESISTOR_MAX_L."""
    return max(1, math.ceil(ohms / resistor.unit_ohms(RESISTOR_W, RESISTOR_MAX_L)))


def unit_w(w):
    return round(round(w / W_STEP) * W_STEP, 6)


def centred_pattern(counts, path, name):
    """One row of unit letters, as a list of rows, in which every group has its centroid on the centre.
    Units pair up about the centre, inner pairs first, shared out so that each group spreads over the
    row. A group of odd count takes the middle unit, so only one may be odd. The row is not folded,
    because a pmos mirror tiled in rows left its middle units beyond LU.a of the n-well's ring."""
    odd = [g for g, n in counts.items() if n % 2]
    if len(odd) > 1:
        raise DecisionError(path, "levels.unit", f"the {name} array's groups {', '.join(odd)} have odd unit counts",
                            "a unit current that leaves at most one odd count in an array")
    cols = sum(counts.values())
    row = [""] * cols
    if odd:
        row[cols // 2] = odd[0]
    left = {g: n // 2 for g, n in counts.items()}
    given = dict.fromkeys(counts, 0)
    for k in reversed(range(cols // 2)):
        group = max(left, key=lambda g: (left[g] / (counts[g] // 2) if left[g] else -1, -given[g]))
        row[k] = row[cols - 1 - k] = group
        left[group] -= 1
        given[group] += 1
    return ["".join(row)]


def recipe_text(plan_, decisions, hold_decisions):
    path = _relative(decisions.path)
    lines = [
        f"# Generated by python3 -m siklet.sizing.dda --write from {path} and "
        f"{_relative(hold_decisions.path)}. Do not edit.",
        "# Folded-cascode DDA with an nmos main pair, two stages and Miller compensation; bias from IBN and IBP.",
        "cell: dda",
        "about: folded-cascode DDA, sense device on H and partner on SH in one isolated p-well, auxiliary pair on "
        "VB and VN, servoed input and tail cascodes, pmos second stage",
        f"pins: [{', '.join(PINS)}]",
        f"inner: [{', '.join(INNER)}]",
        "arrays:",
    ]
    for part in plan_.parts:
        counts = {g: n for g, (n, _, _) in part.groups.items()}
        pattern = centred_pattern(counts, decisions.path, part.name)
        rows, cols = len(pattern), len(pattern[0])
        single = rows * cols == 1
        lines += [f"  - name: {part.name}", f"    unit: {MOS_UNIT.get(part.kind, part.kind)}"]
        if part.kind == "cap_cmim":
            lines.append(f"    value: {part.value * 1e12:g}p")
        elif part.kind == "rppd":
            lines += [f"    w: {part.w:g}", f"    value: {part.value / 1e3:g}k"]
        else:
            lines += [f"    w: {part.w:g}", f"    l: {part.l:g}"]
        mos = part.kind in MOS_UNIT
        dummies = 1 if mos and not single else 0
        lines += ["    fingers: 1", f"    rows: {rows}", f"    columns: {cols}",
                  f"    pattern: {'/'.join(pattern) if not single else 'A'}", f"    dummies: {dummies}"]
        if part.kind == "pmos":
            lines.append("    well: nwell")
        elif part.well == "isolated":
            lines += ["    well: isolated", "    iso_net: VDD"]
        lines += ["    ring: none" if part.kind == "cap_cmim" else "    ring: ptap"]
        if part.kind != "cap_cmim":
            lines.append("    ring_net: VSS")
        lines.append("    nets:")
        for letter, (_, nets, what) in part.groups.items():
            terms = dict(nets, b=part.body) if mos else nets
            lines.append(f"      {letter}: {{{', '.join(f'{t}: {n}' for t, n in terms.items())}}}   # {what}")
        if dummies:
            lines.append(f"      dummy: {{d: {part.body}, g: {part.body}, s: {part.body}, b: {part.body}}}")
    return "\n".join(lines) + "\n"


def bench_text(decisions, hold_decisions):
    """The benches' parameters: VB and VN at the middle code, VB - VN at the trim's end, the references."""
    return "\n".join([
        f"* Generated by python3 -m siklet.sizing.dda --write from {_relative(decisions.path)} and "
        f"{_relative(hold_decisions.path)}. Do not edit.",
        f".param vcm_aux={decisions.aux_common_mode:g} ibias={decisions.bias_branch:g}",
        "* the auxiliary pair's VB - VN for the whole trim range at the input",
        f".param trim_pin_end={hold_decisions.trim_range / decisions.aux_gm_ratio:g}",
    ]) + "\n"


def plan_report(plan_):
    lines = ["", "recipe arrays (unit W, L; units per group)"]
    for part in plan_.parts:
        groups = ", ".join(f"{what} {n}" for n, _, what in part.groups.values())
        size_ = (f"{part.value * 1e12:g} pF" if part.kind == "cap_cmim" else f"{part.value / 1e3:g} kohm"
                 if part.kind == "rppd" else f"{part.w:g}/{part.l:g} um")
        lines.append(f"  {part.name:<7} {part.kind:<8} {size_:<14} {groups}")
    lines.append("bias levels: " + "; ".join(f"{name} {w:g}/{l:g} um at {i * 1e9:.4g} nA ({why})"
                                           for name, (w, l, i, why) in plan_.levels.items()))
    lines.append(f"cell supply with both references {plan_.supply * 1e6:.4g} uA")
    return "\n".join(lines) + "\n"

def _relative(path):
    where = Path(path).resolve()
    return where.relative_to(ROOT).as_posix() if where.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siklet.sizing.dda",
                                     description="Size the DDA from its decisions and print the table.")
    parser.add_argument("--no-op", action="store_true", help="skip the op of the kit's models beside the table")
    what = parser.add_mutually_exclusive_group()
    what.add_argument("--write", action="store_true", help="write cells/dda.yaml and benches/dda.inc")
    what.add_argument("--check", action="store_true", help="exit 1 if either differs")
    args = parser.parse_args(argv)
    try:
        decisions = load()
        hold_decisions = hold.load()
        design = size(decisions, hold_decisions)
        plan_ = plan(design, decisions, hold_decisions)
        op = None if args.no_op or args.write or args.check else operating_point(design)
    except DecisionError as e:
        sys.exit(str(e))
    except (RuntimeError, resistor.KitParameterError) as e:
        sys.exit(f"siklet.sizing.dda: {e}")
    views = {RECIPE: recipe_text(plan_, decisions, hold_decisions), BENCH_INC: bench_text(decisions, hold_decisions)}
    if args.check:
        for path, text in views.items():
            name = path.relative_to(ROOT)
            if not path.is_file():
                sys.exit(f"{name} is missing; run python3 -m siklet.sizing.dda --write")
            if path.read_text() != text:
                sys.exit(f"{name} differs from what the decisions give; run python3 -m siklet.sizing.dda --write")
        return
    if args.write:
        for path, text in views.items():
            path.write_text(text)
            print(f"wrote {path.relative_to(ROOT)}")
        return
    print(report(design, decisions, op) + plan_report(plan_), end="")


if __name__ == "__main__":
    main()
