import math

from .. import kit

MIM_MAX_AREA_UM2 = 5625.0   # MIM.g, largest MIM per device


def cmim_value(w, l):
    """Capacitance in F of one cap_cmim unit of w x l um, as the kit's cmim_core model computes it."""
    if w <= 0 or l <= 0:
        raise ValueError(f"cap_cmim w={w} um, l={l} um: both must be > 0")
    area_um2 = w * l
    perimeter_um = 2 * (w + l)
    return area_um2 * kit.CMIM_CA_F_PER_UM2 + perimeter_um * kit.CMIM_CP_F_PER_UM


def unit_side(value_total, n_units):
    """Side in um of a square unit so that n_units of it give value_total (F), on the 5 nm grid."""
    if n_units < 1:
        raise ValueError(f"{n_units} units: a cap_cmim group needs at least one unit")
    if value_total <= 0:
        raise ValueError(f"value {value_total} F: a cap_cmim group needs a value > 0")
    c_unit_f = value_total / n_units
    ca, cp = kit.CMIM_CA_F_PER_UM2, kit.CMIM_CP_F_PER_UM
    # CA s^2 + 4 CP s - C_unit = 0, positive root
    side_um = (-4 * cp + math.sqrt((4 * cp) ** 2 + 4 * ca * c_unit_f)) / (2 * ca)
    side_um = kit.snap(side_um)
    lo = kit.MIN_SIZE["cap_cmim"]["w"]
    if side_um < lo:
        raise ValueError(f"unit side {side_um} um for {c_unit_f:.3e} F per unit is under MIM.a {lo} um: "
                         "use fewer units")
    if side_um * side_um > MIM_MAX_AREA_UM2:
        raise ValueError(f"unit side {side_um} um is over MIM.g ({MIM_MAX_AREA_UM2} um^2 per device): "
                         "use more units")
    return side_um


def unit_size(array, group="A"):
    """(w, l) in um of the array's unit: drawn if given, else solved from value over group's units."""
    if array.w and array.l:
        return array.w, array.l
    n = group_units(array, group)
    side_um = unit_side(array.value, n)
    return side_um, side_um


def group_units(array, group="A"):
    """Number of units of one group (a pattern letter) in the array."""
    n = sum(row.count(group) for row in array.pattern)
    if n == 0:
        raise ValueError(f"array {array.name}: pattern {'/'.join(array.pattern)} has no unit of group {group}")
    return n


def drawn_value(array, group="A"):
    """Drawn capacitance in F of one group: its unit count times the model value of one unit."""
    w, l = unit_size(array)
    return group_units(array, group) * cmim_value(w, l)
