import dataclasses


@dataclasses.dataclass
class Port:
    """A net's landing on an array."""
    net: str
    edge: str             # 'bottom' or 'top' for a stub to a channel track, 'pin' for a shape that takes the pin
    x: float = 0.0        # stub centre on the array's bounding box
    w: float = 0.0        # stub width
    metal: str = "Metal2" # the stub's metal, or the pin's
    box: tuple = ()       # (x1, y1, x2, y2) on `metal`, for a 'pin' port
    onto: str = ""        # the array's own metal that the stub climbs onto at y `land`, if not its own
    land: float = 0.0
    clear: dict = dataclasses.field(default_factory=dict)   # metal: um that channel pads keep from the edge


@dataclasses.dataclass
class Built:
    """What an array module's compile(ly, array, recipe) returns."""
    cell: object
    devices: list         # SPICE lines, each named after the array
    ports: list           # where the block joins the array's nets
    notes: dict = dataclasses.field(default_factory=dict)


def compiler(array):
    """The module whose compile(ly, array, recipe) draws this array, or None."""
    if array.unit == "cap_cmim":
        from . import capacitor
        return capacitor
    if array.unit == "rppd":
        from . import resistor
        return resistor
    if array.unit in ("sg13_lv_nmos", "sg13_lv_pmos"):
        if array.rows * array.columns == 1 and array.dummies == 0 and array.fingers == 1:
            from . import mos
            return mos
        counts = {sum(row.count(g) for row in array.pattern) for g in array.groups()}
        if len(counts) == 1:
            from . import pair
            return pair
        from . import mirror
        return mirror
    return None
