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


def compiler(unit):
    if unit == "cap_cmim":
        from . import capacitor
        return capacitor
    if unit in ("sg13_lv_nmos", "sg13_lv_pmos"):
        from . import mos
        return mos
    return None
