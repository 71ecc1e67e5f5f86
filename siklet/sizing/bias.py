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

import yaml

from .. import kit, spec
from . import resistor

ROOT = Path(__file__).resolve().parents[2]
DEFAULT = ROOT / "cells" / "decisions" / "bias.yaml"
RECIPE = ROOT / "cells" / "bias_r.yaml"
KEYS = {"current": None, "ratio": None, "nmos": ("w", "l"), "resistor": ("w", "max_l", "dummies")}


class DecisionError(spec.SpecError):
    """A bias decision that can't be used, named by file and key, with what is allowed."""


@dataclasses.dataclass(frozen=True)
class Bias:
    current: float
    ratio: float
    nmos_w: float
    nmos_l: float
    res_w: float
    res_max_l: float
    dummies: int
    path: str


# READING
def load(path=DEFAULT):
    try:
        data = yaml.load(Path(path).read_text(encoding="utf-8"), Loader=spec._Loader)
    except OSError as e:
        raise DecisionError(path, "(file)", f"can't be read: {e.strerror}") from None
    except yaml.YAMLError as e:
        raise DecisionError(path, "(file)", f"is not valid YAML: {getattr(e, 'problem', e)}") from None
    if not isinstance(data, dict):
        raise DecisionError(path, "(file)", "must be a mapping", ", ".join(KEYS))
    for key in data:
        if key not in KEYS:
            raise DecisionError(path, key, "is not a known key", ", ".join(KEYS))
    raw = {}
    for key, sub in KEYS.items():
        if key not in data:
            raise DecisionError(path, key, "is missing", "a value is required")
        if sub is None:
            raw[key] = data[key]
            continue
        if not isinstance(data[key], dict):
            raise DecisionError(path, key, "must be a mapping", ", ".join(sub))
        for s in data[key]:
            if s not in sub:
                raise DecisionError(path, f"{key}.{s}", "is not a known key", ", ".join(sub))
        for s in sub:
            if s not in data[key]:
                raise DecisionError(path, f"{key}.{s}", "is missing", "a value is required")
            raw[f"{key}.{s}"] = data[key][s]

    def number(key, lo, hi, unit):
        allowed = f"{lo:g} to {hi:g} {unit}"
        try:
            x = spec._num(path, key, raw[key], 1.0, allowed)
        except spec.SpecError as e:
            raise DecisionError(path, key, e.problem, e.allowed) from None
        if not lo <= x <= hi:
            raise DecisionError(path, key, f"{spec._shown(raw[key])} is outside {allowed}", allowed)
        return x

    mos = "sg13_lv_nmos"
    try:
        dummies = spec._int(path, "resistor.dummies", raw["resistor.dummies"], 0, 4)
    except spec.SpecError as e:
        raise DecisionError(path, "resistor.dummies", e.problem, e.allowed) from None
    return Bias(number("current", 10e-9, 100e-6, "A"), number("ratio", 1.5, 64, "(K)"),
                number("nmos.w", kit.MIN_SIZE[mos]["w"], spec.MAX_SIZE[mos]["w"], "um"),
                number("nmos.l", kit.MIN_SIZE[mos]["l"], spec.MAX_SIZE[mos]["l"], "um"),
                number("resistor.w", kit.MIN_SIZE["rppd"]["w"], 100, "um"),
                number("resistor.max_l", kit.MIN_SIZE["rppd"]["l"], spec.MAX_SIZE["rppd"]["l"], "um"),
                dummies, str(path))


