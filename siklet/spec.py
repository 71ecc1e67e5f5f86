"""YAML descriptions: a cell recipe and its arrays, read and validated.

Inputs: cells/CELL.yaml, a recipe with `cell`, `pins` and a list of `arrays`.
Outputs: Recipe and Array objects whose values are checked against the kit.
Invariants:
- every error names the file, the key and what is allowed;
- an unknown key is an error, so a misspelt key never falls back to a default;
- sizes are in um, and no size is under the kit's minimum.
"""
import dataclasses
import re

import yaml

from . import kit


class SpecError(ValueError):
    """A description that Siklet can't build: names the file, the key and what is allowed."""

    def __init__(self, path, key, problem, allowed=None):
        self.path, self.key, self.problem, self.allowed = str(path), key, problem, allowed
        msg = f"{path}: {key}: {problem}"
        if allowed:
            msg += f"; allowed: {allowed}"
        super().__init__(msg)


RINGS = ("none", "ptap", "ntap")
WELLS = {
    "sg13_lv_nmos": ("substrate", "isolated"),
    "sg13_lv_pmos": ("nwell",),
    "cap_cmim": ("none",),
    "rppd": ("substrate",),
}
TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("top", "bottom"),
    "rppd": ("p", "n"),
}
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
PATTERN = re.compile(r"^[A-Z]+(/[A-Z]+)*$")

RECIPE_KEYS = {"cell": True, "about": False, "pins": True, "arrays": True}
ARRAY_KEYS = {"name": True, "unit": True, "w": False, "l": False, "value": False, "fingers": True,
              "rows": False, "columns": False, "pattern": True, "dummies": True, "ring": True,
              "ring_net": False, "well": False, "iso_net": False, "nets": True}


@dataclasses.dataclass
class Array:
    name: str
    unit: str
    w: float
    l: float
    value: float
    fingers: int
    rows: int
    columns: int
    pattern: list
    dummies: int
    ring: str
    ring_net: str
    well: str
    iso_net: str
    nets: dict

    def groups(self):
        return sorted(set("".join(self.pattern)))


@dataclasses.dataclass
class Recipe:
    path: str
    cell: str
    about: str
    pins: list
    arrays: list


