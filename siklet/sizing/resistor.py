import math
import os
import re

from .. import kit

WEFF_OFFSET_UM = 0.006    # the model's weff = w + 0.006 um


class KitParameterError(ValueError):
    pass


def _models():
    return os.path.join(kit.pdk_root(), "libs.tech", "ngspice", "models")


def _section(path, begin, end):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise KitParameterError(f"{path}: can't be read: {e.strerror}") from None
    found = re.search(rf"^{begin}\s*$(.*?)^{end}", text, re.M | re.S | re.I)
    if not found:
        raise KitParameterError(f"{path}: no section that opens with {begin!r}")
    return found.group(1)


def _param(path, text, pattern, name):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise KitParameterError(f"{path}: {name} is set {len(found)} times where one was expected")
    try:
        value = float(found[0])
    except ValueError:
        raise KitParameterError(f"{path}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise KitParameterError(f"{path}: {name} = {value} is not a number above zero")
    return value


def sheet_ohms(corner="typ"):
    """rppd sheet resistance in ohm per square at a cornerRES.lib corner (typ, bcs, wcs)."""
    path = os.path.join(_models(), "cornerRES.lib")
    text = _section(path, rf"\.LIB res_{corner}", rf"\.ENDL res_{corner}")
    return _param(path, text, r"^\s*\.param\s+rsh_rppd\s*=\s*(\S+)", f"rsh_rppd of res_{corner}")


def head_ohm_m():
    """rppd contact resistance of one head, times width, in ohm m (the model's rzspec)."""
    path = os.path.join(_models(), "resistors_mod.lib")
    text = _section(path, r"\.subckt rppd 1 2 bn", r"\.ends rppd")
    return _param(path, text, r"^\+rzspec\s*=\s*(\S+)", "rzspec of rppd")


def unit_ohms(w, l, corner="typ"):
    """One rppd of w x l um, body and both heads, as the kit's model computes it at b = 0."""
    return sheet_ohms(corner) * l / (w + WEFF_OFFSET_UM) + 2 * head_ohm_m() / (w * 1e-6)


def unit_length(ohms, w, corner="typ"):
    """Body length in um, on the grid, of one rppd of width w that gives `ohms`."""
    body = ohms - 2 * head_ohm_m() / (w * 1e-6)
    if body <= 0:
        raise ValueError(f"{ohms:g} ohm is under the two heads of a {w:g} um rppd alone")
    return kit.snap(body / sheet_ohms(corner) * (w + WEFF_OFFSET_UM))
