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
from .decisions import DecisionError, read_decisions

ROOT = Path(__file__).resolve().parents[2]
DEFAULT = ROOT / "cells" / "decisions" / "hold.yaml"
BENCH = ROOT / "benches" / "trim.inc"
MISMATCH = Path(kit.KIT, "libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")


# ALLOWED VALUES
DEVICE_KEYS = ("w", "l", "bias")
KEYS = {
    "sense": ("topology", "w", "l", "bias", "cascode"),
    "switch": ("w", "l"),
    "shield": ("dn", "dp"),
    "trim": ("sigmas", "range", "step"),
    "dda_first_pass": {"fold": DEVICE_KEYS, "load": DEVICE_KEYS, "miller": None},
    "allocation": ("half_step", "tracking", "sense", "g2", "g1"),
    "calibration": ("vin", "temperature"),
    "fault": ("halved",),
}
NMOS = ("plain_nmos", "bootstrapped_nmos")
TOPOLOGIES = NMOS + ("complementary_pair", "thick_nmos")

# OPERATING LIMITS
# VIN runs from 0.35 to 0.85 V over the rows with VSS at 0. The Monte Carlo row is the tightest
# above SH, at VDD 1.08 V with VIN up to 0.8 V.
VSS = 0.0
VIN_MIN, VIN_MAX = 0.35, 0.85
VDD_MIN, VIN_MAX_AT_VDD_MIN = 1.08, 0.8
STEP_MAX = 0.2e-3       # V
SIGMAS = (4, 6)
MOS = "sg13_lv_nmos"
TOLERANCE = 1e-9        # relative, so that 0.28 read from YAML sits on a 0.28 bound

# The terms that move with VIN share half of what the droop row allows at bcs. Its 2 mV over
# 100 ms is 20 fA on 1 pF, and 18 fA on the 901 fF of C_H at bcs.
DESIGN_TOTAL = 9e-15    # A

# OPERATING POINT OF THE OFFSET
# gm of every device comes from an op of the kit's models at tt and 85 C. The fold and load
# devices are taken with 0.3 V across them, an assumption that holds until the first pass's
# cascodes are sized.
OP_CORNER, OP_TEMPERATURE = "mos_tt", 85
OP_VDD = 1.2
RAIL_VDS = 0.3          # V, fold and load
LOOP_GAIN = 1e3         # gate loop that sets the fold and load currents


@dataclasses.dataclass(frozen=True)
class Device:
    w: float            # um
    l: float            # um
    bias: float         # A


@dataclasses.dataclass(frozen=True)
class Allocation:       # A, at ff and 85 C
    half_step: float
    tracking: float
    sense: float
    g2: float
    g1: float

    @property
    def total(self):
        return self.half_step + self.tracking + self.sense + self.g2 + self.g1


@dataclasses.dataclass(frozen=True)
class Decisions:
    sense_topology: str
    sense_w: float      # um
    sense_l: float      # um
    sense_bias: float   # A
    sense_cascode: float
    switch_w: float
    switch_l: float
    dn: float
    dp: float
    trim_sigmas: float
    trim_range: float   # V, half range, checked against the offset by trim_range()
    trim_step: float
    fold: Device        # pmos
    load: Device        # nmos
    miller: float       # F
    allocation: Allocation
    cal_vin: float
    cal_temperature: str
    fault_halved: str
    path: str


