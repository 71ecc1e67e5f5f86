import dataclasses
import os
import re
import sys

from ..sizing.capacitor import cmim_value

REL_TOL = 0.10        # tight enough that a capacitor counted twice fails
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class ParseError(ValueError):
    """A netlist line this check can't read: the check fails rather than skip it."""


@dataclasses.dataclass
class Extracted:
    units: list            # (w_um, l_um) of each cap_cmim between the top and the bottom net
    reversed_units: int    # of those, how many have the bottom net first
    c_parasitic_f: float   # C elements between the top and the bottom net
    c_top_other_f: dict    # C from the top net to any other net, by net (reported, not compared)

    @property
    def c_devices_f(self):
        return sum(cmim_value(w, l) for w, l in self.units)

    @property
    def c_h_f(self):
        return self.c_devices_f + self.c_parasitic_f


@dataclasses.dataclass
class CapValue:
    ok: bool
    message: str
    c_extracted_f: float = 0.0
    c_hand_f: float = 0.0
    ratio: float = 0.0

    def __bool__(self):
        return self.ok


def spice_number(text):
    """A SPICE number with its scale suffix (6.4u, 2.78e-14, 1meg) as a float."""
    m = _NUMBER.match(text)
    if not m:
        raise ParseError(f"{text!r} is not a number")
    return float(m.group(1)) * _SCALE.get((m.group(2) or "").lower(), 1.0)


def _lines(text):
    """Logical lines: comments dropped, '+' continuations joined, with the first line number."""
    out = []
    for no, raw in enumerate(text.splitlines(), 1):
        s = raw.split(";")[0].strip() if not raw.lstrip().startswith("*") else ""
        if not s:
            continue
        if s.startswith("+"):
            if not out:
                raise ParseError(f"line {no}: a continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
        else:
            out.append((no, s))
    return out


def parse_extracted(path, top="H", bottom="VSS"):
    """The cap_cmim units and parasitic C between top and bottom in an extracted netlist."""
    with open(path) as f:
        text = f.read()
    units, rev, c_par, other = [], 0, 0.0, {}
    for no, line in _lines(text):
        tok = line.split()
        kind = tok[0][0].upper()
        if kind == ".":
            continue
        if not tok[0][0].isalpha():
            raise ParseError(f"{path}: line {no}: {line!r} is no SPICE element")
        if kind == "X":
            pos = [t for t in tok[1:] if "=" not in t]
            params = {}
            for t in tok[1:]:
                if "=" in t:
                    k, _, v = t.partition("=")
                    if not k or not v:
                        raise ParseError(f"{path}: line {no}: {t!r} is no name=value")
                    params[k.lower()] = v
            if len(pos) < 2:
                raise ParseError(f"{path}: line {no}: {line!r} names no nodes and subcircuit")
            model, nodes = pos[-1], pos[:-1]
            if model.lower() != "cap_cmim":
                continue
            if len(nodes) != 2:
                raise ParseError(f"{path}: line {no}: cap_cmim with {len(nodes)} nodes, not 2")
            if "w" not in params or "l" not in params:
                raise ParseError(f"{path}: line {no}: cap_cmim without w= and l=")
            try:
                w_um, l_um = spice_number(params["w"]) * 1e6, spice_number(params["l"]) * 1e6
                m = spice_number(params["m"]) if "m" in params else 1.0
            except ParseError as e:
                raise ParseError(f"{path}: line {no}: {e}") from None
            if m != 1.0:
                raise ParseError(f"{path}: line {no}: cap_cmim with m={params['m']}, which the kit's model ignores")
            if set(nodes) == {top, bottom}:
                units.append((w_um, l_um))
                rev += nodes[0] == bottom
        elif kind == "C":
            if len(tok) < 4:
                raise ParseError(f"{path}: line {no}: {line!r} is a C element without two nodes and a value")
            n1, n2, val = tok[1], tok[2], tok[3]
            if "=" in val or val.lower() == "cap_cmim":
                raise ParseError(f"{path}: line {no}: C element {tok[0]} has no plain value: {line!r}")
            try:
                c_f = spice_number(val)
            except ParseError as e:
                raise ParseError(f"{path}: line {no}: {e}") from None
            if {n1, n2} == {top, bottom}:
                c_par += c_f
            elif top in (n1, n2):
                o = n2 if n1 == top else n1
                other[o] = other.get(o, 0.0) + c_f
    return Extracted(units, rev, c_par, other)


def hand_value(n_units, w_um, l_um):
    """C_H by hand: n units of w x l um at 1.5 fF/um^2 of area plus 40 aF/um of perimeter."""
    return n_units * cmim_value(w_um, l_um)


def compare(c_extracted_f, c_hand_f, rel_tol=REL_TOL):
    """Pass when the extracted C_H is within rel_tol of the hand value."""
    if not c_hand_f > 0:
        return CapValue(False, f"hand value {c_hand_f} F is not a capacitance", c_extracted_f, c_hand_f)
    ratio = c_extracted_f / c_hand_f
    ok = abs(ratio - 1.0) <= rel_tol
    msg = (f"C_H extracted {c_extracted_f * 1e15:.2f} fF, by hand {c_hand_f * 1e15:.2f} fF, "
           f"ratio {ratio:.4f} ({'within' if ok else 'beyond'} {rel_tol:.0%})")
    return CapValue(ok, msg, c_extracted_f, c_hand_f, ratio)


def check(path, n_units, w_um, l_um, top="H", bottom="VSS", rel_tol=REL_TOL):
    """The DR10 hand check on a netlist from signoff extract (Magic); a netlist that can't be read fails."""
    c_hand_f = hand_value(n_units, w_um, l_um)
    if not os.path.isfile(path):
        return CapValue(False, f"{path}: no such file", c_hand_f=c_hand_f)
    try:
        ex = parse_extracted(path, top, bottom)
    except (OSError, ParseError, UnicodeDecodeError) as e:
        return CapValue(False, f"{path}: can't be read: {e}", c_hand_f=c_hand_f)
    if not ex.units:
        return CapValue(False, f"{path}: no cap_cmim between {top} and {bottom}", c_hand_f=c_hand_f)
    r = compare(ex.c_h_f, c_hand_f, rel_tol)
    r.message = (f"{path}: {len(ex.units)} cap_cmim between {top} and {bottom} (drawn {n_units}), "
                 f"{ex.c_devices_f * 1e15:.2f} fF of devices + {ex.c_parasitic_f * 1e15:.2f} fF parasitic; "
                 + r.message)
    if len(ex.units) != n_units:
        r.message += f"; unit count {len(ex.units)} is not the drawn {n_units}"
    return r


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (4, 6):
        print("usage: python3 -m siklet.checks.capvalue EXTRACTED N_UNITS W_UM L_UM [TOP BOTTOM]", file=sys.stderr)
        return 2
    try:
        n, w, l = int(argv[1]), float(argv[2]), float(argv[3])
    except ValueError as e:
        print(f"FAIL arguments: {e}")
        return 1
    r = check(argv[0], n, w, l, *(argv[4:6] or ()))
    print(("PASS " if r.ok else "FAIL ") + r.message)
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