def load(path):
    """Read and validate a recipe; raise SpecError naming the file and the key."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise SpecError(path, "(file)", f"can't be read: {e.strerror}") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f"line {mark.line + 1}" if mark else "(file)"
        raise SpecError(path, where, f"is not valid YAML: {getattr(e, 'problem', e)}") from None
    return parse(path, data)


def _keys(path, where, data, keys):
    if not isinstance(data, dict):
        raise SpecError(path, where, f"must be a mapping, not {type(data).__name__}")
    for k in data:
        if k not in keys:
            raise SpecError(path, f"{where}.{k}" if where else k, "is not a known key",
                            ", ".join(keys))
    for k, need in keys.items():
        if need and k not in data:
            raise SpecError(path, f"{where}.{k}" if where else k, "is missing", "a value is required")


def _name(path, key, v):
    if not isinstance(v, str) or not NAME.match(v):
        raise SpecError(path, key, f"{v!r} is not a name", "a letter, then letters, digits or _")
    return v


def _int(path, key, v, lo):
    if isinstance(v, bool) or not isinstance(v, int):
        raise SpecError(path, key, f"{v!r} is not a whole number", f"an integer >= {lo}")
    if v < lo:
        raise SpecError(path, key, f"{v} is under {lo}", f"an integer >= {lo}")
    return v


def _num(path, key, v):
    if isinstance(v, str):
        v = _si(path, key, v)
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise SpecError(path, key, f"{v!r} is not a number", "a number in um (or with an SI suffix)")
    return float(v)


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _si(path, key, s):
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([fpnum]?)\s*", s)
    try:
        return float(m.group(1)) * _SI.get(m.group(2), 1.0)
    except (AttributeError, ValueError):
        raise SpecError(path, key, f"{s!r} is not a number", "a number, optionally with f p n u m") from None


def parse(path, data):
    _keys(path, "", data, RECIPE_KEYS)
    cell = _name(path, "cell", data["cell"])
    pins = data["pins"]
    if not isinstance(pins, list) or not pins:
        raise SpecError(path, "pins", "must be a non-empty list of net names")
    pins = [_name(path, f"pins[{i}]", p) for i, p in enumerate(pins)]
    if len(set(pins)) != len(pins):
        raise SpecError(path, "pins", "names a pin twice", "each pin once")
    arrays = data["arrays"]
    if not isinstance(arrays, list) or not arrays:
        raise SpecError(path, "arrays", "must be a non-empty list of array descriptions")
    out = [parse_array(path, f"arrays[{i}]", a, pins) for i, a in enumerate(arrays)]
    names = [a.name for a in out]
    if len(set(names)) != len(names):
        raise SpecError(path, "arrays", "names an array twice", "each array name once")
    return Recipe(str(path), cell, str(data.get("about", "")), pins, out)


def parse_array(path, where, a, pins):
    _keys(path, where, a, ARRAY_KEYS)
    k = lambda key: f"{where}.{key}"  # noqa: E731
    name = _name(path, k("name"), a["name"])
    unit = a["unit"]
    if unit not in kit.DEVICES:
        raise SpecError(path, k("unit"), f"{unit!r} is not a unit device of {kit.KIT}", ", ".join(kit.DEVICES))
    mins = kit.MIN_SIZE[unit]
    size = {}
    for d in ("w", "l"):
        if d in a:
            v = _num(path, k(d), a[d])
            if isinstance(a[d], str):   # '0.15u' is in metres; a plain number is in um
                v = v * 1e6
            v = round(v, 6)
            if v < mins[d] - 1e-9:
                raise SpecError(path, k(d), f"{v} um is under the kit's minimum for {unit}",
                                f">= {mins[d]} um")
            if abs(kit.snap(v) - v) > 1e-9:
                raise SpecError(path, k(d), f"{v} um is off the {kit.GRID} um grid", f"a multiple of {kit.GRID} um")
            size[d] = v
    value = _num(path, k("value"), a["value"]) if "value" in a else 0.0
    if unit == "cap_cmim":
        if not value and len(size) < 2:
            raise SpecError(path, k("value"), "is missing", "a cap_cmim array needs value, or both w and l")
    elif len(size) < 2:
        raise SpecError(path, k("w" if "w" not in size else "l"), "is missing", "a value in um")
    fingers = _int(path, k("fingers"), a["fingers"], 1)
    if unit == "cap_cmim" and fingers != 1:
        raise SpecError(path, k("fingers"), f"{fingers} fingers for a cap_cmim", "1")
    rows = _int(path, k("rows"), a.get("rows", 1), 1)
    cols = _int(path, k("columns"), a.get("columns", 1), 1)
    pat = a["pattern"]
    if not isinstance(pat, str) or not PATTERN.match(pat):
        raise SpecError(path, k("pattern"), f"{pat!r} is not a pattern",
                        "capital letters, one per unit, rows split by / (ABBA, AB/BA), or one letter for all")
    if len(pat) == 1:
        pattern = [pat * cols] * rows
    else:
        pattern = pat.split("/")
        if len(pattern) != rows or any(len(r) != cols for r in pattern):
            raise SpecError(path, k("pattern"), f"{pat!r} is not {rows} rows of {cols} units",
                            "one letter per unit, rows split by /")
    dummies = _int(path, k("dummies"), a["dummies"], 0)
    ring = a["ring"]
    if ring not in RINGS:
        raise SpecError(path, k("ring"), f"{ring!r} is not a ring kind", ", ".join(RINGS))
    ring_net = a.get("ring_net", "")
    if ring != "none":
        if not ring_net:
            raise SpecError(path, k("ring_net"), "is missing", f"a net of pins ({', '.join(pins)})")
        if ring_net not in pins:
            raise SpecError(path, k("ring_net"), f"{ring_net!r} is not a pin", ", ".join(pins))
    wells = WELLS[unit]
    well = a.get("well", wells[0])
    if well not in wells:
        raise SpecError(path, k("well"), f"{well!r} is not a well for {unit}", ", ".join(wells))
    iso_net = a.get("iso_net", "")
    if well == "isolated":
        if iso_net not in pins:
            raise SpecError(path, k("iso_net"), f"{iso_net!r} is not a pin",
                            "the pin that biases the isolating n-well ring: " + ", ".join(pins))
    elif iso_net:
        raise SpecError(path, k("iso_net"), "is set, but the well is not isolated", "well: isolated")
    nets = a["nets"]
    groups = sorted(set("".join(pattern)))
    _keys(path, k("nets"), nets, {g: True for g in groups} | ({"dummy": dummies > 0} if dummies else {}))
    terms = TERMINALS[unit]
    for g, tn in nets.items():
        _keys(path, k(f"nets.{g}"), tn, {t: True for t in terms})
        for t, n in tn.items():
            if n not in pins:
                raise SpecError(path, k(f"nets.{g}.{t}"), f"{n!r} is not a pin", ", ".join(pins))
    return Array(name, unit, size.get("w", 0.0), size.get("l", 0.0), value, fingers, rows, cols,
                 pattern, dummies, ring, ring_net, well, iso_net, nets)