# READING
def load(path=DEFAULT):
    """Read and check the hold decisions; raise DecisionError naming the file and the key.
    The trim range is held against the DDA's offset by trim_range(), which needs the simulator."""
    raw = read_decisions(path, KEYS)

    def number(key, lo=0.0, hi=math.inf, unit="V", why="", scale=1.0):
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
        if x < lo * (1 - TOLERANCE) or x > hi * (1 + TOLERANCE):
            problem = f"{said} is {'under' if x < lo else 'over'} {lo if x < lo else hi:g} {unit}"
            raise DecisionError(path, key, f"{problem}. {why}" if why else problem, allowed)
        return x

    def size(key, d, unit=MOS):
        lo, hi = kit.MIN_SIZE[unit][d], spec.MAX_SIZE[unit][d]
        return number(key, lo, hi, "um", "These are the kit's lv MOS PCell limits", scale=1e6)

    def device(key, unit):
        return Device(size(f"{key}.w", "w", unit), size(f"{key}.l", "l", unit), number(f"{key}.bias", unit="A"))

    # allocation
    allocation = Allocation(*(number(f"allocation.{name}", unit="A") for name in KEYS["allocation"]))
    if allocation.total > DESIGN_TOTAL * (1 + TOLERANCE):
        raise DecisionError(path, "allocation", f"the five add to {allocation.total * 1e15:.4g} fA, over the "
                            f"design total of {DESIGN_TOTAL * 1e15:g} fA", f"at most {DESIGN_TOTAL * 1e15:g} fA in all")

    # choices
    topology = raw["sense.topology"]
    if topology not in TOPOLOGIES:
        raise DecisionError(path, "sense.topology", f"{spec._shown(topology)} is not a topology",
                            ", ".join(TOPOLOGIES))
    if raw["calibration.temperature"] != "row":
        raise DecisionError(path, "calibration.temperature", f"{spec._shown(raw['calibration.temperature'])} "
                            "is refused because every row calibrates at its own temperature", "row")
    halved = raw["fault.halved"]
    if halved == "sense":
        raise DecisionError(path, "fault.halved", "'sense' is refused because the device on H can't be "
                            "halved below its size without changing the gate current the budget trims", "partner")
    if halved != "partner":
        raise DecisionError(path, "fault.halved", f"{spec._shown(halved)} is not a main-pair device", "partner")

    return Decisions(
        sense_topology=topology,
        sense_w=size("sense.w", "w"),
        sense_l=size("sense.l", "l"),
        sense_bias=number("sense.bias", unit="A"),
        sense_cascode=number("sense.cascode"),
        switch_w=size("switch.w", "w"),
        switch_l=size("switch.l", "l"),
        dn=number("shield.dn", hi=VIN_MIN - VSS,
                  why=f"G1 = SH - dn must stay at or above VSS at the lowest VIN ({VIN_MIN:g} V)"),
        dp=number("shield.dp", hi=VDD_MIN - VIN_MAX_AT_VDD_MIN,
                  why=f"G2 = SH + dp must stay at or below VDD in the Monte Carlo row "
                      f"(VDD {VDD_MIN:g} V, VIN up to {VIN_MAX_AT_VDD_MIN:g} V)"),
        trim_sigmas=number("trim.sigmas", *SIGMAS, unit="sigma"),
        trim_range=number("trim.range"),
        trim_step=number("trim.step", hi=STEP_MAX),
        fold=device("dda_first_pass.fold", "sg13_lv_pmos"),
        load=device("dda_first_pass.load", "sg13_lv_nmos"),
        miller=number("dda_first_pass.miller", unit="F"),
        allocation=allocation,
        cal_vin=number("calibration.vin", VIN_MIN, VIN_MAX, why="Calibration must run at a VIN of the rows"),
        cal_temperature="row",
        fault_halved=halved,
        path=str(path),
    )


