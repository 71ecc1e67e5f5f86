import dataclasses
import math
import re

import yaml

from . import kit
from .sizing import capacitor as sizing
from .sizing import resistor as resistor_sizing


class SpecError(ValueError):
    """A recipe that can't be built, named by file and key, with what is allowed."""

    def __init__(self, path, key, problem, allowed=None):
        self.path, self.key, self.problem, self.allowed = str(path), key, problem, allowed
        msg = f"{path}: {key}: {problem}"
        if allowed:
            msg += f"; allowed: {allowed}"
        super().__init__(msg)


# ALLOWED VALUES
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

RECIPE_KEYS = {"cell": True, "about": False, "pins": True, "inner": False, "arrays": True}
ARRAY_KEYS = {"name": True, "unit": True, "w": False, "l": False, "value": False, "fingers": True,
              "rows": False, "columns": False, "pattern": True, "dummies": True, "ring": True,
              "ring_net": False, "well": False, "iso_net": False, "nets": True}

# UPPER BOUNDS
# MOS and rppd maxima are the kit PCells' own limits (nmos_maxW, pmos_maxL, rppd_maxW and so on in
# sg13g2_tech.json). A cap_cmim side of 75 um keeps any w x l within MIM.g (5625 um^2 per device).
MAX_SIZE = {
    "sg13_lv_nmos": {"w": 10.0, "l": 10.0},
    "sg13_lv_pmos": {"w": 10.0, "l": 10.0},
    "cap_cmim": {"w": math.sqrt(sizing.MIM_MAX_AREA_UM2), "l": math.sqrt(sizing.MIM_MAX_AREA_UM2)},
    "rppd": {"w": 1000.0, "l": 1000.0},
}

# Rows, columns, fingers and dummies stop at 64 so that a build stays short. A 64 x 64 cap_cmim
# array builds in about a second, and kit DRC and LVS time grows with the unit count.
MAX_COUNT = 64

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"\s*([0-9.eE+-]+)\s*([fpnumk]?)\s*")
YAML_INF = re.compile(r"[-+]?\.inf", re.IGNORECASE)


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
    inner: list = dataclasses.field(default_factory=list)

    @property
    def nets(self):
        """Pins, then the nets joined inside the cell."""
        return self.pins + self.inner


# NUMBERS AS WRITTEN
# Messages quote a number as the recipe spelt it (.nan, 1.0e+400, 0x10), so the loader keeps the
# scalar text next to each int and float. _int() and _num() hand back plain int and float.

class _Float(float):
    written = ""


class _Int(int):
    written = ""


class DuplicateKey(yaml.constructor.ConstructorError):
    """A mapping that gives one key twice. `key` is its dotted place in the document."""

    def __init__(self, key, first, again):
        self.key, self.first_line, self.line = key, first.line + 1, again.line + 1
        self.lines = (f"on line {self.line}" if self.first_line == self.line
                      else f"on lines {self.first_line} and {self.line}")
        super().__init__(None, None, f"{key} is given twice, {self.lines}", again)


def _unique_keys(loader, node, where, seen):
    if id(node) in seen:
        return
    seen.add(id(node))
    if isinstance(node, yaml.SequenceNode):
        for i, item in enumerate(node.value):
            _unique_keys(loader, item, f"{where}[{i}]", seen)
        return
    if not isinstance(node, yaml.MappingNode):
        return
    first = {}
    for key_node, value_node in node.value:
        # A merge (<<) may be overridden by the mapping's own keys, as YAML allows.
        if key_node.tag == "tag:yaml.org,2002:merge":
            _unique_keys(loader, value_node, where, seen)
            continue
        key = loader.construct_object(key_node) if isinstance(key_node, yaml.ScalarNode) else None
        try:
            hash(key)
        except TypeError:
            key = None
        place = f"{where}.{key}" if where else str(key)
        if key is not None:
            if key in first:
                raise DuplicateKey(place, first[key], key_node.start_mark)
            first[key] = key_node.start_mark
        _unique_keys(loader, value_node, place, seen)


class _Loader(yaml.SafeLoader):
    """SafeLoader that keeps numbers as written and refuses a key given twice in one mapping."""

    def construct_document(self, node):
        _unique_keys(self, node, "", set())
        return super().construct_document(node)


def _keep_written(kind, construct):
    def make(loader, node):
        v = kind(construct(loader, node))
        v.written = node.value
        return v
    return make


