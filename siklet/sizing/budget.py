import math
from pathlib import Path


class BudgetError(ValueError):
    pass


class NoCrossing(BudgetError):
    pass


class ManyCrossings(BudgetError):
    pass


# NGSPICE ASCII RAW
def read_raw(path):
    """Vectors of the first plot of an ngspice ASCII raw file, by lower-case name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise BudgetError(f"{path}: cannot read ({e})") from e

    def header(key):
        for line in lines:
            if line.startswith(key + ":"):
                return line.split(":", 1)[1].strip()
        raise BudgetError(f"{path}: no '{key}:' line, not an ngspice ASCII raw file")

    if "complex" in header("Flags"):
        raise BudgetError(f"{path}: complex plot; only real sweeps are read")
    try:
        n_vars = int(header("No. Variables"))
        n_points = int(header("No. Points"))
    except ValueError as e:
        raise BudgetError(f"{path}: garbled variable or point count ({e})") from e
    if n_vars < 1 or n_points < 1:
        raise BudgetError(f"{path}: {n_vars} variables, {n_points} points")

    try:
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except ValueError as e:
        raise BudgetError(f"{path}: no Variables: or Values: section") from e
    names = []
    for line in lines[start:start + n_vars]:
        fields = line.split()
        if len(fields) < 3:
            raise BudgetError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1].lower())
    if len(set(names)) != len(names):
        raise BudgetError(f"{path}: a vector name is repeated")

    # A second plot, if any, starts at its own Title: line.
    end = next((i for i in range(values_at, len(lines)) if lines[i].startswith("Title:")), len(lines))
    tokens = " ".join(lines[values_at:end]).split()
    if len(tokens) != n_points * (n_vars + 1):
        raise BudgetError(f"{path}: {len(tokens)} value fields, expected {n_points * (n_vars + 1)} "
                          f"({n_points} points of {n_vars} variables)")
    data = {name: [] for name in names}
    for p in range(n_points):
        row = tokens[p * (n_vars + 1):(p + 1) * (n_vars + 1)]
        if row[0] != str(p):
            raise BudgetError(f"{path}: point {p} is numbered '{row[0]}'")
        for name, text in zip(names, row[1:]):
            try:
                value = float(text)
            except ValueError as e:
                raise BudgetError(f"{path}: point {p}, {name}: '{text}' is not a number") from e
            if not math.isfinite(value):
                raise BudgetError(f"{path}: point {p}, {name}: {text}")
            data[name].append(value)
    return data


# SWEEP ARITHMETIC
def _check_sweep(xs, ys):
    if len(xs) != len(ys) or len(xs) < 2:
        raise BudgetError(f"sweep of {len(xs)} x and {len(ys)} y values")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise BudgetError("sweep x values do not rise")


def interpolate(xs, ys, x):
    """y at x, linear between sweep points; x outside the sweep is an error."""
    _check_sweep(xs, ys)
    if not xs[0] <= x <= xs[-1]:
        raise BudgetError(f"x = {x:g} lies outside the sweep {xs[0]:g} to {xs[-1]:g}")
    for i in range(len(xs) - 1):
        if xs[i] <= x <= xs[i + 1]:
            t = (x - xs[i]) / (xs[i + 1] - xs[i])
            return ys[i] + t * (ys[i + 1] - ys[i])
    raise BudgetError(f"x = {x:g} not bracketed")


def zero_crossing(xs, ys):
    """x where y crosses zero, linear between sweep points. No crossing raises NoCrossing, more than one
    ManyCrossings."""
    _check_sweep(xs, ys)
    found = []
    for i in range(len(xs) - 1):
        a, b = ys[i], ys[i + 1]
        if a == 0:
            found.append(xs[i])
        elif a * b < 0:
            found.append(xs[i] - a * (xs[i + 1] - xs[i]) / (b - a))
    if ys[-1] == 0:
        found.append(xs[-1])
    if not found:
        raise NoCrossing(f"no zero between x = {xs[0]:g} and {xs[-1]:g} "
                         f"(y from {ys[0]:.4g} to {ys[-1]:.4g})")
    if len(found) > 1:
        raise ManyCrossings(f"{len(found)} zeros, first at x = {found[0]:g}, last at {found[-1]:g}")
    return found[0]


def slope(xs, ys, x, half):
    """dy/dx over x +/- half, clipped to the sweep."""
    lo, hi = max(xs[0], x - half), min(xs[-1], x + half)
    if hi <= lo:
        raise BudgetError(f"no span around x = {x:g}")
    return (interpolate(xs, ys, hi) - interpolate(xs, ys, lo)) / (hi - lo)


def worst(items, key):
    """The item of greatest |key(item)|; the first of equals."""
    items = list(items)
    if not items:
        raise BudgetError("nothing to pick the worst of")
    best = items[0]
    for item in items[1:]:
        if abs(key(item)) > abs(key(best)):
            best = item
    return best


def droop_mv(current_a, t_s, c_f):
    """Hold-node change in mV of a constant current into c_f over t_s; the sign follows the current."""
    if c_f <= 0 or not math.isfinite(c_f):
        raise BudgetError(f"hold capacitance {c_f} F")
    return current_a * t_s / c_f * 1e3