# KIT MISMATCH
def mismatch(device, pdk_root=None):
    """delvto, factuo, dw and dl of an lv device, as the kit's mismatch library sets them."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    where = Path(root or "$PDK_ROOT") / MISMATCH
    if not root:
        raise DecisionError(where, "PDK_ROOT", "is not set", f"the folder that holds {kit.KIT}")
    try:
        text = where.read_text()
    except OSError as e:
        raise DecisionError(where, "(file)", f"can't be read: {e.strerror}") from None
    except UnicodeDecodeError:
        raise DecisionError(where, "(file)", "is not text") from None

    values = {}
    for name in ("delvto", "factuo", "dw", "dl"):
        param = f"sg13g2_lv_{device}_{name}_mm"
        lines = re.findall(rf"^\s*\.param\s+{param}\b(.*)$", text, re.M | re.I)
        if len(lines) != 1:
            raise DecisionError(where, param, f"is set {len(lines)} times", "one .param line")
        m = re.fullmatch(r"\s*=\s*(\S+)\s*", lines[0])
        try:
            x = float(m.group(1))
        except (AttributeError, ValueError):
            raise DecisionError(where, param, f"{lines[0].strip()!r} is garbled", "= a number") from None
        if not math.isfinite(x) or x <= 0:
            raise DecisionError(where, param, f"{x:g} is not a finite number above zero", "= a number above zero")
        values[name] = x
    return values


# OPERATING POINT
def clamp(expression):
    """A gate voltage kept between the rails, so that the op can't settle with a gate far outside them."""
    return f"max(0, min({OP_VDD:g}, {expression}))"


def op_deck(decisions):
    """One op of the main-pair device, a fold pmos and a load nmos at their decided currents."""
    if decisions.sense_topology == "thick_nmos":
        raise DecisionError(decisions.path, "sense.topology", "thick_nmos is kept as a comparison point only, "
                            "and the lv mismatch library does not describe it", ", ".join(NMOS))
    if decisions.sense_topology not in NMOS:
        raise DecisionError(decisions.path, "sense.topology",
                            f"{decisions.sense_topology} is not sized here", ", ".join(NMOS))
    body = "sm" if decisions.sense_topology == "bootstrapped_nmos" else "0"
    fold, load = decisions.fold, decisions.load
    return "\n".join([
        "gm of the DDA first pass's main pair, fold and load devices at their decided currents",
        f".lib cornerMOSlv.lib {OP_CORNER}",
        f".temp {OP_TEMPERATURE}",
        f"Vdd vdd 0 {OP_VDD}",
        "",
        "* main pair, gate at the calibration VIN, drain held above source",
        f"Vgm gm 0 {decisions.cal_vin:g}",
        f"XM dm gm sm {body} sg13_lv_nmos w={decisions.sense_w:g}u l={decisions.sense_l:g}u ng=1",
        f"Bdm dm 0 V = v(sm) + {decisions.sense_cascode:g}",
        f"Im sm 0 {decisions.sense_bias:g}",
        "",
        "* fold pmos, gate moved until the drain sits at its Vds",
        f"XF df gf vdd vdd sg13_lv_pmos w={fold.w:g}u l={fold.l:g}u ng=1",
        f"If df 0 {fold.bias:g}",
        f"Bgf gf 0 V = {clamp(f'{OP_VDD - 0.4:g} + {LOOP_GAIN:g} * (v(df) - {OP_VDD - RAIL_VDS:g})')}",
        "",
        "* load nmos",
        f"XL dl gl 0 0 sg13_lv_nmos w={load.w:g}u l={load.l:g}u ng=1",
        f"Il 0 dl {load.bias:g}",
        f"Bgl gl 0 V = {clamp(f'0.4 + {LOOP_GAIN:g} * (v(dl) - {RAIL_VDS:g})')}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let gm_main = @n.xm.nsg13_lv_nmos[gm]",
        "let gm_fold = @n.xf.nsg13_lv_pmos[gm]",
        "let gm_load = @n.xl.nsg13_lv_nmos[gm]",
        "let vds_main = v(dm) - v(sm)",
        "let vds_fold = v(vdd) - v(df)",
        "let vds_load = v(dl)",
        "let vg_fold = v(gf)",
        "let vg_load = v(gl)",
        "echo op gm_main $&gm_main",
        "echo op gm_fold $&gm_fold",
        "echo op gm_load $&gm_load",
        "echo op vds_main $&vds_main",
        "echo op vds_fold $&vds_fold",
        "echo op vds_load $&vds_load",
        "echo op vg_fold $&vg_fold",
        "echo op vg_load $&vg_load",
        "echo end of op",
        ".endc",
        ".end",
        ""])