_Loader.add_constructor("tag:yaml.org,2002:float", _keep_written(_Float, yaml.SafeLoader.construct_yaml_float))
_Loader.add_constructor("tag:yaml.org,2002:int", _keep_written(_Int, yaml.SafeLoader.construct_yaml_int))


def _shown(v):
    """A value for a message, as the recipe wrote it where that is known."""
    if getattr(v, "written", ""):
        return v.written
    if v is None:
        return "(empty)"
    if isinstance(v, str):
        return repr(v)
    if isinstance(v, list):
        return "a list"
    if isinstance(v, dict):
        return "a mapping"
    try:
        return yaml.safe_dump(v).removesuffix("...\n").strip()
    except yaml.YAMLError:
        return repr(v)


# READING
def load(path):
    """Read and check a recipe; raise SpecError naming the file and the key."""
    try:
        with open(path, "rb") as f:
            raw = f.read()
    except OSError as e:
        raise SpecError(path, "(file)", f"can't be read: {e.strerror}") from None

    # text only
    # Control characters are looked for ahead of the first byte that is not UTF-8, so that a binary
    # file is reported by its first foreign byte.
    try:
        text, stop = raw.decode("utf-8"), None
    except UnicodeDecodeError as e:
        text, stop = raw[:e.start].decode("utf-8"), e.start
    bad = yaml.reader.Reader.NON_PRINTABLE.search(text)
    if bad:
        line = text.count("\n", 0, bad.start()) + 1
        offset = len(text[:bad.start()].encode("utf-8"))
        raise SpecError(path, f"line {line}", f"holds U+{ord(bad.group()):04X} at byte {offset}, "
                        "so the file is not text", "a YAML recipe in UTF-8")
    if stop is not None:
        line = raw.count(b"\n", 0, stop) + 1
        raise SpecError(path, f"line {line}", f"holds byte 0x{raw[stop]:02x} at byte {stop}, "
                        "so the file is not UTF-8 text", "a YAML recipe in UTF-8")

    data = read_yaml(path, text)
    if data is None:
        raise SpecError(path, "(file)", "is empty", "a mapping with cell, pins and arrays")
    return parse(path, data)


def read_yaml(path, text, error=SpecError):
    """The document in text, read with _Loader; a fault is an `error` naming path and the line or key."""
    try:
        return yaml.load(text, Loader=_Loader)
    except DuplicateKey as e:
        raise error(path, e.key, f"is given twice, {e.lines}", "each key once") from None
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f"line {mark.line + 1}" if mark else "(file)"
        raise error(path, where, f"is not valid YAML: {getattr(e, 'problem', e)}") from None


# CHECKS
def _keys(path, where, data, keys):
    if not isinstance(data, dict):
        what = type(data).__name__ if isinstance(data, (list, dict)) else f"the value {_shown(data)}"
        raise SpecError(path, where or "(file)", f"must be a mapping, not {what}")
    for k in data:
        if k not in keys:
            raise SpecError(path, f"{where}.{k}" if where else k, "is not a known key",
                            ", ".join(keys))
    for k, need in keys.items():
        if need and k not in data:
            raise SpecError(path, f"{where}.{k}" if where else k, "is missing", "a value is required")


def _name(path, key, v):
    if not isinstance(v, str) or not NAME.match(v):
        raise SpecError(path, key, f"{_shown(v)} is not a name", "a letter, then letters, digits or _")
    return v


def _int(path, key, v, lo, hi):
    allowed = f"a whole number from {lo} to {hi}"
    if isinstance(v, bool) or not isinstance(v, int):
        raise SpecError(path, key, f"{_shown(v)} is not a whole number", allowed)
    if v < lo:
        raise SpecError(path, key, f"{_shown(v)} is under {lo}", allowed)
    if v > hi:
        raise SpecError(path, key, f"{_shown(v)} is over {hi}", allowed)
    return int(v)


def _num(path, key, v, si_scale, allowed):
    """A finite number from v. A string with an SI suffix is scaled by its suffix, then by si_scale."""
    if v is None:
        raise SpecError(path, key, "is empty", allowed)
    if isinstance(v, str):
        m = NUMBER.fullmatch(v)
        try:
            x = float(m.group(1))
        except (AttributeError, ValueError):
            raise SpecError(path, key, f"{v!r} is not a number", allowed) from None
        if m.group(2):
            x *= _SI[m.group(2)] * si_scale
    elif isinstance(v, bool) or not isinstance(v, (int, float)):
        raise SpecError(path, key, f"{_shown(v)} is not a number", allowed)
    else:
        try:
            x = float(v)
        except OverflowError:
            x = math.inf

    # NaN, infinity, and a number too large for a float
    if math.isnan(x):
        raise SpecError(path, key, f"{_shown(v)} is not a number", allowed)
    if math.isinf(x):
        spelt_inf = isinstance(v, float) and YAML_INF.fullmatch(_shown(v))
        raise SpecError(path, key, f"{_shown(v)} {'is infinite' if spelt_inf else 'overflows to infinity'}", allowed)
    return x