# GM OF M1 AT THE BIAS CURRENT
def gm_of_m1(bias):
    """gm in S of the diode-connected M1 at the bias current, tt and 27 C, from the kit's models."""
    run = Path(tempfile.mkdtemp(prefix="siklet_bias_"))
    try:
        shutil.copy(Path(kit.pdk_root()) / "libs.tech" / "ngspice" / ".spiceinit", run / ".spiceinit")
        (run / "gm.sp").write_text(
            "gm of the beta multiplier's M1 at its bias current\n"
            ".lib cornerMOSlv.lib mos_tt\n.temp 27\n"
            f"Ibias 0 d {bias.current:g}\n"
            f"XM1 d d 0 0 sg13_lv_nmos w={bias.nmos_w:g}u l={bias.nmos_l:g}u ng=1\n"
            ".control\nset num_threads=1\nop\nlet gm = @n.xm1.nsg13_lv_nmos[gm]\necho gm_s = $&gm\n.endc\n.end\n")
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        p = subprocess.run(["ngspice", "-b", "gm.sp"], cwd=run, capture_output=True, text=True, env=env)
        log = p.stdout + p.stderr
        found = re.findall(r"^gm_s = (\S+)$", log, re.M)
        if p.returncode or len(found) != 1 or re.search(r"(?i)\berror\b|stepping failed|Transient op", log):
            raise RuntimeError(f"ngspice gave no gm of M1 (exit {p.returncode}): {log[-500:]}")
        gm = float(found[0])
        if not math.isfinite(gm) or gm <= 0:
            raise RuntimeError(f"ngspice printed gm = {found[0]}")
        return gm
    finally:
        shutil.rmtree(run, ignore_errors=True)


# RESISTOR
def resistance(bias, gm):
    """R of the constant-gm cell, gm = 2 (1 - 1/sqrt(K)) / R, so R = 2 (1 - 1/sqrt(K)) / gm."""
    return 2 * (1 - 1 / math.sqrt(bias.ratio)) / gm


def unit_count(bias, ohms):
    """Fewest units of the decided width whose length stays within max_l."""
    per_unit_max = resistor.unit_ohms(bias.res_w, bias.res_max_l)
    return max(1, math.ceil(ohms / per_unit_max))


def recipe_text(bias, gm):
    ohms = resistance(bias, gm)
    n = unit_count(bias, ohms)
    lines = [
        "# Generated by python3 -m siklet.sizing.bias from cells/decisions/bias.yaml. Do not edit.",
        f"# gm of M1 at {bias.current:g} A, tt, 27 C: {gm:.6g} S; K = {bias.ratio:g}; "
        f"R = 2 (1 - 1/sqrt(K)) / gm = {ohms:.6g} ohm.",
        "cell: bias_r",
        "about: bias resistor of the constant-gm beta multiplier, one rppd string, ptap guard ring as the body",
        "pins: [RP, RN, VSS]",
        "arrays:",
        "  - name: RB",
        "    unit: rppd",
        f"    w: {bias.res_w:g}",
        f"    value: {ohms:.6g}",
        "    fingers: 1",
        "    rows: 1",
        f"    columns: {n}",
        f"    pattern: {'A' * n}",
        f"    dummies: {bias.dummies}",
        "    ring: ptap",
        "    ring_net: VSS",
        "    nets:",
        "      A: {p: RP, n: RN}",
    ]
    if bias.dummies:
        lines.append("      dummy: {p: VSS, n: VSS}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siklet.sizing.bias",
                                     description=f"Write {RECIPE.relative_to(ROOT)} from the bias decisions.")
    parser.add_argument("--check", action="store_true", help="exit 1 if the committed recipe differs")
    args = parser.parse_args(argv)
    try:
        bias = load()
        gm = gm_of_m1(bias)
    except (DecisionError, RuntimeError, resistor.KitParameterError) as e:
        sys.exit(f"siklet.sizing.bias: {e}")
    text = recipe_text(bias, gm)
    if args.check:
        if not RECIPE.is_file() or RECIPE.read_text() != text:
            sys.exit(f"{RECIPE.relative_to(ROOT)} differs from what the decisions give; run python3 -m siklet.sizing.bias")
        return
    RECIPE.write_text(text)
    print(f"gm {gm * 1e6:.4g} uS, R {resistance(bias, gm) / 1e3:.4g} kohm, wrote {RECIPE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