_OP_CACHE = {}


def operating_point(decisions, pdk_root=None):
    """gm in S of the main-pair, fold and load devices, each one's Vds, and the fold and load gate
    voltages against VSS, from one ngspice op."""
    deck = op_deck(decisions)
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise DecisionError(Path("$PDK_ROOT") / kit.KIT, "PDK_ROOT", "is not set", f"the folder that holds {kit.KIT}")
    key = (deck, str(root))
    if key in _OP_CACHE:
        return dict(_OP_CACHE[key])

    spiceinit = Path(root, kit.KIT, "libs.tech", "ngspice", ".spiceinit")
    run = Path(tempfile.mkdtemp(prefix="siklet_offset_"))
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
            raise RuntimeError(f"ngspice did not run the offset op: {e}") from None
    finally:
        shutil.rmtree(run, ignore_errors=True)

    log = p.stdout + p.stderr
    names = ("gm_main", "gm_fold", "gm_load", "vds_main", "vds_fold", "vds_load", "vg_fold", "vg_load")
    found = {name: re.findall(rf"^op {name} (\S+)$", log, re.M) for name in names}
    if (p.returncode or any(len(v) != 1 for v in found.values()) or not re.search(r"^end of op$", log, re.M)
            or re.search(r"(?i)\berror\b|stepping failed|Transient op|singular|iteration limit", log)):
        raise RuntimeError(f"ngspice gave no operating point of the DDA's first pass (exit {p.returncode}): "
                           f"{log[-800:]}")
    values = {}
    for name, (text,) in found.items():
        try:
            values[name] = float(text)
        except ValueError:
            raise RuntimeError(f"ngspice printed {name} = {text}") from None
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise RuntimeError(f"ngspice printed {name} = {text}")

    # a gate loop that has not settled leaves its drain off the decided Vds
    for name, want in (("vds_main", decisions.sense_cascode), ("vds_fold", RAIL_VDS), ("vds_load", RAIL_VDS)):
        if abs(values[name] - want) > 1e-3:
            raise RuntimeError(f"the offset op left {name} at {values[name]:.4g} V, not {want:g} V")
    _OP_CACHE[key] = dict(values)
    return values


# INPUT-REFERRED OFFSET
def device_sigmas(device, w, l, pdk_root=None):
    """sigma of Vt in V and of beta (relative) of one lv device of w x l um."""
    mm = mismatch(device, pdk_root)

    # The kit scales delvto and factuo by 1/sqrt(W*L in um^2), while dw and dl are absolute in m.
    root_area = math.sqrt(w * l)
    sigma_vt = mm["delvto"] / root_area
    sigma_beta = math.hypot(mm["factuo"] / root_area, mm["dw"] / (w * 1e-6), mm["dl"] / (l * 1e-6))
    return sigma_vt, sigma_beta


def offset_terms(decisions, pdk_root=None):
    """The DDA's one-sigma input-referred offset in V, split into its six terms (sigma is their root sum
    of squares). Each device's Vt error moves its current by gm dVt and its beta error by I dbeta/beta.
    A main-pair current error dI is cancelled by dI / gm_main at the input, and so is the error of the
    fold or load device on the same side. Both sides count, hence the factor sqrt(2) on every term."""
    main_vt, main_beta = device_sigmas("nmos", decisions.sense_w, decisions.sense_l, pdk_root)
    fold_vt, fold_beta = device_sigmas("pmos", decisions.fold.w, decisions.fold.l, pdk_root)
    load_vt, load_beta = device_sigmas("nmos", decisions.load.w, decisions.load.l, pdk_root)
    op = operating_point(decisions, pdk_root)
    gm = op["gm_main"]
    two = math.sqrt(2)
    return {
        "main_vt": two * main_vt,
        "main_beta": two * main_beta * decisions.sense_bias / gm,
        "fold_vt": two * op["gm_fold"] / gm * fold_vt,
        "fold_beta": two * decisions.fold.bias * fold_beta / gm,
        "load_vt": two * op["gm_load"] / gm * load_vt,
        "load_beta": two * decisions.load.bias * load_beta / gm,
    }