def _farads(x, rounding):
    """x in F with a suffix, to 4 significant digits rounded by rounding (math.floor or math.ceil)."""
    for scale, suffix in ((1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if x >= scale:
            break
    mantissa = x / scale
    step = 10.0 ** (math.floor(math.log10(mantissa)) - 3)
    return f"{rounding(mantissa / step) * step:.6g}{suffix}"


def _check_centred(path, key, written, pattern):
    """Every group's units must have their centroid on the array's centre, so that a linear gradient
    across the array shifts every group alike."""
    rows, cols = len(pattern), len(pattern[0])
    off = {}
    for r, row in enumerate(pattern):
        for c, g in enumerate(row):
            dx, dy = off.get(g, (0, 0))
            off[g] = (dx + 2 * c - (cols - 1), dy + (rows - 1) - 2 * r)   # in half unit pitches
    bad = {g: (dx, dy) for g, (dx, dy) in sorted(off.items()) if dx or dy}
    if bad:
        counts = {g: sum(row.count(g) for row in pattern) for g in bad}
        said = ", ".join(f"{g} by ({dx / 2 / counts[g]:g}, {dy / 2 / counts[g]:g}) unit pitches"
                         for g, (dx, dy) in bad.items())
        raise SpecError(path, key, f"{written!r} can't be centred: its centroid misses the array's centre for {said}",
                        "a pattern whose every group is centred, such as ABBA, ABBA/BAAB or CABCCBAC; "
                        "AABB, AB and ABAB are refused")


# RECIPE
def parse(path, data):
    _keys(path, "", data, RECIPE_KEYS)
    cell = _name(path, "cell", data["cell"])

    pins = data["pins"]
    if not isinstance(pins, list) or not pins:
        raise SpecError(path, "pins", "must be a non-empty list of net names")
    pins = [_name(path, f"pins[{i}]", p) for i, p in enumerate(pins)]
    if len(set(pins)) != len(pins):
        raise SpecError(path, "pins", "names a pin twice", "each pin once")

    # nets that join arrays inside the cell and are no port of it
    inner = data.get("inner", [])
    if not isinstance(inner, list):
        raise SpecError(path, "inner", "must be a list of net names")
    inner = [_name(path, f"inner[{i}]", n) for i, n in enumerate(inner)]
    if len(set(inner)) != len(inner):
        raise SpecError(path, "inner", "names a net twice", "each net once")
    both = [n for n in inner if n in pins]
    if both:
        raise SpecError(path, "inner", f"names the pin {both[0]}", "nets that are not pins")

    arrays = data["arrays"]
    if not isinstance(arrays, list) or not arrays:
        raise SpecError(path, "arrays", "must be a non-empty list of array descriptions")
    out = [parse_array(path, f"arrays[{i}]", a, pins, inner) for i, a in enumerate(arrays)]
    names = [a.name for a in out]
    if len(set(names)) != len(names):
        raise SpecError(path, "arrays", "names an array twice", "each array name once")
    _check_cell_names(path, cell, pins + inner, out)
    return Recipe(str(path), cell, str(data.get("about", "")), pins, out, inner)


# CELL NAMES
# A layout takes a cell name once, and KLayout adds $1 to a name made a second time, so a clash is
# refused here before anything is drawn. blocks.compose checks the drawn layout as well.
EDGES = ("bottom", "top")
JOIN = "join"


def channel_cell(cell, net, edge):
    """The scratch cell that holds one channel track while it is drawn."""
    return f"{cell}__{net}_{edge}"


def array_cells(cell, array):
    """The cells that array's tiler creates in the layout of `cell`, the array's own cell first."""
    if array.unit == "cap_cmim":
        own = f"{cell}_{array.name}"
        return [own, f"{own}_unit", f"{own}_unit_cmim"]
    if array.unit == "rppd":
        return [array.name, f"{array.name}_unit"]
    device = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[array.unit]
    return [array.name, f"{array.name}_unit", f"{array.name}_unit_{device}"]


def _check_cell_names(path, cell, nets, arrays):
    maker = {cell: "the cell itself"}
    maker |= {channel_cell(cell, net, edge): "a channel track" for net in nets for edge in (*EDGES, JOIN)}
    for i, a in enumerate(arrays):
        made = array_cells(cell, a)
        for name in made:
            if name in maker:
                raise SpecError(path, f"arrays[{i}].name", f"{a.name!r} would make a cell {name!r}, "
                                f"as {maker[name]} does", f"a name whose cells ({', '.join(made)}) no other part "
                                "of the cell makes")
            maker[name] = f"arrays[{i}] ({a.name})"


# ARRAY
def parse_array(path, where, a, pins, inner=()):
    _keys(path, where, a, ARRAY_KEYS)
    k = lambda key: f"{where}.{key}"  # noqa: E731
    name = _name(path, k("name"), a["name"])
    unit = a["unit"]
    if unit not in kit.DEVICES:
        raise SpecError(path, k("unit"), f"{_shown(unit)} is not a unit device of {kit.KIT}",
                        ", ".join(kit.DEVICES))

    # unit size
    # A plain number is in um. With a suffix it is in metres, so 0.15u is 0.15 um.
    size = {}
    for d in ("w", "l"):
        if d not in a:
            continue
        raw = a[d]
        v = round(_num(path, k(d), raw, 1e6, "a number in um, or in m with f p n u m (0.15u)"), 6)
        said = f"{raw!r} ({v:g} um)" if isinstance(raw, str) and NUMBER.fullmatch(raw).group(2) else _shown(raw)
        lo, hi = kit.MIN_SIZE[unit][d], MAX_SIZE[unit][d]
        if v < lo - 1e-9:
            raise SpecError(path, k(d), f"{said} is under the kit's minimum for {unit}", f">= {lo} um")
        if v > hi + 1e-9:
            raise SpecError(path, k(d), f"{said} is over the kit's maximum for {unit}", f"<= {hi:g} um")
        if abs(kit.snap(v) - v) > 1e-9:
            raise SpecError(path, k(d), f"{said} is off the {kit.GRID} um grid", f"a multiple of {kit.GRID} um")
        size[d] = v

    # value
    value = 0.0
    said_value = {"cap_cmim": "a capacitance above zero, in F or with f p n u m (1p)",
                  "rppd": "a resistance above zero of group A's string, in ohm or with k (25k)"}.get(unit, "")
    if "value" in a:
        if not said_value:
            raise SpecError(path, k("value"), f"is set for {unit}", "w and l")
        value = _num(path, k("value"), a["value"], 1.0, said_value)
        if value <= 0:
            raise SpecError(path, k("value"), f"{_shown(a['value'])} is not above zero", said_value)
    if unit == "cap_cmim":
        if "value" not in a and len(size) < 2:
            raise SpecError(path, k("value"), "is missing", "a cap_cmim array needs value, or both w and l")
    elif unit == "rppd":
        if "w" not in size:
            raise SpecError(path, k("w"), "is missing", "a value in um")
        if ("value" in a) == ("l" in size):
            raise SpecError(path, k("l" if "value" in a else "value"), "is set with the other" if "value" in a
                            else "is missing", "an rppd array takes l or value, not both")
    elif len(size) < 2:
        raise SpecError(path, k("w" if "w" not in size else "l"), "is missing", "a value in um")

    # counts
    fingers = _int(path, k("fingers"), a["fingers"], 1, MAX_COUNT)
    if unit == "cap_cmim" and fingers != 1:
        raise SpecError(path, k("fingers"), f"{fingers} fingers for a cap_cmim", "1")
    rows = _int(path, k("rows"), a.get("rows", 1), 1, MAX_COUNT)
    cols = _int(path, k("columns"), a.get("columns", 1), 1, MAX_COUNT)

    # pattern
    pat = a["pattern"]
    if not isinstance(pat, str) or not PATTERN.match(pat):
        raise SpecError(path, k("pattern"), f"{_shown(pat)} is not a pattern",
                        "capital letters, one per unit, rows split by / (ABBA, AB/BA), or one letter for all")
    if len(pat) == 1:
        pattern = [pat * cols] * rows
    else:
        pattern = pat.split("/")
        if len(pattern) != rows or any(len(r) != cols for r in pattern):
            raise SpecError(path, k("pattern"), f"{pat!r} is not {rows} rows of {cols} units",
                            "one letter per unit, rows split by /")

    # value the units of group A can reach
    # The check runs the sizing's own solver, so spec and tiler agree on every value at the edges.
    units_a = sum(row.count("A") for row in pattern)
    if unit == "cap_cmim" and len(size) < 2 and units_a:
        try:
            sizing.unit_side(value, units_a)
        except ValueError:
            side_lo, side_hi = kit.MIN_SIZE[unit]["w"], MAX_SIZE[unit]["w"]
            lo = units_a * sizing.cmim_value(side_lo, side_lo)
            hi = units_a * sizing.cmim_value(side_hi, side_hi)
            raise SpecError(path, k("value"),
                            f"{_shown(a['value'])} is {'under' if value < lo else 'over'} what "
                            f"{units_a} units of group A can reach",
                            f"{_farads(lo, math.ceil)} to {_farads(hi, math.floor)}, a unit side from "
                            f"{side_lo} um (MIM.a) to {side_hi:g} um (MIM.g)") from None

    dummies = _int(path, k("dummies"), a["dummies"], 0, MAX_COUNT)

    # rppd: the unit length that group A's string value asks for
    if unit == "rppd" and value:
        units_a = sum(row.count("A") for row in pattern)
        if not units_a:
            raise SpecError(path, k("pattern"), f"{pat!r} has no unit of group A", "a pattern with A")
        try:
            l_unit = resistor_sizing.unit_length(value / units_a, size["w"])
        except ValueError as e:
            l_unit = None
            why = str(e)
        lo, hi = kit.MIN_SIZE[unit]["l"], MAX_SIZE[unit]["l"]
        if l_unit is None or not lo <= l_unit <= hi:
            got = why if l_unit is None else f"{units_a} units of {size['w']:g} um would each be {l_unit:g} um long"
            raise SpecError(path, k("value"), f"{_shown(a['value'])} is out of reach: {got}",
                            f"a value whose units are {lo} to {hi:g} um long; change the unit count or w")
    if unit == "rppd" and rows * cols > 1:
        _check_centred(path, k("pattern"), pat, pattern)

    # MOS units: per-finger width, and a pattern whose every group is centred
    if unit in ("sg13_lv_nmos", "sg13_lv_pmos"):
        finger_w = round(size["w"] / fingers, 6)
        if finger_w < kit.MIN_SIZE[unit]["w"] - 1e-9 or abs(kit.snap(finger_w) - finger_w) > 1e-9:
            raise SpecError(path, k("fingers"), f"{fingers} fingers of {size['w']:g} um give {finger_w:g} um "
                            "per finger", f"a count that leaves at least {kit.MIN_SIZE[unit]['w']} um per finger, "
                            f"on the {kit.GRID} um grid")
        if rows * cols > 1:
            _check_centred(path, k("pattern"), pat, pattern)

    # ring and well
    ring = a["ring"]
    if ring not in RINGS:
        raise SpecError(path, k("ring"), f"{_shown(ring)} is not a ring kind", ", ".join(RINGS))
    ring_net = a.get("ring_net", "")
    if ring != "none":
        if not ring_net:
            raise SpecError(path, k("ring_net"), "is missing", f"a net of pins ({', '.join(pins)})")
        if ring_net not in pins:
            raise SpecError(path, k("ring_net"), f"{_shown(ring_net)} is not a pin", ", ".join(pins))
    wells = WELLS[unit]
    well = a.get("well", wells[0])
    if well not in wells:
        raise SpecError(path, k("well"), f"{_shown(well)} is not a well for {unit}", ", ".join(wells))
    iso_net = a.get("iso_net", "")
    if well == "isolated":
        if iso_net not in pins:
            raise SpecError(path, k("iso_net"), f"{_shown(iso_net)} is not a pin",
                            "the pin that biases the isolating n-well ring: " + ", ".join(pins))
    elif iso_net:
        raise SpecError(path, k("iso_net"), "is set, but the well is not isolated", "well: isolated")

    # nets
    nets = a["nets"]
    groups = sorted(set("".join(pattern)))
    _keys(path, k("nets"), nets, {g: True for g in groups} | ({"dummy": dummies > 0} if dummies else {}))
    terms = TERMINALS[unit]
    for g, tn in nets.items():
        _keys(path, k(f"nets.{g}"), tn, {t: True for t in terms})
        for t, n in tn.items():
            if n not in pins and n not in inner:
                raise SpecError(path, k(f"nets.{g}.{t}"), f"{_shown(n)} is not a pin or an inner net",
                                ", ".join([*pins, *inner]))

    return Array(name, unit, size.get("w", 0.0), size.get("l", 0.0), value, fingers, rows, cols,
                 pattern, dummies, ring, ring_net, well, iso_net, nets)
