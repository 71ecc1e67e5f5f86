import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

from .. import kit, spec
from .decisions import DecisionError, read_decisions

ROOT = Path(__file__).resolve().parents[2]
DEFAULT = ROOT / "cells" / "decisions" / "hold.yaml"
BENCH = ROOT / "benches" / "trim.inc"
MISMATCH = Path(kit.KIT, "libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")


# ALLOWED VALUES
KEYS = {
    "sense": ("topology", "w", "l", "bias", "cascode"),
    "switch": ("w", "l"),
    "shield": ("dn", "dp"),
    "trim": ("sigmas", "step", "gm_over_id"),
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
SIGMAS = (1, 6)
GM_OVER_ID = (1, 40)    # 1/V, 40 is the weak-inversion ceiling at room temperature
MOS = "sg13_lv_nmos"    # lv pmos limits are the same
TOLERANCE = 1e-9        # relative, so that 0.28 read from YAML sits on a 0.28 bound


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
    trim_step: float
    gm_over_id: float
    cal_vin: float
    cal_temperature: str
    fault_halved: str
    path: str


# READING
def load(path=DEFAULT):
    """Read and check the hold decisions; raise DecisionError naming the file and the key."""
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

    def size(key, d):
        lo, hi = kit.MIN_SIZE[MOS][d], spec.MAX_SIZE[MOS][d]
        return number(key, lo, hi, "um", "These are the kit's lv MOS PCell limits", scale=1e6)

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
        trim_step=number("trim.step", hi=STEP_MAX),
        gm_over_id=number("trim.gm_over_id", *GM_OVER_ID, unit="1/V"),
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


# TRIM
def pair_sigma(decisions, pdk_root=None):
    """One-sigma input offset of the main pair in V."""
    if decisions.sense_topology == "thick_nmos":
        raise DecisionError(decisions.path, "sense.topology", "thick_nmos is kept as a comparison point only, "
                            "and the lv mismatch library does not describe it", ", ".join(NMOS))
    if decisions.sense_topology not in NMOS:
        raise DecisionError(decisions.path, "sense.topology",
                            f"{decisions.sense_topology} is not sized here", ", ".join(NMOS))
    mm = mismatch("nmos", pdk_root)

    # The kit scales delvto and factuo by 1/sqrt(W*L in um^2), while dw and dl are absolute in m.
    w, l = decisions.sense_w, decisions.sense_l
    root_area = math.sqrt(w * l)
    sigma_vt = mm["delvto"] / root_area
    sigma_beta = math.hypot(mm["factuo"] / root_area, mm["dw"] / (w * 1e-6), mm["dl"] / (l * 1e-6))
    return math.sqrt(2) * math.hypot(sigma_vt, sigma_beta / decisions.gm_over_id)


def trim_range(decisions, pdk_root=None):
    """Half range of the trim in V; the trim spans -range to +range."""
    return decisions.trim_sigmas * pair_sigma(decisions, pdk_root)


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
        text = bench_include(decisions)
        sigma, half, codes = pair_sigma(decisions), trim_range(decisions), trim_codes(decisions)
    except DecisionError as e:
        sys.exit(str(e))

    if args.check:
        try:
            committed = BENCH.read_text()
        except OSError:
            sys.exit(f"{bench} is missing; run python3 -m siklet.sizing.hold")
        if committed != text:
            sys.exit(f"{bench} differs from {DEFAULT.relative_to(ROOT)}; run python3 -m siklet.sizing.hold")
        return

    BENCH.write_text(text)
    print(f"pair sigma {sigma * 1e3:.4g} mV, trim range +/-{half * 1e3:.4g} mV, "
          f"{codes} codes of {decisions.trim_step * 1e3:g} mV")
    print(f"wrote {bench}")


if __name__ == "__main__":
    main()