def offset_sigma(decisions, pdk_root=None):
    """One-sigma input-referred offset of the DDA's first pass in V."""
    return math.sqrt(sum(term ** 2 for term in offset_terms(decisions, pdk_root).values()))


# TRIM
def trim_range(decisions, pdk_root=None):
    """The decided half range of the trim in V, refused below trim.sigmas times the DDA's offset sigma.
    The trim spans -range to +range."""
    sigma = offset_sigma(decisions, pdk_root)
    least = decisions.trim_sigmas * sigma
    if decisions.trim_range < least * (1 - TOLERANCE):
        raise DecisionError(decisions.path, "trim.range",
                            f"{decisions.trim_range * 1e3:.5g} mV is under {decisions.trim_sigmas:g} sigma of the "
                            f"DDA's input-referred offset (sigma {sigma * 1e3:.4g} mV)",
                            f"at least {least * 1e3:.5g} mV")
    return decisions.trim_range


def trim_codes(decisions, pdk_root=None):
    span = 2 * trim_range(decisions, pdk_root) / decisions.trim_step
    return math.ceil(round(span, 9)) + 1


# BENCH INCLUDE
def bench_include(decisions, pdk_root=None):
    source = Path(decisions.path).resolve()
    if source.is_relative_to(ROOT):
        source = source.relative_to(ROOT)
    return (f"* Generated by python3 -m siklet.sizing.hold from {source.as_posix()}. Do not edit.\n"
            f".param dn={decisions.dn:.6g} dp={decisions.dp:.6g}\n"
            f".csparam trim_step={decisions.trim_step:.6g}\n"
            f".csparam trim_range={trim_range(decisions, pdk_root):.6g}\n"
            f".csparam vin_cal={decisions.cal_vin:.6g}\n")


def write_bench_include(decisions, path, pdk_root=None):
    Path(path).write_text(bench_include(decisions, pdk_root))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siklet.sizing.hold",
                                     description=f"Write {BENCH.relative_to(ROOT)} from the hold decisions.")
    parser.add_argument("--check", action="store_true",
                        help="exit 1 if the committed include differs from what would be written")
    args = parser.parse_args(argv)
    bench = BENCH.relative_to(ROOT)
    try:
        decisions = load()
        terms = offset_terms(decisions)
        text = bench_include(decisions)
    except DecisionError as e:
        sys.exit(str(e))
    except RuntimeError as e:
        sys.exit(f"siklet.sizing.hold: {e}")

    if args.check:
        try:
            committed = BENCH.read_text()
        except OSError:
            sys.exit(f"{bench} is missing; run python3 -m siklet.sizing.hold")
        if committed != text:
            sys.exit(f"{bench} differs from {DEFAULT.relative_to(ROOT)}; run python3 -m siklet.sizing.hold")
        return

    BENCH.write_text(text)
    op = operating_point(decisions)
    sigma = math.sqrt(sum(term ** 2 for term in terms.values()))
    print(f"gm at tt, {OP_TEMPERATURE} C: main {op['gm_main'] * 1e6:.4g} uS, fold {op['gm_fold'] * 1e6:.4g} uS, "
          f"load {op['gm_load'] * 1e6:.4g} uS")
    for name, term in terms.items():
        print(f"  {name:<9} {term * 1e3:.4g} mV")
    print(f"offset sigma {sigma * 1e3:.4g} mV, least range +/-{decisions.trim_sigmas * sigma * 1e3:.4g} mV "
          f"({decisions.trim_sigmas:g} sigma)")
    print(f"trim range +/-{decisions.trim_range * 1e3:.4g} mV, {trim_codes(decisions)} codes of "
          f"{decisions.trim_step * 1e3:g} mV")
    print(f"wrote {bench}")


if __name__ == "__main__":
    main()
